lilcap_drive_rail level, dropout, loop gain and burst recovery
.include $ROOT/build/netlist/lilcap_drive_rail.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vexcsrc excsrc 0 2.0 ac 1
rexc excsrc vexc 100

* vbn from the bias cell, on its own supply so that idd is the rail's alone
vbiassup biassup 0 {vdd}
ibias biassup ibias 10u
cibias ibias vss 1p
xbias biassup vss ibias vbp vbpc vbnc vbn vcm lilcap_bias

* 20 pC a sample averages 1 uA; one edge with five shifter flips and the excitation driver is about 2.5 pC
xdut vdd vss vexc vbn vdrv lilcap_drive_rail
iload vdrv vss dc 1u pulse(1u 126u 2u 2n 2n 20n 100u)

* same cell at both supply limits
vdd3v0 vdd3v0 0 3.0
xlow vdd3v0 vss vexc vbn vdrv3v0 lilcap_drive_rail
iload3v0 vdrv3v0 vss 1u
vdd3v6 vdd3v6 0 3.6
xhigh vdd3v6 vss vexc vbn vdrv3v6 lilcap_drive_rail
iload3v6 vdrv3v6 vss 1u

.control
save v(vdd) v(vdrv) v(vexc) v(vbn) v(xdut.feedback) v(vdrv3v0) v(vdrv3v6) i(vdd)
op
let vdrv_v = v(vdrv)
let vbn_v = v(vbn)
let feedback_offset_mv = (v(xdut.feedback) - v(vexc))*1000
let idd_ua = -i(vdd)*1e6 - 1
let dropout_3v0_mv = (3.0 - v(vdrv3v0))*1000
let headroom_mv = (v(vdd) - v(vdrv))*1000
let vdrv_3v6_v = v(vdrv3v6)
print vdrv_v headroom_mv vbn_v feedback_offset_mv idd_ua dropout_3v0_mv vdrv_3v6_v

* loop gain from the reference-to-feedback response G: the amplifier sees VEXC - feedback, so T = G/(1 - G)
ac dec 50 10 1g
let g = v(xdut.feedback)/v(vexc)
let t = g/(1 - g)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
let loop_gain_db = db(t[0])
print loop_gain_db
if tmag[0] gt 1
  meas ac ugf when tmag=1 fall=1
  meas ac phase_ugf find tphase at=ugf
  let drive_ugf_khz = ugf/1e3
  let drive_phase_margin_deg = 180 + phase_ugf
  print drive_ugf_khz drive_phase_margin_deg
else
  echo "loop gain below unity at every frequency: VDRV in dropout"
end

* 2.5 pC burst at 2 us
tran 2n 6u
meas tran vpre find v(vdrv) at=1.99u
meas tran vmin min v(vdrv) from=2u to=3u
meas tran vfinal find v(vdrv) at=5.9u
let err = abs(v(vdrv) - vfinal)
meas tran tback when err=0.01 fall=last
let droop_mv = (vpre - vmin)*1000
let recovery_us = (tback - 2u)*1e6
print droop_mv recovery_us
.endc
.end
