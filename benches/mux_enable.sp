rail multiplexer with enable dropped mid-pulse at code 63 on rail 6
.include mux_fixture.sp
.include sequencer_cosim.spice

.param t_vdd_up=0.1u t_vdd_down=1 t_gate_up=1.1u t_gate_down=1 t_rails_down=1
.param t_enable=2.2u t_pulse=3.75u t_disable=4.75u

* the clock runs at 20 mhz, which brings ready and the preset within 2 us,
* because the sequencer only counts its edges and no block here is clocked
vclk clk_src 0 pulse(0 {vdd} 2.225u 2n 2n 23n 50n)
rclk clk_src clk 100
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd} {t_disable} {vdd} {t_disable+2n} 0)
renable enable_src enable 100
vpulse pulse_src 0 pwl(0 0 {t_pulse} 0 {t_pulse+2n} {vdd})
rpulse pulse_src pulse 100

* code 63, cint 0, start 6, the quantizer's output held on rail 6
bhigh high 0 v = v(vdd)
vlow low 0 0
rtrim_hold low trim_hold 100
rcmp low cmp 100
rcode5 high code5 100
rcode4 high code4 100
rcode3 high code3 100
rcode2 high code2 100
rcode1 high code1 100
rcode0 high code0 100
rcint3 low cint3 100
rcint2 low cint2 100
rcint1 low cint1 100
rcint0 low cint0 100
rstart2 high start2 100
rstart1 high start1 100
rstart0 low start0 100
rt5 high t5 100
rt4 high t4 100
rt3 high t3 100
rt2 high t2 100
rt1 high t1 100
rt0 high t0 100
rtrip low trip 100
rlost low lost 100

xseq vdd 0 clk enable pulse trim_hold cmp t5 t4 t3 t2 t1 t0 trip lost code5 code4 code3 code2 code1 code0
+ cint3 cint2 cint1 cint0 start2 start1 start0 bias_on cal hold drive ready compliance fault trim4 trim3 trim2 trim1 trim0
+ code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0 sequencer_io

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(enable) v(drive) v(stim) v(sense) v(rail6) v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
+ i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
tran 2n 5.75u 0 10n
wrdata mux_enable.dat v(vdd) v(enable) v(drive) v(stim) v(sense) v(rail6) v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
+ i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
.endc
.end
