// clk_gate: clock gate, the kit's integrated clock-gating cell sky130_fd_sc_hd__dlclkp (a latch that is
//   transparent while clk is low, and an AND of its output with clk).
//
// Function: gclk = clk while en is 1, held low while en is 0. en is taken by the latch while clk is low
//   and held while clk is high, so that gclk has no glitch and every pulse of gclk is a whole pulse of
//   clk: en, from registers of clk's own rising edges (or logic after them), decides whether the next
//   rising edge of clk reaches gclk. The registers on gclk see the same rising edges as those on clk,
//   less the ones at which en was 0 (en set before an edge lets that edge through).
// Two views, one a file:
//   SYNTHESIS defined (the stock flow's read_slang has -D SYNTHESIS): the cell itself,
//     sky130_fd_sc_hd__dlclkp_1, which yosys keeps as the Liberty's black box and OpenSTA times (the
//     enable's setup and hold against clk at the cell's GATE pin).
//   otherwise (Icarus through cocotb, which defines no SYNTHESIS): a behavioural model of the same
//     function, a latch on en while clk is low and an AND; in zero-delay simulation gclk changes in the
//     same time step as clk, after it, through continuous assignment only, so the registers on gclk
//     sample the values from before the edge as those on clk do.
// Ports:  clk (the clock), en (enable, clk's domain), gclk (the gated clock).
// Parameters: none.
// Clocks: clk (its low phase opens the latch).
`timescale 1ns / 1ps
`default_nettype none

module clk_gate (
    input  wire logic clk,
    input  wire logic en,
    output logic      gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_dlclkp (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_latched;
    always_latch begin
        if (!clk) en_latched = en;
    end
    assign gclk = clk & en_latched;
`endif
endmodule

`default_nettype wire
