// SABL_AND2 functional model
`timescale 1ns / 1ps
`default_nettype none

module SABL_AND2 (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VSS,
`endif
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
    input  wire CLK,
    output wire Y,
    output wire Y_N
);
    assign Y = CLK & A & B;
    assign Y_N = CLK & (B_N | A_N & B);
endmodule

`default_nettype wire
