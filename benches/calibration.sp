calibration and input offset of the integrator
.include sequencer_cosim.spice
.include quantizer_idle.spice
.include inputs.spice

* one power-up: calibrate, then one pulse with sense 2 mV above, below and above vref, and trim_hold raised
* inside it, so the trim is at mid-scale for the last two windows
* enable keeps the clock phase of the earlier two-power-up deck, so calibration_time keeps its meaning
.param t_enable=1u t_disable=1 t_enable2=2
.param t_pulse=14.3u pulse_width=8.45u t_pulse2=1 pulse_width2=1u
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=1
.param c3=0 c2=0 c1=0 c0=0
.param s2=0 s1=1 s0=1
.param t_below=19.75u t_late=20.65u t_above=21.75u

xbias vdd vss bias_on ibias bias
xint vdd vss ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0 integrator
* the quantizer loads out and supplies vstart with its clock held low, so the offsets are taken with the quantizer
* present and idle; the kickback bench gives what its clock adds at each start level
xquant vdd vss out start_q2 start_q1 start_q0 vstart t5 quantizer_idle
* the sequencer's trim_hold comes from trim_hold_late below, as the trim_hold source of inputs.spice can only fall.
* t4 to t0 are tied low, as the idle quantizer holds t5, and no clamp or clock monitor drives trip and lost here
xseq vdd vss clk enable pulse trim_hold_late cmp t5 vss vss vss vss vss vss vss code5 code4 code3 code2 code1 code0
+ cint3 cint2 cint1 cint0 start2 start1 start0 bias_on cal hold drive ready compliance fault trim4 trim3 trim2 trim1 trim0
+ code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 cint_q3 cint_q2 cint_q1 cint_q0 start_q2 start_q1 start_q0 sequencer_io
cw_out out vss 25f

vtrim_hold_late trim_hold_late_src 0 pwl(0 0 {t_late} 0 {t_late+2n} {vdd})
rtrim_hold_late trim_hold_late_src trim_hold_late 100

* sense 2 mV above vref from the pulse on, below it from t_below, above it again from t_above
vsense sense_src 0 pwl(0 0.2 {t_pulse} 0.2 {t_pulse+10n} 0.202 {t_below} 0.202 {t_below+10n} 0.198
+ {t_above} 0.198 {t_above+10n} 0.202)
rsense sense_src sense 200

.options klu

.control
set wr_singlescale
set wr_vecnames
save v(enable) v(ready) v(pulse) v(hold) v(clk) v(trim_hold_late) v(out) v(sense) v(vref) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the 20 ns print step also caps the time step: with a tmax of 50 ns or more a SAR decision changed at ff_hot
tran 20n 22.8u
wrdata calibration.dat v(enable) v(ready) v(pulse) v(hold) v(clk) v(trim_hold_late) v(out) v(sense) v(vref) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
