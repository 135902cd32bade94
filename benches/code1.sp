lowest code pulse of the whole channel
.include channel.spice
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=1
.param c3=1 c2=1 c1=1 c0=0
.param s2=0 s1=0 s0=1
.param t_pulse=16u pulse_width=260u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
tran 20n 272u
wrdata code1.dat v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin)
.endc
.end
