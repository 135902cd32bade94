quantizer: trip points, clock to output delay, start tap and supply current

.csparam vdd_value={vdd}
.param period=500n
.csparam period_value={period}

* supplies, the quantizer on its own vdd pin for the current figure
vddq_src vddq_in 0 pwl(0 0 1u {vdd})
rddq vddq_in vddq 1
cddq vddq 0 100n
vddm_src vddm_in 0 pwl(0 0 1u {vdd})
rddm vddm_in vddm 1
cddm vddm 0 100n
vgate_src vgate_in 0 pwl(0 0 1u 0 2u {vgate})
rgate vgate_in vgate 1
cgate vgate 0 100n
vr1 r1_in 0 pwl(0 0 1u 0 2u {1*vtop/6})
vr2 r2_in 0 pwl(0 0 1u 0 2u {2*vtop/6})
vr3 r3_in 0 pwl(0 0 1u 0 2u {3*vtop/6})
vr4 r4_in 0 pwl(0 0 1u 0 2u {4*vtop/6})
vr5 r5_in 0 pwl(0 0 1u 0 2u {5*vtop/6})
vr6 r6_in 0 pwl(0 0 1u 0 2u {vtop})
rr0 0 r0 1
rr1 r1_in r1 1
rr2 r2_in r2 1
rr3 r3_in r3 1
rr4 r4_in r4 1
rr5 r5_in r5 1
rr6 r6_in r6 1
cr0 r0 0 100n
cr1 r1 0 100n
cr2 r2 0 100n
cr3 r3 0 100n
cr4 r4 0 100n
cr5 r5 0 100n
cr6 r6 0 100n

* clock from 15 us, rising edges cross half supply at 15.001 us + n * period
vclk clk_src 0 pulse(0 {vdd} 15u 2n 2n {period/2-2n} {period})
rclk clk_src clk 100

* start tap 1, then 3, then 6
vs2 s2_src 0 pwl(0 0 12u 0 12.002u {vdd})
vs1 s1_src 0 pwl(0 0 6u 0 6.002u {vdd})
vs0 s0_src 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
rs2 s2_src start_q2 100
rs1 s1_src start_q1 100
rs0 s0_src start_q0 100

* integrator hold capacitor on vstart, and 1 uA for its source resistance
cstart vstart 0 10.4p
itest 0 vstart pwl(0 0 9u 0 9.01u 1u 11.99u 1u 12u 0)

* integrator output, up and back down, at 2 mV a cycle within 8 mV of each
* threshold and faster between them
vin in_src 0 pwl(0 0.4 16u 0.4 17.5u {8/24*vdd-0.008} 21.5u {8/24*vdd+0.008} 23u {10/24*vdd-0.008}
+ 27u {10/24*vdd+0.008} 28.5u {12/24*vdd-0.008} 32.5u {12/24*vdd+0.008} 34u {14/24*vdd-0.008}
+ 38u {14/24*vdd+0.008} 39.5u {16/24*vdd-0.008} 43.5u {16/24*vdd+0.008} 45u {18/24*vdd-0.008}
+ 49u {18/24*vdd+0.008} 50.5u 1.5 52u {18/24*vdd+0.008} 56u {18/24*vdd-0.008} 57.5u {16/24*vdd+0.008}
+ 61.5u {16/24*vdd-0.008} 63u {14/24*vdd+0.008} 67u {14/24*vdd-0.008} 68.5u {12/24*vdd+0.008}
+ 72.5u {12/24*vdd-0.008} 74u {10/24*vdd+0.008} 78u {10/24*vdd-0.008} 79.5u {8/24*vdd+0.008}
+ 83.5u {8/24*vdd-0.008} 85u 0.4)
rin in_src in 1k

xdut vddq 0 clk in start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer

* next stage, held at rail 0
vdrive drive 0 0
xmux vddm 0 vgate r0 r1 r2 r3 r4 r5 r6 stim t5 t4 t3 t2 t1 t0 drive rail_mux
rs stim el 1.8k
cdl el sense 1u
rsense sense 0 200

* the default step control lets the strongarms and latches jump to the wrong
* state on the clock edges, so the truncation error is held tight
.option trtol=1

.control
save v(in) v(vstart) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vddq_src)
tran 0.1n 85u 0 20n
let half = vdd_value/2
let first_edge = 15u + 1n
let ramp_start = 16u
let turn = 50.5u

* start tap
meas tran vstart1 find v(vstart) at=5.9u
meas tran vstart3 find v(vstart) at=8.9u
meas tran vstart3_loaded find v(vstart) at=11.9u
meas tran vstart6 find v(vstart) at=15.9u
let rstart_kohm = (vstart3_loaded - vstart3)/1u/1k
echo "vstart1 = $&vstart1"
echo "vstart3 = $&vstart3"
echo "vstart6 = $&vstart6"
echo "rstart_kohm = $&rstart_kohm"

* trip points, midway between the samples either side of each output edge
let delays = vector(12)
let k = 0
while k < 6
  let j = k + 1
  meas tran up when v(t$&k)=$&half rise=1 from=$&ramp_start
  let edge = first_edge + floor((up - first_edge)/period_value)*period_value
  let delays[k] = up - edge
  let sample = edge - 1n
  meas tran after find v(in) at=$&sample
  let sample = edge - period_value - 1n
  meas tran before find v(in) at=$&sample
  let vth = (before + after)/2
  echo "vth$&j = $&vth"
  meas tran down when v(t$&k)=$&half fall=1 from=$&turn
  let edge = first_edge + floor((down - first_edge)/period_value)*period_value
  let delays[k+6] = down - edge
  let sample = edge - 1n
  meas tran after find v(in) at=$&sample
  let sample = edge - period_value - 1n
  meas tran before find v(in) at=$&sample
  let vth_down = (before + after)/2
  echo "vth_down$&j = $&vth_down"
  let k = k + 1
end
let tcq_ns = vecmax(delays)*1e9
echo "tcq_ns = $&tcq_ns"

* average supply current while clocked
meas tran charge integ i(vddq_src) from=16u to=85u
let idd_ua = -charge/69u*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
