* quantizer with its clock held low, built from the cell's own subcircuits
.include ../cells/quantizer.spice

* stands in for the quantizer in a bench that holds its clock low for the whole run. No comparator evaluates
* then, so nothing past the strongarms' input pairs can reach in, and the latches and clock buffers are left out.
.subckt quantizer_idle vdd vss in start_q2 start_q1 start_q0 vstart t5

xladder vdd vss start_q2 start_q1 start_q0 vstart tap8 tap10 tap12 tap14 tap16 tap18 quantizer_ladder
xinputs in in1 in2 in3 in4 in5 in6 vss quantizer_inputs

* strongarms as the clock buffer holds them with clk low (clkn high, clkp low)
xsa1 in1 tap8 vdd hi1 lo1 vdd vss quantizer_sa_p
xsa2 in2 tap10 vss sb2 rb2 vdd vss quantizer_sa_n
xsa3 in3 tap12 vss sb3 rb3 vdd vss quantizer_sa_n
xsa4 in4 tap14 vss sb4 rb4 vdd vss quantizer_sa_n
xsa5 in5 tap16 vss sb5 rb5 vdd vss quantizer_sa_n
xsa6 in6 tap18 vss sb6 rb6 vdd vss quantizer_sa_n

* the sr latch powers up with t low and is never clocked, so t5 stays at vss
rt5 t5 vss 1k

.ends quantizer_idle
