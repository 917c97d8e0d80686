// train_unit: the training sequencer's per-bit arithmetic, one data bit at a time (combinational).
//
// Function. rtl/celsi_train.sv keeps each data bit's training state in two rings of four entries, one
//   a unit: during an operation each ring turns one place a word clock, and its unit takes the entry
//   at the ring's head (with the bit's flags and the result of its last point) and gives the entry
//   that enters at the tail, so that the four bits of a ring are done in four word clocks, inside the
//   waits of the points. Each operation is a few additions, compares and selects deep, so that a step
//   fits the 8 ns word clock at the slow corner; what needs more (a window's width against the byte's
//   smallest, the common range) is taken from the entry just written, a clock later, by the sequencer.
//   The operations (op):
//   SWEEP_RES  the delay sweep: the bit's first longest run of delay codes at which it passes on its
//              acquisition code (current run: ra start, rb length; best: rc, rd; only a longer run
//              replaces it)
//   SWEEP_END  a bit whose run is under two codes was a misread in acquisition: it is dropped
//   SCAN_RES   a Vref scan (codes 0..63 in turn): as each run of passing codes ends, the first longest
//              run (rc, rd) and the longest after it (lo2 start, hi2 length, valid act2)
//   SCAN_END   the window [lo, hi] is the longest run (a bit with none is closed); the second run as
//              [lo2, hi2] (act2: the bit has one); sel2: the scan at the start delay,
//              where a bit that passes is found (else found is whether it passes)
//   CONF_INIT  a side's confirmation walk (side 0 the low edge, 1 the high one) starts on every bit
//              whose window [lo, hi] is open: its next code is its edge, and the window's middle is kept
//              (wm)
//   CONF_SWAP  the second run's walks: the window and the second run change places (closed and act2
//              with them), and CONF_INIT's start follows on the run now in [lo, hi]
//   CONF_STEP  the walk on the last point's result: a pass confirms the edge; a fail moves it one code
//              in; after two fails it gallops towards the window's middle (one code past the last
//              failing code, then two, four ... past it, never past the middle, whose fail closes the
//              window; dl holds the power of two), and from its first pass bisects between the last failing code and that pass
//              (a sparse band one or two codes deep costs three points, one several codes deep a few
//              more); the next code is the edge, the gallop's or the bisection's code
//   WIDTH      the window and its second run saved (ra, rb, rc, rd) for the delay map's second leg and
//              the trained codes; the map's predicted edges (pl, ph) are the window's, its steps (dl, dh)
//              zero
//   MAP_SET    the delay map's check point mk at the next delay code: 0 the low edge predicted (pl), 1
//              the code below it, 2 the high edge predicted (ph), 3 the code above it; a code beyond an
//              edge at the DAC's end does not exist (has = 0); where the low edge has failed (its result
//              in: sel2), the middle in place of the high edge
//   MAP_UPD    one edge from its two check points (mres: pass of each; side 0 the low edge from points
//              0 and 1, side 1 the high edge from 2 and 3): the edge passes and the code beyond fails:
//              kept; both pass: one code out; the edge fails: one code in (the window so read is never
//              inside the eye by a misread); where the middle was tested in place of the high edge, its
//              fail closes the window and the high edge is kept or moved out. Its step follows (saturating at 3 codes), and the edge's
//              prediction for the next delay code is the edge moved on by its step. The three outcomes
//              are worked out beside each other and the results only select.
//   LEG2       the window saved at the start delay, for the map's second leg
//   RESTORE    the window and the second run saved at the start delay (the trained delay is the start
//              delay: its runs serve as the trained codes' runs)
//   PICK_A     the two confirmed runs' lengths (ra, rb), for PICK_C
//   PICK_C     the longer of the two runs (on a tie the lower one, the sweep's first longest run)
//              becomes the window, the other kept as the second; a bit with neither is not ok
//   PICK_B     the trained Vref code: the window's middle (rounded down); a bit not ok gets 32
// Ports: op[3:0], the context (v: the scan code or the delay code of the result; side, sel2, last: the
//   scan's last code; mk), pass (the bit passed its last point), mres[3:0], the bit's flags and entry
//   in (*_i) and out (*_o), has_o (the bit has a code at the point being set), mid_o (its next code is a
//   window's middle: the DAC's long settling).
// Clocks: none (combinational).
`timescale 1ns / 1ps
`default_nettype none

module train_unit (
    input  wire logic [4:0] op,
    input  wire logic [5:0] v,
    input  wire logic       side,
    input  wire logic       sel2,
    input  wire logic       last,
    input  wire logic [1:0] mk,
    input  wire logic       pass,
    input  wire logic [3:0] mres,
    // flags
    input  wire logic       found_i, closed_i, todo_i, act2_i, ok_i,
    output logic            found_o, closed_o, todo_o, act2_o, ok_o, has_o, mid_o,
    // entry
    input  wire logic [6:0] ra_i, rb_i, rc_i, rd_i,
    input  wire logic [5:0] lo_i, hi_i, pl_i, ph_i, lo2_i, hi2_i, wm_i, nc_i,
    input  wire logic [2:0] dl_i, dh_i,
    input  wire logic [1:0] wst_i,
    output logic      [6:0] ra_o, rb_o, rc_o, rd_o,
    output logic      [5:0] lo_o, hi_o, pl_o, ph_o, lo2_o, hi2_o, wm_o, nc_o,
    output logic      [2:0] dl_o, dh_o,
    output logic      [1:0] wst_o
);
    localparam logic [4:0] OP_NOP = 5'd0, OP_SWEEP_RES = 5'd1, OP_SWEEP_END = 5'd2, OP_SCAN_RES = 5'd3,
                           OP_SCAN_END = 5'd4, OP_CONF_INIT = 5'd5, OP_CONF_STEP = 5'd6, OP_WIDTH = 5'd7,
                           OP_MAP_SET = 5'd8, OP_MAP_UPD = 5'd9, OP_LEG2 = 5'd10, OP_RESTORE = 5'd11,
                           OP_PICK_A = 5'd12, OP_PICK_B = 5'd13,
                           OP_PICK_C = 5'd14, OP_CONF_SWAP = 5'd15,
                           OP_CONF_PREP = 5'd16;

    // a step of -1, 0 or +1 (a) on an edge's saturating step s (-3..3): k = a + sat3(s + a), the move
    // of the edge's prediction from its last prediction (a function of four bits)
    function automatic logic signed [3:0] move_of(input logic signed [2:0] s, input logic signed [1:0] a);
        logic signed [3:0] t;
        t = 4'(s) + 4'(a);
        if (t > 4'sd3) t = 4'sd3;
        if (t < -4'sd3) t = -4'sd3;
        move_of = t + 4'(a);
    endfunction
    function automatic logic [2:0] step_of(input logic signed [2:0] s, input logic signed [1:0] a);
        logic signed [3:0] t;
        t = 4'(s) + 4'(a);
        if (t > 4'sd3) t = 4'sd3;
        if (t < -4'sd3) t = -4'sd3;
        step_of = 3'(t);
    endfunction
    // x + k, saturating to the codes 0..63
    function automatic logic [5:0] add_sat(input logic [5:0] x, input logic signed [3:0] k);
        logic signed [7:0] y;
        y = 8'($signed({2'b00, x})) + 8'(k);
        add_sat = (y < 0) ? 6'd0 : (y > 8'sd63) ? 6'd63 : 6'(y);
    endfunction

    // the map's three outcomes of an edge, side by side (a = -1, 0, +1 as codes move up)
    logic [5:0] e, p;             // the edge's predicted code, the other edge
    logic signed [2:0] st;
    always_comb begin
        p  = side ? ph_i : pl_i;
        st = side ? $signed(dh_i) : $signed(dl_i);
        e  = side ? lo_i : hi_i;
    end
    logic [6:0]  ne [3];          // the edge's new code (7 bits: 64 or -1 closes)
    logic [5:0]  np [3];          // its next prediction
    logic [2:0]  ns [3];          // its next step
    logic        cls [3];         // the window closes
    logic signed [7:0] pe;        // the prediction less the other edge (one subtract for the three)
    always_comb begin
        pe = 8'($signed({2'b00, p})) - 8'($signed({2'b00, e}));
        for (int j = 0; j < 3; j++) begin
            logic signed [1:0] a;
            a = 2'($signed(j) - 1);
            ne[j] = 7'($signed({1'b0, p}) + 7'(a));
            ns[j] = step_of(st, a);
            np[j] = add_sat(p, move_of(st, a));
            // the low edge passes the high one (p + a > e), or the high edge the low one (p + a < e)
            cls[j] = side ? (pe + 8'(a) < 0) : (pe + 8'(a) > 0);
        end
    end

    always_comb begin
        // defaults: as they are
        found_o = found_i; closed_o = closed_i; todo_o = todo_i; act2_o = act2_i; ok_o = ok_i;
        has_o = 1'b0; mid_o = 1'b0;
        ra_o = ra_i; rb_o = rb_i; rc_o = rc_i; rd_o = rd_i;
        lo_o = lo_i; hi_o = hi_i; pl_o = pl_i; ph_o = ph_i; lo2_o = lo2_i; hi2_o = hi2_i;
        wm_o = wm_i; nc_o = nc_i; dl_o = dl_i; dh_o = dh_i; wst_o = wst_i;
        case (op)
            OP_SWEEP_RES: begin
                if (found_i) begin
                    if (pass) begin
                        logic [6:0] s, l;
                        // the sweep takes every other delay code: a run of n passes spans 2 n - 1 codes
                        s = (rb_i == 7'd0) ? 7'(v) : ra_i;
                        l = rb_i + 7'd1;
                        ra_o = s; rb_o = l;
                        // rb + 1 > rd, as rb >= rd (one compare beside the increment)
                        if (rb_i >= rd_i) begin rc_o = s; rd_o = l; end
                    end else begin
                        rb_o = 7'd0;
                    end
                end
            end
            OP_SWEEP_END: found_o = found_i && (rd_i >= 7'd2);
            OP_SCAN_RES: begin
                logic [6:0] rs, rl;
                logic       run_end, gt_best, gt_second;
                rs = ra_i; rl = rb_i;
                if (pass) begin
                    rs = (rb_i == 7'd0) ? 7'(v) : ra_i;
                    rl = rb_i + 7'd1;
                    ra_o = rs; rb_o = rl;
                end else begin
                    rb_o = 7'd0;
                end
                run_end = (!pass && rb_i != 7'd0) || (pass && last);
                // the run's length against the best's and the second's, each one compare on rb beside
                // the increment: rb + 1 > x as rb >= x, rb > x as it is
                gt_best   = pass ? (rb_i >= rd_i) : (rb_i > rd_i);
                gt_second = pass ? (rb_i >= 7'(hi2_i)) : (rb_i > 7'(hi2_i));
                if (run_end) begin
                    if (gt_best) begin
                        // the best so far becomes the second (a longer best after it: it is under 32)
                        if (rd_i != 7'd0) begin lo2_o = 6'(rc_i); hi2_o = 6'(rd_i); act2_o = 1'b1; end
                        rc_o = rs; rd_o = rl;
                    end else if (!act2_i || gt_second) begin
                        lo2_o = 6'(rs); hi2_o = 6'(rl); act2_o = 1'b1;
                    end
                end
            end
            OP_SCAN_END: begin
                logic act;
                act = (rd_i != 7'd0);
                lo_o = 6'(rc_i); hi_o = 6'(rc_i + rd_i - 7'd1);
                hi2_o = lo2_i + hi2_i - 6'd1;
                act2_o = act2_i && act;
                closed_o = !act; todo_o = act;
                found_o = sel2 ? (found_i || act) : act;
            end
            OP_CONF_INIT: begin
                todo_o = found_i && !closed_i; wst_o = 2'd0; dl_o = 3'd0;
                wm_o = 6'((7'(lo_i) + 7'(hi_i)) >> 1);
                nc_o = side ? hi_i : lo_i;
                has_o = found_i && !closed_i;
            end
            OP_CONF_SWAP: begin
                // the second run's walk: the two runs change places (the second into lo, hi with closed
                // as its absence, the window into lo2, hi2 with act2 as its presence), and the walk starts
                // on lo, hi, so that CONF_STEP has one pair of edges to walk; PICK_A and PICK_C read both
                // places alike
                lo_o = lo2_i; hi_o = hi2_i; lo2_o = lo_i; hi2_o = hi_i;
                closed_o = !act2_i; act2_o = found_i && !closed_i;
                todo_o = found_i && act2_i; wst_o = 2'd0; dl_o = 3'd0;
                wm_o = 6'((7'(lo2_i) + 7'(hi2_i)) >> 1);
                nc_o = side ? hi2_i : lo2_i;
                has_o = found_i && act2_i;
            end
            OP_CONF_PREP: begin
                // while the walk's point at nc is counted: the next code if it passes (ra: the
                // bisection between the edge F and M = nc) and if it fails (rb: the edge one code in, the
                // gallop's first code or its next, or the bisection between F = nc and M = wm, by the
                // walk's state), each from one adder; CONF_STEP only selects (and caps a gallop code at
                // the middle). ra and rb hold nothing else during the walks.
                logic [6:0] sum_fm, sum_nm, gal_n, inc_e;
                sum_fm = side ? 7'(hi_i) + 7'(nc_i) : 7'(lo_i) + 7'(nc_i) + 7'd1;
                sum_nm = 7'(nc_i) + 7'(wm_i) + 7'(!side);
                gal_n  = side ? 7'(nc_i) - (7'd1 << dl_i) : 7'(nc_i) + (7'd1 << dl_i);
                inc_e  = side ? 7'(hi_i) - 7'd1 : 7'(lo_i) + 7'd1;
                ra_o = {1'b0, sum_fm[6:1]};
                case (wst_i)
                    2'd0, 2'd1: rb_o = inc_e;
                    2'd2:       rb_o = gal_n;
                    default:    rb_o = {1'b0, sum_nm[6:1]};
                endcase
            end
            OP_CONF_STEP: begin
                // wst 0, 1: the edge tested (a fail moves it one code in; after the second the failed
                // code is kept as F, and a window whose middle has so failed is closed); 2: a gallop
                // from F towards the middle (the code one past F, then two, four, eight ... past the
                // last failing code, never past the middle; a fail moves F there, the middle's fail
                // closes the window, a pass at M starts the bisection); 3: bisection between F (the
                // edge register, failing) and M (wm, passing), the code tested being nc: the edge is M
                // once M and F are next to each other. So a sparse band one or two codes deep costs
                // three points, and one several codes deep a few more.
                // Timing: the next codes come worked out from CONF_PREP (ra if this point passed, rb if
                // it failed); the step compares and selects.
                logic [5:0] xl0, xh0;             // the edges in
                logic [5:0] nci, mi;              // nc + 1, wm + 1
                logic       adj_fl, adj_fh;       // F (the edge) and nc next to each other, each side
                logic       adj_ml, adj_mh;       // nc and M (wm) next to each other, each side
                logic       mid_fl, mid_fh;       // the middle among the failed codes, each side
                logic       capl, caph;           // rb (a gallop code) at or past the middle, each side
                logic       t, cl, done, gal, fnc, mnc, bmf;
                logic [1:0] ws;
                logic [5:0] e, c;
                xl0 = lo_i;
                xh0 = hi_i;
                nci = nc_i + 6'd1;
                mi  = wm_i + 6'd1;
                adj_fl = (xl0 + 6'd1 == nc_i);
                adj_fh = (nci == xh0);
                adj_ml = (nci == wm_i);
                adj_mh = (mi == nc_i);
                mid_fl = (xl0 >= wm_i);
                mid_fh = (xh0 <= wm_i);
                capl = (rb_i >= 7'(wm_i));
                caph = rb_i[6] || (rb_i[5:0] <= wm_i);
                // the decision (what happens to the edge e, the next code c and the middle)
                t = todo_i; ws = wst_i; cl = 1'b0; done = 1'b0; gal = 1'b0;
                fnc = 1'b0;     // F moves to nc (the edge register takes nc)
                mnc = 1'b0;     // M moves to nc (wm takes nc)
                bmf = 1'b0;     // a bisection code is next (c = the middle of F and M)
                if (t) begin
                    if (ws[1]) begin
                        if (pass) begin
                            mnc = 1'b1; ws = 2'd3;                       // M = nc
                            if (side ? adj_fh : adj_fl) done = 1'b1; else bmf = 1'b1;
                        end else if (ws == 2'd2 && nc_i == wm_i) begin
                            cl = 1'b1;                                   // the middle fails: closed
                        end else if (ws == 2'd2) begin
                            fnc = 1'b1; gal = 1'b1;                      // F = nc, the gallop goes on
                        end else begin
                            fnc = 1'b1;                                  // F = nc
                            if (side ? adj_mh : adj_ml) done = 1'b1; else bmf = 1'b1;
                        end
                    end else if (pass) begin
                        t = 1'b0;                                        // the edge passes: confirmed
                    end else if (xl0 == xh0) begin
                        cl = 1'b1;
                    end else if (ws == 2'd0) begin
                        ws = 2'd1;                                       // one code in
                    end else if (side ? mid_fh : mid_fl) begin
                        cl = 1'b1;                                       // the middle among the failed
                    end else begin
                        ws = 2'd2; gal = 1'b1;                           // F = the edge, gallop from it
                    end
                end
                if (cl || done) t = 1'b0;
                // the edge: one code in (ws 0 to 1: CONF_PREP's rb), nc (a new F, or a new M that ends
                // the walk), or kept
                if (todo_i && !wst_i[1] && !pass && ws == 2'd1 && wst_i == 2'd0)
                    e = rb_i[5:0];
                else if (fnc && !done)
                    e = nc_i;
                else if (done)
                    e = mnc ? nc_i : wm_i;
                else
                    e = side ? xh0 : xl0;
                // the next code: the bisection's (ra after a pass, rb after a fail), the gallop's (rb,
                // capped at the middle), or the edge
                if (bmf)
                    c = mnc ? ra_i[5:0] : rb_i[5:0];
                else if (gal)
                    c = (side ? caph : capl) ? wm_i : rb_i[5:0];
                else
                    c = e;
                if (side) hi_o = e; else lo_o = e;
                if (cl) closed_o = 1'b1;
                todo_o = t; wst_o = ws; wm_o = mnc ? nc_i : wm_i;
                nc_o = c;
                // the gallop's exponent (dl, zero from CONF_INIT): one more with each gallop code, up to
                // 5 (32 codes, half the DAC's range)
                dl_o = gal ? ((dl_i >= 3'd5) ? 3'd5 : dl_i + 3'd1) : dl_i;
                has_o = t;
                mid_o = t && (ws >= 2'd2);
            end
            OP_WIDTH: begin
                ra_o = 7'(lo_i); rb_o = 7'(hi_i); rc_o = 7'(lo2_i); rd_o = 7'(hi2_i);
                pl_o = lo_i; ph_o = hi_i; dl_o = 3'd0; dh_o = 3'd0;
            end
            OP_MAP_SET: begin
                // the high edge (mk 2) of a bit whose low edge failed at this delay code (sel2: its result
                // is in, mres[0] the low edge's pass): the window's middle in its place (wst[1] marks it),
                // so that a window that closes at once is seen closed, not narrowed two codes a delay code
                if (found_i && !closed_i) begin
                    case (mk)
                        2'd0: begin nc_o = pl_i; has_o = 1'b1; end
                        2'd1: begin nc_o = pl_i - 6'd1; has_o = (pl_i != 6'd0); end
                        2'd2: begin
                            if (sel2 && !mres[0]) begin
                                nc_o = 6'((7'(lo_i) + 7'(hi_i)) >> 1); wst_o = 2'b10; mid_o = 1'b1;
                            end else begin
                                nc_o = ph_i; wst_o = 2'b00;
                            end
                            has_o = 1'b1;
                        end
                        default: begin nc_o = ph_i + 6'd1; has_o = (ph_i != 6'd63); end
                    endcase
                end
            end
            OP_MAP_UPD: begin
                if (found_i && !closed_i) begin
                    logic [1:0] sel;       // 0: one code down, 1: kept, 2: one code up
                    logic       cl;
                    if (!side) sel = mres[0] ? ((pl_i != 6'd0 && mres[1]) ? 2'd0 : 2'd1) : 2'd2;
                    else if (wst_i[1]) sel = (ph_i != 6'd63 && mres[3]) ? 2'd2 : 2'd1;
                    else       sel = mres[2] ? ((ph_i != 6'd63 && mres[3]) ? 2'd2 : 2'd1) : 2'd0;
                    // the window closes where the edge leaves the codes or passes the other edge, or
                    // where its middle, tested in place of the high edge, fails
                    cl = ne[sel][6] || cls[sel] || (side && wst_i[1] && !mres[2]);
                    if (cl) closed_o = 1'b1;
                    if (!side) begin
                        lo_o = ne[sel][5:0]; pl_o = np[sel]; dl_o = ns[sel];
                    end else begin
                        hi_o = ne[sel][5:0]; ph_o = np[sel]; dh_o = ns[sel];
                    end
                end
            end
            OP_LEG2: begin
                lo_o = 6'(ra_i); hi_o = 6'(rb_i); pl_o = 6'(ra_i); ph_o = 6'(rb_i); dl_o = 3'd0; dh_o = 3'd0;
                closed_o = !found_i;
            end
            OP_RESTORE: begin
                lo_o = 6'(ra_i); hi_o = 6'(rb_i); lo2_o = 6'(rc_i); hi2_o = 6'(rd_i);
                closed_o = !found_i;
            end
            OP_PICK_A: begin
                // the two runs' lengths (ra: the window's, rb: the second's), for PICK_C
                ra_o = closed_i ? 7'd0 : 7'(hi_i) - 7'(lo_i) + 7'd1;
                rb_o = act2_i ? 7'(hi2_i) - 7'(lo2_i) + 7'd1 : 7'd0;
            end
            OP_PICK_C: begin
                logic take2;
                take2 = (rb_i > ra_i) || (rb_i == ra_i && rb_i != 7'd0 && lo2_i < lo_i);
                if (take2) begin
                    lo_o = lo2_i; hi_o = hi2_i; lo2_o = lo_i; hi2_o = hi_i; act2_o = (ra_i != 7'd0);
                end
                ok_o = (ra_i != 7'd0) || (rb_i != 7'd0);
                closed_o = !ok_o;
            end
            OP_PICK_B: begin
                nc_o = ok_i ? 6'((7'(lo_i) + 7'(hi_i)) >> 1) : 6'd32;
                has_o = 1'b1;
            end
            default: ;
        endcase
    end
endmodule

`default_nettype wire
