code 2 pulse of the whole channel
.include channel.spice
.param b5=0 b4=0 b3=0 b2=0 b1=1 b0=0
.param c3=1 c2=0 c1=1 c0=1
.param s2=0 s1=0 s0=1
* drive rises at 20.25 us, and the pulse ends just after the measured cycles
.param t_pulse=16u pulse_width=254.35u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
+ v(xdut.xquant.xcmp1.hi) v(xdut.xquant.xcmp1.lo) v(xdut.xquant.xcmp2.sb) v(xdut.xquant.xcmp2.rb)
+ v(xdut.xquant.xcmp3.sb) v(xdut.xquant.xcmp3.rb) v(xdut.xquant.xcmp4.sb) v(xdut.xquant.xcmp4.rb)
+ v(xdut.xquant.xcmp5.sb) v(xdut.xquant.xcmp5.rb) v(xdut.xquant.xcmp6.sb) v(xdut.xquant.xcmp6.rb)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
* an explicit tmax, so that the print step does not cap the time step at 20 ns
tran 20n 271.75u 0 100n
wrdata code2.dat v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
+ v(xdut.xquant.xcmp1.hi) v(xdut.xquant.xcmp1.lo) v(xdut.xquant.xcmp2.sb) v(xdut.xquant.xcmp2.rb)
+ v(xdut.xquant.xcmp3.sb) v(xdut.xquant.xcmp3.rb) v(xdut.xquant.xcmp4.sb) v(xdut.xquant.xcmp4.rb)
+ v(xdut.xquant.xcmp5.sb) v(xdut.xquant.xcmp5.rb) v(xdut.xquant.xcmp6.sb) v(xdut.xquant.xcmp6.rb)
.endc
.end
