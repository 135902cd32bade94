.subckt sense_conductance sense vss code_q5 code_q4 code_q3 code_q2 code_q1 code_q0

* bits 0 to 3, 6.4 kohm a unit branch, 2^k branches a bit
xr0 sense n0 vss sky130_fd_pr__res_high_po w=1.41 l=26.03 mult=1 m=1 $ 6.30 kohm, plus the switch's 98 ohm
xs0 n0 code_q0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ 98 ohm at tt, 118 at ff_hot, under 2% of the branch
xr1 sense n1 vss sky130_fd_pr__res_high_po w=1.41 l=26.03 mult=2 m=2 $ as bit 0
xs1 n1 code_q1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2 $ as bit 0
xr2 sense n2 vss sky130_fd_pr__res_high_po w=1.41 l=26.03 mult=4 m=4 $ as bit 0
xs2 n2 code_q2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4 $ as bit 0
xr3 sense n3 vss sky130_fd_pr__res_high_po w=1.41 l=26.03 mult=8 m=8 $ as bit 0
xs3 n3 code_q3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8 $ as bit 0

* bits 4 and 5, switch inside the branch
xr4 sense n4 vss sky130_fd_pr__res_high_po w=1.41 l=22.74 mult=16 m=16 $ 5.55 kohm, the switch makes up the rest
xs4 n4 code_q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16 $ 846 ohm in triode, 26 mV across at full scale
xr5 sense n5 vss sky130_fd_pr__res_high_po w=1.41 l=22.74 mult=32 m=32 $ as bit 4
xs5 n5 code_q5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32 $ as bit 4

cwire sense vss 40f $ sense net across the 63 branches, wire estimate

.ends sense_conductance
