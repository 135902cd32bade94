set root $::env(PROJECT_ROOT)
set results results/sky130hd/sequencer/base
set reports reports/sky130hd/sequencer/base
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

proc fail {message} {
    puts stderr "routed_checks: $message"
    exit 1
}

if {![file exists $results/6_final.odb]} { fail "$results/6_final.odb is missing" }
read_db $results/6_final.odb

# routing and DRC violations, checked again on the final layout
drt::check_drc -output_file $reports/final_drc.rpt
set markers [[ord::get_db_block] findMarkerCategory DRC]
if {$markers eq "NULL"} { fail "the DRC check left no markers category" }
set drc_violations [$markers getMarkerCount]
set antenna_nets [check_antennas]
set violations [expr {$drc_violations + $antenna_nets}]

# corners, slow with maximum and fast with minimum wiring
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]

foreach {corner extreme} {slow max fast min} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules.$extreme.calibre
    write_spef sequencer_$extreme.spef
    read_spef -corner $corner sequencer_$extreme.spef
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst of setup and hold at each corner
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set slack($corner) [expr {1e9 * min([sta::worst_slack_scene $scene max], [sta::worst_slack_scene $scene min])}]
}

puts "drc_violations = $drc_violations"
puts "antenna_nets = $antenna_nets"
puts "violations = $violations"
puts [format "slack_slow_ns = %.3f" $slack(slow)]
puts [format "slack_fast_ns = %.3f" $slack(fast)]
