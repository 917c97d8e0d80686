// train_point: the training's point engine: one test point at a time (and the next one queued behind
//   it), its settling, its counted window and each data bit's pass or fail.
//
// Function. A point holds codes on the pins (each bit its own Vref code, one strobe delay code) and
//   counts each bit's PRBS7 checker errors over a number of word clocks; a bit passes with no error.
//   The sequencer changes its code registers on the clock edge at which it raises go; the register
//   block's output flops put them on the pins one word clock later. Counted in word clocks after that
//   edge (cnt = 1 on the next clock):
//       cnt = 1              the new codes at the pins
//       cnt = 2 .. 1 + S     settling (S = settle, from the sequencer: the largest Vref change and the
//                            delay change; rtl/celsi_train.sv gives the figures)
//       cnt = 2 + S          one word for the checker's history (its resynchronisation takes the last
//                            seven bits of the word before the first counted one) and for the receive
//                            path's latency spread over wclk's phase
//       cnt = 3 + S .. L     the counted window, L = 2 + S + N (N = 1, 8, 32 or 64 words by len): the
//                            words sliced at the slicers in these word clocks
//   The errors of a word sliced in word clock k reach err_num PIPE word clocks later (the receive path:
//   des8, the crossing, the 8:16 stage and the checker's register); the engine samples err_num there,
//   and asks the checkers to resynchronise (resync) on the window's first word, so that a slip of the
//   stream before the point costs no error. A following point may be taken from cnt = L + GUARD on
//   (can_go rises a clock before, for the sequencer's registered go): its codes reach the pins GUARD
//   + 1 word clocks after the last counted word was sliced, so that at least GUARD whole words lie between the window and the next codes whatever the
//   phase of wclk against clk125 (one word of the receive path's latency spread is taken at each end).
//   Points so follow each other without waiting for results (pipelined); a result (res_v, res_fail,
//   res_tag) comes PIPE word clocks after its window's last word.
//   Early stop: a point whose watch mask is not zero ends as soon as every watched bit has failed (a
//   long count at a failing code then costs only the words up to its last bit's first error); only a
//   point with nothing behind it may be watched (the sequencer waits for its result).
//   abort drops the point in flight and the results still in the pipe.
// Ports:  clk (clk125), rst; go, len[1:0] (0: 1, 1: 8, 2: 32, 3: 64 word clocks), settle[4:0],
//   watch[7:0], tag[TAGW-1:0] (returned with the result); err_num[39:0] (the checkers' errors of the
//   last word, 5 bits a data bit); can_go, idle (no point in flight and no result to come); res_v (one
//   clock), res_fail[7:0] (the bit had an error in the window), res_tag; resync_next (to the checkers:
//   the window's first word is at their input in the next clock);
//   pt_errs[63:0] (errors of the point being counted, saturating at 15, 8 bits a data bit, for the
//   bench's trace).
// Parameters: PIPE (word clocks from a slicing to its errors at err_num), GUARD (words between a window
//   and the next codes), TAGW.
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module train_point #(
    parameter int PIPE  = 5,
    parameter int GUARD = 1,
    parameter int TAGW  = 8
) (
    input  wire logic            clk,
    input  wire logic            rst,
    input  wire logic            abort,
    input  wire logic            go,
    input  wire logic [1:0]      len,
    input  wire logic [4:0]      settle,
    input  wire logic [7:0]      watch,
    input  wire logic [TAGW-1:0] tag,
    input  wire logic [39:0]     err_num,
    output logic                 can_go,
    output logic                 idle,
    output logic                 res_v,
    output logic      [7:0]      res_fail,
    output logic      [TAGW-1:0] res_tag,
    output logic                 resync_next,
    output logic      [63:0]     pt_errs
);
    // the window of the point in flight, in word clocks after its go (cnt)
    logic            active;          // cnt runs
    logic [6:0]      cnt, first, last, lastg;   // lastg = last + GUARD - 1 (can_go from it)
    logic [6:0]      nw;                        // the window's words, for last a clock after go
    logic [TAGW-1:0] w_tag;
    logic [7:0]      w_watch;
    logic            en_s, first_s, last_s;
    assign en_s    = active && (cnt >= first) && (cnt <= last);
    assign first_s = active && (cnt == first);
    assign last_s  = active && (cnt == last);

    function automatic logic [6:0] words_of(input logic [1:0] l);
        case (l)
            2'd0:    words_of = 7'd1;
            2'd1:    words_of = 7'd8;
            2'd2:    words_of = 7'd32;
            default: words_of = 7'd64;
        endcase
    endfunction

    // the slicings of the window, delayed by PIPE to meet their errors at err_num
    logic [PIPE-1:0] en_q, first_q, last_q, wq_q;
    logic [TAGW-1:0] tag_q [PIPE];
    logic [7:0]      acc;             // failed so far in the window being sampled
    logic [3:0]      cnt_e [8];       // errors so far, saturating
    logic            early;           // every watched bit has failed at this sample

    assign resync_next = first_q[PIPE-3];
    // go is a register of the sequencer, seen here a clock after can_go: can_go rises a clock early
    assign can_go = !active || (cnt >= lastg);
    assign idle   = !active && (en_q == '0);

    logic [7:0] fv;
    always_comb begin
        for (int i = 0; i < 8; i++)
            fv[i] = (first_q[PIPE-1] ? 1'b0 : acc[i]) | (err_num[5*i +: 5] != 5'd0);
        // w_watch is the watched point's own mask: nothing is issued behind a watched point
        early = wq_q[PIPE-1] && ((fv & w_watch) == w_watch);
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            active <= 1'b0; cnt <= 7'd0; first <= 7'd0; last <= 7'd0; lastg <= 7'd0; nw <= 7'd0;
            w_tag <= '0; w_watch <= 8'd0;
            en_q <= '0; first_q <= '0; last_q <= '0; wq_q <= '0; acc <= 8'd0;
            for (int k = 0; k < PIPE; k++) tag_q[k] <= '0;
            for (int i = 0; i < 8; i++) cnt_e[i] <= 4'd0;
            res_v <= 1'b0; res_fail <= 8'd0; res_tag <= '0;
        end else begin
            res_v <= 1'b0;
            // the window
            if (abort) begin
                active <= 1'b0;
            end else if (go) begin
                // the window's bounds: first at go, last and lastg in the two clocks after (both are
                // 3 or more, so that cnt, 1 then 2, meets neither before they are in place)
                active  <= 1'b1;
                cnt     <= 7'd1;
                first   <= 7'd3 + 7'(settle);
                nw      <= words_of(len) - 7'd1;
                last    <= 7'h7F; lastg <= 7'h7F;
                w_tag   <= tag;
                w_watch <= watch;
            end else if (active) begin
                cnt <= cnt + 7'd1;
                if (cnt == 7'd1) last <= first + nw;
                if (cnt == 7'd2) lastg <= last + 7'(GUARD - 1);
                if (cnt > lastg) active <= 1'b0;
            end
            // the delay line to err_num
            if (abort) begin
                en_q <= '0; first_q <= '0; last_q <= '0; wq_q <= '0; acc <= 8'd0;
            end else begin
                en_q    <= {en_q[PIPE-2:0], en_s};
                first_q <= {first_q[PIPE-2:0], first_s};
                last_q  <= {last_q[PIPE-2:0], last_s};
                wq_q    <= {wq_q[PIPE-2:0], en_s && (w_watch != 8'd0)};
                tag_q[0] <= w_tag;
                for (int k = 1; k < PIPE; k++) tag_q[k] <= tag_q[k-1];
                if (en_q[PIPE-1]) begin
                    acc <= fv;
                    for (int i = 0; i < 8; i++) begin
                        logic [4:0] s;
                        s = {1'b0, first_q[PIPE-1] ? 4'd0 : cnt_e[i]} + err_num[5*i +: 5];
                        cnt_e[i] <= (s > 5'd15) ? 4'd15 : s[3:0];
                    end
                    if (last_q[PIPE-1] || early) begin
                        res_v    <= 1'b1;
                        res_fail <= fv;
                        res_tag  <= tag_q[PIPE-1];
                    end
                    if (early && !last_q[PIPE-1]) begin
                        // the rest of this window is dropped (a watched point has nothing behind it)
                        active <= 1'b0;
                        en_q <= '0; first_q <= '0; last_q <= '0; wq_q <= '0;
                    end
                end
            end
        end
    end

    always_comb for (int i = 0; i < 8; i++) pt_errs[8*i +: 8] = {4'd0, cnt_e[i]};
endmodule

`default_nettype wire
