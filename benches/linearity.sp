lilcap linearity: nine points from -80 to +80 fF at rest 0, code 0
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice
.include lib/code_zero.spice

* each point settles for one sample and is read in the next two; 27 samples of 20 us
vrest rest 0 0
vdc dc 0 pwl(0 -80 59.8u -80 59.9u -60 119.8u -60 119.9u -40 179.8u -40 179.9u -20 239.8u -20 239.9u 0
+ 299.8u 0 299.9u 20 359.8u 20 359.9u 40 419.8u 40 419.9u 60 479.8u 60 479.9u 80)
vtrim trim 0 0
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0 1.5u 0 1.502u {vddd})
rrstn rstns rst_n 1k

.control
save v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1) v(code_in2)
+ v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1) v(code_out2)
+ v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 10n 540u
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1)
+ v(code_in2) v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1)
+ v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
rusage
.endc
.end
