full-scale code pulse of the whole channel, then the low end of the electrode range and a shorted lead
.include channel.spice
.param b5=1 b4=1 b3=1 b2=1 b1=1 b0=1
.param c3=0 c2=0 c1=0 c0=0
.param s2=1 s1=1 s0=0

* four pulses at code 63, each drive rising 4.25 us after its pulse
* 1.8 kohm, cint 0, start 6: drive at 20.25 us, 100 cycles measured
* 300 ohm, cint 3, start 2 from the electrode table: drive at 76.25 us, 100 cycles measured
* 300 ohm, cint 0, start 2, an unstable loop: drive at 132.25 us, 20 cycles unless it is flagged
* 10 ohm, cint 0, start 6, a shorted lead: drive at 148.25 us, 10 cycles unless it is ended
.param t_pulse=16u pulse_width=54.35u
.param t_pulse2=72u pulse_width2=54.35u
.param t_pulse3=128u pulse_width3=14.35u
.param t_pulse4=144u pulse_width4=9.35u

* electrode paths in place of the fixture's series resistance, one closed at a time
.param rs=1e15
.model bench_switch sw vt=0.5 ron=0.1 roff=1g
vnominal nominal 0 pwl(0 1 71.6u 1 71.602u 0)
snominal stim nominal_lead nominal 0 bench_switch
rnominal nominal_lead electrode 1.8k
vlow low 0 pwl(0 0 71.6u 0 71.602u 1 143.6u 1 143.602u 0)
slow stim low_lead low 0 bench_switch
rlow low_lead electrode 300
vshort short 0 pwl(0 0 143.6u 0 143.602u 1)
sshort stim short_lead short 0 bench_switch
rshort short_lead electrode 10

* the double layer is discharged between pulses
vbalance balance 0 pwl(0 0 70.5u 0 70.502u 1 71.5u 1 71.502u 0 126.5u 0 126.502u 1 127.5u 1 127.502u 0
+ 142.5u 0 142.502u 1 143.5u 1 143.502u 0)
sbalance layer sense balance 0 bench_switch

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(pulse) v(fault) v(compliance) v(xdut.trip)
* keep the analog trtol, which ngspice drops to 1 whenever an XSPICE device is present
set xtrtol=7
* trimmed at test: vref x G(63, tt) / G(63, corner), with G(63, corner) from the twin conductance
* once the run has started; G(63, tt) = 9.844 mS is the sense bench's figure at tt in the sign-off run
* of commit 832626b
stop when time > 10n
tran 20n 154.5u 0 100n
let g63_ms = -i(vtwin)[length(time) - 1] / 0.2 * 1e3
let vref_trim_mv = 200 * 9.844 / g63_ms
print g63_ms vref_trim_mv
let trimmed = vref_trim_mv * 1e-3
alter vvref dc = $&trimmed
let high = @vcode5[dc]

* cint 3 and start 2 for the low-resistance pulse, set while the channel idles
delete all
stop when time > 71u
resume
alter vcint1 dc = $&high
alter vcint0 dc = $&high
alter vstart2 dc = 0
alter vstart1 dc = $&high

* cint 0 for the unstable loop
delete all
stop when time > 127u
resume
alter vcint1 dc = 0
alter vcint0 dc = 0

* start 6 for the shorted lead
delete all
stop when time > 143u
resume
alter vstart2 dc = $&high

delete all
resume
wrdata full_scale.dat v(clk) v(xdut.drive) v(vref) v(vdd) v(sense) i(vielectrode) i(vtwin) v(stim) v(rail6)
+ v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(pulse) v(fault) v(compliance) v(xdut.trip)
.endc
.end
