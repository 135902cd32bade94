integrator loop gain in run, at cint 0 and cint 15

.param shift=0.7 cint_level=0 hold_level=0 inject_dc=0 inject_series=0 inject_shunt=0

* supply and references
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
csupply vdd 0 100n
vamp vdd vdd_int 0
vref_src vref_in 0 0.2
rref vref_in vref 10k
cref vref 0 100p

* logic inputs
vlow low_src 0 0
vhigh high_src 0 {vdd}
vcint cint_src 0 {cint_level}
rbias_on high_src bias_on 100
vhold hold_src 0 {hold_level}
rhold hold_src hold 100
rcal low_src cal 100
rclk low_src clk 100
rt4 high_src trim4 100
rt3 low_src trim3 100
rt2 low_src trim2 100
rt1 low_src trim1 100
rt0 low_src trim0 100
rq3 cint_src cint_q3 100
rq2 cint_src cint_q2 100
rq1 cint_src cint_q1 100
rq0 cint_src cint_q0 100
rs2 low_src start_q2 100
rs1 low_src start_q1 100
rs0 high_src start_q0 100

xbias vdd 0 bias_on ibias bias
xint vdd_int 0 ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0 integrator
xquant vdd 0 clk out start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer

* sense conductance stand-in, returned to ground for ac only
rsense sense sense_ac 200
csense sense_ac 0 1

* the integrator has no dc feedback of its own, so a large inductor closes the
* loop for the operating point, shifted so that out sits at mid-swing
vshift out out_dc {shift}
lbreak out_dc sense 1e12

* loop-gain injection at the inverting gate stopper: a floating current across
* it acts as a series voltage of inject_series times its resistance
iseries xint.vsum xint.inn dc {inject_dc} ac {inject_series}
ishunt 0 xint.inn dc 0 ac {inject_shunt}

.control
save v(vdd) v(out) v(xint.vsum) v(xint.inn) i(vamp)

* gate stopper value from a dc current through it
alterparam inject_dc=1u
reset
op
let rgate = (v(xint.inn) - v(xint.vsum)) / 1u
set rgate_ohm = $&rgate

* gain at the output swing ends
alterparam inject_dc=0
alterparam inject_series=1
alterparam shift=0.25
reset
op
ac dec 10 1 100
let gain = db(v(out) / v(xint.inn))
meas ac gain_low_db find gain at=10
alterparam shift=1.25
reset
op
ac dec 10 1 100
let gain = db(v(out) / v(xint.inn))
meas ac gain_high_db find gain at=10

* cint 0
alterparam shift=0.7
reset
op
let idd_ua = i(vamp) * 1e6
let vsup = v(vdd)
set vsup_v = $&vsup
print idd_ua
ac dec 40 1 1g
let gain = db(v(out) / v(xint.inn))
meas ac gain_db find gain at=10
let a0 = v(xint.inn) / $rgate_ohm
let b0 = ((v(xint.vsum) - v(xint.inn)) / $rgate_ohm + 1) / $rgate_ohm
set plot_series = $curplot
alterparam inject_series=0
alterparam inject_shunt=1
reset
ac dec 40 1 1g
let c0 = v(xint.inn)
let a0 = {$plot_series}.a0
let b0 = {$plot_series}.b0
let tloop = (a0 - a0 * a0 - c0 * b0) / (a0 * a0 + c0 * b0)
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac ugf0 when tmag=0 fall=last
meas ac phase0 find tph at=ugf0
let pm_deg = 180 + phase0
let ugf_mhz = ugf0 / 1e6
print pm_deg ugf_mhz

* cint 15
alterparam cint_level=$vsup_v
alterparam inject_shunt=0
alterparam inject_series=1
reset
op
ac dec 40 1 1g
let a0 = v(xint.inn) / $rgate_ohm
let b0 = ((v(xint.vsum) - v(xint.inn)) / $rgate_ohm + 1) / $rgate_ohm
set plot_series = $curplot
alterparam inject_series=0
alterparam inject_shunt=1
reset
ac dec 40 1 1g
let c0 = v(xint.inn)
let a0 = {$plot_series}.a0
let b0 = {$plot_series}.b0
let tloop = (a0 - a0 * a0 - c0 * b0) / (a0 * a0 + c0 * b0)
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac ugf15 when tmag=0 fall=last
meas ac phase15 find tph at=ugf15
let pm15_deg = 180 + phase15
let ugf15_mhz = ugf15 / 1e6
print pm15_deg ugf15_mhz

* hold, where the second stage drives vsum as a follower with every cint unit on it
alterparam hold_level=$vsup_v
alterparam inject_shunt=0
alterparam inject_series=1
reset
op
ac dec 40 1 1g
let a0 = v(xint.inn) / $rgate_ohm
let b0 = ((v(xint.vsum) - v(xint.inn)) / $rgate_ohm + 1) / $rgate_ohm
set plot_series = $curplot
alterparam inject_series=0
alterparam inject_shunt=1
reset
ac dec 40 1 1g
let c0 = v(xint.inn)
let a0 = {$plot_series}.a0
let b0 = {$plot_series}.b0
let tloop = (a0 - a0 * a0 - c0 * b0) / (a0 * a0 + c0 * b0)
let tmag = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac ugfhold when tmag=0 fall=last
meas ac phasehold find tph at=ugfhold
let pmhold_deg = 180 + phasehold
let ugfhold_mhz = ugfhold / 1e6
print pmhold_deg ugfhold_mhz
.endc
.end
