lilcap_level_shifter delay, sr hold and rail charge
.include $ROOT/build/netlist/lilcap_level_shifter.spice
.param vrail=2.8

* supplies
vddd vddd 0 {vddd}
vss vss 0 0
vdrv drv 0 {vrail}
vdrvsr drvsr 0 {vrail}

* plain use: one phase, kit buffer and inverter in front
vph phsrc 0 pulse(0 {vddd} 1u 2n 2n 4.6u 10u)
rph phsrc ph 1k
xbuf in ph vddd vss sg13g2_buf_1
xinv inb ph vddd vss sg13g2_inv_1
xplain vddd drv vss in inb out outb lilcap_level_shifter
cout out 0 100f
coutb outb 0 100f

* sr use: set and reset by two phases that never overlap
vset setsrc 0 pwl(0 0 2u 0 2.002u {vddd} 6.6u {vddd} 6.602u 0)
vrst rstsrc 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0 21u 0 21.002u {vddd} 25.6u {vddd} 25.602u 0)
rset setsrc set 1k
rrst rstsrc rst 1k
xbufset srin set vddd vss sg13g2_buf_1
xbufrst srinb rst vddd vss sg13g2_buf_1
xsr vddd drvsr vss srin srinb srout sroutb lilcap_level_shifter
csrout srout 0 100f
csroutb sroutb 0 100f

.control
save v(drv) v(vddd) v(ph) v(out) v(outb) v(srout) v(sroutb) i(vdrv) i(vdrvsr)
tran 0.2n 30u

* delays from the phase at the buffer input
let vrail = v(drv)[0]
let half = vrail/2
let logic_half = v(vddd)[0]/2
let lo = 0.1*vrail
let hi = 0.9*vrail
meas tran tph_rise when v(ph)=$&logic_half rise=1
meas tran tout_rise when v(out)=$&half rise=1
meas tran tph_fall when v(ph)=$&logic_half fall=1
meas tran tout_fall when v(out)=$&half fall=1
meas tran toutb_fall when v(outb)=$&half fall=1
meas tran toutb_rise when v(outb)=$&half rise=1
let delay_rise_ns = (tout_rise - tph_rise)*1e9
let delay_fall_ns = (tout_fall - tph_fall)*1e9
let delay_outb_fall_ns = (toutb_fall - tph_rise)*1e9
let delay_outb_rise_ns = (toutb_rise - tph_fall)*1e9
print delay_rise_ns delay_fall_ns delay_outb_fall_ns delay_outb_rise_ns

* output edges, 10 to 90 percent
meas tran t10r when v(out)=$&lo rise=1
meas tran t90r when v(out)=$&hi rise=1
meas tran t90f when v(out)=$&hi fall=1
meas tran t10f when v(out)=$&lo fall=1
let edge_rise_ns = (t90r - t10r)*1e9
let edge_fall_ns = (t10f - t90f)*1e9
print edge_rise_ns edge_fall_ns

* rail charge of one transition each way
meas tran qrise integ i(vdrv) from=0.9u to=2u
meas tran qfall integ i(vdrv) from=5.5u to=6.6u
meas tran qquiet integ i(vdrv) from=3u to=4.1u
let qdrv_rise_pc = -(qrise - qquiet)*1e12
let qdrv_fall_pc = -(qfall - qquiet)*1e12
let idrv_static_pa = -qquiet/1.1e-6*1e12
print qdrv_rise_pc qdrv_fall_pc idrv_static_pa

* sr: set held 14.4 us, reset held 4.4 us
meas tran sr_set_held_v find v(srout) at=20.9u
meas tran sr_setb_held_v find v(sroutb) at=20.9u
meas tran sr_reset_held_v find v(srout) at=29.9u
meas tran sr_resetb_held_v find v(sroutb) at=29.9u
let sr_hold_ok = (sr_set_held_v gt 0.9*vrail) and (sr_setb_held_v lt 0.1*vrail) and (sr_reset_held_v lt 0.1*vrail) and (sr_resetb_held_v gt 0.9*vrail)
print sr_hold_ok
meas tran tsr_set when v(srout)=$&half rise=1
meas tran tsr_reset when v(srout)=$&half fall=1
let sr_delay_set_ns = (tsr_set - 2.001u)*1e9
let sr_delay_reset_ns = (tsr_reset - 21.001u)*1e9
print sr_delay_set_ns sr_delay_reset_ns
.endc
.end
