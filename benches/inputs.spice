* supply, reference, clock and logic inputs of the channel

.param t_enable=1u t_disable=1 t_enable2=2
.param t_pulse=16u pulse_width=60u t_pulse2=1 pulse_width2=1u t_pulse3=3 pulse_width3=1u t_pulse4=4 pulse_width4=1u
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
.param c3=0 c2=0 c1=0 c0=1
.param s2=0 s1=1 s0=1
.param hold_trim=0 t_trim=1

* vdd comes up first
vvdd vdd_src 0 pwl(0 0 1u {vdd})
rvdd vdd_src vdd_pin 1
cvdd vdd_pin 0 100n
vivdd vdd_pin vdd 0
vvss vss 0 0


* reference
vvref vref_src 0 0.2
rvref vref_src vref 10k
cvref vref 0 100p

* clock and logic inputs, 2 ns edges through 100 ohm
vclk clk_src 0 pulse(0 {vdd} 1.25u 2n 2n 248n 500n)
rclk clk_src clk 100
venable enable_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd} {t_disable} {vdd} {t_disable+2n} 0 {t_enable2} 0 {t_enable2+2n} {vdd})
renable enable_src enable 100
vpulse pulse_src 0 pwl(0 0 {t_pulse} 0 {t_pulse+2n} {vdd} {t_pulse+pulse_width} {vdd} {t_pulse+pulse_width+2n} 0
+ {t_pulse2} 0 {t_pulse2+2n} {vdd} {t_pulse2+pulse_width2} {vdd} {t_pulse2+pulse_width2+2n} 0
+ {t_pulse3} 0 {t_pulse3+2n} {vdd} {t_pulse3+pulse_width3} {vdd} {t_pulse3+pulse_width3+2n} 0
+ {t_pulse4} 0 {t_pulse4+2n} {vdd} {t_pulse4+pulse_width4} {vdd} {t_pulse4+pulse_width4+2n} 0)
rpulse pulse_src pulse 100
vtrim_hold trim_hold_src 0 pwl(0 {hold_trim*vdd} {t_trim} {hold_trim*vdd} {t_trim+2n} 0)
rtrim_hold trim_hold_src trim_hold 100
vcode5 code5_src 0 {b5*vdd}
rcode5 code5_src code5 100
vcode4 code4_src 0 {b4*vdd}
rcode4 code4_src code4 100
vcode3 code3_src 0 {b3*vdd}
rcode3 code3_src code3 100
vcode2 code2_src 0 {b2*vdd}
rcode2 code2_src code2 100
vcode1 code1_src 0 {b1*vdd}
rcode1 code1_src code1 100
vcode0 code0_src 0 {b0*vdd}
rcode0 code0_src code0 100
vcint3 cint3_src 0 {c3*vdd}
rcint3 cint3_src cint3 100
vcint2 cint2_src 0 {c2*vdd}
rcint2 cint2_src cint2 100
vcint1 cint1_src 0 {c1*vdd}
rcint1 cint1_src cint1 100
vcint0 cint0_src 0 {c0*vdd}
rcint0 cint0_src cint0 100
vstart2 start2_src 0 {s2*vdd}
rstart2 start2_src start2 100
vstart1 start1_src 0 {s1*vdd}
rstart1 start1_src start1 100
vstart0 start0_src 0 {s0*vdd}
rstart0 start0_src start0 100

