lilcap gain: +-80 fF at rest 0 with code 0, then at rest +500 fF with the cancelling code on CODE_IN
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice

* 5 samples of 20 us, each condition set 0.2 us before its PH1 rise
* sample 0 settles; 1: rest 0, +80 fF; 2: rest 0, -80 fF; 3: rest +500 fF, code 100, +80 fF; 4: the same, -80 fF
vrest rest 0 pwl(0 0 {q(59.8u)} 0 {q(59.9u)} 500)
vdc dc 0 pwl(0 80 {q(39.8u)} 80 {q(39.9u)} -80 {q(59.8u)} -80 {q(59.9u)} 80 {q(79.8u)} 80 {q(79.9u)} -80)
vtrim trim 0 0
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} {q(0.5u)} {vddd} {q(0.5u + edge/2)} {vddd/2} {q(0.5u + edge)} 0 {q(1.5u)} 0
+ {q(1.5u + edge/2)} {vddd/2} {q(1.5u + edge)} {vddd})
rrstn rstns rst_n 1k
* code 100, sign 0 (INP array in antiphase): bits 2, 5 and 6
vci0 code_in0 0 0
vci1 code_in1 0 0
vci2 code_in2 0 pwl(0 0 {q(59.8u)} 0 {q(59.8u + edge/2)} {vddd/2} {q(59.8u + edge)} {vddd})
vci3 code_in3 0 0
vci4 code_in4 0 0
vci5 code_in5 0 pwl(0 0 {q(59.8u)} 0 {q(59.8u + edge/2)} {vddd/2} {q(59.8u + edge)} {vddd})
vci6 code_in6 0 pwl(0 0 {q(59.8u)} 0 {q(59.8u + edge/2)} {vddd/2} {q(59.8u + edge)} {vddd})
vci7 code_in7 0 0
vci8 code_in8 0 0

.control
save v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1) v(code_in2)
+ v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1) v(code_out2)
+ v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 100n 100u 0 500n
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1)
+ v(code_in2) v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1)
+ v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
rusage
.endc
.end
