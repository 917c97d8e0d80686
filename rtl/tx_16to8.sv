// tx_16to8: transmit 16:8 stage, the byte's eight 16-bit words at 125 MHz into 8-bit words at 250 MHz.
//
// Function: for each data bit i, the word to be sent in the next clk125 cycle, word_next[16i +: 16]
//   (presented a cycle ahead; word_next[16i] the first bit to send), becomes two 8-bit words on
//   ser_d[8i +: 8] for ser8's d0..d7 (ser_d[8i] = d0, sent first): the clk250 edge that coincides with
//   the clk125 edge takes it (a whole-cycle path from clk125's registers) and puts its low half out,
//   the next clk250 edge, in the middle of the clk125 cycle, puts its high half out, and the edge after
//   (the one that coincides with the next clk125 edge) takes the next word.
//   Two registers a bit hold the word: low, which is ser_d, and high. The coincident edge loads both
//   from word_next; the middle edge moves high into low. So ser_d is a register's output with a 2:1
//   select in front, and the word leaves on the edge that takes it, with no register stage of its own
//   (a stage there would cost half a word clock of latency: docs/logic.md, "Word latency").
//   Which clk250 edge is the middle one is found without sampling a clock: tog125 toggles on every
//   clk125 edge, and the clk250 side compares it with its own copy taken one clk250 edge before
//   (they differ on the middle edge only); that comparison, made on each edge for the next one (the
//   edges alternate), is registered (next_mid), so that the 16 BITS registers' selection comes from a
//   register. clk125 and clk250 come from one source, clk125 rising with every other clk250 rising edge
//   (the lane plan's clocks), so these are synchronous paths.
//   The strobe's fixed 1010 (ser_mux4 q0..q3 = 1 0 1 0) is put out as stb_q, a constant.
// Ports:  clk125, clk250, rst125 and rst250 (active high, each released on its own clock's edges by the
//   top), word_next[16*BITS-1:0] (clk125 domain, a cycle ahead), ser_d[8*BITS-1:0] (clk250 register
//   outputs: low), stb_q[3:0] (q0 = stb_q[0]).
// Parameters: BITS, the lanes (8: the byte's data lanes; 9: with the spare, lane 8); lane i's word is
//   word_next[16i +: 16], its ser8 word ser_d[8i +: 8].
// Clocks: clk125 (tog125 only), clk250 (everything else).
`timescale 1ns / 1ps
`default_nettype none

module tx_16to8 #(
    parameter int BITS = 8    // lanes: 8, or 9 with the spare
) (
    input  wire logic                 clk125,
    input  wire logic                 clk250,
    input  wire logic                 rst125,
    input  wire logic                 rst250,
    input  wire logic [16*BITS-1:0]   word_next,
    output logic      [8*BITS-1:0]    ser_d,
    output logic      [3:0]           stb_q
);
    logic        tog125;    // clk125 domain: toggles every word clock
    logic        tog250;    // clk250 copy of tog125, one clk250 edge old
    logic        next_mid;  // the next clk250 edge is the middle of a clk125 cycle
    logic [8*BITS-1:0] low;   // the half on ser_d now (eight bits a lane)
    logic [8*BITS-1:0] high;  // the high halves of the word taken on the last coincident edge

    always_ff @(posedge clk125 or posedge rst125) begin
        if (rst125) tog125 <= 1'b0;
        else        tog125 <= ~tog125;
    end

    always_ff @(posedge clk250 or posedge rst250) begin
        if (rst250) begin
            tog250   <= 1'b0;
            next_mid <= 1'b0;
            low      <= '0;
            high     <= '0;
        end else begin
            tog250   <= tog125;
            // this edge is the middle one when tog125 and tog250 differ; the next is then not
            next_mid <= ~(tog125 ^ tog250);
            if (next_mid) begin
                low <= high;
            end else begin
                for (int i = 0; i < BITS; i++) begin
                    low[8*i +: 8]  <= word_next[16*i +: 8];
                    high[8*i +: 8] <= word_next[16*i + 8 +: 8];
                end
            end
        end
    end

    assign ser_d = low;
    assign stb_q = 4'b0101;   // q0 = 1, q1 = 0, q2 = 1, q3 = 0
endmodule

`default_nettype wire
