loop at the 1 mA code
.include channel.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.param c3=0 c2=0 c1=0 c0=1
.param s2=0 s1=1 s0=1
* drive rises at 20.25 us, and the pulse ends just after the measured cycles
.param t_pulse=16u pulse_width=54.35u

* a second pulse, drive rising at 76.25 us, whose clock stops low after the falling edge at 80.5 us; the
* pulse falls 1 us later, and a bench switch holds the clock pin low to the end of the record at 85 us
.param t_pulse2=72u pulse_width2=9.5u
.model bench_switch sw vt=0.5 ron=1 roff=1g
vclock_stop clock_stop 0 pwl(0 0 80.6u 0 80.602u 1)
sclock_stop clk 0 clock_stop 0 bench_switch

* lost rises 1.8 to 2.9 us after the last edge over the corners, between clock edges, and Icarus cannot take back
* an event once the analog solver rejects the step that holds it; breakpoints every 0.5 ns from 1.4 us after the
* last edge keep those steps short, as the clock edges' own breakpoints do
vbreak_lost break_lost 0 pulse(0 1m 81.9u 0.5n 0.5n 0.5n 2n)
rbreak_lost break_lost 0 1meg
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(stim) v(sense) v(vdd) v(vgate) i(vielectrode) i(vtwin) i(vivdd) i(vivgate)
+ v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) v(rail6) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(pulse) v(fault) v(xdut.lost)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
* an explicit tmax, so that the print step does not cap the time step at 20 ns
stop when time > 80.55u
tran 20n 85u 0 100n
* the stopped-clock part runs at XSPICE's own trtol of 1 as well
unset xtrtol
delete all
resume
wrdata loop.dat v(clk) v(xdut.drive) v(vref) v(stim) v(sense) v(vdd) v(vgate) i(vielectrode) i(vtwin) i(vivdd) i(vivgate)
+ v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) v(rail6) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(pulse) v(fault) v(xdut.lost)
.endc
.end
