* DC-point fixture of the transient benches: ideal switches, closed for the operating point and open from 2 ns,
* so that a run starts settled. 1 GH inductors in their place stopped ngspice with 'timestep too small'.
vfixon fixon 0 pwl(0 1 {q(1n)} 1 {q(2n)} 0)
.model fixture_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)

* CMFB node: the charge that the refresh gives Cc, on the common mode alone, since a source on each side would
* pin the differential output as well
bfixcm fixcm 0 v=(v(outp)+v(outn))/2 - v(xdut.vcm) + v(xdut.vbn)
sfixcm fixcm xdut.xcore.cmfb fixon 0 fixture_switch

* Cg plate A and the filter inputs hold about VCM when phase 1 starts
sfixap xdut.ap xdut.vcm fixon 0 fixture_switch
sfixan xdut.an xdut.vcm fixon 0 fixture_switch
sfixfp filtp fcm fixon 0 fixture_switch
sfixfn filtn fcm fixon 0 fixture_switch
