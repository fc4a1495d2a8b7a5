lilcap device stress: supplies ramp from 0, then a trim starts; every hv MOS is watched
* stress: tran 10n 80u
.include lib/environment.spice
.include lib/code_loop.spice

* supplies and references ramp together
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddd vddd 0 pwl(0 0 10u {vddd})
vvexc vexcs 0 pwl(0 0 10u 2.0)
vibs ibs 0 pwl(0 0 10u {vdd})
ibias ibs ibias pwl(0 0 10u 10u)
vrest rest 0 500
vdc dc 0 0
* reset pulsed low, since a level that starts low gives the logic no edge
vrstn rstns 0 pwl(0 0 11u 0 11.002u {vddd} 11.5u {vddd} 11.502u 0 12u 0 12.002u {vddd})
rrstn rstns rst_n 1k
vtrim trims 0 pwl(0 0 19.8u 0 19.802u {vddd})
rtrim trims trim 1k
.end
