lilcap trim: offset at code 0, then a search by the logic at rest_ff, then the offset with the code applied
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice
.include lib/code_loop.spice
.param rest_ff=500

* 13 samples of 20 us
* sample 0 settles; 1: code 0, TRIM low (offset before trim); TRIM rises 0.2 us before the PH1 rise of sample 2;
* 2: code 0 for the sign; 3 to 10: one magnitude bit each; 11: DONE, code applied, TRIM still high;
* 12: TRIM low, the code from CODE_IN (11 and 12 give the offset after trim)
vrest rest 0 {rest_ff}
vdc dc 0 0
vtrim trims 0 pwl(0 0 {q(39.8u)} 0 {q(39.8u + edge/2)} {vddd/2} {q(39.8u + edge)} {vddd} {q(239.8u)} {vddd}
+ {q(239.8u + edge/2)} {vddd/2} {q(239.8u + edge)} 0)
rtrim trims trim 1k
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} {q(0.5u)} {vddd} {q(0.5u + edge/2)} {vddd/2} {q(0.5u + edge)} 0 {q(1.5u)} 0
+ {q(1.5u + edge/2)} {vddd/2} {q(1.5u + edge)} {vddd})
rrstn rstns rst_n 1k

.control
save v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1) v(code_in2)
+ v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1) v(code_out2)
+ v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 100n 260u 0 500n
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1)
+ v(code_in2) v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1)
+ v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
rusage
.endc
.end
