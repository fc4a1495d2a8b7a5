lilcap model: noise held at the end of each of the four phases, at the settled bias
* the model sets the weights, each node's share of the charge that the summing node holds when a reset ends, so that
* v(held1) and v(held3) are that charge over the summing node's capacitance
.include ../lib/supplies.spice

xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xrail vdd 0 vexc vbn vdrv lilcap_drive_rail
rvexc vexcs vexc 100
cibias ibias 0 1p

xcore vdd 0 vdrv sp sn outp outn ap an vcm vbp vbpc vbnc vbn p1 p1b p2 p2b p3 p3b p4 p4b lilcap_core

* sensor side, trim code cleared
xsinp inp sp sin sinb vdrv 0 lilcap_tgate
xsinn inn sn sin sinb vdrv 0 lilcap_tgate
csp exc inp 1p
csn exc inn 1p
cpadp inp 0 3p
cpadn inn 0 3p
vexcl exc 0 dc 0 ac 1
vexcbl excb 0 2.0
xtrimp inp exc excb vdrv 0 0 0 0 0 0 0 0 0 vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 lilcap_trim_array
xtrimn inn exc excb 0 vdrv 0 0 0 0 0 0 0 0 vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 lilcap_trim_array

* loads: comparator, and the filter's 2 pF sampled in phase 4
xcomp vdrv 0 vddd outp outn 0 0 comp lilcap_comparator
xfsp outp filtp p4 p4b vdrv 0 lilcap_tgate
xfsn outn filtn p4 p4b vdrv 0 lilcap_tgate
xcfp filtp 0 cap_cmim w=36.5u l=36.5u
xcfn filtn 0 cap_cmim w=36.5u l=36.5u

* switch levels of phase 1, altered for each phase below
vp1 p1 0 2.8
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 2.8
vp3 p3 0 0
vp3b p3b 0 2.8
vp4 p4 0 0
vp4b p4b 0 2.8
vsin sin 0 2.8
vsinb sinb 0 0

* the held quantity: summing-node charge in the resets, plate A in phase 2, the output in phase 4
bheld1 held1 0 v=weight1_inp*(v(inp) - v(inn)) + weight1_sp*(v(sp) - v(sn)) + weight1_out*(v(outp) - v(outn))
bheld3 held3 0 v=(v(sp) - v(sn)) + weight3_out*(v(outp) - v(outn))

* DC-point fixture; the inductors are open above a few Hz and make no noise
lfixp sp outp 1g
lfixn sn outn 1g
bfixcm fixcm 0 v=(v(outp)+v(outn))/2 - v(vcm) + v(vbn)
lfixcm fixcm xcore.cmfb 1g
lfixap ap vcm 1g
lfixan an vcm 1g

* a test current into VCM, for its capacitance
ivcm 0 vcm dc 0 ac 0

.nodeset v(vbn)=0.8

* from 33 kHz: the reset of phases 1 and 3 subtracts slower noise, since sampling twice 5 us apart passes it at less
* than unity gain below 1/(6 x 5 us)
.control
op
let cm_error_mv = ((v(outp)+v(outn))/2 - v(vcm))*1e3
print cm_error_mv

* VCM divider: its noise against kT/C of the whole VCM node shows that the kit's resistors make noise here
noise v(vcm) vexcl dec 20 1 10g
let vcm_noise_uv = onoise_total*1e6
print vcm_noise_uv
alter @ivcm[acmag] = 1
ac lin 1 10meg 10meg
let vcm_capacitance_pf = -1/(2*pi*10e6*imag(v(vcm)))*1e12
print vcm_capacitance_pf
alter @ivcm[acmag] = 0

* each source's spectrum as well, so that the model can split the term between switches and amplifier
echo phase 1
noise v(held1) vexcl dec 20 33k 10g 1
let noise_held1_uv = onoise_total*1e6
print noise_held1_uv
setplot noise3
set wr_vecnames
wrdata phase1_sources.txt all

echo phase 2
alter vp1 dc = 0
alter vp1b dc = 2.8
alter vp2 dc = 2.8
alter vp2b dc = 0
alter vexcl dc = 2.0
alter vexcbl dc = 0
noise v(ap,an) vexcl dec 20 33k 10g
let noise_held2_uv = onoise_total*1e6
print noise_held2_uv

echo phase 3
alter vp2 dc = 0
alter vp2b dc = 2.8
alter vp3 dc = 2.8
alter vp3b dc = 0
alter vsin dc = 0
alter vsinb dc = 2.8
noise v(held3) vexcl dec 20 33k 10g
let noise_held3_uv = onoise_total*1e6
print noise_held3_uv

echo phase 4
alter vp3 dc = 0
alter vp3b dc = 2.8
alter vp4 dc = 2.8
alter vp4b dc = 0
noise v(outp,outn) vexcl dec 20 33k 10g
let noise_held4_uv = onoise_total*1e6
print noise_held4_uv
rusage
.endc
.end
