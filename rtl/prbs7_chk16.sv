// prbs7_chk16: PRBS7 (x^7 + x^6 + 1) checker with a free-running reference after lock, 16 bits a clock.
//
// Function: two ways of checking a received word, word[0] its oldest bit; every word is checked one way
//   or the other, and err_num gives its errors either way.
//   Unlocked (after reset, after a loss of lock, and on the word that resync marks): the
//     self-synchronising check. Each received bit r[n] is compared with r[n-6] ^ r[n-7] of the received
//     stream itself (23 received bits: the word and the last seven before it). Only a PRBS7 segment
//     and an all-zero window follow that recurrence at every bit (its solutions are the LFSR's
//     sequences), and PRBS7 never holds more than six zeros in a row, so an all-zero word counts as 16
//     errors whatever the recurrence says: a stuck-at-0 input fails as a stuck-at-1 input does (16
//     errors a word each), and so does an inverted PRBS7 (the recurrence has three terms, so an
//     inverted stream breaks it at every bit). One wrong bit in a clean stream gives up to three errors
//     (at itself and where it is a tap six and seven bits later). A word with no error of this check (a
//     PRBS7 segment) locks the checker: the reference register takes the word's last seven received
//     bits.
//   Locked: the reference runs free (its own next 16 bits a clock, never the received ones) and each
//     received bit is compared with it, so that an isolated bit error counts once and the errors of a
//     burst count one a wrong bit. A word with four or more errors against the reference (a slip of
//     the stream, a stream of noise, a stuck input) is a loss of lock: the checker unlocks and checks the
//     next word by the self-synchronising check until a clean word locks it again.
//   resync_next (one clock, a clock before a word) checks that word by the self-synchronising check
//   whatever the lock state, and so relocks on a clean word (the checker registers it beside its own
//   state, so that its fan-out to the sixteen bits' selects is its own): the training marks the first word of each test point with
//   it, so that a slip of the stream before the point (a strobe delay change) costs no error.
//   One count of ones serves both checks: it counts the error vector of the check that the word takes,
//   and the all-zero word's 16 is chosen after it, so that the count starts from the recurrence's
//   two XORs (or the reference's one) and a select. The lock's decisions do not wait for the count's
//   last adder: no error is a NOR of the error vector, and four or more is read from the two halves'
//   counts (either at least four, or the carry out of their two low bits), a few gates after them.
// Ports:  clk (clk125, or the top's gated copy of it), rst (active high, asynchronous), word[15:0]
//   (received, word[0] oldest), resync_next; registered outputs about the word of the previous clock:
//   err_num[4:0] (its errors, 0..16, by the check it took), lol (that word lost the lock), locked (the
//   reference is locked after that word).
// The loss of lock's four errors are built into its decision (ge4), not a parameter.
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module prbs7_chk16 (
    input  wire logic        clk,
    input  wire logic        rst,
    input  wire logic [15:0] word,
    input  wire logic        resync_next,
    output logic      [4:0]  err_num,
    output logic             lol,
    output logic             locked
);
    logic [6:0]  hist;       // last seven received bits, hist[0] the most recent
    logic [22:0] ext;        // ext[22:16] = hist (ext[22] the oldest), ext[15 - k] = word[k]
    logic [6:0]  h;
    logic [15:0] err_s;      // self-synchronising check: the recurrence
    logic        zero_word;  // the word is all zeros
    logic [6:0]  refs;       // reference state: refs[0] the most recent reference bit
    logic [22:0] rext;       // the reference's 16 next bits: rext[15 - k] is bit k of the word
    logic [15:0] err_r;      // against the reference
    logic        use_ref;    // this word is checked against the reference
    logic        resync;     // this word opens a point (resync_next a clock ago)
    logic [4:0]  num;
    logic [15:0] err_v;      // the error vector of the check that the word takes
    logic [3:0]  half0, half1;   // its halves' counts of ones
    logic        none, ge4;  // no error; four or more

    assign ext[22:16]  = hist;
    assign rext[22:16] = refs;
    genvar k;
    generate
        for (k = 0; k < 16; k++) begin : g_bit
            assign ext[15 - k] = word[k];
            // r[n] against r[n-6] ^ r[n-7]
            assign err_s[k] = ext[15 - k] ^ ext[21 - k] ^ ext[22 - k];
            // the reference's own recurrence, and the received bit against it
            assign rext[15 - k] = rext[22 - k] ^ rext[21 - k];
            assign err_r[k] = word[k] ^ rext[15 - k];
        end
    endgenerate
    assign h = ext[6:0];
    assign use_ref   = locked && !resync;
    assign zero_word = (word == 16'd0);

    // the count of ones of 8 bits, as a tree of adders (pairs, then fours, eight)
    function automatic logic [3:0] popcount8(input logic [7:0] v);
        logic [1:0] c2 [4];
        logic [2:0] c4 [2];
        for (int j = 0; j < 4; j++) c2[j] = {1'b0, v[2*j]} + {1'b0, v[2*j + 1]};
        for (int j = 0; j < 2; j++) c4[j] = {1'b0, c2[2*j]} + {1'b0, c2[2*j + 1]};
        popcount8 = {1'b0, c4[0]} + {1'b0, c4[1]};
    endfunction
    assign err_v = use_ref ? err_r : err_s;
    assign half0 = popcount8(err_v[7:0]);
    assign half1 = popcount8(err_v[15:8]);
    assign num   = (!use_ref && zero_word) ? 5'd16 : {1'b0, half0} + {1'b0, half1};
    assign none  = (err_v == 16'd0);
    // half0 + half1 >= 4: a half of four or more, or both under four with their sum carried past 3
    assign ge4   = half0[3] | half0[2] | half1[3] | half1[2] |
                   (half0[1] & half1[1]) | ((half0[1] | half1[1]) & half0[0] & half1[0]);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            hist <= 7'd0; refs <= 7'd0; locked <= 1'b0; err_num <= 5'd0; lol <= 1'b0; resync <= 1'b0;
        end else begin
            resync  <= resync_next;
            hist    <= h;
            err_num <= num;
            if (use_ref) begin
                refs   <= rext[6:0];
                lol    <= ge4;
                locked <= !ge4;
            end else begin
                refs   <= h;
                lol    <= 1'b0;
                locked <= none && !zero_word;
            end
        end
    end
endmodule

`default_nettype wire
