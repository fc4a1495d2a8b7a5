lilcap function: trim at a rest difference of +300 fF, then 0, +80 and -80 fF
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice
.include lib/code_loop.spice

* 14 samples of 20 us
* sample 0 settles; TRIM rises 0.2 us before the PH1 rise of sample 1; 1 to 9: the search; 10: DONE, TRIM still
* high; 11: TRIM low, 0 fF; 12: +80 fF; 13: -80 fF, each step set 0.2 us before its PH1 rise
vrest rest 0 300
vdc dc 0 pwl(0 0 {q(239.8u)} 0 {q(239.9u)} 80 {q(259.8u)} 80 {q(259.9u)} -80)
vtrim trims 0 pwl(0 0 {q(19.8u)} 0 {q(19.8u + edge/2)} {vddd/2} {q(19.8u + edge)} {vddd} {q(219.8u)} {vddd}
+ {q(219.8u + edge/2)} {vddd/2} {q(219.8u + edge)} 0)
rtrim trims trim 1k
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} {q(0.5u)} {vddd} {q(0.5u + edge/2)} {vddd/2} {q(0.5u + edge)} 0 {q(1.5u)} 0
+ {q(1.5u + edge/2)} {vddd/2} {q(1.5u + edge)} {vddd})
rrstn rstns rst_n 1k

.control
save v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1) v(code_in2)
+ v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1) v(code_out2)
+ v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
tran 100n 280u 0 500n
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(outp) v(outn) v(ph4) v(vddd) v(rest) v(dc) v(trim) v(done) v(xdut.vcm) v(code_in0) v(code_in1)
+ v(code_in2) v(code_in3) v(code_in4) v(code_in5) v(code_in6) v(code_in7) v(code_in8) v(code_out0) v(code_out1)
+ v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7) v(code_out8)
rusage
.endc
.end
