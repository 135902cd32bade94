* 1.8 v logic
.subckt rail_mux_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light fanout
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos to balance the edges
.ends

.subckt rail_mux_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
.ends

.subckt rail_mux_nand3 a b c y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the series stack
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the series stack
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ tripled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
.ends

.subckt rail_mux_nand4 a b c d y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quadrupled for the series stack
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quadrupled for the series stack
xnc m2 c m3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quadrupled for the series stack
xnd m3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ quadrupled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the inverter pull-up
.ends

.subckt rail_mux_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light fanout
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light fanout
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series stack
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the series stack
.ends

* one rail: enable gate, level shifter, gate drivers, switch and off detector
* ngate follows the slow side of the shifter, so it is the first to turn on
* and the last to turn off, and the detector watches it alone
.subckt rail_mux_channel rail stim sel busy off ngate pgate vdd vss vgate wn=40 nfn=4 wp=40 nfp=4
xpermit busy off permit vdd vss rail_mux_nand2
xen sel permit enb vdd vss rail_mux_nand2
xeni enb en vdd vss rail_mux_inv

* level shifter
xla outb en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the latch pmos with 1.71 v on its gate
xlb out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the latch pmos with 1.71 v on its gate
xlc outb out vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow so the nmos wins
xld out outb vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow so the nmos wins

* pmos gate driver
xpa1 pa1 out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the shifter
xpa2 pa1 out vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the shifter
xpb1 pa2 pa1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about four
xpb2 pa2 pa1 vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about four
xpc1 pgate pa2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns into the switch gate
xpc2 pgate pa2 vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 ns into the switch gate

* nmos gate driver
xna1 na1 outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the shifter
xna2 na1 outb vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the shifter
xnb1 na2 na1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about four
xnb2 na2 na1 vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about four
xnc1 ngate na2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns into the switch gate
xnc2 ngate na2 vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 ns into the switch gate

* switch
xsn rail ngate stim vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={nfn} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29*nfn)} ps={2*(wn+0.29*nfn)} $ set per rail for 50 ohm at ss_cold
xsp rail pgate stim vgate sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={nfp} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29*nfp)} ps={2*(wp+0.29*nfp)} $ set per rail for 50 ohm at ss_cold

* off detector, thick oxide because its gate swings to vgate
xdn off ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, trips near 0.8 v on ngate
xdp off ngate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, only 1.71 v of drive at ss_cold

cw_ngate ngate vss 10f $ estimate, driver to switch
cw_pgate pgate vss 10f $ estimate, driver to switch
.ends

.subckt rail_mux vdd vss vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 stim t5 t4 t3 t2 t1 t0 drive

* gated thermometer
xg0 t0 drive gb0 vdd vss rail_mux_nand2
xg1 t1 drive gb1 vdd vss rail_mux_nand2
xg2 t2 drive gb2 vdd vss rail_mux_nand2
xg3 t3 drive gb3 vdd vss rail_mux_nand2
xg4 t4 drive gb4 vdd vss rail_mux_nand2
xg5 t5 drive gb5 vdd vss rail_mux_nand2

* any one at or above each position
xa4 gb4 gb5 a4 vdd vss rail_mux_nand2
xab4 a4 ab4 vdd vss rail_mux_inv
xa3 gb3 ab4 a3 vdd vss rail_mux_nand2
xab3 a3 ab3 vdd vss rail_mux_inv
xa2 gb2 ab3 a2 vdd vss rail_mux_nand2
xab2 a2 ab2 vdd vss rail_mux_inv
xa1 gb1 ab2 a1 vdd vss rail_mux_nand2
xab1 a1 ab1 vdd vss rail_mux_inv
xa0 gb0 ab1 a0 vdd vss rail_mux_nand2
xab0 a0 sel0 vdd vss rail_mux_inv
xa5 gb5 a5 vdd vss rail_mux_inv

* one-hot, highest one wins, so a bubble cannot select two rails
xs1 gb0 a1 sel1 vdd vss rail_mux_nor2
xs2 gb1 a2 sel2 vdd vss rail_mux_nor2
xs3 gb2 a3 sel3 vdd vss rail_mux_nor2
xs4 gb3 a4 sel4 vdd vss rail_mux_nor2
xs5 gb4 a5 sel5 vdd vss rail_mux_nor2
xs6 gb5 sel6 vdd vss rail_mux_inv

* break before make
* a channel may turn on only after every gate has been seen off for the rc delay
xall1 off0 off1 off2 off3 alla vdd vss rail_mux_nand4
xall2 off4 off5 off6 allb vdd vss rail_mux_nand3
xall3 alla allb alloff vdd vss rail_mux_nor2
xdl1 alloff dla vdd vss rail_mux_inv
xdlr dla dlb vss sky130_fd_pr__res_high_po w=0.35 l=40.5 $ 41.5 kohm with 0.2 pf sets the dead time
xdlc dlb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf with 41.5 kohm sets the dead time
xdl2 dlb dlc vdd vss rail_mux_inv
xdl3 alloff dlc busy vdd vss rail_mux_nand2

* channels
xch0 rail0 stim sel0 busy off0 ngate0 pgate0 vdd vss vgate rail_mux_channel wn=40 nfn=4 wp=2 nfp=1
xch1 rail1 stim sel1 busy off1 ngate1 pgate1 vdd vss vgate rail_mux_channel wn=40 nfn=4 wp=10 nfp=1
xch2 rail2 stim sel2 busy off2 ngate2 pgate2 vdd vss vgate rail_mux_channel wn=48 nfn=4 wp=16 nfp=2
xch3 rail3 stim sel3 busy off3 ngate3 pgate3 vdd vss vgate rail_mux_channel wn=50 nfn=5 wp=80 nfp=8
xch4 rail4 stim sel4 busy off4 ngate4 pgate4 vdd vss vgate rail_mux_channel wn=30 nfn=3 wp=170 nfp=17
xch5 rail5 stim sel5 busy off5 ngate5 pgate5 vdd vss vgate rail_mux_channel wn=2 nfn=1 wp=160 nfp=16
xch6 rail6 stim sel6 busy off6 ngate6 pgate6 vdd vss vgate rail_mux_channel wn=2 nfn=1 wp=130 nfp=13

cw_stim stim vss 50f $ estimate, seven switches to the pad
cw_alloff alloff vss 10f $ estimate, short local net
cw_busy busy vss 20f $ estimate, runs past all seven channels
.ends
