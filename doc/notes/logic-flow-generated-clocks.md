# Clock tree builder crashes on the logic's generated clocks

## What failed

The SDC of the conversion logic creates a generated clock on the Q pin of lsb_decided, which clocks done, and another on the Q pin of done, which clocks data. With both clocks present from the start of the stock flow, the clock tree step stopped with signal 11 right after it reported the 21 sinks of ready (4_1_cts, commit 5a64830 with the guard removed).

## Cause

The tree builder of this OpenROAD build can't take a generated clock whose source pin is a register output. The closing traps of the sign-off tool's help list the same crash for a divider.

## Fix

flow/ht_sar_logic.sdc creates the two generated clocks only once ::clock_tree_built is set. The flow skips its own repair after the tree (SKIP_CTS_REPAIR_TIMING), and flow/post_cts.tcl sets the flag, reads the SDC again and runs repair_timing, so the paths into done, data and eoc are repaired. flow/timing.tcl sets the flag too. The tree is built for ready alone, and the nets of lsb_decided and done are buffered as data nets.
