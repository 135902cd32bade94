sequencer gate netlist at 2 MHz, supply power while driving

.include $ROOT/build/rtl/sequencer_gates.spice

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
cvdd vdd 0 100n

* clock through a kit buffer on vdd, so that the clock net's charge is counted
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_src clk_in 100
xclock clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cclock_wire clk 0 30f

* control inputs, pulse from 14.1 us on
venable enable_src 0 pwl(0 0 0.6u 0 0.602u {vdd})
renable enable_src enable 100
vpulse pulse_src 0 pwl(0 0 14.1u 0 14.102u {vdd})
rpulse pulse_src pulse 100
vlow low 0 0
vhigh high 0 {vdd}
rtrim_hold low trim_hold 100
rcmp low cmp 100
rtrip low trip 100
rlost low lost 100

* the preset holds level 2, and from the edge that raises drive the loop at code 32 moves between levels 2 and 3,
* so t2 toggles 10 ns after every edge, the most it can
vt2 t2_src 0 pulse(0 {vdd} 18.26u 2n 2n 498n 1u)
rt2 t2_src t2 100
rt5 low t5 100
rt4 low t4 100
rt3 low t3 100
rt1 high t1 100
rt0 high t0 100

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

xseq vdd 0 clk enable pulse trim_hold cmp t5 t4 t3 t2 t1 t0 trip lost code5 code4 code3 code2 code1 code0
+ cint3 cint2 cint1 cint0 start2 start1 start0
+ bias_on cal hold drive ready compliance fault trim4 trim3 trim2 trim1 trim0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0 sequencer_gates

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

* With the default trtol, the step across a clock edge is long enough for a
* flop to take the data of the next cycle, and the counters stall.
.options trtol=1 klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(drive) v(vdd) i(vsupply)
tran 20n 24u 0 100n
wrdata sequencer_power.dat v(clk) v(drive) v(vdd) i(vsupply)
.endc

.end
