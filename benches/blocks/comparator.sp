lilcap_comparator decisions, decision time and kickback
.include $ROOT/build/netlist/lilcap_comparator.spice
.param vdrv=2.8 vcm={vdd/2} rsource=10k

* supplies
vdrv drv 0 {vdrv}
vddd vddd 0 {vddd}

* held ota outputs: 2 pF each behind the closed-loop output resistance
vdiff dsrc 0 pwl(0 -10m 0.9u -10m 1u 1m 1.9u 1m 2u -1m 2.9u -1m 3u 10m 3.9u 10m 4u -10m 4.9u -10m
+ 5u 2 5.9u 2 6u -2 6.9u -2 7u 2)
bp psrc 0 v={vcm + v(dsrc)/2}
bn nsrc 0 v={vcm - v(dsrc)/2}
rp psrc inp {rsource}
rn nsrc inn {rsource}
cp inp 0 2p
cn inn 0 2p

* clock each microsecond; en falls before the last one
* with the loaded clock node, the run stopped at a clock edge at ff_hot_3v0 unless reltol is 1e-4
.option reltol=1e-4
.include ../lib/grid.spice
vclk clksrc 0 pulse(0 {vdrv} {q(0.3u)} {q(2n)} {q(2n)} {q(0.5u)} {q(1u)})
ven ensrc 0 pwl(0 {vdrv} 6.9u {vdrv} 6.902u 0)
rclk clksrc clk 1k
ren ensrc en 1k
cclk clk 0 5f
cen en 0 5f

xdut drv 0 vddd inp inn clk en comp lilcap_comparator
xload out comp vddd 0 sg13g2_buf_1
cout out 0 5f

.control
tran 0.2n 8.25u
let vin = v(inp) - v(inn)

* expected comp after each clock: -10m +1m -1m +10m -10m +2 -2, then +2 with en low
let expect = vector(8)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 0
let passes = 0
let checks = 8
let decision_ns = 0
let kickback_mv = 0
let kickback_diff_mv = 0
let k = 0
while k lt 8
  let t0 = 0.25u + k*1u
  let t1 = 0.95u + k*1u
  meas tran tclk when v(clk)=1.55 rise=1 from=$&t0
  meas tran vend find v(comp) at=$&t1
  if (vend gt vddd/2) eq expect[k]
    let passes = passes + 1
  end

  * decision time, on the cycles where comp has to toggle
  if k gt 0 and k lt 7
    meas tran tcomp when v(comp)=0.6 cross=1 from=$&t0
    if (tcomp - tclk)*1e9 gt decision_ns
      let decision_ns = (tcomp - tclk)*1e9
    end
  end

  * kickback while deciding on 1 mV
  if k eq 1 or k eq 2
    let tpre = tclk - 5n
    let tpost = tclk + 200n
    meas tran vpre find v(inp) at=$&tpre
    meas tran dpre find vin at=$&tpre
    meas tran vlow min v(inp) from=$&tclk to=$&tpost
    meas tran dmax max vin from=$&tclk to=$&tpost
    meas tran dmin min vin from=$&tclk to=$&tpost
    if abs(vlow - vpre)*1e3 gt kickback_mv
      let kickback_mv = abs(vlow - vpre)*1e3
    end
    if abs(dmax - dpre)*1e3 gt kickback_diff_mv
      let kickback_diff_mv = abs(dmax - dpre)*1e3
    end
    if abs(dmin - dpre)*1e3 gt kickback_diff_mv
      let kickback_diff_mv = abs(dmin - dpre)*1e3
    end
  end
  let k = k + 1
end

* supply current between clocks
meas tran idrv_idle avg i(vdrv) from=7.9u to=8.2u
meas tran iddd_idle avg i(vddd) from=7.9u to=8.2u
let idle_na = (abs(idrv_idle) + abs(iddd_idle))*1e9
print passes checks decision_ns kickback_mv kickback_diff_mv idle_na
.endc
.end
