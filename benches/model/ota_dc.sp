lilcap model: static transfer of the shared amplifier, the differential input that holds each differential output
.include ../lib/supplies.spice

xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xrail vdd 0 vexc vbn vdrv lilcap_drive_rail
rvexc vexcs vexc 100
cibias ibias 0 1p

* core with every switch open; its summing nodes are the amplifier's inputs
xcore vdd 0 vdrv sp sn outp outn ap an vcm vbp vbpc vbnc vbn 0 vdrv 0 vdrv 0 vdrv 0 vdrv lilcap_core

* a servo sets the input difference, within 10 mV, so that the output difference follows vtarget; inputs about VCM
vtarget target 0 0
bservo error 0 v=max(-0.01, min(0.01, -1e3*(v(target) - v(outp) + v(outn))))
esp sp vcm error 0 0.5
esn sn vcm error 0 -0.5

* CMFB node: the charge that the refresh gives Cc, on the common mode
bfixcm fixcm 0 v=(v(outp)+v(outn))/2 - v(vcm) + v(vbn)
lfixcm fixcm xcore.cmfb 1g

.nodeset v(vbn)=0.8

.control
dc vtarget -1.6 1.6 0.02
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata ota_dc.txt vod vid ocm
let points = length(vod)
print points
op
let vcm_v = v(vcm)
let vexc_v = v(vexc)
print vcm_v vexc_v
rusage
.endc
.end
