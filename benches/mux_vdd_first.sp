rail multiplexer with vdd up before vgate and the rails, then one pulse on rail 6
.include mux_fixture.sp

* vdd at 0.1 us, vgate and the rails at 1.1 us, drive from 3 to 3.5 us
.param t_vdd_up=0.1u t_vdd_down=1 t_gate_up=1.1u t_gate_down=1 t_rails_down=1 t_drive=3u t_drive_end=3.5u

* logic levels follow vdd, with 2 ns edges through 100 ohm
vdrive_level drive_level 0 pwl(0 0 {t_drive} 0 {t_drive+2n} 1 {t_drive_end} 1 {t_drive_end+2n} 0)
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
tran 2n 4u 0 10n
wrdata mux_vdd_first.dat v(vdd) v(vgate) v(drive) v(stim) v(sense) v(rail6) i(virail0) i(virail1) i(virail2) i(virail3) i(virail4) i(virail5) i(virail6)
.endc
.end
