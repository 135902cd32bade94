run-mode offset of the integrator at every trim code
.include sequencer_cosim.spice
.include quantizer_idle.spice
.include inputs.spice

* the blocks are instantiated as in the calibration deck, in the same order and ahead of any other device, so a
* sample draws the same mismatch in both; only the nets of hold and the trim differ
.param t_enable=1u t_disable=1 t_enable2=2
.param t_pulse=1 pulse_width=1u t_pulse2=2 pulse_width2=1u
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=1
.param c3=0 c2=0 c1=0 c0=0
.param s2=0 s1=1 s0=1

* sweep timing: each code starts with hold high, then sense 2 mV above and 2 mV below vref
.param t_sweep=15u t_hold=0.5u t_code=2.5u
.param t_half={(t_code - t_hold) / 2}

xbias vdd vss bias_on ibias bias
xint vdd vss ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0 integrator
xquant vdd vss out start_q2 start_q1 start_q0 vstart t5 quantizer_idle
* t4 to t0 are tied low, as the idle quantizer holds t5, and no clamp or clock monitor drives trip and lost here
xseq vdd vss clk enable pulse trim_hold cmp t5 vss vss vss vss vss vss vss code5 code4 code3 code2 code1 code0
+ cint3 cint2 cint1 cint0 start2 start1 start0 bias_on cal sequencer_hold drive ready compliance fault
+ sequencer_trim4 sequencer_trim3 sequencer_trim2
+ sequencer_trim1 sequencer_trim0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 cint_q3 cint_q2 cint_q1 cint_q0
+ start_q2 start_q1 start_q0 sequencer_io
cw_out out vss 25f

* hold and trim code, from the bench once the search is over
vhold hold_src 0 pulse({vdd} 0 {t_sweep + t_hold} 2n 2n {t_code - t_hold - 2n} {t_code})
rhold hold_src hold 100
vtrim0 trim0_src 0 pulse(0 {vdd} {t_sweep + t_code} 2n 2n {t_code - 2n} {2 * t_code})
rtrim0 trim0_src trim0 100
vtrim1 trim1_src 0 pulse(0 {vdd} {t_sweep + 2 * t_code} 2n 2n {2 * t_code - 2n} {4 * t_code})
rtrim1 trim1_src trim1 100
vtrim2 trim2_src 0 pulse(0 {vdd} {t_sweep + 4 * t_code} 2n 2n {4 * t_code - 2n} {8 * t_code})
rtrim2 trim2_src trim2 100
vtrim3 trim3_src 0 pulse(0 {vdd} {t_sweep + 8 * t_code} 2n 2n {8 * t_code - 2n} {16 * t_code})
rtrim3 trim3_src trim3 100
vtrim4 trim4_src 0 pulse(0 {vdd} {t_sweep + 16 * t_code} 2n 2n {16 * t_code - 2n} {32 * t_code})
rtrim4 trim4_src trim4 100

vsense sense_src 0 pulse(0.202 0.198 {t_sweep + t_hold + t_half} 10n 10n {t_half - 10n} {t_code})
rsense sense_src sense 200

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(ready) v(hold) v(out) v(sense) v(vref) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the calibration deck's 20 ns print step, which also caps the time step, up to the end of code 31
tran 20n 95u
wrdata trim_sweep.dat v(ready) v(hold) v(out) v(sense) v(vref) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
