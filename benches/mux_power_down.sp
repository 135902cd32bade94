rail multiplexer powered down mid-pulse on rail 3, the rails before vgate, then vgate alone under live rails
.include mux_fixture.sp

* vdd at 0.1 us, vgate and the rails at 1.1 us, drive at 3 us
* the stated order takes the rails down from 4 to 5 us and vgate from 6 to 7 us
.param t_vdd_up=0.1u t_vdd_down=1 t_gate_up=1.1u t_drive=3u t_rails_down=4u t_gate_down=6u

* logic levels follow vdd, with 2 ns edges through 100 ohm
* code 32 on level 3, the 1 mA case of the loop bench
vdrive_level drive_level 0 pwl(0 0 {t_drive} 0 {t_drive+2n} 1)
bdrive drive_src 0 v = v(vdd) * v(drive_level)
rdrive drive_src drive 100
bhigh high 0 v = v(vdd)
vlow low 0 0
rt5 low t5 100
rt4 low t4 100
rt3 low t3 100
rt2 high t2 100
rt1 high t1 100
rt0 high t0 100
rcode5 high code_q5 100
rcode4 low code_q4 100
rcode3 low code_q3 100
rcode2 low code_q2 100
rcode1 low code_q1 100
rcode0 low code_q0 100

* the trapezoidal rule rang point to point in the pin currents after drive rose,
* about 100 uA on vgate at tt, so this deck integrates with gear
.options method=gear

* i(vivgate) is positive into the multiplexer, so current into the vgate pin is its negative
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vgate) v(drive) v(stim) v(sense) v(rail6) i(vivgate) i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
tran 2n 8u 0 10n
wrdata mux_power_down.dat v(vdd) v(vgate) v(drive) v(stim) v(sense) v(rail6) i(vivgate)
+ i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)

* the forbidden order, vgate down from 4 to 5 us with the rails up
alterparam t_rails_down=1
alterparam t_gate_down=4u
reset
tran 2n 8u 0 10n
wrdata mux_vgate_loss.dat v(vdd) v(vgate) v(drive) v(stim) v(sense) v(rail6) i(vivgate)
+ i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
.endc
.end
