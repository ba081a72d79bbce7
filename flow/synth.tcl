# ht_sar_logic synthesis

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep abc off cells that have no plain SPICE view or need special wells.
set dont_use {
    sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probe_n_8
    sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__macro_sparecell
    sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*
    sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__inv_16
}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# read and elaborate
yosys read_slang rtl/ht_sar_logic.sv --top ht_sar_logic
yosys hierarchy -check -top ht_sar_logic
yosys synth -top ht_sar_logic -flatten

# map to the kit cells
yosys dfflibmap -liberty $liberty {*}$dont_use_args
yosys abc -liberty $liberty {*}$dont_use_args
yosys opt_clean
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge

# report and write
yosys tee -o build/logic/synth_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/logic/ht_sar_logic.v
