calibration and input offset of the integrator
.include sequencer_cosim.spice
.include inputs.spice

* untrimmed run with trim_hold high, then enable again and calibrate
.param hold_trim=1 t_trim=22.5u
.param t_enable=3u t_disable=22.5u t_enable2=23u
.param t_pulse=14u pulse_width=8u t_pulse2=34u pulse_width2=8u
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=1
.param c3=0 c2=0 c1=0 c0=0
.param s2=0 s1=1 s0=1

xbias vdd vss bias_on ibias bias
xint vdd vss ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0 integrator
* the quantizer loads out and supplies vstart; its clock is held low here, which cuts the run time by
* more than half, and its kickback on out is left to the whole-channel benches
xquant vdd vss vss out start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer
xseq vdd vss clk enable pulse trim_hold cmp t5 code5 code4 code3 code2 code1 code0 cint3 cint2 cint1 cint0
+ start2 start1 start0 bias_on cal hold drive ready compliance trim4 trim3 trim2 trim1 trim0
+ code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0 sequencer_io
cw_out out vss 25f

* sense held 2 mV above vref, then 2 mV below, in each pulse
vsense sense_src 0 pwl(0 0.2 {t_pulse} 0.2 {t_pulse+10n} 0.202 {t_pulse+6u} 0.202 {t_pulse+6u+10n} 0.198
+ {t_pulse2} 0.198 {t_pulse2+10n} 0.202 {t_pulse2+6u} 0.202 {t_pulse2+6u+10n} 0.198)
rsense sense_src sense 200

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(enable) v(ready) v(hold) v(out) v(sense) v(vref) v(vdd) v(pulse)
tran 20n 42.2u
wrdata calibration.dat v(enable) v(ready) v(hold) v(out) v(sense) v(vref) v(vdd) v(pulse)
.endc
.end
