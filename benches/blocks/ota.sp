lilcap_ota gain, transconductance and loop gains at the settled bias
.include $ROOT/build/netlist/lilcap_ota.spice
.include $ROOT/build/netlist/lilcap_cmfb.spice
.include $ROOT/build/netlist/lilcap_bias.spice
.include $ROOT/build/netlist/lilcap_caps.spice

.param vdrv=2.8
.param swing=1.28

vdd vdd 0 {vdd}
vhi hi 0 {vdrv}
vlo lo 0 0

* core with its own bias and the dc-point fixture
.subckt core vdd vota sp sn op on ap an inp inn cmfbota cmfb vcm p1 p1b p2 p2b p3 p3b p4 p4b vdr vod=0
ib vdd ibias 10u
cib ibias 0 1p
xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xota ota_vdd 0 ota_inp ota_inn ota_outp ota_outn ota_cmfb vbp vbpc vbnc vbn vdr lilcap_ota
vpsup vota ota_vdd 0
vpinp inp ota_inp 0
vpinn inn ota_inn 0
vpoutp ota_outp op 0
vpoutn ota_outn on 0
vpcmfb cmfbota ota_cmfb 0
xcmfb vdd 0 op on vcm vbn cmfb p1 p1b p2 p2b p3 p3b p4 p4b lilcap_cmfb
xcaps sp sn op on ap an vcm lilcap_caps
lfp sp op 1g
lfn sn on 1g
lcp op ccp 1g
ecp ccp cmfb vol='v(vcm)-v(vbn)+vod/2'
lcn on ccn 1g
ecn ccn cmfb vol='v(vcm)-v(vbn)-vod/2'
cwsp sp 0 10f
cwsn sn 0 10f
cwop op 0 10f
cwon on 0 10f
cwap ap 0 10f
cwan an 0 10f
rlap ap vcm 1t
rlan an vcm 1t
.ends

* Loops are broken at the ota inputs, or at its cmfb pin, by Middlebrook's double injection: a series
* source vz and a shunt source iz run once each, and T = (Tv Ti - 1)/(Tv + Ti + 2) corrects for loading.

* phase 4, differential loop
v4a vota4 vdd 0
x4 vdd vota4 sp4 sn4 op4 on4 ap4 an4 xp4 xn4 cm4 cm4 vcm4 lo hi lo hi lo hi hi lo hi core
r4gp ap4 sp4 3k
r4gn an4 sn4 3k
c4lp op4 0 2.03p
c4ln on4 0 2.03p
vz4p xn4 sp4 dc 0 ac 1
iz4p 0 xn4 dc 0 ac 0
vz4n sn4 xp4 dc 0 ac 1
iz4n xp4 0 dc 0 ac 0

* phase 4, common-mode loop
x4c vdd vdd sp4c sn4c op4c on4c ap4c an4c sn4c sp4c xc4 yc4 vcm4c lo hi lo hi lo hi hi lo hi core
r4cgp ap4c sp4c 3k
r4cgn an4c sn4c 3k
c4clp op4c 0 2.03p
c4cln on4c 0 2.03p
vz4c xc4 yc4 dc 0 ac 1
iz4c 0 xc4 dc 0 ac 0

* phase 3 reset, about 0.5 pF an output
xr vdd vdd spr snr opr onr apr anr xpr xnr cmr cmr vcmr lo hi lo hi hi lo lo hi hi core
rrp spr opr 1.5k
rrn snr onr 1.5k
crlp opr 0 30f
crln onr 0 30f
vzrp xnr spr dc 0 ac 1
izrp 0 xnr dc 0 ac 0
vzrn snr xpr dc 0 ac 1
izrn xpr 0 dc 0 ac 0

* phase 3 reset, common-mode loop
xrc vdd vdd sprc snrc oprc onrc aprc anrc snrc sprc xcr ycr vcmrc lo hi lo hi hi lo lo hi hi core
rrcp sprc oprc 1.5k
rrcn snrc onrc 1.5k
crclp oprc 0 30f
crcln onrc 0 30f
vzcr xcr ycr dc 0 ac 1
izcr 0 xcr dc 0 ac 0

* phase 1 reset with the sensor side
x1 vdd vdd sp1 sn1 op1 on1 ap1 an1 xp1 xn1 cm1 cm1 vcm1 hi lo lo hi lo hi lo hi hi core
r1p sp1 op1 1.5k
r1n sn1 on1 1.5k
r1ip sp1 pad1p 3k
r1in sn1 pad1n 3k
c1ip pad1p 0 5.7p
c1in pad1n 0 5.7p
c1lp op1 0 30f
c1ln on1 0 30f
vz1p xn1 sp1 dc 0 ac 1
iz1p 0 xn1 dc 0 ac 0
vz1n sn1 xp1 dc 0 ac 1
iz1n xp1 0 dc 0 ac 0

* phase 2, cg on the output
x2 vdd vdd sp2 sn2 op2 on2 ap2 an2 xp2 xn2 cm2 cm2 vcm2 lo hi hi lo lo hi lo hi hi core
r2ip sp2 pad2p 3k
r2in sn2 pad2n 3k
c2ip pad2p 0 5.7p
c2in pad2n 0 5.7p
r2gp ap2 op2 3k
r2gn an2 on2 3k
c2lp op2 0 30f
c2ln on2 0 30f
vz2p xn2 sp2 dc 0 ac 1
iz2p 0 xn2 dc 0 ac 0
vz2n sn2 xp2 dc 0 ac 1
iz2n xp2 0 dc 0 ac 0

* open loop at 0 and +-0.64 V per side
xo0 vdd vdd so0p so0n oo0p oo0n ao0p ao0n io0p io0n cmo0 cmo0 vcmo0 lo hi lo hi lo hi hi lo hi core vod=0
eo0 mo0 0 vcmo0 0 1
vo0p io0p mo0 dc 0 ac 0.5
vo0n mo0 io0n dc 0 ac 0.5
co0p oo0p 0 2.03p
co0n oo0n 0 2.03p
xo1 vdd vdd so1p so1n oo1p oo1n ao1p ao1n io1p io1n cmo1 cmo1 vcmo1 lo hi lo hi lo hi hi lo hi core vod={swing}
eo1 mo1 0 vcmo1 0 1
vo1p io1p mo1 dc 0 ac 0.5
vo1n mo1 io1n dc 0 ac 0.5
co1p oo1p 0 2.03p
co1n oo1n 0 2.03p
xo2 vdd vdd so2p so2n oo2p oo2n ao2p ao2n io2p io2n cmo2 cmo2 vcmo2 lo hi lo hi lo hi hi lo hi core vod={-swing}
eo2 mo2 0 vcmo2 0 1
vo2p io2p mo2 dc 0 ac 0.5
vo2n mo2 io2n dc 0 ac 0.5
co2p oo2p 0 2.03p
co2n oo2n 0 2.03p

* short-circuit transconductance
xg vdd vdd sgp sgn ogp ogn agp agn igp ign cmg cmg vcmg lo hi lo hi lo hi hi lo hi core
eg mg 0 vcmg 0 1
vgp igp mg dc 0 ac 0.5
vgn mg ign dc 0 ac 0.5
vgsp ogp gp 0
vgsn ogn gn 0
cgp gp 0 1
cgn gn 0 1

.control
op
let ota_current_ua = -i(v4a)*1e6
let cm_error_mv = ((v(op4)+v(on4))/2 - v(vcm4))*1e3

define stress(nd, ng, ns) max(max(abs(nd-ns), abs(ng-ns)), abs(ng-nd))
let ota_device_max_v = 0
foreach inst xo1 xo2 x4
  let top = v({$inst}.ota_vdd)
  let tail = v({$inst}.xota.tail)
  let vbp = v({$inst}.vbp)
  let vbpc = v({$inst}.vbpc)
  let vbnc = v({$inst}.vbnc)
  let ip = v({$inst}.ota_inp)
  let in = v({$inst}.ota_inn)
  let fp = v({$inst}.xota.foldp)
  let fn = v({$inst}.xota.foldn)
  let lp = v({$inst}.xota.loadp)
  let ln = v({$inst}.xota.loadn)
  let op = v({$inst}.ota_outp)
  let on = v({$inst}.ota_outn)
  let cm = v({$inst}.ota_cmfb)
  let w = max(stress(tail, vbp, top), stress(fn, ip, tail))
  let w = max(w, stress(fp, in, tail))
  let w = max(w, stress(lp, vbp, top))
  let w = max(w, stress(ln, vbp, top))
  let w = max(w, stress(op, vbpc, lp))
  let w = max(w, stress(on, vbpc, ln))
  let w = max(w, stress(op, vbnc, fp))
  let w = max(w, stress(on, vbnc, fn))
  let w = max(w, stress(fp, cm, 0))
  let w = max(w, stress(fn, cm, 0))
  let ota_device_max_v = max(ota_device_max_v, w)
end
print ota_current_ua cm_error_mv ota_device_max_v

ac dec 40 10 1g
let a0 = (v(oo0p)-v(oo0n))/(v(io0p)-v(io0n))
let a1 = (v(oo1p)-v(oo1n))/(v(io1p)-v(io1n))
let a2 = (v(oo2p)-v(oo2n))/(v(io2p)-v(io2n))
let a0db = vdb(a0)
let a1db = vdb(a1)
let a2db = vdb(a2)
let gmd = mag((i(vgsp)-i(vgsn))/(v(igp)-v(ign)))
meas ac gain0 find a0db at=10
meas ac gain1 find a1db at=10
meas ac gain2 find a2db at=10
meas ac gm find gmd at=1e3
meas ac ugf when a0db=0
let tv4 = -(v(sp4)-v(sn4))/(v(xn4)-v(xp4))
let tvr = -(v(spr)-v(snr))/(v(xnr)-v(xpr))
let tv1 = -(v(sp1)-v(sn1))/(v(xn1)-v(xp1))
let tv2 = -(v(sp2)-v(sn2))/(v(xn2)-v(xp2))
let tv4c = -v(yc4)/v(xc4)
let tvrc = -v(ycr)/v(xcr)
let dc_gain_db = gain0
let dc_gain_swing_db = min(gain1, gain2)
let gm_input_us = gm*1e6
let unity_gain_mhz = ugf/1e6
print dc_gain_db dc_gain_swing_db gm_input_us unity_gain_mhz

alter @vz4p[acmag]=0
alter @vz4n[acmag]=0
alter @vzrp[acmag]=0
alter @vzrn[acmag]=0
alter @vz1p[acmag]=0
alter @vz1n[acmag]=0
alter @vz2p[acmag]=0
alter @vz2n[acmag]=0
alter @vz4c[acmag]=0
alter @vzcr[acmag]=0
alter @iz4p[acmag]=1
alter @iz4n[acmag]=1
alter @izrp[acmag]=1
alter @izrn[acmag]=1
alter @iz1p[acmag]=1
alter @iz1n[acmag]=1
alter @iz2p[acmag]=1
alter @iz2n[acmag]=1
alter @iz4c[acmag]=1
alter @izcr[acmag]=1
ac dec 40 10 1g
let ti4 = (i(vz4p)+i(vz4n))/(2-i(vz4p)-i(vz4n))
let tir = (i(vzrp)+i(vzrn))/(2-i(vzrp)-i(vzrn))
let ti1 = (i(vz1p)+i(vz1n))/(2-i(vz1p)-i(vz1n))
let ti2 = (i(vz2p)+i(vz2n))/(2-i(vz2p)-i(vz2n))
let ti4c = i(vz4c)/(1-i(vz4c))
let tirc = i(vzcr)/(1-i(vzcr))
let t4 = (ac1.tv4*ti4-1)/(ac1.tv4+ti4+2)
let tr = (ac1.tvr*tir-1)/(ac1.tvr+tir+2)
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let t4c = (ac1.tv4c*ti4c-1)/(ac1.tv4c+ti4c+2)
let trc = (ac1.tvrc*tirc-1)/(ac1.tvrc+tirc+2)

foreach loop t4 tr t1 t2 t4c trc
  let {$loop}_db = vdb({$loop})
  let {$loop}_ph = 180/pi*cph({$loop})
  meas ac f_{$loop} when {$loop}_db=0
  meas ac p_{$loop} find {$loop}_ph at=f_{$loop}
end

let phase_margin_deg = 180 + p_t4
let reset_phase_margin_deg = 180 + p_tr
let reset1_phase_margin_deg = 180 + p_t1
let phase2_phase_margin_deg = 180 + p_t2
let cm_phase4_margin_deg = 180 + p_t4c
let cm_reset_margin_deg = 180 + p_trc
let cm_phase_margin_deg = min(cm_phase4_margin_deg, cm_reset_margin_deg)
let phase4_crossover_mhz = f_t4/1e6
let reset_crossover_mhz = f_tr/1e6
let tau_phase2_us = 1e6/(2*pi*f_t2)
print phase_margin_deg reset_phase_margin_deg reset1_phase_margin_deg phase2_phase_margin_deg
print cm_phase_margin_deg cm_phase4_margin_deg cm_reset_margin_deg
print phase4_crossover_mhz reset_crossover_mhz tau_phase2_us
.endc
.end
