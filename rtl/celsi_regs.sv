// celsi_regs: the register block and its bus (clk125).
//
// Bus: bus_addr[5:0], bus_wdata[15:0], bus_wr and bus_rd (one-clock strobes), bus_rdata[15:0]
//   (registered: valid on the clock after bus_rd, held until the next read).
// Map (RW: read/write; RO: read only; P: write 1 for a one-clock pulse, reads 0):
//   0x00 CTRL     RW [1:0] mode: 0 mission (tx_data/rx_data), 1 PRBS, 2 train
//                 P  [2] start training (in any mode)   P [3] clear the error counts
//                 P  [4] restart the receiver (des_div rst and the crossing, 16 word clocks)
//   0x01 STATUS   RO [0] training busy  [1] training done  [2] delay loop time-out
//                    [3] Vref loop time-out  [4] alignment time-out  [5] a bit's time-out (BIT_TO)
//                    [6] receive crossing running (rx_run_q, a clock late)  [7] eye cut: the trained delay
//                    window touches delay code 0 or 31 at the trained setting  [8] no common eye: no delay
//                    code at which every bit with a window at the start delay passed (the delay falls
//                    back to the start delay)
//   0x02 DELAY    RW [4:0] strobe delay code  [6:5] the strobe trim's setting (s1 s0)
//   0x03 BIT_TO   RO [7:0] per-bit time-out flags of the last training: each bit that ended without a
//                    trained code (it passed no point; a DAC-end test took it out, an offset beyond the
//                    DAC's range: its confirmed window at the start delay touches Vref code 0 or 63 and
//                    holds at most half the byte's widest, or, beside windows of the whole range, its
//                    eye at the DAC's middle code is narrower in delay than theirs on average at the
//                    DAC's end; it failed the check twice; it found no alignment), left at Vref code 32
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
//   0x29..0x2C    read 0, writes ignored; 0x2D REPAIR reads 16'h0800 (MAP [11:8] = 8, none), writes ignored
//                 (BITS = 8: the byte has no spare)
// With BITS = 9 (the byte with its spare, lane 8, and the repair: docs/logic.md, "Lane repair") the map
//   is as above but per lane where it names a lane, and per data bit (steered) where it names a data bit:
//   0x01 STATUS   also [9] repaired (the last training mapped a data lane out onto the spare), [10] repair
//                    error (two or more dead lanes, or the retest failed; map none), [11] spare dead (the
//                    spare had no trained code; map none)
//   0x03 BIT_TO   RO [8:0] per lane       0x07 LOCK RO [8:0] per data bit, [8] the unused lane's checker
//   0x08+i VREF_i, 0x10+i SLIP_i: lanes 0..7;  0x18+i ERR_i, 0x20+i LOL_i: data bits 0..7 (steered)
//   0x28 DEAD     RO [8:0] per lane
//   0x29 VREF_S   RW [5:0] lane 8's Vref code       0x2A SLIP_S RW [3:0] lane 8's slip
//   0x2B ERR_S    RO the unused lane's errors (as ERR_i)   0x2C LOL_S RO its losses of lock (as LOL_i)
//   0x2D REPAIR   RW [3:0] MAP_SET (0..7: the data lane to map out; 8..15: none), RW [4] FORCE (the next
//                    trainings end with MAP_SET as the map, the retest still made where it maps a lane
//                    out); RO [11:8] MAP (the map in use, 0..8; 8 none), RO [12] repaired, [13] repair
//                    error, [14] spare dead (as STATUS [11:9]). Reset: MAP_SET 8, FORCE 0, MAP 8.
//   The map in use changes only with a training: to the sequencer's map (tr_map: none from the start)
//   while it is busy, and at its end (tr_load) to the map that it ended with; a write to REPAIR (ignored
//   while training is busy, as VREF and SLIP) never changes it by itself.
//   While training is busy, writes to DELAY (code and setting), VREF, SLIP and REPAIR are ignored and the codes come
//   from the sequencer; at its end the registers take the trained codes (and the map).
// Power: the error counts (ERR_i, LOL_i) are registers on a gated copy of clk (clk_gate, the kit's
//   clock gate) that runs only in PRBS mode and on the clock that a clear takes effect; they hold still
//   in the other modes, training included.
// Ports: as above, plus the sequencer's side (tr_*; tr_map[3:0], tr_repaired, tr_repair_err and
//   tr_spare_dead its map and flags, read with BITS = 9 only), the checkers' side (err_num[5*BITS-1:0]:
//   errors of each checker's last word, 5 bits a checker; chk_locked, chk_lol: each checker's lock and
//   loss of lock) and the codes out (vref, delay, setting, slip, mode), the repair's settings to the
//   sequencer (rep_force, rep_map_set[3:0]) and the steering's selects (st_un[BITS-1:0] one-hot,
//   st_un[j] = (j == m), and st_dn[BITS-1:0], st_dn[j] = (j > m), of the map in use m; registers, so
//   that the steering's selects come from flip-flops; with BITS = 8 st_un = st_dn = 0 and the repair's
//   ports are constant or unread).
// Parameters: BITS, the lanes (8, or 9 with the spare).
// Clocks: clk (clk125), and its gated copy for the error counts.
`timescale 1ns / 1ps
`default_nettype none

module celsi_regs #(
    parameter int BITS = 8
) (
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
    input  wire logic [6*BITS-1:0] tr_vref,
    input  wire logic [4:0]  tr_delay,
    input  wire logic [1:0]  tr_setting,
    input  wire logic [4*BITS-1:0] tr_slip,
    input  wire logic        tr_to_delay,
    input  wire logic        tr_to_vref,
    input  wire logic        tr_to_align,
    input  wire logic [BITS-1:0] tr_bit_to,
    input  wire logic [BITS-1:0] tr_dead,
    input  wire logic [15:0] tr_wc,
    input  wire logic [4:0]  tr_best_start,
    input  wire logic [5:0]  tr_best_len,
    input  wire logic [6:0]  tr_best_m,
    input  wire logic        tr_eye_cut,
    input  wire logic        tr_no_common,
    input  wire logic [3:0]  tr_map,
    input  wire logic        tr_repaired,
    input  wire logic        tr_repair_err,
    input  wire logic        tr_spare_dead,
    // checker
    input  wire logic [5*BITS-1:0] err_num,
    input  wire logic [BITS-1:0] chk_locked,
    input  wire logic [BITS-1:0] chk_lol,
    input  wire logic        rx_running,
    // controls and codes
    output logic      [1:0]  mode,
    output logic             start,
    output logic             rx_restart,
    output logic      [6*BITS-1:0] vref,
    output logic      [4:0]  delay,
    output logic      [1:0]  setting,
    output logic      [4*BITS-1:0] slip,
    output logic             rep_force,
    output logic      [3:0]  rep_map_set,
    output logic      [BITS-1:0] st_un,
    output logic      [BITS-1:0] st_dn
);
    logic [6*BITS-1:0]  vref_r;
    logic [4:0]         delay_r;
    logic [1:0]         setting_r;
    logic [4*BITS-1:0]  slip_r;
    logic [16*BITS-1:0] errcnt, lolcnt;
    logic [3:0]         map_r;        // the map that the last training ended with (BITS = 9)
    logic [3:0]         map_use;      // the map in use (the steering's), a register
    logic [15:0]        rd_rep;       // REPAIR as read
    logic [2:0]         st_rep;       // STATUS [11:9]
    logic               rx_run_q;     // STATUS [6]: the crossing's running flag in a clk125 register
    logic         clear;
    logic         clk_cnt;    // clk, gated: PRBS mode, or a clear

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            mode <= 2'd0; start <= 1'b0; clear <= 1'b0; rx_restart <= 1'b0;
            vref_r <= {BITS{6'd32}}; delay_r <= 5'd16; setting_r <= 2'd0; slip_r <= '0;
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
                    for (int i = 8; i < BITS; i++) begin     // the spare's (BITS = 9)
                        if (bus_addr == 6'h29) vref_r[6*i +: 6] <= bus_wdata[5:0];
                        if (bus_addr == 6'h2A) slip_r[4*i +: 4] <= bus_wdata[3:0];
                    end
                end
            end
            if (bus_rd) begin
                bus_rdata <= 16'd0;
                case (bus_addr)
                    6'h00: bus_rdata <= {14'd0, mode};
                    6'h01: bus_rdata <= {4'd0, st_rep, tr_no_common, tr_eye_cut, rx_run_q, |tr_bit_to,
                                         tr_to_align, tr_to_vref, tr_to_delay, tr_done, tr_busy};
                    6'h02: bus_rdata <= {9'd0, setting, delay};
                    6'h03: bus_rdata <= 16'(tr_bit_to);
                    6'h04: bus_rdata <= tr_wc;
                    6'h05: bus_rdata <= {5'd0, tr_best_len, tr_best_start};
                    6'h06: bus_rdata <= {9'd0, tr_best_m};
                    6'h07: bus_rdata <= 16'(chk_locked);
                    6'h28: bus_rdata <= 16'(tr_dead);
                    6'h2D: bus_rdata <= rd_rep;
                    default: begin
                        for (int i = 0; i < 8; i++) begin
                            if (bus_addr == 6'h08 + 6'(i)) bus_rdata <= {10'd0, vref[6*i +: 6]};
                            if (bus_addr == 6'h10 + 6'(i)) bus_rdata <= {12'd0, slip[4*i +: 4]};
                            if (bus_addr == 6'h18 + 6'(i)) bus_rdata <= errcnt[16*i +: 16];
                            if (bus_addr == 6'h20 + 6'(i)) bus_rdata <= lolcnt[16*i +: 16];
                        end
                        for (int i = 8; i < BITS; i++) begin     // the spare's and the unused lane's
                            if (bus_addr == 6'h29) bus_rdata <= {10'd0, vref[6*i +: 6]};
                            if (bus_addr == 6'h2A) bus_rdata <= {12'd0, slip[4*i +: 4]};
                            if (bus_addr == 6'h2B) bus_rdata <= errcnt[16*i +: 16];
                            if (bus_addr == 6'h2C) bus_rdata <= lolcnt[16*i +: 16];
                        end
                    end
                endcase
            end
        end
    end

    // the crossing's running flag (rx_cdc_fifo's started, a clk250 register) taken into a clk125 register
    // before STATUS's read select, so that the read's path from the clk250 domain, on clk250's edge half a
    // clk125 period before, is that register's input alone and does not depend on how far the clock tree
    // balances clk250 against this block's branch of clk125 (docs/failures/flow-status-read-from-clk250.md);
    // a status bit, so a clock of latency is of no account
    always_ff @(posedge clk or posedge rst) begin
        if (rst) rx_run_q <= 1'b0;
        else     rx_run_q <= rx_running;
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
            errcnt <= '0; lolcnt <= '0;
        end else if (clear) begin
            errcnt <= '0; lolcnt <= '0;
        end else if (mode == 2'd1) begin
            for (int i = 0; i < BITS; i++) begin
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
            vref    <= {BITS{6'd32}};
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

    // ---- the repair (BITS = 9): REPAIR's settings, the map and the steering's selects ------------------
    // The map in use follows the sequencer's map while slip_tr stands (from the clock after busy rises to
    // the load, as the slips), else the map of the last training's end (map_r, taken at tr_load); its
    // decoded selects are registers (st_un, st_dn), so that the steering selects from flip-flops.
    generate
        if (BITS == 9) begin : g_rep
            logic [3:0] map_src;
            assign map_src = slip_tr ? tr_map : map_r;
            always_ff @(posedge clk or posedge rst) begin
                if (rst) begin
                    rep_force <= 1'b0; rep_map_set <= 4'd8;
                end else if (bus_wr && !tr_busy && bus_addr == 6'h2D) begin
                    rep_force <= bus_wdata[4]; rep_map_set <= bus_wdata[3:0];
                end else begin
                    rep_force <= rep_force; rep_map_set <= rep_map_set;
                end
            end
            always_ff @(posedge clk or posedge rst) begin
                if (rst)          map_r <= 4'd8;
                else if (tr_load) map_r <= tr_map;
                else              map_r <= map_r;
            end
            always_ff @(posedge clk or posedge rst) begin
                if (rst) begin
                    map_use <= 4'd8; st_un <= 9'h100; st_dn <= '0;
                end else begin
                    map_use <= map_src;
                    for (int j = 0; j < BITS; j++) begin
                        st_un[j] <= (4'(j) == map_src);
                        st_dn[j] <= (4'(j) > map_src);
                    end
                end
            end
            assign rd_rep = {1'b0, tr_spare_dead, tr_repair_err, tr_repaired, map_use, 3'd0, rep_force, rep_map_set};
            assign st_rep = {tr_spare_dead, tr_repair_err, tr_repaired};
        end else begin : g_norep
            // no spare: MAP reads none, the flags 0, nothing is steered
            assign rep_force = 1'b0;
            assign rep_map_set = 4'd8;
            assign map_r = 4'd8;
            assign map_use = 4'd8;
            assign st_un = '0;
            assign st_dn = '0;
            assign rd_rep = {4'd0, map_use, 8'd0};
            assign st_rep = 3'd0;
            logic unused_rep;
            assign unused_rep = ^{tr_map, tr_repaired, tr_repair_err, tr_spare_dead, map_r};
        end
    endgenerate
endmodule

`default_nettype wire
