full-scale code pulse of the whole channel
.include channel.spice
.param b5=1 b4=1 b3=1 b2=1 b1=1 b0=1
.param c3=0 c2=0 c1=0 c0=0
.param s2=1 s1=1 s0=0
* drive rises at 20.25 us, and the pulse ends just after the measured cycles
.param t_pulse=16u pulse_width=54.35u
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
* trimmed at test: vref x G(63, tt) / G(63, corner), with G(63, corner) from the twin conductance
* once the run has started; G(63, tt) = 9.844 mS is the sense bench's figure at tt in the sign-off run
* of commit 832626b
stop when time > 10n
tran 20n 71.75u 0 100n
let g63_ms = -i(vtwin)[length(time) - 1] / 0.2 * 1e3
let vref_trim_mv = 200 * 9.844 / g63_ms
print g63_ms vref_trim_mv
let trimmed = vref_trim_mv * 1e-3
alter vvref dc = $&trimmed
delete all
resume
wrdata full_scale.dat v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
.endc
.end
