lilcap model: charge that an opening transmission gate leaves on its held side, at three levels about VCM
.include ../lib/supplies.spice

xbias vdd 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias
xrail vdd 0 vexc vbn vdrv lilcap_drive_rail
rvexc vexcs vexc 100
cibias ibias 0 1p

* the phase falls at 1 us through a kit buffer and inverter into the level shifter, as in the macro
vph phs 0 pwl(0 {vddd} {q(1u)} {vddd} {q(1.002u)} 0)
rph phs ph 1k
xbuf phb ph vddd 0 sg13g2_buf_1
xinv phn ph vddd 0 sg13g2_inv_1
xls vddd vdrv 0 phb phn en enb lilcap_level_shifter

* driven side at the level, held side on 4 pF (one Cg), whose charge is counted in vq
blow low 0 v=v(vcm) - 0.3
bmid mid 0 v=v(vcm)
bhigh high 0 v=v(vcm) + 0.3
xslow low heldlow en enb vdrv 0 lilcap_tgate
xsmid mid heldmid en enb vdrv 0 lilcap_tgate
xshigh high heldhigh en enb vdrv 0 lilcap_tgate
xclow heldlow qlow cap_cmim w=51.6u l=51.6u
xcmid heldmid qmid cap_cmim w=51.6u l=51.6u
xchigh heldhigh qhigh cap_cmim w=51.6u l=51.6u
vqlow qlow 0 0
vqmid qmid 0 0
vqhigh qhigh 0 0

.include ../lib/grid.spice

.control
save i(vqlow) i(vqmid) i(vqhigh) v(en) v(vcm)
tran 1n 2u 0 2n
let qlow = integ(i(vqlow))
let qmid = integ(i(vqmid))
let qhigh = integ(i(vqhigh))
meas tran qlow_before find qlow at=0.9u
meas tran qlow_after find qlow at=1.9u
meas tran qmid_before find qmid at=0.9u
meas tran qmid_after find qmid at=1.9u
meas tran qhigh_before find qhigh at=0.9u
meas tran qhigh_after find qhigh at=1.9u
let injected_low_fc = (qlow_after - qlow_before)*1e15
let injected_mid_fc = (qmid_after - qmid_before)*1e15
let injected_high_fc = (qhigh_after - qhigh_before)*1e15
print injected_low_fc injected_mid_fc injected_high_fc
rusage
.endc
.end
