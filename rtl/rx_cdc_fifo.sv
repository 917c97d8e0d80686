// rx_cdc_fifo: the receive crossing from des8's word clock wclk into clk250 (mesochronous ring).
//
// Function: wclk (des_div: clk_e / 4) has the frequency of clk250 and a phase that nobody knows (it
//   follows the strobe path and des_div's release from reset). The write side stores each 8 BITS-bit
//   byte word (BITS des8 words) in a ring of DEPTH = 4 entries on the falling edge of wclk, 2 ns
//   after des8 loads it (des8 changes dout just after wclk rises and holds it to the next rise),
//   and counts its write pointer in Gray code (00 01 11 10: the next entry to write is the pointer's
//   binary value, {g1, g1 ^ g0}). The read side synchronises that pointer through two clk250
//   flip-flops once, at start: its one-hot read pointer rsel takes the synchronised value, and from
//   then on rsel moves one entry each clk250 edge, as the writer writes one each wclk edge. rd_data is
//   the entry that rsel names: the next clk250 edge reads it (its registers take it).
//   A second read port serves the registers of clk125 (clk125 rises with every other clk250 rising
//   edge): rd_word is the entry that the next clk125 edge reads, the same entry as rd_data at that edge,
//   on a one-hot select rsel_w registered on clk125 edges from the read pointer's state two clk250 edges
//   on, so that its select is a register of the clk125 edge before, a whole word clock ahead of the
//   registers that take rd_word. For that state to follow from sync2 alone (never from sync1), the
//   start is taken on a clk250 edge that is also a clk125 edge (at125: tog125, toggled on clk125
//   edges, equals tog250, its copy of the clk250 edge before, on those edges only), and the edge
//   between two clk125 edges only moves rsel on. A third read port, rd_mid, on the same select moved on
//   one entry, gives before each clk125 edge the entry after rd_word's: once started, the entry that
//   rd_data gives the middle clk250 edge after that clk125 edge (the 8:16 stage takes it into a clk125
//   register there, its e1 of the clk125 edge after).
// Why it is safe: a Gray pointer changes one bit a write, so the synchronised value is the pointer
//   either just before or just after the write that raced the sampling edge. With rsel = that
//   value, the entry read on a clk250 edge was written between 2T and 3T earlier (T = 4 ns), and
//   it is overwritten again DEPTH - 3 = 1 period after that edge. Both margins (>= T on each side)
//   exceed the drift of wclk's phase that the strobe trim can make after start (its whole range,
//   about 0.5 ns), so no entry is read while it changes; rd_word reads no other entry at the clk125
//   edges than rd_data does. rd_mid's entry, read by rd_data a period after the clk125 edge that takes
//   it, was written between T and 2T before that edge and is written again between 2T and 3T after it:
//   margins of T or more again, the write's the shorter. The entry before rd_word's (the one that rd_data
//   gave the middle edge before) is not read on clk125: it was written between 3T and 4T before the
//   clk125 edge and is written again between that edge and T after it, at no margin at the phase at
//   which the start's sample raced a write, so that a drift of wclk's phase after the start would let
//   that edge take the next write's entry. A metastable synchroniser output (the only asynchronous
//   sample) is used once, two flip-flops late (sync2, by rsel and by rsel_w alike). The start waits at
//   most one clk250 edge for a clk125 edge: the pointer stays nonzero for three writes, so two samples
//   in a row show it, and the later sample serves as the earlier one would. The read data paths are
//   asynchronous by construction (the ring) and are constrained as such in the flow: 2T less the drift
//   from the entry's write to its read through rd_data and rd_word; through rd_mid, whose only register
//   is the one that takes it, T less the drift (3.5 ns). (The read a period sooner, rsel = that value
//   + 1, leaves the same margins the other way round, T to 2T: its read path into the word register,
//   bounded to T less the drift, was the logic's slowest at the slow corner.)
// Ports:  wclk, wrst (active high; asynchronous assertion, released inside on falling wclk edges),
//   din[8*BITS-1:0] (des8's dout0..dout7 of lanes 0..BITS-1, din[8i] = dout0 of lane i), clk250, clk125,
//   rrst (active high, synchronous to clk250), rd_data[8*BITS-1:0] (the entry that the next clk250 edge
//   reads), rd_word[8*BITS-1:0] (the entry that the next clk125 edge reads), rd_mid[8*BITS-1:0] (the
//   entry after rd_word's: the one that the middle clk250 edge after the next clk125 edge reads), each
//   one AND-OR of the ring's registers on a one-hot select register (rd_mid's: rsel_w moved on one
//   entry), started (reading has begun), stall (clk125: the write pointer has not moved over two clk125
//   periods since the start: wclk stopped).
// Parameters: BITS, the lanes (8, or 9 with the spare); DEPTH = 4 is part of the margin argument above.
// Clocks: wclk (falling edge: ring, write pointer), clk250 (synchroniser, read pointer, tog250), clk125
//   (rsel_w, tog125, the stall's registers).
`timescale 1ns / 1ps
`default_nettype none

module rx_cdc_fifo #(
    parameter int BITS = 8
) (
    input  wire logic              wclk,
    input  wire logic              wrst,
    input  wire logic [8*BITS-1:0] din,
    input  wire logic              clk250,
    input  wire logic              clk125,
    input  wire logic              rrst,
    output logic      [8*BITS-1:0] rd_data,
    output logic      [8*BITS-1:0] rd_word,
    output logic      [8*BITS-1:0] rd_mid,
    output logic                   started,
    output logic                   stall
);
    logic [8*BITS-1:0] ring [4];
    logic [1:0]  wptr_g;        // write pointer, Gray: the next entry written is {g1, g1 ^ g0}
    logic [3:0]  wsel;          // the same entry one-hot (the ring's write enables, from flip-flops)
    logic [1:0]  sync1, sync2;  // clk250 synchroniser of wptr_g
    logic [3:0]  rsel;          // read pointer, one-hot: rd_data = ring[e] where rsel[e]
    logic [3:0]  rsel_w;        // clk125: the read pointer of the next clk125 edge's read
    logic        wrst_s;        // write-side reset, released on falling wclk edges
    logic        tog125;        // clk125: toggles on each clk125 edge
    logic        tog250;        // clk250: tog125 as it was before the last clk250 edge
    logic        at125;         // this clk250 edge is a clk125 edge too
    logic        go;            // the read starts at this clk250 edge

    reset_sync #(.NEGEDGE(1'b1)) u_wrst (.clk(wclk), .rst_in(wrst), .rst_out(wrst_s));

    // the ring's reset makes every entry defined before the first write (the reads take entry 0 then)
    always_ff @(negedge wclk or posedge wrst_s) begin
        if (wrst_s) begin
            wptr_g <= 2'b00;
            wsel   <= 4'b0001;
            for (int e = 0; e < 4; e++) ring[e] <= '0;
        end else begin
            for (int e = 0; e < 4; e++) if (wsel[e]) ring[e] <= din;
            wptr_g <= {wptr_g[0], ~wptr_g[1]};      // 00 01 11 10 00 ...
            wsel   <= {wsel[2:0], wsel[3]};         // entry 0 1 2 3 0 ..., as {g1, g1 ^ g0}
        end
    end

    // which clk250 edges are clk125 edges: at those tog125 has not toggled since tog250 copied it (the
    // first edge after rrst is taken for one whatever it is, and starts nothing: sync2 is 0 there)
    always_ff @(posedge clk125 or posedge rrst) begin
        if (rrst) tog125 <= 1'b0;
        else      tog125 <= ~tog125;
    end
    assign at125 = (tog125 == tog250);
    assign go    = !started && sync2 != 2'd0 && at125;

    // the read pointer's next state at this clk250 edge: one entry a clock once started; at start, the
    // synchronised write pointer (Gray to binary, b1 = g1, b0 = g1 ^ g0), decoded one-hot
    function automatic logic [3:0] rsel_after(input logic run, input logic go_now, input logic [3:0] sel,
                                              input logic [1:0] sync);
        if (run)         rsel_after = {sel[2:0], sel[3]};
        else if (go_now) rsel_after = 4'b0001 << {sync[1], sync[1] ^ sync[0]};
        else             rsel_after = sel;
    endfunction

    always_ff @(posedge clk250 or posedge rrst) begin
        if (rrst) begin
            sync1   <= 2'd0;
            sync2   <= 2'd0;
            tog250  <= 1'b0;
            rsel    <= 4'b0001;
            started <= 1'b0;
        end else begin
            sync1   <= wptr_g;
            sync2   <= sync1;
            tog250  <= tog125;
            rsel    <= rsel_after(started, go, rsel, sync2);
            started <= started || go;
        end
    end

    // on a clk125 edge: rsel after this edge and after the middle one, at which it only moves on if
    // started: the entry that the next clk125 edge reads
    always_ff @(posedge clk125 or posedge rrst) begin
        logic [3:0] next;
        if (rrst) begin
            rsel_w <= 4'b0001;
        end else begin
            next   = rsel_after(started, go, rsel, sync2);
            rsel_w <= (started || go) ? {next[2:0], next[3]} : next;
        end
    end

    // the word clock stopped (a strobe trim code that loses the clock stops des_div): wclk has the
    // frequency of clk250, so between two clk125 edges (8 ns) the synchronised write pointer moves on
    // two writes, or one or three where a write raced a sampling edge, never none while wclk runs;
    // stall is two such intervals in a row with no move (16 ns without a write) once started
    logic [1:0] sync_w;        // clk125: sync2 at the last clk125 edge
    logic       still;         // clk125: no move over the last interval
    always_ff @(posedge clk125 or posedge rrst) begin
        if (rrst) begin
            sync_w <= 2'd0; still <= 1'b0; stall <= 1'b0;
        end else begin
            sync_w <= sync2;
            still  <= started && (sync2 == sync_w);
            stall  <= started && (sync2 == sync_w) && still;
        end
    end

    // rd_mid's select: rsel_w moved on one entry (wiring of rsel_w's flip-flops)
    logic [3:0] rsel_m;
    assign rsel_m = {rsel_w[2:0], rsel_w[3]};

    always_comb begin
        rd_data = '0;
        rd_word = '0;
        rd_mid  = '0;
        for (int e = 0; e < 4; e++) begin
            rd_data |= ring[e] & {8*BITS{rsel[e]}};
            rd_word |= ring[e] & {8*BITS{rsel_w[e]}};
            rd_mid  |= ring[e] & {8*BITS{rsel_m[e]}};
        end
    end
endmodule

`default_nettype wire
