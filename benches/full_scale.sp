full-scale code pulse of the whole channel
.include channel.spice
.param b5=1 b4=1 b3=1 b2=1 b1=1 b0=1
.param c3=0 c2=0 c1=0 c0=0
.param s2=1 s1=1 s0=0
.param t_pulse=16u pulse_width=60u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
tran 20n 72u
wrdata full_scale.dat v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin)
.endc
.end
