.subckt sense_clamp sense vss vdd trip

* reference
xrtop vdd ref vss sky130_fd_pr__res_high_po w=0.35 l=140 $ with rbottom, ref at 0.65 vdd less the replica's load, 4.5 uA
xrbottom ref vss vss sky130_fd_pr__res_high_po w=0.35 l=260 $ as rtop
xcref vss ref vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 pF in accumulation, filters vdd

* trigger bias, a replica's threshold below ref
xreplica bias bias ref ref sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a sixth of the trigger, so the trigger carries 3 uA with sense at ref
xrsink bias vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm, 0.5 uA, a tenth of the divider's current
xcbias vss bias vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 14 pF in accumulation, holds bias within 50 mV of the trigger's gate charge

* trigger
* it is powered from sense, so it turns the shunt on with no detector delay. cgate and the trigger's
* drain junction also couple every code-1 step onto the gate, a bump that xrgate clears
xtrigger gate bias sense sense sky130_fd_pr__pfet_01v8 w=15 l=0.25 m=32 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ drives the shunt gate from sense itself, within 0.3 ns of a rail edge; l=0.25 turns on more steeply than l=0.15
xrgate gate vss vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, clears a bump coupled onto the gate within tens of ns
xcgate sense gate sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, carries the first part of a fast edge to the gate ahead of the trigger

* shunt
xshunt sense gate vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 m=32 ad=3.63 as=3.63 pd=25.58 ps=25.58 $ 400 um sinks 50 mA from the top rail through a shorted lead with its gate near 1 V

* trip output
* a skewed inverter on sense itself, since the shunt already sinks some 10 mA at tt with its gate below the
* 0.9 V that a thick-oxide inverter on the gate needs
xdn tripb sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, trip 0.9 to 1.25 V over the corners
xdp tripb sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, keeps the trip above the table's 0.8 V
xoutn trip tripb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a buf_1 input and 20 fF of wire
xoutp trip tripb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

.ends sense_clamp
