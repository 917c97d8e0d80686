// celsi_train: the training sequencer: the strobe trim's setting, the byte's strobe delay at the
//   middle of the delay window where every bit's Vref window holds its start window, each bit's Vref at
//   the middle of its window there, the word alignment; every verdict on whole PRBS7 periods, every phase
//   bounded in word clocks, and every ending either right or flagged.
//
// The rule. No verdict rests on less than whole PRBS7 periods: a scan point counts 8 words (128 bits, a
//   whole period of 127 and every one of its positions), a verdict that moves an edge of the delay
//   window or of a bit's Vref window, or that keeps it, 32 words (512 bits), the check of the trained
//   codes 64 (1024 bits). A failing point that errs as rarely as one bit in 128 passes a scan point
//   with a probability of 37 %, a 512-bit point with 1.8 % and a 1024-bit point with 0.03 %. A fail is
//   never averaged away (one error fails a point); a scan's pass is a candidate, and a window's reported
//   edges are codes that passed a 512-bit count.
// Points (rtl/train_point.sv): each bit its own Vref code, one delay code for the byte. Settling, in word
//   clocks after the pins change: after a delay code change S_DLY = 2 (the strobe trim settles within
//   its 500 ps half period; des8's one-bit disturbance at a code change); after a Vref change of n codes
//   the DAC's settling to half an LSB at the slow corner (cells/vref_dac6.spice;
//   benches/blocks/dac_step.spice at ss_125C_1v71: one code 20.5 ns, full scale 127.1 ns, between them
//   20.5 + 106.6 ln(n) / ln(63) ns): n = 1: S_V1 = 3 (24 ns), n <= 3: S_V3 = 7 (56 ns, the scans' two-code
//   steps), the first point of a phase, a scan or a walk's side, whose codes jump: S_VFULL = 16 (128 ns >=
//   127.1). A scan's points follow each other without waiting for their results (the engine's queue); a
//   walk's point waits for the result before it.
// Phases (the state machine's states in brackets; docs/logic.md gives the algorithm and its reasons):
//   1. Acquisition [M_ACQ]: every bit on Vref code 32 (the middle of the DAC) at delay codes 0, 2 .. 30;
//      a bit that passes somewhere is found, with its first longest run of passing delay codes; the start
//      delay d_s is the middle of the found bits' common run (between them where they have none). Where
//      no bit passed, again at delay codes 4, 12, 20, 28, each bit on its own even code (at try k, index
//      k - 1 + 4 i of the even codes in bit-reversed order), until a bit passes or every bit has tried
//      every even code (the training then ends with every bit flagged and dead, and no common eye).
//   2. The trim's setting [M_TOUCH]: at each setting but the last, the found bits at Vref codes 0 and 63
//      at delay code 31, then at codes 63 and 0 at delay code 0 (512 bits): where every judged bit passes
//      both points of an end, its windows there are the whole DAC range, the eye is cut by the trim's
//      range: the training moves to the next setting and tests it, and acquires again at the setting where
//      no end touches. At a later setting a point stops at the first judged bit that fails. At the first
//      it stops only when every judged bit has failed (an end's second point judges the bits that passed
//      its first), so that each found bit's verdict is known; where some found bits pass both points of
//      the end but not all, the full bits' test [M_FULL]: every bit at Vref codes 0 and 63 (8 words each)
//      two delay codes inside the end, then at d_s. The end touches where every bit that passes both
//      inside it passes both at the end too (the bits that fail at the end are full nowhere that the test
//      looked: windows that the DAC's end cuts, an offset beyond the DAC's range among them, or narrower
//      than the DAC's range); the setting moves, and the touch test judges the bits full at that end from
//      then on. So a bit whose window is never the whole range never holds the setting, nor does a bit
//      never found (a dead bit). A code at which the trim loses the clock fails every bit (the engine), so
//      it never moves it.
//   3. Start scan [M_SCAN_S]: every bit at Vref codes 0, 2 .. 62, 63 at d_s; each bit's first longest
//      run of passing codes is its start window. No window, or a bit that passed a point without one:
//      no_common, and the delay falls back to FB (15).
//   4. Start confirmation [M_VCONF, vs]: each start window's low edge with 512 bits from one code out,
//      moving in one code while the bit fails (stopped when every bit still walking has failed), then
//      its high edge likewise; a window that closes leaves its bit. Then the DAC-end test by height
//      [M_DCUT], BITS + 20 word clocks on the byte's shared compare: a bit whose confirmed start window
//      touches Vref code 0 or 63 and holds at most half as many codes as the byte's widest confirmed start
//      window leaves the training (vcut) and ends flagged, not dead: by the widest window's height its
//      eye's centre lies beyond the DAC's end, an offset beyond the DAC's range that the DAC cannot
//      centre. A window of the whole range is never cut; narrow windows at the DAC's ends beside windows
//      as narrow train. It takes no part in the delay phases, the centre scan or the check.
//   5. Window sweep [M_WSW]: every bit at its confirmed low edge over delay codes 0..31, then at its high
//      edge (each one code in where it is not at the DAC's end and the window holds three codes or
//      more); the first longest run of delay codes at which every bit passed both is [a, b]. None:
//      no_common, FB. Where the byte has a full start window, a cut-window bit (a start window touching
//      code 0 or 63, not both) is swept on its cut side at the DAC's middle code in place of that edge
//      (32 with the low edges for a window cut at code 0, 31 with the high edges for one cut at 63), a
//      result that [a, b] leaves out; each bit's longest run of passing delay codes in each sweep is kept,
//      and a second run, [a, b] of the other bits alone. Then the DAC-end test by width [M_DEND], where a
//      cut-window bit is left and no full bit passed at delay code 0 or 31 (their eyes at the DAC's end
//      codes inside the trim's range, so that a run's length does not depend on where the run lies): BITS
//      + 22 word clocks on the shared compare; a cut-window bit whose run at the middle code, times the
//      count of full bits, is less than the sum of the full bits' runs at code 63 (for a window cut at
//      code 0; at code 0 for one cut at 63) leaves the training as the test by height's do (its eye 31 or
//      32 codes from the DAC's end is narrower in delay than theirs on average 31.5 codes from their
//      centres, so its centre lies beyond the DAC's end), and [a, b] is then the second run.
//   6. Delay confirmation [M_DCONF]: every bit at both edges at delay code a with 512 bits each (stopped
//      at the first failing bit), a moving in while a bit fails; then b likewise. The trained delay d_c
//      is the middle of [a, b] (rounded down). Closed: no_common, FB.
//   7. Centre scan and confirmation [M_SCAN_C, M_VCONF]: where d_c is not d_s, every bit at Vref codes
//      0, 2 .. 62, 63 at d_c, each bit's first longest run confirmed as in phase 4 (where d_c = d_s the
//      confirmed start windows serve).
//   8. Cut test [M_CUT]: where [a, b] touches code 0 or 31, every bit at its confirmed edges there (512
//      bits each): both passing, the eye's widest part runs into the trim's end: eye_cut.
//   9. Check [M_CHK]: one point of 1024 bits at the middles of the confirmed windows (rounded down). A bit
//      that fails is moved once to the middle of the longer part of its window beside the failing code
//      and checked again; a bit that fails again is flagged. A flagged bit is left at code 32.
//  10. Word alignment [M_AL_WAIT, M_ALIGN, M_AL_CHK]: the transmitter sends ALIGN_WORD on every bit
//      (pat_align); each trained bit steps its slip 0..15 (two word clocks a step) until its received
//      word equals ALIGN_WORD, which it must then keep for four words; a bit that finds none is flagged.
//  11. Repair decision [M_REP] (BITS = 9 only: the byte's nine lanes, lane 8 the spare; also after
//      acquisition where it found nothing): three clocks on registers (rp_k 0: the summary of D, the
//      lanes flagged in bit_to as the alignment ends, into rp_any, rp_many, rp_idx; 1: the map and the
//      flags; 2: on to the retest where the map maps a lane out, else to the end). FORCE set: the map is
//      MAP_SET (8..15 none), repaired where it maps a lane out. Else |D| = 0: none; D = {8}: none,
//      spare_dead; D = {k}, k < 8: map k, repaired; |D| >= 2: none, repair_err. The map (rep_map) steers
//      both ways from the clock after (celsi_regs's selects, registered).
//  12. Retest [M_RETEST] (BITS = 9, a map 0..7): one 1024-bit point (LEN64) at the codes and delay on the
//      pins, after S_RT word clocks of settling (the steering's change through the 16:8 stage, ser8 and
//      the lane to the slicers), the checkers re-locked by the point's resync_next, judged (and watched:
//      stopped at the first failing one) on data bits 0..7 through the steering; any failing: the map
//      back to none, repaired cleared, repair_err.
// Bounds and flags: phases 1..6 (the DAC-end tests with them) end by word clock T_DELAY (to_delay: the delay
//   is then the middle of what the delay confirmation has, or d_s before it; a DAC-end test is not made
//   where the bound ends the phase before it or the test itself), phases 7 and 8 by T_VREF (to_vref: the
//   windows as far as they are confirmed); a point in flight at a bound is dropped. The check, its second
//   round (taken only before T_REDO), the alignment, and with BITS = 9 the repair's decision (3 word
//   clocks) and retest (at most S_RT + 3 + 64 + PIPE + 3 = 83 with the defaults) follow: under 4 000 word
//   clocks in all where the bounds are set so (celsi_logic's with BITS = 9 are 70 to 90 sooner). bit_to
//   flags each bit that ended without a trained code (one that passed nowhere, that a DAC-end test took
//   out, that failed the check twice or found no alignment); dead flags each bit that passed no point of
//   the whole training (at any setting it tried). A start clears every state of the last training, slips
//   too, and restarts the receiver with its first point, so that a second training from the same eye gives
//   the same codes and flags. With BITS = 9: rep_map (0..8, 8 none: none from a start, the decided map from
//   the decision on, none again where the retest fails), repaired, repair_err, spare_dead (cleared by a
//   start; docs/logic.md, "Lane repair"); with BITS = 8 rep_map is 8 and the flags 0, and the training ends
//   after the alignment as it always did.
// Registers: each register is written in one always_ff block (a group of one kind of per-bit register in
//   one block), from the state and the engine's result; no variable is declared inside a branch. The
//   state is one-hot; the walks' decisions come from the engine's res_any, the scans' end, the engine's
//   can_go and the bounds from flip-flops, so that no register's enable holds the whole next-state
//   function.
// Ports:  clk (clk125), rst, start (pulse), err_num[5*BITS-1:0] (checker errors of the last word, 5 bits
//   a data bit), rx_word[16*BITS-1:0] (aligned received words), rx_ok (the crossing runs and writes),
//   busy, done (level, from the end to the next start), load (pulse with done: the register block takes
//   vref, delay, setting, slip), vref[6*BITS-1:0], delay[4:0], setting[1:0] (the strobe trim's s1 s0),
//   slip[4*BITS-1:0], pat_align, resync_next (to the checkers: the word at their input in the next clock
//   opens a point), rx_restart (one clock: des_div's reset and the crossing's), to_delay, to_vref,
//   to_align, bit_to[BITS-1:0], dead[BITS-1:0], eye_cut, no_common, train_wc[15:0] (word clocks from
//   start to done), best_start[4:0], best_len[5:0] (the delay window [a, b]: first code and length),
//   best_m[6:0] (the smallest window of the trained bits at d_c); rep_force, rep_map_set[3:0] (REPAIR's
//   FORCE and MAP_SET, registers that hold while busy), rep_map[3:0], repaired, repair_err, spare_dead
//   (above; the register block takes rep_map at load, and steers by it while busy).
// Parameters: BITS (the lanes of a byte: 8, or 9 with a spare and the repair), the engine's PIPE, GUARD
//   and RESTART_WAIT, the settlings, WALK_MAX (points of one edge's confirmation), the bounds,
//   ALIGN_LIMIT, S_RT (the retest's settling), ALIGN_WORD.
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module celsi_train #(
    parameter int          BITS         = 8,
    parameter int          PIPE         = 5,     // slicer to err_num, word clocks
    parameter int          GUARD        = 1,     // words between a counted window and the next codes
    parameter int          RESTART_WAIT = 24,    // a receiver restart, word clocks (des_rst's 16, the crossing)
    parameter int          S_DLY        = 2,     // settling after a delay code change, word clocks
    parameter int          S_V1         = 3,     // after a Vref change of one code
    parameter int          S_V3         = 7,     // of up to three codes
    parameter int          S_VFULL      = 16,    // after any Vref change
    parameter int          WALK_MAX     = 8,     // points of one edge's confirmation
    parameter int          T_DELAY      = 2950,  // word clock by which phases 1..5 end
    parameter int          T_VREF       = 3720,  // word clock by which phases 6..8 end
    parameter int          T_REDO       = 3790,  // the check's second round only before this word clock
    parameter int          ALIGN_LIMIT  = 40,    // word clocks of the word alignment
    parameter int          S_RT         = 8,     // the retest's settling after the steering's change
    parameter logic [15:0] ALIGN_WORD   = 16'h00FF
) (
    input  wire logic               clk,
    input  wire logic               rst,
    input  wire logic               start,
    input  wire logic [5*BITS-1:0]  err_num,
    input  wire logic [16*BITS-1:0] rx_word,
    input  wire logic               rx_ok,
    input  wire logic               rep_force,
    input  wire logic [3:0]         rep_map_set,
    output logic                    busy,
    output logic                    done,
    output logic                    load,
    output logic      [6*BITS-1:0]  vref,
    output logic      [4:0]         delay,
    output logic      [1:0]         setting,
    output logic      [4*BITS-1:0]  slip,
    output logic                    pat_align,
    output logic                    resync_next,
    output logic                    rx_restart,
    output logic                    to_delay,
    output logic                    to_vref,
    output logic                    to_align,
    output logic      [BITS-1:0]    bit_to,
    output logic      [BITS-1:0]    dead,
    output logic                    eye_cut,
    output logic                    no_common,
    output logic      [15:0]        train_wc,
    output logic      [4:0]         best_start,
    output logic      [5:0]         best_len,
    output logic      [6:0]         best_m,
    output logic      [3:0]         rep_map,
    output logic                    repaired,
    output logic                    repair_err,
    output logic                    spare_dead
);
    localparam int AL_WAIT = 12;       // word clocks for the alignment word to reach rx_word
    localparam logic [1:0] LEN8 = 2'd0, LEN32 = 2'd1, LEN64 = 2'd2;
    localparam logic [BITS-1:0] NONE = '0, ALL = '1;
    localparam logic [4:0] FB = 5'd15;  // the fallback delay with no common eye (the trim's middle)

    // acquisition's codes after the first try: at try k (1 .. 32) bit i takes the even code of index
    // (k - 1 + 4 i) mod 32 in bit-reversed order (0, 32, 16, 48, 8, 40 ..: every 32nd code, then the 16th
    // between them, and so on down to every other), so that the byte tries eight codes at once, spread
    // over the DAC, and each bit every even code in 32 tries
    function automatic logic [5:0] acq_list(input logic [4:0] n);
        acq_list = {n[0], n[1], n[2], n[3], n[4], 1'b0};
    endfunction
    function automatic logic [5:0] mid6(input logic [5:0] l, input logic [5:0] h);
        mid6 = 6'((7'(l) + 7'(h)) >> 1);
    endfunction
    function automatic logic [4:0] mid5(input logic [4:0] l, input logic [4:0] h);
        mid5 = 5'((6'(l) + 6'(h)) >> 1);
    endfunction

    // ---- the state --------------------------------------------------------------------------------
    // one-hot: a state is one flip-flop, so that each state's test is one bit (the next-state logic and
    // every register that follows the state decode it directly)
    localparam int NS = 19;
    localparam int I_IDLE = 0;
    localparam int I_ACQ = 1;
    localparam int I_TOUCH = 2;
    localparam int I_SCAN_S = 3;
    localparam int I_WSW = 4;
    localparam int I_DCONF = 5;
    localparam int I_SCAN_C = 6;
    localparam int I_VCONF = 7;
    localparam int I_CUT = 8;
    localparam int I_CHK = 9;
    localparam int I_AL_WAIT = 10;
    localparam int I_ALIGN = 11;
    localparam int I_AL_CHK = 12;
    localparam int I_DONE = 13;
    localparam int I_REP = 14;          // (BITS = 9) the repair decision
    localparam int I_RETEST = 15;       // (BITS = 9) the retest of the decided map
    localparam int I_DCUT = 16;         // the DAC-end test of the confirmed start windows, by height
    localparam int I_DEND = 17;         // the DAC-end test by width, on the window sweep's runs
    localparam int I_FULL = 18;         // the full bits' test of a touch end that failed at setting 0
    typedef logic [NS-1:0] mstate_t;
    localparam mstate_t M_IDLE = mstate_t'(1) << I_IDLE;
    localparam mstate_t M_ACQ = mstate_t'(1) << I_ACQ;
    localparam mstate_t M_TOUCH = mstate_t'(1) << I_TOUCH;
    localparam mstate_t M_SCAN_S = mstate_t'(1) << I_SCAN_S;
    localparam mstate_t M_WSW = mstate_t'(1) << I_WSW;
    localparam mstate_t M_DCONF = mstate_t'(1) << I_DCONF;
    localparam mstate_t M_SCAN_C = mstate_t'(1) << I_SCAN_C;
    localparam mstate_t M_VCONF = mstate_t'(1) << I_VCONF;
    localparam mstate_t M_CUT = mstate_t'(1) << I_CUT;
    localparam mstate_t M_CHK = mstate_t'(1) << I_CHK;
    localparam mstate_t M_AL_WAIT = mstate_t'(1) << I_AL_WAIT;
    localparam mstate_t M_ALIGN = mstate_t'(1) << I_ALIGN;
    localparam mstate_t M_AL_CHK = mstate_t'(1) << I_AL_CHK;
    localparam mstate_t M_DONE = mstate_t'(1) << I_DONE;
    localparam mstate_t M_REP = mstate_t'(1) << I_REP;
    localparam mstate_t M_RETEST = mstate_t'(1) << I_RETEST;
    localparam mstate_t M_DCUT = mstate_t'(1) << I_DCUT;
    localparam mstate_t M_DEND = mstate_t'(1) << I_DEND;
    localparam mstate_t M_FULL = mstate_t'(1) << I_FULL;
    // with the spare (BITS = 9) the training's last phases are the repair's; without it, the end
    localparam bit      SPARE = (BITS == 9);
    localparam mstate_t M_END = SPARE ? M_REP : M_DONE;
    localparam logic [BITS-1:0] DATA = BITS'(8'hFF);    // the data lanes 0..7 (the retest's judge)
    mstate_t ms, ms_nx;

    // ---- the point engine ---------------------------------------------------------------------------
    // (judge: the walk's bits, which stand from the clock of go_now to that of go, a clock later, since a
    // walk's state, cf and win change only with its result)
    logic [BITS-1:0] w_mask, pt_judge;   // (pt_judge: the engine's judge, w_mask but in the retest)
    logic            rt_st;              // the retest (BITS = 9 only)
    logic            go, go_rs, can_go, eng_idle, res_v, abort;
    logic [1:0]      go_len;
    logic [4:0]      go_settle;
    logic [BITS-1:0] go_watch, res_fail;
    logic            go_wall, res_any;
    logic [5:0]      go_tag, res_tag;
    train_point #(.BITS(BITS), .PIPE(PIPE), .GUARD(GUARD), .RESTART_WAIT(RESTART_WAIT), .TAGW(6)) u_pt (
        .clk(clk), .rst(rst), .abort(abort), .go(go), .go_rs(go_rs), .len(go_len), .settle(go_settle),
        .watch(go_watch), .watch_all(go_wall), .judge(pt_judge), .tag(go_tag), .err_num(err_num), .rx_ok(rx_ok), .can_go(can_go), .idle(eng_idle),
        .res_v(res_v), .res_fail(res_fail), .res_any(res_any), .res_tag(res_tag),
        .resync_next(resync_next), .restart(rx_restart));

    // ---- the sequencer's registers (each written in its own block below) ---------------------------
    logic [15:0]     wc;                 // word clocks since start
    logic            sub;                // a phase's second part: the delay-0 end, the high edges, the redo
    logic [3:0]      t_k;                // the points of a walk's side (bit 0: a pair's second point)
    logic [5:0]      a_k;                // acquisition's try (0: every bit at 32)
    logic [6:0]      p_code;             // a scan: the next code to issue
    logic            first;              // the phase's next point is its first (full settling)
    logic            wait_res;           // a walk's point is out
    logic            vs;                 // the Vref walk confirms the start windows (at d_s)
    logic            moved;              // the touch test moved the setting: acquisition again at the last
    logic [4:0]      d_s, d_c, c_a, c_b; // start delay, trained delay, the delay window's ends
    logic [BITS-1:0] ft;                 // the full bits at the touch end that moved the setting
    logic            f_done;             // the full bits' test moved the setting (the touch test judges ft)
    logic            f_end;              // the touch end under the full bits' test (1: delay code 0)
    logic            f_sub;              // the touch end to go on at after the test
    logic [BITS-1:0] tpa;                // the touch test at the first setting: the bits that passed its
                                         // end's first point
    logic            t0, t_ambig;        // the first setting's touch points; an end that some found bits
                                         // but not all pass
    logic [BITS-1:0] fp, fe, fs;         // the test's pair so far; found bits full at the end; inside it
    logic            f_move, f_stand, f_pair;  // the test's verdicts: the end touches; it fails; go on to d_s
    logic [5:0]      wait_cnt;           // clocks since a scan's last result; the alignment's clocks
    logic [1:0]      rp_k;               // the repair decision's clocks (BITS = 9)
    // the window sweep's two run trackers, k = 0: the byte's run of delay codes at which every bit with a
    // start window passed both its edges; k = 1: that of the bits that are not cut-window bits (the run
    // that the test by width leaves where it cuts a bit): the codes at which every judged bit passed at
    // its low edge (vl), the open run (b_in, b_cst), the first longest run (b_have, b_bst .. b_ben)
    logic [31:0]     vl [2];
    logic [1:0]      b_in, b_have;
    logic [4:0]      b_cst [2], b_bst [2], b_ben [2];
    // per bit
    logic [5:0]      code [BITS];        // the bit's code on the pins (from the point's issue)
    // the bit's run: a scan's first longest run of passing codes (acquisition's of delay codes, then the
    // start window, then the window at d_c), then the window as the walk confirms it, then the trained one
    logic [5:0]      lo [BITS], hi [BITS];
    logic [BITS-1:0] win;                // has that run
    logic [BITS-1:0] t_in;               // a scan: its current run is open
    logic [5:0]      t_cst [BITS];       // a scan: its current run's first code
    logic [BITS-1:0] cf;                 // its edge on the walk's side is confirmed
    logic [BITS-1:0] ok;                 // trained (a confirmed window, the check passed)
    logic [BITS-1:0] ever;               // passed a point
    logic [BITS-1:0] al_ok, al_fail;
    // the window sweep's run of each bit (the DAC-end test by width): the open run's length, the longest
    // run of this sweep, the longest of the low edges' sweep (all in delay codes)
    logic [5:0]      w_run [BITS], w_best [BITS], w_l1 [BITS];
    // the start windows' kinds, from the confirmed start windows (lo, hi) at d_s: a window of the whole
    // range (a full bit), one cut at code 0 only (w_cb) or at code 63 only (w_ct), the last two only
    // where the byte has a full bit (the cut-window bits, swept at the DAC's middle on their cut side)
    logic [BITS-1:0] w_full, w_cb, w_ct, w_cand;
    logic            w_any_full;         // a full bit (of the start windows, before the register)
    logic [5:0]      lo_r [BITS], hi_r [BITS];  // each bit's edges one code in (lo_in, hi_in), registered
    logic            w_dend;             // the test by width is made (a cut-window bit; the ends inside)
    logic            e_have;             // the run that the test by width leaves holds a code

    // ---- decode of the state ------------------------------------------------------------------------
    logic scan_st, scan_v, delay_ph, vref_ph, cut_d, cut_v, scan_all, scan_end, fin, enter, go_now;
    // a new state, a new try or sweep within one: registered, so that the wide clears and loads below
    // follow a flip-flop, not the state machine's decision; no point is issued in that clock
    logic scan_new;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) scan_new <= 1'b0;
        else     scan_new <= enter || (ms[I_ACQ] && fin) || (ms[I_WSW] && fin && !sub);
    end
    logic st_new;                                        // a new state (registered, as scan_new)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) st_new <= 1'b0;
        else     st_new <= enter;
    end
    logic [6:0] p_last, p_step;
    assign scan_st  = (ms[I_ACQ]) || (ms[I_SCAN_S]) || (ms[I_WSW]) || (ms[I_SCAN_C]);
    assign scan_v   = (ms[I_SCAN_S]) || (ms[I_SCAN_C]);         // the scan steps the Vref codes
    assign delay_ph = (ms[I_ACQ]) || (ms[I_TOUCH]) || (ms[I_FULL]) || (ms[I_SCAN_S]) || (ms[I_DCUT]) ||
                      (ms[I_WSW]) || (ms[I_DEND]) || (ms[I_DCONF]) || (ms[I_VCONF] && vs);
    assign vref_ph  = (ms[I_SCAN_C]) || (ms[I_VCONF] && !vs) || (ms[I_CUT]);
    // the bounds, compared a clock ahead (registered: over_* stands from word clock T on)
    logic over_d, over_v, over_r;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            over_d <= 1'b0; over_v <= 1'b0; over_r <= 1'b0;
        end else begin
            over_d <= busy && (wc >= 16'(T_DELAY - 1));
            over_v <= busy && (wc >= 16'(T_VREF - 1));
            over_r <= busy && (wc >= 16'(T_REDO - 1));
        end
    end
    assign cut_d    = delay_ph && over_d;
    assign cut_v    = vref_ph && over_v;
    assign abort    = cut_d || cut_v;                    // a bound drops the point in flight
    // a scan's codes: Vref 0, 2 .. 62, 63; delay 0 .. 31 (the window sweep); acquisition's delays 0, 2
    // .. 30 at its first try, 4, 12, 20, 28 after (p_code 0, 8, 16, 24: any eye eight codes wide holds one)
    assign p_last   = scan_v ? 7'd63 : (ms[I_WSW]) ? 7'd31 : (a_k == 6'd0) ? 7'd30 : 7'd24;
    assign p_step   = (ms[I_WSW]) ? 7'd1 : (scan_v && p_code == 7'd62) ? 7'd1 :
                      (scan_v || a_k == 6'd0) ? 7'd2 : 7'd8;
    // every point of the scan issued: a flip-flop, set with the scan's last point
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                     scan_all <= 1'b0;
        else if (scan_new)           scan_all <= 1'b0;
        else if (go_now && scan_st)  scan_all <= (p_code + p_step > p_last);
        else                         scan_all <= scan_all;
    end
    assign scan_end = scan_st && scan_all && eng_idle && !res_v && !go && !scan_new;   // and every result in
    // decided a clock after the last result, acquisition's after its reduction over the bits
    assign fin      = scan_end && (wait_cnt == ((ms[I_ACQ] && win != NONE) ? 6'(BITS + 2) : 6'd1));

    logic [BITS-1:0] pass;
    assign pass = ~res_fail;

    // byte-wide reductions, one bit a clock over a shared compare: the latest first code and the
    // earliest last code of acquisition's runs (the BITS clocks after its scan's last result, before its
    // end), the widest confirmed start window and each bit's verdict against it (the
    // DAC-end test by height, below), the full bits' runs and each cut-window bit's verdict against them
    // (the DAC-end test by width, below), the smallest window of the trained bits (during the alignment's
    // wait); whether a bit has a run
    logic [4:0]      r_lo, r_hi;             // (acquisition's runs: delay codes)
    logic            r_any;
    logic [6:0]      r_min;
    logic [3:0]      r_j;                    // the bit taken in this clock, plus one (0: the start)
    logic [6:0]      r_w;                    // that bit's window width
    assign r_j = 4'(wait_cnt);                  // (only the scans' and the alignment wait's first clocks matter)
    localparam int BW = (BITS > 1) ? $clog2(BITS) : 1;
    logic [BW-1:0]   r_i;                    // that bit
    assign r_i = BW'(r_j - 4'd1);
    // the bit's run, registered, then taken into the reductions a clock later
    logic [5:0]      q_lo, q_hi, q_best, q_l1;
    logic            q_win, q_ok, q_v, q_p2;
    logic [BW-1:0]   q_i;                    // the bit in q
    logic [6:0]      q_w;                    // its width, registered with it (the compares start from it)
    assign r_w = q_w;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            q_lo <= 6'd0; q_hi <= 6'd0; q_win <= 1'b0; q_ok <= 1'b0; q_v <= 1'b0; q_p2 <= 1'b0;
            q_i <= '0; q_best <= 6'd0; q_l1 <= 6'd0; q_w <= 7'd1;
        end else begin
            q_lo <= lo[r_i]; q_hi <= hi[r_i]; q_win <= win[r_i]; q_ok <= ok[r_i];
            q_w  <= 7'(hi[r_i]) - 7'(lo[r_i]) + 7'd1;
            q_best <= w_best[r_i]; q_l1 <= w_l1[r_i];
            q_v  <= (r_j != 4'd0) && (r_j <= 4'(BITS));
            q_p2 <= wait_cnt[4];             // (the DAC-end tests' second pass)
            q_i  <= r_i;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            r_lo <= 5'd0; r_hi <= 5'd31; r_min <= 7'd127;
        end else if (r_j == 4'd0) begin
            r_lo <= 5'd0; r_hi <= 5'd31; r_min <= 7'd127;
        end else if (q_v) begin
            r_lo  <= (q_win && 5'(q_lo) > r_lo) ? 5'(q_lo) : r_lo;
            r_hi  <= (q_win && 5'(q_hi) < r_hi) ? 5'(q_hi) : r_hi;
            r_min <= (q_ok && r_w < r_min) ? r_w : r_min;
        end else begin
            r_lo <= r_lo; r_hi <= r_hi; r_min <= r_min;
        end
    end
    assign r_any = (win != NONE);

    // the DAC-end test by height [M_DCUT], on the same registered run, after the start windows are
    // confirmed: a first pass over the bits (wait_cnt 1 .. BITS) takes the widest confirmed window r_max,
    // a second (wait_cnt 17 .. 16 + BITS, r_j again 1 .. BITS) each bit's verdict against it, vcut: its window
    // touches code 0 or 63 and holds at most half of r_max codes, so that by the widest window's height
    // its eye's centre lies beyond the DAC's end (an offset beyond the DAC's range). A window of the whole
    // range is never cut (no window is wider). The last verdict is in from wait_cnt 18 + BITS (DC_END),
    // where the cut bits leave the training (win) and it goes on to the window sweep.
    localparam int DC_END = 18 + BITS;
    logic [6:0]      r_max;
    logic            c_q, dc_end;
    logic [BITS-1:0] vcut;                   // the bits that the DAC-end tests took out
    assign c_q    = q_win && (q_lo == 6'd0 || q_hi == 6'd63) && ({r_w, 1'b0} <= {1'b0, r_max});
    assign dc_end = ms[I_DCUT] && (wait_cnt == 6'(DC_END));
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                 r_max <= 7'd0;
        else if (wait_cnt == 6'd0)               r_max <= 7'd0;
        else if (ms[I_DCUT] && q_v && !q_p2)     r_max <= (q_win && r_w > r_max) ? r_w : r_max;
        else                                     r_max <= r_max;
    end
    // the DAC-end test by width [M_DEND], after the window sweep, where a cut-window bit is left and no
    // full bit passed at delay code 0 or 31 (e_end: the full bits' eyes at the DAC's end codes then lie
    // inside the trim's range, and a run's length does not depend on where it lies): a first pass over
    // the bits sums the full bits' runs at code 0 (w_l1) and at code 63 (w_best) and counts them, a second
    // gives each cut-window bit its verdict: its run at the DAC's middle code (a window cut at code 0: 32,
    // swept with the low edges, w_l1; cut at 63: 31, with the high edges, w_best) times the count is less
    // than the full bits' sum on the same side of their centres (code 63; code 0), so that its eye 31 or
    // 32 codes from the DAC's end is narrower in delay than theirs on average 31.5 codes from their
    // centres: its centre lies beyond the DAC's end. The same clocks as the test by height and two more
    // (the product and the compare each registered); the last verdict is in from wait_cnt DE_END, where
    // the cut bits leave the training and the byte's run is that of the bits that are left.
    localparam int DE_END = 20 + BITS;
    logic [3:0]      e_n;                    // the full bits
    logic [8:0]      e_slo, e_shi;           // their runs' sums at code 0, at code 63
    logic            e_end;                  // a full bit passed at delay code 0 or 31 in the sweep
    logic            c_e, de_end;
    logic [9:0]      e_p;                    // the registered product, its sum, its bit, whether it is one
    logic [8:0]      e_s;                    // to judge (a cut-window bit in the second pass); then the
    logic [BW-1:0]   e_i, e_i2;              // registered verdict, its bit and whether it is one
    logic            e_k, e_k2, e_lt;
    logic            q_full, q_cb, q_ct;
    assign q_full = q_win && q_lo == 6'd0 && q_hi == 6'd63;
    assign q_cb   = q_win && q_lo == 6'd0 && q_hi != 6'd63;
    assign q_ct   = q_win && q_hi == 6'd63 && q_lo != 6'd0;
    // (one product: the bit's run on its cut side against the full bits' sum on the same side)
    logic [5:0]  e_run;
    logic [8:0]  e_sum;
    assign e_run  = q_cb ? q_l1 : q_best;
    assign e_sum  = q_cb ? e_shi : e_slo;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            e_p <= 10'd0; e_s <= 9'd0; e_i <= '0; e_k <= 1'b0; e_lt <= 1'b0; e_i2 <= '0; e_k2 <= 1'b0;
        end else begin
            e_p <= {4'd0, e_run} * {6'd0, e_n}; e_s <= e_sum; e_i <= q_i;
            e_k <= ms[I_DEND] && q_v && q_p2 && (q_cb || q_ct);
            e_lt <= e_p < {1'b0, e_s}; e_i2 <= e_i; e_k2 <= e_k;
        end
    end
    assign c_e    = e_k2 && e_lt;
    assign de_end = ms[I_DEND] && (wait_cnt == 6'(DE_END));
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            e_n <= 4'd0; e_slo <= 9'd0; e_shi <= 9'd0;
        end else if (wait_cnt == 6'd0) begin
            e_n <= 4'd0; e_slo <= 9'd0; e_shi <= 9'd0;
        end else if (ms[I_DEND] && q_v && !q_p2 && q_full) begin
            e_n <= e_n + 4'd1; e_slo <= e_slo + 9'(q_l1); e_shi <= e_shi + 9'(q_best);
        end else begin
            e_n <= e_n; e_slo <= e_slo; e_shi <= e_shi;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                 vcut <= NONE;
        else if (ms[I_IDLE] && start)            vcut <= NONE;
        else if (ms[I_DCUT] && q_v && q_p2) begin
            for (int i = 0; i < BITS; i++) vcut[i] <= (q_i == BW'(i)) ? c_q : vcut[i];
        end else if (ms[I_DEND] && e_k2) begin
            for (int i = 0; i < BITS; i++) vcut[i] <= (e_i2 == BW'(i)) ? (vcut[i] || c_e) : vcut[i];
        end else                                 vcut <= vcut;
    end
    // the bits that the test by width takes out (at its end: those of the training that vcut now holds)
    logic [BITS-1:0] e_cut;
    assign e_cut = win & vcut;

    // ---- a walk's result and what it decides -----------------------------------------------------------
    logic            w_res;                              // the walk's result is in
    logic [BITS-1:0] w_fail, w_left, w_closed;
    logic            w_any, w_over, d_closed, touch_ok;
    assign w_res  = wait_res && res_v;
    // (in the touch test: acquisition's found bits, those that are full bits once the full bits' test
    // was made)
    assign w_mask = (ms[I_VCONF]) ? (win & ~cf) : (t0 && t_k[0]) ? (win & tpa) :
                    (ms[I_TOUCH] && f_done) ? (win & ft) : win;
    // the engine's judge: the walk's bits, in the retest (BITS = 9 only) the data bits 0..7 (a select of
    // its own, so that the walks' decisions from w_mask gain nothing)
    assign rt_st    = SPARE && ms[I_RETEST];
    assign pt_judge = rt_st ? DATA : w_mask;
    assign w_fail = w_mask & res_fail;
    assign w_any  = res_any;                             // w_fail != NONE, from the engine's flip-flop
    assign w_over = (ms[I_VCONF]) ? (t_k == 4'(WALK_MAX - 1)) : (t_k[3:1] == 3'(WALK_MAX - 1));
    assign d_closed = (c_a >= c_b);                      // the delay window has no code left to give
    // (at the first setting the touch points stop only when every judged bit has failed, so that each
    // found bit's verdict at the end is known: the end's second point judges the bits that passed its
    // first, and the end touches where every found bit passed both)
    assign t0       = ms[I_TOUCH] && !moved;
    assign touch_ok = t0 ? (t_k[0] && (tpa & pass) == win) : !w_any;
    assign t_ambig  = t0 && w_res && t_k[0] && (tpa & pass) != NONE && (tpa & pass) != win;
    always_comb begin
        for (int i = 0; i < BITS; i++) begin
            w_closed[i] = w_fail[i] && (lo[i] == hi[i]);     // (lo never passes hi: each step keeps lo <= hi)
            w_left[i]   = w_fail[i] && !w_closed[i];
        end
    end
    // the walks' ends: a side of the Vref walk when no bit is left (or at its bound); the delay walk's
    // side when its pair passed, or at its bound; a touch or cut pair when both points passed or one failed
    logic v_side_end, d_side_end, pair_end;
    // (a bit whose window closes leaves the walk with its result: the next point goes on without it)
    assign v_side_end = w_res && (!res_any || w_over);
    assign d_side_end = w_res && ((t_k[0] && !w_any) || (w_any && w_over));
    assign pair_end   = w_res && (t0 ? (t_k[0] || (win & pass) == NONE) : (w_any || t_k[0]));
    logic [BITS-1:0] chk_fail, ok_nx;                   // the check's result: the bits failing, trained
    assign chk_fail = win & res_fail;
    assign ok_nx    = ok | (win & ~res_fail);

    // ---- the trained delay as the delay phases end ------------------------------------------------------
    // the confirmed window's middle; at a bound the middle of what the confirmation has, or d_s before it;
    // with no common eye the fallback FB
    logic [4:0] d_next;
    logic       d_at_s, nc_now, s_none;
    assign s_none = (win == NONE);
    // no common eye: no start window, or a found bit without one at d_s; no delay code at which every bit
    // passed both its confirmed start edges; the delay walk closing the window
    assign nc_now = (ms[I_ACQ] && fin && !r_any && a_k == 6'd32) || (ms[I_SCAN_S] && fin && (s_none || (ever & ~win) != NONE)) ||
                    (ms[I_WSW] && fin && sub && !w_dend && !b_have[0]) || (ms[I_DEND] && de_end && !e_have) ||
                    (ms[I_DCONF] && w_res && w_any && d_closed);
    always_comb begin
        if (cut_d && ms[I_DCONF])      d_next = mid5(c_a, c_b);
        else if (cut_d)                  d_next = d_s;
        else if (nc_now)                 d_next = FB;
        else                             d_next = mid5(c_a, c_b);
    end
    // where d_c = d_s the confirmed start windows serve: the cut test and the check follow
    assign d_at_s = (d_next == d_s) && (ms[I_DCUT] || ms[I_WSW] || ms[I_DEND] || ms[I_DCONF] || (ms[I_VCONF] && vs));
    mstate_t m_after_d;                                  // the state after the delay phases
    always_comb if (d_at_s) m_after_d = M_CUT; else m_after_d = M_SCAN_C;

    // the cut test's ends: the delay window touches code 0 (first tested) or 31 at the trained setting
    logic eye_end, cut_both, cut_at31;
    assign eye_end  = !no_common && best_len != 6'd0 && (c_a == 5'd0 || c_b == 5'd31);
    assign cut_both = (c_a == 5'd0) && (c_b == 5'd31);
    assign cut_at31 = sub || (c_a != 5'd0);

    // ---- the state machine -----------------------------------------------------------------------------
    // the transitions that registers besides the state follow, each its own condition (so that a data
    // register's enable is not the whole next-state function)
    logic chk_end, chk_redo, al_end, acq_none, touch_move;
    assign chk_end    = w_res && (!res_any || sub || over_r);
    assign chk_redo   = w_res && !chk_end;
    assign al_end     = (wait_cnt == 6'd6);
    assign acq_none   = fin && !r_any && a_k == 6'd32;
    assign touch_move = pair_end && touch_ok;
    always_comb begin
        ms_nx = ms;
        unique case (1'b1)
            ms[I_IDLE]:    if (start) ms_nx = M_ACQ;
            ms[I_ACQ]:     if (cut_d || acq_none)            ms_nx = M_END;                 // nothing found
                       else if (fin && r_any && (setting == 2'd3 || moved)) ms_nx = M_SCAN_S;
                       else if (fin && r_any)            ms_nx = M_TOUCH;
            ms[I_TOUCH]:   if (cut_d)                        ms_nx = M_SCAN_S;
                       else if (pair_end && touch_ok && setting == 2'd2) ms_nx = M_ACQ;   // to the last setting
                       else if (t_ambig)                 ms_nx = M_FULL;                // whose bits fail?
                       else if (pair_end && !touch_ok && sub && moved) ms_nx = M_ACQ;   // at a new setting
                       else if (pair_end && !touch_ok && sub) ms_nx = M_SCAN_S;       // no touch at either end
            ms[I_SCAN_S]:  if (cut_d || (fin && nc_now))     ms_nx = M_SCAN_C;
                       else if (fin)                     ms_nx = M_VCONF;
            ms[I_FULL]:    if (cut_d)                        ms_nx = M_SCAN_S;
                       else if (f_stand && f_end)        ms_nx = M_SCAN_S;      // no touch at either end
                       else if (f_stand || f_move)       ms_nx = M_TOUCH;
            ms[I_DCUT]:    if (cut_d)                        ms_nx = m_after_d;
                       else if (dc_end)                  ms_nx = M_WSW;
            ms[I_WSW]:     if (cut_d || (fin && sub && !w_dend && !b_have[0])) ms_nx = m_after_d;
                       else if (fin && sub && w_dend)    ms_nx = M_DEND;
                       else if (fin && sub)              ms_nx = M_DCONF;
            ms[I_DEND]:    if (cut_d || (de_end && !e_have)) ms_nx = m_after_d;
                       else if (de_end)                  ms_nx = M_DCONF;
            ms[I_DCONF]:   if (cut_d || (w_res && w_any && d_closed) || (d_side_end && sub)) ms_nx = m_after_d;
            ms[I_SCAN_C]:  if (cut_v || fin)                 ms_nx = M_VCONF;
            ms[I_VCONF]:   if (vs && cut_d)                  ms_nx = m_after_d;
                       else if (vs && v_side_end && sub) ms_nx = M_DCUT;
                       else if (cut_v || (v_side_end && sub)) ms_nx = M_CUT;
            ms[I_CUT]:     if (cut_v || !eye_end || (pair_end && (sub || !cut_both))) ms_nx = M_CHK;
            ms[I_CHK]:     if (chk_end)                      ms_nx = M_AL_WAIT;
            ms[I_AL_WAIT]: if (wait_cnt == 6'(AL_WAIT))      ms_nx = M_ALIGN;
            ms[I_ALIGN]:   if (wait_cnt >= 6'(ALIGN_LIMIT) || (al_ok | al_fail) == ALL) ms_nx = M_AL_CHK;
            ms[I_AL_CHK]:  if (al_end)                       ms_nx = M_END;
            ms[I_REP]:     if (rp_k == 2'd2)                 ms_nx = rep_map[3] ? M_DONE : M_RETEST;
            ms[I_RETEST]:  if (w_res)                        ms_nx = M_DONE;
            ms[I_DONE]:                                      ms_nx = M_IDLE;
            default:                                     ms_nx = M_IDLE;
        endcase
    end
    assign enter = ((ms_nx & ms) == '0);                 // (one-hot: the next state is another)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) ms <= M_IDLE;
        else     ms <= ms_nx;
    end

    // acquisition's codes: 32 at the first try, then each bit its own entry of the list
    logic [5:0] acq [BITS];
    always_comb
        for (int i = 0; i < BITS; i++)
            acq[i] = (a_k == 6'd0) ? 6'd32 : acq_list(5'(a_k - 6'd1) + 5'(4 * i));

    // the window sweep's and the delay walk's codes: each confirmed start edge one code in, where it is
    // not at the DAC's end and the window is wider than two codes (a code just outside a window can err
    // too rarely for a 512-bit count to see it, and would then fail at every other delay)
    logic [5:0] lo_in [BITS], hi_in [BITS];
    always_comb
        for (int i = 0; i < BITS; i++) begin
            lo_in[i] = (lo[i] != 6'd0  && hi[i] - lo[i] >= 6'd2) ? lo[i] + 6'd1 : lo[i];
            hi_in[i] = (hi[i] != 6'd63 && hi[i] - lo[i] >= 6'd2) ? hi[i] - 6'd1 : hi[i];
        end

    // ---- the point to issue in this state ------------------------------------------------------------
    logic            want;
    logic [4:0]      pt_delay;
    logic [5:0]      pt_code [BITS];
    logic [1:0]      pt_len;
    logic [4:0]      pt_settle;
    logic [BITS-1:0] pt_watch;
    always_comb begin
        want = !wait_res; pt_delay = delay; pt_len = LEN32; pt_settle = 5'(S_VFULL); pt_watch = NONE;
        for (int i = 0; i < BITS; i++) pt_code[i] = code[i];
        unique case (1'b1)
            ms[I_ACQ], ms[I_SCAN_S], ms[I_WSW], ms[I_SCAN_C]: begin
                want = !scan_all;
                pt_len = LEN8;
                pt_delay = scan_v ? ((ms[I_SCAN_S]) ? d_s : d_c) :
                           (ms[I_ACQ] && a_k != 6'd0) ? (5'(p_code) | 5'd4) : 5'(p_code);
                for (int i = 0; i < BITS; i++)
                    pt_code[i] = scan_v ? 6'(p_code) :
                                 (ms[I_WSW] && sub) ? (w_ct[i] ? 6'd31 : hi_r[i]) :
                                 (ms[I_WSW])        ? (w_cb[i] ? 6'd32 : lo_r[i]) : acq[i];
                pt_settle = first ? 5'(S_VFULL) : (scan_v && p_code != 7'd63) ? 5'(S_V3) :
                            scan_v ? 5'(S_V1) : 5'(S_DLY);
            end
            ms[I_FULL]: begin
                // every bit at Vref code 0, then 63, two delay codes inside the end, then at d_s (8 words
                // each, no bit watched)
                pt_delay = t_k[1] ? d_s : (f_end ? 5'd2 : 5'd29);
                pt_len = LEN8;
                for (int i = 0; i < BITS; i++) pt_code[i] = t_k[0] ? 6'd63 : 6'd0;
            end
            ms[I_TOUCH]: begin
                pt_delay = sub ? 5'd0 : 5'd31;
                for (int i = 0; i < BITS; i++) pt_code[i] = (t_k[0] ^ sub) ? 6'd63 : 6'd0;
                pt_watch = w_mask;                 // acquisition's found bits (the full bits once known)
            end
            ms[I_DCONF]: begin
                pt_delay = sub ? c_b : c_a;
                for (int i = 0; i < BITS; i++) pt_code[i] = t_k[0] ? hi_r[i] : lo_r[i];
                pt_watch = win;
            end
            ms[I_VCONF]: begin
                pt_delay = vs ? d_s : d_c;
                pt_watch = win & ~cf;              // stopped when every bit still walking has failed
                for (int i = 0; i < BITS; i++) pt_code[i] = sub ? hi[i] : lo[i];
                pt_settle = first ? 5'(S_VFULL) : 5'(S_V1);
            end
            ms[I_CUT]: begin
                want = eye_end && !wait_res;
                pt_delay = cut_at31 ? 5'd31 : 5'd0;
                for (int i = 0; i < BITS; i++) pt_code[i] = t_k[0] ? hi[i] : lo[i];
                pt_watch = win;
            end
            ms[I_CHK]: begin
                pt_delay = d_c;
                for (int i = 0; i < BITS; i++) pt_code[i] = win[i] ? mid6(lo[i], hi[i]) : 6'd32;
                pt_len = LEN64;
            end
            ms[I_RETEST]: begin
                // the decided map's retest: one 1024-bit point of the data bits through the steering at
                // their trained codes (the codes and delay on the pins), stopped at the first failing one
                pt_len = LEN64;
                pt_settle = 5'(S_RT);
                pt_watch = DATA;
            end
            default: want = 1'b0;
        endcase
    end
    assign go_now = want && can_go && !go && !abort && busy && !scan_new;

    // ---- the engine's inputs ----------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            go <= 1'b0; go_rs <= 1'b0; go_len <= LEN8; go_settle <= 5'd0; go_watch <= NONE; go_wall <= 1'b0;
            go_tag <= 6'd0;
        end else begin
            go        <= go_now;
            go_rs     <= go_now && (ms[I_ACQ]) && first && (a_k == 6'd0) && (setting == 2'd0);
            go_len    <= go_now ? pt_len : go_len;
            go_settle <= go_now ? pt_settle : go_settle;
            go_watch  <= go_now ? pt_watch : go_watch;
            go_wall   <= go_now ? (ms[I_VCONF] || t0) : go_wall;
            go_tag    <= go_now ? (scan_v ? 6'(p_code) : 6'(pt_delay)) : go_tag;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                      wait_res <= 1'b0;
        else if (abort)               wait_res <= 1'b0;   // (a state is left with its result, or at a bound)
        else if (go_now && !scan_st)  wait_res <= 1'b1;
        else if (res_v)               wait_res <= 1'b0;
        else                          wait_res <= wait_res;
    end

    // ---- the codes on the pins ---------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            delay <= 5'd16;
            for (int i = 0; i < BITS; i++) code[i] <= 6'd32;
        end else if (go_now) begin
            delay <= pt_delay;
            for (int i = 0; i < BITS; i++) code[i] <= pt_code[i];
        end else if (ms[I_CHK] && chk_end) begin
            // the trained codes: a bit that ends flagged is left at code 32
            delay <= delay;
            for (int i = 0; i < BITS; i++) code[i] <= ok_nx[i] ? code[i] : 6'd32;
        end else if (ms[I_DONE]) begin
            delay <= d_c;
            for (int i = 0; i < BITS; i++) code[i] <= bit_to[i] ? 6'd32 : code[i];
        end else begin
            delay <= delay;
            for (int i = 0; i < BITS; i++) code[i] <= code[i];
        end
    end
    always_comb for (int i = 0; i < BITS; i++) vref[6*i +: 6] = code[i];

    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                   setting <= 2'd0;
        else if (ms[I_IDLE] && start)            setting <= 2'd0;
        else if (ms[I_TOUCH] && touch_move)      setting <= setting + 2'd1;
        else if (f_move)                          setting <= setting + 2'd1;
        else                                       setting <= setting;
    end

    // ---- the phases' counters ------------------------------------------------------------------------------
    // a scan restarts at each state and at each try or sweep within one

    always_ff @(posedge clk or posedge rst) begin
        if (rst)                      p_code <= 7'd0;
        else if (scan_new)            p_code <= 7'd0;
        else if (go_now && scan_st)   p_code <= p_code + p_step;
        else                          p_code <= p_code;
    end
    // the first point of a phase, a scan, or a walk's side settles in full
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                      first <= 1'b1;
        else if (scan_new)            first <= 1'b1;
        else if (ms[I_VCONF] && v_side_end) first <= 1'b1;
        else if (go_now)              first <= 1'b0;
        else                          first <= first;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                  a_k <= 6'd0;
        else if (ms[I_IDLE])                    a_k <= 6'd0;
        else if (ms[I_TOUCH])                   a_k <= 6'd0;
        else if (ms[I_ACQ] && fin && !r_any)    a_k <= a_k + 6'd1;
        else                                      a_k <= a_k;
    end
    // sub: the touch test's delay-0 end, the window sweep's high edges, the delay walk's b, the Vref
    // walk's high edges, the cut test's code 31 where both ends touch, the check's second round
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                         sub <= 1'b0;
        else if (st_new)                                 sub <= (ms[I_TOUCH]) ? f_sub : 1'b0;
        else if (ms[I_TOUCH] && pair_end)              sub <= !touch_ok;   // a move: the next setting's delay-31 end
        else if (ms[I_WSW] && fin)                     sub <= 1'b1;
        else if (ms[I_DCONF] && d_side_end)            sub <= 1'b1;
        else if (ms[I_VCONF] && v_side_end)            sub <= 1'b1;
        else if (ms[I_CUT] && pair_end)                sub <= 1'b1;
        else if (ms[I_CHK] && w_res)                   sub <= 1'b1;
        else                                             sub <= sub;
    end
    // t_k: a walk's points on its side; in a pair (touch, delay walk, cut) bit 0 is the pair's second point
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                        t_k <= 4'd0;
        else if (st_new)                                t_k <= 4'd0;
        else if ((ms[I_TOUCH] || ms[I_CUT]) && w_res) t_k <= pair_end ? 4'd0 : 4'd1;
        else if (ms[I_FULL] && w_res)                 t_k <= t_k + 4'd1;
        else if (ms[I_DCONF] && w_res)                t_k <= d_side_end ? 4'd0 : w_any ? {t_k[3:1] + 3'd1, 1'b0} : t_k + 4'd1;
        else if (ms[I_VCONF] && w_res)                t_k <= v_side_end ? 4'd0 : t_k + 4'd1;
        else                                            t_k <= t_k;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        wait_cnt <= 6'd0;
        else if (scan_new || fin)       wait_cnt <= 6'd0;
        else if (scan_st)               wait_cnt <= scan_end ? wait_cnt + 6'd1 : 6'd0;
        else if (ms[I_DCUT] || ms[I_DEND] || ms[I_AL_WAIT] || ms[I_ALIGN] || ms[I_AL_CHK]) wait_cnt <= wait_cnt + 6'd1;
        else                            wait_cnt <= wait_cnt;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                    vs <= 1'b0;
        else if (ms[I_SCAN_S])                    vs <= fin && !nc_now && !cut_d;   // into VCONF
        else if (ms[I_VCONF] && enter)            vs <= 1'b0;
        else if (ms[I_IDLE])                      vs <= 1'b0;
        else                                        vs <= vs;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                    moved <= 1'b0;
        else if (ms[I_IDLE])                      moved <= 1'b0;
        else if ((ms[I_TOUCH] && touch_move) || f_move) moved <= 1'b1;
        else                                        moved <= moved;
    end

    // ---- the delays ------------------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                  d_s <= FB;
        else if (ms[I_IDLE])                    d_s <= FB;
        else if (ms[I_ACQ] && fin && r_any)     d_s <= mid5(r_lo, r_hi);
        else                                      d_s <= d_s;
    end
    // the touch end's full bits at the first setting (tpa, then fe at its second point), and the full
    // bits' test [M_FULL] where some found bits but not all are full at the end (its failing bits may be
    // ones whose window is never the whole range): every bit at Vref code 0, then 63, two delay codes
    // inside the end (29, or 2), then at d_s (fs: the found bits that pass both at either). The end
    // touches where every bit full inside it is full at the end too (fs within fe): the bits that fail at
    // the end are full nowhere that the test looked, not full bits, and the eye of those that are runs
    // into the trim's end; the setting moves and the touch test judges fe from then on (ft). Otherwise the
    // end's verdict stands: a bit is full inside the end but not at it.
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                  tpa <= NONE;
        else if (ms[I_IDLE] && start)           tpa <= NONE;
        else if (t0 && w_res && !t_k[0])        tpa <= win & pass;
        else                                      tpa <= tpa;
    end
    logic [BITS-1:0] f_now;                              // the pair's bits that passed both codes
    assign f_now   = fp & pass;
    assign f_pair  = ms[I_FULL] && w_res && t_k[0];
    assign f_stand = (f_pair && !t_k[1] && (f_now & ~fe) != NONE) ||
                     (f_pair &&  t_k[1] && ((fs | f_now) & ~fe) != NONE);
    assign f_move  = f_pair && t_k[1] && ((fs | f_now) & ~fe) == NONE;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            fp <= NONE; fe <= NONE; fs <= NONE;
        end else if (ms[I_IDLE] && start) begin
            fp <= NONE; fe <= NONE; fs <= NONE;
        end else if (t_ambig) begin
            fp <= fp; fe <= tpa & pass; fs <= NONE;
        end else if (ms[I_FULL] && w_res) begin
            fp <= t_k[0] ? fp : (win & pass);
            fe <= fe;
            fs <= t_k[0] ? (fs | f_now) : fs;
        end else begin
            fp <= fp; fe <= fe; fs <= fs;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            ft <= NONE; f_done <= 1'b0; f_end <= 1'b0; f_sub <= 1'b0;
        end else if (ms[I_IDLE] && start) begin
            ft <= NONE; f_done <= 1'b0; f_end <= 1'b0; f_sub <= 1'b0;
        end else if (t_ambig) begin
            // the end under test
            ft <= ft; f_done <= f_done; f_end <= sub; f_sub <= f_sub;
        end else if (f_move) begin
            // the next setting's delay-31 end, judged on the full bits
            ft <= fe; f_done <= 1'b1; f_end <= f_end; f_sub <= 1'b0;
        end else if (f_stand) begin
            // the delay-0 end next (where the delay-31 end failed)
            ft <= ft; f_done <= f_done; f_end <= f_end; f_sub <= 1'b1;
        end else begin
            ft <= ft; f_done <= f_done; f_end <= f_end; f_sub <= f_sub;
        end
    end
    // the delay window: the window sweep's run, then moved in by the delay walk's fails
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            c_a <= 5'd0; c_b <= 5'd31;
        end else if (ms[I_IDLE]) begin
            c_a <= 5'd0; c_b <= 5'd31;
        end else if (ms[I_WSW] && fin && sub) begin
            c_a <= b_bst[0]; c_b <= b_ben[0];
        end else if (de_end) begin
            // the test by width's end: the run of the bits that are left
            c_a <= (e_cut != NONE) ? b_bst[1] : b_bst[0]; c_b <= (e_cut != NONE) ? b_ben[1] : b_ben[0];
        end else if (ms[I_DCONF] && w_res && w_any && !d_closed && !w_over) begin
            c_a <= sub ? c_a : c_a + 5'd1;
            c_b <= sub ? c_b - 5'd1 : c_b;
        end else begin
            c_a <= c_a; c_b <= c_b;
        end
    end
    // the delay phases' end (each of their transitions to the centre scan or the cut test, its own
    // condition: not the next-state function, whose touch and full-bits terms lie off this path)
    logic d_done;
    assign d_done = (ms[I_SCAN_S] && (cut_d || (fin && nc_now))) || (ms[I_DCUT] && cut_d) ||
                    (ms[I_WSW] && (cut_d || (fin && sub && !w_dend && !b_have[0]))) ||
                    (ms[I_DEND] && (cut_d || (de_end && !e_have))) ||
                    (ms[I_DCONF] && (cut_d || (w_res && w_any && d_closed) || (d_side_end && sub))) ||
                    (ms[I_VCONF] && vs && cut_d);
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                            d_c <= FB;
        else if (ms[I_IDLE])                              d_c <= FB;
        else if (d_done)                                    d_c <= d_next;
        else                                                d_c <= d_c;
    end

    // ---- the scans' run trackers --------------------------------------------------------------------------
    // At a scan's start every run is cleared; on each result (tagged with its code, in the codes' order) a
    // bit that passes extends its current run (or opens one), and the current run replaces the first
    // longest when it has grown longer (so a later run of the same length does not replace it); a fail
    // closes the current run. The window sweep's byte tracker does the same on the byte's pass: every bit
    // with a start window passed at its high edge, and at its low edge in the first sweep (vl).
    logic            t_res, t_clr;
    logic [5:0]      t_st [BITS];                        // the current run's first code with this result
    logic [BITS-1:0] t_grow;                             // the current run becomes the first longest
    assign t_res = res_v && scan_st && !wait_res && !ms[I_WSW];
    assign t_clr = scan_new && (ms[I_ACQ] || ms[I_SCAN_S] || ms[I_SCAN_C]);
    // whether the open run, extended to the scan's next code, would be longer than the first longest:
    // worked out from the registers a clock after each result (the next comes 13 or more clocks later, at
    // the code that follows in the scan's order), so that a result only selects
    logic [5:0]      t_nxt;                              // the next result's code in the scan's order
    logic [BITS-1:0] t_long;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)         t_nxt <= 6'd0;
        else if (t_res)  t_nxt <= scan_v ? ((res_tag == 6'd62) ? 6'd63 : res_tag + 6'd2) :
                                  (a_k == 6'd0) ? res_tag + 6'd2 : res_tag + 6'd8;
        else             t_nxt <= t_nxt;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) t_long <= NONE;
        else
            for (int i = 0; i < BITS; i++)
                t_long[i] <= (7'(t_nxt) - 7'(t_cst[i])) > (7'(hi[i]) - 7'(lo[i]));
    end
    always_comb begin
        for (int i = 0; i < BITS; i++) begin
            t_st[i]   = t_in[i] ? t_cst[i] : res_tag;
            // a run that opens now has no length: it is the first longest only where there is none; a bit
            // that a DAC-end test took out takes no run again (the centre scan)
            t_grow[i] = pass[i] && !vcut[i] && (!win[i] || (t_in[i] && t_long[i]));
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            t_in <= NONE;
            for (int i = 0; i < BITS; i++) t_cst[i] <= 6'd0;
        end else if (t_clr) begin
            t_in <= NONE;
            for (int i = 0; i < BITS; i++) t_cst[i] <= 6'd0;
        end else if (t_res) begin
            t_in <= pass;
            for (int i = 0; i < BITS; i++) t_cst[i] <= t_st[i];
        end else begin
            t_in <= t_in;
            for (int i = 0; i < BITS; i++) t_cst[i] <= t_cst[i];
        end
    end
    logic            b_res;
    logic [4:0]      b_code;
    logic [BITS-1:0] b_lo [2], b_hi [2];                 // each tracker's judged bits at the low, high edges
    logic [1:0]      b_pass, b_grow;
    logic [4:0]      b_st [2];
    assign b_res  = res_v && ms[I_WSW];
    assign b_code = 5'(res_tag);
    // (a cut-window bit's result at the DAC's middle code, on its cut side, is not an edge: tracker 0
    // leaves it out, tracker 1 leaves the cut-window bits out altogether)
    always_comb begin
        b_lo[0] = win & ~w_cb;   b_hi[0] = win & ~w_ct;
        b_lo[1] = win & ~w_cand; b_hi[1] = win & ~w_cand;
        for (int k = 0; k < 2; k++) begin
            b_pass[k] = ((b_hi[k] & res_fail) == NONE) && vl[k][b_code];
            b_st[k]   = b_in[k] ? b_cst[k] : b_code;
            b_grow[k] = b_pass[k] && (!b_have[k] || (6'(b_code) - 6'(b_st[k])) > (6'(b_ben[k]) - 6'(b_bst[k])));
        end
    end
    assign e_have = (e_cut != NONE) ? b_have[1] : b_have[0];
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int k = 0; k < 2; k++) vl[k] <= 32'd0;
        end else if (!ms[I_WSW]) begin
            for (int k = 0; k < 2; k++) vl[k] <= 32'd0;
        end else if (b_res && !sub) begin
            for (int k = 0; k < 2; k++) vl[k] <= vl[k] | (32'((b_lo[k] & res_fail) == NONE) << b_code);
        end else begin
            for (int k = 0; k < 2; k++) vl[k] <= vl[k];
        end
    end
    // (both trackers hold through the test by width, which picks one)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            b_in <= 2'b00; b_have <= 2'b00;
            for (int k = 0; k < 2; k++) begin b_cst[k] <= 5'd0; b_bst[k] <= 5'd0; b_ben[k] <= 5'd0; end
        end else if (!(ms[I_WSW] || ms[I_DEND])) begin
            b_in <= 2'b00; b_have <= 2'b00;
            for (int k = 0; k < 2; k++) begin b_cst[k] <= 5'd0; b_bst[k] <= 5'd0; b_ben[k] <= 5'd0; end
        end else if (b_res && sub) begin
            b_in <= b_pass; b_have <= b_have | b_grow;
            for (int k = 0; k < 2; k++) begin
                b_cst[k] <= b_st[k];
                b_bst[k] <= b_grow[k] ? b_st[k] : b_bst[k]; b_ben[k] <= b_grow[k] ? b_code : b_ben[k];
            end
        end else begin
            b_in <= b_in; b_have <= b_have;
            for (int k = 0; k < 2; k++) begin b_cst[k] <= b_cst[k]; b_bst[k] <= b_bst[k]; b_ben[k] <= b_ben[k]; end
        end
    end
    // the start windows' kinds, registered (a clock after the start windows and win settle, which they
    // do before the window sweep's first point, and held until the test by width's end), so that the
    // trackers' passes and the sweep's codes start from flip-flops
    logic [BITS-1:0] k_full, k_cb, k_ct;
    assign w_any_full = (k_full != NONE);
    always_comb
        for (int i = 0; i < BITS; i++) begin
            k_full[i] = win[i] && lo[i] == 6'd0 && hi[i] == 6'd63;
            k_cb[i]   = w_any_full && win[i] && lo[i] == 6'd0 && hi[i] != 6'd63;
            k_ct[i]   = w_any_full && win[i] && hi[i] == 6'd63 && lo[i] != 6'd0;
        end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            w_full <= NONE; w_cb <= NONE; w_ct <= NONE; w_cand <= NONE;
        end else begin
            w_full <= k_full; w_cb <= k_cb; w_ct <= k_ct; w_cand <= k_cb | k_ct;
        end
    end
    // the window sweep's and the delay walk's edges one code in, registered as the kinds are (the
    // windows hold from the start confirmation's end on; the sweep puts a cut-window bit's cut side at the
    // DAC's middle code instead: 32 in place of a low edge at code 0, 31 in place of a high edge at 63)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int i = 0; i < BITS; i++) begin lo_r[i] <= 6'd0; hi_r[i] <= 6'd63; end
        end else begin
            for (int i = 0; i < BITS; i++) begin lo_r[i] <= lo_in[i]; hi_r[i] <= hi_in[i]; end
        end
    end
    // the test by width is made where a cut-window bit is left and the full bits' eyes at the DAC's end
    // codes lie inside the trim's range
    assign w_dend = (w_cand != NONE) && !e_end;
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                    e_end <= 1'b0;
        else if (ms[I_WSW] && scan_new && !sub)     e_end <= 1'b0;
        else if (b_res && (b_code == 5'd0 || b_code == 5'd31) && (w_full & pass) != NONE) e_end <= 1'b1;
        else                                        e_end <= e_end;
    end
    // each bit's run of delay codes in each sweep: the open run's length, the longest (the low edges'
    // sweep's kept in w_l1 as the high edges' starts)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            for (int i = 0; i < BITS; i++) begin
                w_run[i] <= 6'd0; w_best[i] <= 6'd0; w_l1[i] <= 6'd0;
            end
        end else if (ms[I_WSW] && scan_new) begin
            for (int i = 0; i < BITS; i++) begin
                w_run[i] <= 6'd0; w_best[i] <= 6'd0; w_l1[i] <= sub ? w_best[i] : 6'd0;
            end
        end else if (b_res) begin
            for (int i = 0; i < BITS; i++) begin
                w_run[i]  <= pass[i] ? w_run[i] + 6'd1 : 6'd0;
                w_best[i] <= (pass[i] && w_run[i] + 6'd1 > w_best[i]) ? w_run[i] + 6'd1 : w_best[i];
                w_l1[i]   <= w_l1[i];
            end
        end else begin
            for (int i = 0; i < BITS; i++) begin
                w_run[i] <= w_run[i]; w_best[i] <= w_best[i]; w_l1[i] <= w_l1[i];
            end
        end
    end

    // ---- per-bit results ---------------------------------------------------------------------------------------
    // The runs. A scan's tracker (above) gives each bit's first longest run; the Vref walk's sides each start
    // one code out (the scans step two codes), then a bit that fails moves its edge one code in; at the
    // check's fail (a failing code inside the window that the scan stepped over, or that erred too rarely
    // for it), the window becomes the longer part beside the failing middle (on a tie the lower, as the
    // first longest run is taken)
    logic [5:0]      c_mid [BITS];
    logic [BITS-1:0] c_up;                               // the part above the failing code is the longer
    always_comb begin
        for (int i = 0; i < BITS; i++) begin
            c_mid[i] = mid6(lo[i], hi[i]);
            c_up[i]  = lo[i][0] ^ hi[i][0];              // an even count of codes: one more above the middle
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            win <= NONE;
            for (int i = 0; i < BITS; i++) begin lo[i] <= 6'd0; hi[i] <= 6'd0; end
        end else if (ms[I_IDLE] || t_clr) begin
            win <= NONE;
            for (int i = 0; i < BITS; i++) begin lo[i] <= 6'd0; hi[i] <= 6'd0; end
        end else if (t_res) begin
            win <= win | t_grow;
            for (int i = 0; i < BITS; i++) begin
                lo[i] <= t_grow[i] ? t_st[i] : lo[i];
                hi[i] <= t_grow[i] ? res_tag : hi[i];
            end
        end else if (ms[I_VCONF] && scan_new) begin
            // the walk's low side starts one code out
            win <= win;
            for (int i = 0; i < BITS; i++) begin
                lo[i] <= (lo[i] != 6'd0) ? lo[i] - 6'd1 : lo[i]; hi[i] <= hi[i];
            end
        end else if (ms[I_VCONF] && w_res) begin
            win <= win & ~w_closed;
            for (int i = 0; i < BITS; i++) begin
                lo[i] <= (!sub && w_left[i]) ? lo[i] + 6'd1 : lo[i];
                // at the low side's end, the high side starts one code out
                hi[i] <= ( sub && w_left[i]) ? hi[i] - 6'd1 :
                         (!sub && v_side_end && hi[i] != 6'd63) ? hi[i] + 6'd1 : hi[i];
            end
        end else if (dc_end || de_end) begin
            // the DAC-end tests' verdicts: a cut bit leaves the training (it ends without a trained code)
            win <= win & ~vcut;
            for (int i = 0; i < BITS; i++) begin lo[i] <= lo[i]; hi[i] <= hi[i]; end
        end else if (ms[I_CHK] && chk_redo) begin
            // the second round (a window of one code has no part left: its bit leaves the check)
            for (int i = 0; i < BITS; i++) begin
                win[i] <= win[i] && !(chk_fail[i] && lo[i] == hi[i]);
                lo[i]  <= (chk_fail[i] && c_up[i])  ? c_mid[i] + 6'd1 : lo[i];
                hi[i]  <= (chk_fail[i] && !c_up[i]) ? c_mid[i] - 6'd1 : hi[i];
            end
        end else begin
            win <= win;
            for (int i = 0; i < BITS; i++) begin lo[i] <= lo[i]; hi[i] <= hi[i]; end
        end
    end
    // the walk's confirmed edges: cleared at each side's start
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                              cf <= NONE;
        else if (!ms[I_VCONF] || v_side_end) cf <= NONE;
        else if (w_res)                       cf <= cf | (w_mask & pass);
        else                                  cf <= cf;
    end
    // trained: the check passed (in its first or second round), then the word aligned
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                    ok <= NONE;
        else if (ms[I_IDLE])                      ok <= NONE;
        else if (ms[I_CHK] && w_res)              ok <= ok_nx;
        else if (ms[I_AL_CHK] && al_end)          ok <= ok & al_ok;
        else                                        ok <= ok;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        ever <= NONE;
        else if (ms[I_IDLE] && start) ever <= NONE;
        else if (res_v && busy)         ever <= ever | pass;
        else                            ever <= ever;
    end

    // ---- word alignment ------------------------------------------------------------------------------------------
    logic [BITS-1:0] al_match, al_go;
    always_comb
        for (int i = 0; i < BITS; i++) begin
            al_match[i] = (rx_word[16*i +: 16] == ALIGN_WORD);
            al_go[i]    = !al_ok[i] && !al_fail[i] && !al_match[i] && slip[4*i +: 4] != 4'd15;
        end
    logic al_step;
    assign al_step = (ms[I_ALIGN]) && wait_cnt[0];   // every other clock
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            slip <= '0; al_ok <= NONE; al_fail <= NONE;
        end else if ((ms[I_IDLE] && start) || ms[I_AL_WAIT]) begin
            slip <= '0; al_ok <= NONE; al_fail <= (ms[I_AL_WAIT]) ? ~ok : NONE;
        end else if (al_step) begin
            for (int i = 0; i < BITS; i++) begin
                al_ok[i]       <= al_ok[i] || (!al_fail[i] && al_match[i]);
                al_fail[i]     <= al_fail[i] || (!al_ok[i] && !al_match[i] && slip[4*i +: 4] == 4'd15);
                slip[4*i +: 4] <= al_go[i] ? slip[4*i +: 4] + 4'd1 : slip[4*i +: 4];
            end
        end else if (ms[I_AL_CHK] && wait_cnt >= 6'd2 && wait_cnt <= 6'd5) begin
            // every aligned bit must keep the alignment word for four words
            slip <= slip; al_ok <= al_ok & al_match; al_fail <= al_fail;
        end else begin
            slip <= slip; al_ok <= al_ok; al_fail <= al_fail;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                    pat_align <= 1'b0;
        else if (ms[I_CHK] && chk_end)            pat_align <= 1'b1;
        else if (ms[I_DONE] || ms[I_IDLE] || ms[I_REP]) pat_align <= 1'b0;
        else                                        pat_align <= pat_align;
    end

    // ---- the training's word clocks, flags and report ------------------------------------------------------------
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                    wc <= 16'd0;
        else if (ms[I_IDLE])      wc <= start ? 16'd0 : wc;
        else                        wc <= wc + 16'd1;
    end
    assign train_wc = wc;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            busy <= 1'b0; done <= 1'b0; load <= 1'b0;
        end else begin
            busy <= (ms[I_IDLE]) ? start : (!ms[I_DONE]);
            done <= (ms[I_IDLE]) ? (done && !start) : (ms[I_DONE]);
            load <= (ms[I_DONE]);
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        to_delay <= 1'b0;
        else if (ms[I_IDLE] && start) to_delay <= 1'b0;
        else if (cut_d)                 to_delay <= 1'b1;
        else if (ms[I_DCONF] && w_res && w_over && w_any) to_delay <= 1'b1;
        else                            to_delay <= to_delay;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        to_vref <= 1'b0;
        else if (ms[I_IDLE] && start) to_vref <= 1'b0;
        else if (cut_v)                 to_vref <= 1'b1;
        else if (ms[I_VCONF] && w_res && w_over && w_left != NONE) to_vref <= 1'b1;
        else                            to_vref <= to_vref;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        to_align <= 1'b0;
        else if (ms[I_IDLE] && start) to_align <= 1'b0;
        else if (ms[I_ALIGN] && wait_cnt >= 6'(ALIGN_LIMIT)) to_align <= 1'b1;
        else                            to_align <= to_align;
    end
    // no common eye: acquisition's runs disjoint, no start window, no delay at which every bit with a
    // start window passed both its edges, or the delay walk closing the window
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        no_common <= 1'b0;
        else if (ms[I_IDLE] && start) no_common <= 1'b0;
        else if (nc_now && !cut_d)      no_common <= 1'b1;
        else                            no_common <= no_common;
    end
    // the delay window (register RUN) as confirmed, and the eye cut: the window touches code 0 or 31 and
    // there every trained window at d_c passed both its edges (a window there as wide as at d_c: the eye's
    // widest part runs into the trim's end)
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            best_start <= 5'd0; best_len <= 6'd0;
        end else if (ms[I_IDLE] && start) begin
            best_start <= 5'd0; best_len <= 6'd0;
        end else if (ms[I_DCONF] && d_side_end && sub && !w_any) begin
            best_start <= c_a; best_len <= 6'(c_b - c_a) + 6'd1;
        end else begin
            best_start <= best_start; best_len <= best_len;
        end
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                                    eye_cut <= 1'b0;
        else if (ms[I_IDLE] && start)             eye_cut <= 1'b0;
        else if (ms[I_CUT] && pair_end && touch_ok) eye_cut <= 1'b1;
        else                                        eye_cut <= eye_cut;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst)                        best_m <= 7'd0;
        else if (ms[I_IDLE] && start) best_m <= 7'd0;
        else if (ms[I_AL_WAIT])       best_m <= (ok == NONE) ? 7'd0 : r_min;
        else                            best_m <= best_m;
    end
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            bit_to <= NONE; dead <= NONE;
        end else if (ms[I_IDLE] && start) begin
            bit_to <= NONE; dead <= NONE;
        end else if (ms[I_AL_CHK] && al_end) begin
            bit_to <= ~(ok & al_ok); dead <= ~ever;
        end else if (ms[I_ACQ] && (cut_d || acq_none)) begin
            bit_to <= ALL; dead <= ~ever;
        end else begin
            bit_to <= bit_to; dead <= dead;
        end
    end

    // ---- the repair (BITS = 9) ------------------------------------------------------------------------
    // The decision [M_REP], three clocks from the alignment's end (or acquisition's, where nothing was
    // found), each on registers: rp_k = 0: the dead set's summary (rp_any, rp_many, rp_idx) taken from
    // bit_to (a register since the alignment's end); rp_k = 1: the map and the flags from the summary
    // and REPAIR's FORCE and MAP_SET (registers that a write while busy does not change); rp_k = 2: the
    // retest where the map maps a lane out (rep_map[3] clear), else the end. The retest [M_RETEST]: its
    // point's result (res_any: a data bit failed) clears the map to none and repaired, and raises
    // repair_err. A start clears the map (to none) and the flags.
    always_ff @(posedge clk or posedge rst) begin
        if (rst)              rp_k <= 2'd0;
        else if (ms[I_REP])   rp_k <= rp_k + 2'd1;
        else                  rp_k <= 2'd0;
    end
    generate
        if (BITS == 9) begin : g_rep
            logic       rp_any, rp_many;     // a lane without a trained code; two or more
            logic [3:0] rp_idx;              // the lowest such lane
            logic [3:0] rp_low;
            always_comb begin
                rp_low = 4'd8;
                for (int j = BITS - 1; j >= 0; j--) if (bit_to[j]) rp_low = 4'(j);
            end
            always_ff @(posedge clk or posedge rst) begin
                if (rst) begin
                    rp_any <= 1'b0; rp_many <= 1'b0; rp_idx <= 4'd8;
                end else begin
                    rp_any  <= (bit_to != NONE);
                    rp_many <= ((bit_to & (bit_to - BITS'(1))) != NONE);
                    rp_idx  <= rp_low;
                end
            end
            logic rt_fail;                   // the retest's result is in and a data bit failed
            assign rt_fail = ms[I_RETEST] && w_res && res_any;
            always_ff @(posedge clk or posedge rst) begin
                if (rst) begin
                    rep_map <= 4'd8; repaired <= 1'b0; repair_err <= 1'b0; spare_dead <= 1'b0;
                end else if (ms[I_IDLE] && start) begin
                    rep_map <= 4'd8; repaired <= 1'b0; repair_err <= 1'b0; spare_dead <= 1'b0;
                end else if (ms[I_REP] && rp_k == 2'd1) begin
                    if (rep_force) begin
                        // software's map (8..15: none), retested where it maps a lane out
                        rep_map <= rep_map_set[3] ? 4'd8 : rep_map_set; repaired <= !rep_map_set[3];
                        repair_err <= 1'b0; spare_dead <= 1'b0;
                    end else begin
                        // one dead data lane: mapped out; the spare alone: none, spare_dead; two or
                        // more: none, repair_err; none dead: none
                        rep_map    <= (rp_any && !rp_many && rp_idx != 4'd8) ? rp_idx : 4'd8;
                        repaired   <= rp_any && !rp_many && rp_idx != 4'd8;
                        repair_err <= rp_many;
                        spare_dead <= rp_any && !rp_many && rp_idx == 4'd8;
                    end
                end else if (rt_fail) begin
                    rep_map <= 4'd8; repaired <= 1'b0; repair_err <= 1'b1; spare_dead <= spare_dead;
                end else begin
                    rep_map <= rep_map; repaired <= repaired; repair_err <= repair_err; spare_dead <= spare_dead;
                end
            end
        end else begin : g_norep
            assign rep_map = 4'd8;
            assign repaired = 1'b0;
            assign repair_err = 1'b0;
            assign spare_dead = 1'b0;
            logic unused_rep;
            assign unused_rep = ^{rep_force, rep_map_set, rp_k};
        end
    endgenerate
endmodule

`default_nettype wire
