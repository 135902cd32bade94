.subckt sense_clamp sense vss vdd

* trip detector, skewed high so that the code-1 peak of 0.63 V leaves it idle
xdn detect sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, trip near 1 V at tt
xdp detect sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-up, trip 0.86 V at ss_cold, 1.22 V at ff_hot

* shunt gate driver
xgn gate detect vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the shunt gate is about 45 fF
xgp gate detect vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

* shunt
xshunt sense gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ l=0.5 holds its leakage at 0.2 V and 85 C to 0.03 nA, and its small gate turns it on within a nanosecond

.ends sense_clamp
