lilcap model: gain on transistors, +-80 fF at rest 0 with code 0, for the model's agreement
.include ../lib/environment.spice
.include ../lib/supplies.spice
.include ../lib/fixture.spice

* 3 samples of 20 us: 0 settles at +80 fF, 1 at +80 fF, 2 at -80 fF, each measured 4.5 us into phase 4
vrest rest 0 0
vdc dc 0 pwl(0 80 {q(39.8u)} 80 {q(39.9u)} -80)
vtrim trim 0 0
vrstn rstns 0 pwl(0 {vddd} {q(0.5u)} {vddd} {q(0.5u + edge/2)} {vddd/2} {q(0.5u + edge)} 0 {q(1.5u)} 0
+ {q(1.5u + edge/2)} {vddd/2} {q(1.5u + edge)} {vddd})
rrstn rstns rst_n 1k
vci0 code_in0 0 0
vci1 code_in1 0 0
vci2 code_in2 0 0
vci3 code_in3 0 0
vci4 code_in4 0 0
vci5 code_in5 0 0
vci6 code_in6 0 0
vci7 code_in7 0 0
vci8 code_in8 0 0

.control
save v(outp) v(outn) v(xdut.vcm) v(xdut.sp) v(xdut.sn)
tran 100n 60u 0 500n
let out = v(outp) - v(outn)
meas tran out_plus find out at=39.5u
meas tran out_minus find out at=59.5u
meas tran cm_plus find v(outp) at=39.5u
meas tran cm_plus_n find v(outn) at=39.5u
meas tran vcm_plus find v(xdut.vcm) at=39.5u
let gain_transistor_mv_per_ff = (out_plus - out_minus)/160*1e3
let cm_error_mv = ((cm_plus + cm_plus_n)/2 - vcm_plus)*1e3

* summing nodes' common mode from the end of phase 1 to the end of phase 2, which the fixed sections' charge moves
let summing = (v(xdut.sp) + v(xdut.sn))/2
meas tran summing_reset find summing at=24.5u
meas tran summing_charge find summing at=29.5u
let summing_shift_mv = (summing_charge - summing_reset)*1e3
print gain_transistor_mv_per_ff cm_error_mv summing_shift_mv
rusage
.endc
.end
