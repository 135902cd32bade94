rail multiplexer with vgate and the rails up before vdd, then vdd lost mid-pulse at code 63
.include mux_fixture.sp

* vgate and the rails at 0.1 us, vdd 3 us later, drive at 5 us and vdd ramped down from 6 to 7 us
.param t_gate_up=0.1u t_gate_down=1 t_rails_down=1 t_vdd_up=3.1u t_drive=5u t_vdd_down=6u

* logic levels follow vdd, with 2 ns edges through 100 ohm
vdrive_level drive_level 0 pwl(0 0 {t_drive} 0 {t_drive+2n} 1)
bdrive drive_src 0 v = v(vdd) * v(drive_level)
rdrive drive_src drive 100
bhigh high 0 v = v(vdd)
rt5 high t5 100
rt4 high t4 100
rt3 high t3 100
rt2 high t2 100
rt1 high t1 100
rt0 high t0 100
rcode5 high code_q5 100
rcode4 high code_q4 100
rcode3 high code_q3 100
rcode2 high code_q2 100
rcode1 high code_q1 100
rcode0 high code_q0 100

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vgate) v(drive) v(stim) v(sense) v(rail6) i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
tran 2n 8u 0 10n
wrdata mux_vgate_first.dat v(vdd) v(vgate) v(drive) v(stim) v(sense) v(rail6) i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
.endc
.end
