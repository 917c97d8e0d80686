// rx_8to16: receive 8:16 stage with per-bit word alignment (bit slip), from the crossing into clk125.
//
// Function: the crossing gives one 8-bit des8 word a lane each clk250 edge (bit 0 the oldest), through
//   three reads of its ring: rd, the entry that the next clk250 edge reads; rd_w, the entry that the
//   next clk125 edge reads (the same entry at that edge, from a read select registered on clk125); and
//   rd_mid, on the same select, the entry after rd_w's (the one that the middle clk250 edge after the
//   next clk125 edge reads, the middle edge being the clk250 edge between two clk125 edges). At a clk125
//   edge the four latest entries of lane i are
//       e0 = rd_w[i] (the entry this edge reads), e1 = e1r[i] (the middle edge's entry before this
//       edge: taken from rd_mid on the clk125 edge before; with E1_CLK125 = 0 from rd on the middle
//       edge itself), e2 and e3 (read on the edge before and the middle edge before that, kept in
//       prev[i] since that edge),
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
// The crossing's start (its go, on a clk125 edge): e1r takes at that edge rd_mid on the select of
//   before the start, not the middle edge's entry, so the first word after the start holds no window,
//   the second holds its window at slips 7 to 15 only (its e3 is that entry), and from the third on
//   every word holds its window at every slip. With E1_CLK125 = 0 (below) the first holds its window at
//   slip 15 and the second at every slip; from the third on the words of both are the same, bit for bit,
//   at every slip and every phase of wclk. The words of a start are judged by nothing: the training's
//   points wait RESTART_WAIT word clocks after a receiver restart (rtl/train_point.sv), the crossing's
//   start among them.
// Timing: every path into word starts at a clk125 register or at the crossing's ring: from e1r and
//   prev, from the slips and the steering's selects (celsi_regs) and from rd_w's select (the crossing's
//   rsel_w), a whole word clock through the shifter and the steering; from the ring through rd_w,
//   bounded in the flow to 7.5 ns from the entry's write, like the crossing's own read. e1r's path from
//   the ring, through rd_mid's AND-OR alone, is bounded to 3.5 ns, one period less the drift (the flow's
//   SDC names e1r): its entry was written T to 2T before the clk125 edge that takes it and is not written
//   again for 2T more (rtl/rx_cdc_fifo.sv). e1 is taken a word clock early because the ring does not hold it to the edge
//   that uses it: the entry before rd_w's is written again between that edge and a period after it, at
//   no margin at the phase of wclk at which the crossing's start raced a write (rtl/rx_cdc_fifo.sv).
//   With E1_CLK125 = 0, e1r is a clk250 register that takes rd on every clk250 edge (its value at the
//   clk125 edges the middle edge's entry), and its path into word is half a word clock (the middle edge
//   to the next clk125 edge) through the four stages and the steering.
// Repair steering (BITS = 9 only: the byte's nine lanes, lane 8 the spare): between the shifter and the
//   word register, with no register of its own, the aligned lane words become data bits' words by the
//   repair map m (docs/logic.md, "Lane repair"): data bit i (0..7) is lane i for i < m, lane i + 1 for
//   i >= m, and word[16*8 +: 16] (index 8, the unused lane) is lane m. The selects are registers of the
//   top (celsi_regs): st_dn[j] = (j > m), so data bit i takes lane i + 1 where st_dn[i + 1], and st_un
//   one-hot (st_un[j] = (j == m)), the unused lane's AND-OR. Each slip belongs to its lane (the shifter
//   runs on lanes). With m = 8 (st_un = 9'h100, st_dn = 0) the words are the lanes'. With BITS = 8 there
//   is no steering: word[16i +: 16] is lane i's, st_un and st_dn are not read.
// Ports:  clk250, clk125, rst125 (active high, for word: rx_data leaves reset defined; e1r and prev are
//   data registers with no reset, filled from the crossing's reset ring while the clocks run),
//   rd[8*BITS-1:0], rd_w[8*BITS-1:0] and rd_mid[8*BITS-1:0] (the crossing's rd_data, rd_word and
//   rd_mid, lane i at [8i +: 8]; rd is read with E1_CLK125 = 0 only, rd_mid with E1_CLK125 = 1 only),
//   slip[4*BITS-1:0] (4 bits a lane, slip[4i +: 4]), st_un[BITS-1:0] and st_dn[BITS-1:0] (the repair
//   map's selects, above), word[16*BITS-1:0] (clk125 registers, word[16i +: 16]: data bit i's, index 8
//   the unused lane's).
// Parameters: BITS, the lanes (8, or 9 with the spare and the steering); E1_CLK125: 1, e1r a clk125
//   register taking rd_mid (what celsi_logic builds); 0, the default, e1r a clk250 register taking rd
//   (the stage as benches/cocotb/test_units.py's rx_slip drives it, on rd and rd_w).
// Clocks: clk125 (e1r where E1_CLK125 = 1, prev, word), clk250 (e1r where E1_CLK125 = 0).
`timescale 1ns / 1ps
`default_nettype none

module rx_8to16 #(
    parameter int BITS      = 8,
    parameter bit E1_CLK125 = 1'b0
) (
    input  wire logic               clk250,
    input  wire logic               clk125,
    input  wire logic               rst125,
    input  wire logic [8*BITS-1:0]  rd,
    input  wire logic [8*BITS-1:0]  rd_w,
    input  wire logic [8*BITS-1:0]  rd_mid,
    input  wire logic [4*BITS-1:0]  slip,
    input  wire logic [BITS-1:0]    st_un,
    input  wire logic [BITS-1:0]    st_dn,
    output logic      [16*BITS-1:0] word
);
    logic [8*BITS-1:0]  e1r;    // e1 at the next clk125 edge: the middle edge's entry (8 bits a lane)
    logic [15*BITS-1:0] prev;   // {e2, e3[7:1]} of the next clk125 edge: {rd_w, e1r[7:1]} of this (15 a lane)
    logic [16*BITS-1:0] al;     // each lane's aligned word (the shifter's output)
    logic [16*BITS-1:0] st;     // the words of the data bits (and the unused lane): the steering's output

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

    generate
        if (E1_CLK125) begin : g_e1_125
            // on a clk125 edge, the entry that the middle edge after it reads (rd_mid): e1 of the next
            always_ff @(posedge clk125) e1r <= rd_mid;
            logic unused_rd;                 // rd and clk250 serve E1_CLK125 = 0 only
            assign unused_rd = ^{rd, clk250};
        end else begin : g_e1_250
            // on every clk250 edge the entry it reads: at a clk125 edge, the middle edge's
            always_ff @(posedge clk250) e1r <= rd;
            logic unused_mid;                // rd_mid serves E1_CLK125 = 1 only
            assign unused_mid = ^rd_mid;
        end
    endgenerate

    always_ff @(posedge clk125) begin
        for (int i = 0; i < BITS; i++) prev[15*i +: 15] <= {rd_w[8*i +: 8], e1r[8*i + 1 +: 7]};
    end

    always_comb begin
        for (int i = 0; i < BITS; i++)
            al[16*i +: 16] = align({rd_w[8*i +: 8], e1r[8*i +: 8], prev[15*i +: 15]}, slip[4*i +: 4]);
    end

    generate
        if (BITS == 9) begin : g_steer
            // data bit i: lane i, or lane i + 1 where the map is at or below i (one 2:1 select); the
            // unused lane: lane m (an AND-OR on the one-hot st_un)
            always_comb begin
                st = '0;
                for (int i = 0; i < 8; i++)
                    st[16*i +: 16] = st_dn[i + 1] ? al[16*(i + 1) +: 16] : al[16*i +: 16];
                for (int j = 0; j < 9; j++)
                    st[16*8 +: 16] = st[16*8 +: 16] | (al[16*j +: 16] & {16{st_un[j]}});
            end
            logic unused_st;                 // st_dn[0] = (0 > m) is never set
            assign unused_st = st_dn[0];
        end else begin : g_plain
            assign st = al;
            logic unused_st;                 // no steering without the spare
            assign unused_st = ^{st_un, st_dn};
        end
    endgenerate

    always_ff @(posedge clk125 or posedge rst125) begin
        if (rst125) word <= '0;
        else        word <= st;
    end
endmodule

`default_nettype wire
