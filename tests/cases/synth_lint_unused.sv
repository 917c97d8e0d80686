// A small celsi_logic for tests/test_synth.py, typed in: one warning of verilator --lint-only -Wall that
// flow/lint.vlt does not waive (UNUSEDSIGNAL, 'spare'), so that flow/lint.sh fails on it.
`timescale 1ns / 1ps
// a test input named synth_* (tests/cases/'s rule), its module named celsi_logic (flow/lint.sh's top)
/* verilator lint_off DECLFILENAME */
`default_nettype none

module celsi_logic (
    input  wire logic clk,
    input  wire logic d,
    output logic      q
);
    logic spare;
    always_ff @(posedge clk) q <= d;
    always_ff @(posedge clk) spare <= ~d;
endmodule

`default_nettype wire
