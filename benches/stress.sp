lilcap device stress: supplies ramp from 0, then a search starts at rest +500 fF, whose first samples saturate the outputs; every hv MOS is watched
* stress: tran 10n 80u
* junctions are judged once the supplies and the drive rail have settled
* stress: settled 12u
.param ramp_time=10u
.include lib/environment.spice
.include lib/ramp.spice
.include lib/code_loop.spice

vrest rest 0 500
vdc dc 0 0
vtrim trims 0 pwl(0 0 {q(19.8u)} 0 {q(19.8u + edge/2)} {vddd/2} {q(19.8u + edge)} {vddd})
rtrim trims trim 1k
.end
