lilcap stability: loop gains of the shared amplifier in phase 4 and in reset, its common-mode loop and the drive rail, by double injection
.include lib/supplies.spice

* the core with each loop opened for injection: differential at the amplifier inputs (gp, gn), common mode
* at the CMFB node (cmfbo to the amplifier, cmfbi from the switched capacitors); scripts/loop_gain.py opens it
xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xrail vdd 0 vexc vbn vdrv lilcap_drive_rail
rvexc vexcs vexc 100
cibias ibias 0 1p

xcore vdd 0 vdrv sp sn outp outn ap an vcm vbp vbpc vbnc vbn p1 p1b p2 p2b p3 p3b p4 p4b gatep gaten cmfbo cmfbi
+ lilcap_core_open

* sensor side
xsinp inp sp sin sinb vdrv 0 lilcap_tgate
xsinn inn sn sin sinb vdrv 0 lilcap_tgate
csp exc inp 1p
csn exc inn 1p
cpadp inp 0 3p
cpadn inn 0 3p
vexcl exc 0 0
xtrimp inp exc exc 0 vdrv 0 0 0 0 0 0 0 0 vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 lilcap_trim_array
xtrimn inn exc exc 0 vdrv 0 0 0 0 0 0 0 0 vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 lilcap_trim_array
xcomp vdrv 0 vddd outp outn 0 0 comp lilcap_comparator

* filter input in phase 4
xfsp outp filtp p4 p4b vdrv 0 lilcap_tgate
xfsn outn filtn p4 p4b vdrv 0 lilcap_tgate
xcfp filtp 0 cap_cmim w=36.5u l=36.5u
xcfn filtn 0 cap_cmim w=36.5u l=36.5u

* switch levels of phase 4; the reset run alters them to phase 3
vp1 p1 0 0
vp1b p1b 0 2.8
vp2 p2 0 0
vp2b p2b 0 2.8
vp3 p3 0 0
vp3b p3b 0 2.8
vp4 p4 0 2.8
vp4b p4b 0 0
vsin sin 0 0
vsinb sinb 0 2.8

* DC-point fixture
lfixp sp outp 1g
lfixn sn outn 1g
bfixcm fixcm 0 v=(v(outp)+v(outn))/2 - v(vcm) + v(vbn)
lfixcm fixcm cmfbi 1g

* differential charge input into the summing nodes, for the closed-loop cross-check
vq qp 0 dc 0 ac 0
eq qn 0 qp 0 -1
cqp qp sp 10f
cqn qn sn 10f

* injection: differential at the inputs, common mode at the CMFB node
vinjp otap sp dc 0 ac 0
vinjn otan sn dc 0 ac 0
iinjp 0 otap dc 0 ac 0
iinjn 0 otan dc 0 ac 0
vinjc cmfbo cmfbi dc 0 ac 0
iinjc 0 cmfbo dc 0 ac 0

* the gates behind the break: a short and no load in every run but one, which opens the inductors and grounds the
* gates, so that the amplifier is dead and only the passive feedthrough of the charge input is left
lgatep otap gatep 1e-15
lgaten otan gaten 1e-15
cgatep gatep 0 1e-18
cgaten gaten 0 1e-18

* S_cgi on-resistance from a copy of the switch, 5 mV across it at the summing node's level
bcgia cgia 0 v = v(sp) + 2.5m
bcgib cgib 0 v = v(sp) - 2.5m
vcgi cgic cgib 0
xcgi cgia cgic p4 p4b vdrv 0 lilcap_tgate

* Cg at plate A, measured in reset with both of its switches open
icg 0 ap dc 0 ac 0

* without a guess for VBN, Newton ends on a point with VBN at -0.84 V and the drive rail at 0.65 V
.nodeset v(vbn)=0.8

.control
save all
op
let cm_error_mv = abs((v(outp)+v(outn))/2 - v(vcm))*1e3
print cm_error_mv
let cgi_ron_ohm = 5m/i(vcgi)
print cgi_ron_ohm

* differential, phase 4
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 40 100 1g
let tv = -(v(sp)-v(sn))/(v(otap)-v(otan))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 100 1g
let ti = (i(vinjp)-i(vinjn))/(1 - (i(vinjp)-i(vinjn)))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
meas ac ugf_hz when vdb(loop)=0
meas ac loop_phase find vp(loop) when vdb(loop)=0
let phase_margin_deg = 180 + loop_phase*180/pi
let dc_loop_db = vdb(loop)[0]
print phase_margin_deg dc_loop_db
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
set wr_vecnames
wrdata phase4_loop.data loop

* the closed loop, then the same with the amplifier dead; scripts/loop_gain.py compares the loop gain that they
* imply with the double injection's. These runs stay in phase 4 ahead of the reset runs, because an operating
* point reached from the reset's ends with the drive rail at 0.43 V and a dead amplifier.
alter @vq[acmag] = 0.5
ac dec 40 100 1g
let closed = (v(outp) - v(outn))/(v(qp) - v(qn))
wrdata closed_loop.data closed
alter lgatep = 1e9
alter lgaten = 1e9
alter cgatep = 1
alter cgaten = 1
ac dec 40 100 1g
let dead = (v(outp) - v(outn))/(v(qp) - v(qn))
wrdata dead_loop.data dead
alter lgatep = 1e-15
alter lgaten = 1e-15
alter cgatep = 1e-18
alter cgaten = 1e-18
alter @vq[acmag] = 0

* common mode, phase 4
alter @vinjc[acmag] = 1
ac dec 40 100 1g
let tvc = -v(cmfbi)/v(cmfbo)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 100 1g
let tic = i(vinjc)/(1 - i(vinjc))
let cmloop = (ac5.tvc*tic - 1)/(ac5.tvc + tic + 2)
meas ac cm_ugf_hz when vdb(cmloop)=0
meas ac cm_loop_phase find vp(cmloop) when vdb(cmloop)=0
let cm_phase_margin_deg = 180 + cm_loop_phase*180/pi
print cm_phase_margin_deg
alter @iinjc[acmag] = 0

* differential, phase 3 reset: unity gain with the pads off, the lightest load
alter vp4 dc = 0
alter vp4b dc = 2.8
alter vp3 dc = 2.8
alter vp3b dc = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 40 100 1g
let tvr = -(v(sp)-v(sn))/(v(otap)-v(otan))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 100 1g
let tir = (i(vinjp)-i(vinjn))/(1 - (i(vinjp)-i(vinjn)))
let rloop = (ac7.tvr*tir - 1)/(ac7.tvr + tir + 2)
meas ac reset_ugf_hz when vdb(rloop)=0
meas ac reset_loop_phase find vp(rloop) when vdb(rloop)=0
let reset_phase_margin_deg = 180 + reset_loop_phase*180/pi
print reset_phase_margin_deg
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* common mode, phase 3
alter @vinjc[acmag] = 1
ac dec 40 100 1g
let tvc3 = -v(cmfbi)/v(cmfbo)
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 100 1g
let tic3 = i(vinjc)/(1 - i(vinjc))
let cmloop3 = (ac9.tvc3*tic3 - 1)/(ac9.tvc3 + tic3 + 2)
meas ac cm3_ugf_hz when vdb(cmloop3)=0
meas ac cm3_loop_phase find vp(cmloop3) when vdb(cmloop3)=0
let cm_phase_margin_deg = 180 + cm3_loop_phase*180/pi
print cm_phase_margin_deg
alter @iinjc[acmag] = 0

* drive rail: its amplifier sees VEXC less the divided VDRV, so the loop gain is G/(1 - G) of VEXC to the divider
alter @vvexc[acmag] = 1
ac dec 40 100 1g
let gdr = v(xrail.feedback)/v(vexc)
let drloop = gdr/(1 - gdr)
let drive_loop_db = vdb(drloop)[0]
print drive_loop_db
if drive_loop_db gt 0
  meas ac drive_ugf_hz when vdb(drloop)=0
  meas ac drive_loop_phase find vp(drloop) when vdb(drloop)=0
  let drive_phase_margin_deg = 180 + drive_loop_phase*180/pi
  print drive_phase_margin_deg
else
  echo "drive rail in dropout: its loop gain stays below 0 dB, so it has no crossover and no phase margin"
end
alter @vvexc[acmag] = 0

* Cg, still in reset
alter @icg[acmag] = 1
ac lin 1 100k 100k
let cg_pf = -1e12/(2*pi*100k*imag(v(ap) - v(vcm)))
let cgi_zero_hz = 1/(2*pi*op1.cgi_ron_ohm*cg_pf*1e-12)
print cg_pf cgi_zero_hz
alter @icg[acmag] = 0

rusage
.endc
.end
