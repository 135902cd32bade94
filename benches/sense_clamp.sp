sense clamp against a high rail, and its leakage in operation

* supply
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100n
vhigh high_src 0 {vdd}

* start 6 at code 1: rail 5 for one period, through a switch's resistance
vrail5 rail5_src 0 pwl(0 0 1u 0 1.002u {5*vtop/6} 1.5u {5*vtop/6} 1.502u 0)
rswitch5 rail5_src stim5 50
rseries5 stim5 electrode5 1.8k
cdouble5 electrode5 sense5 1u
rcode5 high_src code5 100
xsense5 sense5 0 0 0 0 0 0 code5 sense_conductance
xclamp5 sense5 0 vdd sense_clamp
cw_sense5 sense5 0 1p

* g open on the top rail, as when the sense conductance lets go first
vrail6 rail6_src 0 pwl(0 0 2u 0 2.002u {vtop} 2.5u {vtop} 2.502u 0)
rswitch6 rail6_src stim6 50
rseries6 stim6 electrode6 1.8k
cdouble6 electrode6 sense6 1u
xsense6 sense6 0 0 0 0 0 0 0 sense_conductance
xclamp6 sense6 0 vdd sense_clamp
cw_sense6 sense6 0 1p

* leakage at the loop's 0.2 V and at the code-1 peak, against the code-1 current
xleak leak 0 vdd sense_clamp
vleak leak 0 0.2
xpeak peak 0 vdd sense_clamp
vpeak peak 0 0.65
xcode1 code1 0 0 0 0 0 0 code1_on sense_conductance
rcode1 high_src code1_on 100
vcode1 code1 0 0.2

.control
tran 1n 3u 0 2n
meas tran peak5 max v(sense5)
meas tran peak6 max v(sense6)
meas tran leak find i(vleak) at=0.5u
meas tran leak_peak find i(vpeak) at=0.5u
meas tran code1 find i(vcode1) at=0.5u
let sense_peak_v = max(peak5, peak6)
let leak_pct = 100 * leak / code1
let leak_peak_pct = 100 * leak_peak / code1
let leak_na = -1e9 * leak
print peak5 peak6 sense_peak_v leak_na leak_pct leak_peak_pct
.endc
.end
