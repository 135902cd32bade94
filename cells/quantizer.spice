* logic gates
.subckt quantizer_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum length for speed, width set per use
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the nmos to balance the edges
.ends

.subckt quantizer_nand2 a b y vdd vss wpa=0.84 wpb=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)} $ set per use, skews the sr latch start
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*(wpb+0.29)} ps={2*(wpb+0.29)} $ set per use, skews the sr latch start
.ends

.subckt quantizer_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select line
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select line
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select line, no speed needed
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select line, no speed needed
.ends

.subckt quantizer_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select line
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select line
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static select line
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select line, no speed needed
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select line, no speed needed
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select line, no speed needed
.ends

* strongarm, nmos input, for thresholds 2 to 6
* sb falls when inp is above inn, rb falls otherwise
.subckt quantizer_sa_n inp inn clk sb rb vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, so the pair integrates long enough to regenerate cleanly at 1.4 V common mode
xin1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for a few mV of offset
xin2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for a few mV of offset
xn1 sb rb x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small regenerative pair, low node charge
xn2 rb sb x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small regenerative pair, low node charge
xp1 sb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small regenerative pair, low node charge
xp2 rb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small regenerative pair, low node charge
xr1 sb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within the low half period
xr2 rb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within the low half period
xr3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within the low half period
xr4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within the low half period
.ends

* strongarm, pmos input, for the lowest threshold, where an nmos pair is too slow at ss_cold
* outputs rest low, and hi rises when inp is above inn
.subckt quantizer_sa_p inp inn clkn hi lo vdd vss
xtail tail clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the pair integrates long enough to regenerate cleanly at 0.6 V common mode
xin1 x1 inp tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for a few mV of offset, twice the nmos pair for mobility
xin2 x2 inn tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for a few mV of offset, twice the nmos pair for mobility
xp1 lo hi x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small regenerative pair, low node charge
xp2 hi lo x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small regenerative pair, low node charge
xn1 lo hi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small regenerative pair, low node charge
xn2 hi lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small regenerative pair, low node charge
xr1 lo clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharge within the low half period
xr2 hi clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharge within the low half period
xr3 x1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharge within the low half period
xr4 x2 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharge within the low half period
.ends

* sr latch and output buffer
* the q side has weak pull-ups, so the latch powers up with t low
.subckt quantizer_latch sb rb t vdd vss
xq sb qb q vdd vss quantizer_nand2 wpa=0.42 wpb=0.42
xqb rb q qb vdd vss quantizer_nand2 wpa=1.26 wpb=1.26
xbuf qb t vdd vss quantizer_inv wn=0.84 wp=1.68
.ends

* the buffers give both strongarm outputs the same load
.subckt quantizer_comp_n in ref clk t vdd vss
xsa in ref clk sb rb vdd vss quantizer_sa_n
xis sb s vdd vss quantizer_inv
xir rb r vdd vss quantizer_inv
xis2 s sb2 vdd vss quantizer_inv
xir2 r rb2 vdd vss quantizer_inv
xlatch sb2 rb2 t vdd vss quantizer_latch
.ends

* the inverters restore the active-low set and reset of the nand latch
.subckt quantizer_comp_p in ref clkn t vdd vss
xsa in ref clkn hi lo vdd vss quantizer_sa_p
xih hi sb vdd vss quantizer_inv
xil lo rb vdd vss quantizer_inv
xlatch sb rb t vdd vss quantizer_latch
.ends

* tap switch
.subckt quantizer_tgate a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, small beside the ladder source resistance
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm at the upper taps, where the nmos fades
.ends

* ladder, threshold tap decoupling and start tap mux
.subckt quantizer_ladder vdd vss start_q2 start_q1 start_q0 vstart tap8 tap10 tap12 tap14 tap16 tap18

* ladder, 24 segments of 7.5 kohm
xr1 vss tap1 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr11 tap10 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr12 tap11 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr13 tap12 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr14 tap13 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr15 tap14 tap15 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string
xr24 tap23 vdd vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ 7.5 kohm a segment, 10 uA for the string

* threshold tap decoupling
xc8 tap8 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, kickback settles in tens of ns
xc10 tap10 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, kickback settles in tens of ns
xc12 tap12 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, kickback settles in tens of ns
xc14 tap14 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, kickback settles in tens of ns
xc16 tap16 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, kickback settles in tens of ns
xc18 tap18 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pf, kickback settles in tens of ns

* start tap decoder, 0 acts as 1 and 7 as 6
xis2 start_q2 s2b vdd vss quantizer_inv
xis1 start_q1 s1b vdd vss quantizer_inv
xis0 start_q0 s0b vdd vss quantizer_inv
xd1 start_q2 start_q1 sel1 vdd vss quantizer_nor2
xd2 start_q2 s1b start_q0 sel2 vdd vss quantizer_nor3
xd3 start_q2 s1b s0b sel3 vdd vss quantizer_nor3
xd4 s2b start_q1 start_q0 sel4 vdd vss quantizer_nor3
xd5 s2b start_q1 s0b sel5 vdd vss quantizer_nor3
xd6 s2b s1b sel6 vdd vss quantizer_nor2
xid1 sel1 sel1b vdd vss quantizer_inv
xid2 sel2 sel2b vdd vss quantizer_inv
xid3 sel3 sel3b vdd vss quantizer_inv
xid4 sel4 sel4b vdd vss quantizer_inv
xid5 sel5 sel5b vdd vss quantizer_inv
xid6 sel6 sel6b vdd vss quantizer_inv

* start tap mux
xtg1 tap7 vstart sel1 sel1b vdd vss quantizer_tgate
xtg2 tap9 vstart sel2 sel2b vdd vss quantizer_tgate
xtg3 tap11 vstart sel3 sel3b vdd vss quantizer_tgate
xtg4 tap13 vstart sel4 sel4b vdd vss quantizer_tgate
xtg5 tap15 vstart sel5 sel5b vdd vss quantizer_tgate
xtg6 tap17 vstart sel6 sel6b vdd vss quantizer_tgate

* wire load
cw_vstart vstart vss 20f $ estimate, six tap switches
.ends

* every comparator gets its own copy of in, with the same capacitance as its
* tap, so the kickback lands on both inputs alike and does not add up on in
.subckt quantizer_inputs in in1 in2 in3 in4 in5 in6 vss

xri1 in in1 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 5 ns with the tap-sized capacitor
xri2 in in2 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 5 ns with the tap-sized capacitor
xri3 in in3 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 5 ns with the tap-sized capacitor
xri4 in in4 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 5 ns with the tap-sized capacitor
xri5 in in5 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 5 ns with the tap-sized capacitor
xri6 in in6 vss sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm, 5 ns with the tap-sized capacitor
xci1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ equal to the tap capacitor
xci2 in2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ equal to the tap capacitor
xci3 in3 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ equal to the tap capacitor
xci4 in4 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ equal to the tap capacitor
xci5 in5 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ equal to the tap capacitor
xci6 in6 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ equal to the tap capacitor

* wire load
cw_in in vss 30f $ estimate, six isolation resistors along the comparator row
.ends

.subckt quantizer vdd vss clk in start_q2 start_q1 start_q0 vstart t5 t4 t3 t2 t1 t0

* ladder and start level
xladder vdd vss start_q2 start_q1 start_q0 vstart tap8 tap10 tap12 tap14 tap16 tap18 quantizer_ladder

* clock buffer
xck1 clk clkb vdd vss quantizer_inv wn=1 wp=2
xck2 clkb clkp vdd vss quantizer_inv wn=2 wp=4
xck3 clkb ck3 vdd vss quantizer_inv wn=1 wp=2
xck4 ck3 clkn vdd vss quantizer_inv wn=2 wp=4

* input isolation
xinputs in in1 in2 in3 in4 in5 in6 vss quantizer_inputs

* comparators
xcmp1 in1 tap8 clkn t0 vdd vss quantizer_comp_p
xcmp2 in2 tap10 clkp t1 vdd vss quantizer_comp_n
xcmp3 in3 tap12 clkp t2 vdd vss quantizer_comp_n
xcmp4 in4 tap14 clkp t3 vdd vss quantizer_comp_n
xcmp5 in5 tap16 clkp t4 vdd vss quantizer_comp_n
xcmp6 in6 tap18 clkp t5 vdd vss quantizer_comp_n

* wire loads
cw_clkp clkp vss 20f $ estimate, five comparators
cw_clkn clkn vss 10f $ estimate, one comparator
cw_t0 t0 vss 10f $ estimate, route to the multiplexer
cw_t1 t1 vss 10f $ estimate, route to the multiplexer
cw_t2 t2 vss 10f $ estimate, route to the multiplexer
cw_t3 t3 vss 10f $ estimate, route to the multiplexer
cw_t4 t4 vss 10f $ estimate, route to the multiplexer
cw_t5 t5 vss 10f $ estimate, route to the multiplexer
.ends
