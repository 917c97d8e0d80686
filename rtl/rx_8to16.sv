// rx_8to16: receive 8:16 stage with per-bit word alignment (bit slip), clk250 into clk125.
//
// Function: the crossing gives one 8-bit des8 word a data bit each clk250 edge (bit 0 the oldest): rd,
//   the entry that the next clk250 edge reads, and rd_w, the entry that the next clk125 edge reads (the
//   same entry at that edge, from a read select registered on clk125). At a clk125 edge the four latest
//   entries of bit i are
//       e0 = rd_w[i] (the entry this edge reads), e1 = w1[i] (read on the middle clk250 edge, the one
//       between two clk125 edges), e2 and e3 (read on the edge before and the middle edge before that,
//       kept in prev[i] since that edge),
//   and the 32-bit window win = {e0, e1, e2, e3} (win[0] the oldest bit, e3[0]) holds the 32 most
//   recent bits. The word register takes
//       word[i] = win[slip_i + 1 +: 16]      slip_i = 0..15
//   so that every one of the 16 word alignments is reachable and a word leaves on the first clk125
//   edge at which its newest bit has been read (slip 15 takes the newest 16 bits, 8 to 15 take bits of
//   e0, 0 to 7 only registered bits); the slips mean what they meant with the AND-OR select before
//   (the same trained slips). Training sets each slip so that word[i] equals the 16-bit word that was
//   sent (word[i][0] the first bit sent). A slip change shows in word on the next clk125 edge.
//   The select is a shifter of four stages of 2:1 selects on the slip's own bits, by 8, 4, 2 and 1
//   (23, 19, 17 and 16 selects a data bit), with no decode of the slip; win[0] is never taken, so prev
//   keeps e2 and e3[7:1] (15 bits a data bit).
// Timing: w1 takes rd on every clk250 edge (its value at the clk125 edges is the middle edge's entry);
//   e0 comes from the ring through rd_w, whose select is a clk125 register, so that the path from the
//   select through the shifter into word is a whole word clock, and the path from the ring is bounded
//   to 7.5 ns from the entry's write in the flow, like the crossing's own read. From w1 (clk250, the
//   middle edge) into word is half a word clock through the four stages.
// Ports:  clk250, clk125, rst125 (active high, for word: rx_data leaves reset defined; w1 and prev are
//   data registers with no reset, filled from the crossing's reset ring while the clocks run),
//   rd[63:0] and rd_w[63:0] (the crossing's rd_data and rd_word, bit i at [8i +: 8]), slip[31:0]
//   (4 bits a data bit, slip[4i +: 4]), word[127:0] (clk125 registers, word[16i +: 16]).
// Clocks: clk250 (w1), clk125 (prev, word).
`timescale 1ns / 1ps
`default_nettype none

module rx_8to16 (
    input  wire logic         clk250,
    input  wire logic         clk125,
    input  wire logic         rst125,
    input  wire logic [63:0]  rd,
    input  wire logic [63:0]  rd_w,
    input  wire logic [31:0]  slip,
    output logic      [127:0] word
);
    logic [63:0]  w1;     // the entry read on the last clk250 edge (8 bits a data bit)
    logic [119:0] prev;   // {e2, e3[7:1]} of the next clk125 edge: {rd_w, w1[7:1]} of this one (15 a bit)

    // word = win[s + 1 +: 16] by four stages of 2:1 selects: a[k] = win[k + 8 s3], b[k] = a[k + 4 s2],
    // c[k] = b[k + 2 s1], d[k] = c[k + s0], so d[k] = win[k + s] for k = 1..16
    function automatic logic [15:0] align(input logic [31:1] win, input logic [3:0] s);
        logic [23:1] a;
        logic [19:1] b;
        logic [17:1] c;
        logic [16:1] d;
        // each stage a 2:1 select of two part-selects (a vector each, not a loop of bits)
        a = s[3] ? win[31:9] : win[23:1];
        b = s[2] ? a[23:5]   : a[19:1];
        c = s[1] ? b[19:3]   : b[17:1];
        d = s[0] ? c[17:2]   : c[16:1];
        align = d;
    endfunction

    always_ff @(posedge clk250) w1 <= rd;

    always_ff @(posedge clk125) begin
        for (int i = 0; i < 8; i++) prev[15*i +: 15] <= {rd_w[8*i +: 8], w1[8*i + 1 +: 7]};
    end

    always_ff @(posedge clk125 or posedge rst125) begin
        if (rst125) begin
            word <= 128'd0;
        end else begin
            for (int i = 0; i < 8; i++)
                word[16*i +: 16] <= align({rd_w[8*i +: 8], w1[8*i +: 8], prev[15*i +: 15]}, slip[4*i +: 4]);
        end
    end
endmodule

`default_nettype wire
