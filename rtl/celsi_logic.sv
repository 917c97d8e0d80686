// celsi_logic: the CELSI byte lane's logic (top): transmit 16:8, receive crossing and 8:16 with bit
//   slip, PRBS7 generators and locking checkers, the register block and the training sequencer.
//
// Bit order: data bit i's 16-bit word is tx_data[16i +: 16] / rx_data[16i +: 16], bit 0 first sent
//   (oldest); its ser8 word is ser_d[8i +: 8] (ser_d[8i] = d0, sent first); its des8 word is
//   des_d[8i +: 8] (des_d[8i] = dout0, the oldest); its Vref code vref_code[6i +: 6].
// Transmit source of each bit (word clock): mode 0 mission: tx_data; mode 1 PRBS: the bit's PRBS7
//   generator (seed SEEDS[7i +: 7]); mode 2 train: the generator, or the alignment word while training
//   aligns; each word is chosen a word clock ahead (the 16:8 stage takes it on the edge that starts its
//   word clock), so a change of source takes effect one word clock after the change of mode, busy or
//   pat_align, and mission words go out one word clock after they are presented. Receive: rx_data is
//   the aligned word in every mode; the checkers watch it in PRBS mode and while training is busy.
// Power: the eight PRBS7 checkers run on clk125 gated (clk_gate, the kit's clock gate) to training busy
//   or PRBS mode, and hold still otherwise; the register block gates its error counts likewise
//   (celsi_regs); the training sequencer runs on clk125 gated to a start, busy and the clock of its load,
//   and sleeps between trainings.
// Ports:
//   clk125, clk250  word clock (125 MHz) and the 16:8 stage's clock (250 MHz), from one source:
//                   clk125 rises with every other clk250 rising edge
//   rst             active high, asynchronous; released inside on each clock's own edges
//   tx_data[127:0]  in  (clk125) mission words      rx_data[127:0] out (clk125) received words
//   ser_d[8*BITS-1:0] out (clk250) to the ser8s     stb_q[3:0] out the strobe's fixed 1010 (q0 first)
//   wclk            in  des_div's word clock (clk_e / 4, 250 MHz, unknown phase)
//   des_d[8*BITS-1:0] in (wclk) the des8 words       des_rst out des_div's reset (clk125 register)
//   vref_code[6*BITS-1:0] out per-lane Vref codes    delay_code[4:0] out the strobe delay code
//   trim_setting[1:0] out the strobe trim's setting (trim_setting[0] to s0, [1] to s1)
//   bus_*           the register bus (celsi_regs)    train_busy, train_done out status
// Lanes and repair (parameter BITS): BITS = 8, the default, is the byte without a spare, as above. BITS
//   = 9 is the byte with its spare (lane 8) and the lane repair of CELSI16 (docs/logic.md, "Lane
//   repair"): ser_d, des_d and vref_code carry nine lanes (lane j at [8j +: 8], [6j +: 6]); tx_data and
//   rx_data stay the eight data bits. A repair map m (0..8; 8 none) steers the words: transmit, in the
//   path of the word presented to the 16:8 stage (no register of its own), lane j carries data bit j for
//   j < m, the unused word (generator 8's PRBS7, in every mode; the alignment word while training aligns)
//   at j == m and data bit j - 1 for j > m; receive, between the 8:16 stage's slip shifter and its word
//   register (rx_8to16), data bit i is lane i for i < m and lane i + 1 for i >= m, and index 8, the
//   unused lane, is lane m. The nine generators and checkers belong to data bits 0..7 and the unused lane
//   (index 8, seed 7'h2B); with m = 8 index = lane. The selects are registers of celsi_regs, from the map
//   in use: the sequencer's while it trains (none from its start), then the map it ended with (the load).
//   Per-lane registers: Vref, slip, BIT_TO, DEAD; per data bit: ERR_i, LOL_i, LOCK (celsi_regs).
// Parameters: BITS (8 or 9, above).
// Clocks: clk125 (and its gated copy for the checkers), clk250, wclk (falling edge, the crossing's write
//   side only).
`timescale 1ns / 1ps
`default_nettype none

module celsi_logic #(
    parameter int BITS = 8
) (
    input  wire logic         clk125,
    input  wire logic         clk250,
    input  wire logic         rst,
    input  wire logic [127:0] tx_data,
    output logic      [127:0] rx_data,
    output logic      [8*BITS-1:0] ser_d,
    output logic      [3:0]   stb_q,
    input  wire logic         wclk,
    input  wire logic [8*BITS-1:0] des_d,
    output logic              des_rst,
    output logic      [6*BITS-1:0] vref_code,
    output logic      [4:0]   delay_code,
    output logic      [1:0]   trim_setting,
    input  wire logic [5:0]   bus_addr,
    input  wire logic [15:0]  bus_wdata,
    input  wire logic         bus_wr,
    input  wire logic         bus_rd,
    output logic      [15:0]  bus_rdata,
    output logic              train_busy,
    output logic              train_done
);
    localparam logic [15:0] ALIGN_WORD = 16'h00FF;
    // PRBS7 seed (state before the first bit) of data bit i: distinct, so that neighbours differ
    localparam logic [55:0] SEEDS = {7'h71, 7'h4A, 7'h19, 7'h66, 7'h0F, 7'h55, 7'h3C, 7'h7F};
    // with the spare: index 8 (the unused lane's generator and checker) 7'h2B
    localparam logic [62:0] SEEDS9 = {7'h2B, SEEDS};

    // ---- resets -------------------------------------------------------------------------------
    logic rst125, rst250, rx_rst250;
    reset_sync u_rs125 (.clk(clk125), .rst_in(rst), .rst_out(rst125));
    reset_sync u_rs250 (.clk(clk250), .rst_in(rst), .rst_out(rst250));

    // des_div reset: held 16 word clocks after reset and after a receiver restart
    logic [4:0] des_cnt;
    logic       rx_restart, tr_restart;
    always_ff @(posedge clk125 or posedge rst125) begin
        if (rst125) begin
            des_cnt <= 5'd0; des_rst <= 1'b1;
        end else if (rx_restart || tr_restart) begin
            des_cnt <= 5'd0; des_rst <= 1'b1;
        end else if (des_cnt != 5'd16) begin
            des_cnt <= des_cnt + 5'd1; des_rst <= 1'b1;
        end else begin
            des_rst <= 1'b0;
        end
    end
    // the crossing's read side leaves reset with des_rst (clk125 to clk250, synchronous clocks)
    always_ff @(posedge clk250 or posedge rst250) begin
        if (rst250) rx_rst250 <= 1'b1;
        else        rx_rst250 <= des_rst;
    end

    // ---- register block and sequencer ------------------------------------------------------
    logic [1:0]   mode;
    logic         start, tr_busy, tr_done, tr_load, pat_align;
    logic         to_delay, to_vref, to_align, eye_cut, no_common, chk_resync_next;
    logic [BITS-1:0]    bit_to, tr_dead, chk_locked, chk_lol;
    logic [15:0]        train_wc;
    logic [4:0]         best_start;
    logic [5:0]         best_len;
    logic [6:0]         best_m;
    logic [6*BITS-1:0]  tr_vref;
    logic [4:0]         tr_delay;
    logic [1:0]         tr_setting;
    logic [4*BITS-1:0]  tr_slip, slip;
    logic [5*BITS-1:0]  err_num;
    logic               rx_running, rx_stall;
    logic [16*BITS-1:0] rx_word;      // the steered words: data bits 0..7, index 8 the unused lane
    // the repair: the sequencer's map and flags, REPAIR's settings, the steering's selects (registers)
    logic [3:0]         tr_map, rep_map_set;
    logic               tr_repaired, tr_repair_err, tr_spare_dead, rep_force;
    logic [BITS-1:0]    st_un, st_dn;

    celsi_regs #(.BITS(BITS)) u_regs (
        .clk(clk125), .rst(rst125), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_wr(bus_wr),
        .bus_rd(bus_rd), .bus_rdata(bus_rdata), .tr_busy(tr_busy), .tr_done(tr_done),
        .tr_load(tr_load), .tr_vref(tr_vref), .tr_delay(tr_delay), .tr_setting(tr_setting), .tr_slip(tr_slip),
        .tr_to_delay(to_delay), .tr_to_vref(to_vref), .tr_to_align(to_align), .tr_bit_to(bit_to),
        .tr_dead(tr_dead),
        .tr_wc(train_wc), .tr_best_start(best_start), .tr_best_len(best_len), .tr_best_m(best_m),
        .tr_eye_cut(eye_cut), .tr_no_common(no_common), .tr_map(tr_map), .tr_repaired(tr_repaired),
        .tr_repair_err(tr_repair_err), .tr_spare_dead(tr_spare_dead), .err_num(err_num),
        .chk_locked(chk_locked), .chk_lol(chk_lol),
        .rx_running(rx_running), .mode(mode), .start(start),
        .rx_restart(rx_restart), .vref(vref_code), .delay(delay_code), .setting(trim_setting),
        .slip(slip), .rep_force(rep_force), .rep_map_set(rep_map_set), .st_un(st_un), .st_dn(st_dn));

    // the sequencer's clock: clk125 from a start to the clock after its end (load), so that it sleeps
    // between trainings (its outputs held: the trained codes live in the register block)
    logic clk_train;
    clk_gate u_cg_train (.clk(clk125), .en(start || tr_busy || tr_load), .gclk(clk_train));

    // with the spare, the bounds T_DELAY, T_VREF and T_REDO 70, 80 and 90 word clocks sooner, so that the
    // repair's decision and retest (3 + 85 word clocks) end the longest bounded training under 4000 word
    // clocks, as the bounds alone end it without them (docs/logic.md, "Lane repair")
    localparam int T_DELAY = (BITS == 9) ? 2880 : 2950;
    localparam int T_VREF  = (BITS == 9) ? 3640 : 3720;
    localparam int T_REDO  = (BITS == 9) ? 3700 : 3790;
    celsi_train #(.BITS(BITS), .ALIGN_WORD(ALIGN_WORD), .T_DELAY(T_DELAY), .T_VREF(T_VREF), .T_REDO(T_REDO)) u_train (
        .clk(clk_train), .rst(rst125), .start(start), .err_num(err_num), .rx_word(rx_word),
        .rx_ok(rx_running && !rx_stall), .rep_force(rep_force), .rep_map_set(rep_map_set),
        .rx_restart(tr_restart), .dead(tr_dead),
        .busy(tr_busy), .done(tr_done), .load(tr_load), .vref(tr_vref), .delay(tr_delay),
        .setting(tr_setting), .slip(tr_slip), .pat_align(pat_align), .resync_next(chk_resync_next), .to_delay(to_delay),
        .to_vref(to_vref), .to_align(to_align), .bit_to(bit_to), .eye_cut(eye_cut),
        .no_common(no_common), .train_wc(train_wc), .best_start(best_start),
        .best_len(best_len), .best_m(best_m), .rep_map(tr_map), .repaired(tr_repaired),
        .repair_err(tr_repair_err), .spare_dead(tr_spare_dead));

    assign train_busy = tr_busy;
    assign train_done = tr_done;

    // ---- transmit ------------------------------------------------------------------------------
    logic [16*BITS-1:0] prbs_next, tx_next, lane_next;
    // the checkers' clock: clk125 while training is busy or in PRBS mode (registers' outputs, so the
    // gate's enable is set up for the next edge)
    logic clk_chk;
    clk_gate u_cg_chk (.clk(clk125), .en(tr_busy || mode == 2'd1), .gclk(clk_chk));
    genvar gi;
    generate
        for (gi = 0; gi < BITS; gi++) begin : g_bit
            prbs7_gen16 #(.SEED(SEEDS9[7*gi +: 7])) u_gen (
                .clk(clk125), .rst(rst125), .word_next(prbs_next[16*gi +: 16]));
            prbs7_chk16 u_chk (
                .clk(clk_chk), .rst(rst125), .word(rx_word[16*gi +: 16]), .resync_next(chk_resync_next),
                .err_num(err_num[5*gi +: 5]), .lol(chk_lol[gi]), .locked(chk_locked[gi]));
        end
    endgenerate

    // The word to send in the next word clock, presented a clock ahead to the 16:8 stage, which takes it
    // on the clk250 edge that coincides with the next clk125 edge (a whole-cycle path): each generator's
    // next word, the alignment word, or in mission mode tx_data as presented now, which so goes out one
    // word clock after the PRBS words would. The source follows mode, busy and pat_align one word clock
    // late (a change of source takes effect on the next word); the generators run free, so every PRBS
    // word goes out when it did with the source chosen in its own word clock.
    // With the spare, index 8 (the unused word) is generator 8's in every mode (the alignment word while
    // training aligns), and the steering puts the words onto the lanes (lane_next).
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            if (mode == 2'd0 && !tr_busy)
                tx_next[16*i +: 16] = tx_data[16*i +: 16];
            else if (pat_align)
                tx_next[16*i +: 16] = ALIGN_WORD;
            else
                tx_next[16*i +: 16] = prbs_next[16*i +: 16];
        end
        for (int i = 8; i < BITS; i++)
            tx_next[16*i +: 16] = pat_align ? ALIGN_WORD : prbs_next[16*i +: 16];
    end

    generate
        if (BITS == 9) begin : g_steer
            // lane j: the unused word where st_un[j] (j == m), data bit j - 1 where st_dn[j] (j > m), else
            // data bit j (lane 8: data bit 7 or the unused word; lane 0: data bit 0 or the unused word)
            logic [16*BITS-1:0] tx_down;          // tx_next moved up one lane: lane j's data bit j - 1
            assign tx_down = {tx_next[16*BITS-17:0], 16'd0};
            always_comb begin
                for (int j = 0; j < BITS; j++)
                    lane_next[16*j +: 16] = st_un[j] ? tx_next[16*8 +: 16] :
                                            st_dn[j] ? tx_down[16*j +: 16] : tx_next[16*j +: 16];
            end
            logic unused_down;                    // lane 0's data bit j - 1 does not exist
            assign unused_down = ^tx_down[15:0];
        end else begin : g_plain
            assign lane_next = tx_next;
        end
    endgenerate

    tx_16to8 #(.BITS(BITS)) u_tx (
        .clk125(clk125), .clk250(clk250), .rst125(rst125), .rst250(rst250), .word_next(lane_next),
        .ser_d(ser_d), .stb_q(stb_q));

    // ---- receive -------------------------------------------------------------------------------
    // the 8:16 stage takes e1 (the middle clk250 edge's entry) on clk125 a word clock early, from the
    // crossing's rd_mid (E1_CLK125): every path into its word register starts at a clk125 register or at
    // the ring; rd_data has no reader then
    logic [8*BITS-1:0] rd_data, rd_word, rd_mid;
    rx_cdc_fifo #(.BITS(BITS)) u_fifo (
        .wclk(wclk), .wrst(des_rst), .din(des_d), .clk250(clk250), .clk125(clk125), .rrst(rx_rst250),
        .rd_data(rd_data), .rd_word(rd_word), .rd_mid(rd_mid), .started(rx_running), .stall(rx_stall));

    rx_8to16 #(.BITS(BITS), .E1_CLK125(1'b1)) u_rx (
        .clk250(clk250), .clk125(clk125), .rst125(rst125), .rd(rd_data), .rd_w(rd_word), .rd_mid(rd_mid),
        .slip(slip), .st_un(st_un), .st_dn(st_dn), .word(rx_word));

    assign rx_data = rx_word[127:0];
endmodule

`default_nettype wire
