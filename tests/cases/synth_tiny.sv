// A small celsi_logic for tests/test_synth.py, typed in: flow/quick_synth.tcl run on it (with rtl/clk_gate.sv)
// must find four flip-flops (a plain one, one reset, one set, one on the gated clock), one latch (always_latch),
// one clock gate (the kit's sky130_fd_sc_hd__dlclkp_1 in clk_gate's SYNTHESIS view) and no logic loop.
`timescale 1ns / 1ps
`default_nettype none

module celsi_logic (
    input  wire logic clk,
    input  wire logic rst,
    input  wire logic d,
    input  wire logic en,
    output logic      q_plain,
    output logic      q_reset,
    output logic      q_set,
    output logic      q_latch,
    output logic      q_gated
);
    always_ff @(posedge clk) q_plain <= d;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) q_reset <= 1'b0;
        else     q_reset <= d ^ q_reset;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) q_set <= 1'b1;
        else     q_set <= ~(d & q_set);
    end
    always_latch begin
        if (en) q_latch = d;
    end
    logic gclk;
    clk_gate u_cg (.clk(clk), .en(en), .gclk(gclk));
    always_ff @(posedge gclk) q_gated <= ~q_gated;
endmodule

`default_nettype wire
