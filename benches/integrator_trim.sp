integrator trim step, half step, calibration comparator and hold preset at tt

.param inject_low=0 inject_high=0

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 100n
vref_src vref_in 0 0.2
rref vref_in vref 10k
cref vref 0 100p

* sense held by the bench through the sense conductance stand-in

vsense_src sense_in 0 pwl(0 0.2 1.4e-05 0.2 1.4002e-05 0.202 1.65e-05 0.202
+ 1.6502e-05 0.198 1.9e-05 0.198 1.9002e-05 0.2 2.1e-05 0.2
+ 2.1002e-05 0.202 2.35e-05 0.202 2.3502e-05 0.198 2.6e-05 0.198
+ 2.6002e-05 0.2 2.8e-05 0.2 2.8002e-05 0.202 3.05e-05 0.202
+ 3.0502e-05 0.198 3.3e-05 0.198 3.3002e-05 0.2 3.8e-05 0.2
+ 3.8002e-05 0 4e-05 0 4.0002e-05 0.2)
rsense sense_in sense 200

* logic inputs
vhigh high_src 0 {vdd}
vlow low_src 0 0
rbias_on high_src bias_on 100
rclk low_src clk 100
rs2 low_src start_q2 100
rs1 low_src start_q1 100
rs0 high_src start_q0 100
vcal cal_src 0 pwl(0 {vdd} 1.2e-05 {vdd} 1.2002e-05 0)
rcal cal_src cal 100
vhold hold_src 0 pwl(0 {vdd} 1.4e-05 {vdd} 1.4002e-05 0 1.9e-05 0
+ 1.9002e-05 {vdd} 2.1e-05 {vdd} 2.1002e-05 0 2.6e-05 0
+ 2.6002e-05 {vdd} 2.8e-05 {vdd} 2.8002e-05 0 3.3e-05 0
+ 3.3002e-05 {vdd} 3.7e-05 {vdd} 3.7002e-05 0 4e-05 0
+ 4.0002e-05 {vdd} 4.8e-05 {vdd} 4.8002e-05 0)
rhold hold_src hold 100
vtrim4 trim4_src 0 pwl(0 {vdd} 3e-06 {vdd} 3.002e-06 0 5e-06 0
+ 5.002e-06 {vdd} 7e-06 {vdd} 7.002e-06 0 9e-06 0
+ 9.002e-06 {vdd} 1.2e-05 {vdd} 1.2002e-05 0 1.9e-05 0
+ 1.9002e-05 {vdd})
rtrim4 trim4_src trim4 100
vtrim3 trim3_src 0 pwl(0 0 5e-07 0 5.02e-07 {vdd} 1e-06 {vdd}
+ 1.002e-06 0 3e-06 0 3.002e-06 {vdd} 5e-06 {vdd}
+ 5.002e-06 0 8e-06 0 8.002e-06 {vdd} 9e-06 {vdd}
+ 9.002e-06 0 1e-05 0 1.0002e-05 {vdd} 1.9e-05 {vdd}
+ 1.9002e-05 0)
rtrim3 trim3_src trim3 100
vtrim2 trim2_src 0 pwl(0 0 1.1e-05 0 1.1002e-05 {vdd} 1.9e-05 {vdd}
+ 1.9002e-05 0)
rtrim2 trim2_src trim2 100
vtrim1 trim1_src 0 pwl(0 0 1.1e-05 0 1.1002e-05 {vdd} 1.9e-05 {vdd}
+ 1.9002e-05 0)
rtrim1 trim1_src trim1 100
vtrim0 trim0_src 0 pwl(0 0 1.1e-05 0 1.1002e-05 {vdd} 1.9e-05 {vdd}
+ 1.9002e-05 0 2.6e-05 0 2.6002e-05 {vdd} 3.3e-05 {vdd}
+ 3.3002e-05 0)
rtrim0 trim0_src trim0 100
vcint cint_src 0 pwl(0 0 4e-05 0 4.0002e-05 {vdd})
rq3 cint_src cint_q3 100
rq2 cint_src cint_q2 100
rq1 cint_src cint_q1 100
rq0 cint_src cint_q0 100

xbias vdd 0 bias_on ibias bias
xint vdd 0 ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0 integrator
xquant vdd 0 clk out start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer

* test current into vsum, which sits on r2 in calibration: it sets the
* comparator input for the half-step and settling checks
iinject 0 xint.vsum pwl(0 {inject_low} 3u {inject_low} 3.002u {inject_high} 7u {inject_high} 7.002u 0)

.control
save v(vdd) v(vref) v(xint.vsum) v(xint.decide) v(out) v(cmp) v(vstart)

* static trip of the calibration comparator at code 16, coarse then fine
dc iinject -10n 10n 0.5n
let half = v(vdd)[0] / 2
meas dc coarse_trip when v(cmp)=$&half
let fine_low = coarse_trip - 0.5n
let fine_high = coarse_trip + 0.5n
dc iinject $&fine_low $&fine_high 0.01n
let half = v(vdd)[0] / 2
let input = v(xint.vsum) - v(vref)
let r2_eff = (input[length(input) - 1] - input[0]) / 1n
meas dc cal_trip find input when v(cmp)=$&half
let cal_trip_mv = cal_trip * 1e3
set cal_trip_save = $&cal_trip_mv
let low = (cal_trip - 0.25m) / r2_eff
let high = (cal_trip + 0.25m) / r2_eff
alterparam inject_low=$&low
alterparam inject_high=$&high
reset

tran 10n 49u
let half = v(vdd)[0] / 2

* decisions at 0.25 mV of overdrive, from the opposite state
meas tran cmp_rise when v(cmp)=$&half rise=1 from=1u to=3u
meas tran cmp_fall when v(cmp)=$&half fall=1 from=5u to=7u
let settle_rise_ns = (cmp_rise - 1u) * 1e9
let settle_fall_ns = (cmp_fall - 5u) * 1e9

* comparator levels at trim codes 0, 8, 16, 24 and 31
meas tran cal_decide_t0 find v(xint.decide) at=7.95u
meas tran cal_cmp_t0 find v(cmp) at=7.95u
meas tran cal_decide_t8 find v(xint.decide) at=8.95u
meas tran cal_cmp_t8 find v(cmp) at=8.95u
meas tran cal_decide_t16 find v(xint.decide) at=9.95u
meas tran cal_cmp_t16 find v(cmp) at=9.95u
meas tran cal_decide_t24 find v(xint.decide) at=10.95u
meas tran cal_cmp_t24 find v(cmp) at=10.95u
meas tran cal_decide_t31 find v(xint.decide) at=11.95u
meas tran cal_cmp_t31 find v(cmp) at=11.95u

* run offset at codes 15, 16 and 17 from the slope at vref +2 mV and -2 mV
meas tran o15a find v(out) at=14.5u
meas tran o15b find v(out) at=16.5u
meas tran o15c find v(out) at=17u
meas tran o15d find v(out) at=19u
meas tran o16a find v(out) at=21.5u
meas tran o16b find v(out) at=23.5u
meas tran o16c find v(out) at=24u
meas tran o16d find v(out) at=26u
meas tran o17a find v(out) at=28.5u
meas tran o17b find v(out) at=30.5u
meas tran o17c find v(out) at=31u
meas tran o17d find v(out) at=33u
let offset15_mv = 2 - 4 * (o15b - o15a) / ((o15b - o15a) - (o15d - o15c))
let offset16_mv = 2 - 4 * (o16b - o16a) / ((o16b - o16a) - (o16d - o16c))
let offset17_mv = 2 - 4 * (o17b - o17a) / ((o17b - o17a) - (o17d - o17c))
let trim_step_mv = (offset15_mv - offset17_mv) / 2
let trim_step_low_mv = offset15_mv - offset16_mv
let trim_step_high_mv = offset16_mv - offset17_mv
let half_step_mv = $cal_trip_save - offset16_mv

* start of integration after hold, cint 0
meas tran vstart0 find v(vstart) at=36.9u
meas tran out0 find v(out) at=37.3u
let start_error0_mv = (out0 - vstart0) * 1e3

* preset at cint 15 from the top rail, and start after hold
meas tran vstart15 avg v(vstart) from=47.5u to=47.9u
let preset_error = abs(v(out) - vstart15) - 1m
meas tran preset_end when preset_error=0 cross=last from=40u to=47.9u
let preset_us = (preset_end - 40u) * 1e6
let preset_coarse = abs(v(out) - vstart15) - 5m
meas tran preset_coarse_end when preset_coarse=0 cross=last from=40u to=47.9u
let preset_5mv_us = (preset_coarse_end - 40u) * 1e6
meas tran out15 find v(out) at=48.3u
let start_error15_mv = (out15 - vstart15) * 1e3
let vstart_error_mv = (vstart15 - 2 * half * 7 / 24) * 1e3

echo "cal_offset_mv = $cal_trip_save"
print settle_rise_ns settle_fall_ns
print offset15_mv offset16_mv offset17_mv trim_step_mv trim_step_low_mv trim_step_high_mv half_step_mv
print preset_us preset_5mv_us start_error0_mv start_error15_mv vstart_error_mv
.endc
.end
