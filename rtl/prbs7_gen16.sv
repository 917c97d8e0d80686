// prbs7_gen16: PRBS7 (x^7 + x^6 + 1) generator, 16 bits a clock (one data bit's word).
//
// Function: a Fibonacci LFSR advanced 16 steps a clock. Each step takes new = s[6] ^ s[5], puts it out
//   and shifts it in at s[0] (s[0] the most recent bit, s[6] the oldest), the convention of the
//   project's Python PRBS reference (celsi/prbs.py). word_next is the word of the 16 steps from the
//   present state, combinational (the transmit path registers it in its 16:8 stage): word_next[0] is
//   the first bit of the word to be sent, word_next[15] the last; each clock edge moves the state on by
//   those 16 steps, so the words that word_next shows clock after clock, from reset on, are the stream
//   from SEED. It repeats every 127 bits.
// Ports:  clk (clk125), rst (active high, asynchronous: loads SEED at once), word_next[15:0] (the word
//   of the next 16 steps, from the state register).
// Parameters: SEED, the 7-bit state before the first bit (1..127; 0 is the lock-up state).
// Clocks: clk only.
`timescale 1ns / 1ps
`default_nettype none

module prbs7_gen16 #(
    parameter logic [6:0] SEED = 7'h7F   // state before the first bit, 1..127
) (
    input  wire logic        clk,
    input  wire logic        rst,
    output logic      [15:0] word_next   // the word of the next 16 steps from the state
);
    logic [6:0]  state;
    logic [22:0] ext;      // state (oldest first from bit 22) followed by the 16 new bits

    // b[n] = b[n-7] ^ b[n-6]: ext[22:16] is the state (ext[22] = s[6], the oldest), and new bit k
    // is ext[15 - k] = ext[22 - k] ^ ext[21 - k]
    assign ext[22:16] = state;
    genvar k;
    generate
        for (k = 0; k < 16; k++) begin : g_step
            assign ext[15 - k]  = ext[22 - k] ^ ext[21 - k];
            assign word_next[k] = ext[15 - k];
        end
    endgenerate

    always_ff @(posedge clk or posedge rst) begin
        if (rst) state <= SEED;
        else     state <= ext[6:0];
    end
endmodule

`default_nettype wire
