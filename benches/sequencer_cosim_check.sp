sequencer co-simulation check, SAR search against a known threshold and one pulse

.include sequencer_cosim.spice

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
cvdd vdd 0 100n

* clock, rising edges at 0.25 us + k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_src clk 100

* control inputs
venable enable_src 0 pwl(0 0 2.1u 0 2.102u {vdd})
renable enable_src enable 100
vpulse pulse_src 0 pwl(0 0 16.1u 0 16.102u {vdd} 23.1u {vdd} 23.102u 0)
rpulse pulse_src pulse 100
vlow low 0 0
vhigh high 0 {vdd}
rtrim_hold low trim_hold 100
rt5 low t5 100
rt4 low t4 100
rt3 low t3 100
rt2 low t2 100
rt1 low t1 100
rt0 low t0 100
rtrip low trip 100
rlost low lost 100

* code 32, cint 1, start 3
rcode5 high code5 100
rcode4 low code4 100
rcode3 low code3 100
rcode2 low code2 100
rcode1 low code1 100
rcode0 low code0 100
rcint3 low cint3 100
rcint2 low cint2 100
rcint1 low cint1 100
rcint0 high cint0 100
rstart2 low start2 100
rstart1 high start1 100
rstart0 high start0 100

* comparator stand-in, high while the trim is 21 or less
bcmp cmp_src 0 v = ((v(trim4) > {vdd/2} ? 16 : 0) + (v(trim3) > {vdd/2} ? 8 : 0) + (v(trim2) > {vdd/2} ? 4 : 0)
+ + (v(trim1) > {vdd/2} ? 2 : 0) + (v(trim0) > {vdd/2} ? 1 : 0)) < 21.5 ? {vdd} : 0
rcmp cmp_src cmp 100

xseq vdd 0 clk enable pulse trim_hold cmp t5 t4 t3 t2 t1 t0 trip lost code5 code4 code3 code2 code1 code0
+ cint3 cint2 cint1 cint0 start2 start1 start0
+ bias_on cal hold drive ready compliance fault trim4 trim3 trim2 trim1 trim0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0 sequencer_io

* input loads of the integrator, quantizer, bias and sense switches
cbias_on bias_on 0 5f
ccal cal 0 20f
chold hold 0 20f
cdrive drive 0 20f
cready ready 0 5f
ccompliance compliance 0 5f
cfault fault 0 5f
ctrim4 trim4 0 10f
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f
ccode_q5 code_q5 0 60f
ccode_q4 code_q4 0 40f
ccode_q3 code_q3 0 80f
ccode_q2 code_q2 0 40f
ccode_q1 code_q1 0 20f
ccode_q0 code_q0 0 10f
ccint_q3 cint_q3 0 10f
ccint_q2 cint_q2 0 10f
ccint_q1 cint_q1 0 10f
ccint_q0 cint_q0 0 10f
cstart_q2 start_q2 0 10f
cstart_q1 start_q1 0 10f
cstart_q0 start_q0 0 10f

.save v(vdd) v(enable) v(pulse) v(ready) v(drive) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

.control
tran 5n 25u
meas tran vdd_v find v(vdd) at=1u
let half = vdd_v / 2
meas tran enable_at when v(enable) = $&half rise=1
meas tran pulse_at when v(pulse) = $&half rise=1
meas tran ready_at when v(ready) = $&half rise=1
meas tran drive_at when v(drive) = $&half rise=1
meas tran trim4_v find v(trim4) at=16u
meas tran trim3_v find v(trim3) at=16u
meas tran trim2_v find v(trim2) at=16u
meas tran trim1_v find v(trim1) at=16u
meas tran trim0_v find v(trim0) at=16u
let trim_code = 16 * (trim4_v gt half) + 8 * (trim3_v gt half) + 4 * (trim2_v gt half) + 2 * (trim1_v gt half) + (trim0_v gt half)
let ready_us = (ready_at - enable_at) * 1e6
let drive_us = (drive_at - pulse_at) * 1e6
print trim_code ready_us drive_us
.endc

.end
