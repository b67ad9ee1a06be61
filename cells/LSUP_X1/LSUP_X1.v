// LSUP_X1 functional model
`timescale 1ns / 1ps
`default_nettype none

module LSUP_X1 (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VDDH,
    inout wire VSS,
`endif
    input  wire A,
    output wire X
);
    assign X = A;
endmodule

`default_nettype wire
