lilcap_exc_driver settling, vexc charge and break before make
.include $ROOT/build/netlist/lilcap_exc_driver.spice
.include $ROOT/build/netlist/lilcap_level_shifter.spice
.param vrail=2.8

* supplies and references
vddd vddd 0 {vddd}
vss vss 0 0
vdrv drv 0 {vrail}
vexcsrc excsrc 0 2.0
rexc excsrc vexc 100
vsum sum 0 {vdd/2}

* set by PH2, reset by PH1, through the sr level shifter
vph1 ph1src 0 pwl(0 {vddd} 4.6u {vddd} 4.602u 0 20u 0 20.002u {vddd} 24.6u {vddd} 24.602u 0)
vph2 ph2src 0 pwl(0 0 5u 0 5.002u {vddd} 9.6u {vddd} 9.602u 0)
rph1 ph1src ph1 1k
rph2 ph2src ph2 1k
xbuf1 reset ph1 vddd vss sg13g2_buf_1
xbuf2 set ph2 vddd vss sg13g2_buf_1
xshift vddd drv vss set reset e eb lilcap_level_shifter
xdut vexc exc excb e eb drv vss lilcap_exc_driver

* pin and sensor on EXC, cancellation on EXCB, largest trim on each
cexcpin exc 0 4p
cexcsensor exc sum 2p
cexctrim exc sum 0.7p
cexcbfixed excb sum 2p
cexcbtrim excb sum 1.3p

.control
save v(exc) v(excb) v(e) i(vexcsrc) i(vdrv) @n.xdut.xm1.nsg13_hv_pmos[ids] @n.xdut.xm2.nsg13_hv_nmos[ids] @n.xdut.xm15.nsg13_hv_pmos[ids] @n.xdut.xm16.nsg13_hv_nmos[ids]
tran 0.5n 25u

* settling to 1 mV, from the phase edge at the buffer input
meas tran exc_high find v(exc) at=14.9u
meas tran excb_low find v(excb) at=14.9u
meas tran exc_low find v(exc) at=24.9u
meas tran excb_high find v(excb) at=24.9u
let exc_rise_error = abs(v(exc) - exc_high)
let excb_fall_error = abs(v(excb) - excb_low)
let exc_fall_error = abs(v(exc) - exc_low)
let excb_rise_error = abs(v(excb) - excb_high)
meas tran t_exc_rise when exc_rise_error=1m fall=last from=5u to=14.9u
meas tran t_excb_fall when excb_fall_error=1m fall=last from=5u to=14.9u
meas tran t_exc_fall when exc_fall_error=1m fall=last from=20u to=24.9u
meas tran t_excb_rise when excb_rise_error=1m fall=last from=20u to=24.9u
let exc_rise_settle_ns = (t_exc_rise - 5.001u)*1e9
let excb_fall_settle_ns = (t_excb_fall - 5.001u)*1e9
let exc_fall_settle_ns = (t_exc_fall - 20.001u)*1e9
let excb_rise_settle_ns = (t_excb_rise - 20.001u)*1e9
print exc_rise_settle_ns excb_fall_settle_ns exc_fall_settle_ns excb_rise_settle_ns

* charge drawn from VEXC in one cycle
meas tran qvexc integ i(vexcsrc) from=4.9u to=24.9u
let qvexc_cycle_pc = -qvexc*1e12
print qvexc_cycle_pc

* drive rail charge of one cycle, shifter included
meas tran qdrv integ i(vdrv) from=4.9u to=24.9u
let qdrv_cycle_pc = -qdrv*1e12
print qdrv_cycle_pc

* shoot-through: current that flows through pull-up and pull-down at once
let ip = abs(@n.xdut.xm1.nsg13_hv_pmos[ids])
let in = abs(@n.xdut.xm2.nsg13_hv_nmos[ids])
let ipb = abs(@n.xdut.xm15.nsg13_hv_pmos[ids])
let inb = abs(@n.xdut.xm16.nsg13_hv_nmos[ids])
let through = (ip + in - abs(ip - in))/2
let throughb = (ipb + inb - abs(ipb - inb))/2
meas tran qthrough integ through from=4.9u to=24.9u
meas tran qthroughb integ throughb from=4.9u to=24.9u
let shoot_through_exc_fc = qthrough*1e15
let shoot_through_excb_fc = qthroughb*1e15
print shoot_through_exc_fc shoot_through_excb_fc
meas tran ipeak max ip from=4.9u to=24.9u
meas tran inpeak max in from=4.9u to=24.9u
let exc_peak_up_ma = ipeak*1e3
let exc_peak_down_ma = inpeak*1e3
print exc_peak_up_ma exc_peak_down_ma
.endc
.end
