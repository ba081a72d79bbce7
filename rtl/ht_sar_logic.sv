// hydrotrim SAR conversion logic

module ht_sar_logic (
    input  logic       ready,
    input  logic       outp,
    input  logic       track,
    input  logic       rst_n,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic       done,
    output logic [9:0] data,
    output logic       eoc
);

    // The SAR state is cleared while tracking and during reset.
    logic sar_rst_n;
    assign sar_rst_n = rst_n & ~track;

    // Bit k + 1 is decided once dp[k] or dn[k] is set, so dp and dn double as the pointer.
    logic [9:0] decided;
    assign decided = {1'b1, dp | dn};

    logic lsb_bit;
    logic lsb_decided;

    // decide bits 9 to 1, one DAC step each
    always_ff @(posedge ready or negedge sar_rst_n) begin
        if (!sar_rst_n) begin
            dp <= '0;
            dn <= '0;
        end else begin
            for (int k = 0; k < 9; k++) begin
                if (decided[k + 1] && !decided[k]) begin
                    dp[k] <= outp;
                    dn[k] <= ~outp;
                end
            end
        end
    end

    // decide bit 0 with no DAC step
    always_ff @(posedge ready or negedge sar_rst_n) begin
        if (!sar_rst_n) begin
            lsb_bit     <= 1'b0;
            lsb_decided <= 1'b0;
        end else if (decided[0] && !lsb_decided) begin
            lsb_bit     <= outp;
            lsb_decided <= 1'b1;
        end
    end

    // raise done one clock-to-Q after the LSB decision
    always_ff @(posedge lsb_decided or negedge sar_rst_n) begin
        if (!sar_rst_n) done <= 1'b0;
        else            done <= 1'b1;
    end

    // load the code at done
    always_ff @(posedge done or negedge rst_n) begin
        if (!rst_n) data <= '0;
        else        data <= {dp, lsb_bit};
    end

    // Set eoc at the valid cycle's ready. It is cleared asynchronously once the next
    // conversion starts (track and done both low), which happens at the sampling edge.
    logic eoc_rst_n;
    assign eoc_rst_n = rst_n & (track | done);

    always_ff @(posedge ready or negedge eoc_rst_n) begin
        if (!eoc_rst_n) eoc <= 1'b0;
        else            eoc <= done;
    end

endmodule
