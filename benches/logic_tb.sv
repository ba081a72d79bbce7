// Conversion logic bench around the real-number model

`timescale 1ns / 1fs

module logic_tb;

    localparam real PERIOD = 1000.0;
    localparam real CLOCK_RISE = 300.0;
    localparam real RESET_RELEASE = 200.0;
    localparam real RESET_TIME = 250.0;
    localparam real GLITCH = 5.0;
    localparam real TRACK_DELAY = 2.0;
    localparam real DATA_QUIET = 12.0;
    localparam integer CYCLES = 11;
    localparam integer DECISIONS = 10;
    localparam integer REPORTED = 20;

    // injected states: decision 1 to 11 (11 is the valid cycle), between decision k and k + 1, done, tracking
    localparam integer STATES = CYCLES + (CYCLES - 1) + 2;
    localparam integer AT_DONE = 2 * CYCLES - 1;
    localparam integer AT_TRACK = 2 * CYCLES;

    real vin = 0.0;
    logic clk = 1'b0, rst_n = 1'bx;
    logic [9:0] data;
    logic eoc;
    integer seed = 7;

    ht_converter_model dut (.vin(vin), .clk(clk), .rst_n(rst_n), .data(data), .eoc(eoc));

    integer errors = 0, checks = 0, conversions = 0, ignored_falls = 0, resets = 0;

    task automatic fail(input string message);
        errors = errors + 1;
        if (errors <= REPORTED) $display("logic_tb: error at %.3f ns: %s", $realtime, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks = checks + 1;
        if (condition !== 1'b1) fail(message);
    endtask

    // clock, retimed from an injected falling edge
    // A falling edge that the bench injects becomes the clock's new phase, as a clock whose period
    // was cut short, so the next regular falling edge comes one period after it.
    real next_fall = CLOCK_RISE + PERIOD / 2.0;

    initial begin : clock
        forever begin : period
            #(next_fall - PERIOD / 2.0 - $realtime) clk = 1'b1;
            #(next_fall - $realtime) clk = 1'b0;
            next_fall = next_fall + PERIOD;
        end
    end

    task automatic inject_fall();
        logic high;
        high = clk;
        next_fall = $realtime + (high === 1'b1 ? 0.0 : GLITCH) + PERIOD;
        disable clock.period;
        if (high !== 1'b1) begin
            clk = 1'b1;
            #(GLITCH);
        end
        clk = 1'b0;
    endtask

    task automatic inject_reset();
        resets = resets + 1;
        rst_n = 1'b0;
        #(RESET_TIME);
        rst_n = 1'b1;
    endtask

    // input: a new level early in every track phase
    always @(posedge dut.track) begin
        #(50.0);
        vin = 2.5e-6 * $dist_uniform(seed, 0, 1000000) - 1.25;
    end

    // conversion record
    logic active = 1'b0, ended = 1'b0;
    integer readies = 0, clk_comps = 0;
    logic [9:0] decided;
    real data_changed = -1.0e9;

    always @(negedge dut.track) begin
        if (rst_n === 1'b1) begin
            if (active && !ended) fail("a conversion started before the previous one ended");
            active = 1'b1;
            ended = 1'b0;
            readies = 0;
            clk_comps = 0;
            decided = 'x;
        end
    end

    always @(posedge dut.clk_comp) begin
        check(rst_n === 1'b1, "clk_comp rose during reset");
        check(active && dut.track === 1'b0, "clk_comp rose outside a conversion");
        clk_comps = clk_comps + 1;
    end

    always @(posedge dut.ready) begin
        check(rst_n === 1'b1, "ready rose during reset");
        check(active && dut.track === 1'b0, "ready rose outside a conversion");
        readies = readies + 1;
        if (readies <= DECISIONS) decided[DECISIONS - readies] = dut.outp;
    end

    // code, cycles and data quiet at eoc
    always @(posedge eoc) begin
        check(active && !ended, "eoc rose without a conversion");
        check(readies == CYCLES, $sformatf("eoc rose after %0d comparator cycles", readies));
        check(clk_comps == CYCLES, $sformatf("eoc rose after %0d clk_comp pulses", clk_comps));
        check(data === decided, $sformatf("data %0d, the decisions give %0d", data, decided));
        check($realtime - data_changed >= DATA_QUIET,
              $sformatf("data changed %.2f ns before eoc rose", $realtime - data_changed));
        ended = 1'b1;
        conversions = conversions + 1;
    end

    always @(data) begin
        if (rst_n === 1'b1) begin
            check(eoc === 1'b0, "data changed while eoc was high");
            data_changed = $realtime;
        end
    end

    always @(posedge dut.track) begin
        if (active) begin
            check(ended, "tracking started before eoc");
            check(readies == CYCLES, $sformatf("tracking started after %0d comparator cycles", readies));
        end
    end

    // eoc falls only at a sampling edge or in reset
    logic sampling = 1'b0;

    always @(negedge eoc) begin
        check(sampling || rst_n === 1'b0, "eoc fell before the next sampling edge");
    end

    // clk falling edges: sample while tracking, ignored while converting
    logic skipping = 1'b0;
    integer skip_from = 0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && dut.track === 1'b1) begin
            if (skipping) begin
                check(conversions - skip_from == 1, $sformatf(
                      "%0d codes between an ignored clk fall and the next sampling edge, expected 1",
                      conversions - skip_from));
                skipping = 1'b0;
            end
            sampling = 1'b1;
            #(TRACK_DELAY);
            sampling = 1'b0;
            check(dut.track === 1'b0, "track did not fall at a sampling edge");
        end else if (rst_n === 1'b1 && active && !ended) begin
            ignored_falls = ignored_falls + 1;
            skipping = 1'b1;
            skip_from = conversions;
        end
    end

    // reset: clears data and eoc at once, stops the loop, and holds track low
    always @(negedge rst_n) begin
        active = 1'b0;
        skipping = 1'b0;
        #(0.001);
        check(data === 10'd0 && eoc === 1'b0, "reset did not clear data and eoc");
        check(dut.clk_comp === 1'b0, "reset did not stop clk_comp");
    end

    always @(data or eoc or dut.dp or dut.dn) begin
        if (rst_n === 1'b0 && $realtime > 0.0) begin
            #(0.001);
            if (rst_n === 1'b0)
                check(data === 10'd0 && eoc === 1'b0 && dut.dp === 9'd0 && dut.dn === 9'd0,
                      "data, eoc, dp or dn left zero during reset");
        end
    end

    always @(posedge dut.track) begin
        check(rst_n === 1'b1, "track rose during reset");
    end

    // after release, tracking starts at the first clk rising edge
    logic released = 1'b0;
    real first_rise = 0.0;

    always @(posedge rst_n) released = 1'b1;

    always @(posedge clk) begin
        if (released && rst_n === 1'b1) begin
            released = 1'b0;
            first_rise = $realtime;
            check(dut.track === 1'b0, "track rose before the first clk rising edge after reset");
            #(TRACK_DELAY);
            check(dut.track === 1'b1, "track did not rise at the first clk rising edge after reset");
        end
    end

    always @(posedge dut.track) begin
        if (released) fail("track rose after reset before any clk rising edge");
    end

    // one conversion with a clk fall or a reset injected in one state
    task automatic inject_in(input integer state, input logic reset);
        @(negedge dut.track);
        if (state < CYCLES) begin
            repeat (state + 1) @(posedge dut.clk_comp);
            #(1.0);
        end else if (state < AT_DONE) begin
            repeat (state - CYCLES + 1) @(posedge dut.ready);
            @(negedge dut.ready);
            #(1.0);
        end else if (state == AT_DONE) begin
            @(posedge dut.done);
        end else begin
            @(posedge dut.track);
            #(100.0);
        end
        if (reset) inject_reset();
        else inject_fall();
    endtask

    // schedule: two clean conversions after every injection
    initial begin : schedule
        #(1.0) rst_n = 1'b0;
        #(RESET_RELEASE - 1.0) rst_n = 1'b1;
        repeat (3) @(posedge eoc);
        for (int reset = 0; reset < 2; reset++) begin
            for (int state = 0; state < STATES; state++) begin
                inject_in(state, reset[0]);
                repeat (2) @(posedge eoc);
            end
        end
        repeat (2) @(posedge dut.track);
        finish();
    end

    initial begin : watchdog
        #(400.0 * PERIOD);
        fail("the schedule did not finish");
        finish();
    end

    task automatic finish();
        // a bench that checked too little fails
        if (conversions < 3 + 4 * STATES) fail($sformatf("only %0d conversions", conversions));
        if (ignored_falls < STATES - 1) fail($sformatf("only %0d ignored clk falls", ignored_falls));
        $display("logic_tb: %0d conversions, %0d ignored clk falls, %0d resets, %0d checks",
                 conversions, ignored_falls, resets, checks);
        $display("errors = %0d", errors);
        $finish;
    endtask

endmodule
