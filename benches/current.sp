lilcap current: VDD current in normal operation, averaged over four samples after two
.include lib/environment.spice
.include lib/supplies.spice
.include lib/fixture.spice
.include lib/code_zero.spice

vrest rest 0 0
vdc dc 0 0
vtrim trim 0 0
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0 1.5u 0 1.502u {vddd})
rrstn rstns rst_n 1k

.control
save i(vvdd) v(outp) v(outn)
tran 10n 120u
meas tran idd avg i(vvdd) from=40u to=120u
let idd_ua = -idd*1e6
print idd_ua
rusage
.endc
.end
