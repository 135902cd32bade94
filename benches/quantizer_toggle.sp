quantizer decisions with the input toggling across a threshold

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100n
vclk clk_src 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clk_src clk 100
.param th6={18/24*vdd} th2={10/24*vdd} th1={8/24*vdd}

vin in_src 0 pwl(0 {th6} 1.050u {th6+0.005} 1.549u {th6+0.005} 1.550u {th6-0.005} 2.049u {th6-0.005} 2.050u 
+ {th6+0.05} 2.549u {th6+0.05} 2.550u {th6-0.05} 3.049u {th6-0.05} 3.050u {th6+0.1} 3.549u {th6+0.1} 3.550u 
+ {th6-0.1} 4.049u {th6-0.1} 4.050u {th6+0.25} 4.549u {th6+0.25} 4.550u {th6-0.25} 5.049u {th6-0.25} 5.050u 
+ {th2+0.005} 5.549u {th2+0.005} 5.550u {th2-0.005} 6.049u {th2-0.005} 6.050u {th2+0.05} 6.549u {th2+0.05} 
+ 6.550u {th2-0.05} 7.049u {th2-0.05} 7.050u {th2+0.1} 7.549u {th2+0.1} 7.550u {th2-0.1} 8.049u {th2-0.1} 
+ 8.050u {th2+0.25} 8.549u {th2+0.25} 8.550u {th2-0.25} 9.049u {th2-0.25} 9.050u {th1+0.005} 9.549u {th1+0.005}
+ 9.550u {th1-0.005} 10.049u {th1-0.005} 10.050u {th1+0.05} 10.549u {th1+0.05} 10.550u {th1-0.05} 11.049u {th1-0.05}
+ 11.050u {th1+0.1} 11.549u {th1+0.1} 11.550u {th1-0.1} 12.049u {th1-0.1} 12.050u {th1+0.25} 12.549u {th1+0.25}
+ 12.550u {th1-0.25} 13.049u {th1-0.25} 13.050u 0.2 14.1u 0.2)
rin in_src in 1k

* start 1, and the multiplexer's input load on t
vs2 s2_src 0 0
rs2 s2_src s2 100
vs1 s1_src 0 0
rs1 s1_src s1 100
vs0 s0_src 0 {vdd}
rs0 s0_src s0 100
xq vdd 0 clk in s2 s1 s0 vstart t5 t4 t3 t2 t1 t0 quantizer
xmux vdd 0 vgate 0 0 0 0 0 0 0 stim t5 t4 t3 t2 t1 t0 0 rail_mux
vvgate vgate_src 0 {vgate}
rvgate vgate_src vgate 1
cvgate vgate 0 100n
rstim stim 0 10k

* the comparators regenerate within a nanosecond, and the default trtol lets a step
* cross a decision, so this deck keeps the tight setting
.options trtol=1 klu

* the edges set their own steps through trtol, and the outputs are read 200 ns after a
* rising edge, so the step is capped at 50 ns only to cross the idle half periods.
* the run stops 10 ns after the last read, ahead of the clock's next falling edge
.control
tran 1n 13.96u 0 50n
let half = 0.5*mean(v(vdd))
meas tran d0 find v(t5) at=1.45u
meas tran d1 find v(t5) at=1.95u
meas tran d2 find v(t5) at=2.45u
meas tran d3 find v(t5) at=2.95u
meas tran d4 find v(t5) at=3.45u
meas tran d5 find v(t5) at=3.95u
meas tran d6 find v(t5) at=4.45u
meas tran d7 find v(t5) at=4.95u
meas tran d8 find v(t1) at=5.45u
meas tran d9 find v(t1) at=5.95u
meas tran d10 find v(t1) at=6.45u
meas tran d11 find v(t1) at=6.95u
meas tran d12 find v(t1) at=7.45u
meas tran d13 find v(t1) at=7.95u
meas tran d14 find v(t1) at=8.45u
meas tran d15 find v(t1) at=8.95u
let wrong = (d0 lt half) + (d1 gt half) + (d2 lt half) + (d3 gt half) + (d4 lt half) + (d5 gt half) + (d6 lt half) + (d7 gt half)
let wrong = wrong + (d8 lt half) + (d9 gt half) + (d10 lt half) + (d11 gt half) + (d12 lt half) + (d13 gt half) + (d14 lt half) + (d15 gt half)
meas tran e0 find v(t0) at=9.45u
meas tran e1 find v(t0) at=9.95u
meas tran e2 find v(t0) at=10.45u
meas tran e3 find v(t0) at=10.95u
meas tran e4 find v(t0) at=11.45u
meas tran e5 find v(t0) at=11.95u
meas tran e6 find v(t0) at=12.45u
meas tran e7 find v(t0) at=12.95u
meas tran f0 find v(t5) at=13.45u
meas tran f1 find v(t5) at=13.95u
let wrong_th1 = (e0 lt half) + (e1 gt half) + (e2 lt half) + (e3 gt half) + (e4 lt half) + (e5 gt half) + (e6 lt half) + (e7 gt half)
* comparator 6 with its input a volt below its threshold
let far_below = (f0 gt half) + (f1 gt half)
print wrong wrong_th1 far_below
.endc
.end
