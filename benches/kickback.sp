integrator offset shift from the quantizer's kickback, at each start level

.param start_level=1

* supply
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd 1
csupply vdd 0 100n

* clock, rising edges at 0.25 us + k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_src clk 100
vidle idle_src 0 0
ridle idle_src idle 100

* logic levels, through 100 ohm
* start levels 1 to 6 in turn, each preset for a microsecond in hold and then run for 5 us;
* the first hold is longer, so that vsum has settled from power-up
vhigh high_src 0 pwl(0 0 1u {vdd})
vlow low_src 0 0
vhold hold_src 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 11u 0 11.002u {vdd} 12u {vdd} 12.002u 0 17u 0 17.002u {vdd} 18u {vdd}
+ 18.002u 0 23u 0 23.002u {vdd} 24u {vdd} 24.002u 0 29u 0 29.002u {vdd} 30u {vdd} 30.002u 0 35u 0 35.002u {vdd} 36u {vdd}
+ 36.002u 0)
vs2 s2_src 0 pwl(0 0 23u 0 23.002u {vdd})
vs1 s1_src 0 pwl(0 0 11u 0 11.002u {vdd} 23u {vdd} 23.002u 0 35u 0 35.002u {vdd})
vs0 s0_src 0 pwl(0 {vdd} 11u {vdd} 11.002u 0 17u 0 17.002u {vdd} 23u {vdd} 23.002u 0 29u 0 29.002u {vdd} 35u {vdd}
+ 35.002u 0)

* sense 2 mV above vref for the first half of each run, then 2 mV below
vsense sense_src 0 pwl(0 0.202 8.5u 0.202 8.51u 0.198 12u 0.198 12.01u 0.202 14.5u 0.202 14.51u 0.198 18u 0.198
+ 18.01u 0.202 20.5u 0.202 20.51u 0.198 24u 0.198 24.01u 0.202 26.5u 0.202 26.51u 0.198 30u 0.198 30.01u 0.202 32.5u 0.202
+ 32.51u 0.198 36u 0.198 36.01u 0.202 38.5u 0.202 38.51u 0.198)
vref_src vref_in 0 0.2

* a, quantizer clocked as in operation; b, quantizer idle as in the calibration bench
.subckt kick_copy vdd clk high_src low_src hold_src s2_src s1_src s0_src sense_src vref_in out
rbias_on high_src bias_on 100
rhold hold_src hold 100
rcal low_src cal 100
rtrim4 high_src trim4 100
rtrim low_src trim_low 100
rcint low_src cint_low 100
rs2 s2_src start_q2 100
rs1 s1_src start_q1 100
rs0 s0_src start_q0 100
rref vref_in vref 10k
cref vref 0 100p
rsense sense_src sense 200
xbias vdd 0 bias_on ibias bias
xint vdd 0 ibias vref vstart sense out cmp hold cal trim4 trim_low trim_low trim_low trim_low
+ cint_low cint_low cint_low cint_low integrator
xquant vdd 0 clk out start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer
.ends

xa vdd clk high_src low_src hold_src s2_src s1_src s0_src sense_src vref_in out_a kick_copy
xb vdd idle high_src low_src hold_src s2_src s1_src s0_src sense_src vref_in out_b kick_copy

.options klu

.control
save v(out_a) v(out_b)
tran 10n 41u 0 50n
* samples four periods apart at one clock phase, so the kickback ripple drops out of each slope
let level = 1
while level le 6
  let t1 = 6e-6 * level + 0.4e-6
  let t2 = t1 + 2e-6
  let t3 = t1 + 2.5e-6
  let t4 = t3 + 2e-6
  meas tran a1 find v(out_a) at=$&t1
  meas tran a2 find v(out_a) at=$&t2
  meas tran a3 find v(out_a) at=$&t3
  meas tran a4 find v(out_a) at=$&t4
  meas tran b1 find v(out_b) at=$&t1
  meas tran b2 find v(out_b) at=$&t2
  meas tran b3 find v(out_b) at=$&t3
  meas tran b4 find v(out_b) at=$&t4
  * the two copies settle alike, so the difference of their slopes is the kickback alone; r2 x cint
  * from copy b's two windows turns it into an input voltage
  let slope_difference = ((a2 - a1) - (b2 - b1) + (a4 - a3) - (b4 - b3)) / 2
  let shift = slope_difference * 0.004 / ((b4 - b3) - (b2 - b1)) * 1e3
  let r2_cint = 0.004 * 2e-6 / ((b4 - b3) - (b2 - b1)) * 1e6
  echo "shift_mv_$&level = $&shift"
  echo "r2_cint_us_$&level = $&r2_cint"
  let level = level + 1
end
.endc
.end
