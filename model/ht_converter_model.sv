// hydrotrim converter model

`timescale 1ns / 1fs

module ht_converter_model (
    input  real        vin,
    input  real        vin_slope = 0.0,
    input  logic       clk,
    input  logic       rst_n,
    output logic [9:0] data,
    output logic       eoc
);

    logic       track, ready, outp, clk_comp, done;
    logic [8:0] dp, dn;

    ht_analog_model analog (
        .vin(vin), .vin_slope(vin_slope), .clk(clk), .rst_n(rst_n), .dp(dp), .dn(dn), .done(done),
        .track(track), .ready(ready), .outp(outp), .clk_comp(clk_comp)
    );

    ht_sar_logic sar (
        .ready(ready), .outp(outp), .track(track), .rst_n(rst_n), .dp(dp), .dn(dn), .done(done),
        .data(data), .eoc(eoc)
    );

endmodule
