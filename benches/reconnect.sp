electrode opened and reconnected during a code-1 pulse
.include channel.spice
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=1
.param c3=1 c2=1 c1=1 c0=0
.param s2=0 s1=0 s0=1
* drive rises at 18.75 us, and the first pulse falls at 42.5 us; the second pulse's drive rises at 47.25 us, and it
* stays high to the end of the record
.param t_pulse=14.5u pulse_width=28u t_pulse2=43u pulse_width2=1m

* lead break
* rseries of the fixture is held open, and rlead takes its place behind the break
.param rs=1e15
* top is first set at 32.25 us, so the guard is still counting at the first reconnection, on rail 6, where the
* sense clamp's trip ends the first pulse with fault, 6 us before that pulse falls. The second opening comes within
* the second pulse, top is first set at 56.75 us, and 32 cycles of it would end the pulse at 72.75 us, 3.6 us
* before the lead is reconnected.
.param t_open=23.35u t_close=36.35u t_open2=48.35u t_close2=76.35u
vconnect connect 0 pwl(0 {vdd} {t_open} {vdd} {t_open+2n} 0 {t_close} 0 {t_close+2n} {vdd}
+ {t_open2} {vdd} {t_open2+2n} 0 {t_close2} 0 {t_close2+2n} {vdd})
slead stim lead connect 0 lead_break
rlead lead electrode 1.8k
.model lead_break sw vt={vdd/2} ron=1 roff=1g

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(connect) v(compliance) v(xdut.out) v(fault) v(xdut.trip)
set xtrtol=7
tran 20n 77u 0 100n
wrdata reconnect.dat v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(connect) v(compliance) v(xdut.out) v(fault) v(xdut.trip)
.endc
.end
