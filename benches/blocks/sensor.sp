lilcap sensor: capacitance of each side from its charge, with EXC stepping and with the input moving
.include ../lib/sensor.spice
.param rest_ff=500 dc_ff=80
.option reltol=1e-6

vrest rest 0 {rest_ff}
vdc dc 0 {dc_ff}

* EXC steps by 2 V at 1 us with the inputs held, then the inputs move by 0.2 V from 3 us
vexcs exc 0 pwl(0 0 1u 0 1.002u 2)
vinp inp 0 pwl(0 1.5 3u 1.5 4u 1.7)
vinn inn 0 pwl(0 1.5 3u 1.5 4u 1.7)

* charge delivered into each input by its source, 1 V a pC
fchargep chargep 0 vinp 1
cchargep chargep 0 1p
fchargen chargen 0 vinn 1
cchargen chargen 0 1p

.control
tran 2n 5u
meas tran qp_rest find v(chargep) at=0.9u
meas tran qp_stepped find v(chargep) at=2.9u
meas tran qp_moved find v(chargep) at=4.9u
meas tran qn_rest find v(chargen) at=0.9u
meas tran qn_stepped find v(chargen) at=2.9u
meas tran qn_moved find v(chargen) at=4.9u
let rest = v(rest)[0]
let change = v(dc)[0]

* the pads' 3 pF see the input's move alone
let cp_step_pf = -(qp_stepped - qp_rest)/2.0
let cn_step_pf = -(qn_stepped - qn_rest)/2.0
let cp_moving_pf = (qp_moved - qp_stepped)/0.2 - 3
let cn_moving_pf = (qn_moved - qn_stepped)/0.2 - 3
let cp_expected_pf = 1 + (rest/2 + change)*1e-3
let cn_expected_pf = 1 - (rest/2 + change)*1e-3
let errors = abs(vector(cp_step_pf/cp_expected_pf - 1, cn_step_pf/cn_expected_pf - 1, cp_moving_pf/cp_expected_pf - 1, cn_moving_pf/cn_expected_pf - 1))
let error_pct = 100*vecmax(errors)
print cp_step_pf cn_step_pf cp_moving_pf cn_moving_pf cp_expected_pf cn_expected_pf error_pct
.endc
.end
