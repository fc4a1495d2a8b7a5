lilcap powerup: supplies, bias and VEXC ramp from 0 in 10 us, no DC-point fixture; 8 samples of 20 us
.param ramp_time=10u
.include lib/environment.spice
.include lib/ramp.spice
.include lib/code_zero.spice

* the run stalled at 5.8 us of the ramp (a latch flipping on a 1.45 V drive rail) with reltol 1e-3
.option reltol=1e-4

vrest rest 0 0
vdc dc 0 0
vtrim trim 0 0

.control
save v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(xdut.vdrv) v(code_in0)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 100n 160u 0 500n
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(xdut.vdrv)
rusage
.endc
.end
