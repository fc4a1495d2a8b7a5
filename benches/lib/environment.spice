* supplies, references, clocks, sensor, load and trim logic around lilcap_afe
* a deck that includes this drives vdd, vddd, vexcs, ibs, rest and dc (fF), trim, rst_n and code_in0 .. code_in8

.include $ROOT/spice/lilcap_afe.spice

* references
rvexc vexcs vexc 100
cibias ibias 0 1p

.include grid.spice

* edge time of every logic input: phases, TRIM, RST_N and CODE_IN as the hub drives it
.param edge=2n

* four phases at the logic level, 4.6 us high in each 5 us slot, PH1 high at the start; a rise starts with its
* slot and a fall 4.6 us into it, but the rise of PH1 ends with the sample
* Each phase is two half-swing sources in series, and every other logic edge has a point at VDDD/2, so that each edge
* has a breakpoint there. Along a plain slow edge ngspice doubles its step, since nothing bends until the input cells
* switch, and Newton then fails on the first step past the switching level, which holds the whole flip of a kit
* buffer, its inverter and a level shifter, and on every shorter retry. After the breakpoint the step starts small.
vph1 ph1s ph1h pulse({vddd/2} 0 {q(4.6u)} {q(edge/2)} {q(edge/2)} {q(15.4u - 1.5*edge)} {q(20u)})
vph1h ph1h 0 pulse({vddd/2} 0 {q(4.6u + edge/2)} {q(edge/2)} {q(edge/2)} {q(15.4u - 1.5*edge)} {q(20u)})
vph2 ph2s ph2h pulse(0 {vddd/2} {q(5u)} {q(edge/2)} {q(edge/2)} {q(4.6u - edge/2)} {q(20u)})
vph2h ph2h 0 pulse(0 {vddd/2} {q(5u + edge/2)} {q(edge/2)} {q(edge/2)} {q(4.6u - edge/2)} {q(20u)})
vph3 ph3s ph3h pulse(0 {vddd/2} {q(10u)} {q(edge/2)} {q(edge/2)} {q(4.6u - edge/2)} {q(20u)})
vph3h ph3h 0 pulse(0 {vddd/2} {q(10u + edge/2)} {q(edge/2)} {q(edge/2)} {q(4.6u - edge/2)} {q(20u)})
vph4 ph4s ph4h pulse(0 {vddd/2} {q(15u)} {q(edge/2)} {q(edge/2)} {q(4.6u - edge/2)} {q(20u)})
vph4h ph4h 0 pulse(0 {vddd/2} {q(15u + edge/2)} {q(edge/2)} {q(edge/2)} {q(4.6u - edge/2)} {q(20u)})
rph1 ph1s ph1 1k
rph2 ph2s ph2 1k
rph3 ph3s ph3 1k
rph4 ph4s ph4 1k

.include sensor.spice

* filter input: 2 pF per side, sampled in phase 4 and emptied in phase 2
vfdrv fdrv 0 2.8
vfcm fcm 0 {vdd/2}
vfs4 fs4s 0 pulse(0 2.8 {q(15u)} {q(2n)} {q(2n)} {q(4.598u)} {q(20u)})
vfs4b fs4bs 0 pulse(2.8 0 {q(15u)} {q(2n)} {q(2n)} {q(4.598u)} {q(20u)})
vfs2 fs2s 0 pulse(0 2.8 {q(5u)} {q(2n)} {q(2n)} {q(4.598u)} {q(20u)})
vfs2b fs2bs 0 pulse(2.8 0 {q(5u)} {q(2n)} {q(2n)} {q(4.598u)} {q(20u)})
rfs4 fs4s fs4 1k
rfs4b fs4bs fs4b 1k
rfs2 fs2s fs2 1k
rfs2b fs2bs fs2b 1k
xfsp outp filtp fs4 fs4b fdrv 0 lilcap_tgate
xfsn outn filtn fs4 fs4b fdrv 0 lilcap_tgate
xfrp filtp fcm fs2 fs2b fdrv 0 lilcap_tgate
xfrn filtn fcm fs2 fs2b fdrv 0 lilcap_tgate
xcfp filtp 0 cap_cmim w=36.5u l=36.5u
xcfn filtn 0 cap_cmim w=36.5u l=36.5u

* trim logic through d_cosim, its code driven onto the macro by kit buffers; vectors go MSB first
aadc [ph1 rst_n trim comp code_in8 code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [d_ph1 d_rst_n d_trim d_comp d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] logic_in
* one threshold, since a bridge gives x between two and 0-x-1 clocks the logic twice
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
alogic [d_ph1 d_rst_n d_trim d_comp d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_co8 d_co7 d_co6 d_co5 d_co4 d_co3 d_co2 d_co1 d_co0 d_done] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lilcap_trim_cosim.vvp"]
adac [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_co8 d_co7 d_co6 d_co5 d_co4 d_co3 d_co2 d_co1 d_co0 d_done]
+ [cl8 cl7 cl6 cl5 cl4 cl3 cl2 cl1 cl0 code_out8 code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1
+ code_out0 done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
xbuf0 code0 cl0 vddd 0 sg13g2_buf_1
xbuf1 code1 cl1 vddd 0 sg13g2_buf_1
xbuf2 code2 cl2 vddd 0 sg13g2_buf_1
xbuf3 code3 cl3 vddd 0 sg13g2_buf_1
xbuf4 code4 cl4 vddd 0 sg13g2_buf_1
xbuf5 code5 cl5 vddd 0 sg13g2_buf_1
xbuf6 code6 cl6 vddd 0 sg13g2_buf_1
xbuf7 code7 cl7 vddd 0 sg13g2_buf_1
xbuf8 code8 cl8 vddd 0 sg13g2_buf_1

xdut vdd 0 vddd ibias vexc exc inp inn outp outn ph1 ph2 ph3 ph4 trim
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 comp lilcap_afe
