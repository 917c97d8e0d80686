// train_point: the training's point engine: one test point at a time (and the next one queued behind
//   it), its settling, its counted window of whole PRBS7 periods, each data bit's pass or fail, and the
//   receiver's restart after a point at which the word clock stopped.
//
// Function. A point holds codes on the pins (each bit its own Vref code, one strobe delay code) and
//   counts each bit's PRBS7 checker errors over whole PRBS7 periods: 8, 32, 64 or 128 words by len
//   (128, 512, 1024 or 2048 bits a data bit; PRBS7's period is 127 bits, so 8 words hold one whole
//   period and every one of its 127 positions); a bit passes with no error. The sequencer changes its
//   code registers on the clock edge at which it raises go; the register block's output flops put them
//   on the pins one word clock later. Counted in word clocks after that edge (cnt = 1 on the next
//   clock), with R = RESTART_WAIT where the point before lost the word clock (below), else R = 0:
//       cnt = 1                  the new codes at the pins (and the restart pulse, where R > 0)
//       cnt = 2 .. 1 + R + S     the receiver's restart, then settling (S = settle, from the sequencer:
//                                the largest Vref change and the delay change; rtl/celsi_train.sv)
//       cnt = 2 + R + S          one word for the checker's history (its resynchronisation takes the last
//                                seven bits of the word before the first counted one) and for the
//                                receive path's latency spread over wclk's phase
//       cnt = 3 + R + S .. L     the counted window, L = 2 + R + S + N (N words by len): the words
//                                sliced at the slicers in these word clocks
//   The errors of a word sliced in word clock k reach err_num PIPE word clocks later (the receive path:
//   des8, the crossing, the 8:16 stage and the checker's register); the engine samples err_num there,
//   and asks the checkers to resynchronise (resync_next) on the window's first word, so that a slip of
//   the stream before the point costs no error. A following point may be taken from cnt = L + GUARD on
//   (can_go rises a clock before, for the sequencer's registered go): its codes reach the pins GUARD + 1
//   word clocks after the last counted word was sliced, so that at least GUARD whole words lie between
//   the window and the next codes whatever the phase of wclk against clk125 (one word of the receive
//   path's latency spread is taken at each end). Points so follow each other without waiting for their
//   results; a result (res_v, res_fail, res_tag) comes PIPE word clocks after its window's last word.
// The lost clock. A strobe trim code at which the trim loses the clock stops des_div's word clock, and
//   with it the crossing's writes (rx_cdc_fifo's stall) and the words that the checkers see. rx_ok is
//   the crossing running and writing (rx_cdc_fifo's started and not stall). A point at which rx_ok is
//   low in any word clock from its history word to its window's last word fails on every bit, and
//   the next point restarts the receiver: restart (one clock, at that point's cnt = 1, with its codes,
//   so that a code that keeps the clock is already at the pins) into des_div's reset and the crossing's,
//   and RESTART_WAIT word clocks more before its settling (des_rst's 16 and the crossing's start). A go
//   with go_rs restarts the receiver too (the sequencer's first point of a training: the receiver may
//   have been left at a lost code before the start).
// Early stop: a point whose watch mask is not zero ends as soon as any watched bit has failed (a long
//   count that one failing bit decides costs only the words up to its first error), or with watch_all
//   as soon as every watched bit has (a walk's point, whose passing bits need the whole count); only a
//   point with nothing behind it may be watched (the sequencer waits for its result). abort drops the point in
//   flight and the results still in the pipe.
// Ports:  clk (clk125), rst; go, go_rs (restart the receiver at this point), len[1:0] (0: 8, 1: 32, 2: 64, 3: 128 words), settle[4:0],
//   watch[BITS-1:0], watch_all, judge[BITS-1:0] (of a point with nothing behind it), tag[TAGW-1:0] (returned with the result); err_num[5*BITS-1:0] (the checkers'
//   errors of the last word, 5 bits a data bit); rx_ok; can_go, idle (no point in flight and no result
//   to come); res_v (one clock), res_fail[BITS-1:0] (the bit had an error in the window, or the clock was
//   lost), res_any (a bit of the point's judge mask failed: the walks' decision, a flip-flop), res_tag; resync_next (to the checkers: the window's first word
//   is at their input in the next clock); restart.
// Parameters: BITS, PIPE (word clocks from a slicing to its errors at err_num), GUARD (words between a
//   window and the next codes), RESTART_WAIT, TAGW.
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module train_point #(
    parameter int BITS         = 8,
    parameter int PIPE         = 5,
    parameter int GUARD        = 1,
    parameter int RESTART_WAIT = 24,
    parameter int TAGW         = 8
) (
    input  wire logic              clk,
    input  wire logic              rst,
    input  wire logic              abort,
    input  wire logic              go,
    input  wire logic              go_rs,
    input  wire logic [1:0]        len,
    input  wire logic [4:0]        settle,
    input  wire logic [BITS-1:0]   watch,
    input  wire logic              watch_all,
    input  wire logic [BITS-1:0]   judge,
    input  wire logic [TAGW-1:0]   tag,
    input  wire logic [5*BITS-1:0] err_num,
    input  wire logic              rx_ok,
    output logic                   can_go,
    output logic                   idle,
    output logic                   res_v,
    output logic      [BITS-1:0]   res_fail,
    output logic                   res_any,
    output logic      [TAGW-1:0]   res_tag,
    output logic                   resync_next,
    output logic                   restart
);
    // the window of the point in flight, in word clocks after its go (cnt)
    logic            active;           // cnt runs
    logic [7:0]      cnt, first, last; // first: the history word's cnt + 1; last: the window's last
    logic [TAGW-1:0] w_tag;
    logic [BITS-1:0] w_watch;
    logic            w_all;            // the watched point stops when every watched bit has failed
    logic [BITS-1:0] w_judge;          // the bits whose fails res_any gathers
    logic            w_lost;           // rx_ok was low in this point's words
    logic            lost_pend;        // the last point lost the clock: the next one restarts
    logic            en_s, first_s, last_s, mon_s;
    logic            rs_now;           // this go restarts the receiver
    logic            cut;              // an early stop drops the rest of the window
    assign rs_now = lost_pend || go_rs;

    function automatic logic [7:0] words_of(input logic [1:0] l);
        case (l)
            2'd0:    words_of = 8'd8;
            2'd1:    words_of = 8'd32;
            2'd2:    words_of = 8'd64;
            default: words_of = 8'd128;
        endcase
    endfunction

    assign en_s    = active && (cnt >= first) && (cnt <= last);
    assign first_s = active && (cnt == first);
    assign last_s  = active && (cnt == last);
    assign mon_s   = active && (cnt >= first - 8'd1) && (cnt <= last);
    // go is a register of the sequencer, seen here a clock after can_go: can_go rises a clock early. It
    // is a flip-flop (cnt counts one a clock, so it is cnt >= last + GUARD - 1 taken a clock ahead): the
    // sequencer's go decision, which enables the codes' registers, starts from it

    // the slicings of the window, delayed by PIPE to meet their errors at err_num
    logic [PIPE-1:0] en_q, first_q, last_q, wq_q;
    logic [TAGW-1:0] h_tag;            // the tag of the window that ended, for its result PIPE clocks on
    logic            h_lost;           // and its lost clock
    logic [BITS-1:0] acc;              // failed so far in the window being sampled
    logic [BITS-1:0] fv;               // failed, this sample included
    logic            early;            // a watched bit has failed at this sample
    logic            stop;             // the window's result is taken at this sample

    assign idle        = !active && (en_q == '0);
    assign resync_next = first_q[PIPE-3];

    always_comb begin
        for (int i = 0; i < BITS; i++)
            fv[i] = (first_q[PIPE-1] ? 1'b0 : acc[i]) | (err_num[5*i +: 5] != 5'd0) | (last_q[PIPE-1] && h_lost);
        // w_watch is the watched point's own mask: nothing is issued behind a watched point
        early = wq_q[PIPE-1] && (w_all ? ((fv & w_watch) == w_watch) : ((fv & w_watch) != '0));
        stop  = en_q[PIPE-1] && (last_q[PIPE-1] || early);
        cut   = stop && early && !last_q[PIPE-1];
    end

    // the window's own registers: the point's bounds, tag and watch taken at go; its count runs while
    // active, which abort or an early stop ends
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            first <= 8'd0; last <= 8'd0; w_tag <= '0; w_watch <= '0; w_all <= 1'b0; w_judge <= '0;
        end else if (go) begin
            first   <= 8'd3 + 8'(settle) + (rs_now ? 8'(RESTART_WAIT) : 8'd0);
            last    <= 8'd2 + 8'(settle) + (rs_now ? 8'(RESTART_WAIT) : 8'd0) + words_of(len);
            w_tag   <= tag;
            w_watch <= watch;
            w_all   <= watch_all;
            w_judge <= judge;
        end else begin
            first <= first; last <= last; w_tag <= w_tag; w_watch <= w_watch; w_all <= w_all;
            w_judge <= w_judge;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                 can_go <= 1'b1;
        else if (abort || cut)   can_go <= 1'b1;
        else if (go)             can_go <= 1'b0;                      // (last + GUARD - 1 >= 11 > cnt = 1)
        else if (active)         can_go <= (cnt + 8'd2 >= last + 8'(GUARD));
        else                     can_go <= 1'b1;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            active <= 1'b0; cnt <= 8'd0;
        end else if (abort || cut) begin
            active <= 1'b0; cnt <= 8'd0;
        end else if (go) begin
            active <= 1'b1; cnt <= 8'd1;
        end else begin
            active <= active && (cnt <= last + 8'(GUARD) - 8'd1);
            cnt    <= active ? cnt + 8'd1 : cnt;
        end
    end

    // the lost clock: w_lost gathers rx_ok over the point's words; lost_pend carries it to the next go,
    // whose restart pulse clears it
    always_ff @(posedge clk or posedge rst) begin
        if (rst)           w_lost <= 1'b0;
        else if (go)       w_lost <= 1'b0;
        else if (mon_s)    w_lost <= w_lost | !rx_ok;
        else               w_lost <= w_lost;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                 lost_pend <= 1'b0;
        else if (go)             lost_pend <= 1'b0;
        else if (last_s)         lost_pend <= w_lost | !rx_ok;
        else if (cut)            lost_pend <= w_lost;
        else                     lost_pend <= lost_pend;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) restart <= 1'b0;
        else     restart <= go && rs_now;
    end

    // the delay line to err_num
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            en_q <= '0; first_q <= '0; last_q <= '0; wq_q <= '0;
        end else if (abort || cut) begin
            en_q <= '0; first_q <= '0; last_q <= '0; wq_q <= '0;
        end else begin
            en_q    <= {en_q[PIPE-2:0], en_s};
            first_q <= {first_q[PIPE-2:0], first_s};
            last_q  <= {last_q[PIPE-2:0], last_s};
            wq_q    <= {wq_q[PIPE-2:0], en_s && (w_watch != '0)};

        end
    end

    // the window's tag and lost clock held from its last word to its result (the next window's last word
    // comes later than PIPE clocks after: at least its settling, its history word and 8 words)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            h_tag <= '0; h_lost <= 1'b0;
        end else if (last_s) begin
            h_tag <= w_tag; h_lost <= w_lost | !rx_ok;
        end else begin
            h_tag <= h_tag; h_lost <= h_lost;
        end
    end
    // the failed bits so far of the window being sampled
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                acc <= '0;
        else if (abort)         acc <= '0;
        else if (en_q[PIPE-1])  acc <= fv;
        else                    acc <= acc;
    end

    // the result
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            res_v <= 1'b0; res_fail <= '0; res_any <= 1'b0; res_tag <= '0;
        end else if (stop && !abort) begin
            res_v <= 1'b1; res_fail <= fv; res_any <= ((fv & w_judge) != '0);
            res_tag <= last_q[PIPE-1] ? h_tag : w_tag;   // (an early stop: nothing behind)
        end else begin
            res_v <= 1'b0; res_fail <= res_fail; res_any <= res_any; res_tag <= res_tag;
        end
    end
endmodule

`default_nettype wire
