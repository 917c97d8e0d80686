// reset_sync: reset synchroniser, asserted at once (asynchronously), released on the second active
//   clock edge after rst_in falls, so every flip-flop of the domain leaves reset on the same edge.
// Ports:  clk (the domain's clock), rst_in (active high, any domain), rst_out (active high).
// Parameters: NEGEDGE, 1 to release on falling clock edges (the receive FIFO's write side).
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module reset_sync #(
    parameter bit NEGEDGE = 1'b0   // 1: a falling-edge domain
) (
    input  wire logic clk,
    input  wire logic rst_in,
    output logic      rst_out
);
    logic meta;
    generate
        if (NEGEDGE) begin : g_neg
            always_ff @(negedge clk or posedge rst_in) begin
                if (rst_in) {rst_out, meta} <= 2'b11;
                else        {rst_out, meta} <= {meta, 1'b0};
            end
        end else begin : g_pos
            always_ff @(posedge clk or posedge rst_in) begin
                if (rst_in) {rst_out, meta} <= 2'b11;
                else        {rst_out, meta} <= {meta, 1'b0};
            end
        end
    endgenerate
endmodule

`default_nettype wire
