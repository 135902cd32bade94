pulse requested at code 0
.include channel.spice
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param c3=0 c2=0 c1=0 c0=1
.param s2=0 s1=1 s0=1
* the preset ends at 20.25 us, and the request at 26 us
.param t_pulse=16u pulse_width=10u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pulse) v(xdut.drive) v(vdd) v(sense) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
* an explicit tmax, so that the print step does not cap the time step at 20 ns
tran 20n 27u 0 100n
wrdata code0.dat v(clk) v(pulse) v(xdut.drive) v(vdd) v(sense) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
.endc
.end
