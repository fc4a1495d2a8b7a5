lilcap current: VDD current in normal operation, averaged over one sample after one that settles
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice
.include lib/code_zero.spice

vrest rest 0 0
vdc dc 0 0
vtrim trim 0 0
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} {q(0.5u)} {vddd} {q(0.5u + edge/2)} {vddd/2} {q(0.5u + edge)} 0 {q(1.5u)} 0
+ {q(1.5u + edge/2)} {vddd/2} {q(1.5u + edge)} {vddd})
rrstn rstns rst_n 1k

.control
save i(vvdd) v(outp) v(outn)
tran 100n 40u 0 500n
meas tran idd avg i(vvdd) from=20u to=40u
let idd_ua = -idd*1e6
print idd_ua
rusage
.endc
.end
