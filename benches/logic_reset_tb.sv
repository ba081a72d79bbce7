// Conversion logic reset from power-up

`timescale 1ns / 1fs

module logic_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam real CLOCK_RISE = 300.0;
    localparam real RESET_RELEASE = 200.0;

    real vin = 0.0;
    logic clk = 1'b0, rst_n = 1'bx;
    logic [9:0] data;
    logic eoc;

    ht_converter_model dut (.vin(vin), .clk(clk), .rst_n(rst_n), .data(data), .eoc(eoc));

    integer unknown = 0, checked = 0;

    // count unknown bits on every output of the logic and the model's loop
    task automatic count_unknown(input string when);
        logic [33:0] outputs;
        integer found;
        outputs = {data, eoc, dut.done, dut.dp, dut.dn, dut.track, dut.ready, dut.outp, dut.clk_comp};
        found = 0;
        for (int k = 0; k < $bits(outputs); k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found = found + 1;
        $display("logic_reset_tb: %s: data %b eoc %b done %b dp %b dn %b track %b ready %b outp %b clk_comp %b, %0d unknown",
                 when, data, eoc, dut.done, dut.dp, dut.dn, dut.track, dut.ready, dut.outp, dut.clk_comp, found);
        unknown = unknown + found;
        checked = checked + 1;
    endtask

    // Drive rst_n low just after power-up, as a reset pin settles, and hold it. A level that is
    // already low at time zero gives no edge, so no register would ever see it in simulation.
    initial begin
        #(1.0) rst_n = 1'b0;
        vin = 0.3;
        #(RESET_RELEASE - 2.0);
        count_unknown("in reset");
        #(1.0) rst_n = 1'b1;
        #(1.0);
        count_unknown("after release");
        #(CLOCK_RISE - RESET_RELEASE + 10.0);
        count_unknown("tracking");
        @(posedge eoc);
        #(1.0);
        count_unknown("after the first conversion");
        @(posedge eoc);
        #(1.0);
        count_unknown("after the second conversion");
        if (checked != 5) unknown = unknown + 1;
        $display("unknown_outputs = %0d", unknown);
        $finish;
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

    initial begin
        #(5.0 * PERIOD);
        $display("logic_reset_tb: no conversion ended");
        $display("unknown_outputs = %0d", unknown + 1);
        $finish;
    end

endmodule
