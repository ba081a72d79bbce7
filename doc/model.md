# Converter model

The real-number model in model/ follows one conversion as the architecture describes it, with the project's own conversion logic (rtl/ht_sar_logic.sv) in place of a copy. ht_analog_model holds the sampling switches, the capacitor DAC, the comparator, the loop clock and the track-clock generator, and joins the logic through exactly the nets of spice/hydrotrim.spice. ht_converter_model wraps both with pins like the macro's. You compile it with Icarus:

```
iverilog -g2012 -o model.vvp model/ht_analog_model.sv model/ht_converter_model.sv model/ht_model_tb.sv rtl/ht_sar_logic.sv
vvp -n model.vvp +model_params=model/ht_model_typical.txt +mode=sine +codes=sine_codes.txt
```

## Pins

| Module | Pin | Direction | Function |
|---|---|---|---|
| ht_converter_model | vin | input real | V(vinp) - V(vinn) in volts |
| | vin_slope | input real | slope of vin until its next update, in V/ns (0 when left out) |
| | clk, rst_n | input | as on the macro |
| | data[9:0], eoc | output | as on the macro |
| ht_analog_model | vin, vin_slope, clk, rst_n | input | as above |
| | dp[8:0], dn[8:0], done | input | from ht_sar_logic |
| | track, ready, outp, clk_comp | output | to ht_sar_logic and the loop |

## Behaviour

The input is piecewise linear: each update of vin holds with vin_slope until the next one. While track is high the plates follow it as a first-order lag with the switch's time constant, which is exact on every linear stretch, and they start each track phase from the held value, so a short track phase leaves an error. track falls clk_to_track_ns after a clk falling edge, and the held value is the input there less the switch's lag times the slope, plus the switch's fitted static error, the settling error left from earlier stretches and kT/C noise. The first clk_comp rises loop_start_ns later.

Each decision compares the plates with the comparator's trip point, with Gaussian input noise, and raises outp (or leaves it low) and then ready after t0 + tau ln(1 V / |v|). The plates hold the sampled value plus each DAC step that the logic has made. The latest step counts as it stood after the loop's DAC delay, and every earlier one as settled. ready falls comparator_reset_ns after clk_comp falls, and clk_comp rises again loop_settle_ns after that, unless stop is high.

The track latch is reset by a clk falling edge (a pulse of clk_pulse_ns) or by rst_n, and set by the ready of the armed valid cycle or by the first clk rising edge after reset. A reset wins a tie, and a clk falling edge while track is low changes nothing, so eoc skips one period. The armed register takes done at each clk_comp rising edge.

## Figures file

The model reads one figure a line, as `name value`, from the file named by +model_params at time zero. Lines that begin with # are comments. A missing, repeated or unknown name stops the simulation with an error. benches/model_fft.py writes the file from its block runs at the run's corner and seed and prints every figure's source. model/ht_model_typical.txt was written by that bench at tt_1v80_27 without mismatch.

| Figure | Unit | Block run |
|---|---|---|
| seed | | seed of the model's noise |
| ktc_sigma_v | V | kT/C of both plates, from an AC analysis of the DAC deck |
| switch_offset_v, switch_gain, switch_square_per_v, switch_cube_per_v2 | V, 1, 1/V, 1/V² | fit of the held error against the input (switch deck) |
| switch_lag_ns, switch_lag_square_ns_per_v2 | ns, ns/V² | lag of the held value behind the input (switch deck) |
| dac_settled_p0 to dac_settled_p8, dac_settled_n0 to dac_settled_n8 | V | plate difference of each step one loop step after it (DAC deck) |
| dac_partial_p0 to dac_partial_p8, dac_partial_n0 to dac_partial_n8 | V | the same at the DAC delay after the bit input |
| comparator_trip_v | V | trip point after the trim search (comparator deck) |
| comparator_noise_v | V rms | benches/noise.sp |
| decision_t0_ns, decision_tau_ns | ns | fit of timed decisions (comparator deck) |
| ready_lead_ns, comparator_reset_ns, loop_fall_ns, loop_settle_ns, loop_start_ns, clk_to_track_ns, track_set_ns, clk_pulse_ns | ns | loop deck |

## Testbench

model/ht_model_tb.sv resets the model, runs clk at 1 MHz with its first rising edge at 300 ns and writes each code to the file named by +codes as eoc rises. +mode=sine drives a coherent sine (+samples, +cycles, +amplitude) as chords, every 100 ns and every 2 ns from 30 ns before each sampling edge to 6 ns after it, so that the input is within 6 µV of the sine wherever the model reads it. +mode=ramp a slow ramp (+ramp_low, +ramp_high), and +mode=list one level a sample from the file named by +levels. The ramp and the list step once a period, 400 ns before the sampling edge, with no slope. It stops with an error when fewer codes than sampling edges come out.
