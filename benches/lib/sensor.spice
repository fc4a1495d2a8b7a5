* sensor: C+ = 1 pF + rest/2 + dC from EXC to INP, C- = 1 pF - rest/2 - dC from EXC to INN (rest and dC in fF
* from the nodes rest and dc), 3 pF of pad parasitic each, 4 pF on the common electrode
* The change rides on 100 fF whose far plate a source holds at v(in) + (v(exc) - v(in)) x/100 fF, so that its charge
* is x (v(exc) - v(in)) at every instant, as a capacitor's would be, also while the summing nodes' common mode moves.
* The source is linear in the node voltages and the capacitor fixed, so Newton sees no voltage-dependent capacitance;
* a behavioural C = f(v(rest), v(dc)) made the transient operating point fail.
csp exc inp 1p
csn exc inn 1p
bsp excp 0 v=v(inp) + (v(exc) - v(inp))*(v(rest)*0.5 + v(dc))/100
bsn excn 0 v=v(inn) - (v(exc) - v(inn))*(v(rest)*0.5 + v(dc))/100
csvp excp inp 100f
csvn excn inn 100f
cpadp inp 0 3p
cpadn inn 0 3p
cexc exc 0 4p
