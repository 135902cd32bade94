* rail multiplexer and sense conductance on the electrode, with each supply ramped from its pin

* supplies, each through 1 ohm with 100 nf at the pin
* vgate and the rails come up together, and each goes down at its own time
vvdd vdd_src 0 pwl(0 0 {t_vdd_up} 0 {t_vdd_up+1u} {vdd} {t_vdd_down} {vdd} {t_vdd_down+1u} 0)
rvdd vdd_src vdd_pin 1
cvdd vdd_pin 0 100n
vivdd vdd_pin vdd 0

vvgate vgate_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {vgate} {t_gate_down} {vgate} {t_gate_down+1u} 0)
rvgate vgate_src vgate_pin 1
cvgate vgate_pin 0 100n
vivgate vgate_pin vgate 0

vrail0 rail0_src 0 0
rrail0 rail0_src rail0_pin 1
crail0 rail0_pin 0 100n
virail0 rail0_pin rail0 0
vrail1 rail1_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {1*vtop/6} {t_rails_down} {1*vtop/6} {t_rails_down+1u} 0)
rrail1 rail1_src rail1_pin 1
crail1 rail1_pin 0 100n
virail1 rail1_pin rail1 0
vrail2 rail2_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {2*vtop/6} {t_rails_down} {2*vtop/6} {t_rails_down+1u} 0)
rrail2 rail2_src rail2_pin 1
crail2 rail2_pin 0 100n
virail2 rail2_pin rail2 0
vrail3 rail3_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {3*vtop/6} {t_rails_down} {3*vtop/6} {t_rails_down+1u} 0)
rrail3 rail3_src rail3_pin 1
crail3 rail3_pin 0 100n
virail3 rail3_pin rail3 0
vrail4 rail4_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {4*vtop/6} {t_rails_down} {4*vtop/6} {t_rails_down+1u} 0)
rrail4 rail4_src rail4_pin 1
crail4 rail4_pin 0 100n
virail4 rail4_pin rail4 0
vrail5 rail5_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {5*vtop/6} {t_rails_down} {5*vtop/6} {t_rails_down+1u} 0)
rrail5 rail5_src rail5_pin 1
crail5 rail5_pin 0 100n
virail5 rail5_pin rail5 0
vrail6 rail6_src 0 pwl(0 0 {t_gate_up} 0 {t_gate_up+1u} {vtop} {t_rails_down} {vtop} {t_rails_down+1u} 0)
rrail6 rail6_src rail6_pin 1
crail6 rail6_pin 0 100n
virail6 rail6_pin rail6 0

* blocks under test
xmux vdd 0 vgate rail0 rail1 rail2 rail3 rail4 rail5 rail6 stim t5 t4 t3 t2 t1 t0 drive rail_mux
xsense sense 0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 sense_conductance

* electrode, discharged at the start
rseries stim electrode 1.8k
cdouble electrode sense 1u
