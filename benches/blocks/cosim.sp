lilcap_trim in d_cosim: two searches, at rest +333 fF and -123 fF
.param tr=2n

* supplies
vddd vddd 0 {vddd}

* ph1 rises at 1 us and every 20 us after; ph4 falls 0.4 us before each rise
vph1 ph1src 0 pulse(0 {vddd} 1u {tr} {tr} 4.6u 20u)
rph1 ph1src ph1 1k
cph1 ph1 0 5f

* reset, then trim for two searches: high 12 to 215 us, low across the ph1 rise at 221 us, high from 235 us
vrst rstsrc 0 pwl(0 {vddd} 0.2u {vddd} 0.202u 0 0.5u 0 0.502u {vddd})
rrst rstsrc rst_n 1k
crst rst_n 0 5f
vtrim trimsrc 0 pwl(0 0 12u 0 12.002u {vddd} 215u {vddd} 215.002u 0 235u 0 235.002u {vddd})
rtrim trimsrc trim 1k
ctrim trim 0 5f

* comparator deciding at each ph4 fall, held between decisions:
* +333 fF gives 1 0 1 0 0 0 0 1 0, code 0 66; -123 fF gives 0 1 1 1 0 0 1 1 1, code 1 24
vcomp compsrc 0 pwl(0 0 40.6u 0 40.602u {vddd} 60.6u {vddd} 60.602u 0 80.6u 0 80.602u {vddd}
+ 100.6u {vddd} 100.602u 0 180.6u 0 180.602u {vddd} 200.6u {vddd} 200.602u 0
+ 280.6u 0 280.602u {vddd} 340.6u {vddd} 340.602u 0 380.6u 0 380.602u {vddd})
rcomp compsrc comp 1k
ccomp comp 0 5f

* code_in 0x165, applied while trim is low
vcin cinsrc 0 {vddd}
rcin cinsrc cin_high 1k
ccin cin_high 0 5f

* logic
aadc [ph1 rst_n trim comp cin_high 0 cin_high cin_high 0 0 cin_high 0 cin_high]
+ [d_clk d_rst_n d_trim d_comp d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0] to_digital
* one threshold: between in_low and in_high the bridge gives x, and 0-x-1 makes two posedges
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2}
atrim [d_clk d_rst_n d_trim d_comp d_ci8 d_ci7 d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0]
+ [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_co8 d_co7 d_co6 d_co5 d_co4 d_co3 d_co2 d_co1 d_co0 d_done]
+ trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/lilcap_trim_cosim.vvp"]
adac [d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_co8 d_co7 d_co6 d_co5 d_co4 d_co3 d_co2 d_co1 d_co0 d_done]
+ [a_c8 a_c7 a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_co8 a_co7 a_co6 a_co5 a_co4 a_co3 a_co2 a_co1 a_co0 a_done]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* output buffers, each loaded by a level shifter input
xb_c8 c8 a_c8 vddd 0 sg13g2_buf_1
xb_c7 c7 a_c7 vddd 0 sg13g2_buf_1
xb_c6 c6 a_c6 vddd 0 sg13g2_buf_1
xb_c5 c5 a_c5 vddd 0 sg13g2_buf_1
xb_c4 c4 a_c4 vddd 0 sg13g2_buf_1
xb_c3 c3 a_c3 vddd 0 sg13g2_buf_1
xb_c2 c2 a_c2 vddd 0 sg13g2_buf_1
xb_c1 c1 a_c1 vddd 0 sg13g2_buf_1
xb_c0 c0 a_c0 vddd 0 sg13g2_buf_1
xb_co8 co8 a_co8 vddd 0 sg13g2_buf_1
xb_co7 co7 a_co7 vddd 0 sg13g2_buf_1
xb_co6 co6 a_co6 vddd 0 sg13g2_buf_1
xb_co5 co5 a_co5 vddd 0 sg13g2_buf_1
xb_co4 co4 a_co4 vddd 0 sg13g2_buf_1
xb_co3 co3 a_co3 vddd 0 sg13g2_buf_1
xb_co2 co2 a_co2 vddd 0 sg13g2_buf_1
xb_co1 co1 a_co1 vddd 0 sg13g2_buf_1
xb_co0 co0 a_co0 vddd 0 sg13g2_buf_1
xb_done done a_done vddd 0 sg13g2_buf_1
cl_c8 c8 0 10f
cl_c7 c7 0 10f
cl_c6 c6 0 10f
cl_c5 c5 0 10f
cl_c4 c4 0 10f
cl_c3 c3 0 10f
cl_c2 c2 0 10f
cl_c1 c1 0 10f
cl_c0 c0 0 10f
cl_co8 co8 0 10f
cl_co7 co7 0 10f
cl_co6 co6 0 10f
cl_co5 co5 0 10f
cl_co4 co4 0 10f
cl_co3 co3 0 10f
cl_co2 co2 0 10f
cl_co1 co1 0 10f
cl_co0 co0 0 10f
cl_done done 0 10f

.control
save vddd ph1 trim done c8 c7 c6 c5 c4 c3 c2 c1 c0 co8 co7 co6 co5 co4 co3 co2 co1 co0
tran 10n 430u

meas tran supply find v(vddd) at=1u
let half = supply/2

* first search: the ph1 rises it took, and the result
meas tran ttrim1 when v(trim)=0.6 rise=1
meas tran tfirst1 when v(ph1)=0.6 rise=1 from=ttrim1
meas tran tdone1 when v(done)=0.6 rise=1
let rises_to_done_1 = floor((tdone1 - tfirst1)/20u + 0.5) + 1
let code_out_1 = 0
let code_1 = 0
foreach bit 8 7 6 5 4 3 2 1 0
  meas tran level find v(co$bit) at=212u
  let code_out_1 = code_out_1 + 2^$bit*(level gt half)
  meas tran level find v(c$bit) at=212u
  let code_1 = code_1 + 2^$bit*(level gt half)
end
meas tran level find v(done) at=212u
let done_1 = level gt half

* trim low: code follows code_in, done clears, code_out is held
let code_idle = 0
let code_out_idle = 0
foreach bit 8 7 6 5 4 3 2 1 0
  meas tran level find v(c$bit) at=230u
  let code_idle = code_idle + 2^$bit*(level gt half)
  meas tran level find v(co$bit) at=230u
  let code_out_idle = code_out_idle + 2^$bit*(level gt half)
end
meas tran level find v(done) at=230u
let done_idle = level gt half

* second search
meas tran ttrim2 when v(trim)=0.6 rise=2
meas tran tfirst2 when v(ph1)=0.6 rise=1 from=ttrim2
meas tran tdone2 when v(done)=0.6 rise=2
let rises_to_done_2 = floor((tdone2 - tfirst2)/20u + 0.5) + 1
let code_out_2 = 0
let code_2 = 0
foreach bit 8 7 6 5 4 3 2 1 0
  meas tran level find v(co$bit) at=428u
  let code_out_2 = code_out_2 + 2^$bit*(level gt half)
  meas tran level find v(c$bit) at=428u
  let code_2 = code_2 + 2^$bit*(level gt half)
end
meas tran level find v(done) at=428u
let done_2 = level gt half

* expected: 66 and 280, ten rises each, code_in 357 while trim is low
let failures = (code_out_1 ne 66) + (code_1 ne 66) + (done_1 ne 1) + (rises_to_done_1 ne 10)
let failures = failures + (code_idle ne 357) + (code_out_idle ne 66) + (done_idle ne 0)
let failures = failures + (code_out_2 ne 280) + (code_2 ne 280) + (done_2 ne 1) + (rises_to_done_2 ne 10)
print code_out_1 done_1 rises_to_done_1 code_idle code_out_idle done_idle code_out_2 done_2 rises_to_done_2 failures
.endc
.end
