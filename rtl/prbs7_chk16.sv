// prbs7_chk16: self-synchronising PRBS7 (x^7 + x^6 + 1) checker, 16 bits a clock.
//
// Function: each received bit r[n] is compared with r[n-6] ^ r[n-7] of the received stream itself, so
//   the checker locks by itself seven bits after any disturbance and needs no seed or alignment. A
//   run of seven zeros (the LFSR's lock-up state, which PRBS7 never holds) also counts as an error at
//   every bit where it is seen, so a stuck-at-0 input fails as a stuck-at-1 input does. word[0] is the
//   oldest bit of the word. One wrong bit in the line gives up to three checker errors (at itself and
//   where it is a tap six and seven bits later).
// Ports:  clk (clk125), rst (active high), word[15:0] (received, word[0] oldest), err_num[4:0]
//   (checker errors in the word of the previous clock, 0..16, registered), err_any (err_num != 0).
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module prbs7_chk16 (
    input  wire logic        clk,
    input  wire logic        rst,
    input  wire logic [15:0] word,
    output logic      [4:0]  err_num,
    output logic             err_any
);
    logic [6:0]  hist;       // last seven received bits, hist[0] the most recent
    logic [22:0] ext;        // ext[22:16] = hist (ext[22] the oldest), ext[15 - k] = word[k]
    logic [6:0]  h;
    logic [15:0] err;
    logic [4:0]  num;

    assign ext[22:16] = hist;
    genvar k;
    generate
        for (k = 0; k < 16; k++) begin : g_bit
            assign ext[15 - k] = word[k];
            // r[n] against r[n-6] ^ r[n-7]; the seven bits before r[n] all zero is an error too
            assign err[k] = (ext[15 - k] ^ ext[21 - k] ^ ext[22 - k]) | (ext[22 - k -: 7] == 7'd0);
        end
    endgenerate
    assign h = ext[6:0];

    function automatic logic [4:0] popcount16(input logic [15:0] v);
        popcount16 = 5'd0;
        for (int j = 0; j < 16; j++) popcount16 = popcount16 + {4'd0, v[j]};
    endfunction
    assign num = popcount16(err);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            hist    <= 7'd0;
            err_num <= 5'd0;
            err_any <= 1'b0;
        end else begin
            hist    <= h;
            err_num <= num;
            err_any <= (num != 5'd0);
        end
    end
endmodule

`default_nettype wire
