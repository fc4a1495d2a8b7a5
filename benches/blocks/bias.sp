lilcap_bias operating point
.include $ROOT/build/netlist/lilcap_bias.spice

vdd vdd 0 {vdd}
vsup vdd vddb 0
ib vdd ibias 10u
cib ibias 0 1p
xdut vddb 0 ibias vbp vbpc vbnc vbn vcm lilcap_bias

* the drive rail's convention: a 4u/2u NMOS with its gate on VBN
vrail mid 0 {vdd/2}
vsense mid dr 0
xrail dr vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1

.control
op
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let vcm_error_mv = (v(vcm) - v(vdd)/2)*1e3
let ibias_v = v(ibias)
let idd_ua = i(vsup)*1e6
let idd_with_input_ua = -i(vdd)*1e6
let vbn_device_ua = i(vsense)*1e6
print vbp_v vbpc_v vbnc_v vbn_v vcm_v vcm_error_mv ibias_v
print idd_ua idd_with_input_ua vbn_device_ua
.endc
.end
