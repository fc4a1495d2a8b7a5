lilcap slow powerup: supplies, bias and VEXC ramp from 0 in 1 ms, no DC-point fixture; settling counted from the end of the ramp
.param ramp_time=1m
.include lib/environment.spice
.include lib/ramp.spice
.include lib/code_zero.spice

.option reltol=1e-4
* chgtol at 1e-15 C: the default 1e-14 C is more than a shifter latch node holds on a 1 V drive rail, so the step
* grew while the latches resolved during the ramp until a Newton iteration ended on NaN, which every retry started from
.option chgtol=1e-15

vrest rest 0 0
vdc dc 0 0
vtrim trim 0 0

.control
save v(vdd) v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(xdut.vdrv) v(code_in0)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 100n 1120u 0 500n
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(vdd) v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(xdut.vdrv)
rusage
.endc
.end
