block figures for the loop model
* read by pitch_ribbon.loop_bench, which runs it at the corner of the loop or snr bench

.include inputs.spice
.param cint_code=1 start_level=3

* full-scale sense conductance
xfull full 0 vdd vdd vdd vdd vdd vdd sense_conductance
vfull full 0 0.2

* vstart taps, hence the thresholds, then the start level of the bench that reads this deck
* the quantizer samples out on the running clock, as in operation, so its kickback is in the offset
xquant vdd vss clk out start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0 quantizer
vstart_q2 start_q2_src 0 pwl(0 0 10u 0 10.01u {vdd} 16u {vdd} 16.01u {vdd*floor(start_level/4)})
rstart_q2 start_q2_src start_q2 100
vstart_q1 start_q1_src 0 pwl(0 0 6u 0 6.01u {vdd} 10u {vdd} 10.01u 0 14u 0 14.01u {vdd} 16u {vdd} 16.01u {vdd*(floor(start_level/2)-2*floor(start_level/4))})
rstart_q1 start_q1_src start_q1 100
vstart_q0 start_q0_src 0 pwl(0 {vdd} 6u {vdd} 6.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd} 14u {vdd} 14.01u 0
+ 16u 0 16.01u {vdd*(start_level-2*floor(start_level/2))})
rstart_q0 start_q0_src start_q0 100

* switch resistance of each rail at 1 mA
xmux vdd vss vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 stim m5 m4 m3 m2 m1 m0 mux_drive rail_mux
vvgate vgate_src 0 pwl(0 0 1u 0 2u {vgate})
rvgate vgate_src vgate 1
cvgate vgate 0 100n
vrail0 rail0_src 0 0
rrail0 rail0_src rail0 1
crail0 rail0 0 100n
vrail1 rail1_src 0 pwl(0 0 1u 0 2u {vtop/6})
rrail1 rail1_src rail1 1
crail1 rail1 0 100n
vrail2 rail2_src 0 pwl(0 0 1u 0 2u {2*vtop/6})
rrail2 rail2_src rail2 1
crail2 rail2 0 100n
vrail3 rail3_src 0 pwl(0 0 1u 0 2u {3*vtop/6})
rrail3 rail3_src rail3 1
crail3 rail3 0 100n
vrail4 rail4_src 0 pwl(0 0 1u 0 2u {4*vtop/6})
rrail4 rail4_src rail4 1
crail4 rail4 0 100n
vrail5 rail5_src 0 pwl(0 0 1u 0 2u {5*vtop/6})
rrail5 rail5_src rail5 1
crail5 rail5 0 100n
vrail6 rail6_src 0 pwl(0 0 1u 0 2u {vtop})
rrail6 rail6_src rail6 1
crail6 rail6 0 100n
vmux_drive mux_drive_src 0 pwl(0 0 3u 0 3.002u {vdd})
rmux_drive mux_drive_src mux_drive 100
vm0 m0_src 0 pwl(0 0 5u 0 5.002u {vdd})
rm0 m0_src m0 100
vm1 m1_src 0 pwl(0 0 7u 0 7.002u {vdd})
rm1 m1_src m1 100
vm2 m2_src 0 pwl(0 0 9u 0 9.002u {vdd})
rm2 m2_src m2 100
vm3 m3_src 0 pwl(0 0 11u 0 11.002u {vdd})
rm3 m3_src m3 100
vm4 m4_src 0 pwl(0 0 13u 0 13.002u {vdd})
rm4 m4_src m4 100
vm5 m5_src 0 pwl(0 0 15u 0 15.002u {vdd})
rm5 m5_src m5 100
* 1 mA into stim on rail0, out of stim on the others
istim stim 0 pwl(0 0 3u 0 3.1u -1m 4.9u -1m 5u 1m)

* integration rate and offset at mid-scale trim
xbias vdd vss enable ibias bias
xint vdd vss ibias vref vstart sense out cmp int_hold 0 int_trim 0 0 0 0 0 0 0 int_cint integrator
vint_trim int_trim_src 0 {vdd}
rint_trim int_trim_src int_trim 100
vint_cint int_cint_src 0 {cint_code*vdd}
rint_cint int_cint_src int_cint 100
vint_hold int_hold_src 0 pwl(0 {vdd} 17u {vdd} 17.002u 0)
rint_hold int_hold_src int_hold 100
vsense sense_src 0 pwl(0 0.2 17u 0.2 17.01u 0.202 20u 0.202 20.01u 0.198)
rsense sense_src sense 200
cw_out out vss 25f

.options klu

.control
set wr_singlescale
set wr_vecnames
tran 10n 23u 0 50n
wrdata model_blocks.dat i(vfull) v(vstart) v(stim) v(rail0) v(rail1) v(rail2) v(rail3) v(rail4) v(rail5) v(rail6) v(out) v(sense) v(vref)
.endc
.end
