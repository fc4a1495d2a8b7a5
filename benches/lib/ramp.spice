* supplies and references ramp together from 0 in 10 us, then the reset is pulsed low once the logic supply is up,
* since a level that starts low gives the logic no edge
vvdd vdd 0 pwl(0 0 {q(10u)} {vdd})
vvddd vddd 0 pwl(0 0 {q(10u)} {vddd})
vvexc vexcs 0 pwl(0 0 {q(10u)} 2.0)
vibs ibs 0 pwl(0 0 {q(10u)} {vdd})
ibias ibs ibias pwl(0 0 {q(10u)} 10u)
vrstn rstns 0 pwl(0 0 {q(11u)} 0 {q(11.002u)} {vddd} {q(11.5u)} {vddd} {q(11.502u)} 0 {q(12u)} 0 {q(12.002u)} {vddd})
rrstn rstns rst_n 1k
