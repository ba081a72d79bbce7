# ht_sar_logic on the stock sky130hd flow

export DESIGN_NAME = ht_sar_logic
export PLATFORM = sky130hd
export HT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES = $(HT_ROOT)/rtl/ht_sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HT_ROOT)/flow/ht_sar_logic.sdc

# time both Liberty corners in repair
HT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Rerun the SDC once the tree is built, because the generated clocks on lsb_decided and done
# can only be created then (a generated clock on a register output stops the tree builder).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HT_ROOT)/flow/post_cts.tcl
export HT_SDC = $(SDC_FILE)

# Keep out the cells that the transistor netlist can't take (see flow/synth.tcl).
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal* \
    sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__inv_16 sky130_fd_sc_hd__probe_n_8 sky130_fd_sc_hd__macro_sparecell

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
