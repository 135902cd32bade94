sense clamp against a high rail and a shorted lead, its trip output, and its leakage in operation

.csparam vdd_value={vdd}

* supply
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cvdd vdd 0 100n
vhigh high_src 0 {vdd}

* start 6 at code 1: rail 5 for one period, through a switch's resistance
vrail_start6 rail_start6 0 pwl(0 0 1u 0 1.002u {5*vtop/6} 1.5u {5*vtop/6} 1.502u 0)
rswitch_start6 rail_start6 stim_start6 50
rseries_start6 stim_start6 electrode_start6 1.8k
cdouble_start6 electrode_start6 sense_start6 1u
rcode_start6 high_src code_start6 100
xsense_start6 sense_start6 0 0 0 0 0 0 code_start6 sense_conductance
xclamp_start6 sense_start6 0 vdd trip_start6 sense_clamp
cw_sense_start6 sense_start6 0 1p

* g open on the top rail, as when the sense conductance lets go first
vrail_open rail_open 0 pwl(0 0 2u 0 2.002u {vtop} 2.5u {vtop} 2.502u 0)
rswitch_open rail_open stim_open 50
rseries_open stim_open electrode_open 1.8k
cdouble_open electrode_open sense_open 1u
xsense_open sense_open 0 0 0 0 0 0 0 sense_conductance
xclamp_open sense_open 0 vdd trip_open sense_clamp
cw_sense_open sense_open 0 1p

* lead shorted (Rs 10 ohm) at code 63 from the start: rail 5 for two periods. the rail multiplexer moves
* stim in 0.27 to 0.35 ns (10 to 90%) into a short, so the edges are 0.3 ns, and 42 ohm is below every
* corner's switch
vrail_short rail_short 0 pwl(0 0 1u 0 1.0003u {5*vtop/6} 2u {5*vtop/6} 2.0003u 0)
rswitch_short rail_short stim_short 42
rseries_short stim_short electrode_short 10
cdouble_short electrode_short sense_short 1u
rcode_short high_src code_short 100
xsense_short sense_short 0 code_short code_short code_short code_short code_short code_short sense_conductance
xclamp_short sense_short 0 vdd trip_short sense_clamp
cw_sense_short sense_short 0 1p

* lead shorted mid-pulse: rail 1 for a period, then the top rail for two
vrail_mid rail_mid 0 pwl(0 0 1u 0 1.0003u {vtop/6} 1.5u {vtop/6} 1.5003u {vtop} 2.5u {vtop} 2.5003u 0)
rswitch_mid rail_mid stim_mid 42
rseries_mid stim_mid electrode_mid 10
cdouble_mid electrode_mid sense_mid 1u
rcode_mid high_src code_mid 100
xsense_mid sense_mid 0 code_mid code_mid code_mid code_mid code_mid code_mid sense_conductance
xclamp_mid sense_mid 0 vdd trip_mid sense_clamp
cw_sense_mid sense_mid 0 1p

* code-1 steps between rails 0 and 1 with the multiplexer's edges, for the charge that the clamp takes.
* Cdl is left out so that sense repeats from period to period, and what the clamp's capacitance takes on
* one edge comes back on the next
vrail_steps rail_steps 0 pulse(0 {vtop/6} 1u 0.3n 0.3n 0.5u 1u)
rswitch_steps rail_steps stim_steps 50
rseries_steps stim_steps g_steps 1.8k
rcode_steps high_src code_steps 100
xsense_steps g_steps 0 0 0 0 0 0 code_steps sense_conductance
vclamp_steps g_steps sense_steps 0
xclamp_steps sense_steps 0 vdd trip_steps sense_clamp
cw_sense_steps g_steps 0 1p

* trip point, sense ramped slowly from a stiff source
vramp sense_ramp 0 pwl(0 0 1u 0 4u 1.6)
xclamp_ramp sense_ramp 0 vdd trip_ramp sense_clamp

* leakage at the loop's 0.2 V, at the code-1 peak and at the electrode table's 0.8 V, against the code-1 current
xclamp_leak leak 0 vdd trip_leak sense_clamp
vleak leak 0 0.2
xclamp_peak peak 0 vdd trip_peak sense_clamp
vpeak peak 0 0.65
xclamp_table table 0 vdd trip_table sense_clamp
vtable table 0 0.8
xcode1 code1 0 0 0 0 0 0 code1_on sense_conductance
rcode1 high_src code1_on 100
vcode1 code1 0 0.2

* trip loads, a buf_1 input and wire
xload_start6 trip_start6 0 0 vdd vdd out_start6 sky130_fd_sc_hd__buf_1
xload_open trip_open 0 0 vdd vdd out_open sky130_fd_sc_hd__buf_1
xload_short trip_short 0 0 vdd vdd out_short sky130_fd_sc_hd__buf_1
xload_mid trip_mid 0 0 vdd vdd out_mid sky130_fd_sc_hd__buf_1
xload_steps trip_steps 0 0 vdd vdd out_steps sky130_fd_sc_hd__buf_1
xload_ramp trip_ramp 0 0 vdd vdd out_ramp sky130_fd_sc_hd__buf_1
xload_peak trip_peak 0 0 vdd vdd out_peak sky130_fd_sc_hd__buf_1
cw_trip_start6 trip_start6 0 20f
cw_trip_open trip_open 0 20f
cw_trip_short trip_short 0 20f
cw_trip_mid trip_mid 0 20f
cw_trip_steps trip_steps 0 20f
cw_trip_ramp trip_ramp 0 20f
cw_trip_peak trip_peak 0 20f

* gear, because the trapezoidal rule rings on the trip edges at the steps that keep this deck short
.options method=gear

.control
save vdd i(vleak) i(vpeak) i(vtable) i(vcode1) i(vclamp_steps) i(vrail_steps) v(trip_peak)
foreach case start6 open short mid steps ramp
  save sense_{$case} trip_{$case} xclamp_{$case}.gate xclamp_{$case}.bias xclamp_{$case}.ref xclamp_{$case}.tripb
end
tran 0.1n 5u 0 1n
let half = vdd_value/2

* peaks against a high rail and a shorted lead
meas tran peak_start6 max v(sense_start6)
meas tran peak_open max v(sense_open)
meas tran short_peak_v max v(sense_short)
meas tran short_mid_peak_v max v(sense_mid)
let sense_peak_v = max(peak_start6, peak_open)
print peak_start6 peak_open sense_peak_v

* leakage
meas tran leak find i(vleak) at=0.5u
meas tran leak_peak find i(vpeak) at=0.5u
meas tran leak_table find i(vtable) at=0.5u
meas tran code1 find i(vcode1) at=0.5u
let leak_pct = 100*leak/code1
let leak_peak_pct = 100*leak_peak/code1
let leak_table_pct = 100*leak_table/code1
let leak_na = -1e9*leak
print leak_na leak_pct leak_peak_pct leak_table_pct

* trip point, and trip held low at the code-1 peak
meas tran ramp_trip when v(trip_ramp)=$&half rise=1
meas tran trip_point_v find v(sense_ramp) at=ramp_trip
meas tran peak_trip_max max v(trip_peak) from=0.2u to=5u
let peak_trips = peak_trip_max gt half
print peak_trips

* delay from sense crossing the trip point to trip, in each shorted-lead case
meas tran cross_short when v(sense_short)=$&trip_point_v rise=1
meas tran rise_short when v(trip_short)=$&half rise=1
meas tran cross_mid when v(sense_mid)=$&trip_point_v rise=1
meas tran rise_mid when v(trip_mid)=$&half rise=1
let delay_short_ns = 1e9*(rise_short - cross_short)
let delay_mid_ns = 1e9*(rise_mid - cross_mid)
let trip_delay_ns = max(delay_short_ns, delay_mid_ns)
print delay_short_ns delay_mid_ns trip_delay_ns

* charge that the clamp takes over four code-1 periods, as a magnitude, because the charge left on the
* clamp's capacitance at the window's ends (about 1 fC) can have either sign
meas tran charge_clamp integ i(vclamp_steps) from=0.9u to=4.9u
meas tran charge_rail integ i(vrail_steps) from=0.9u to=4.9u
let step_charge_pct = abs(100*charge_clamp/charge_rail)
print step_charge_pct

* largest voltage between two terminals of any thin-oxide device in the clamp
let thin_oxide_max_v = vecmax(v(vdd))
foreach case start6 open short mid steps ramp
  let sense = v(sense_{$case})
  let gate = v(xclamp_{$case}.gate)
  let bias = v(xclamp_{$case}.bias)
  let ref = v(xclamp_{$case}.ref)
  let tripb = v(xclamp_{$case}.tripb)
  let trip = v(trip_{$case})
  let supply = v(vdd)
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(sense - bias)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(sense - gate)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(gate - bias)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(sense)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(gate)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(ref - bias)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(ref)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(bias)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(tripb)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(trip)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(supply - tripb)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(supply - trip)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(tripb - trip)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(tripb - sense)))
  let thin_oxide_max_v = max(thin_oxide_max_v, vecmax(abs(supply - sense)))
end
print thin_oxide_max_v
.endc
.end
