pulse requested at code 0
.include channel.spice
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param c3=0 c2=0 c1=0 c0=1
.param s2=0 s1=1 s0=1
.param t_pulse=16u pulse_width=10u
.control
set wr_singlescale
set wr_vecnames
save v(pulse) v(xdut.drive) v(vdd) v(sense) v(stim)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
tran 20n 28u
wrdata code0.dat v(pulse) v(xdut.drive) v(vdd) v(sense) v(stim)
.endc
.end
