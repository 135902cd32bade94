.subckt bias vdd vss bias_on ibias

* enable inverter
xinvp bias_off bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic drive only
xinvn bias_off bias_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic drive only

* beta multiplier
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ w/l of 2 keeps vsg low enough for xn2 at 1.71 V
xp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xp1
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device, same l as the output mirror
xn2a pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 to xn1, one of four
xn2b pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 to xn1, one of four
xn2c pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 to xn1, one of four
xn2d pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ratio 4 to xn1, one of four
xrs nsrc vss vss sky130_fd_pr__res_high_po w=0.69 l=86 $ sets the branch current

* output mirror
xnout ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 $ five units for 10 uA

* power-down clamps
xpoff pbias bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pmos gates at vdd
xnoff nbias bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the nmos gates at vss

* start-up
* kick is set when bias_on rises and cleared once nbias carries current; the
* latch then holds its pull-up off, so nothing flows here after start-up
xsu pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limits the kick current
xsen kick_en bias_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up in power-down
xspu kick done kick_en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so xspd wins once nbias is up
xspd kick nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ twice xn1, outruns xspu
xsdu done pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xp1 raises done
xsdd done kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds done low while kick is high
xskr kick bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset in power-down
xsdr done bias_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset in power-down

* wire loads
cw1 pbias vss 10f
cw2 nbias vss 15f
.ends bias
