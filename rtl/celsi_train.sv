// celsi_train: the training sequencer: the byte's strobe delay at the middle of the eye common to the
//   bits, each bit's Vref at the middle of its eye there, every phase bounded in word clocks, and
//   every ending either right or flagged.
//
// Test points (rtl/train_point.sv): each bit its own Vref code, one delay code for the byte; a point
//   counts each bit's checker errors over 1, 8, 32 or 64 word clocks (16, 128, 512 or 1024 bits) after
//   its settling, and a bit passes with no error. Settling, in word clocks after the pins change: after
//   a delay code change S_DLY = 2 (the strobe trim settles within its 500 ps half period; des8's one-bit
//   disturbance at a code change); after a Vref change of n codes the DAC's settling to half an LSB at
//   the slow corner (cells/vref_dac6.spice; benches/blocks/dac_step.spice at ss_125C_1v71: one code
//   20.5 ns, full scale 127.1 ns, between them 20.5 + 106.6 ln(n) / ln(63) ns): n = 1: S_V1 = 3
//   (24 ns), n <= 3: S_V3 = 7 (56 ns >= 49.2), n <= 7: S_V9 = 9 (72 >= 70.5), n <= 15: S_V15 = 12
//   (96 >= 90.2), more: S_VFULL = 16 (128 >= 127.1). Counts: short points (1 word clock) wherever a
//   later long count decides, or a misread only widens what is measured; long points where a pass
//   decides: 64 (each start-window walk's first point: that width is the map's threshold), 32 (the
//   acquisition's vetting, the walks' other points, the final Vref edges); 8 for the check of the
//   trained codes. A failing point that errs as rarely as
//   one bit in 128 passes a long count of 512 bits with a probability of 1.8 % and of 1024 bits 0.03 %.
//   Where a point's codes do not depend on the points before, it follows them without waiting for
//   their results (acquisition, the vetting, the delay sweep, the scans, a delay code's four check
//   points).
// Per-bit arithmetic: two train_unit instances step over the bits (bits k and 4 + k in word clock k of
//   an operation, four word clocks an operation) inside the points' waits; the bits' state is kept in
//   register files of eight; the byte's reductions (the smallest window, the largest Vref change, the
//   range common to the bits, whether a bit is still under test) are accumulated as the units step.
// Timing: every path is one word clock (no multicycle path): each unit operation is a few additions,
//   compares and selects deep, with its candidates worked out beside each other from registers
//   (train_unit); the byte's reductions take the entry a ring wrote a clock before and combine three
//   values by their pairwise compares and a select; a decision on a reduction reads it a clock after
//   its last update (M_SW_DEC0, M_CENTRE0, M_FULL0, M_MAP_CMP); the second run's walks swap the runs
//   (CONF_SWAP) rather than select between them in front of the walk's adders; the checkers register
//   the resynchronisation (resync_next) beside their own state.
// Phases (the delay phases end by word clock T_DELAY of the training, the Vref phases by T_VREF; a
//   bound that cuts a phase raises to_delay or to_vref, and the training goes on from what it has):
//   0. The trim's setting (setting[1:0], the strobe trim's s1 s0): from setting 0, a touch test at each
//      setting but the last: every bit at Vref codes 0 and 63 at delay code 31, then at codes 63 and 0
//      at delay code 0, 8 words (128 bits) a point, four points one behind the other. An end touches
//      where every bit passes both of its points: the windows there are the whole DAC range, so the
//      eye's run of full windows, its centre run where the eye is that wide (as the model's eyes are
//      at every corner), touches that end of the trim's range (a bit that passes nowhere, flagged at
//      the end, holds the training at the setting where it is: no end touches on every bit): the training moves to the next setting (a touch at code 31 ends
//      the test there: the points at code 0 are dropped). Otherwise, and at the last setting, phases
//      1..8 run at that setting. A code at which the trim loses the clock passes no point (no new
//      words reach the checkers), so it counts as failing. A window narrower than the whole range that
//      the trim's end cuts is not seen by the test: the training then stays at that setting, and
//      eye_cut says so. Cost: 2 points (a move on a touch at code 31) or 4 points a setting tested,
//      about 50 or 95 word clocks; at most three settings are tested. T_DELAY counts from the test's
//      end, so that phases 1..5 have the time they had before it.
//   1. Acquisition: every bit not yet found on the same Vref code, at delay codes 4, 12, 20, 28 (any
//      eye eight delay codes wide holds one) for the codes 32 40 48 56 63 24 16 8 0 (a window of eight
//      codes or more holds one); if no bit passed, the codes 4 12 .. 60 (every window of four codes);
//      if none yet, 2 6 .. 62 (every window of two). A bit's first pass is its acquisition point. It
//      ends when every bit has passed, or after the first list in which any bit passed (in the last
//      list, after the first code at which one did): a bit missed here is found in the start scan
//      (phase 4) if its eye holds the start delay.
//   2. Vetting: each found bit on its acquisition point again, 512 bits; a bit that fails was a misread
//      (a code in the sparse errors just outside an eye) and is left to the start scan. If every find
//      fails, acquisition goes on from the code after the one where it stopped.
//   3. Delay sweep: each found bit on its acquisition code at every other delay code (0, 2 .. 30; 1
//      word clock a point); each bit's first longest run of passing codes; a bit whose run holds fewer
//      than two of them is dropped (left to the start scan); the common range is the intersection of
//      the kept bits' runs, the start delay d_s its middle. Kept runs with no common code: no_common,
//      the delay falls back to 15 and phase 7 runs there. No run kept at all (every bit's eye crossing
//      its acquisition code at a delay code or two: a window that moves with the delay): d_s = 15, where
//      the start scan finds the windows or ends the training with no_common.
//   4. Start scan and window: every bit at every Vref code 0..63 at d_s; each bit's window there is its
//      first longest run of passing codes, and the longest run after it is kept too (a bit that passes
//      there is found). Each edge of both is then confirmed by a walk (train_unit CONF_STEP), its first
//      point 1024 bits, the rest 512: a pass confirms the edge; a fail moves it one code in; after two
//      fails it gallops towards the run's middle (one, two, four ... codes past the last failing code,
//      never past the middle, whose fail closes the run) and bisects between the last fail and the
//      first pass; at most WALK_MAX points a side. The longer confirmed run is the window (on a tie the
//      lower). M_c = the smallest window of the found bits at d_s. M_c = 0: no_common, the delay falls
//      back to d_s.
//   5. Delay map: from d_s up to code 31, then from d_s down to code 0, each found bit's window is
//      tracked with four check points a delay code: its predicted low edge and the code below it, then
//      the code above its predicted high edge and that edge (the DAC crosses the window between the
//      second and third points and again to the next code's first: j_settle, from the widest window).
//      An edge that passes with the code beyond failing is kept, both passing moves it one code out, the
//      edge failing moves it one code in; so the window read is never narrower than the eye (a sparse
//      error only widens it). Where the low edge failed, the window's middle is tested in place of the
//      high edge, so that a window that closes at once reads closed. Each edge's prediction for the next
//      code is the edge moved on by its step (the last moves, saturating at three codes). m(d) = the
//      smallest window. A leg ends at the first delay code where m(d) < M_c (which no misread can fake)
//      or at the trim's end; R = [a, b] is the run of codes from d_s with m(d) >= M_c: an over-read
//      width inside R cannot move it. Where M_c = 64 (the whole DAC range at d_s), each end code of R
//      (other than d_s) is tested again at codes 0 and 63 with 512 bits on every found bit (all of
//      them read the whole range there), and a fail takes it out of R (at an end of the DAC's range there is no code beyond an edge, so the
//      map keeps the edge on its 16-bit point alone). Where M_c < 64 and the map read every bit's
//      window as the whole range at some codes (the eye's widest part away from d_s: cut by the trim's
//      range, or offsets that narrow some bits at d_s), the first longest run of such codes is tested at
//      codes 0 and 63 with 512 bits at its middle and both ends; if the middle passes, R becomes that run
//      (a failing end taken out) and M_c 64. The trained delay is R's middle (rounded down);
//      eye_cut: R touches code 0 or 31 at the trained setting (the eye cut by the trim's range: at the
//      last setting, or at an earlier one whose windows at that code were not the whole range).
//   6. (The run R, its start, length and M_c are kept for the register block: best_*.)
//   7. Vref scan at the trained delay (at d_s itself the start's confirmed runs serve): every bit at
//      every code; its first longest run and the longest after it, each run's edges confirmed by the
//      same walk (512 bits a point); the Vref code is the middle (rounded down) of the longer confirmed
//      run (on a tie the lower, as the sweep's definition takes the first). A bit with no run is
//      flagged. Then one point of 128 bits at those codes checks every bit: a bit that fails is
//      flagged. A flagged bit is left at code 32.
//   8. Word alignment (ALIGN_LIMIT): the transmitter sends ALIGN_WORD on every bit (pat_align); each
//      unflagged bit steps its slip 0..15 (two word clocks a step) until its received word equals
//      ALIGN_WORD, which it must then keep for four words; a bit that finds none gets its flag.
//   A start clears every state of the last training, slips too, so that a second training from the
//   same eye starts where the first did.
// Bounds: T_DELAY (3150) word clocks after the touch test for phases 1..5, T_VREF (3860) word clocks
//   of the training for phase 7's scan and walks (each cut at its
//   bound within a few word clocks: the point in flight is dropped), then the picks of the trained codes
//   (three operations, 21 word clocks), the check (34: a point of 8 words after the DAC's full
//   settling, and its result) and the alignment (at most AL_WAIT + ALIGN_LIMIT + 7 = 59): under 3 980
//   word clocks in all, under the specification's 4 000.
// Ports:  clk (clk125), rst, start (pulse), err_num[39:0] (checker errors of the last word, 5 bits a
//   data bit), rx_word[127:0] (aligned received words), busy, done (level, from the end to the next
//   start), load (pulse with done: the register block takes vref, delay, slip), vref[47:0],
//   delay[4:0], setting[1:0] (the trim's setting, s1 s0), slip[31:0], pat_align, resync_next (to the checkers: the word at their input in the next
//   clock opens a point), to_delay (a delay phase ended on its bound), to_vref (the Vref phase did), to_align,
//   bit_to[7:0], eye_cut, no_common (the delay is a fallback: no common eye, no bit, or a closed start
//   window), train_wc[15:0] (word clocks from start to done), best_start[4:0], best_len[5:0],
//   best_m[6:0] (R's first code and length, and M_c), pt_errs[63:0] (errors of the point being
//   counted, 8 bits a data bit, for the bench's trace).
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module celsi_train #(
    parameter int          PIPE        = 5,     // slicer to err_num, word clocks
    parameter int          GUARD       = 1,     // words between a counted window and the next codes
    parameter int          S_DLY       = 2,     // settling after a delay code change, word clocks
    parameter int          S_V1        = 3,     // after a Vref change of one code
    parameter int          S_V3        = 7,     // of up to 3 codes
    parameter int          S_V7        = 9,     // of up to 7 codes
    parameter int          S_V15       = 12,    // of up to 15 codes
    parameter int          S_VFULL     = 16,    // of more
    parameter int          WALK_MAX    = 8,     // points of one side's confirmation walk
    parameter int          T_DELAY     = 3150,  // word clocks after the touch test by which phases 1..5 end
    parameter int          T_VREF      = 3860,  // word clock by which phase 7's walks end
    parameter int          ALIGN_LIMIT = 40,    // word clocks of the word alignment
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
    output logic      [1:0]   setting,
    output logic      [31:0]  slip,
    output logic              pat_align,
    output logic              resync_next,
    output logic              to_delay,
    output logic              to_vref,
    output logic              to_align,
    output logic      [7:0]   bit_to,
    output logic              eye_cut,
    output logic              no_common,
    output logic      [15:0]  train_wc,
    output logic      [4:0]   best_start,
    output logic      [5:0]   best_len,
    output logic      [6:0]   best_m,
    output logic      [63:0]  pt_errs
);
    localparam int AL_WAIT = 12;       // word clocks for the alignment word to reach rx_word
    localparam logic [1:0] LEN1 = 2'd0, LEN8 = 2'd1, LEN32 = 2'd2, LEN64 = 2'd3;
    localparam logic [4:0] OP_NOP = 5'd0, OP_SWEEP_RES = 5'd1, OP_SWEEP_END = 5'd2, OP_SCAN_RES = 5'd3,
                           OP_SCAN_END = 5'd4, OP_CONF_INIT = 5'd5, OP_CONF_STEP = 5'd6, OP_WIDTH = 5'd7,
                           OP_MAP_SET = 5'd8, OP_MAP_UPD = 5'd9, OP_LEG2 = 5'd10, OP_RESTORE = 5'd11,
                           OP_PICK_A = 5'd12, OP_PICK_B = 5'd13,
                           OP_PICK_C = 5'd14, OP_CONF_SWAP = 5'd15,
                           OP_CONF_PREP = 5'd16;

    // acquisition's codes: index 0..8 the first list, 9..16 the second, 17..32 the third, and the
    // settling of each index's first point (the change from the index before, a constant)
    function automatic logic [5:0] acq_code(input logic [5:0] k);
        if (k <= 6'd4)       acq_code = (k == 6'd4) ? 6'd63 : 6'(32 + 8 * k);     // 32 40 48 56 63
        else if (k <= 6'd8)  acq_code = 6'(24 - 8 * (k - 6'd5));                 // 24 16 8 0
        else if (k <= 6'd16) acq_code = 6'(4 + 8 * (k - 6'd9));                  // 4 12 .. 60
        else                 acq_code = 6'(2 + 4 * (k - 6'd17));                 // 2 6 .. 62
    endfunction
    function automatic logic [4:0] settle_of(input logic [5:0] n, input logic dchg);
        logic [4:0] s;
        if (n >= 6'd16)     s = 5'(S_VFULL);
        else if (n >= 6'd8) s = 5'(S_V15);
        else if (n >= 6'd4) s = 5'(S_V7);
        else if (n >= 6'd2) s = 5'(S_V3);
        else if (n == 6'd1) s = 5'(S_V1);
        else                s = 5'd0;
        if (dchg && s < 5'(S_DLY)) s = 5'(S_DLY);
        settle_of = s;
    endfunction
    function automatic logic [4:0] acq_settle(input logic [5:0] k);
        logic [5:0] a, b;
        a = acq_code(k);
        b = acq_code(k - 6'd1);
        acq_settle = settle_of((a > b) ? a - b : b - a, 1'b1);
    endfunction
    function automatic logic [4:0] grid_delay(input logic [1:0] g);
        grid_delay = 5'(4 + 8 * g);
    endfunction
    // the map's check point k at a delay code, as train_unit's mk: the low edge (0), the code below it
    // (1), the code above the high edge (3), the high edge (2); the DAC crosses the window between
    // the second and third, its longest settling
    function automatic logic [1:0] map_mk(input logic [1:0] k);
        case (k)
            2'd0:    map_mk = 2'd0;
            2'd1:    map_mk = 2'd1;
            2'd2:    map_mk = 2'd3;
            default: map_mk = 2'd2;
        endcase
    endfunction

    // the smallest and the largest of three, from their pairwise compares side by side
    function automatic logic [6:0] min3(input logic [6:0] a, input logic [6:0] b, input logic [6:0] c);
        logic ab, ac, bc;
        ab = (a <= b); ac = (a <= c); bc = (b <= c);
        min3 = (ab && ac) ? a : bc ? b : c;
    endfunction
    function automatic logic [6:0] max3(input logic [6:0] a, input logic [6:0] b, input logic [6:0] c);
        logic ab, ac, bc;
        ab = (a >= b); ac = (a >= c); bc = (b >= c);
        max3 = (ab && ac) ? a : bc ? b : c;
    endfunction

    // ---- the bits' state ----------------------------------------------------------------------
    // Two rings of four entries (ring u holds bits 4u .. 4u + 3, bit 4u + j at place 4u + j between
    // operations); during an operation each turns one place a word clock through its unit, the bits'
    // flags (found .. hasc, and the result the operation takes, u_fail) with their entries, so that a
    // unit reads its bit at a fixed place. The map's results (written as they come, by bit) and the
    // codes on the pins stay in place.
    logic [6:0] e_ra [8], e_rb [8], e_rc [8], e_rd [8];
    logic [5:0] e_lo [8], e_hi [8], e_pl [8], e_ph [8], e_lo2 [8], e_hi2 [8], e_wm [8], e_nc [8];
    logic [2:0] e_dl [8], e_dh [8];          // the map's steps (dl: during a walk, its gallop's exponent)
    logic [1:0] e_wst [8];                   // a walk's state
    logic [7:0] found, closed, todo, act2, ok, hasc;
    logic [3:0] mres [8];                    // the map's check points: pass of lo_in, lo_out, hi_in, hi_out
    logic [5:0] acq [8];                     // acquisition code
    logic [1:0] acqd [8];                    // its grid delay (index)
    logic [5:0] vref_r [8];                  // the codes on the pins (from the point's issue)

    always_comb for (int i = 0; i < 8; i++) vref[6*i +: 6] = vref_r[i];

    // ---- point engine -------------------------------------------------------------------------
    logic       go, can_go, eng_idle, res_v, abort;
    logic [1:0] go_len;
    logic [4:0] go_settle;
    logic [7:0] go_watch, go_tag, res_fail, res_tag;
    train_point #(.PIPE(PIPE), .GUARD(GUARD), .TAGW(8)) u_pt (
        .clk(clk), .rst(rst), .abort(abort), .go(go), .len(go_len), .settle(go_settle),
        .watch(go_watch), .tag(go_tag), .err_num(err_num), .can_go(can_go), .idle(eng_idle),
        .res_v(res_v), .res_fail(res_fail), .res_tag(res_tag), .resync_next(resync_next),
        .pt_errs(pt_errs));

    // ---- the units ---------------------------------------------------------------------------
    // An operation: u_busy for four steps (u_k = 0..3; in step k the units take bits k and 4 + k at
    // the rings' heads); the reductions of the entries written follow a clock later (r_v, r_k).
    logic       u_busy, r_v;
    logic [1:0] u_k, r_k;
    logic [4:0] u_op;
    logic [5:0] u_v;
    logic       u_side, u_sel2, u_last;
    logic       sets_codes;                  // the operation sets the bits' next codes (nc, has)
    logic [1:0] u_mk;
    logic [7:0] u_fail;                      // the result that the operation takes
    logic [6:0] red_min;                     // the smallest window of the found bits (127: none)
    logic [6:0] red_max;                     // the widest (0: none)
    logic [4:0] j_settle;                    // the map's settling where the DAC crosses the windows
    logic       red_any, red_mid, red_keep;  // a bit has a code / probes a middle / is kept
    logic [4:0] red_lo, red_hi;              // the sweep's common range
    logic       nc_any, nc_mid;              // red_any, red_mid of the last operation that set codes

    logic [2:0] ub [2];
    assign ub[0] = {1'b0, u_k};
    assign ub[1] = {1'b1, u_k};
    logic       uf_o [2], ucl_o [2], utd_o [2], ua2_o [2], uok_o [2], uhas_o [2], umid_o [2];
    logic [6:0] ura_o [2], urb_o [2], urc_o [2], urd_o [2];
    logic [5:0] ulo_o [2], uhi_o [2], upl_o [2], uph_o [2], ulo2_o [2], uhi2_o [2], uwm_o [2], unc_o [2];
    logic [2:0] udl_o [2], udh_o [2];
    logic [1:0] uws_o [2];
    genvar gu;
    generate
        for (gu = 0; gu < 2; gu++) begin : g_unit
            localparam int H = 4 * gu;       // the ring's head
            train_unit u_unit (
                .op(u_busy ? u_op : OP_NOP), .v(u_v), .side(u_side), .sel2(u_sel2), .last(u_last),
                .mk(u_mk), .pass(!u_fail[H]), .mres(mres[ub[gu]]),
                .found_i(found[H]), .closed_i(closed[H]), .todo_i(todo[H]),
                .act2_i(act2[H]), .ok_i(ok[H]),
                .found_o(uf_o[gu]), .closed_o(ucl_o[gu]), .todo_o(utd_o[gu]), .act2_o(ua2_o[gu]),
                .ok_o(uok_o[gu]), .has_o(uhas_o[gu]), .mid_o(umid_o[gu]),
                .ra_i(e_ra[H]), .rb_i(e_rb[H]), .rc_i(e_rc[H]), .rd_i(e_rd[H]),
                .lo_i(e_lo[H]), .hi_i(e_hi[H]), .pl_i(e_pl[H]), .ph_i(e_ph[H]), .lo2_i(e_lo2[H]),
                .hi2_i(e_hi2[H]), .wm_i(e_wm[H]), .nc_i(e_nc[H]), .dl_i(e_dl[H]), .dh_i(e_dh[H]),
                .wst_i(e_wst[H]),
                .ra_o(ura_o[gu]), .rb_o(urb_o[gu]), .rc_o(urc_o[gu]), .rd_o(urd_o[gu]),
                .lo_o(ulo_o[gu]), .hi_o(uhi_o[gu]), .pl_o(upl_o[gu]), .ph_o(uph_o[gu]), .lo2_o(ulo2_o[gu]),
                .hi2_o(uhi2_o[gu]), .wm_o(uwm_o[gu]), .nc_o(unc_o[gu]), .dl_o(udl_o[gu]), .dh_o(udh_o[gu]),
                .wst_o(uws_o[gu]));
        end
    endgenerate

    // ---- the sequencer's own state ---------------------------------------------------------------
    typedef enum logic [5:0] {
        M_IDLE, M_ACQ, M_ACQ_LIST, M_VET, M_SW, M_SW_END, M_SW_DEC, M_SC, M_SC_END, M_UWAIT,
        M_CF_INIT, M_CF_ISS, M_CF_WAIT, M_CF_NEXT, M_PICK_S, M_WIDTH, M_WIDTH_DEC, M_MAP_SET,
        M_MAP_ISS, M_MAP_WLO, M_MAP_WLO2, M_MAP_WHI, M_MAP_CMP, M_MAP_DEC, M_LEG_END, M_CENTRE, M_FALLBACK,
        M_PICK, M_PICK_C, M_PICK_B, M_PICK_S2, M_CHK, M_CHK_WAIT, M_AL_WAIT, M_AL, M_AL_CHK, M_DONE,
        M_SW_DEC0, M_RCHK, M_RCHK_W, M_CENTRE0, M_FULL0, M_FULL, M_FULL_W, M_TOUCH, M_TOUCH_NXT
    } mstate_t;
    mstate_t ms, ms_ret;

    logic [15:0] wc;                 // word clocks since start
    logic [5:0]  a_k;                // acquisition: list index of the next point
    logic [1:0]  a_g;                // its grid step (0..3); the vetting's grid index
    logic [5:0]  a_k_v;              // a_k and a_g where acquisition stopped for the vetting
    logic [1:0]  a_g_v;
    logic [5:0]  a_end;              // the index where the current list ends
    logic        a_first;            // the phase's first point (full settling)
    logic [3:0]  n_out;              // points taken by the engine whose results have not come
    logic [6:0]  p_k;                // sweep / scan: the next delay or Vref code to issue
    logic        sc_fin;             // the scan at the trained delay (else at the start delay)
    logic        cf_side, cf_sel2;   // the walk: side (1 the high edge), the second run
    logic        cf_got;             // the walk's point's result has come (while its CONF_PREP ran)
    logic [7:0]  cf_fail;            // and its fails
    logic        cf_final;           // the walk of phase 7 (else of phase 4)
    logic        cf_first;           // the side's first point (full settling)
    logic [3:0]  cf_n;               // points of this side's walk
    logic [1:0]  cf_len;
    logic [4:0]  d_s, d_cur, r_a, r_b, r_diff;
    logic        leg_dn;             // the map's second leg (downwards)
    logic        map_on;             // the map's check points are in flight
    logic [1:0]  m_k;                // the map's next check point at d_cur (0..3)
    logic [1:0]  lo_got, hi_got;     // results in of the low edge's two check points, the high edge's
    logic        pend_hi;            // the high edge of the delay code before d_cur is still to update
    logic        lo_pend;            // d_cur's low edge is still to update
    logic        m_last;             // d_cur is the leg's last code (the trim's end)
    logic [6:0]  m_c;                // the start window's width: the map's threshold
    logic        m_below;            // the width at the delay code decided is under m_c
    logic [4:0]  fb_delay;           // the fallback delay
    logic        sw_disj;            // the sweep's kept runs are disjoint (registered from red_*)
    logic [4:0]  d_c;                // the trained delay, R's middle
    // the map's full windows (every bit the whole range) where M_c < 64: the current run of codes that
    // read them in this leg (c64_*) and the first longest (b64_*), and their test (M_FULL)
    logic        m_full;             // the width at the delay code decided is 64
    logic [4:0]  c64_lo, c64_hi, b64_lo, b64_hi, b64_mid;
    logic [5:0]  c64_len, b64_len;
    logic [2:0]  fu_n, fu_got;       // the test's points issued, results in
    logic [2:0]  fu_ok;              // its middle, low end and high end passed
    logic [1:0]  rc_n;               // R's end check: points issued
    logic [1:0]  rc_got;             // its results in
    logic        rc_fail;            // a critical bit failed an edge there
    logic [4:0]  sw_mid;             // the middle of their common range (registered)
    logic [3:0]  al_try [8];
    logic [7:0]  al_ok, al_fail;
    logic        al_phase;
    logic [5:0]  wait_cnt;
    logic [11:0] loop_cnt;
    logic        delay_over, vref_over, wc_c;
    logic [2:0]  t_n, t_got;         // the touch test: points issued, results in
    logic        t_f31, t_f0;        // a bit failed a point at delay code 31, at code 0: no touch there
    logic [15:0] t_lim;              // the word clock by which phases 1..5 end (T_DELAY after the test)

    // the training's word clocks: two bytes, the upper one counted on a carry registered a clock ahead;
    // the bounds compared a clock late (registered)
    assign train_wc = wc;

    // the vetting: found bits acquired at grid index g
    logic [7:0] vet_sel [4];
    always_comb
        for (int g = 0; g < 4; g++)
            for (int i = 0; i < 8; i++) vet_sel[g][i] = found[i] && (acqd[i] == 2'(g));

    // the flags at the end: a bit with no confirmed Vref code or that failed the check, and a checked
    // bit that could not be aligned
    logic [7:0] flag_end;
    assign flag_end = ~ok | (ok & ~al_ok);

    // the reductions, in two stages: the entry a ring wrote a clock before (at its tail), with its
    // flags, gives its window's width and the sweep's run (registered: w_*), and those the byte's
    // smallest and common range a clock later (one carry chain a clock)
    logic [6:0] w_c [2];                     // the width (7F: not found), for the smallest
    logic [6:0] w_x [2];                     // the width (0: not found), for the widest
    logic       w_keep [2];
    logic [4:0] w_lo [2], w_hi [2];
    logic       r2_v;
    logic [1:0] r2_k;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            r2_v <= 1'b0; r2_k <= 2'd0;
            for (int g = 0; g < 2; g++) begin
                w_c[g] <= 7'h7F; w_x[g] <= 7'd0; w_keep[g] <= 1'b0; w_lo[g] <= 5'd0; w_hi[g] <= 5'd31;
            end
        end else begin
            r2_v <= r_v; r2_k <= r_k;
            for (int g = 0; g < 2; g++) begin
                logic [6:0] wd;
                wd = 7'(e_hi[4*g + 3]) - 7'(e_lo[4*g + 3]) + 7'd1;
                w_c[g]    <= !found[4*g + 3] ? 7'h7F : closed[4*g + 3] ? 7'd0 : wd;
                w_x[g]    <= (!found[4*g + 3] || closed[4*g + 3]) ? 7'd0 : wd;
                w_keep[g] <= found[4*g + 3];
                w_lo[g]   <= 5'(e_rc[4*g + 3]);
                w_hi[g]   <= 5'(e_rc[4*g + 3] + (e_rd[4*g + 3] << 1) - 7'd2);   // samples two codes apart
            end
        end
    end

    assign sets_codes = (u_op == OP_MAP_SET || u_op == OP_CONF_INIT || u_op == OP_CONF_SWAP ||
                         u_op == OP_CONF_STEP || u_op == OP_PICK_B);

    // the operation that a state starts (its context set beside it): the units step in the next four
    // clocks (M_UWAIT), the reductions two clocks after each; ms_ret follows the last reduction
    task automatic uop(input logic [4:0] op, input mstate_t ret);
        u_op <= op; u_busy <= 1'b1; u_k <= 2'd0;
        red_min <= 7'h7F; red_max <= 7'd0; red_any <= 1'b0; red_mid <= 1'b0; red_keep <= 1'b0;
        red_lo <= 5'd0; red_hi <= 5'd31;
        ms <= M_UWAIT; ms_ret <= ret;
    endtask

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            ms <= M_IDLE; ms_ret <= M_IDLE;
            busy <= 1'b0; done <= 1'b0; load <= 1'b0; delay <= 5'd16; setting <= 2'd0; slip <= 32'd0;
            pat_align <= 1'b0; t_n <= 3'd0; t_got <= 3'd0; t_f31 <= 1'b0; t_f0 <= 1'b0;
            t_lim <= 16'(T_DELAY);
            to_delay <= 1'b0; to_vref <= 1'b0; to_align <= 1'b0; bit_to <= 8'd0; eye_cut <= 1'b0;
            no_common <= 1'b0; wc <= 16'd0; wc_c <= 1'b0; delay_over <= 1'b0; vref_over <= 1'b0; best_start <= 5'd0; best_len <= 6'd0; best_m <= 7'd0;
            go <= 1'b0; go_len <= LEN1; go_settle <= 5'd0; go_watch <= 8'd0; go_tag <= 8'd0; abort <= 1'b0;
            u_busy <= 1'b0; u_k <= 2'd0; r_v <= 1'b0; r_k <= 2'd0; u_op <= OP_NOP; u_v <= 6'd0;
            u_side <= 1'b0; u_sel2 <= 1'b0; u_last <= 1'b0; u_mk <= 2'd0; u_fail <= 8'd0;
            red_min <= 7'h7F; red_max <= 7'd0; red_any <= 1'b0; red_mid <= 1'b0; red_keep <= 1'b0;
            red_lo <= 5'd0; red_hi <= 5'd31; nc_any <= 1'b0; nc_mid <= 1'b0; j_settle <= 5'(S_VFULL);
            found <= 8'd0; closed <= 8'hFF; todo <= 8'd0; act2 <= 8'd0; ok <= 8'd0; hasc <= 8'd0;
            for (int i = 0; i < 8; i++) begin
                e_ra[i] <= 7'd0; e_rb[i] <= 7'd0; e_rc[i] <= 7'd0; e_rd[i] <= 7'd0;
                e_lo[i] <= 6'd0; e_hi[i] <= 6'd0; e_pl[i] <= 6'd0; e_ph[i] <= 6'd0; e_lo2[i] <= 6'd0;
                e_hi2[i] <= 6'd0; e_wm[i] <= 6'd0; e_nc[i] <= 6'd32; e_dl[i] <= 3'd0; e_dh[i] <= 3'd0;
                e_wst[i] <= 2'd0; mres[i] <= 4'd0; acq[i] <= 6'd0; acqd[i] <= 2'd0; vref_r[i] <= 6'd32;
                al_try[i] <= 4'd0;
            end
            a_k <= 6'd0; a_g <= 2'd0; a_end <= 6'd9; a_first <= 1'b0; n_out <= 4'd0; p_k <= 7'd0;
            a_k_v <= 6'd0; a_g_v <= 2'd0;
            sc_fin <= 1'b0; cf_side <= 1'b0; cf_sel2 <= 1'b0; cf_final <= 1'b0; cf_first <= 1'b0;
            cf_got <= 1'b0; cf_fail <= 8'd0;
            cf_n <= 4'd0; cf_len <= LEN32; d_s <= 5'd0; d_cur <= 5'd0; r_a <= 5'd0; r_b <= 5'd0; r_diff <= 5'd0;
            leg_dn <= 1'b0; map_on <= 1'b0; m_k <= 2'd0; lo_got <= 2'd0; hi_got <= 2'd0;
            pend_hi <= 1'b0; lo_pend <= 1'b0; m_last <= 1'b0; m_c <= 7'd0; m_below <= 1'b0; fb_delay <= 5'd15;
            al_ok <= 8'd0; al_fail <= 8'd0; al_phase <= 1'b0; wait_cnt <= 6'd0; loop_cnt <= 12'd0;
            sw_disj <= 1'b0; sw_mid <= 5'd15; d_c <= 5'd15;
            m_full <= 1'b0; c64_lo <= 5'd0; c64_hi <= 5'd0; b64_lo <= 5'd0; b64_hi <= 5'd0; b64_mid <= 5'd0;
            c64_len <= 6'd0; b64_len <= 6'd0; fu_n <= 3'd0; fu_got <= 3'd0; fu_ok <= 3'd0;
            rc_n <= 2'd0; rc_got <= 2'd0; rc_fail <= 1'b0;
        end else begin
            go <= 1'b0; abort <= 1'b0; load <= 1'b0;
            sw_disj <= red_keep && (red_hi < red_lo);
            sw_mid  <= 5'((6'(red_lo) + 6'(red_hi)) >> 1);
            if (busy) begin
                wc[7:0] <= wc[7:0] + 8'd1;
                if (wc_c) wc[15:8] <= wc[15:8] + 8'd1;
                wc_c <= (wc[7:0] == 8'hFE);
            end
            delay_over <= busy && (wc >= t_lim);
            vref_over  <= busy && (wc >= 16'(T_VREF));
            // points taken by the engine (go seen) less results come; an abort drops them all
            if (abort) n_out <= 4'd0;
            else       n_out <= n_out + 4'(go) - 4'(res_v);

            // ---- the units step: each ring turns one place, its unit's entry entering at the tail -----
            r_v <= u_busy; r_k <= u_k;
            if (u_busy) begin
                for (int g = 0; g < 2; g++) begin
                    for (int j = 0; j < 3; j++) begin
                        e_ra[4*g + j] <= e_ra[4*g + j + 1]; e_rb[4*g + j] <= e_rb[4*g + j + 1];
                        e_rc[4*g + j] <= e_rc[4*g + j + 1]; e_rd[4*g + j] <= e_rd[4*g + j + 1];
                        e_lo[4*g + j] <= e_lo[4*g + j + 1]; e_hi[4*g + j] <= e_hi[4*g + j + 1];
                        e_pl[4*g + j] <= e_pl[4*g + j + 1]; e_ph[4*g + j] <= e_ph[4*g + j + 1];
                        e_lo2[4*g + j] <= e_lo2[4*g + j + 1]; e_hi2[4*g + j] <= e_hi2[4*g + j + 1];
                        e_wm[4*g + j] <= e_wm[4*g + j + 1]; e_nc[4*g + j] <= e_nc[4*g + j + 1];
                        e_dl[4*g + j] <= e_dl[4*g + j + 1]; e_dh[4*g + j] <= e_dh[4*g + j + 1];
                        e_wst[4*g + j] <= e_wst[4*g + j + 1];
                    end
                    e_ra[4*g + 3] <= ura_o[g]; e_rb[4*g + 3] <= urb_o[g]; e_rc[4*g + 3] <= urc_o[g];
                    e_rd[4*g + 3] <= urd_o[g]; e_lo[4*g + 3] <= ulo_o[g]; e_hi[4*g + 3] <= uhi_o[g];
                    e_pl[4*g + 3] <= upl_o[g]; e_ph[4*g + 3] <= uph_o[g]; e_lo2[4*g + 3] <= ulo2_o[g];
                    e_hi2[4*g + 3] <= uhi2_o[g]; e_wm[4*g + 3] <= uwm_o[g]; e_nc[4*g + 3] <= unc_o[g];
                    e_dl[4*g + 3] <= udl_o[g]; e_dh[4*g + 3] <= udh_o[g]; e_wst[4*g + 3] <= uws_o[g];
                    for (int j = 0; j < 3; j++) begin
                        found[4*g + j] <= found[4*g + j + 1]; closed[4*g + j] <= closed[4*g + j + 1];
                        todo[4*g + j] <= todo[4*g + j + 1]; act2[4*g + j] <= act2[4*g + j + 1];
                        ok[4*g + j] <= ok[4*g + j + 1]; hasc[4*g + j] <= hasc[4*g + j + 1];
                        u_fail[4*g + j] <= u_fail[4*g + j + 1];
                    end
                    found[4*g + 3] <= uf_o[g]; closed[4*g + 3] <= ucl_o[g]; todo[4*g + 3] <= utd_o[g];
                    act2[4*g + 3] <= ua2_o[g]; ok[4*g + 3] <= uok_o[g]; u_fail[4*g + 3] <= u_fail[4*g];
                    hasc[4*g + 3] <= sets_codes ? uhas_o[g] : hasc[4*g];
                end
                red_any <= red_any | uhas_o[0] | uhas_o[1];
                red_mid <= red_mid | umid_o[0] | umid_o[1];
                u_k <= u_k + 2'd1;
                if (u_k == 2'd3) u_busy <= 1'b0;
            end
            if (r2_v) begin
                // each reduction of three values (the running one and the two units' entries) from
                // their three pairwise compares side by side, then a select: one compare deep
                red_min <= min3(red_min, w_c[0], w_c[1]);
                red_max <= max3(red_max, w_x[0], w_x[1]);
                red_lo  <= 5'(max3(7'(red_lo), w_keep[0] ? 7'(w_lo[0]) : 7'd0, w_keep[1] ? 7'(w_lo[1]) : 7'd0));
                red_hi  <= 5'(min3(7'(red_hi), w_keep[0] ? 7'(w_hi[0]) : 7'd31, w_keep[1] ? 7'(w_hi[1]) : 7'd31));
                red_keep <= red_keep | w_keep[0] | w_keep[1];
                // what the next point needs of an operation that set codes, kept for it while other
                // operations run before it is made
                if (r2_k == 2'd3 && sets_codes) begin
                    nc_any <= red_any; nc_mid <= red_mid;
                end
            end

            // ---- results that the units take: the sweep's and the scans' (an operation a result, four
            // word clocks and its reductions; their points are at least six word clocks apart) ----------
            if (res_v && (ms == M_SW || ms == M_SC)) begin
                u_busy <= 1'b1; u_k <= 2'd0;
                u_op <= (ms == M_SW) ? OP_SWEEP_RES : OP_SCAN_RES;
                u_v <= res_tag[5:0]; u_last <= (res_tag[5:0] == 6'd63); u_fail <= res_fail;
            end
            // the map's check points: each bit's pass of the point that the tag names
            if (res_v && map_on) begin
                for (int i = 0; i < 8; i++) mres[i][res_tag[1:0]] <= !res_fail[i];
                if (res_tag[1]) hi_got <= hi_got + 2'd1; else lo_got <= lo_got + 2'd1;
            end

            // a walk's result, taken whenever it comes (its CONF_PREP may still run: ms is M_UWAIT then)
            if (res_v && (ms == M_CF_WAIT || (ms == M_UWAIT && u_op == OP_CONF_PREP))) begin
                cf_got <= 1'b1; cf_fail <= res_fail;
            end

            case (ms)
                M_IDLE: begin
                    if (start) begin
                        // a start clears every trained state of the last training, slips too
                        busy <= 1'b1; done <= 1'b0; wc <= 16'd0; wc_c <= 1'b0;
                        to_delay <= 1'b0; to_vref <= 1'b0; to_align <= 1'b0; bit_to <= 8'd0;
                        eye_cut <= 1'b0; no_common <= 1'b0; best_start <= 5'd0; best_len <= 6'd0;
                        best_m <= 7'd0; slip <= 32'd0; pat_align <= 1'b0;
                        found <= 8'd0; closed <= 8'hFF; todo <= 8'd0; act2 <= 8'd0; ok <= 8'd0;
                        hasc <= 8'd0; al_ok <= 8'd0; al_fail <= 8'd0; map_on <= 1'b0;
                        c64_len <= 6'd0; b64_len <= 6'd0;
                        for (int i = 0; i < 8; i++) begin
                            e_ra[i] <= 7'd0; e_rb[i] <= 7'd0; e_rc[i] <= 7'd0; e_rd[i] <= 7'd0;
                            e_wst[i] <= 2'd0; e_dl[i] <= 3'd0; e_dh[i] <= 3'd0;
                            mres[i] <= 4'd0; al_try[i] <= 4'd0; acq[i] <= 6'd0; acqd[i] <= 2'd0;
                        end
                        a_k <= 6'd0; a_g <= 2'd0; a_end <= 6'd9; a_first <= 1'b1;
                        fb_delay <= 5'd15;
                        setting <= 2'd0; t_n <= 3'd0; t_got <= 3'd0; t_f31 <= 1'b0; t_f0 <= 1'b0;
                        t_lim <= 16'hFFFF;
                        ms <= M_TOUCH;
                    end
                end

                // ---- 0. the trim's setting: the touch test ---------------------------------------
                M_TOUCH: begin
                    // points 0, 1: delay code 31 at Vref 0, 63; points 2, 3: code 0 at Vref 63, 0
                    if (res_v) begin
                        t_got <= t_got + 3'd1;
                        if (res_fail != 8'd0) begin
                            if (res_tag[1]) t_f0 <= 1'b1; else t_f31 <= 1'b1;
                        end
                    end
                    if (t_got == 3'd2 && !t_f31) begin
                        // full windows at code 31: the next setting (the points at code 0 dropped)
                        abort <= 1'b1;
                        ms <= M_TOUCH_NXT;
                    end else if (t_got == 3'd4) begin
                        if (!t_f0) begin
                            ms <= M_TOUCH_NXT;
                        end else begin
                            t_lim <= wc + 16'(T_DELAY);
                            ms <= M_ACQ;
                        end
                    end else if (t_n != 3'd4 && can_go && !go) begin
                        go <= 1'b1; go_len <= LEN8; go_watch <= 8'd0; go_tag <= {6'd0, t_n[1:0]};
                        delay <= t_n[1] ? 5'd0 : 5'd31;
                        for (int i = 0; i < 8; i++)
                            vref_r[i] <= (t_n[1:0] == 2'd1 || t_n[1:0] == 2'd2) ? 6'd63 : 6'd0;
                        go_settle <= (t_n[1:0] == 2'd2) ? 5'(S_DLY) : 5'(S_VFULL);
                        t_n <= t_n + 3'd1;
                    end
                end
                M_TOUCH_NXT: begin
                    // the points of the last setting dropped (abort), the next setting's test or, at
                    // the last setting, the phases
                    setting <= setting + 2'd1;
                    t_n <= 3'd0; t_got <= 3'd0; t_f31 <= 1'b0; t_f0 <= 1'b0;
                    if (setting == 2'd2) begin
                        t_lim <= wc + 16'(T_DELAY);
                        ms <= M_ACQ;
                    end else begin
                        ms <= M_TOUCH;
                    end
                end

                // ---- 1. acquisition ------------------------------------------------------------
                M_ACQ: begin
                    logic [1:0] g;
                    logic [7:0] fnow;
                    // the grid delays in order on even list indices, in reverse on odd ones
                    g = a_k[0] ? 2'd3 - a_g : a_g;
                    fnow = found;
                    if (res_v) begin
                        for (int i = 0; i < 8; i++) begin
                            if (!found[i] && !res_fail[i]) begin
                                found[i] <= 1'b1; acq[i] <= acq_code(res_tag[7:2]); acqd[i] <= res_tag[1:0];
                                fnow[i] = 1'b1;
                            end
                        end
                    end
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1; ms <= M_FALLBACK;
                    end else if (a_k == a_end || fnow == 8'hFF || (a_end == 6'd33 && found != 8'd0 && a_g == 2'd0)) begin
                        // the list is done (or every bit found; in the last list, a code's four points
                        // after a find, the other bits left to the start scan): its last results, then
                        // the decision
                        if (!go && (n_out == 4'd0 || (n_out == 4'd1 && res_v))) ms <= M_ACQ_LIST;
                    end else if (can_go && !go) begin
                        go <= 1'b1; go_len <= LEN1; go_watch <= 8'd0; go_tag <= {a_k, g};
                        delay <= grid_delay(g);
                        for (int i = 0; i < 8; i++) if (!fnow[i]) vref_r[i] <= acq_code(a_k);
                        go_settle <= a_first ? 5'(S_VFULL) : (a_g == 2'd0) ? acq_settle(a_k) : 5'(S_DLY);
                        a_first <= 1'b0;
                        if (a_g == 2'd3) begin a_g <= 2'd0; a_k <= a_k + 6'd1; end
                        else a_g <= a_g + 2'd1;
                    end
                end
                M_ACQ_LIST: begin
                    // while no bit has passed (or every find failed its vetting): the rest of the list,
                    // else the next list; no bit after the last list: the fallback
                    if (found == 8'd0 && a_k < a_end) begin
                        ms <= M_ACQ;
                    end else if (found == 8'd0 && a_end != 6'd33) begin
                        a_end <= (a_end == 6'd9) ? 6'd17 : 6'd33;
                        ms <= M_ACQ;
                    end else if (found == 8'd0) begin
                        no_common <= 1'b1;
                        ms <= M_FALLBACK;
                    end else begin
                        a_k_v <= a_k; a_g_v <= a_g;
                        a_g <= 2'd0; a_first <= 1'b1;
                        ms <= M_VET;
                    end
                end

                // ---- 2. vetting --------------------------------------------------------------------
                M_VET: begin
                    if (res_v) found <= found & ~(vet_sel[res_tag[1:0]] & res_fail);
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1; ms <= M_FALLBACK;
                    end else if (a_first || a_g != 2'd0) begin
                        // grid groups left to issue (a_first marks group 0 not yet issued)
                        if (vet_sel[a_g] == 8'd0) begin
                            a_first <= 1'b0;
                            if (a_g == 2'd3) a_g <= 2'd0; else a_g <= a_g + 2'd1;
                        end else if (can_go && !go) begin
                            go <= 1'b1; go_len <= LEN32; go_watch <= 8'd0; go_tag <= {6'd0, a_g};
                            delay <= grid_delay(a_g);
                            for (int i = 0; i < 8; i++) if (vet_sel[a_g][i]) vref_r[i] <= acq[i];
                            go_settle <= 5'(S_VFULL);
                            a_first <= 1'b0;
                            if (a_g == 2'd3) a_g <= 2'd0; else a_g <= a_g + 2'd1;
                        end
                    end else if (!go && (n_out == 4'd0 || (n_out == 4'd1 && res_v))) begin
                        if ((found & ~(res_v ? (vet_sel[res_tag[1:0]] & res_fail) : 8'd0)) == 8'd0) begin
                            // every find was a misread: acquisition goes on from the next code
                            a_first <= 1'b1;
                            a_k <= a_k_v + ((a_g_v != 2'd0) ? 6'd1 : 6'd0); a_g <= 2'd0;
                            ms <= M_ACQ_LIST;
                        end else begin
                            // the sweep: its records cleared, from delay code 0
                            for (int i = 0; i < 8; i++) begin e_rb[i] <= 7'd0; e_rd[i] <= 7'd0; end
                            p_k <= 7'd0; a_first <= 1'b1;
                            ms <= M_SW;
                        end
                    end
                end

                // ---- 3. delay sweep -----------------------------------------------------------------
                M_SW: begin
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1; ms <= M_FALLBACK;
                    end else if (found == 8'd0) begin
                        no_common <= 1'b1; ms <= M_FALLBACK;
                    end else if (p_k < 7'd32) begin
                        // every other delay code: the common range to two codes, its middle the start
                        if (can_go && !go) begin
                            go <= 1'b1; go_len <= LEN1; go_watch <= 8'd0; go_tag <= {3'd0, p_k[4:0]};
                            delay <= p_k[4:0];
                            if (a_first) for (int i = 0; i < 8; i++) if (found[i]) vref_r[i] <= acq[i];
                            go_settle <= a_first ? 5'(S_VFULL) : 5'(S_DLY);
                            a_first <= 1'b0;
                            p_k <= p_k + 7'd2;
                        end
                    end else if (!go && n_out == 4'd0 && !res_v && !u_busy && !r_v && !r2_v) begin
                        ms <= M_SW_END;
                    end
                end
                // the common range's compare and middle are registered (sw_disj, sw_mid) a clock after
                // the last reduction
                M_SW_END: uop(OP_SWEEP_END, M_SW_DEC0);
                M_SW_DEC0: ms <= M_SW_DEC;
                M_SW_DEC: begin
                    if (sw_disj) begin
                        // the kept runs are disjoint: no common eye
                        no_common <= 1'b1; fb_delay <= 5'd15;
                        ms <= M_FALLBACK;
                    end else begin
                        // the common range's middle; with no run kept (every bit's eye crossing its
                        // acquisition code at a delay code or two: a window that moves with the delay),
                        // the trim's middle, where the start scan finds the windows or ends the training
                        // with no common eye
                        d_s <= red_keep ? sw_mid : 5'd15;
                        d_cur <= red_keep ? sw_mid : 5'd15;
                        sc_fin <= 1'b0;
                        for (int i = 0; i < 8; i++) begin e_rb[i] <= 7'd0; e_rd[i] <= 7'd0; end
                        act2 <= 8'd0;
                        p_k <= 7'd0; a_first <= 1'b1;
                        ms <= M_SC;
                    end
                end

                // ---- 4. and 7. Vref scans --------------------------------------------------------------
                M_SC: begin
                    if ((!sc_fin && delay_over) || (sc_fin && vref_over)) begin
                        abort <= 1'b1;
                        if (sc_fin) to_vref <= 1'b1; else to_delay <= 1'b1;
                        p_k <= 7'd64;
                        if (!u_busy && !r_v && !r2_v && !res_v) ms <= M_SC_END;
                    end else if (p_k != 7'd64) begin
                        if (can_go && !go) begin
                            go <= 1'b1; go_len <= LEN1; go_watch <= 8'd0; go_tag <= {2'd0, p_k[5:0]};
                            delay <= d_cur;
                            for (int i = 0; i < 8; i++) vref_r[i] <= p_k[5:0];
                            go_settle <= a_first ? 5'(S_VFULL) : 5'(S_V1);
                            a_first <= 1'b0;
                            p_k <= p_k + 7'd1;
                        end
                    end else if (!go && n_out == 4'd0 && !res_v && !u_busy && !r_v && !r2_v) begin
                        ms <= M_SC_END;
                    end
                end
                M_SC_END: begin
                    if (!u_busy && !r_v && !r2_v) begin
                        cf_side <= 1'b1; cf_sel2 <= 1'b0; cf_final <= sc_fin;
                        cf_len <= sc_fin ? LEN32 : LEN64;
                        u_sel2 <= !sc_fin;
                        uop(OP_SCAN_END, M_CF_INIT);
                    end
                end

                // ---- confirmation walks (phases 4 and 7) -----------------------------------------------
                M_CF_INIT: begin
                    u_side <= cf_side; u_sel2 <= cf_sel2;
                    cf_n <= 4'd0; cf_first <= 1'b1;
                    // the second run's first side: it changes places with the window (CONF_SWAP)
                    uop((cf_sel2 && cf_side) ? OP_CONF_SWAP : OP_CONF_INIT, M_CF_ISS);
                end
                M_CF_ISS: begin
                    if (cf_final ? vref_over : delay_over) begin
                        if (cf_final) to_vref <= 1'b1; else to_delay <= 1'b1;
                        ms <= M_CF_NEXT;
                    end else if (!nc_any || cf_n == 4'(WALK_MAX)) begin
                        ms <= M_CF_NEXT;
                    end else if (can_go && !go) begin
                        // the side's first point at the walk's long count (the start's 1024 bits: the
                        // map's threshold), the rest at 512 (a fail decides with any count, and a bisection
                        // passes inside the window)
                        go <= 1'b1; go_len <= cf_first ? cf_len : LEN32; go_watch <= todo; go_tag <= {7'd0, cf_side};
                        delay <= d_cur;
                        for (int i = 0; i < 8; i++) if (hasc[i]) vref_r[i] <= e_nc[i];
                        go_settle <= (cf_first || nc_mid) ? 5'(S_VFULL) : 5'(S_V1);
                        cf_first <= 1'b0;
                        cf_n <= cf_n + 4'd1;
                        cf_got <= 1'b0;
                        // the step's candidate codes for both results, while the point is counted
                        uop(OP_CONF_PREP, M_CF_WAIT);
                    end
                end
                M_CF_WAIT: begin
                    // the result (taken in cf_got, cf_fail, also while CONF_PREP runs), then the step
                    if (cf_final ? vref_over : delay_over) begin
                        abort <= 1'b1;
                        if (cf_final) to_vref <= 1'b1; else to_delay <= 1'b1;
                        ms <= M_CF_NEXT;
                    end else if (cf_got && !u_busy && !r_v && !r2_v) begin
                        u_fail <= cf_fail;
                        cf_got <= 1'b0;
                        uop(OP_CONF_STEP, M_CF_ISS);
                    end
                end
                M_CF_NEXT: begin
                    if (cf_side) begin
                        cf_side <= 1'b0;
                        ms <= M_CF_INIT;
                    end else if (!cf_sel2 && act2 != 8'd0 && !(cf_final ? vref_over : delay_over)) begin
                        cf_sel2 <= 1'b1; cf_side <= 1'b1;
                        ms <= M_CF_INIT;
                    end else if (cf_final) begin
                        ms <= M_PICK;
                    end else begin
                        ms <= M_PICK_S;
                    end
                end
                // at the start delay: the longer run is the window, the other kept beside it
                M_PICK_S: uop(OP_PICK_A, M_PICK_S2);
                M_PICK_S2: uop(OP_PICK_C, M_WIDTH);

                // ---- the threshold, and 5. the delay map ------------------------------------------------
                M_WIDTH: uop(OP_WIDTH, M_WIDTH_DEC);
                M_WIDTH_DEC: begin
                    m_c <= red_min;
                    best_m <= red_min;
                    // the DAC's change where it crosses a window (the point above the high edge after
                    // the one below the low edge, and the next code's low edge after the high edge): the
                    // widest window and both edges' predicted moves (three codes each) and the code
                    // beyond, bounded by the widest + 8
                    j_settle <= settle_of((red_max > 7'd55) ? 6'd63 : 6'(red_max + 7'd8), 1'b1);
                    if (red_min == 7'd0 || red_min == 7'h7F) begin
                        no_common <= 1'b1; fb_delay <= d_s;
                        ms <= M_FALLBACK;
                    end else begin
                        leg_dn <= 1'b0; r_a <= d_s; r_b <= d_s;
                        m_k <= 2'd0; lo_got <= 2'd0; hi_got <= 2'd0; pend_hi <= 1'b0; m_last <= 1'b0;
                        lo_pend <= 1'b0;
                        if (d_s == 5'd31) begin
                            ms <= M_LEG_END;
                        end else begin
                            d_cur <= d_s + 5'd1;
                            ms <= M_MAP_SET;
                        end
                    end
                end
                // Each delay code d: the low edge's two check points, then the high edge's (the code above
                // it first, then the edge); the low edge is updated once its results are in (during the
                // high edge's first point, the DAC's longest settling, or after the last), the high edge
                // during the next delay code's first point, and then the decision for d: so the points
                // follow each other without a pause, and a leg that ends at d drops the next code's first
                // point. Settling: the DAC crosses the windows before the first and third (j_settle, from
                // the widest window), one code before the second and fourth (S_V1).
                M_MAP_SET: begin
                    u_mk <= map_mk(m_k);
                    u_sel2 <= (lo_got != 2'd0);      // the low edge's first result (its pass) is in
                    if (m_k == 2'd3) uop(OP_MAP_SET, M_MAP_WLO); else uop(OP_MAP_SET, M_MAP_ISS);
                end
                M_MAP_ISS: begin
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1; map_on <= 1'b0;
                        ms <= M_LEG_END;
                    end else if (m_k[0] != m_k[1] && !nc_any) begin
                        // a code beyond an edge that no bit has (every edge on that side at the DAC's
                        // end): the point is not made; its result is a fail for every bit
                        for (int i = 0; i < 8; i++) mres[i][u_mk] <= 1'b0;
                        if (m_k == 2'd1) begin
                            lo_got <= lo_got + 2'd1; m_k <= 2'd2; ms <= M_MAP_SET;
                        end else begin
                            hi_got <= hi_got + 2'd1; m_k <= 2'd3; ms <= M_MAP_SET;
                        end
                    end else if (can_go && !go) begin
                        go <= 1'b1; go_len <= LEN1; go_watch <= 8'd0; go_tag <= {6'd0, u_mk};
                        delay <= d_cur;
                        for (int i = 0; i < 8; i++) if (hasc[i]) vref_r[i] <= e_nc[i];
                        // (the fourth: the middle for a bit whose low edge failed, a long change)
                        go_settle <= (m_k == 2'd3 && nc_mid) ? j_settle : m_k[0] ? 5'(S_V1) : j_settle;
                        map_on <= 1'b1;
                        case (m_k)
                            2'd0: begin
                                m_k <= 2'd1;
                                if (pend_hi) ms <= M_MAP_WHI; else ms <= M_MAP_SET;
                            end
                            2'd1: begin m_k <= 2'd2; ms <= M_MAP_SET; end
                            2'd2: begin m_k <= 2'd3; ms <= M_MAP_SET; end
                            default: begin
                                m_k <= 2'd0;
                                m_last <= (!leg_dn && d_cur == 5'd31) || (leg_dn && d_cur == 5'd0);
                                ms <= M_MAP_WLO2;
                            end
                        endcase
                    end
                end
                M_MAP_WLO: begin
                    // with the high edge's last point set: the low edge at d_cur once its two results
                    // are in, unless the engine can take that last point first; then after it
                    u_side <= 1'b0;
                    if (lo_got == 2'd2 || (lo_got == 2'd1 && res_v && map_on && !res_tag[1])) begin
                        lo_got <= 2'd0; lo_pend <= 1'b0;
                        uop(OP_MAP_UPD, M_MAP_ISS);
                    end else if (can_go) begin
                        lo_pend <= 1'b1;
                        ms <= M_MAP_ISS;
                    end
                end
                M_MAP_WLO2: begin
                    // after the delay code's last point: the low edge (if it waits), then the next
                    // delay code's first point (which needs it), or at the leg's last code the high edge
                    u_side <= 1'b0;
                    pend_hi <= 1'b1;
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1; map_on <= 1'b0;
                        ms <= M_LEG_END;
                    end else if (!lo_pend || lo_got == 2'd2 || (lo_got == 2'd1 && res_v && map_on && !res_tag[1])) begin
                        if (lo_pend) lo_got <= 2'd0;
                        lo_pend <= 1'b0;
                        if (!m_last) d_cur <= leg_dn ? d_cur - 5'd1 : d_cur + 5'd1;
                        if (lo_pend) begin
                            if (m_last) uop(OP_MAP_UPD, M_MAP_WHI); else uop(OP_MAP_UPD, M_MAP_SET);
                        end else begin
                            if (m_last) ms <= M_MAP_WHI; else ms <= M_MAP_SET;
                        end
                    end
                end
                M_MAP_WHI: begin
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1; map_on <= 1'b0;
                        ms <= M_LEG_END;
                    end else if (hi_got == 2'd2 || (hi_got == 2'd1 && res_v && map_on && res_tag[1])) begin
                        hi_got <= 2'd0; pend_hi <= 1'b0;
                        u_side <= 1'b1;
                        uop(OP_MAP_UPD, M_MAP_CMP);
                    end
                end
                M_MAP_CMP: begin
                    // the width against the threshold, registered for the decision; the crossing's
                    // settling from the windows at this delay code
                    m_below <= (red_min < m_c);
                    m_full  <= (red_min == 7'd64);
                    j_settle <= settle_of((red_max > 7'd55) ? 6'd63 : 6'(red_max + 7'd8), 1'b1);
                    ms <= M_MAP_DEC;
                end
                M_MAP_DEC: begin
                    // the decision for the delay code whose high edge was just updated: d_cur at the leg's
                    // last code, else the code before d_cur (whose first point is in flight)
                    logic [4:0] dp;
                    dp = m_last ? d_cur : (leg_dn ? d_cur + 5'd1 : d_cur - 5'd1);
                    rc_n <= 2'd0; rc_got <= 2'd0; rc_fail <= 1'b0;
                    if (m_below) begin
                        abort <= 1'b1; map_on <= 1'b0;
                        // R's end, if it is not the start delay: its windows confirmed (M_RCHK)
                        if ((leg_dn ? r_a : r_b) != d_s && m_c == 7'd64) ms <= M_RCHK; else ms <= M_LEG_END;
                    end else begin
                        if (leg_dn) r_a <= dp; else r_b <= dp;
                        // the run of full windows in this leg, and the first longest (a tie goes to the
                        // lower codes: the down leg's)
                        if (m_full) begin
                            logic [5:0] n;
                            logic [4:0] lo, hi;
                            n  = (c64_len == 6'd0) ? 6'd1 : c64_len + 6'd1;
                            lo = (c64_len == 6'd0 || leg_dn) ? dp : c64_lo;
                            hi = (c64_len == 6'd0 || !leg_dn) ? dp : c64_hi;
                            c64_len <= n; c64_lo <= lo; c64_hi <= hi;
                            if (n > b64_len || (leg_dn && n == b64_len)) begin
                                b64_len <= n; b64_lo <= lo; b64_hi <= hi;
                            end
                        end else begin
                            c64_len <= 6'd0;
                        end
                        if (m_last) begin
                            abort <= 1'b1; map_on <= 1'b0;
                            if (dp != d_s && m_c == 7'd64) ms <= M_RCHK; else ms <= M_LEG_END;
                        end else begin
                            ms <= M_MAP_SET;
                        end
                    end
                end
                // R's end where M_c = 64 (every code passes at the start delay): a window's edge at an end
                // of the DAC's range has no code beyond it, so the map keeps it on its 16-bit point alone,
                // which an error rate of 1e-3 there passes 98 % of the time, and a code of R's end where
                // the eye has just begun to close can read the whole range. With M_c = 64 every found bit's
                // window at R's end is the whole range (m there is at least M_c): each is tested again at
                // codes 0 and 63 with 512 bits (two points, one after the other); any fail takes that code
                // out of R (R's end one code in). At most one code is so taken back. (With M_c under 64
                // the map's out points bound an over-read at R's end, and a test of edges that sparse
                // errors have widened would take good codes out: the bench's lens and two-code cases.)
                M_RCHK: begin
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1;
                        ms <= M_LEG_END;
                    end else if (rc_n != 2'd2) begin
                        if (can_go && !go) begin
                            go <= 1'b1; go_len <= LEN32; go_watch <= 8'd0; go_tag <= {7'd0, rc_n[0]};
                            delay <= leg_dn ? r_a : r_b;
                            for (int i = 0; i < 8; i++)
                                if (found[i]) vref_r[i] <= rc_n[0] ? 6'd63 : 6'd0;
                            go_settle <= 5'(S_VFULL);
                            rc_n <= rc_n + 2'd1;
                        end
                    end
                    if (res_v) begin
                        rc_got <= rc_got + 2'd1;
                        if ((res_fail & found) != 8'd0) rc_fail <= 1'b1;
                    end
                    if (rc_got == 2'd2) ms <= M_RCHK_W;
                end
                M_RCHK_W: begin
                    if (rc_fail) begin
                        if (leg_dn) r_a <= r_a + 5'd1; else r_b <= r_b - 5'd1;
                    end
                    ms <= M_LEG_END;
                end
                M_LEG_END: begin
                    m_k <= 2'd0; lo_got <= 2'd0; hi_got <= 2'd0; pend_hi <= 1'b0; m_last <= 1'b0;
                    lo_pend <= 1'b0; map_on <= 1'b0;
                    c64_len <= 6'd0;
                    if (!leg_dn && d_s != 5'd0 && !delay_over) begin
                        leg_dn <= 1'b1; d_cur <= d_s - 5'd1;
                        uop(OP_LEG2, M_MAP_SET);
                    end else if (m_c != 7'd64 && b64_len != 6'd0 && !delay_over) begin
                        ms <= M_FULL0;
                    end else begin
                        r_diff <= r_b - r_a;
                        ms <= M_CENTRE0;
                    end
                end
                // Full windows beyond the start: where M_c < 64 (the start delay's window is not the whole
                // range) and the map read every bit's window as the whole range at some codes, the widest
                // windows of the eye lie there, not at the start delay (an eye whose widest part the
                // trim's range cuts, or offsets that narrow some bits at the start delay). The first
                // longest run of such codes is tested at codes 0 and 63 with 512 bits at its middle and at
                // both its ends (six points, one after the other); if the middle passes, R becomes that
                // run (an end that fails taken out of it) and M_c 64; else R stands.
                M_FULL0: begin
                    b64_mid <= 5'((6'(b64_lo) + 6'(b64_hi)) >> 1);
                    fu_n <= 3'd0; fu_got <= 3'd0; fu_ok <= 3'b111;
                    ms <= M_FULL;
                end
                M_FULL: begin
                    if (delay_over) begin
                        abort <= 1'b1; to_delay <= 1'b1;
                        r_diff <= r_b - r_a;
                        ms <= M_CENTRE0;
                    end else begin
                        if (fu_n != 3'd6 && can_go && !go) begin
                            // points 0, 1: the middle; 2, 3: the low end; 4, 5: the high end (codes 0, 63)
                            go <= 1'b1; go_len <= LEN32; go_watch <= 8'd0; go_tag <= {5'd0, fu_n};
                            delay <= (fu_n[2:1] == 2'd0) ? b64_mid : (fu_n[2:1] == 2'd1) ? b64_lo : b64_hi;
                            for (int i = 0; i < 8; i++) if (found[i]) vref_r[i] <= fu_n[0] ? 6'd63 : 6'd0;
                            go_settle <= 5'(S_VFULL);
                            fu_n <= fu_n + 3'd1;
                        end
                        if (res_v) begin
                            fu_got <= fu_got + 3'd1;
                            if ((res_fail & found) != 8'd0)
                                fu_ok[(res_tag[2:1] == 2'd0) ? 0 : (res_tag[2:1] == 2'd1) ? 1 : 2] <= 1'b0;
                        end
                        if (fu_got == 3'd6) ms <= M_FULL_W;
                    end
                end
                M_FULL_W: begin
                    logic [4:0] lo, hi;
                    lo = (fu_ok[1] || b64_lo == b64_hi) ? b64_lo : b64_lo + 5'd1;
                    hi = (fu_ok[2] || b64_lo == b64_hi) ? b64_hi : b64_hi - 5'd1;
                    if (lo > hi) begin lo = b64_mid; hi = b64_mid; end
                    if (fu_ok[0]) begin
                        r_a <= lo; r_b <= hi; r_diff <= hi - lo;
                        m_c <= 7'd64; best_m <= 7'd64;
                    end else begin
                        r_diff <= r_b - r_a;
                    end
                    ms <= M_CENTRE0;
                end
                M_CENTRE0: begin
                    d_c <= r_a + (r_diff >> 1);
                    ms <= M_CENTRE;
                end
                M_CENTRE: begin
                    logic [4:0] dc;
                    dc = d_c;
                    d_cur <= dc;
                    best_start <= r_a;
                    best_len <= 6'(r_diff) + 6'd1;
                    eye_cut <= (r_a == 5'd0) || (r_b == 5'd31);
                    if (!u_busy && !r_v && !r2_v && n_out == 4'd0 && !go && !res_v) begin
                        if (dc == d_s) begin
                            uop(OP_RESTORE, M_PICK);
                        end else begin
                            sc_fin <= 1'b1;
                            for (int i = 0; i < 8; i++) begin e_rb[i] <= 7'd0; e_rd[i] <= 7'd0; end
                            act2 <= 8'd0;
                            p_k <= 7'd0; a_first <= 1'b1;
                            ms <= M_SC;
                        end
                    end else if (n_out != 4'd0) begin
                        abort <= 1'b1;
                    end
                end
                M_FALLBACK: begin
                    // no delay from the map: phase 7 at the fallback delay (the flag is set)
                    if (!u_busy && !r_v && !r2_v) begin
                        d_cur <= fb_delay;
                        sc_fin <= 1'b1; map_on <= 1'b0;
                        for (int i = 0; i < 8; i++) begin e_rb[i] <= 7'd0; e_rd[i] <= 7'd0; end
                        act2 <= 8'd0;
                        p_k <= 7'd0; a_first <= 1'b1;
                        if (n_out == 4'd0 && !go && !res_v) ms <= M_SC;
                        else abort <= 1'b1;
                    end
                end

                // ---- 7. the trained codes and their check ------------------------------------------------
                M_PICK: uop(OP_PICK_A, M_PICK_C);
                M_PICK_C: uop(OP_PICK_C, M_PICK_B);
                M_PICK_B: uop(OP_PICK_B, M_CHK);
                M_CHK: begin
                    if (can_go && !go) begin
                        go <= 1'b1; go_len <= LEN8; go_watch <= 8'd0; go_tag <= 8'd0;
                        delay <= d_cur;
                        for (int i = 0; i < 8; i++) vref_r[i] <= e_nc[i];
                        go_settle <= 5'(S_VFULL);
                        ms <= M_CHK_WAIT;
                    end
                end
                M_CHK_WAIT: begin
                    if (res_v) begin
                        ok <= ok & ~res_fail;
                        for (int i = 0; i < 8; i++) if (res_fail[i]) vref_r[i] <= 6'd32;
                        wait_cnt <= 6'd0; pat_align <= 1'b1;
                        ms <= M_AL_WAIT;
                    end
                end

                // ---- 8. word alignment ---------------------------------------------------------------
                M_AL_WAIT: begin
                    wait_cnt <= wait_cnt + 6'd1;
                    if (wait_cnt == 6'(AL_WAIT)) begin
                        slip <= 32'd0; al_ok <= 8'd0; al_fail <= ~ok; al_phase <= 1'b0;
                        loop_cnt <= 12'd0;
                        for (int i = 0; i < 8; i++) al_try[i] <= 4'd0;
                        ms <= M_AL;
                    end
                end
                M_AL: begin
                    al_phase <= ~al_phase;
                    loop_cnt <= loop_cnt + 12'd1;
                    if (loop_cnt >= 12'(ALIGN_LIMIT)) begin
                        to_align <= 1'b1;
                        bit_to <= flag_end;
                        ms <= M_DONE;
                    end else if ((al_ok | al_fail) == 8'hFF) begin
                        wait_cnt <= 6'd0;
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
                    wait_cnt <= wait_cnt + 6'd1;
                    if (wait_cnt >= 6'd2 && wait_cnt <= 6'd5) begin
                        for (int i = 0; i < 8; i++)
                            if (al_ok[i] && rx_word[16*i +: 16] != ALIGN_WORD) al_ok[i] <= 1'b0;
                    end
                    if (wait_cnt == 6'd6) begin
                        bit_to <= flag_end;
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
                M_UWAIT: begin
                    if (r2_v && r2_k == 2'd3) ms <= ms_ret;
                end
                default: ms <= M_IDLE;
            endcase
        end
    end
endmodule

`default_nettype wire
