# Flow reports a setup miss into data that neither corner has

## What failed

The stock flow's final report (6_finish.rpt) gave a worst setup slack of -0.75 ns at the slow corner, from dp[8] into data[9]. data is clocked by done, two clock-to-Q delays after the ready edge that launches dp and lsb_bit, so the path is a race inside one ready edge.

## Cause

The flow loads the slow and fast Liberty in one session. The path's launch was timed at the slow corner (0.84 ns clock-to-Q), but the capture clock through lsb_decided and done took the fast corner's latency (0.22 ns and 0.38 ns), so the slow data was compared with a fast strobe. The closing traps of the sign-off tool's help describe the same mixing of a generated clock's latency.

## Fix

flow/flow.sh times the routed block in one OpenROAD session for each Liberty corner (flow/timing.tcl), each with the outp figures of the converter corner that it stands for. The race into data then has at least +0.72 ns of slack at the slow corner and +0.30 ns at the fast one (flow bench on commit 5a64830). The flow's own repair still sees the mixed figure, which costs a few buffers and nothing else.
