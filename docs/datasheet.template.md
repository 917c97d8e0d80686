<!-- The template of docs/datasheet.md. `python3 -m celsi.datasheet RUN README.md --drawn DRAWN --sheet
docs/datasheet.md` fills each double-braced name below from one whole sign-off run and writes docs/datasheet.md; this text
is the sheet's static part (what the IP is, its pins, modes and registers, the repair's procedure), every figure is the run's. -->
# CELSI16 datasheet

{{run}}

## What CELSI16 is

CELSI16 is hard IP for a logic die that reads and writes stacked memory across a silicon interposer: a
low-latency, single-ended 16-bit lane of two bytes, each byte eight data lanes, a ninth, spare lane and
its own forwarded strobe at 2 Gb/s per pin, on SKY130 at 1.8 V +-5% from -40 to 125 C. Each byte has its
own strobe, strobe trim, training and spare lane (lane 8, beside lane 7 on the die and the interposer,
the strobe beyond it: the same tx_bit, rx_bit, pads, channel line, termination and Vref DAC as a data
lane), and a lane repair: a shift-by-one steering of the words in the logic on both sides, set by the
byte's repair map, maps one dead lane out onto the spare. Each pin carries SSTL_2-style signalling at
1.8 V: a push-pull driver behind a 300 ohm series resistor, 100 ohm termination to VTT = VDD/2 at the far
end (VTT supplied by the bench), and a differential-pair receiver against a per-lane Vref from a 6-bit
DAC of kit resistors. Two StrongARM slicers a lane, clocked at half rate on the strobe's rise and fall,
take the bits; the strobe crosses a replica of the data path in place of a DLL (the same drawn receiver
front end as a data lane's) and is placed at mid-eye by a 5-bit switched-load trim whose 2-bit setting (a
shorter or longer chain, a coarse step, a larger range) the training chooses, so that the eye's whole
window lies inside the trim's codes at each corner. SystemVerilog logic (125 MHz, a 16-bit word a data
bit, 16:8 and 8:16 stages at 250 MHz; the top rtl/celsi16_logic.sv, two byte logics celsi_logic #(.BITS(9))
on one register bus) trains each lane's Vref and each byte's strobe delay, decides and tests each byte's
repair, and holds PRBS7 generators and checkers and a register block. The channel is the project's own
RLGC model of a 3 mm interposer line between two neighbours; no compliance with a standard is claimed.

What was simulated on what: the transistor lane (the lane bench, every block as transistors, rx_fe
extracted) simulates one byte with its spare: nine lanes and the strobe path. The 16-bit lane, two bytes
with their spares, runs on the link model (fitted to the blocks bench's block runs at each corner) and in
the logic (the logic bench's repair cases: the SystemVerilog in Icarus on two nine-lane models, one a
byte). No transistor run holds both bytes.

{{corners}}

## Pins

### The analog lane (transistor blocks, cells/ and lane/)

One supply, vdd (1.8 V +-5%) and vss; vtt = vdd / 2 is the bench's termination supply. The levels above
the leaf blocks are lane/tx_bit.spice, lane/rx_bit.spice (one of each a lane: the eight data lanes and the
spare, lane 8, which has the same tx_bit and rx_bit, its pins the same as a data lane's), lane/tx_strobe.spice
and lane/rx_strobe.spice (the strobe), with des_div the byte's one word clock. A byte's blocks are these;
CELSI16 has two bytes, each with its own.

| Pin | Direction | Of | What it is |
|---|---|---|---|
| `d0` .. `d7` | in | tx_bit (each lane, the spare's too) | the lane's 8-bit word at 250 MHz from the logic's ser_d (lane j's ser_d[8j +: 8]), d0 sent first |
| `clk250` | in | tx_bit | 250 MHz clock of ser_retime (the bench's, through 50 ohm) |
| `ph0` `ph90` `ph180` `ph270` | in | tx_bit, tx_strobe | four 500 MHz phases, 500 ps apart, from the bench; their edges are the serialiser's last clock edges |
| `pad` | out (tx), in (rx) | tx_bit, rx_bit, tx_strobe, rx_strobe | the microbump (ubump_pad) at each end of the line |
| `vtt` | supply | rx_bit, rx_strobe | termination supply of rx_term (100 ohm); the strobe's preamp also takes it as its reference |
| `b0` .. `b5` | in | rx_bit | the lane's 6-bit Vref code from the logic's vref_code (lane j's vref_code[6j +: 6]), b0 the LSB |
| `t0` .. `t4` | in | rx_strobe | the byte's 5-bit strobe delay code from the logic's delay_code, t0 the LSB |
| `s0` `s1` | in | rx_strobe | the strobe trim's setting (range and coarse step) from the logic's trim_setting, s0 the LSB |
| `clk_e` `clk_o` | out (rx_strobe), in (rx_bit) | rx_strobe, rx_bit, des_div | the strobe's true and complement from clk_buf: slicer E on the strobe's rise, slicer O on its fall |
| `nbias` | in | rx_bit, rx_strobe | the preamps' tail bias from rx_bias, shared by the byte's ten preamps (nine lanes and the strobe) |
| `dout0` .. `dout7` | out | rx_bit | des8's 8-bit word to the logic's des_d (lane j's des_d[8j +: 8]), dout0 the oldest |
| `wclk` | in (rx_bit), out (des_div) | rx_bit, des_div | the byte's word clock, clk_e / 4, to the nine des8 and the logic |
| `rst` | in | des_div | sets the word clock's phase; the logic's des_rst |
| `vdd` `vss` | supply | every block | the one 1.8 V supply and ground |
| `vdd_ser` `vdd_drv` | supply | tx_bit | vdd, in two pins: ser8's, and sstl_drv's with its pad's (one supply on the die; the lane deck takes each through its own ammeter for the power by block) |
| `vdd_fe` `vdd_dac` `vdd_des` | supply | rx_bit | vdd, in three pins: rx_fe's with its pad's, vref_dac6's and des8's |
| `vdd_trim` `vdd_clk` | supply | rx_strobe | vdd, in two pins more beside its `vdd` (the pad's, rx_fe's and stb_buf's): stb_trim's and clk_buf's |

### The logic (rtl/celsi16_logic.sv)

The top, celsi16_logic: two byte logics, u_byte0 (data bits 0..7) and u_byte1 (data bits 8..15), each
celsi_logic #(.BITS(9)) with its nine lanes, on one register bus. Per byte b the ports carry the suffix _b.

| Port | Direction | Width | Clock | What it is |
|---|---|---|---|---|
| `clk125` | in | 1 | | word clock, 125 MHz; rises with every other clk250 rising edge |
| `clk250` | in | 1 | | clock of the 16:8 and 8:16 stages, 250 MHz, from the same source |
| `rst` | in | 1 | | active high, asynchronous; released inside on each clock's own edges |
| `tx_data` | in | 256 | clk125 | mission words: data bit i's 16-bit word is tx_data[16i +: 16], bit 0 sent first; byte 0 carries data bits 0..7, byte 1 data bits 8..15 |
| `rx_data` | out | 256 | clk125 | received words, aligned and steered, in every mode |
| `ser_d_0` `ser_d_1` | out | 72 | clk250 | to the byte's nine ser8: lane j's word ser_d_b[8j +: 8], ser_d_b[8j] = d0; lane 8 the spare |
| `stb_q_0` `stb_q_1` | out | 4 | | the byte's strobe's fixed 1010 (q0 first) |
| `wclk_0` `wclk_1` | in | 1 | | the byte's des_div word clock (clk_e / 4, 250 MHz, unknown phase); its falling edge writes the byte's crossing |
| `des_d_0` `des_d_1` | in | 72 | wclk_b | the byte's nine des8 words: lane j's des_d_b[8j +: 8], des_d_b[8j] = dout0 |
| `des_rst_0` `des_rst_1` | out | 1 | clk125 | the byte's des_div reset, held 16 word clocks after reset and after a receiver restart |
| `vref_code_0` `vref_code_1` | out | 54 | clk125 | the byte's per-lane Vref codes, lane j's vref_code_b[6j +: 6] |
| `delay_code_0` `delay_code_1` | out | 5 | clk125 | the byte's strobe delay code |
| `trim_setting_0` `trim_setting_1` | out | 2 | clk125 | the byte's strobe trim setting, to its rx_strobe's s0 (trim_setting_b[0]) and s1 |
| `train_busy_0` `train_busy_1` | out | 1 | clk125 | the byte's training busy |
| `train_done_0` `train_done_1` | out | 1 | clk125 | the byte's training done |
| `bus_byte` | in | 2 | clk125 | the bytes of a bus access: a write goes to every byte whose bit is set (both: a broadcast, so that one write starts both trainings on the same clock); a read takes byte 0 where bus_byte[0] is set, else byte 1 |
| `bus_addr` | in | 6 | clk125 | register address |
| `bus_wdata` | in | 16 | clk125 | write data |
| `bus_wr` | in | 1 | clk125 | write strobe, one clock |
| `bus_rd` | in | 1 | clk125 | read strobe, one clock |
| `bus_rdata` | out | 16 | clk125 | the read byte's read data, valid on the clock after bus_rd, held until the next read |

### One byte's logic (rtl/celsi_logic.sv, celsi_logic #(BITS))

A byte: BITS = 9 is the byte with its spare and the repair (what celsi16_logic builds); BITS = 8, the
default, is the byte without a spare (no steering, REPAIR reading map none). Lane j's words and code are at
[8j +: 8] and [6j +: 6]; tx_data and rx_data carry the eight data bits, steered.

| Port | Direction | Width | Clock | What it is |
|---|---|---|---|---|
| `clk125` | in | 1 | | word clock, 125 MHz |
| `clk250` | in | 1 | | the 16:8 and 8:16 stages' clock, 250 MHz |
| `rst` | in | 1 | | active high, asynchronous |
| `tx_data` | in | 128 | clk125 | the byte's eight data bits' mission words, data bit i's at [16i +: 16] |
| `rx_data` | out | 128 | clk125 | the byte's received words, aligned and steered |
| `ser_d` | out | 8 BITS | clk250 | to the lanes' ser8 |
| `stb_q` | out | 4 | | the strobe's fixed 1010 |
| `wclk` | in | 1 | | des_div's word clock |
| `des_d` | in | 8 BITS | wclk | the lanes' des8 words |
| `des_rst` | out | 1 | clk125 | des_div's reset |
| `vref_code` | out | 6 BITS | clk125 | per-lane Vref codes |
| `delay_code` | out | 5 | clk125 | the strobe delay code |
| `trim_setting` | out | 2 | clk125 | the strobe trim's setting |
| `bus_addr` | in | 6 | clk125 | register address |
| `bus_wdata` | in | 16 | clk125 | write data |
| `bus_wr` | in | 1 | clk125 | write strobe |
| `bus_rd` | in | 1 | clk125 | read strobe |
| `bus_rdata` | out | 16 | clk125 | read data, valid on the clock after bus_rd |
| `train_busy` | out | 1 | clk125 | training busy |
| `train_done` | out | 1 | clk125 | training done |

### Modes and registers (rtl/celsi_regs.sv, BITS = 9)

Each byte has its own register map (celsi_regs at BITS = 9); the bus reaches a byte by bus_byte. CTRL's
mode: 0 mission (tx_data to rx_data, through the steering), 1 PRBS (each data bit's PRBS7 generator, x^7 +
x^6 + 1, its own seed; the checkers count errors against a free-running reference once locked and by the
self-synchronising check while unlocked, so that a dead lane never reads 0; clear the counts after
switching to PRBS mode), 2 train (the generator, or the alignment word while training aligns). In every
mode, mission mode too, the unused lane (the spare where no lane is mapped out, else the lane mapped out)
carries generator 8's PRBS7 (the alignment word while training aligns), so that the spare's power in
mission mode is its power with PRBS7 traffic. Training starts on CTRL's start pulse in any mode; while it
is busy, writes to DELAY, VREF, SLIP and REPAIR are ignored and the codes come from the sequencer; at its
end the registers take the trained codes and the map. After reset: mode 0, Vref 32 on every lane, delay
16, slips 0, the map in use none (MAP 8), MAP_SET 8, FORCE 0. Registers that name a lane are per LANE (lanes 0..7 the data lanes,
lane 8 the spare); those that name a data bit are per DATA BIT, through the steering (with map none data
bit i is lane i). RW: read and write; RO: read only; P: write 1 for a one-clock pulse (reads 0).

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL | RW [1:0] mode; P [2] start training; P [3] clear the error counts; P [4] restart the receiver (des_div's rst and the crossing, 16 word clocks) |
| 0x01 | STATUS | RO [0] training busy, [1] done, [2] a delay phase's bound (the trained delay a fallback) or the delay walk's point bound, [3] a Vref phase's bound or a Vref walk's point bound, [4] alignment time-out, [5] a lane flagged (BIT_TO), [6] receive crossing running (a clk125 register of the crossing's flag, a clock late), [7] eye cut (the confirmed delay window touches delay code 0 or 31 at the trained setting with every trained window passing there), [8] no common eye (no delay code at which every lane passes its confirmed start edges, or a lane alive with no start window: the delay falls back to 15), [9] repaired (the last training mapped a data lane out onto the spare), [10] repair error (two or more dead lanes, or the retest failed; map none), [11] spare dead (the spare had no trained code; map none) |
| 0x02 | DELAY | RW [4:0] strobe delay code, [6:5] the strobe trim's setting (trim_setting, to the trim's s1 s0) |
| 0x03 | BIT_TO | RO [8:0] per-lane time-out flags of the last training: each lane that ended without a trained code, left at Vref code 32 (it passed no point; a DAC-end test took it out, an offset beyond the DAC's range: its confirmed Vref window at the start delay touches code 0 or 63 and holds at most half as many codes as the byte's widest, or, where the byte has a window of the whole range, its eye at the DAC's middle code is narrower in delay than those lanes' eyes on average at the DAC's end; it failed the check twice; it found no word alignment) |
| 0x04 | TRAIN_WC | RO [15:0] word clocks of the last training, start to done |
| 0x05 | RUN | RO [4:0] first code and [10:5] length of the confirmed delay window (0 where none was confirmed) |
| 0x06 | RUN_M | RO [6:0] the smallest confirmed Vref window of the trained lanes at the trained delay |
| 0x07 | LOCK | RO [8:0] each data bit's PRBS7 checker locked on its free-running reference, [8] the unused lane's (the checkers run in PRBS mode and while training is busy) |
| 0x08 + i | VREF_i | RW [5:0] Vref code of lane i (i = 0..7) |
| 0x10 + i | SLIP_i | RW [3:0] word alignment of lane i |
| 0x18 + i | ERR_i | RO [15:0] errors of data bit i (steered) since the last clear, PRBS mode, of every word checked: one a wrong bit against the locked reference, by the self-synchronising check while unlocked (16 a word for a stuck or inverted bit), saturating |
| 0x20 + i | LOL_i | RO [15:0] losses of lock of data bit i's checker since the last clear, PRBS mode, saturating |
| 0x28 | DEAD | RO [8:0] each lane that passed no point of the last training, at any setting it tried |
| 0x29 | VREF_S | RW [5:0] Vref code of lane 8, the spare |
| 0x2A | SLIP_S | RW [3:0] word alignment of lane 8 |
| 0x2B | ERR_S | RO [15:0] the unused lane's errors (as ERR_i) |
| 0x2C | LOL_S | RO [15:0] the unused lane's losses of lock (as LOL_i) |
| 0x2D | REPAIR | RW [3:0] MAP_SET (0..7 the data lane to map out, 8..15 none), RW [4] FORCE (the next trainings end with MAP_SET as the map, the retest still made where it maps a lane out); RO [11:8] MAP (the map in use, 0..8; 8 none), [12] repaired, [13] repair error, [14] spare dead (as STATUS [11:9]) |

The repair map m of a byte is 0..8: m = k (0..7) maps lane k out, m = 8 is none (the spare carries no data
bit). Transmit: lane j carries data bit j for j < m, the unused word at j = m, data bit j - 1 for j > m.
Receive: data bit i is lane i for i < m, lane i + 1 for i >= m.

### The repair, as software runs it

1. Train both bytes with one broadcast write: bus_byte = 2'b11, CTRL with [2] start (and the mode). Both
   trainings start on the same clock; each byte trains its nine lanes together (the spare's Vref and
   slip at the byte's delay; a dead lane takes no part in the delay choice). The map in use is none from
   the training's start.
2. After the word alignment each byte decides its map from its lanes without a trained code (D): none
   dead, map none; the spare alone, map none and spare dead; one data lane k, map k and repaired, then a
   retest through the steering (one 1024-bit point of data bits 0..7 at their codes; a failing data bit
   ends in repair error, map none); two or more, map none and repair error.
3. Read each byte's STATUS and REPAIR (bus_byte = 2'b01 reads byte 0, 2'b10 byte 1) once train_done_b is
   set: STATUS [1] done, [9] repaired, [10] repair error, [11] spare dead; REPAIR [11:8] the map in use;
   DEAD [8:0] the dead lanes. A byte with two dead lanes ends flagged (STATUS [10], map none) while the
   other byte trains and runs; software takes that byte out of use.
4. A forced map, for test: write REPAIR with FORCE [4] and MAP_SET [3:0] (0..7 a lane, 8..15 none), then
   train: the training ends with that map (the retest still made where it maps a lane out).
5. The map changes only at a training's end (the load: the map decided, or the forced one) and at its
   start (to none). A write to REPAIR alone never changes the map in use, nor does anything under mission
   traffic.
6. Check the byte in PRBS mode (CTRL mode 1, clear the counts): ERR_i, LOL_i and LOCK [7:0] of the eight
   data bits through the steering, ERR_S, LOL_S and LOCK [8] of the unused lane.

## What changed, and why

The specification's change list, each change with the figures of the run that show its effect.

{{changes}}

The strobe path's duty error is the worst over every setting's codes, the settings that the training
never reaches at a corner among them: at ss_125C_1v71 setting 2 loses its top codes (cells/stb_trim.spice),
its strobe run of codes 16, 24, 25 and 27 keeps few of its clock's edges, and the blocks bench reads clk_o
late at the codes that it keeps there (each setting's table is in the blocks bench's parameter file,
stb_clk_e_s and stb_clk_o_s, docs/model.md).

The rows trim_step, trim_range and trim_monotonic are of the trim's own delay, from its input to its output
(their definition). The step seen at the slicers' clock is larger, since the code's loads on the trim's
output node slow clk_buf's input edge: the trim bench prints each code's path figure, the strobe preamp's
crossing to clk_e (path_ps in its log; the README's section on the strobe path gives its largest step in
the run that the tables name).

## Latency

{{latency}}

## Power and energy

{{power}}

## The spare's cost

{{spare}}

## The specification's rows

Every row of the locked limits (signoff/celsi.limits.toml for the lane, signoff/rx_fe.limits.toml for the
drawn receiver front end) with its figure at each corner it is run at (the worst where a corner has
several values), its status as the run's table gives it, what it was run on (the netlist column of the
run's values, and the source that the row names) and its samples.

{{rows}}

trim_lost_codes, which reads not measured (no bench of the run prints its figure: its part is not built,
Pending), is missed: design runs of the trim bench's deck at every setting on the present cell (`make
trim-settings`, the figures in cells/stb_trim.spice; schematic, rx_fe extracted) find setting 2 losing its
codes 19 .. 31 and setting 3 its codes 13 .. 31 at ss_125C_1v71 (32 codes) and setting 3 its code 31 at
tt_025C_1v80, against the row's 0; settings 0 and 1 keep every code at the three corners.

## The logic's area and timing

{{flow}}

## Pending

{{pending}}
