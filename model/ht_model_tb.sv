// hydrotrim model testbench

`timescale 1ns / 1fs

module ht_model_tb;

    localparam real PERIOD = 1000.0;
    localparam real CLOCK_RISE = 300.0;
    localparam real RESET_RELEASE = 200.0;
    localparam real PI = 3.14159265358979;

    // test settings from plusargs
    string mode, codes_path, levels_path;
    real levels[0:65535];
    integer samples, cycles, codes_file;
    real amplitude, ramp_low, ramp_high;

    real vin = 0.0, vin_slope = 0.0;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [9:0] data;
    logic eoc;

    ht_converter_model dut (.vin(vin), .vin_slope(vin_slope), .clk(clk), .rst_n(rst_n), .data(data), .eoc(eoc));

    function automatic real sampling_edge(integer index);
        sampling_edge = CLOCK_RISE + PERIOD / 2.0 + index * PERIOD;
    endfunction

    // sine or ramp at a time
    function automatic real level(real when);
        real span;
        span = sampling_edge(samples - 1) - sampling_edge(0);
        if (mode == "sine")
            level = amplitude * $sin(2.0 * PI * cycles * (when - sampling_edge(0)) / (samples * PERIOD));
        else if (mode == "list")
            level = levels[$rtoi($floor((when - sampling_edge(0)) / PERIOD + 0.5))];
        else
            level = ramp_low + (ramp_high - ramp_low) * (when - sampling_edge(0)) / span;
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "sine";
        if (!$value$plusargs("codes=%s", codes_path)) codes_path = "codes.txt";
        if (!$value$plusargs("samples=%d", samples)) samples = 4096;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2007;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.18;
        if (!$value$plusargs("ramp_low=%f", ramp_low)) ramp_low = -1.21;
        if (!$value$plusargs("ramp_high=%f", ramp_high)) ramp_high = 1.21;
        if (mode != "sine" && mode != "ramp" && mode != "list")
            $fatal(1, "ht_model_tb: mode must be sine, ramp or list");
        if (samples < 1 || samples > 65536) $fatal(1, "ht_model_tb: %0d samples", samples);
        if (mode == "list") read_levels();
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "ht_model_tb: cannot write %s", codes_path);
        $display("ht_model_tb: %s, %0d samples", mode, samples);
    end

    // read one input level a line for the list mode
    task automatic read_levels();
        integer file, count;
        real value;
        if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "ht_model_tb: no +levels=FILE");
        file = $fopen(levels_path, "r");
        if (file == 0) $fatal(1, "ht_model_tb: cannot open %s", levels_path);
        count = 0;
        while ($fscanf(file, "%f", value) == 1) begin
            if (count < samples) levels[count] = value;
            count = count + 1;
        end
        $fclose(file);
        if (count != samples) $fatal(1, "ht_model_tb: %0d levels in %s for %0d samples", count, levels_path, samples);
    endtask

    // reset, then clk with its rising edge at 300 ns and falling edges that sample
    initial begin
        #(RESET_RELEASE) rst_n = 1'b1;
    end

    initial begin
        #(CLOCK_RISE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // Follow a sine with chords, every 100 ns and every 2 ns from 30 ns before each sampling edge to
    // 6 ns after it. A 2 ns chord stays within 6 uV of the sine, and the plates forget the 14 mV error
    // of a 100 ns chord long before the edge. A ramp or a list of levels steps once a period, 400 ns
    // before the edge, while the switches track.
    localparam real COARSE_STEP = 100.0;
    localparam real FINE_STEP = 2.0;
    localparam real FINE_LEAD = 30.0;
    localparam real FINE_TAIL = 6.0;

    function automatic real next_update(real when);
        real phase;
        phase = when - sampling_edge(0);
        phase = phase - PERIOD * $floor(phase / PERIOD);
        if (phase >= PERIOD - FINE_LEAD - 1.0e-6 || phase < FINE_TAIL - 1.0e-6)
            next_update = when + FINE_STEP;
        else if (phase < PERIOD - FINE_LEAD - COARSE_STEP)
            next_update = when + COARSE_STEP;
        else
            next_update = when + PERIOD - FINE_LEAD - phase;
    endfunction

    initial begin : drive_input
        real next;
        if (mode != "sine") begin
            vin = level(sampling_edge(0));
            #(sampling_edge(0) - 400.0);
            forever begin
                vin = level($realtime + 400.0);
                #(PERIOD);
            end
        end
        forever begin
            next = next_update($realtime);
            vin = level($realtime);
            vin_slope = (level(next) - vin) / (next - $realtime);
            #(next - $realtime);
        end
    end

    // write each code as eoc rises, and stop after the last
    integer written = 0;
    integer edge_index;

    always @(posedge eoc) begin
        $fdisplay(codes_file, "%0d", data);
        written = written + 1;
        if (written == samples) begin
            $fclose(codes_file);
            $display("ht_model_tb: wrote %0d codes to %s", written, codes_path);
            $finish;
        end
    end

    // fail when a conversion goes missing
    initial begin
        #(sampling_edge(samples) + PERIOD);
        $fatal(1, "ht_model_tb: %0d codes after %0d sampling edges", written, samples);
    end

endmodule
