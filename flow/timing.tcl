# ht_sar_logic timing at one Liberty corner

# load the routed block and its wiring
foreach name {HT_RESULTS HT_LIBERTY HT_SDC HT_MEASURED_CORNER} {
    if {![info exists ::env($name)]} { error "timing.tcl: $name is not set" }
}
read_db $::env(HT_RESULTS)/6_final.odb
read_liberty $::env(HT_LIBERTY)
read_spef $::env(HT_RESULTS)/6_final.spef

# constrain with the tree built, so the generated clocks exist
set ::clock_tree_built 1
source $::env(HT_SDC)

# check the constraints
puts "timing: liberty [file tail $::env(HT_LIBERTY)], outp figures of $::env(HT_MEASURED_CORNER)"
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops
set check [sta::redirect_string_end]
puts -nonewline $check
set unconstrained 0
if {[regexp {There (?:is|are) (\d+) unconstrained endpoints?} $check -> count]} {
    set unconstrained $count
} elseif {[string match -nocase *unconstrained* $check]} {
    error "timing.tcl: unexpected check_setup report"
}

# report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_clock_properties

# summary lines for benches/flow.py
puts "summary setup_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "summary hold_slack_ns [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "summary unconstrained_endpoints $unconstrained"
