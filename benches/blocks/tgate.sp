lilcap_tgate on resistance and charge injection
.include $ROOT/build/netlist/lilcap_tgate.spice
.param vdrv=2.8

vdrv drv 0 {vdrv}
vss vss 0 0

* on resistance: 10 mV across a closed switch at the low, middle and high signal levels
vlow lowa 0 0.86
vlowb lowb 0 0.85
xlow lowa lowb drv vss drv vss lilcap_tgate
vmid mida 0 1.5
vmidb midb 0 1.49
xmid mida midb drv vss drv vss lilcap_tgate
vhigh higha 0 2.14
vhighb highb 0 2.13
xhigh higha highb drv vss drv vss lilcap_tgate

* on resistance over the held output range at both supply limits, VCM +- 0.64 V from 1.5 and 1.8 V
vsweep sweepa 0 1.5
esweep sweepb sweepc sweepa 0 1
vsweepc sweepc 0 -0.01
xsweep sweepa sweepb drv vss drv vss lilcap_tgate

* charge injection into 1 pF, gates opened with the level shifter's 10 ns edges
ven en 0 pulse(0 {vdrv} 100n 10n 10n 400n 1u)
venb enb 0 pulse({vdrv} 0 100n 10n 10n 400n 1u)
vqlow qlow 0 0.86
xqlow qlow holdlow en enb drv vss lilcap_tgate
choldlow holdlow 0 1p
vqmid qmid 0 1.5
xqmid qmid holdmid en enb drv vss lilcap_tgate
choldmid holdmid 0 1p
vqhigh qhigh 0 2.14
xqhigh qhigh holdhigh en enb drv vss lilcap_tgate
choldhigh holdhigh 0 1p

.control
op
let ron_0v86_kohm = 0.01/i(vlowb)/1e3
let ron_1v5_kohm = 0.01/i(vmidb)/1e3
let ron_2v14_kohm = 0.01/i(vhighb)/1e3
print ron_0v86_kohm ron_1v5_kohm ron_2v14_kohm

dc vsweep 0.86 2.44 0.01
let ron = 0.01/i(esweep)/1e3
meas dc ron_max_kohm max ron
meas dc ron_max_at_v max_at ron
print ron_max_kohm ron_max_at_v

tran 0.5n 1u
meas tran vlow_on find v(holdlow) at=450n
meas tran vlow_off find v(holdlow) at=900n
meas tran vmid_on find v(holdmid) at=450n
meas tran vmid_off find v(holdmid) at=900n
meas tran vhigh_on find v(holdhigh) at=450n
meas tran vhigh_off find v(holdhigh) at=900n
let qinj_0v86_fc = (vlow_off - vlow_on)*1e3
let qinj_1v5_fc = (vmid_off - vmid_on)*1e3
let qinj_2v14_fc = (vhigh_off - vhigh_on)*1e3
print qinj_0v86_fc qinj_1v5_fc qinj_2v14_fc
.endc
.end
