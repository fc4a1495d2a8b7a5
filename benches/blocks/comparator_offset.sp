lilcap_comparator input offset, binary search on the trip point
.include $ROOT/build/netlist/lilcap_comparator.spice
.param vdrv=2.8 vcm={vdd/2} rsource=10k vin=0

* supplies
vdrv drv 0 {vdrv}
vddd vddd 0 {vddd}

* held ota outputs, as in the decision bench
vp psrc 0 {vcm + vin/2}
vn nsrc 0 {vcm - vin/2}
rp psrc inp {rsource}
rn nsrc inn {rsource}
cp inp 0 2p
cn inn 0 2p

* one decision from reset
* with the loaded clock node, the run stopped at a clock edge at ff_hot_3v0 unless reltol is 1e-4
.option reltol=1e-4
.include ../lib/grid.spice
vclk clksrc 0 pulse(0 {vdrv} {q(0.3u)} {q(2n)} {q(2n)} {q(0.5u)} {q(1u)})
rclk clksrc clk 1k
cclk clk 0 5f
ven en 0 {vdrv}

xdut drv 0 vddd inp inn clk en comp lilcap_comparator
cout comp 0 5f

.control
save v(comp) v(vddd)

* comp = 1 says inp > inn, so the trip point lies below the trial input
set lower = -100m
set upper = 100m
repeat 11
  let mid = ($lower + $upper)/2
  set mid = "$&mid"
  alterparam vin = $mid
  reset
  tran 0.2n 0.9u
  let half = v(vddd)[0]/2
  meas tran decision find v(comp) at=0.85u
  if decision gt half
    set upper = "$mid"
  else
    set lower = "$mid"
  end
end

* a result at either end of the search is no figure
let trip_mv = ($lower + $upper)/2*1e3
if abs(trip_mv) lt 99
  let offset_mv = trip_mv
  print offset_mv
else
  echo "trip point outside +-100 mV"
end
.endc
.end
