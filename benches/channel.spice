* whole-channel test fixture: rails, electrode and the channel itself

.include ../cells/pitch_ribbon.spice
.include sequencer_cosim.spice
.include inputs.spice

.param rs=1.8k cdl=1u

* breakpoints every 0.5 ns over the first 5 ns of each rising clock edge and the first 2.5 ns of each falling one,
* where the comparators and their latches switch: with xtrtol 7 the steps there grew to about 0.5 ns, and Newton
* left a latch in its other state at precharge. They come from pulse sources, because a repeating pwl source lost
* its corners in some periods and let a 1 ns step cross a rising edge
vbreak_rise break_rise 0 pulse(0 1m 1.2505u 0.5n 0.5n 0.5n 500n)
rbreak_rise break_rise 0 1meg
vbreak_fall break_fall 0 pulse(0 1m 1.5005u 0.5n 0.5n 0.5n 500n)
rbreak_fall break_fall 0 1meg

* comparator 1 regenerates 2 to 3 ns after clk crosses mid-supply, later than the others. Steps still growing to
* 100 ns there do not grow a nearly balanced latch, which then decides only at the falling edge, so the fine steps
* run on to 5 ns. Each corner is 0.5 ns from the last, since the step after a corner is cut to a tenth of the gap to
* the next one
vbreak_late break_late 0 pulse(0 1m 1.2525u 0.5n 0.5n 0.5n 500n)
rbreak_late break_late 0 1meg
vbreak_end break_end 0 pulse(0 1m 1.2545u 0.5n 252n 247.5n 500n)
rbreak_end break_end 0 1meg

* the rail multiplexer moves stim 7 to 14 ns after a rising edge. With the sense clamp's trigger on sense, steps of
* 3 ns grew across that edge, and Newton left a decided StrongARM in its other state with the clock still high, a
* jump of three levels that the swing flag then took for a fault. Breakpoints every 1 ns from 5.5 to 16.5 ns keep the
* steps short there
vbreak_mux1 break_mux1 0 pulse(0 1m 1.2565u 1n 1n 1n 500n)
rbreak_mux1 break_mux1 0 1meg
vbreak_mux2 break_mux2 0 pulse(0 1m 1.2605u 1n 1n 1n 500n)
rbreak_mux2 break_mux2 0 1meg
vbreak_mux3 break_mux3 0 pulse(0 1m 1.2645u 1n 1n 1n 500n)
rbreak_mux3 break_mux3 0 1meg

* KLU factors this netlist about four times faster than the default sparse solver
.options klu

xdut vdd vss vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 vref clk enable pulse trim_hold
+ code5 code4 code3 code2 code1 code0 cint3 cint2 cint1 cint0 start2 start1 start0 stim sense ready compliance fault
+ pitch_ribbon

* vgate and the rails after vdd
vvgate vgate_src 0 pwl(0 0 1u 0 2u {vgate})
rvgate vgate_src vgate_pin 1
cvgate vgate_pin 0 100n
vivgate vgate_pin vgate 0

vrail0 rail0_src 0 0
rrail0 rail0_src rail0_pin 1
crail0 rail0_pin 0 100n
virail0 rail0_pin rail0 0
vrail1 rail1_src 0 pwl(0 0 1u 0 2u {1*vtop/6})
rrail1 rail1_src rail1_pin 1
crail1 rail1_pin 0 100n
virail1 rail1_pin rail1 0
vrail2 rail2_src 0 pwl(0 0 1u 0 2u {2*vtop/6})
rrail2 rail2_src rail2_pin 1
crail2 rail2_pin 0 100n
virail2 rail2_pin rail2 0
vrail3 rail3_src 0 pwl(0 0 1u 0 2u {3*vtop/6})
rrail3 rail3_src rail3_pin 1
crail3 rail3_pin 0 100n
virail3 rail3_pin rail3 0
vrail4 rail4_src 0 pwl(0 0 1u 0 2u {4*vtop/6})
rrail4 rail4_src rail4_pin 1
crail4 rail4_pin 0 100n
virail4 rail4_pin rail4 0
vrail5 rail5_src 0 pwl(0 0 1u 0 2u {5*vtop/6})
rrail5 rail5_src rail5_pin 1
crail5 rail5_pin 0 100n
virail5 rail5_pin rail5 0
vrail6 rail6_src 0 pwl(0 0 1u 0 2u {vtop})
rrail6 rail6_src rail6_pin 1
crail6 rail6_pin 0 100n
virail6 rail6_pin rail6 0

* electrode, discharged at the start
rseries stim electrode {rs}
vielectrode electrode layer 0
cdouble layer sense {cdl}

* sense conductance measured at the same code and corner
xtwin twin 0 twin5 twin4 twin3 twin2 twin1 twin0 sense_conductance
vtwin twin 0 0.2
vtwin5 twin5 0 {b5*vdd}
vtwin4 twin4 0 {b4*vdd}
vtwin3 twin3 0 {b3*vdd}
vtwin2 twin2 0 {b2*vdd}
vtwin1 twin1 0 {b1*vdd}
vtwin0 twin0 0 {b0*vdd}
