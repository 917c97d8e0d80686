// celsi_regs: the register block and its bus (clk125).
//
// Bus: bus_addr[5:0], bus_wdata[15:0], bus_wr and bus_rd (one-clock strobes), bus_rdata[15:0]
//   (registered: valid on the clock after bus_rd, held until the next read).
// Map (RW: read/write; RO: read only; P: write 1 for a one-clock pulse, reads 0):
//   0x00 CTRL     RW [1:0] mode: 0 mission (tx_data/rx_data), 1 PRBS, 2 train
//                 P  [2] start training (in any mode)   P [3] clear the error counts
//                 P  [4] restart the receiver (des_div rst and the crossing, 16 word clocks)
//   0x01 STATUS   RO [0] training busy  [1] training done  [2] delay loop time-out
//                    [3] Vref loop time-out  [4] alignment time-out  [5] a bit's time-out
//                    [6] receive crossing running  [7] eye cut: the trained delay window touches
//                    delay code 0 or 31 at the trained setting  [8] no common eye: no delay code at which every
//                    bit with a window at the start delay passed (the delay falls back to the start delay)
//   0x02 DELAY    RW [4:0] strobe delay code  [6:5] the strobe trim's setting (s1 s0)
//   0x03 BIT_TO   RO [7:0] per-bit time-out flags of the last training
//   0x04 TRAIN_WC RO [15:0] word clocks of the last training, start to done
//   0x05 RUN      RO [4:0] first code and [10:5] length of the trained delay window (confirmed)
//   0x06 RUN_M    RO [6:0] the smallest confirmed Vref window of the trained bits at the trained delay
//   0x07 LOCK     RO [7:0] each bit's PRBS7 checker locked on its free-running reference (the checkers
//                    run in PRBS mode and while training is busy; otherwise their state when they stopped)
//   0x08+i VREF_i RW [5:0] Vref code of data bit i (i = 0..7)
//   0x10+i SLIP_i RW [3:0] word alignment of data bit i
//   0x18+i ERR_i  RO [15:0] errors of data bit i since the last clear, in PRBS mode: every word checked
//                    counts its checker's errors, locked or not: against the locked checker's
//                    free-running reference one a wrong bit; by the self-synchronising check while
//                    unlocked (up to three a wrong bit, 16 a word for a stuck-at-0, stuck-at-1 or inverted
//                    input, about 8 for noise), so that a bit that never locks never reads 0; saturating.
//                    A switch into PRBS mode can count the words before the checker locks: software
//                    clears (CTRL [3]) after switching to PRBS mode, once the stream has settled
//   0x20+i LOL_i  RO [15:0] losses of lock of data bit i's checker since the last clear, in PRBS mode
//                    (a locked word with 4 or more errors against the reference; saturating)
//   0x28 DEAD     RO [7:0] each data bit that passed no point of the last training (at any setting that
//                    it tried): the bit for a repair to map out
//   While training is busy, writes to DELAY (code and setting), VREF and SLIP are ignored and the codes come from the
//   sequencer; at its end the registers take the trained codes.
// Power: the error counts (ERR_i, LOL_i) are registers on a gated copy of clk (clk_gate, the kit's
//   clock gate) that runs only in PRBS mode and on the clock that a clear takes effect; they hold still
//   in the other modes, training included.
// Ports: as above, plus the sequencer's side (tr_*), the checkers' side (err_num[39:0]: errors of each
//   bit's last word, 5 bits a bit; chk_locked, chk_lol: each bit's lock and loss of lock) and the codes
//   out (vref, delay, setting, slip, mode).
// Clocks: clk (clk125), and its gated copy for the error counts.
`timescale 1ns / 1ps
`default_nettype none

module celsi_regs (
    input  wire logic        clk,
    input  wire logic        rst,
    input  wire logic [5:0]  bus_addr,
    input  wire logic [15:0] bus_wdata,
    input  wire logic        bus_wr,
    input  wire logic        bus_rd,
    output logic      [15:0] bus_rdata,
    // sequencer
    input  wire logic        tr_busy,
    input  wire logic        tr_done,
    input  wire logic        tr_load,
    input  wire logic [47:0] tr_vref,
    input  wire logic [4:0]  tr_delay,
    input  wire logic [1:0]  tr_setting,
    input  wire logic [31:0] tr_slip,
    input  wire logic        tr_to_delay,
    input  wire logic        tr_to_vref,
    input  wire logic        tr_to_align,
    input  wire logic [7:0]  tr_bit_to,
    input  wire logic [7:0]  tr_dead,
    input  wire logic [15:0] tr_wc,
    input  wire logic [4:0]  tr_best_start,
    input  wire logic [5:0]  tr_best_len,
    input  wire logic [6:0]  tr_best_m,
    input  wire logic        tr_eye_cut,
    input  wire logic        tr_no_common,
    // checker
    input  wire logic [39:0] err_num,
    input  wire logic [7:0]  chk_locked,
    input  wire logic [7:0]  chk_lol,
    input  wire logic        rx_running,
    // controls and codes
    output logic      [1:0]  mode,
    output logic             start,
    output logic             rx_restart,
    output logic      [47:0] vref,
    output logic      [4:0]  delay,
    output logic      [1:0]  setting,
    output logic      [31:0] slip
);
    logic [47:0]  vref_r;
    logic [4:0]   delay_r;
    logic [1:0]   setting_r;
    logic [31:0]  slip_r;
    logic [127:0] errcnt, lolcnt;
    logic         clear;
    logic         clk_cnt;    // clk, gated: PRBS mode, or a clear

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            mode <= 2'd0; start <= 1'b0; clear <= 1'b0; rx_restart <= 1'b0;
            vref_r <= {8{6'd32}}; delay_r <= 5'd16; setting_r <= 2'd0; slip_r <= 32'd0;
            bus_rdata <= 16'd0;
        end else begin
            start <= 1'b0; clear <= 1'b0; rx_restart <= 1'b0;
            if (tr_load) begin
                vref_r <= tr_vref; delay_r <= tr_delay; setting_r <= tr_setting; slip_r <= tr_slip;
            end
            if (bus_wr) begin
                if (bus_addr == 6'h00) begin
                    mode <= bus_wdata[1:0]; start <= bus_wdata[2]; clear <= bus_wdata[3];
                    rx_restart <= bus_wdata[4];
                end else if (!tr_busy) begin
                    if (bus_addr == 6'h02) begin
                        delay_r <= bus_wdata[4:0]; setting_r <= bus_wdata[6:5];
                    end
                    for (int i = 0; i < 8; i++) begin
                        if (bus_addr == 6'h08 + 6'(i)) vref_r[6*i +: 6] <= bus_wdata[5:0];
                        if (bus_addr == 6'h10 + 6'(i)) slip_r[4*i +: 4] <= bus_wdata[3:0];
                    end
                end
            end
            if (bus_rd) begin
                bus_rdata <= 16'd0;
                case (bus_addr)
                    6'h00: bus_rdata <= {14'd0, mode};
                    6'h01: bus_rdata <= {7'd0, tr_no_common, tr_eye_cut, rx_running, |tr_bit_to,
                                         tr_to_align, tr_to_vref, tr_to_delay, tr_done, tr_busy};
                    6'h02: bus_rdata <= {9'd0, setting, delay};
                    6'h03: bus_rdata <= {8'd0, tr_bit_to};
                    6'h04: bus_rdata <= tr_wc;
                    6'h05: bus_rdata <= {5'd0, tr_best_len, tr_best_start};
                    6'h06: bus_rdata <= {9'd0, tr_best_m};
                    6'h07: bus_rdata <= {8'd0, chk_locked};
                    6'h28: bus_rdata <= {8'd0, tr_dead};
                    default: begin
                        for (int i = 0; i < 8; i++) begin
                            if (bus_addr == 6'h08 + 6'(i)) bus_rdata <= {10'd0, vref[6*i +: 6]};
                            if (bus_addr == 6'h10 + 6'(i)) bus_rdata <= {12'd0, slip[4*i +: 4]};
                            if (bus_addr == 6'h18 + 6'(i)) bus_rdata <= errcnt[16*i +: 16];
                            if (bus_addr == 6'h20 + 6'(i)) bus_rdata <= lolcnt[16*i +: 16];
                        end
                    end
                endcase
            end
        end
    end

    // PRBS errors of every word checked (locked or not) and losses of lock (mode 1), saturating, on
    // clk gated to PRBS mode and to the clock of a clear
    function automatic logic [15:0] sat_add16(input logic [15:0] c, input logic [4:0] n);
        logic [16:0] s;
        s = {1'b0, c} + {12'd0, n};
        sat_add16 = s[16] ? 16'hFFFF : s[15:0];
    endfunction
    clk_gate u_cg_cnt (.clk(clk), .en(mode == 2'd1 || clear), .gclk(clk_cnt));
    always_ff @(posedge clk_cnt or posedge rst) begin
        if (rst) begin
            errcnt <= 128'd0; lolcnt <= 128'd0;
        end else if (clear) begin
            errcnt <= 128'd0; lolcnt <= 128'd0;
        end else if (mode == 2'd1) begin
            for (int i = 0; i < 8; i++) begin
                errcnt[16*i +: 16] <= sat_add16(errcnt[16*i +: 16], err_num[5*i +: 5]);
                if (chk_lol[i])
                    lolcnt[16*i +: 16] <= sat_add16(lolcnt[16*i +: 16], 5'd1);
            end
        end
    end

    // the analog codes leave from flip-flops (one clock after the source); the slips stay inside, from
    // the sequencer while slip_tr is set. slip_tr is busy a clock late, a flip-flop of its own: busy
    // reaches the whole block and its status port, and the slips go on into the 8:16 stage's shifter
    // and word register, a clk125 path. Late by a clock, it still passes every slip that the sequencer sets (the
    // sequencer changes none in its first word clock) and the trained slips up to the clock at which
    // the registers take them (tr_load, the clock after busy falls), so the slips run on unbroken.
    logic slip_tr;
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            vref    <= {8{6'd32}};
            delay   <= 5'd16;
            setting <= 2'd0;
            slip_tr <= 1'b0;
        end else begin
            vref    <= tr_busy ? tr_vref  : vref_r;
            delay   <= tr_busy ? tr_delay : delay_r;
            setting <= tr_busy ? tr_setting : setting_r;
            slip_tr <= tr_busy;
        end
    end
    assign slip = slip_tr ? tr_slip : slip_r;
endmodule

`default_nettype wire
