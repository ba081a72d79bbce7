// hydrotrim analog model

`timescale 1ns / 1fs

module ht_analog_model (
    input  real        vin,
    input  real        vin_slope,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [8:0] dp,
    input  logic [8:0] dn,
    input  logic       done,
    output logic       track,
    output logic       ready,
    output logic       outp,
    output logic       clk_comp
);

    // Every figure comes from the bench's block runs, read from +model_params=FILE at time zero.
    // Voltages are differential, V(top_p) - V(top_n) or V(vinp) - V(vinn), and times are in ns.
    localparam real UNSET = -1.0e30;

    integer seed;
    real ktc_sigma = UNSET;
    real switch_offset = UNSET, switch_gain = UNSET, switch_square = UNSET, switch_cube = UNSET;
    real switch_lag = UNSET, switch_lag_square = UNSET;
    real dac_settled_p[0:8], dac_partial_p[0:8], dac_settled_n[0:8], dac_partial_n[0:8];
    real trip = UNSET, comparator_noise = UNSET;
    real decision_t0 = UNSET, decision_tau = UNSET, ready_lead = UNSET, comparator_reset = UNSET;
    real loop_fall = UNSET, loop_settle = UNSET, loop_start = UNSET;
    real clk_to_track = UNSET, track_set = UNSET, clk_pulse = UNSET;

    // read the block figures
    initial begin : read_figures
        string path, line, name;
        real value;
        integer file, fields, seed_given;
        seed_given = 0;
        for (int k = 0; k < 9; k++) begin
            dac_settled_p[k] = UNSET;
            dac_partial_p[k] = UNSET;
            dac_settled_n[k] = UNSET;
            dac_partial_n[k] = UNSET;
        end
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "ht_analog_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ht_analog_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2) $fatal(1, "ht_analog_model: %s: garbled line %s", path, line);
            if (dac_bit(name, "dac_settled_p") >= 0)
                dac_settled_p[dac_bit(name, "dac_settled_p")] = fresh(dac_settled_p[dac_bit(name, "dac_settled_p")], value, name);
            else if (dac_bit(name, "dac_partial_p") >= 0)
                dac_partial_p[dac_bit(name, "dac_partial_p")] = fresh(dac_partial_p[dac_bit(name, "dac_partial_p")], value, name);
            else if (dac_bit(name, "dac_settled_n") >= 0)
                dac_settled_n[dac_bit(name, "dac_settled_n")] = fresh(dac_settled_n[dac_bit(name, "dac_settled_n")], value, name);
            else if (dac_bit(name, "dac_partial_n") >= 0)
                dac_partial_n[dac_bit(name, "dac_partial_n")] = fresh(dac_partial_n[dac_bit(name, "dac_partial_n")], value, name);
            else if (name == "seed") begin
                if (seed_given) $fatal(1, "ht_analog_model: %s: seed given twice", path);
                seed = $rtoi(value);
                seed_given = 1;
            end
            else if (name == "ktc_sigma_v") ktc_sigma = fresh(ktc_sigma, value, name);
            else if (name == "switch_offset_v") switch_offset = fresh(switch_offset, value, name);
            else if (name == "switch_gain") switch_gain = fresh(switch_gain, value, name);
            else if (name == "switch_square_per_v") switch_square = fresh(switch_square, value, name);
            else if (name == "switch_cube_per_v2") switch_cube = fresh(switch_cube, value, name);
            else if (name == "switch_lag_ns") switch_lag = fresh(switch_lag, value, name);
            else if (name == "switch_lag_square_ns_per_v2") switch_lag_square = fresh(switch_lag_square, value, name);
            else if (name == "comparator_trip_v") trip = fresh(trip, value, name);
            else if (name == "comparator_noise_v") comparator_noise = fresh(comparator_noise, value, name);
            else if (name == "decision_t0_ns") decision_t0 = fresh(decision_t0, value, name);
            else if (name == "decision_tau_ns") decision_tau = fresh(decision_tau, value, name);
            else if (name == "ready_lead_ns") ready_lead = fresh(ready_lead, value, name);
            else if (name == "comparator_reset_ns") comparator_reset = fresh(comparator_reset, value, name);
            else if (name == "loop_fall_ns") loop_fall = fresh(loop_fall, value, name);
            else if (name == "loop_settle_ns") loop_settle = fresh(loop_settle, value, name);
            else if (name == "loop_start_ns") loop_start = fresh(loop_start, value, name);
            else if (name == "clk_to_track_ns") clk_to_track = fresh(clk_to_track, value, name);
            else if (name == "track_set_ns") track_set = fresh(track_set, value, name);
            else if (name == "clk_pulse_ns") clk_pulse = fresh(clk_pulse, value, name);
            else $fatal(1, "ht_analog_model: %s: unknown figure %s", path, name);
        end
        $fclose(file);

        // refuse a file that leaves a figure out
        if (!seed_given) $fatal(1, "ht_analog_model: %s: no seed", path);
        for (int k = 0; k < 9; k++)
            if (dac_settled_p[k] == UNSET || dac_partial_p[k] == UNSET
                    || dac_settled_n[k] == UNSET || dac_partial_n[k] == UNSET)
                $fatal(1, "ht_analog_model: %s: no DAC weights for bit %0d", path, k);
        if (ktc_sigma == UNSET || switch_offset == UNSET || switch_gain == UNSET || switch_square == UNSET
                || switch_cube == UNSET || switch_lag == UNSET || switch_lag_square == UNSET
                || trip == UNSET || comparator_noise == UNSET || decision_t0 == UNSET
                || decision_tau == UNSET || ready_lead == UNSET || comparator_reset == UNSET
                || loop_fall == UNSET || loop_settle == UNSET || loop_start == UNSET
                || clk_to_track == UNSET || track_set == UNSET || clk_pulse == UNSET)
            $fatal(1, "ht_analog_model: %s: a block figure is missing", path);
        if (switch_lag <= 0 || decision_tau <= 0)
            $fatal(1, "ht_analog_model: %s: switch_lag_ns and decision_tau_ns must be positive", path);
    end

    // bit of a DAC figure's name after its prefix, or -1 for another name
    function automatic integer dac_bit(string name, string prefix);
        integer index;
        dac_bit = -1;
        if (name.len() > prefix.len() && name.substr(0, prefix.len() - 1) == prefix) begin
            if ($sscanf(name.substr(prefix.len(), name.len() - 1), "%d", index) != 1 || index < 0 || index > 8)
                $fatal(1, "ht_analog_model: no DAC bit in %s", name);
            dac_bit = index;
        end
    endfunction

    function automatic real fresh(real current, real value, string name);
        if (current != UNSET) $fatal(1, "ht_analog_model: %s given twice", name);
        fresh = value;
    endfunction

    function real normal();
        normal = 1.0e-6 * $dist_normal(seed, 0, 1000000);
    endfunction

    // input as a piecewise-linear signal
    // Each update gives the input's value and its slope until the next update, so that a testbench can
    // follow a sine with short chords near the sampling edges and a stepped input stays flat.
    real input_time = 0.0, input_value = 0.0, input_slope = 0.0;

    function automatic real input_at(real when);
        input_at = input_value + input_slope * (when - input_time);
    endfunction

    // sampling switches
    // While tracking, the plates follow the input as a first-order lag. On a linear stretch they settle
    // to the input less lag times slope, and the rest, the settling error, decays with the switch's
    // time constant. The plates start each track phase from the held value, since the DAC returns to
    // rest as tracking starts.
    real held = 0.0, settling_time = 0.0, settling_error = 0.0;

    function automatic real settling_at(real when);
        settling_at = settling_error * $exp(-(when - settling_time) / switch_lag);
    endfunction

    function automatic real tracked_at(real when);
        tracked_at = input_at(when) - switch_lag * input_slope;
    endfunction

    always @(vin or vin_slope) begin : input_update
        real plate, now;
        now = $realtime;
        plate = tracked_at(now) + settling_at(now);
        input_time = now;
        input_value = vin;
        input_slope = vin_slope;
        if (track === 1'b1) begin
            settling_time = now;
            settling_error = plate - tracked_at(now);
        end
    end

    always @(posedge track) begin
        settling_time = $realtime;
        settling_error = held - tracked_at($realtime);
    end

    always @(negedge track) begin : sample
        real now, level, lag;
        now = $realtime;
        level = input_at(now);
        lag = switch_lag + switch_lag_square * level * level;
        held = level + switch_offset + switch_gain * level + switch_square * level * level
               + switch_cube * level * level * level - lag * input_slope + settling_at(now)
               + ktc_sigma * normal();
    end

    // capacitor DAC
    // Each weight is the plate difference that one bit's step gives with the split array, its top-plate
    // parasitic and the reference network. The latest step is seen as it stands after the loop's DAC
    // delay, every earlier one settled.
    // The SAR sets one bit half at a time from bit 8 down, so each new step is found from the
    // bits that were clear before, and the sum is kept as it goes.
    real settled = 0.0, latest_settled = 0.0, latest_partial = 0.0;
    logic [8:0] moved = 9'b0;

    always @(dp or dn) begin : dac_steps
        logic [8:0] now_moved, added;
        integer k;
        now_moved = dp | dn;
        added = now_moved & ~moved;
        if ((moved & ~now_moved) != 9'b0 || $countones(added) > 1 || $isunknown(now_moved)) begin
            // a reset or an unusual state: rebuild the sum from every bit
            settled = 0.0;
            latest_settled = 0.0;
            latest_partial = 0.0;
            for (k = 8; k >= 0; k = k - 1) begin
                if (dp[k] === 1'b1 || dn[k] === 1'b1) begin
                    settled = settled + latest_settled;
                    latest_settled = (dp[k] === 1'b1 ? dac_settled_p[k] : 0.0)
                                     + (dn[k] === 1'b1 ? dac_settled_n[k] : 0.0);
                    latest_partial = (dp[k] === 1'b1 ? dac_partial_p[k] : 0.0)
                                     + (dn[k] === 1'b1 ? dac_partial_n[k] : 0.0);
                end
            end
        end else if (added != 9'b0) begin
            k = $clog2(added);
            settled = settled + latest_settled;
            latest_settled = dp[k] ? dac_settled_p[k] : dac_settled_n[k];
            latest_partial = dp[k] ? dac_partial_p[k] : dac_partial_n[k];
        end
        moved = $isunknown(now_moved) ? 9'b0 : now_moved;
    end

    // comparator
    // A decision takes t0 + tau ln(1 V / |v|) from clk_comp to ready, and outp leads ready.
    real overdrive, decision_time;

    initial begin
        outp = 1'b0;
        ready = 1'b0;
    end

    always @(posedge clk_comp) begin : decide
        disable comparator_clear;
        overdrive = held + settled + latest_partial - trip + comparator_noise * normal();
        decision_time = decision_t0 + decision_tau * $ln(1.0 / ((overdrive > 0 ? overdrive : -overdrive) + 1.0e-15));
        #((decision_time > ready_lead ? decision_time - ready_lead : 0.0));
        outp = overdrive > 0;
        #(ready_lead);
        ready = 1'b1;
    end

    always @(negedge clk_comp) begin : comparator_clear
        disable decide;
        #(comparator_reset);
        outp = 1'b0;
        ready = 1'b0;
    end

    // loop clock
    // hold_n falls soon after ready rises and rises a DAC settling delay after ready falls;
    // start_n rises a start delay after stop falls and falls at once.
    logic hold_n, start_n, stop;

    assign #(loop_settle, loop_fall) hold_n = ~ready;
    assign #(loop_start, 0.0) start_n = ~stop;
    assign clk_comp = hold_n & start_n;

    // track-clock generator
    // A clk falling edge resets the track latch and a set comes from the armed valid cycle's ready, or
    // from the first clk rising edge after reset. A reset wins a tie.
    logic fall = 1'b0, rise = 1'b0, latch, started, armed;
    logic set, clear, idle;

    always @(negedge clk) begin
        fall = 1'b1;
        #(clk_pulse);
        fall = 1'b0;
    end

    always @(posedge clk) begin
        if (idle === 1'b1) begin
            rise = 1'b1;
            #(clk_pulse);
            rise = 1'b0;
        end
    end

    assign set = (ready & armed) | rise;
    assign clear = fall | ~rst_n;

    always @* begin
        if (clear) latch = 1'b0;
        else if (set) latch = 1'b1;
    end

    assign #(track_set, clk_to_track) track = latch;

    always @* begin
        if (!rst_n) started = 1'b0;
        else if (track) started = 1'b1;
    end

    assign idle = ~track & ~started;
    assign stop = track | ~started;

    always @(posedge clk_comp) armed <= done;

endmodule
