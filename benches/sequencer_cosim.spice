* sequencer in Icarus through d_cosim, with kit cells where it meets the analog blocks

.subckt sequencer_io vdd vss clk enable pulse trim_hold cmp t5 t4 t3 t2 t1 t0 trip lost code5 code4 code3 code2 code1 code0 cint3 cint2 cint1 cint0 start2 start1 start0
+ bias_on cal hold drive ready compliance fault trim4 trim3 trim2 trim1 trim0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0

* receivers on the inputs that analog blocks drive (integrator, quantizer, sense clamp and clock monitor), so
* that each sees a real gate load; the bench drives the other inputs straight into the bridge
xin_cmp cmp vss vss vdd vdd b_cmp sky130_fd_sc_hd__buf_1
xin_t5 t5 vss vss vdd vdd b_t5 sky130_fd_sc_hd__buf_1
xin_t4 t4 vss vss vdd vdd b_t4 sky130_fd_sc_hd__buf_1
xin_t3 t3 vss vss vdd vdd b_t3 sky130_fd_sc_hd__buf_1
xin_t2 t2 vss vss vdd vdd b_t2 sky130_fd_sc_hd__buf_1
xin_t1 t1 vss vss vdd vdd b_t1 sky130_fd_sc_hd__buf_1
xin_t0 t0 vss vss vdd vdd b_t0 sky130_fd_sc_hd__buf_1
xin_trip trip vss vss vdd vdd b_trip sky130_fd_sc_hd__buf_1
xin_lost lost vss vss vdd vdd b_lost sky130_fd_sc_hd__buf_1

* inputs
ain [clk enable pulse trim_hold b_cmp b_t5 b_t4 b_t3 b_t2 b_t1 b_t0 b_trip b_lost code5 code4 code3 code2 code1
+ code0 cint3 cint2 cint1 cint0 start2 start1 start0]
+ [d_clk d_enable d_pulse d_trim_hold d_cmp d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_trip d_lost d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_cint3 d_cint2 d_cint1 d_cint0 d_start2 d_start1 d_start0] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* logic
alogic [d_clk d_enable d_pulse d_trim_hold d_cmp d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_trip d_lost d_code5 d_code4
+ d_code3 d_code2 d_code1 d_code0 d_cint3 d_cint2 d_cint1 d_cint0 d_start2 d_start1 d_start0]
+ [d_bias_on d_cal d_hold d_drive d_ready d_compliance d_fault d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_code_q5
+ d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_cint_q3 d_cint_q2 d_cint_q1 d_cint_q0 d_start_q2
+ d_start_q1 d_start_q0] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* outputs, inverted here and again by the output stage
aout [d_bias_on d_cal d_hold d_drive d_ready d_compliance d_fault d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0 d_cint_q3 d_cint_q2 d_cint_q1 d_cint_q0 d_start_q2
+ d_start_q1 d_start_q0]
+ [a_bias_on a_cal a_hold a_drive a_ready a_compliance a_fault a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_code_q5
+ a_code_q4 a_code_q3 a_code_q2 a_code_q1 a_code_q0 a_cint_q3 a_cint_q2 a_cint_q1 a_cint_q0 a_start_q2
+ a_start_q1 a_start_q0] sequencer_out
.model sequencer_out dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n

* an inverter of flip-flop output size drives each output, as the synthesised sequencer's flops do
xbias_on a_bias_on vss vss vdd vdd bias_on sky130_fd_sc_hd__inv_1
xcal a_cal vss vss vdd vdd cal sky130_fd_sc_hd__inv_1
xhold a_hold vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
xdrive a_drive vss vss vdd vdd drive sky130_fd_sc_hd__inv_1
xready a_ready vss vss vdd vdd ready sky130_fd_sc_hd__inv_1
xcompliance a_compliance vss vss vdd vdd compliance sky130_fd_sc_hd__inv_1
xfault a_fault vss vss vdd vdd fault sky130_fd_sc_hd__inv_1
xtrim4 a_trim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
xtrim3 a_trim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xtrim2 a_trim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xtrim1 a_trim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xtrim0 a_trim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xcode_q5 a_code_q5 vss vss vdd vdd code_q5 sky130_fd_sc_hd__inv_1
xcode_q4 a_code_q4 vss vss vdd vdd code_q4 sky130_fd_sc_hd__inv_1
xcode_q3 a_code_q3 vss vss vdd vdd code_q3 sky130_fd_sc_hd__inv_1
xcode_q2 a_code_q2 vss vss vdd vdd code_q2 sky130_fd_sc_hd__inv_1
xcode_q1 a_code_q1 vss vss vdd vdd code_q1 sky130_fd_sc_hd__inv_1
xcode_q0 a_code_q0 vss vss vdd vdd code_q0 sky130_fd_sc_hd__inv_1
xcint_q3 a_cint_q3 vss vss vdd vdd cint_q3 sky130_fd_sc_hd__inv_1
xcint_q2 a_cint_q2 vss vss vdd vdd cint_q2 sky130_fd_sc_hd__inv_1
xcint_q1 a_cint_q1 vss vss vdd vdd cint_q1 sky130_fd_sc_hd__inv_1
xcint_q0 a_cint_q0 vss vss vdd vdd cint_q0 sky130_fd_sc_hd__inv_1
xstart_q2 a_start_q2 vss vss vdd vdd start_q2 sky130_fd_sc_hd__inv_1
xstart_q1 a_start_q1 vss vss vdd vdd start_q1 sky130_fd_sc_hd__inv_1
xstart_q0 a_start_q0 vss vss vdd vdd start_q0 sky130_fd_sc_hd__inv_1

.ends sequencer_io
