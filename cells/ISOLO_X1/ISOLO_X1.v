// ISOLO_X1 functional model
`timescale 1ns / 1ps
`default_nettype none

module ISOLO_X1 (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VSS,
`endif
    input  wire A,
    input  wire ISO,
    output wire X
);
    assign X = A & ~ISO;
endmodule

`default_nettype wire
