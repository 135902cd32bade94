.subckt sense_conductance sense vss code_q5 code_q4 code_q3 code_q2 code_q1 code_q0

* bit k is 2^k copies of one 6.4 kohm unit branch. The switch's triode resistance follows process, supply and
* temperature and the poly does not, so every bit keeps the same switch share to hold each code's ratio to full scale
xr0 sense n0 vss sky130_fd_pr__res_high_po w=1.41 l=26.02 mult=1 m=1 $ 6.30 kohm, plus the switch's 98 ohm
xs0 n0 code_q0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1 $ deep triode, 98 ohm at tt, 1.5% of the branch
xr1 sense n1 vss sky130_fd_pr__res_high_po w=1.41 l=26.02 mult=2 m=2
xs1 n1 code_q1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
xr2 sense n2 vss sky130_fd_pr__res_high_po w=1.41 l=26.02 mult=4 m=4
xs2 n2 code_q2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
xr3 sense n3 vss sky130_fd_pr__res_high_po w=1.41 l=26.02 mult=8 m=8
xs3 n3 code_q3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8

* largest bits
xr4 sense n4 vss sky130_fd_pr__res_high_po w=1.41 l=26.02 mult=16 m=16
xs4 n4 code_q4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=16 m=16 $ 128 um, 0.17 pF on code_q4
xr5 sense n5 vss sky130_fd_pr__res_high_po w=1.41 l=26.02 mult=32 m=32
xs5 n5 code_q5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=32 m=32 $ 256 um, 0.33 pF on code_q5

cwire sense vss 40f $ sense net across the 63 branches, wire estimate

.ends sense_conductance
