// celsi_train: the training sequencer, a byte-wide strobe-centring loop and a per-bit Vref search.
//
// Function (word clocks = clk125 cycles; every loop is bounded by a count that ends in a flag).
//   A test point holds the codes, waits (SETTLE_DAC + 1 word clocks after a Vref change: the
//   register to the pin, the DAC's 30 ns, the receive pipeline from the slicer to the checker;
//   SETTLE_DLY + 1 after a change of the delay code alone), then sums each bit's PRBS checker
//   errors over COUNT_WC word clocks (16 bits each: 128 bits >= one PRBS7 period). A bit passes a
//   point with no error. The bits are tested side by side, each on its own Vref code.
//   1. Acquisition: at delay code ACQ_D0 (then ACQ_D1 for bits still failing) each bit tries the
//      Vref codes 32 0 63 16 48 8 24 40 56 until one passes. A bit that passes none at either delay
//      is out of the DAC's reach: its time-out flag is set and both loops leave it out.
//   2. Delay loop: the sweep's centre run, measured. For a live bit at delay code d, its window is
//      the run of passing Vref codes [lo, hi] (one run: an eye), V_i(d) = hi - lo + 1 (0 if none)
//      and m(d) = min over live bits. First m is measured at ACQ_D0 and ACQ_D1 (edge searches from
//      the DAC's ends); the larger, b, is a lower bound of the largest m. Then, for d = 0..31:
//      when b > 32, every window of width >= b holds the codes 64 - b and b - 1, so two points test
//      all live bits there (in alternating order, so that the DAC moves every other point); a fail
//      means m(d) < b, and d cannot be on the centre run. At a d that passes both (at b = 64 these
//      are the codes 0 and 63, and the windows are 0..63 without a further test), each live bit's
//      low and high edges are found by edge_search from the edges of the last such d, with 64 - b
//      and b - 1 as known passes; when b <= 32 the searches run at every d. A bit seen narrower
//      than b ends the d at once. m(d) then raises b. The first longest run of d with m(d) equal to
//      the largest m is kept on line: trained delay = its middle (rounded down).
//   3. Vref search: at the trained delay both edges of each live bit are searched again from the
//      window kept with that run; Vref = (lo + hi) / 2 rounded down; a bit with no window there
//      gets its flag and code 32.
//   Acquisition and the delay loop are bounded by DELAY_LIMIT word clocks (flag to_delay, the best
//   run so far is used), the Vref search at the trained delay by VREF_LIMIT (to_vref).
//   4. Word alignment: the transmitter sends ALIGN_WORD on every bit (pat_align); each live bit
//      steps its slip 0..15 (two word clocks a step) until its received word equals ALIGN_WORD,
//      which it must then keep for four words; a bit that finds none gets its flag. Bounded by
//      ALIGN_LIMIT (to_align). The limits and waits add up to under 4,000 word clocks.
// Ports:  clk (clk125), rst, start (pulse), err_num[39:0] (checker errors of the last word, 5 bits a
//   data bit), rx_word[127:0] (aligned received words), busy, done (level, from the end to the next
//   start), load (pulse with done: the register block takes vref, delay, slip), vref[47:0],
//   delay[4:0], slip[31:0], pat_align, to_delay, to_vref, to_align, bit_to[7:0], train_wc[15:0]
//   (word clocks from start to done), best_start[4:0], best_len[5:0], best_m[6:0] (the centre run:
//   its first code, length and minimum window), pt_errs[63:0] (errors of the current point, 8 bits
//   a data bit, for the bench's trace).
// Parameters: SETTLE_DAC, SETTLE_DLY, COUNT_WC, NMAX (tests of one edge search), DELAY_LIMIT,
//   VREF_LIMIT, ALIGN_LIMIT (word clocks), ACQ_D0, ACQ_D1 (acquisition delay codes), ALIGN_WORD.
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module celsi_train #(
    parameter int          SETTLE_DAC  = 15,     // word clocks of waiting after a Vref change, less one
                                                 // (16 word clocks, 128 ns: vref_dac6's full-scale settling)
    parameter int          SETTLE_DLY  = 6,      // the same after a change of the delay code alone
    parameter int          COUNT_WC    = 8,      // word clocks of 16 bits counted a point
    parameter int          NMAX        = 12,     // tests of one edge search before it gives up
    parameter int          DELAY_LIMIT = 3300,   // word clocks of acquisition and delay loop
    parameter int          VREF_LIMIT  = 400,    // word clocks of the Vref search at the trained delay
    parameter int          ALIGN_LIMIT = 160,    // word clocks of the word alignment
    parameter int          ACQ_D0      = 8,      // first acquisition delay code
    parameter int          ACQ_D1      = 24,     // second acquisition delay code
    parameter logic [15:0] ALIGN_WORD  = 16'h00FF
) (
    input  wire logic         clk,
    input  wire logic         rst,
    input  wire logic         start,
    input  wire logic [39:0]  err_num,
    input  wire logic [127:0] rx_word,
    output logic              busy,
    output logic              done,
    output logic              load,
    output logic      [47:0]  vref,
    output logic      [4:0]   delay,
    output logic      [31:0]  slip,
    output logic              pat_align,
    output logic              to_delay,
    output logic              to_vref,
    output logic              to_align,
    output logic      [7:0]   bit_to,
    output logic      [15:0]  train_wc,
    output logic      [4:0]   best_start,
    output logic      [5:0]   best_len,
    output logic      [6:0]   best_m,
    output logic      [63:0]  pt_errs
);
    localparam int NPROBE  = 9;
    localparam int AL_WAIT = 12;       // word clocks for the alignment word to reach rx_word

    function automatic logic [5:0] probe_code(input logic [3:0] k);
        case (k)
            4'd0: probe_code = 6'd32;  4'd1: probe_code = 6'd0;   4'd2: probe_code = 6'd63;
            4'd3: probe_code = 6'd16;  4'd4: probe_code = 6'd48;  4'd5: probe_code = 6'd8;
            4'd6: probe_code = 6'd24;  4'd7: probe_code = 6'd40;  default: probe_code = 6'd56;
        endcase
    endfunction

    function automatic logic [7:0] sat_add8(input logic [7:0] c, input logic [4:0] n);
        logic [8:0] s;
        s = {1'b0, c} + {4'd0, n};
        sat_add8 = s[8] ? 8'hFF : s[7:0];
    endfunction

    typedef enum logic [4:0] {
        M_IDLE, M_ACQ, M_SW_D_GO, M_CUT, M_SW_LO_GO, M_SW_LO, M_SW_HI_GO, M_SW_HI,
        M_SW_EVAL, M_FIN_GO, M_FIN_LO, M_FIN_HI_GO, M_FIN_HI, M_FIN_SET, M_AL_WAIT, M_AL,
        M_AL_CHK, M_DONE
    } mstate_t;
    mstate_t ms;

    // ---- test point sequencer ---------------------------------------------------------------
    logic        pt_go, pt_active, pt_done, pt_dac;
    logic [4:0]  pt_cnt, pt_settle;
    logic [7:0]  pt_fail;            // with pt_done
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            pt_active <= 1'b0; pt_cnt <= 5'd0; pt_done <= 1'b0; pt_fail <= 8'd0; pt_errs <= 64'd0;
            pt_settle <= 5'd0;
        end else begin
            pt_done <= 1'b0;
            if (pt_go) begin
                pt_active <= 1'b1; pt_cnt <= 5'd0; pt_errs <= 64'd0;
                pt_settle <= pt_dac ? 5'(SETTLE_DAC) : 5'(SETTLE_DLY);
            end else if (pt_active) begin
                pt_cnt <= pt_cnt + 5'd1;
                if (pt_cnt >= pt_settle) begin
                    for (int i = 0; i < 8; i++)
                        pt_errs[8*i +: 8] <= sat_add8(pt_errs[8*i +: 8], err_num[5*i +: 5]);
                end
                if (pt_cnt == pt_settle + 5'(COUNT_WC - 1)) begin
                    pt_active <= 1'b0;
                    pt_done   <= 1'b1;
                    for (int i = 0; i < 8; i++)
                        pt_fail[i] <= (pt_errs[8*i +: 8] != 8'd0) || (err_num[5*i +: 5] != 5'd0);
                end
            end
        end
    end

    // ---- edge search engines ----------------------------------------------------------------
    logic [7:0]  es_start, es_busy, es_closed, es_mirror, es_kpv;
    logic [5:0]  es_g [8], es_kp [8], es_pr [8], es_code [8], es_edge [8];
    genvar gi;
    generate
        for (gi = 0; gi < 8; gi++) begin : g_es
            edge_search #(.NMAX(NMAX)) u_es (
                .clk(clk), .rst(rst), .start(es_start[gi]), .g(es_g[gi]), .kp_v(es_kpv[gi]),
                .kp(es_kp[gi]), .pr(es_pr[gi]), .mirror(es_mirror[gi]), .result(pt_done),
                .pass(~pt_fail[gi]), .busy(es_busy[gi]), .code(es_code[gi]),
                .closed(es_closed[gi]), .edge_code(es_edge[gi]));
        end
    endgenerate

    // ---- state ------------------------------------------------------------------------------
    logic [7:0]  live, acq;
    logic [3:0]  acq_k;
    logic        acq_second;
    logic [4:0]  d;
    logic        seeding;                  // measuring m at ACQ_D0 and ACQ_D1, for the bound
    logic        seed_k;                   // which of the two
    logic [6:0]  bound;                    // b: a lower bound of the largest m(d)
    logic        cut;                      // this d ended early (m(d) < b)
    logic        cut_sub;                  // second of the two cut points
    logic        cutmode;                  // b > 32: cut points and known passes
    logic [5:0]  c_lo, c_hi;               // the cut codes 64 - b and b - 1
    logic [5:0]  lo_g [8], hi_g [8];       // guesses: window at the previous delay code
    logic [5:0]  lo_r [8];                 // low edge at this delay code
    logic [7:0]  lo_closed;
    logic        best_valid;
    logic [4:0]  cur_start;
    logic [5:0]  cur_len;
    logic [5:0]  cur_lo [8], cur_hi [8], best_lo [8], best_hi [8];
    logic [11:0] loop_cnt;                 // word clocks in the current loop
    logic [3:0]  al_try [8];
    logic [7:0]  al_ok, al_fail;
    logic        al_phase;
    logic [4:0]  wait_cnt;
    logic [5:0]  vref_r [8];

    // window widths and their minimum over live bits at this delay code (pass 2)
    logic [6:0] width [8];
    logic [6:0] m_d;
    logic [7:0] closed_d;
    always_comb begin
        m_d = 7'd64;
        for (int i = 0; i < 8; i++) begin
            closed_d[i] = lo_closed[i] | es_closed[i];
            width[i]    = closed_d[i] ? 7'd0 : 7'(es_edge[i]) - 7'(lo_r[i]) + 7'd1;
            if (live[i] && width[i] < m_d) m_d = width[i];
        end
        if (live == 8'd0) m_d = 7'd0;
    end

    // pass 2: a bit whose search has ended shows a window narrower than the bound
    logic [7:0] narrow;
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            if (!live[i] || es_busy[i] || seeding)
                narrow[i] = 1'b0;
            else if (es_closed[i])
                narrow[i] = 1'b1;
            else if (ms == M_SW_LO)
                narrow[i] = (7'd64 - 7'(es_edge[i])) < bound;
            else if (ms == M_SW_HI)
                narrow[i] = (7'(es_edge[i]) - 7'(lo_r[i]) + 7'd1) < bound;
            else
                narrow[i] = 1'b0;
        end
    end

    logic any_busy;
    assign any_busy = |(es_busy & live);

    // acquisition: bits passing so far, and the next probe
    logic [7:0] acq_n;
    logic [3:0] k_n;
    assign acq_n = acq | ~pt_fail;
    assign k_n   = (acq_k == 4'(NPROBE - 1)) ? 4'd0 : acq_k + 4'd1;

    // a loop's word-clock bound reached
    logic over;
    assign over = (ms == M_SW_LO || ms == M_SW_HI || ms == M_CUT) ? (loop_cnt >= 12'(DELAY_LIMIT))
                                                                 : (loop_cnt >= 12'(VREF_LIMIT));

    // every live bit's DAC holds `code`
    function automatic logic all_at_f(input logic [7:0] lv, input logic [47:0] v, input logic [5:0] code);
        all_at_f = 1'b1;
        for (int j = 0; j < 8; j++) if (lv[j] && v[6*j +: 6] != code) all_at_f = 1'b0;
    endfunction
    logic [2:0] first_live;
    always_comb begin
        first_live = 3'd0;
        for (int j = 7; j >= 0; j--) if (live[j]) first_live = 3'(j);
    end
    // the cut points' codes: start at the one that the DAC holds, then the other
    logic [5:0] cut_first, cut_other;
    logic       at_first;

    // the cut codes of the bound b (used when b > 32)
    logic [5:0] cb_lo, cb_hi;
    assign cb_lo = 6'(7'd64 - bound);
    assign cb_hi = 6'(bound - 7'd1);
    assign cut_first = (vref_r[first_live] == cb_hi) ? cb_hi : cb_lo;
    assign at_first  = all_at_f(live, vref, cut_first);
    assign cut_other = (vref_r[first_live] == c_lo) ? c_hi : c_lo;

    // the Vref search's starting window: the one kept with the best run (or the whole range)
    logic [5:0] fin_lo [8], fin_hi [8];
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            if (best_valid && best_hi[i] >= best_lo[i]) begin
                fin_lo[i] = best_lo[i]; fin_hi[i] = best_hi[i];
            end else begin
                fin_lo[i] = 6'd0; fin_hi[i] = 6'd63;
            end
        end
    end

    always_comb for (int i = 0; i < 8; i++) vref[6*i +: 6] = vref_r[i];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            ms <= M_IDLE; busy <= 1'b0; done <= 1'b0; load <= 1'b0; delay <= 5'd16; slip <= 32'd0;
            pat_align <= 1'b0; to_delay <= 1'b0; to_vref <= 1'b0; to_align <= 1'b0; bit_to <= 8'd0;
            train_wc <= 16'd0; best_start <= 5'd0; best_len <= 6'd0; best_m <= 7'd0;
            pt_go <= 1'b0; pt_dac <= 1'b1; es_start <= 8'd0; es_mirror <= 8'd0; es_kpv <= 8'd0;
            live <= 8'd0; acq <= 8'd0; acq_k <= 4'd0; acq_second <= 1'b0; d <= 5'd0;
            seeding <= 1'b0; seed_k <= 1'b0; bound <= 7'd0; cut <= 1'b0; cut_sub <= 1'b0;
            cutmode <= 1'b0; c_lo <= 6'd0; c_hi <= 6'd63;
            lo_closed <= 8'd0; best_valid <= 1'b0; cur_start <= 5'd0; cur_len <= 6'd0;
            loop_cnt <= 12'd0; al_ok <= 8'd0; al_fail <= 8'd0; al_phase <= 1'b0; wait_cnt <= 5'd0;
            for (int i = 0; i < 8; i++) begin
                es_g[i] <= 6'd0; es_kp[i] <= 6'd0; es_pr[i] <= 6'd0; lo_g[i] <= 6'd0;
                hi_g[i] <= 6'd63; lo_r[i] <= 6'd0; cur_lo[i] <= 6'd0; cur_hi[i] <= 6'd63;
                best_lo[i] <= 6'd0; best_hi[i] <= 6'd63; al_try[i] <= 4'd0; vref_r[i] <= 6'd32;
            end
        end else begin
            pt_go    <= 1'b0;
            es_start <= 8'd0;
            load     <= 1'b0;
            if (busy && train_wc != 16'hFFFF) train_wc <= train_wc + 16'd1;
            if (loop_cnt != 12'hFFF) loop_cnt <= loop_cnt + 12'd1;

            case (ms)
                M_IDLE: begin
                    if (start) begin
                        busy <= 1'b1; done <= 1'b0; train_wc <= 16'd0; loop_cnt <= 12'd0;
                        to_delay <= 1'b0; to_vref <= 1'b0; to_align <= 1'b0; bit_to <= 8'd0;
                        pat_align <= 1'b0; acq <= 8'd0; acq_k <= 4'd0; acq_second <= 1'b0;
                        delay <= 5'(ACQ_D0); best_valid <= 1'b0; best_m <= 7'd0;
                        best_start <= 5'd0; best_len <= 6'd0; bound <= 7'd0; seeding <= 1'b0;
                        cut <= 1'b0;
                        for (int i = 0; i < 8; i++) vref_r[i] <= probe_code(4'd0);
                        pt_dac <= 1'b1; pt_go <= 1'b1;
                        ms <= M_ACQ;
                    end
                end

                // ---- 1. acquisition ---------------------------------------------------------
                M_ACQ: begin
                    if (pt_done) begin
                        acq <= acq_n;
                        if (acq_n == 8'hFF || (acq_k == 4'(NPROBE - 1) && acq_second)) begin
                            live   <= acq_n;
                            bit_to <= ~acq_n;
                            if (acq_n == 8'd0) begin
                                to_delay <= 1'b1;
                                ms <= M_FIN_GO;
                            end else begin
                                // m at the two acquisition delay codes: the bound b
                                seeding <= 1'b1; seed_k <= 1'b0; d <= 5'(ACQ_D0); cutmode <= 1'b0;
                                for (int i = 0; i < 8; i++) begin
                                    lo_g[i] <= 6'd0; hi_g[i] <= 6'd63;
                                end
                                ms <= M_SW_LO_GO;
                            end
                        end else begin
                            if (acq_k == 4'(NPROBE - 1)) begin
                                acq_second <= 1'b1;
                                delay <= 5'(ACQ_D1);
                            end
                            acq_k <= k_n;
                            for (int i = 0; i < 8; i++)
                                if (!acq_n[i]) vref_r[i] <= probe_code(k_n);
                            pt_dac <= 1'b1; pt_go <= 1'b1;
                        end
                    end
                end

                // ---- 2. delay loop ---------------------------------------------------------------
                M_SW_D_GO: begin
                    delay <= d;
                    cut <= 1'b0;
                    cutmode <= (bound > 7'd32);
                    c_lo <= cb_lo; c_hi <= cb_hi;
                    if (bound > 7'd32) begin
                        // first cut point: the code that the DAC holds, if it is one of the two
                        for (int i = 0; i < 8; i++) if (live[i]) vref_r[i] <= cut_first;
                        pt_dac <= !at_first;
                        cut_sub <= 1'b0;
                        pt_go <= 1'b1;
                        ms <= M_CUT;
                    end else begin
                        ms <= M_SW_LO_GO;
                    end
                end
                M_CUT: begin
                    if (over) begin
                        to_delay <= 1'b1;
                        loop_cnt <= 12'd0;
                        ms <= M_FIN_GO;
                    end else if (pt_done) begin
                        if ((pt_fail & live) != 8'd0) begin
                            cut <= 1'b1;               // m(d) < b
                            ms <= M_SW_EVAL;
                        end else if (!cut_sub) begin
                            for (int i = 0; i < 8; i++) if (live[i]) vref_r[i] <= cut_other;
                            cut_sub <= 1'b1;
                            pt_dac <= 1'b1; pt_go <= 1'b1;
                        end else begin
                            ms <= M_SW_LO_GO;
                        end
                    end
                end
                M_SW_LO_GO: begin
                    delay <= d;
                    for (int i = 0; i < 8; i++) begin
                        es_g[i]  <= lo_g[i];
                        es_pr[i] <= 6'((7'(lo_g[i]) + 7'(hi_g[i])) >> 1);
                        es_kp[i] <= c_lo;
                    end
                    es_kpv <= (cutmode && !seeding) ? 8'hFF : 8'd0;
                    es_mirror <= 8'd0; es_start <= live;
                    pt_dac <= 1'b1;
                    ms <= M_SW_LO;
                end
                M_SW_LO, M_SW_HI, M_FIN_LO, M_FIN_HI: begin
                    if (es_start != 8'd0 || pt_go || pt_done) begin
                        // engines or the point are updating this cycle
                    end else if (over) begin
                        if (ms == M_SW_LO || ms == M_SW_HI) begin
                            to_delay <= 1'b1;
                            loop_cnt <= 12'd0;
                            ms <= M_FIN_GO;
                        end else begin
                            to_vref <= 1'b1;
                            bit_to  <= bit_to | (es_busy & live) | (ms == M_FIN_LO ? live : 8'd0);
                            for (int i = 0; i < 8; i++)
                                if ((es_busy[i] || ms == M_FIN_LO) && live[i]) vref_r[i] <= 6'd32;
                            loop_cnt <= 12'd0;
                            ms <= M_AL_WAIT; wait_cnt <= 5'd0; pat_align <= 1'b1;
                        end
                    end else if (!pt_active) begin
                        if (narrow != 8'd0) begin
                            cut <= 1'b1;               // m(d) < bound: not on the centre run
                            ms <= M_SW_EVAL;
                        end else if (!any_busy) begin
                            case (ms)
                                M_SW_LO:  ms <= M_SW_HI_GO;
                                M_SW_HI:  ms <= M_SW_EVAL;
                                M_FIN_LO: ms <= M_FIN_HI_GO;
                                default:  ms <= M_FIN_SET;
                            endcase
                        end else begin
                            for (int i = 0; i < 8; i++)
                                if (es_busy[i] && live[i]) vref_r[i] <= es_code[i];
                            pt_go <= 1'b1;
                        end
                    end
                end
                M_SW_HI_GO, M_FIN_HI_GO: begin
                    for (int i = 0; i < 8; i++) begin
                        lo_r[i]  <= es_edge[i];
                        es_g[i]  <= (ms == M_SW_HI_GO) ? hi_g[i] : fin_hi[i];
                        es_kp[i] <= (ms == M_SW_HI_GO && cutmode && !seeding && c_hi > es_edge[i])
                                    ? c_hi : es_edge[i];
                    end
                    lo_closed <= es_closed & live;
                    es_kpv <= 8'hFF; es_mirror <= 8'hFF; es_start <= live & ~es_closed;
                    if (ms == M_SW_HI_GO) ms <= M_SW_HI;
                    else                  ms <= M_FIN_HI;
                end
                M_SW_EVAL: begin
                    if (seeding) begin
                        // the bound; then the loop itself from d = 0
                        if (m_d > bound) bound <= m_d;
                        if (!seed_k) begin
                            seed_k <= 1'b1; d <= 5'(ACQ_D1);
                            ms <= M_SW_LO_GO;
                        end else begin
                            seeding <= 1'b0; d <= 5'd0;
                            ms <= M_SW_D_GO;
                        end
                    end else begin
                        if (!cut) begin
                            if (!best_valid || m_d > best_m) begin
                                best_valid <= 1'b1; best_m <= m_d; best_start <= d; best_len <= 6'd1;
                                cur_start <= d; cur_len <= 6'd1;
                                for (int i = 0; i < 8; i++) begin
                                    cur_lo[i] <= lo_r[i]; cur_hi[i] <= es_edge[i];
                                    best_lo[i] <= lo_r[i]; best_hi[i] <= es_edge[i];
                                end
                            end else if (m_d == best_m) begin
                                if (6'(cur_start) + cur_len == 6'(d)) begin
                                    cur_len <= cur_len + 6'd1;
                                    if (cur_len + 6'd1 > best_len) begin
                                        best_start <= cur_start; best_len <= cur_len + 6'd1;
                                        for (int i = 0; i < 8; i++) begin
                                            best_lo[i] <= cur_lo[i]; best_hi[i] <= cur_hi[i];
                                        end
                                    end
                                end else begin
                                    cur_start <= d; cur_len <= 6'd1;
                                    for (int i = 0; i < 8; i++) begin
                                        cur_lo[i] <= lo_r[i]; cur_hi[i] <= es_edge[i];
                                    end
                                end
                            end
                            if (m_d > bound) bound <= m_d;
                        end
                        if (d == 5'd31) begin
                            loop_cnt <= 12'd0;
                            ms <= M_FIN_GO;
                        end else begin
                            d <= d + 5'd1;
                            ms <= M_SW_D_GO;
                        end
                    end
                    // guesses for the next d: the edges found here
                    for (int i = 0; i < 8; i++) begin
                        if (live[i] && !cut && !closed_d[i]) begin
                            lo_g[i] <= lo_r[i]; hi_g[i] <= es_edge[i];
                        end
                    end
                end

                // ---- Vref search at the trained delay ---------------------------------------------
                M_FIN_GO: begin
                    loop_cnt <= 12'd0;
                    if (best_valid)
                        delay <= best_start + 5'((best_len - 6'd1) >> 1);
                    for (int i = 0; i < 8; i++) begin
                        es_g[i]  <= fin_lo[i];
                        es_pr[i] <= 6'((7'(fin_lo[i]) + 7'(fin_hi[i])) >> 1);
                    end
                    es_kpv <= 8'd0; es_mirror <= 8'd0; es_start <= live;
                    pt_dac <= 1'b1;
                    ms <= M_FIN_LO;
                end
                M_FIN_SET: begin
                    for (int i = 0; i < 8; i++) begin
                        if (!live[i] || closed_d[i])
                            vref_r[i] <= 6'd32;
                        else
                            vref_r[i] <= 6'((7'(lo_r[i]) + 7'(es_edge[i])) >> 1);
                    end
                    bit_to <= bit_to | (closed_d & live);
                    loop_cnt <= 12'd0;
                    wait_cnt <= 5'd0;
                    pat_align <= 1'b1;
                    ms <= M_AL_WAIT;
                end

                // ---- 4. word alignment ----------------------------------------------------------
                M_AL_WAIT: begin
                    wait_cnt <= wait_cnt + 5'd1;
                    if (wait_cnt == 5'(AL_WAIT)) begin
                        slip <= 32'd0; al_ok <= 8'd0; al_fail <= ~live; al_phase <= 1'b0;
                        for (int i = 0; i < 8; i++) al_try[i] <= 4'd0;
                        ms <= M_AL;
                    end
                end
                M_AL: begin
                    al_phase <= ~al_phase;
                    if (loop_cnt >= 12'(ALIGN_LIMIT)) begin
                        to_align <= 1'b1;
                        bit_to <= bit_to | (live & ~al_ok);
                        ms <= M_DONE;
                    end else if ((al_ok | al_fail) == 8'hFF) begin
                        wait_cnt <= 5'd0;
                        ms <= M_AL_CHK;
                    end else if (al_phase) begin
                        for (int i = 0; i < 8; i++) begin
                            if (!al_ok[i] && !al_fail[i]) begin
                                if (rx_word[16*i +: 16] == ALIGN_WORD) begin
                                    al_ok[i] <= 1'b1;
                                end else if (al_try[i] == 4'd15) begin
                                    al_fail[i] <= 1'b1;
                                end else begin
                                    al_try[i] <= al_try[i] + 4'd1;
                                    slip[4*i +: 4] <= slip[4*i +: 4] + 4'd1;
                                end
                            end
                        end
                    end
                end
                M_AL_CHK: begin
                    // every aligned bit must keep the alignment word for four words
                    wait_cnt <= wait_cnt + 5'd1;
                    if (wait_cnt >= 5'd2 && wait_cnt <= 5'd5) begin
                        for (int i = 0; i < 8; i++)
                            if (al_ok[i] && rx_word[16*i +: 16] != ALIGN_WORD) al_ok[i] <= 1'b0;
                    end
                    if (wait_cnt == 5'd6) begin
                        bit_to <= bit_to | (live & ~al_ok);
                        ms <= M_DONE;
                    end
                end
                M_DONE: begin
                    pat_align <= 1'b0;
                    busy <= 1'b0;
                    done <= 1'b1;
                    load <= 1'b1;
                    ms <= M_IDLE;
                end
                default: ms <= M_IDLE;
            endcase
        end
    end
endmodule

`default_nettype wire
