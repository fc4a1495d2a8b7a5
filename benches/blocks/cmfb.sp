lilcap_cmfb common-mode settling in a clocked reset and hold
.include $ROOT/build/netlist/lilcap_ota.spice
.include $ROOT/build/netlist/lilcap_cmfb.spice
.include $ROOT/build/netlist/lilcap_bias.spice
.include $ROOT/build/netlist/lilcap_caps.spice
.include $ROOT/build/netlist/lilcap_tgate.spice

* at the default reltol of 1e-3 the tt run stops with 'timestep too small' at ibias 0.13 us after the first phase-2 edge
.option reltol=1e-4

.param vdrv=2.8 cm_start=0.5
.param tsample=20u

vdd vdd 0 {vdd}
vdr vdr 0 {vdrv}
ib vdd ibias 10u
cib ibias 0 1p

* phases through 1 kOhm, starting inside phase 1
vp1 p1s 0 pulse({vdrv} 0 4.6u 2n 2n {tsample-4.6u-4n} {tsample})
vp1b p1bs 0 pulse(0 {vdrv} 4.6u 2n 2n {tsample-4.6u-4n} {tsample})
vp2 p2s 0 pulse(0 {vdrv} 5u 2n 2n 4.6u {tsample})
vp2b p2bs 0 pulse({vdrv} 0 5u 2n 2n 4.6u {tsample})
vp3 p3s 0 pulse(0 {vdrv} 10u 2n 2n 4.6u {tsample})
vp3b p3bs 0 pulse({vdrv} 0 10u 2n 2n 4.6u {tsample})
vp4 p4s 0 pulse(0 {vdrv} 15u 2n 2n 4.6u {tsample})
vp4b p4bs 0 pulse({vdrv} 0 15u 2n 2n 4.6u {tsample})
vin ins 0 pulse({vdrv} 0 10u 2n 2n {tsample-10u-4n} {tsample})
vinb inbs 0 pulse(0 {vdrv} 10u 2n 2n {tsample-10u-4n} {tsample})
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k
rp3 p3s p3 1k
rp3b p3bs p3b 1k
rp4 p4s p4 1k
rp4b p4bs p4b 1k
rin ins sin 1k
rinb inbs sinb 1k

xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xota vdd 0 sn sp op on cmfb vbp vbpc vbnc vbn vdr lilcap_ota
xcmfb vdd 0 op on vcm vbn cmfb p1 p1b p2 p2b p3 p3b p4 p4b lilcap_cmfb
xcaps sp sn op on ap an vcm lilcap_caps

* switches and loads
xr1p sp op p1 p1b vdr 0 lilcap_tgate
xr3p sp op p3 p3b vdr 0 lilcap_tgate
xr1n sn on p1 p1b vdr 0 lilcap_tgate
xr3n sn on p3 p3b vdr 0 lilcap_tgate
xgop ap op p2 p2b vdr 0 lilcap_tgate
xgip ap sp p4 p4b vdr 0 lilcap_tgate
xgon an on p2 p2b vdr 0 lilcap_tgate
xgin an sn p4 p4b vdr 0 lilcap_tgate
xsip sp padp sin sinb vdr 0 lilcap_tgate
xsin sn padn sin sinb vdr 0 lilcap_tgate
xfp op fp p4 p4b vdr 0 lilcap_tgate
xfn on fn p4 p4b vdr 0 lilcap_tgate
cpadp padp 0 5.7p
cpadn padn 0 5.7p
cfp fp 0 2p
cfn fn 0 2p
ccp op 0 30f
ccn on 0 30f

* wire loads
cwsp sp 0 10f
cwsn sn 0 10f
cwop op 0 10f
cwon on 0 10f
cwap ap 0 10f
cwan an 0 10f

* leaks that start the floating plates at the outputs
rlap ap op 1t
rlan an on 1t
rlfp fp op 1t
rlfn fn on 1t

* Cc starts cm_start away from its settled charge; the sources that set it are released at 10 ns.
esp sup op vbn vcm 1
esn sun on vbn vcm 1
vsp sup sup2 {cm_start}
vsn sun sun2 {cm_start}
ssp sup2 cmfb rel 0 release
ssn sun2 cmfb rel 0 release
vrel rel 0 pwl(0 1 10n 1 11n 0)
.model release sw vt=0.5 vh=0.1 ron=10 roff=1e16

.control
save v(op) v(on) v(vcm) v(cmfb) v(vbn) v(sp) v(sn)
tran 5n 200u 0 20n
let cm = (v(op)+v(on))/2 - v(vcm)
meas tran cm0 find cm at=5n
meas tran cm1 find cm at=19.5u
meas tran cm4 find cm at=79.5u
meas tran cm10 find cm at=199.5u
let cm_start_mv = cm0*1e3
let cm_error_1_mv = cm1*1e3
let cm_error_4_mv = cm4*1e3
let cm_error_10_mv = cm10*1e3
print cm_start_mv cm_error_1_mv cm_error_4_mv cm_error_10_mv
.endc
.end
