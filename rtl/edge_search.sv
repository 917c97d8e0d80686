// edge_search: one data bit's search for one edge of its window of zero-error Vref codes.
//
// Function: in its own coordinates x (x = code for the low edge, x = 63 - code for the high edge,
//   set by mirror) it finds the smallest x that passes, assuming the passing codes form one run
//   (an eye). Each test is one point of the sequencer (a code held, settled, errors counted); the
//   engine puts out the code to test and takes pass/fail back.
//     start at the guess g (the edge found at the previous delay code):
//       g passes: gallop down (g-1, g-2, g-4, g-8 ...) to the first fail or to 0;
//       g fails:  gallop up (g+1, steps of 2, 4 ...) to the first pass, bounded above by a known
//                 pass kp (the low edge, when the high edge is sought) or by a probe pr (the middle
//                 of the previous window); a fail at pr means that the window is closed;
//     then halve the interval between the last fail a and the last pass b until b = a + 1: edge = b.
//   Tracking an edge that stayed or moved up by one code costs two tests, down by one three. The number of tests is
//   bounded by NMAX: on reaching it the search ends as closed (a time-out at this point).
// Ports:  clk (clk125), rst, start (pulse: loads g, kp_v, kp, pr, mirror), g, kp_v, kp, pr (all in
//   code units, 0..63; kp and pr are mapped by mirror as g is), result (pulse: a test is done),
//   pass (with result), busy, code (the code to test while busy), closed, edge (code units; valid
//   when not busy and not closed).
// Parameters: NMAX, the largest number of tests of one search.
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module edge_search #(
    parameter int NMAX = 12   // tests before the search gives up (ends closed)
) (
    input  wire logic       clk,
    input  wire logic       rst,
    input  wire logic       start,
    input  wire logic [5:0] g,
    input  wire logic       kp_v,
    input  wire logic [5:0] kp,
    input  wire logic [5:0] pr,
    input  wire logic       mirror,
    input  wire logic       result,
    input  wire logic       pass,
    output logic            busy,
    output logic [5:0]      code,
    output logic            closed,
    output logic [5:0]      edge_code
);
    typedef enum logic [2:0] {S_IDLE, S_FIRST, S_DOWN, S_UP, S_BIN, S_DONE} state_t;
    state_t     st, st_n;
    logic       mir;
    logic       kv;          // a known pass bounds the upward gallop
    logic [5:0] ub;          // the bound: known pass (kv) or probe (!kv), own coordinates
    logic [5:0] t, t_n;      // code under test, own coordinates
    logic [5:0] a, a_n;      // last fail below the edge
    logic [5:0] b, b_n;      // last pass at or above the edge
    logic [5:0] step, step_n;
    logic [5:0] g0;          // where the search started (own coordinates)
    logic [3:0] ntest;
    logic [5:0] edge_x, edge_n;
    logic       closed_n;

    function automatic logic [5:0] own(input logic m, input logic [5:0] c);
        own = m ? 6'd63 - c : c;
    endfunction

    logic [5:0] g_x, kp_x, pr_x;
    assign g_x  = own(mirror, g);
    assign kp_x = own(mirror, kp);
    assign pr_x = own(mirror, pr);

    // the state after one test result
    always_comb begin
        logic [6:0] nx;
        logic [6:0] far;
        logic [5:0] step2;
        far = 7'd0;
        st_n = st; t_n = t; a_n = a; b_n = b; step_n = step; edge_n = edge_x; closed_n = 1'b0;
        step2 = (step >= 6'd32) ? step : 6'(step << 1);
        nx = 7'd0;
        case (st)
            S_FIRST: begin
                if (pass) begin
                    b_n = t;
                    if (t == 6'd0) begin
                        edge_n = 6'd0; st_n = S_DONE;
                    end else begin
                        t_n = t - 6'd1; step_n = 6'd1; st_n = S_DOWN;
                    end
                end else begin
                    a_n = t;
                    if (t == 6'd63 || (!kv && ub <= t)) begin
                        closed_n = 1'b1; st_n = S_DONE;
                    end else if (kv && t + 6'd1 == ub) begin
                        edge_n = ub; st_n = S_DONE;
                    end else begin
                        t_n = t + 6'd1; step_n = 6'd1; st_n = S_UP;
                    end
                end
            end
            S_DOWN: begin
                if (pass) begin
                    // gallop down: g0 - 1, g0 - 2, g0 - 4, ... (twice the distance each time)
                    b_n = t;
                    if (t == 6'd0) begin
                        edge_n = 6'd0; st_n = S_DONE;
                    end else begin
                        far = 7'(g0) - 7'(t);          // distance so far
                        t_n = (7'(t) > far) ? 6'(7'(t) - far) : 6'd0;
                    end
                end else begin
                    a_n = t;
                    if (b == t + 6'd1) begin
                        edge_n = b; st_n = S_DONE;
                    end else begin
                        t_n = 6'((7'(t) + 7'(b)) >> 1); st_n = S_BIN;
                    end
                end
            end
            S_UP: begin
                if (pass) begin
                    b_n = t;
                    if (t == a + 6'd1) begin
                        edge_n = t; st_n = S_DONE;
                    end else begin
                        t_n = 6'((7'(a) + 7'(t)) >> 1); st_n = S_BIN;
                    end
                end else begin
                    a_n = t;
                    nx = 7'(t) + 7'(step2);
                    step_n = step2;
                    if (t == 6'd63 || (!kv && ub <= t)) begin
                        closed_n = 1'b1; st_n = S_DONE;
                    end else if (kv && nx >= 7'(ub)) begin
                        // the known pass bounds the interval
                        b_n = ub;
                        if (ub == t + 6'd1) begin
                            edge_n = ub; st_n = S_DONE;
                        end else begin
                            t_n = 6'((7'(t) + 7'(ub)) >> 1); st_n = S_BIN;
                        end
                    end else if (nx >= 7'(ub) || nx > 7'd63) begin
                        t_n = kv ? 6'd63 : ub;   // the probe is the last test upward
                    end else begin
                        t_n = 6'(nx);
                    end
                end
            end
            S_BIN: begin
                a_n = pass ? a : t;
                b_n = pass ? t : b;
                if (b_n == a_n + 6'd1) begin
                    edge_n = b_n; st_n = S_DONE;
                end else begin
                    t_n = 6'((7'(a_n) + 7'(b_n)) >> 1);
                end
            end
            default: st_n = st;
        endcase
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            st <= S_IDLE; mir <= 1'b0; kv <= 1'b0; ub <= 6'd0; t <= 6'd0; a <= 6'd0; b <= 6'd0;
            step <= 6'd1; ntest <= 4'd0; edge_x <= 6'd0; closed <= 1'b0; g0 <= 6'd0;
        end else if (start) begin
            mir <= mirror; kv <= kp_v; ub <= kp_v ? kp_x : pr_x; ntest <= 4'd0; closed <= 1'b0;
            step <= 6'd1; a <= 6'd0;
            if (kp_v && kp_x <= g_x) begin
                // the guess is at or beyond a known pass: gallop down from the known pass
                b <= kp_x; g0 <= kp_x;
                if (kp_x == 6'd0) begin
                    edge_x <= 6'd0; st <= S_DONE;
                end else begin
                    t <= kp_x - 6'd1; st <= S_DOWN;
                end
            end else begin
                t <= g_x; b <= 6'd0; g0 <= g_x; st <= S_FIRST;
            end
        end else if (result && busy) begin
            ntest <= ntest + 4'd1;
            t <= t_n; a <= a_n; b <= b_n; step <= step_n; edge_x <= edge_n;
            if (st_n != S_DONE && ntest + 4'd1 >= 4'(NMAX)) begin
                closed <= 1'b1; st <= S_DONE;      // out of tests: a time-out, ends closed
            end else begin
                closed <= closed_n; st <= st_n;
            end
        end
    end

    assign busy      = (st == S_FIRST) || (st == S_DOWN) || (st == S_UP) || (st == S_BIN);
    assign code      = mir ? 6'd63 - t : t;
    assign edge_code = mir ? 6'd63 - edge_x : edge_x;
endmodule

`default_nettype wire
