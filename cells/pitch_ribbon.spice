.subckt pitch_ribbon vdd vss vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 vref clk enable pulse trim_hold
+ code5 code4 code3 code2 code1 code0 cint3 cint2 cint1 cint0 start2 start1 start0 stim sense ready compliance fault

xbias vdd vss bias_on ibias bias

xint vdd vss ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0 integrator

xquant vdd vss clk out start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer

xmux vdd vss vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 stim t5 t4 t3 t2 t1 t0 drive rail_mux

xsense sense vss code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 sense_conductance

xclamp sense vss vdd trip sense_clamp

xclock vdd vss clk lost clock_monitor

* the sequencer is logic, so its model (sequencer_io) comes from the testbench
xseq vdd vss clk enable pulse trim_hold cmp t5 t4 t3 t2 t1 t0 trip lost code5 code4 code3 code2 code1 code0 cint3 cint2 cint1 cint0
+ start2 start1 start0 bias_on cal hold drive ready compliance fault trim4 trim3 trim2 trim1 trim0
+ code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0 sequencer_io

* wire estimates
cw_out out vss 25f $ integrator to six comparator inputs
cw_vstart vstart vss 20f
cw_stim stim vss 1p $ pad, ESD and route to the electrode
cw_sense sense vss 1p $ pad, ESD and route from the electrode
cw_t5 t5 vss 15f
cw_t4 t4 vss 15f
cw_t3 t3 vss 15f
cw_t2 t2 vss 15f
cw_t1 t1 vss 15f
cw_t0 t0 vss 15f
cw_trip trip vss 20f
cw_lost lost vss 20f

.ends pitch_ribbon
