// celsi16_logic: the CELSI16 16-bit lane's logic (top): two byte logics, celsi_logic #(.BITS(9)), each
//   with its own forwarded strobe, strobe trim, training, spare lane (lane 8) and lane repair
//   (docs/logic.md, "Lane repair"), on one register bus.
//
// Data: data bit i's 16-bit word is tx_data[16i +: 16] / rx_data[16i +: 16] (clk125), bit 0 first sent;
//   byte 0 (u_byte0) carries data bits 0..7 (tx_data[127:0]), byte 1 (u_byte1) data bits 8..15
//   (tx_data[255:128]), each through its own repair steering onto its nine lanes.
// Bus: bus_byte[1:0] chooses the bytes. A write (bus_wr) goes to every byte whose bit is set (both: a
//   broadcast, so that one write to CTRL starts both trainings on the same clock); a read (bus_rd)
//   takes byte 0 where bus_byte[0] is set, else byte 1. bus_rdata is registered as a byte's is: valid
//   on the clock after bus_rd and held until the next read (the read byte's own registered read data,
//   chosen by a register taken with bus_rd). Each byte's register map is celsi_regs's with BITS = 9.
// Ports:
//   clk125, clk250, rst          as celsi_logic's (both bytes on the same clocks and reset)
//   tx_data[255:0] in, rx_data[255:0] out (clk125)
//   per byte b (suffix _0, _1): ser_d_b[71:0] out (clk250, lane j at [8j +: 8]), stb_q_b[3:0] out,
//     wclk_b in (that byte's des_div word clock), des_d_b[71:0] in (wclk_b), des_rst_b out,
//     vref_code_b[53:0] out (lane j at [6j +: 6]), delay_code_b[4:0] out, trim_setting_b[1:0] out,
//     train_busy_b out, train_done_b out
//   bus_byte[1:0], bus_addr[5:0], bus_wdata[15:0], bus_wr, bus_rd in; bus_rdata[15:0] out
// Parameters: none.
// Clocks: clk125, clk250, wclk_0, wclk_1 (each byte's crossing's write side).
`timescale 1ns / 1ps
`default_nettype none

module celsi16_logic (
    input  wire logic         clk125,
    input  wire logic         clk250,
    input  wire logic         rst,
    input  wire logic [255:0] tx_data,
    output logic      [255:0] rx_data,
    output logic      [71:0]  ser_d_0,
    output logic      [3:0]   stb_q_0,
    input  wire logic         wclk_0,
    input  wire logic [71:0]  des_d_0,
    output logic              des_rst_0,
    output logic      [53:0]  vref_code_0,
    output logic      [4:0]   delay_code_0,
    output logic      [1:0]   trim_setting_0,
    output logic              train_busy_0,
    output logic              train_done_0,
    output logic      [71:0]  ser_d_1,
    output logic      [3:0]   stb_q_1,
    input  wire logic         wclk_1,
    input  wire logic [71:0]  des_d_1,
    output logic              des_rst_1,
    output logic      [53:0]  vref_code_1,
    output logic      [4:0]   delay_code_1,
    output logic      [1:0]   trim_setting_1,
    output logic              train_busy_1,
    output logic              train_done_1,
    input  wire logic [1:0]   bus_byte,
    input  wire logic [5:0]   bus_addr,
    input  wire logic [15:0]  bus_wdata,
    input  wire logic         bus_wr,
    input  wire logic         bus_rd,
    output logic      [15:0]  bus_rdata
);
    logic [15:0] rdata_0, rdata_1;
    logic        rd_0, rd_1;          // the read goes to byte 0, or to byte 1
    logic        rd_sel;              // the last read was byte 1's
    logic        rst125;

    assign rd_0 = bus_rd && bus_byte[0];
    assign rd_1 = bus_rd && !bus_byte[0];

    celsi_logic #(.BITS(9)) u_byte0 (
        .clk125(clk125), .clk250(clk250), .rst(rst), .tx_data(tx_data[127:0]), .rx_data(rx_data[127:0]),
        .ser_d(ser_d_0), .stb_q(stb_q_0), .wclk(wclk_0), .des_d(des_d_0), .des_rst(des_rst_0),
        .vref_code(vref_code_0), .delay_code(delay_code_0), .trim_setting(trim_setting_0),
        .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_wr(bus_wr && bus_byte[0]), .bus_rd(rd_0),
        .bus_rdata(rdata_0), .train_busy(train_busy_0), .train_done(train_done_0));

    celsi_logic #(.BITS(9)) u_byte1 (
        .clk125(clk125), .clk250(clk250), .rst(rst), .tx_data(tx_data[255:128]), .rx_data(rx_data[255:128]),
        .ser_d(ser_d_1), .stb_q(stb_q_1), .wclk(wclk_1), .des_d(des_d_1), .des_rst(des_rst_1),
        .vref_code(vref_code_1), .delay_code(delay_code_1), .trim_setting(trim_setting_1),
        .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_wr(bus_wr && bus_byte[1]), .bus_rd(rd_1),
        .bus_rdata(rdata_1), .train_busy(train_busy_1), .train_done(train_done_1));

    // the read data's byte: a register taken with each read (each byte holds its own read data)
    reset_sync u_rs125 (.clk(clk125), .rst_in(rst), .rst_out(rst125));
    always_ff @(posedge clk125 or posedge rst125) begin
        if (rst125)      rd_sel <= 1'b0;
        else if (bus_rd) rd_sel <= !bus_byte[0];
        else             rd_sel <= rd_sel;
    end
    assign bus_rdata = rd_sel ? rdata_1 : rdata_0;
endmodule

`default_nettype wire
