# ht_sar_logic timing constraints

current_design ht_sar_logic

# loop clock
# The registers are clocked by ready at the shortest loop step of the corners, which is at ff_1v89_85:
# 10.719 ns between ready edges in `make clocks CORNER=ff_1v89_85` (clock bench, schematic, commit
# 17e4651). The bench's loop_step_ns there, the longest step, is 10.772 ns.
set loop_step 10.719
create_clock -name ready -period $loop_step [get_ports ready]

# lsb_decided clocks done and done clocks data. The tree builder crashes on a generated clock at a
# register output, so they are created only once the tree is built (flow/post_cts.tcl and the timing runs).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name lsb_decided -source [get_ports ready] -divide_by 1 [get_pins {lsb_decided$*/Q}]
    create_generated_clock -name done -source [get_pins {lsb_decided$*/Q}] -divide_by 1 [get_pins {done$*/Q}]
    set_propagated_clock [all_clocks]

    # Load data on the edge that decides the LSB. data[0] takes lsb_bit, which that same ready edge
    # launches, two clock-to-Q delays ahead of done, so setup is checked against that edge. Hold
    # stays one loop step later, where the next ready edge could move a SAR register.
    set_multicycle_path -setup 0 -from [get_clocks ready] -to [get_clocks done]
}

# outp against ready
# Lead of outp over ready and hold after it at the logic's pins, from the metastable bench of the
# CI run of commit 348a04a (schematic with the extracted comparator): lead_ns and hold_ns at each
# corner. flow/flow.sh times ss_1v71_m40 with the slow Liberty and ff_1v89_85 with the fast one.
# In repair, where both Liberty corners are loaded at once, the smaller of the two figures is used.
set outp_lead {ss_1v71_m40 1.798 ff_1v89_85 1.052}
set outp_hold {ss_1v71_m40 1.748 ff_1v89_85 0.916}
if {[info exists ::env(HT_MEASURED_CORNER)]} {
    set lead [dict get $outp_lead $::env(HT_MEASURED_CORNER)]
    set hold [dict get $outp_hold $::env(HT_MEASURED_CORNER)]
} else {
    set lead [tcl::mathfunc::min {*}[dict values $outp_lead]]
    set hold [tcl::mathfunc::min {*}[dict values $outp_hold]]
}
set_input_delay -clock ready -max [expr {$loop_step - $lead}] [get_ports outp]
set_input_delay -clock ready -min $hold [get_ports outp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {ready outp}]

# asynchronous resets
# track clears the SAR registers and done while high and releases them at the sampling edge. The
# first clk_comp follows 1.21 ns later and its ready 1.93 ns after that (first_clk_comp_ns and
# clk_comp_to_ready_ns in the same clock bench run), so the release must reach every reset pin
# within 1.2 ns. Removal is left out because the loop clock is stopped while track is high.
set_max_delay -ignore_clock_latency 1.2 -from [get_ports track] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports track]

# rst_n is released at least 200 ns before the first sampling edge, so its bound is one loop step,
# far tighter than needed and easy to meet. Removal is left out for the same reason.
set_max_delay -ignore_clock_latency $loop_step -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {track rst_n}]

# outputs
# dp and dn must reach the DAC within 3 ns of ready. The clock bench run gives the DAC 8.45 ns
# from the bit's move (dac_window_ns), and the DAC settles in about 3 ns at the fast crossings.
set_output_delay -clock ready -max [expr {$loop_step - 3.0}] [get_ports {dp[*] dn[*]}]
set_output_delay -clock ready -min 0 [get_ports {dp[*] dn[*]}]

# data must settle 2 ns before the valid cycle's ready raises eoc.
set_output_delay -clock ready -max 2.0 [get_ports {data[*]}]
set_output_delay -clock ready -min 0 [get_ports {data[*]}]

# done must arm the valid cycle before the next clk_comp, 8.79 ns after ready (ready_to_clk_comp_ns
# in the clock bench run). eoc must only rise within the loop step.
set_output_delay -clock ready -max [expr {$loop_step - 8.79}] [get_ports done]
set_output_delay -clock ready -max 0 [get_ports eoc]
set_output_delay -clock ready -min 0 [get_ports {done eoc}]
set_load 0.01 [all_outputs]

# corner spread
set_timing_derate -early 0.95
set_timing_derate -late 1.05
