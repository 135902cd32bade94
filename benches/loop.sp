loop at the 1 mA code
.include channel.spice
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.param c3=0 c2=0 c1=0 c0=1
.param s2=0 s1=1 s0=1
* drive rises at 20.25 us, and the pulse ends just after the measured cycles
.param t_pulse=16u pulse_width=54.35u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(stim) v(sense) v(vdd) v(vgate) i(vielectrode) i(vtwin) i(vivdd) i(vivgate)
+ v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) v(rail6) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
* an explicit tmax, so that the print step does not cap the time step at 20 ns
tran 20n 71.75u 0 100n
wrdata loop.dat v(clk) v(xdut.drive) v(vref) v(stim) v(sense) v(vdd) v(vgate) i(vielectrode) i(vtwin) i(vivdd) i(vivgate)
+ v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) v(rail6) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
.endc
.end
