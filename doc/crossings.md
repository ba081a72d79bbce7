# Crossings

The three CI corners pair slow devices with the low supply, the cold end and high resistors and capacitors (ss_1v71_m40), and fast devices with the high supply, the hot end and low passives (ff_1v89_85). The specification's ranges also allow the crossings below, and each block's shortest bench is run once at each of them, outside CI. The comparator's two benches run on its extraction.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v71_m40 | ss | 1.71 | -40 | high |
| ff_1v71_85 | ff | 1.71 | 85 | low |
| ss_1v89_m40 | ss | 1.89 | -40 | high |
| ff_1v89_85_rc_high | ff | 1.89 | 85 | high |
| ss_1v71_m40_rc_low | ss | 1.71 | -40 | low |

The slow and cold crossing is the CI corner ss_1v71_m40 itself and is listed so that every block is seen there in the same run. The other four corners are defined in benches/crossings.toml, which includes signoff/hydrotrim.toml and adds the clock bench and its rows, so `make signoff` never runs them.

## Running them

`make crossings` runs switch_settle, dac_caps, dac_settle, cmp_timing, trim_steps and clocks at the five corners, two runs at a time, and leaves each bench's runs and spec/values.csv under build/crossings. Without the comparator's benches it took 81 CPU minutes (49 minutes on two cores), almost all of it in the clock bench, which takes 16 to 20 CPU minutes a corner. trim_steps adds 7 to 10 CPU minutes a corner and cmp_timing about one. `make clocks CORNER=ss_1v89_m40` runs the clock bench alone at any corner of benches/crossings.toml, the three CI corners included.

`signoff sim` judges every row of a bench at each corner that it runs, also a row that CI holds at one corner only. dac_vref_energy, a budget of the typical corner, therefore prints as missed at the three crossings with high capacitors (22.7 pJ to 23.0 pJ against 20 pJ). `signoff run` holds the row at tt_1v80_27 only. ready_delay, which CI holds at ss_1v71_m40 only because the register setup that it covers is longest there, prints as missed at ff_1v89_85_rc_high (0.89 ns against 1 ns). `make crossings` exits with an error for these reasons, because dac_gain is missed at ss_1v71_m40_rc_low, and because trim_reach is missed at the slow corners (see below).

## Results

Every figure comes from the schematic, one run per corner, and dac_caps from 20 mismatch seeds. The comparator on the top plates is its extraction. The clock bench contains neither the switch nor the DAC, so its runs stand for the final circuit. The switch, DAC and dac_caps rows come from `signoff sim` of commit 7401836, after the DAC's unit was widened and its reset was changed (design note on the DAC gain against the top-plate parasitic). The switch's boot capacitor was enlarged to 10 µm by 10 µm after those runs (design note on the switch tracking at the slow corner), and the switch's crossings have not been run since. At the three CI corners its stress moved by at most 10 mV and its well bias rose by up to 0.101 V (to 0.146 V at ss_1v71_m40). The cmp_timing rows come from commit fbf9ad4, and the trim_steps rows from commit e266189, before the comparator's clkb and ready chain were redrawn. That change left the wiring of dip, din and the trim plates within 0.03 fF, and trim_steps on fbf9ad4 gave the same largest step at ff_1v89_85 (1.294 mV) and a reach of 12.61 mV at ss_1v71_m40. The comparator's extraction holds capacitance only, so its runs at the rc_high and rc_low crossings equal those at ff_1v89_85 and ss_1v71_m40. Met means that every row of the bench is met at that corner (dac_vref_energy aside, as explained above), that the DAC settles within the clock bench's window at the same corner, and for the clock bench that the plan's budgets that benches/crossings.toml holds as rows are met: 11 cycles in every conversion, no wrong code, a loop step of at most 25 ns with fast devices and 45 ns with slow ones, clk to track under 1 ns, the first clk_comp at least 1 ns after track falls, and a track phase of at least 150 ns.

| Block | Bench | Process | Supply (V) | Temperature (C) | Res/cap | Figures | Met |
|---|---|---|---|---|---|---|---|
| Sampling switch | switch_settle | ss | 1.71 | -40 | high | vmax_pair 1.74 V, settle_err_lsb 0.0026, hold_droop_uv 92, well_forward_v 0.045, switch_power_uw 0.411 | yes |
| Sampling switch | switch_settle | ff | 1.71 | 85 | low | vmax_pair 1.73 V, settle_err_lsb 0.0021, hold_droop_uv 57, well_forward_v 0.039, switch_power_uw 0.702 | yes |
| Sampling switch | switch_settle | ss | 1.89 | -40 | high | vmax_pair 1.92 V, settle_err_lsb 0.0021, hold_droop_uv 91, well_forward_v 0.060, switch_power_uw 0.557 | yes |
| Sampling switch | switch_settle | ff | 1.89 | 85 | high | vmax_pair 1.91 V, settle_err_lsb 0.0026, hold_droop_uv 50, well_forward_v 0.10, switch_power_uw 1.09 | yes |
| Sampling switch | switch_settle | ss | 1.71 | -40 | low | vmax_pair 1.74 V, settle_err_lsb 0.0026, hold_droop_uv 113, well_forward_v 0.042, switch_power_uw 0.406 | yes |
| Capacitor DAC | dac_caps | ss | 1.71 | -40 | high | 1-unit half 23.18 fF, unit sigma 0.097 %, 256-unit sigma 0.0082 % | yes |
| Capacitor DAC | dac_caps | ff | 1.71 | 85 | low | 1-unit half 16.38 fF, unit sigma 0.103 %, 256-unit sigma 0.0087 % | yes |
| Capacitor DAC | dac_caps | ss | 1.89 | -40 | high | 1-unit half 23.18 fF, unit sigma 0.097 %, 256-unit sigma 0.0082 % | yes |
| Capacitor DAC | dac_caps | ff | 1.89 | 85 | high | 1-unit half 23.18 fF, unit sigma 0.097 %, 256-unit sigma 0.0082 % | yes |
| Capacitor DAC | dac_caps | ss | 1.71 | -40 | low | 1-unit half 16.38 fF, unit sigma 0.103 %, 256-unit sigma 0.0087 % | yes |
| Capacitor DAC | dac_settle | ss | 1.71 | -40 | high | settle_ns 9.77 (window 16.5 ns), gain_err8_pct -0.029, gain_err0_pct -0.037, vref_energy_pj 22.7 | yes |
| Capacitor DAC | dac_settle | ff | 1.71 | 85 | low | settle_ns 2.29 (window 10.9 ns), gain_err8_pct -0.095, gain_err0_pct -0.12, vref_energy_pj 16.4 | yes |
| Capacitor DAC | dac_settle | ss | 1.89 | -40 | high | settle_ns 9.75 (window 11.3 ns), gain_err8_pct -0.028, gain_err0_pct -0.037, vref_energy_pj 22.8 | yes |
| Capacitor DAC | dac_settle | ff | 1.89 | 85 | high | settle_ns 3.03 (window 10.4 ns), gain_err8_pct -0.010, gain_err0_pct -0.018, vref_energy_pj 23.0 | yes |
| Capacitor DAC | dac_settle | ss | 1.71 | -40 | low | settle_ns 7.01 (window 13.1 ns), gain_err8_pct -0.122, gain_err0_pct -0.13, vref_energy_pj 16.1 | no, dac_gain |
| Comparator | cmp_timing | ss | 1.71 | -40 | high | power_uw 10.88, ready_delay_ns 1.55, t_decide_1mv_ns 16.8, cin_reset_ff 35.6, offset_mv 0.60 | yes |
| Comparator | cmp_timing | ff | 1.71 | 85 | low | power_uw 11.57, ready_delay_ns 1.05, t_decide_1mv_ns 10.6, cin_reset_ff 29.8, offset_mv 0.79 | yes |
| Comparator | cmp_timing | ss | 1.89 | -40 | high | power_uw 13.28, ready_delay_ns 1.21, t_decide_1mv_ns 11.6, cin_reset_ff 34.4, offset_mv 0.63 | yes |
| Comparator | cmp_timing | ff | 1.89 | 85 | high | power_uw 14.37, ready_delay_ns 0.89, t_decide_1mv_ns 8.1, cin_reset_ff 29.7, offset_mv 0.88 | yes |
| Comparator | cmp_timing | ss | 1.71 | -40 | low | power_uw 10.88, ready_delay_ns 1.55, t_decide_1mv_ns 16.8, cin_reset_ff 35.6, offset_mv 0.60 | yes |
| Comparator | trim_steps | ss | 1.71 | -40 | high | largest_step_mv 0.848, smallest_step_mv 0.825, reach_mv 12.56, offset_cm_change_mv 0.008 | no, trim_reach |
| Comparator | trim_steps | ff | 1.71 | 85 | low | largest_step_mv 1.169, smallest_step_mv 1.138, reach_mv 17.30, offset_cm_change_mv 0.016 | yes |
| Comparator | trim_steps | ss | 1.89 | -40 | high | largest_step_mv 0.927, smallest_step_mv 0.903, reach_mv 13.69, offset_cm_change_mv 0.008 | no, trim_reach |
| Comparator | trim_steps | ff | 1.89 | 85 | high | largest_step_mv 1.294, smallest_step_mv 1.255, reach_mv 19.09, offset_cm_change_mv 0.016 | yes |
| Comparator | trim_steps | ss | 1.71 | -40 | low | largest_step_mv 0.848, smallest_step_mv 0.825, reach_mv 12.56, offset_cm_change_mv 0.008 | no, trim_reach |
| Loop clock, track clock | clocks | ss | 1.71 | -40 | high | cycles 11 and 11 after the short clock, code_errors 0, loop_step_ns 18.9, dac_window_ns 16.5, clk_to_track_ns 0.66, first_clk_comp_ns 2.8, track_phase_ns 806, outp_to_ready_ns 0.86, clocks_power_uw 3.36 | yes |
| Loop clock, track clock | clocks | ff | 1.71 | 85 | low | cycles 11 and 11 after the short clock, code_errors 0, loop_step_ns 13.7, dac_window_ns 10.9, clk_to_track_ns 0.39, first_clk_comp_ns 1.6, track_phase_ns 859, outp_to_ready_ns 1.4, clocks_power_uw 3.93 | yes |
| Loop clock, track clock | clocks | ss | 1.89 | -40 | high | cycles 11 and 11 after the short clock, code_errors 0, loop_step_ns 13.3, dac_window_ns 11.3, clk_to_track_ns 0.54, first_clk_comp_ns 1.9, track_phase_ns 864, outp_to_ready_ns 0.7, clocks_power_uw 4.17 | yes |
| Loop clock, track clock | clocks | ff | 1.89 | 85 | high | cycles 11 and 11 after the short clock, code_errors 0, loop_step_ns 12.8, dac_window_ns 10.4, clk_to_track_ns 0.37, first_clk_comp_ns 1.6, track_phase_ns 869, outp_to_ready_ns 1.1, clocks_power_uw 6.26 | yes |
| Loop clock, track clock | clocks | ss | 1.71 | -40 | low | cycles 11 and 11 after the short clock, code_errors 0, loop_step_ns 15.5, dac_window_ns 13.1, clk_to_track_ns 0.64, first_clk_comp_ns 2.2, track_phase_ns 840, outp_to_ready_ns 0.86, clocks_power_uw 2.71 | yes |

## Findings

The DAC missed the loop's window at ss_1v89_m40. Before its drivers were widened, the MSB step took 14.85 ns to settle to 0.25 LSB, in a window of 11.3 ns, and was still 3.5 LSB short when the next clk_comp rose. The loop clock's DAC delay shortens with vdd, and the DAC's PMOS drivers, driven with vref of gate swing, do not speed up with it. The bit-8 PMOS drivers were widened from 24 µm to 40 µm, which brought the step to 9.15 ns at both slow corners (design note: MSB misses the loop's window with slow devices at 1.89 V). The case is kept as the row dac_settling_crossing in benches/crossings.toml. The window comes from the clock bench's comparator stand-in, whose ready falls a few delay cells after clk_comp, so it is close to but not equal to the window in the whole converter.

The sampling switch meets its four rows at every crossing. Its largest pair is 1.92 V at ss_1v89_m40, where the gate falls 33 mV below vss just after sampling (the gate against vdd on M8 and M13), and 1.91 V at ff_1v89_85_rc_high.

The DAC's gain error (the MSB step, gain_err8_pct) is missed at ss_1v71_m40_rc_low with -0.122 %. The top-plate parasitics that stand in for the terminating capacitance do not scale with the MIM capacitors, and the extracted comparator's input is largest when cold, so the gain is lowest with cold devices and low capacitors. It stays within 0.1 % at the other crossings, with -0.095 % at ff_1v71_85 the closest. The case is listed here and in the design note on the DAC gain, and is not a row. The reference energy scales with the capacitors. The 20 µW budget holds at the typical corner only, where dac_settle gives 19.45 pJ.

The comparator meets comparator_power at every crossing, with 14.37 µW at ff_1v89_85_rc_high the highest. Its ready delay is shortest with fast devices at the high supply (0.89 ns), where the register setup that it covers is also shortest, and the row holds it at ss_1v71_m40 only. The trim step stays under 1.35 mV at all five crossings (1.294 mV at most), and the trim reach is missed at the three slow ones, as at ss_1v71_m40 (row trim_reach in signoff/pending).

The loop clock and the track-clock generator meet every budget at every crossing. The clock bench itself first failed at ff_1v89_85 and ss_1v71_m40, through the simulator's tolerance and its comparator stand-in (design note: clock bench loses conversions at ff_1v89_85 and ss_1v71_m40).
