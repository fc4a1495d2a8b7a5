* DC-point fixture: shorts for the operating point, open at every measured time and frequency
* 1 GH across each Cf
lfixp xdut.sp outp 1g
lfixn xdut.sn outn 1g
* the charge that the refresh gives Cc, held on the common mode only: one inductor per side would
* also pin the differential output, and its current would then flow on through the transient
bfixcm fixcm 0 v=(v(outp)+v(outn))/2 - v(xdut.vcm) + v(xdut.vbn)
lfixcm fixcm xdut.xcore.cmfb 1g
