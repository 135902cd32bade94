* logic gates
.subckt integrator_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum length, width set per use
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice the nmos to balance the edges
.ends

.subckt integrator_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, mode lines only
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, mode lines only
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, mode lines only
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series stack, mode lines only
.ends

.subckt integrator_nand2 a b y vdd vss
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pull-up
.ends

.subckt integrator_tgate a y en enb vdd vss wn=1 wp=2
xn a en y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set per use
xp a enb y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ carries the upper half of the swing
.ends

* one trim bit: its units' current goes to n1 when the bit is set, else to nd
* pmos steering keeps the unit drains near 1.2 V, where they stay saturated and
* the switch acts as a cascode on n1
.subckt integrator_trim_bit cell bit bitb n1 nd vdd
xset n1 bitb cell vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sub-uA steering, small
xclr nd bit cell vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sub-uA steering, small
.ends

* trim unit, about 26 nA
.subckt integrator_trim_unit d g vdd
xu d g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long and narrow for a few percent of mismatch at 26 nA
.ends

.subckt integrator vdd vss ibias vref vstart sense out cmp hold cal trim4 trim3 trim2 trim1 trim0
+ cint_q3 cint_q2 cint_q1 cint_q0

* bias mirror
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 10 uA diode, low vdsat for the output swing
xtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8 $ 20 uA tail, twice xref

* input pair, cross quad
* inverting side in the a and d corners, non-inverting in b and c
* xrg is also where the loop-gain bench injects its test signals
xrg vsum inn vss sky130_fd_pr__res_high_po w=0.69 l=1 $ about 0.9 kohm gate stopper, pole far above the loop crossover
xina nd inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 a side gives about 1.3 mV sigma
xinb n1 vref tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 a side gives about 1.3 mV sigma
xinc n1 vref tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 a side gives about 1.3 mV sigma
xind nd inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2 a side gives about 1.3 mV sigma

* first-stage load
xld nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, strong inversion keeps its offset share small, high output resistance
xlo n1 nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xld

* second stage
* the output devices reach out through grounded-gate switches, which open in
* hold and calibration; a mid-supply switch would not conduct at ss and 1.71 V
xdrv drv g2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA near the vgs of xlo, l=2 for gain at the low swing end
xg2 n1 cal_b g2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the xdrv gate off n1 in calibration, so n1 settles fast
xsrc src ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=12 $ 30 uA, vdsat near 0.1 V for the upper swing
xcn out drive_on drv vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, low drop at the lower swing end
xcp out drive_off src vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low drop at the upper swing end

* miller compensation, lifted in calibration
xcc out cz sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF for about 5 MHz crossover with 3 pF of quantizer load
xrz cz cm vss sky130_fd_pr__res_high_po w=0.69 l=24 $ about 12 kohm, zero near the output pole of the quantizer input filters
xlift cm cal_b n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt, because n1 sits near 0.9 V at ss with a low supply and a high bias, where a standard nmos is nearly off

* hold preset: out follows vstart while the second stage holds vsum as a follower
xspre vstart out preset preset_b vdd vss integrator_tgate wn=4 wp=8
xfn drv follow vsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 V node, low drop for the preset current
xfp src follow vsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 V node, low drop for the preset current

* calibration comparator stage, a third of the second stage
xkdrv decide n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of xdrv, same trip level
xksrc ksrc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 $ 10 uA, a third of xsrc
xken decide cal_b ksrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off outside calibration, so nothing flows

* r2, eight segments of 25 kohm
xr2a r2far r2a vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2b r2a r2b vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2c r2b r2c vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2d r2c r2d vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2e r2d r2e vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2f r2e r2f vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2g r2f r2g vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xr2h r2g vsum vss sky130_fd_pr__res_high_po w=0.69 l=51.71 $ 25 kohm a segment
xssense sense park_b r2far vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm, under 0.1% of r2
xspark r2far park vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries no current

* cint, one fixed unit and a binary bank, switched at the vsum side
xsc0 vsum cal_b base vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.7 kohm with one unit, 0.4 ns
xsc1 vsum bank0_on bank0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.7 kohm with one unit, 0.4 ns
xsc2 vsum bank1_on bank1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.7 kohm with two units, 0.8 ns
xsc3 vsum bank2_on bank2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ scaled with the unit count
xsc4 vsum bank3_on bank3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ scaled with the unit count
xcu0 base out sky130_fd_pr__cap_mim_m3_1 w=16.25 l=16.25 $ 0.54 pF, to which base's wiring and the unselected banks add the rest of a 0.65 pF unit
xcu1 bank0 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu2 bank1 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu3 bank1 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu4 bank2 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu5 bank2 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu6 bank2 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu7 bank2 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu8 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu9 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu10 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu11 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu12 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu13 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu14 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit
xcu15 bank3 out sky130_fd_pr__cap_mim_m3_1 w=17.35 l=17.35 $ 0.62 pF, to which its own wiring adds the rest of a 0.65 pF unit

* trim reference, 0.8 uA into 31 unit widths
xdcp dac_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 0.8 uA, its narrow width lowers vt
xdcn dac_n dac_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, long for matching to xdcm
xdcm dac_p dac_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xdcn
xdcd dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=31 $ 31 trim units, 26 nA each, 0.25 mV of input

* trim units, one instance each
xu0 cell0 dac_p vdd integrator_trim_unit
xu1 cell1 dac_p vdd integrator_trim_unit
xu2 cell1 dac_p vdd integrator_trim_unit
xu3 cell2 dac_p vdd integrator_trim_unit
xu4 cell2 dac_p vdd integrator_trim_unit
xu5 cell2 dac_p vdd integrator_trim_unit
xu6 cell2 dac_p vdd integrator_trim_unit
xu7 cell3 dac_p vdd integrator_trim_unit
xu8 cell3 dac_p vdd integrator_trim_unit
xu9 cell3 dac_p vdd integrator_trim_unit
xu10 cell3 dac_p vdd integrator_trim_unit
xu11 cell3 dac_p vdd integrator_trim_unit
xu12 cell3 dac_p vdd integrator_trim_unit
xu13 cell3 dac_p vdd integrator_trim_unit
xu14 cell3 dac_p vdd integrator_trim_unit
xu15 cell4 dac_p vdd integrator_trim_unit
xu16 cell4 dac_p vdd integrator_trim_unit
xu17 cell4 dac_p vdd integrator_trim_unit
xu18 cell4 dac_p vdd integrator_trim_unit
xu19 cell4 dac_p vdd integrator_trim_unit
xu20 cell4 dac_p vdd integrator_trim_unit
xu21 cell4 dac_p vdd integrator_trim_unit
xu22 cell4 dac_p vdd integrator_trim_unit
xu23 cell4 dac_p vdd integrator_trim_unit
xu24 cell4 dac_p vdd integrator_trim_unit
xu25 cell4 dac_p vdd integrator_trim_unit
xu26 cell4 dac_p vdd integrator_trim_unit
xu27 cell4 dac_p vdd integrator_trim_unit
xu28 cell4 dac_p vdd integrator_trim_unit
xu29 cell4 dac_p vdd integrator_trim_unit
xu30 cell4 dac_p vdd integrator_trim_unit

* code 16 steers one unit more to n1 than to nd, so one more unit always goes to nd
xumid nd dac_p vdd integrator_trim_unit

* half step, steered to nd in calibration only and dumped otherwise
xuhalf cellh dac_p vdd integrator_trim_unit
xhset nd cal_b cellh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the trim steering
xhdump vss cal cellh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the trim steering

* trim steering
xb0 cell0 trim0 trim0_b n1 nd vdd integrator_trim_bit
xb1 cell1 trim1 trim1_b n1 nd vdd integrator_trim_bit
xb2 cell2 trim2 trim2_b n1 nd vdd integrator_trim_bit
xb3 cell3 trim3 trim3_b n1 nd vdd integrator_trim_bit
xb4 cell4 trim4 trim4_b n1 nd vdd integrator_trim_bit
xit0 trim0 trim0_b vdd vss integrator_inv
xit1 trim1 trim1_b vdd vss integrator_inv
xit2 trim2 trim2_b vdd vss integrator_inv
xit3 trim3 trim3_b vdd vss integrator_inv
xit4 trim4 trim4_b vdd vss integrator_inv

* mode logic
xical cal cal_b vdd vss integrator_inv
xihold hold hold_b vdd vss integrator_inv
xiearly hold_b hold_early vdd vss integrator_inv

* phases at hold: the unselected cint units let go of vsum first, then the
* preset, then the output switches close; hold rising runs the other way
xdl1 hold_b late1 vdd vss integrator_inv
xdl2 late1 late2 vdd vss integrator_inv
xnrun hold preset_dly run_on vdd vss integrator_nor2
xnpre late2 run_dly preset_hold vdd vss integrator_nor2
xdr1 run_on run_off vdd vss integrator_inv
xdr2 run_off run_dly vdd vss integrator_inv
xdp1 preset_hold preset_hold_b vdd vss integrator_inv
xdp2 preset_hold_b preset_dly vdd vss integrator_inv

* output switches close in run only
xidrv run_off drive_on vdd vss integrator_inv wn=0.84 wp=1.68
xidrv2 drive_on drive_off vdd vss integrator_inv

* preset in hold, follower in hold outside calibration, r2 parked at vref in both
xipre1 preset_hold_b preset vdd vss integrator_inv
xipre2 preset preset_b vdd vss integrator_inv
xnfol preset_hold_b cal follow vdd vss integrator_nor2
xnpark preset_hold_b cal_b park vdd vss integrator_nand2
xipark park park_b vdd vss integrator_inv

* cint switch drive: every unit in hold, none in calibration
xnq0 cint_q0 hold_early sel0_b vdd vss integrator_nor2
xnq1 cint_q1 hold_early sel1_b vdd vss integrator_nor2
xnq2 cint_q2 hold_early sel2_b vdd vss integrator_nor2
xnq3 cint_q3 hold_early sel3_b vdd vss integrator_nor2
xnc0 sel0_b cal bank0_on vdd vss integrator_nor2
xnc1 sel1_b cal bank1_on vdd vss integrator_nor2
xnc2 sel2_b cal bank2_on vdd vss integrator_nor2
xnc3 sel3_b cal bank3_on vdd vss integrator_nor2

* cmp, gated by cal
xcmpn decide cal cmp_b vdd vss integrator_nand2
xcmpi cmp_b cmp vdd vss integrator_inv wn=0.84 wp=1.68

* summing node held at vref in calibration
* on r2 alone it closed a ringing loop through the quad's gate capacitance and the decide stage's kick on ibias
xtie vsum cal vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries no current and adds little to vsum in run

.ends integrator
