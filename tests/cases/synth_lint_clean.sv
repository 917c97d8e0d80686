// A small celsi_logic for tests/test_synth.py, typed in: no warning of verilator --lint-only -Wall, so that
// flow/lint.sh passes it.
`timescale 1ns / 1ps
// a test input named synth_* (tests/cases/'s rule), its module named celsi_logic (flow/lint.sh's top)
/* verilator lint_off DECLFILENAME */
`default_nettype none

module celsi_logic (
    input  wire logic clk,
    input  wire logic d,
    output logic      q
);
    always_ff @(posedge clk) q <= d;
endmodule

`default_nettype wire
