// A small celsi_logic for tests/test_synth.py, typed in: a combinational loop (p through q back to p), which
// yosys's check must report as a logic loop; one flip-flop after it.
`timescale 1ns / 1ps
`default_nettype none

module celsi_logic (
    input  wire logic clk,
    input  wire logic a,
    input  wire logic b,
    output logic      y
);
    logic p, q;
    assign p = a ^ q;
    assign q = p & b;
    always_ff @(posedge clk) y <= q;
endmodule

`default_nettype wire
