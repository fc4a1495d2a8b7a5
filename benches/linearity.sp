lilcap linearity: nine points from -80 to +80 fF at rest 0, code 0
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice
.include lib/code_zero.spice

* 10 samples of 20 us, each step set 0.2 us before its PH1 rise
* sample 0 settles at -80 fF; samples 1 to 9 read -80, -60 ... +80 fF, one each
vrest rest 0 0
vdc dc 0 pwl(0 -80 {q(39.8u)} -80 {q(39.9u)} -60 {q(59.8u)} -60 {q(59.9u)} -40 {q(79.8u)} -40 {q(79.9u)} -20
+ {q(99.8u)} -20 {q(99.9u)} 0 {q(119.8u)} 0 {q(119.9u)} 20 {q(139.8u)} 20 {q(139.9u)} 40 {q(159.8u)} 40
+ {q(159.9u)} 60 {q(179.8u)} 60 {q(179.9u)} 80)
vtrim trim 0 0
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} {q(0.5u)} {vddd} {q(0.5u + edge/2)} {vddd/2} {q(0.5u + edge)} 0 {q(1.5u)} 0
+ {q(1.5u + edge/2)} {vddd/2} {q(1.5u + edge)} {vddd})
rrstn rstns rst_n 1k

.control
save v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1) v(code_in2)
+ v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1) v(code_out2)
+ v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 100n 200u 0 500n
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1)
+ v(code_in2) v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1)
+ v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
rusage
.endc
.end
