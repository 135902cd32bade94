rail multiplexer: switching, dead time, on-resistance, gate energy, bubble and power-up

.csparam vdd_value={vdd}
.csparam vtop_value={vtop}
.csparam vgate_value={vgate}

* supplies, vdd first, then vgate and the rails
vdd_src vdd_in 0 pwl(0 0 1u {vdd})
rdd vdd_in vdd 1
cdd vdd 0 100n
vgate_src vgate_in 0 pwl(0 0 1u 0 2u {vgate})
rgate vgate_in vgate 1
cgate vgate 0 100n
vr0 r0_in 0 0
vr1 r1_in 0 pwl(0 0 1u 0 2u {1*vtop/6})
vr2 r2_in 0 pwl(0 0 1u 0 2u {2*vtop/6})
vr3 r3_in 0 pwl(0 0 1u 0 2u {3*vtop/6})
vr4 r4_in 0 pwl(0 0 1u 0 2u {4*vtop/6})
vr5 r5_in 0 pwl(0 0 1u 0 2u {5*vtop/6})
vr6 r6_in 0 pwl(0 0 1u 0 2u {vtop})
rr0 r0_in r0 1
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

* levels 0, 3, 6, 2, a bubble (t0 and t2), then 0 to 6 for the on-resistance, 0.85 us each, then
* from 17.45 us every level with each bit wrong in turn, 100 ns each (level 0 with t0 wrong, t1 wrong,
* and so on). nothing after 11 us is timed, so the bubble and the on-resistance levels are kept short
vdrive drive_src 0 pwl(0 0 4u 0 4.002u {vdd})
vt0 t0_src 0 pwl(0 0 5u 0 5.002u {vdd} 11.5u {vdd} 11.502u 0 12.35u 0 12.352u {vdd}
+ 17.55u {vdd} 17.552u 0 18.15u 0 18.152u {vdd} 18.65u {vdd} 18.652u 0 18.75u 0 18.752u {vdd}
+ 19.25u {vdd} 19.252u 0 19.35u 0 19.352u {vdd} 19.85u {vdd} 19.852u 0 19.95u 0 19.952u {vdd}
+ 20.45u {vdd} 20.452u 0 20.55u 0 20.552u {vdd} 21.05u {vdd} 21.052u 0 21.15u 0 21.152u {vdd})
vt1 t1_src 0 pwl(0 0 5u 0 5.002u {vdd} 11u {vdd} 11.002u 0 13.2u 0 13.202u {vdd}
+ 17.45u {vdd} 17.452u 0 17.55u 0 17.552u {vdd} 17.65u {vdd} 17.652u 0 18.15u 0 18.152u {vdd}
+ 18.25u {vdd} 18.252u 0 18.65u 0 18.652u {vdd} 18.75u {vdd} 18.752u 0 18.85u 0 18.852u {vdd}
+ 19.35u {vdd} 19.352u 0 19.45u 0 19.452u {vdd} 19.95u {vdd} 19.952u 0 20.05u 0 20.052u {vdd}
+ 20.55u {vdd} 20.552u 0 20.65u 0 20.652u {vdd} 21.15u {vdd} 21.152u 0 21.25u 0 21.252u {vdd})
vt2 t2_src 0 pwl(0 0 5u 0 5.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0 14.05u 0 14.052u {vdd}
+ 17.45u {vdd} 17.452u 0 17.65u 0 17.652u {vdd} 17.75u {vdd} 17.752u 0 18.25u 0 18.252u {vdd}
+ 18.35u {vdd} 18.352u 0 18.85u 0 18.852u {vdd} 18.95u {vdd} 18.952u 0 19.25u 0 19.252u {vdd}
+ 19.45u {vdd} 19.452u 0 19.55u 0 19.552u {vdd} 20.05u {vdd} 20.052u 0 20.15u 0 20.152u {vdd}
+ 20.65u {vdd} 20.652u 0 20.75u 0 20.752u {vdd} 21.25u {vdd} 21.252u 0 21.35u 0 21.352u {vdd})
vt3 t3_src 0 pwl(0 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0 14.9u 0 14.902u {vdd}
+ 17.45u {vdd} 17.452u 0 17.75u 0 17.752u {vdd} 17.85u {vdd} 17.852u 0 18.35u 0 18.352u {vdd}
+ 18.45u {vdd} 18.452u 0 18.95u 0 18.952u {vdd} 19.05u {vdd} 19.052u 0 19.55u 0 19.552u {vdd}
+ 19.65u {vdd} 19.652u 0 19.85u 0 19.852u {vdd} 20.15u {vdd} 20.152u 0 20.25u 0 20.252u {vdd}
+ 20.75u {vdd} 20.752u 0 20.85u 0 20.852u {vdd} 21.35u {vdd} 21.352u 0 21.45u 0 21.452u {vdd})
vt4 t4_src 0 pwl(0 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0 15.75u 0 15.752u {vdd}
+ 17.45u {vdd} 17.452u 0 17.85u 0 17.852u {vdd} 17.95u {vdd} 17.952u 0 18.45u 0 18.452u {vdd}
+ 18.55u {vdd} 18.552u 0 19.05u 0 19.052u {vdd} 19.15u {vdd} 19.152u 0 19.65u 0 19.652u {vdd}
+ 19.75u {vdd} 19.752u 0 20.25u 0 20.252u {vdd} 20.35u {vdd} 20.352u 0 20.45u 0 20.452u {vdd}
+ 20.85u {vdd} 20.852u 0 20.95u 0 20.952u {vdd} 21.45u {vdd} 21.452u 0 21.55u 0 21.552u {vdd})
vt5 t5_src 0 pwl(0 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0 16.6u 0 16.602u {vdd}
+ 17.45u {vdd} 17.452u 0 17.95u 0 17.952u {vdd} 18.05u {vdd} 18.052u 0 18.55u 0 18.552u {vdd}
+ 18.65u {vdd} 18.652u 0 19.15u 0 19.152u {vdd} 19.25u {vdd} 19.252u 0 19.75u 0 19.752u {vdd}
+ 19.85u {vdd} 19.852u 0 20.35u 0 20.352u {vdd} 20.45u {vdd} 20.452u 0 20.95u 0 20.952u {vdd}
+ 21.55u {vdd} 21.552u 0)
rdrive drive_src drive 100
rt0 t0_src t0 100
rt1 t1_src t1 100
rt2 t2_src t2 100
rt3 t3_src t3 100
rt4 t4_src t4 100
rt5 t5_src t5 100

xdut vdd 0 vgate r0 r1 r2 r3 r4 r5 r6 stim t5 t4 t3 t2 t1 t0 drive rail_mux

* electrode and sense conductance at the 1 mA code
rs stim el 1.8k
cdl el sense 1u
rsense sense 0 200

* test current, on only well inside each level of the last seven, so that the
* switch carries exactly 2 mA (out of the rail, or into rail 0). it comes on 40 ns
* after the change and is read 0.74 us later, when the 100 ns droop of the rail has settled
vsign sign 0 pwl(0 0 11.54u 0 11.55u -1 12.3u -1 12.31u 0 12.39u 0 12.4u 1 13.15u 1 13.16u 0 13.24u 0 13.25u 1 14u 1 14.01u 0 14.09u 0 14.1u 1 14.85u 1 14.86u 0 14.94u 0 14.95u 1 15.7u 1 15.71u 0 15.79u 0 15.8u 1 16.55u 1 16.56u 0 16.64u 0 16.65u 1 17.4u 1 17.41u 0)
btest stim 0 i = v(sign)*2m - abs(v(sign))*v(sense)/200

* settling error of stim, as a fraction of each step
vtarget target 0 pwl(0 0 5u 0 5.002u {3*vtop/6} 7u {3*vtop/6} 7.002u {vtop} 9u {vtop} 9.002u {2*vtop/6})
vstep step 0 pwl(0 1 5u 1 5.002u {3*vtop/6} 7u {3*vtop/6} 7.002u {3*vtop/6} 9u {3*vtop/6} 9.002u {4*vtop/6})
berror error 0 v = abs(v(stim) - v(target))/v(step)

* conduction of each switch, gate beyond either terminal by more than 0.5 v
bc0 c0 0 v = max(v(xdut.ngate0) - min(v(r0), v(stim)), max(v(r0), v(stim)) - v(xdut.pgate0))
bc1 c1 0 v = max(v(xdut.ngate1) - min(v(r1), v(stim)), max(v(r1), v(stim)) - v(xdut.pgate1))
bc2 c2 0 v = max(v(xdut.ngate2) - min(v(r2), v(stim)), max(v(r2), v(stim)) - v(xdut.pgate2))
bc3 c3 0 v = max(v(xdut.ngate3) - min(v(r3), v(stim)), max(v(r3), v(stim)) - v(xdut.pgate3))
bc4 c4 0 v = max(v(xdut.ngate4) - min(v(r4), v(stim)), max(v(r4), v(stim)) - v(xdut.pgate4))
bc5 c5 0 v = max(v(xdut.ngate5) - min(v(r5), v(stim)), max(v(r5), v(stim)) - v(xdut.pgate5))
bc6 c6 0 v = max(v(xdut.ngate6) - min(v(r6), v(stim)), max(v(r6), v(stim)) - v(xdut.pgate6))
bcount count 0 v = u(v(c0)-0.5) + u(v(c1)-0.5) + u(v(c2)-0.5) + u(v(c3)-0.5) + u(v(c4)-0.5) + u(v(c5)-0.5) + u(v(c6)-0.5)

.options klu

.control
save v(t0) v(t3) v(stim) v(error) v(sense) v(count) v(c0) v(c2) v(c3) v(c6) i(vgate_src)
save v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6)
tran 0.1n 21.65u 0 1n
let half = vdd_value/2

* switching time, t pin to stim settled within 10% of the step
meas tran t03 when v(t0)=$&half rise=1 from=4.9u
meas tran s03 when v(error)=0.1 fall=last from=4.9u to=6.9u
meas tran t36 when v(t3)=$&half rise=1 from=6.9u
meas tran s36 when v(error)=0.1 fall=last from=6.9u to=8.9u
meas tran t62 when v(t3)=$&half fall=1 from=8.9u
meas tran s62 when v(error)=0.1 fall=last from=8.9u to=10.9u
let tsw_03 = (s03 - t03)*1e9
let tsw_36 = (s36 - t36)*1e9
let tsw_62 = (s62 - t62)*1e9
compose tsw_all values $&tsw_03 $&tsw_36 $&tsw_62
let tsw_ns = vecmax(tsw_all)
echo "tsw_ns = $&tsw_ns"

* dead time, old switch out of conduction to new switch in conduction
meas tran off03 when v(c0)=0.5 fall=1 from=4.9u
meas tran on03 when v(c3)=0.5 rise=1 from=4.9u
meas tran off36 when v(c3)=0.5 fall=1 from=6.9u
meas tran on36 when v(c6)=0.5 rise=1 from=6.9u
meas tran off62 when v(c6)=0.5 fall=1 from=8.9u
meas tran on62 when v(c2)=0.5 rise=1 from=8.9u
let dead_03 = (on03 - off03)*1e9
let dead_36 = (on36 - off36)*1e9
let dead_62 = (on62 - off62)*1e9
compose dead_all values $&dead_03 $&dead_36 $&dead_62
let dead_ns = vecmin(dead_all)
let dead_max_ns = vecmax(dead_all)
echo "dead_ns = $&dead_ns"
echo "dead_max_ns = $&dead_max_ns"

* gate supply energy for one level change, leakage removed
meas tran q_idle integ i(vgate_src) from=4.2u to=4.9u
meas tran q03 integ i(vgate_src) from=4.9u to=6.6u
meas tran q36 integ i(vgate_src) from=6.9u to=8.6u
meas tran q62 integ i(vgate_src) from=8.9u to=10.6u
let leak = q_idle/0.7u
let e03 = -vgate_value*(q03 - leak*1.7u)*1e12
let e36 = -vgate_value*(q36 - leak*1.7u)*1e12
let e62 = -vgate_value*(q62 - leak*1.7u)*1e12
compose egate_all values $&e03 $&e36 $&e62
let egate_pj = vecmax(egate_all)
echo "egate_pj = $&egate_pj"

* on-resistance at 2 mA
meas tran vs0 find v(stim) at=12.29u
meas tran vs1 find v(stim) at=13.14u
meas tran vs2 find v(stim) at=13.99u
meas tran vs3 find v(stim) at=14.84u
meas tran vs4 find v(stim) at=15.69u
meas tran vs5 find v(stim) at=16.54u
meas tran vs6 find v(stim) at=17.39u
meas tran vr0 find v(r0) at=12.29u
meas tran vr1 find v(r1) at=13.14u
meas tran vr2 find v(r2) at=13.99u
meas tran vr3 find v(r3) at=14.84u
meas tran vr4 find v(r4) at=15.69u
meas tran vr5 find v(r5) at=16.54u
meas tran vr6 find v(r6) at=17.39u
let ron0 = (vs0 - vr0)/2m
let ron1 = (vr1 - vs1)/2m
let ron2 = (vr2 - vs2)/2m
let ron3 = (vr3 - vs3)/2m
let ron4 = (vr4 - vs4)/2m
let ron5 = (vr5 - vs5)/2m
let ron6 = (vr6 - vs6)/2m
compose ron_all values $&ron0 $&ron1 $&ron2 $&ron3 $&ron4 $&ron5 $&ron6
let ron_max = vecmax(ron_all)
echo "ron0 = $&ron0"
echo "ron3 = $&ron3"
echo "ron6 = $&ron6"
echo "ron_max = $&ron_max"

* largest rail error from one wrong bit, stim read 90 ns into each case
let bubble_error_max = 0
let bubble = 0
while bubble < 42
  let sample_time = 17.45u + bubble*100n + 90n
  meas tran stim_case find v(stim) at=$&sample_time
  let error = abs(floor(stim_case/(vtop_value/6) + 0.5) - floor(bubble/6))
  let bubble_error_max = bubble_error_max + (error - bubble_error_max)*(error gt bubble_error_max)
  let bubble = bubble + 1
end
echo "bubble_error_max = $&bubble_error_max"

* gates on with a bubble, during power-up, and at any time
meas tran bubble_on find v(count) at=11.4u
meas tran powerup_on max v(count) from=0 to=4.5u
meas tran on_max max v(count) from=0 to=21.65u
echo "bubble_on = $&bubble_on"
echo "powerup_on = $&powerup_on"
echo "on_max = $&on_max"
.endc

.end
