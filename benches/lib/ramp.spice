* supplies and references ramp together from 0 in ramp_time, a parameter of the including deck; the reset is pulsed
* low once the logic supply is up, since a level that starts low gives the logic no edge
vvdd vdd 0 pwl(0 0 {q(ramp_time)} {vdd})
vvddd vddd 0 pwl(0 0 {q(ramp_time)} {vddd})
vvexc vexcs 0 pwl(0 0 {q(ramp_time)} 2.0)
vibs ibs 0 pwl(0 0 {q(ramp_time)} {vdd})
ibias ibs ibias pwl(0 0 {q(ramp_time)} 10u)
vrstn rstns 0 pwl(0 0 {q(ramp_time + 1u)} 0 {q(ramp_time + 1.002u)} {vddd} {q(ramp_time + 1.5u)} {vddd}
+ {q(ramp_time + 1.502u)} 0 {q(ramp_time + 2u)} 0 {q(ramp_time + 2.002u)} {vddd})
rrstn rstns rst_n 1k
