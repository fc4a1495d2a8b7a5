* steady supplies and references
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvexc vexcs 0 2.0
vibs ibs 0 {vdd}
ibias ibs ibias 10u
