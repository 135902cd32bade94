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
* allow_on and allow_off cut the shifter's two pull-downs, and force_on and
* force_off set the latch from the vgate domain while vdd is missing
.subckt rail_mux_channel rail stim sel busy off ngate pgate vdd vss vgate allow_on allow_off force_on force_off
+ wn=40 nfn=4 wp=40 nfp=4
xpermit busy off permit vdd vss rail_mux_nand2
xen sel permit enb vdd vss rail_mux_nand2
xeni enb en vdd vss rail_mux_inv

* level shifter
xla outb en la vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the latch pmos with 1.71 v on its gate
xlb out enb lb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the latch pmos with 1.71 v on its gate
xlas la allow_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the shifter nmos, which keeps most of its drive
xlbs lb allow_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the shifter nmos, which keeps most of its drive
xlc outb out vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow so the nmos wins
xld out outb vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow so the nmos wins

* fallback without vdd
xfoff out force_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgate on its gate, far stronger than the latch pmos
xfon outb force_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgate on its gate, far stronger than the latch pmos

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

* vdd detector in the vgate domain, low high while vdd is below its working range
* late follows low after 10 ns or more, so that rail0 comes on only after the
* other switches have been forced off
.subckt rail_mux_vdd_detector vdd vss vgate low ok late
xsense sensed vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so that low rises at 1.08 to 1.28 v and falls at 1.36 to 1.57 v over the corners
xload1 sensed vss load vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest device, two in series for 2 ua from vgate
xload2 load vss vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest device, two in series for 2 ua from vgate
xhyst sensed ok vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only once tripped, for 0.25 v of hysteresis
xokn ok sensed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the fourteen cut gates
xokp ok sensed vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the fourteen cut gates
xlown low ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives six fallback gates and the delay
xlowp low ok vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives six fallback gates and the delay

* power-up bias
* vgate's ramp carries sensed and low up with it, which sets the fallback before
* the devices above have the gate voltage to do it. with vdd up, xsense holds
* sensed down against the 0.25 ua that a 1 us ramp couples in
xcs vgate sensed sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, five times the node's own
xcl vgate low sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, about twice the node's own

* rail0 delay
xdr low slow vss sky130_fd_pr__res_high_po w=0.35 l=81 $ 83 kohm with 0.2 pf, twice the dead-time rc
xdc slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
xd1n slowb slow vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light fanout
xd1p slowb slow vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light fanout
xd2n late slowb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light fanout
xd2p late slowb vgate vgate sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light fanout

cw_ok ok vss 20f $ estimate, runs past all seven channels
cw_low low vss 20f $ estimate, runs past all seven channels
.ends

.subckt rail_mux vdd vss vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 stim t5 t4 t3 t2 t1 t0 drive

* gated thermometer
xg0 t0 drive gb0 vdd vss rail_mux_nand2
xg1 t1 drive gb1 vdd vss rail_mux_nand2
xg2 t2 drive gb2 vdd vss rail_mux_nand2
xg3 t3 drive gb3 vdd vss rail_mux_nand2
xg4 t4 drive gb4 vdd vss rail_mux_nand2
xg5 t5 drive gb5 vdd vss rail_mux_nand2

* ones count
* a sorting network turns the gated bits into a clean thermometer, so one wrong
* comparator moves the count, and the rail, by one level at most
* the layers alternate between inverted and true bits, and a bit that skips a
* layer goes through an inverter
xs1a05 gb0 gb5 s1h05 vdd vss rail_mux_nand2
xs1o05 gb0 gb5 s1l05 vdd vss rail_mux_nor2
xs1a13 gb1 gb3 s1h13 vdd vss rail_mux_nand2
xs1o13 gb1 gb3 s1l13 vdd vss rail_mux_nor2
xs1a24 gb2 gb4 s1h24 vdd vss rail_mux_nand2
xs1o24 gb2 gb4 s1l24 vdd vss rail_mux_nor2

xs2a12 s1h13 s1h24 s2l12 vdd vss rail_mux_nand2
xs2o12 s1h13 s1h24 s2h12 vdd vss rail_mux_nor2
xs2a34 s1l13 s1l24 s2l34 vdd vss rail_mux_nand2
xs2o34 s1l13 s1l24 s2h34 vdd vss rail_mux_nor2
xs2i0 s1h05 s2p0 vdd vss rail_mux_inv
xs2i5 s1l05 s2p5 vdd vss rail_mux_inv

xs3a03 s2p0 s2h34 s3h03 vdd vss rail_mux_nand2
xs3o03 s2p0 s2h34 s3l03 vdd vss rail_mux_nor2
xs3a25 s2l12 s2p5 s3h25 vdd vss rail_mux_nand2
xs3o25 s2l12 s2p5 s3l25 vdd vss rail_mux_nor2
xs3i1 s2h12 s3p1 vdd vss rail_mux_inv
xs3i4 s2l34 s3p4 vdd vss rail_mux_inv

xs4a01 s3h03 s3p1 s4l01 vdd vss rail_mux_nand2
xs4o01 s3h03 s3p1 sel0 vdd vss rail_mux_nor2
xs4a23 s3h25 s3l03 s4l23 vdd vss rail_mux_nand2
xs4o23 s3h25 s3l03 s4h23 vdd vss rail_mux_nor2
xs4a45 s3p4 s3l25 nc6 vdd vss rail_mux_nand2
xs4o45 s3p4 s3l25 s4h45 vdd vss rail_mux_nor2

xs5a12 s4l01 s4h23 c2 vdd vss rail_mux_nand2
xs5o12 s4l01 s4h23 c3 vdd vss rail_mux_nor2
xs5a34 s4l23 s4h45 c4 vdd vss rail_mux_nand2
xs5o34 s4l23 s4h45 c5 vdd vss rail_mux_nor2

* one-hot, ck high for a count of at least k, nck its inverse
xnc2 c2 nc2 vdd vss rail_mux_inv
xnc3 c3 nc3 vdd vss rail_mux_inv
xnc4 c4 nc4 vdd vss rail_mux_inv
xnc5 c5 nc5 vdd vss rail_mux_inv
xsel6 nc6 sel6 vdd vss rail_mux_inv
xsel1 sel0 c2 sel1 vdd vss rail_mux_nor2
xsel2 nc2 c3 sel2 vdd vss rail_mux_nor2
xsel3 nc3 c4 sel3 vdd vss rail_mux_nor2
xsel4 nc4 c5 sel4 vdd vss rail_mux_nor2
xsel5 nc5 sel6 sel5 vdd vss rail_mux_nor2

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

* supply fallback
* without vdd, rail0 is held on and every other switch off
xvdd vdd vss vgate vdd_low vdd_ok vdd_low_late rail_mux_vdd_detector

* channels
xch0 rail0 stim sel0 busy off0 ngate0 pgate0 vdd vss vgate vgate vdd_ok vdd_low_late vss rail_mux_channel wn=40 nfn=4 wp=2 nfp=1
xch1 rail1 stim sel1 busy off1 ngate1 pgate1 vdd vss vgate vdd_ok vgate vss vdd_low rail_mux_channel wn=40 nfn=4 wp=10 nfp=1
xch2 rail2 stim sel2 busy off2 ngate2 pgate2 vdd vss vgate vdd_ok vgate vss vdd_low rail_mux_channel wn=48 nfn=4 wp=16 nfp=2
xch3 rail3 stim sel3 busy off3 ngate3 pgate3 vdd vss vgate vdd_ok vgate vss vdd_low rail_mux_channel wn=50 nfn=5 wp=80 nfp=8
xch4 rail4 stim sel4 busy off4 ngate4 pgate4 vdd vss vgate vdd_ok vgate vss vdd_low rail_mux_channel wn=30 nfn=3 wp=170 nfp=17
xch5 rail5 stim sel5 busy off5 ngate5 pgate5 vdd vss vgate vdd_ok vgate vss vdd_low rail_mux_channel wn=2 nfn=1 wp=160 nfp=16
xch6 rail6 stim sel6 busy off6 ngate6 pgate6 vdd vss vgate vdd_ok vgate vss vdd_low rail_mux_channel wn=2 nfn=1 wp=130 nfp=13

cw_stim stim vss 50f $ estimate, seven switches to the pad
cw_alloff alloff vss 10f $ estimate, short local net
cw_busy busy vss 20f $ estimate, runs past all seven channels
.ends
