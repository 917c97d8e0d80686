// prbs_count_tb: unit-test harness (benches/cocotb/test_units.py, test prbs_count) of the PRBS error
//   counting: the eight prbs7_chk16 checkers on clk gated to training busy or PRBS mode, as celsi_logic
//   instantiates them, into celsi_regs, whose bus reads ERR_i, LOL_i and LOCK. Not part of the logic:
//   only the cocotb build of this test reads it.
// Ports:  clk (clk125), rst (active high), words[127:0] (the received words, words[16i +: 16] of bit i),
//   resync, tr_busy (training busy, as the sequencer would give it), bus_* (celsi_regs's bus), mode
//   (celsi_regs's mode), clk_chk (the checkers' gated clock, for the test to count its edges).
// Parameters: none.
// Clocks: clk, and its gated copies.
`timescale 1ns / 1ps
`default_nettype none

module prbs_count_tb (
    input  wire logic         clk,
    input  wire logic         rst,
    input  wire logic [127:0] words,
    input  wire logic         resync_next,
    input  wire logic         tr_busy,
    input  wire logic [5:0]   bus_addr,
    input  wire logic [15:0]  bus_wdata,
    input  wire logic         bus_wr,
    input  wire logic         bus_rd,
    output logic      [15:0]  bus_rdata,
    output logic      [1:0]   mode,
    output logic              clk_chk
);
    logic [39:0] err_num;
    logic [7:0]  chk_locked, chk_lol;

    clk_gate u_cg_chk (.clk(clk), .en(tr_busy || mode == 2'd1), .gclk(clk_chk));
    genvar gi;
    generate
        for (gi = 0; gi < 8; gi++) begin : g_bit
            prbs7_chk16 u_chk (
                .clk(clk_chk), .rst(rst), .word(words[16*gi +: 16]), .resync_next(resync_next),
                .err_num(err_num[5*gi +: 5]), .lol(chk_lol[gi]), .locked(chk_locked[gi]));
        end
    endgenerate

    celsi_regs u_regs (
        .clk(clk), .rst(rst), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_wr(bus_wr),
        .bus_rd(bus_rd), .bus_rdata(bus_rdata), .tr_busy(tr_busy), .tr_done(1'b0), .tr_load(1'b0),
        .tr_vref(48'd0), .tr_delay(5'd0), .tr_slip(32'd0), .tr_to_delay(1'b0), .tr_to_vref(1'b0),
        .tr_to_align(1'b0), .tr_bit_to(8'd0), .tr_wc(16'd0), .tr_best_start(5'd0), .tr_best_len(6'd0),
        .tr_best_m(7'd0), .tr_eye_cut(1'b0), .tr_no_common(1'b0), .err_num(err_num),
        .chk_locked(chk_locked), .chk_lol(chk_lol), .rx_running(1'b1), .mode(mode), .start(),
        .rx_restart(), .vref(), .delay(), .slip());
endmodule

`default_nettype wire
