<!-- written by python3 -m celsi.datasheet LANE_RUN README.md --drawn DRAWN_RUN --sheet docs/datasheet.md from datasheet.template.md; rerun it to change this file, which is never edited by hand -->
# CELSI16 datasheet

Written by `python3 -m celsi.datasheet LANE_RUN README.md --drawn DRAWN_RUN --sheet docs/datasheet.md` from the template docs/datasheet.template.md and the two whole sign-off runs below (LANE_RUN and DRAWN_RUN, each run's folder, which signoff writes as build/signoff/NAME of the clone that ran it); the same command writes the README's results tables from the same runs. Every figure here is taken from those runs' tables, command logs and reports, except the corners (the locked limits file's), the design's counts (codes of the trim and the DAC, the lane's preamps and DACs, its 16 Gb/s) and the device area of the spare's blocks, which celsi.area measures on the schematics as committed at the lane run's commit.

| Run | Command | Verdict | report.json's fields | Commit |
|---|---|---|---|---|
| the lane (signoff/celsi.toml), LANE_RUN | `signoff run signoff/celsi.toml` | SIGNOFF OPEN | version 1.6c, name celsi, verdict OPEN, release False | 6cac7402877cf5744e6c913c1dc3f2d5430c879c |
| the drawn receiver front end (signoff/rx_fe.toml), DRAWN_RUN | `signoff run signoff/rx_fe.toml` | SIGNOFF PASS | version 1.6c, name rx_fe, verdict PASS, release False | 6cac7402877cf5744e6c913c1dc3f2d5430c879c |

Only SIGNOFF PASS is signed off; SIGNOFF OPEN says that all that failed is on the pending list (the last section).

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

The corners (the locked limits file's); the sheet's cells name them by their process, tt, ss and ff:

| Corner | Process | VDD (V) | Temperature (C) | Kit resistors and capacitors | VTT (V) |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 | 25 | typ | 0.9 |
| ss_125C_1v71 | ss | 1.71 | 125 | high | 0.855 |
| ff_n40C_1v89 | ff | 1.89 | -40 | low | 0.945 |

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

| Change | Why | What the run shows |
|---|---|---|
| One 1.8 V supply for the blocks and the signalling | removes the level converter and its delay | serialiser's last clock edge to the slicer decision, worst bit (lane, transistors): tt 0.8556, ss 1.044, ff 0.7478 ns; row latency (<= 1.5 ns): ss 1.044 ns, met on the schematic |
| A 300 ohm source (driver legs and res_high_po) into a 100 ohm termination to VTT | gives about 450 mVpp at the pad from the 1.8 V driver | driver source impedance, pull-up tt 300.8, ss 357.5, ff 252.8 ohm, pull-down tt 301.3, ss 364, ff 248.9 ohm; termination tt 99.98, ss 119.1, ff 83.93 ohm (blocks bench, DC load lines, transistors); settled swing at the receiver pad (pad_high_v less pad_low_v, blocks bench's driver steps): tt 422.6, ss 395.8, ff 448.9 mVpp; eye height at the receiver pad, worst bit (lane): tt 420.3, ss 386.1, ff 446.5 mV; row eye_height (>= 200 mV): ss 386.1 mV, met on the schematic |
| Microbump pads, 120 fF of pad and ESD | the dies meet through the interposer's microbumps, whose pad and ESD load the line at each end | pad capacitance (blocks bench, AC at 1 GHz, transistors): tt 119.8, ss 138, ff 102.7 fF; eye width at the receiver pad, worst bit (lane): tt 0.94, ss 0.94, ff 0.93 UI; row eye_width (>= 0.65 UI): ss 0.94 UI, met on the schematic |
| No DLL: the strobe crosses a replica of the data path (the final mux with a fixed 1010, the driver, the line and the receiver), and a 5-bit switched-load trim places it at mid-eye | the strobe's delay is made of the same blocks as the data's, so the two move together over process, supply and temperature; the trim and the training take out what is left | row trim_range (>= 400 ps): ss 438 ps, met on the schematic; row trim_step (<= 20 ps): ss 18.93 ps, met on the schematic; row trim_monotonic (<= 0 codes): ss 0 codes, met on the schematic; the strobe path's delay from code 0 to 31 with its real loads (blocks bench): tt 417.2, ss 591.2, ff 268.1 ps; duty error, clk_o against clk_e, worst code: tt 43.27, ss 1265, ff 48.86 ps; supply sensitivity of the strobe path: tt -0.6202, ss -0.9043, ff -0.3954 ps/mV; row sample_offset (<= 50 ps): tt 22.91, ss 32.86, ff 34.26 ps, met on the schematic |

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

| Latency | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| serialiser's last clock edge (the ser_mux4 phase edge that launches a bit) to the 50% point of its slicer's rx_sr output, worst bit (lane, transistors; ns) | 0.8556 | 1.044 | 0.7478 |
| word to word, tx_data to rx_data, mission mode (logic on the model; 125 MHz cycles) | 5 | 5 | 5 |
| word to word in ns: cycles times the word clock's period that the flow constrains, 8 ns | 40 | 40 | 40 |

The rows: row latency (<= 1.5 ns): ss 1.044 ns, met on the schematic; row word_latency (<= 6 cycles): tt 5, ss 5, ff 5 cycles, met on the schematic. The word latency is the blocks bench's, from the logic trained on the model of that corner's block runs; a figure of the model, not of the transistor lane, on the preamp's input-referred noise tt 0.3797, ss 0.4549, ff 0.3461 mV rms and the sampling jitter tt 3.101, ss 4.522, ff 1.977 ps rms (blocks bench, from its block runs).

## Power and energy

| Energy and power | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lane energy per data bit: VDD power plus VTT times the mean of its current's magnitude, of the eight data lanes and the whole strobe path, the spare's own blocks left out (its ammeters' currents taken off), over 16 Gb/s (lane, transistors; pJ/bit) | 3.744 | 3.219 | 4.528 |
| the same with the spare's blocks counted, every block of the nine lanes and the strobe path, over the same 16 Gb/s of the eight data bits (lane, transistors; pJ/bit) | 4.082 | 3.507 | 4.933 |
| the lane's VDD and VTT power together, the spare's with the data lanes': that energy times 16 Gb/s (mW) | 65.32 | 56.12 | 78.92 |
| a preamp's tail current at its operating point (blocks bench, op of rx_fe with 9 tails on rx_bias, transistors; uA) | 238.8 | 190.4 | 300.9 |
| the lane's 10 preamps' tails from VDD (nine lanes and the strobe): 10 times VDD times that current (mW) | 4.298 | 3.255 | 5.687 |
| a Vref DAC's supply current from VDD, the least of its 64 codes (blocks bench's DAC run, op of each code, loaded by rx_fe, transistors; uA) | 74.96 | 59.39 | 94.32 |
| the same, the largest of its 64 codes (uA) | 74.96 | 59.41 | 94.32 |
| the 8 data lanes' DACs from VDD at the largest: 8 times VDD times that current (mW) | 1.079 | 0.8128 | 1.426 |

The rows: row energy (<= 20 pJ/bit): tt 3.744 pJ/bit, met on the schematic; row energy_stretch (<= 12 pJ/bit): tt 3.744 pJ/bit, met on the schematic (stretch). The energy row is judged at the typical corner; the lane's log prints the same figure at the other two corners, which no row judges. The energy with the spare counted is no row's; the spare's own power is in "The spare's cost".

Power by block in the running lane (lane, transistors, rx_fe extracted, on the trained codes, PRBS7 on every lane beside its two neighbours, the spare's own PRBS7 on lane 8): the byte's blocks share one VDD and one VTT in the lane deck, and each kind of block takes its supply through a 0 V source of its own in its own branch (benches/lane.spice, section "supplies"); the lane checks that each supply's current is the sum of its ammeters' at every time point, and takes each block's mean power over the same window as the energy (one whole PRBS7 period after the settling time). The figures are the byte's: each kind of block of the eight data lanes together, the spare's (lane 8's) VDD blocks one figure of their own (its own ammeter from VDD; its termination's from VTT is among the ten terminations', and its power is in "The spare's cost"), and the strobe's blocks once. The bench sources (the neighbours, the clocks' and words' sources, the left-out lanes' loads in each of the lane's two parts) are not counted. VTT is one figure for the ten terminations, as the energy counts it (VTT spends what it sinks as what it sources: the magnitude is of the sum of the lines' currents, which is not the sum of their magnitudes).

| Power by block (mW) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| the eight data lanes' serialisers, ser8 (ser_retime and ser_mux4), from VDD | 3.427 | 3.244 | 3.637 |
| the eight data lanes' drivers, sstl_drv, with their near-end pads, from VDD | 21.17 | 17.07 | 26.57 |
| the ten terminations, rx_term (the eight data lanes' lines, the spare's and the strobe's), from VTT: VTT times the mean of its current's magnitude | 4.244 | 3.158 | 5.722 |
| the eight data lanes' Vref DACs, vref_dac6, from VDD | 1.079 | 0.8124 | 1.426 |
| the eight data lanes' receiver front ends, rx_fe (preamp, two slicers, their latches), with their far-end pads, from VDD | 10.45 | 9.067 | 12.13 |
| the eight data lanes' deserialisers, des8, from VDD | 5.894 | 5.468 | 6.347 |
| the spare, lane 8: all its VDD blocks together (ser8, sstl_drv with its near-end pad, vref_dac6, rx_fe with its far-end pad, des8), one figure from its own ammeter, from VDD | 5.248 | 4.459 | 6.261 |
| the strobe's transmitter, tx_strobe (ser_mux4 on 1010, sstl_drv, pad), from VDD | 3.728 | 3.16 | 4.488 |
| the strobe's receiver: its pad, rx_fe and stb_buf, from VDD | 3.027 | 2.42 | 3.837 |
| the strobe delay trim, stb_trim, from VDD | 2.63 | 3.254 | 3.626 |
| clk_buf, which drives clk_e and clk_o to the byte's eighteen slicers and nine deserialisers, from VDD | 3.903 | 3.545 | 4.287 |
| rx_bias, the ten preamps' tail bias, from VDD | 0.1172 | 0.08901 | 0.1548 |
| des_div, the byte's word clock, from VDD | 0.399 | 0.3719 | 0.432 |
| VDD, the blocks' sum | 61.07 | 52.96 | 73.2 |
| VDD and VTT, the lane's whole power | 65.32 | 56.12 | 78.92 |

| The same as energy per data bit: each power over the lane's 16 Gb/s (pJ/bit) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| the eight data lanes' serialisers, ser8 (ser_retime and ser_mux4), from VDD | 0.2142 | 0.2028 | 0.2273 |
| the eight data lanes' drivers, sstl_drv, with their near-end pads, from VDD | 1.323 | 1.067 | 1.661 |
| the ten terminations, rx_term (the eight data lanes' lines, the spare's and the strobe's), from VTT: VTT times the mean of its current's magnitude | 0.2652 | 0.1974 | 0.3576 |
| the eight data lanes' Vref DACs, vref_dac6, from VDD | 0.06745 | 0.05077 | 0.08912 |
| the eight data lanes' receiver front ends, rx_fe (preamp, two slicers, their latches), with their far-end pads, from VDD | 0.6529 | 0.5667 | 0.7583 |
| the eight data lanes' deserialisers, des8, from VDD | 0.3683 | 0.3418 | 0.3967 |
| the spare, lane 8: all its VDD blocks together (ser8, sstl_drv with its near-end pad, vref_dac6, rx_fe with its far-end pad, des8), one figure from its own ammeter, from VDD | 0.328 | 0.2787 | 0.3913 |
| the strobe's transmitter, tx_strobe (ser_mux4 on 1010, sstl_drv, pad), from VDD | 0.233 | 0.1975 | 0.2805 |
| the strobe's receiver: its pad, rx_fe and stb_buf, from VDD | 0.1892 | 0.1512 | 0.2398 |
| the strobe delay trim, stb_trim, from VDD | 0.1644 | 0.2033 | 0.2266 |
| clk_buf, which drives clk_e and clk_o to the byte's eighteen slicers and nine deserialisers, from VDD | 0.244 | 0.2216 | 0.2679 |
| rx_bias, the ten preamps' tail bias, from VDD | 0.007324 | 0.005563 | 0.009675 |
| des_div, the byte's word clock, from VDD | 0.02494 | 0.02324 | 0.027 |
| VDD, the blocks' sum | 3.817 | 3.31 | 4.575 |
| the lane's energy per data bit with the spare's blocks counted | 4.082 | 3.507 | 4.933 |
| the lane's energy per data bit, the spare's blocks left out (the energy row's) | 3.744 | 3.219 | 4.528 |

The static figures above check two steady loads: the preamps' tails and the DACs, each at its operating point in a block run, are part of the front ends', the strobe receiver's, the spare's and the DACs' power in the lane (the blocks bench's op holds 9 tails on rx_bias, the lane 10: eight in the data lanes' front ends, one in the spare's, one in the strobe receiver's).

The logic: 22.03 mW, celsi16_logic (both bytes) in the flow's final power report at its slow Liberty corner with OpenSTA's default activity, and 19.17 mW in mission mode (both bytes' training sequencers and PRBS checkers idle behind their clock gates, the rest at the default activity) (flow; not a simulation of the lane's traffic); it is not in the lane's energy.

## The spare's cost

Each byte's spare, lane 8, is a lane of the same cells as a data lane's: tx_bit (ser8, sstl_drv, a microbump), the channel line, rx_bit (a microbump, rx_term, vref_dac6, rx_fe, des8). Where no lane is mapped out the spare is the unused lane, and the unused lane carries generator 8's PRBS7 in every mode, mission mode too: its power in mission mode is its power with PRBS7 traffic, which the lane run measures (its own PRBS7 on lane 8 beside its neighbours). Where a lane is mapped out, the spare carries that lane's data bit and the lane mapped out the PRBS7.

The spare in the lane run (`signoff run signoff/celsi.toml`, bench lane, transistors, rx_fe extracted; row prbs_spare (<= 0 bits): tt 0, ss 0, ff 0 bits, met on the schematic):

| The spare, lane 8 | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| bits compared on the spare with its own PRBS7 (lane, transistors) | 136 | 128 | 136 |
| the spare's bit errors | 0 | 0 | 0 |
| the spare's pad eye height (mV) | 420.4 | 386.2 | 446.6 |
| the spare's pad eye width (UI) | 0.94 | 0.94 | 0.93 |
| the spare's latency, serialiser's last clock edge to its slicer's rx_sr output (ns) | 0.8543 | 1.044 | 0.7477 |

Its power is two figures, one from VDD and one from VTT, each from an ammeter of its own (benches/lane.spice, section "data bit 8": Vispare from VDD into all the spare's VDD blocks, Vittspare from VTT into its termination), beside the data lanes' ammeters: its blocks are not split, and the spare's power by kind of block is not measured (two ammeters for the spare keep the lane deck's DC operating point, docs/failures/lane-spare-ammeters-dc-op.md). The shared blocks' part of the spare (clk_buf driving its two slicers and its des8's clock inputs, rx_bias's tail for its preamp, des_div's word clock to its des8) is in those blocks' power ("Power and energy"), not here:

| The spare's power | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| the spare's blocks from VDD, all of them in one figure: ser8, sstl_drv with its near-end pad, vref_dac6, rx_fe with its far-end pad, des8 (mW) | 5.248 | 4.459 | 6.261 |
| the spare's rx_term, from VTT: VTT times the mean of its own current's magnitude (mW) | 1.777 | 1.299 | 2.395 |
| the spare's power, VDD and VTT (mW) | 7.025 | 5.758 | 8.656 |
| the same as a share of the lane's whole power, VDD and VTT (%) | 10.76 | 10.26 | 10.97 |
| the same over the lane's 16 Gb/s (pJ/bit) | 0.4391 | 0.3599 | 0.541 |

| The spare's cost in energy | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| energy per data bit, the spare's blocks left out (pJ/bit; the energy row's) | 3.744 | 3.219 | 4.528 |
| energy per data bit with the spare's blocks counted (pJ/bit) | 4.082 | 3.507 | 4.933 |
| the difference: the spare's cost per data bit (pJ/bit) | 0.3386 | 0.2884 | 0.4048 |

The device area of the spare's blocks: the sum over each block's devices of the kit device's drawn area (MOSFETs W x L x m, W being the kit's total width of the nf fingers, each W / nf wide; resistors and MIM capacitors W x L x m; diodes their junction area x m), its subcircuits expanded with their multipliers, from the schematics as committed at the lane run's commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c (`python3 -m celsi.area BLOCK --commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c`, celsi/area.py). It is the device area of the schematic, no wiring, spacing, wells, taps, guard rings or contacts: a lower bound of a layout's area, not a layout's area. rx_fe, drawn, gives its drawn cell's area (the drawn run's, DRAWN_RUN); its schematic's device area is 83.34 um2 by the same measurement.

| Block of the spare lane | In a lane | Device area each (um2) | In the lane (um2) | Of |
|---|---|---|---|---|
| ser8: ser_retime and ser_mux4 | 1 | 47.18 | 47.18 | the schematic's devices |
| sstl_drv | 1 | 81.86 | 81.86 | the schematic's devices |
| ubump_pad, the near-end and the far-end microbump | 2 | 67.6 | 135.2 | the schematic's devices |
| rx_term | 1 | 69.02 | 69.02 | the schematic's devices |
| vref_dac6 | 1 | 3599 | 3599 | the schematic's devices |
| des8 | 1 | 40.37 | 40.37 | the schematic's devices |
| rx_fe | 1 | 2119 | 2119 | the drawn cell (signoff's lvs figure of the drawn run) |
| the spare lane's blocks | | | 6091 | device area of the schematics and rx_fe's drawn cell, no wiring between them |
| CELSI16's two spare lanes | | | 12182 | the same, twice |

By kind (um2): ser8: MOSFET 47.18, resistor 0, MIM 0, diode 0 um2, 218 devices; sstl_drv: MOSFET 40.2, resistor 41.66, MIM 0, diode 0 um2, 10 devices; ubump_pad: MOSFET 0, resistor 0, MIM 41.6, diode 26 um2, 3 devices; rx_term: MOSFET 0, resistor 69.02, MIM 0, diode 0 um2, 3 devices; vref_dac6: MOSFET 95.1, resistor 2603, MIM 900, diode 0 um2, 291 devices; des8: MOSFET 40.37, resistor 0, MIM 0, diode 0 um2, 362 devices. The spare's share of the logic (the ninth PRBS7 generator and checker, the steering, the repair's registers and decision) is in celsi16_logic's area ("The logic's area and timing"), which the flow gives whole.

## The specification's rows

Every row of the locked limits (signoff/celsi.limits.toml for the lane, signoff/rx_fe.limits.toml for the
drawn receiver front end) with its figure at each corner it is run at (the worst where a corner has
several values), its status as the run's table gives it, what it was run on (the netlist column of the
run's values, and the source that the row names) and its samples.

From the run of `signoff run signoff/celsi.toml` at commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c (signoff/celsi.limits.toml):

| Row (the specification's) | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status | Run on | Samples |
|---|---|---|---|---|---|---|---|
| prbs_tt: PRBS7 bit errors at 2 Gb/s, all eight data bits, typical corner (transistors) | <= 0 bits | 0 |  |  | met on the schematic | schematic; transistors | tt 1088 bits compared of 1440 simulated |
| prbs_bits_tt: data bits compared with those sent, typical corner (transistors) | >= 1016 bits | 1088 |  |  | met on the schematic | schematic; transistors | tt 1088 bits compared of 1440 simulated |
| prbs: PRBS7 bit errors at 2 Gb/s, all eight data bits, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic | schematic; transistors | tt 1088 bits compared of 1440 simulated; ss 1024 bits compared of 1440 simulated; ff 1088 bits compared of 1440 simulated |
| prbs_bits: data bits compared with those sent, every corner (transistors) | >= 1016 bits | 1088 | 1024 | 1088 | met on the schematic | schematic; transistors | tt 1088 bits compared of 1440 simulated; ss 1024 bits compared of 1440 simulated; ff 1088 bits compared of 1440 simulated |
| eye_height: eye height at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 200 mV |  | 386.1 |  | met on the schematic | schematic; transistors, receiver front end extracted | ss 1024 bits compared of 1440 simulated |
| eye_width: eye width at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 0.65 UI |  | 0.94 |  | met on the schematic | schematic; transistors, receiver front end extracted | ss 1024 bits compared of 1440 simulated |
| eye_width_stretch: eye width at the receiver pad, stretch goal, slow corner (transistors) | >= 0.75 UI |  | 0.94 |  | met on the schematic (stretch) | schematic; transistors | ss 1024 bits compared of 1440 simulated |
| latency: serialiser's last clock edge to the slicer decision, worst bit, slow corner (transistors) | <= 1.5 ns |  | 1.044 |  | met on the schematic | schematic; transistors | ss 1024 bits compared of 1440 simulated |
| sample_offset: each slicer's sampling instant, on the strobe trim code that the logic trained on the model, from the centre of the eye at its input, absolute, worst bit and slicer, every corner (transistors) | <= 50 ps | 22.91 | 32.86 | 34.26 | met on the schematic | schematic; transistors | tt 1088 bits compared of 1440 simulated; ss 1024 bits compared of 1440 simulated; ff 1088 bits compared of 1440 simulated |
| energy: lane energy per data bit with VDD and VTT power and an eighth of the strobe path, typical corner (transistors) | <= 20 pJ/bit | 3.744 |  |  | met on the schematic | schematic; transistors | tt 1088 bits compared of 1440 simulated |
| energy_stretch: lane energy per data bit, stretch goal, typical corner (transistors) | <= 12 pJ/bit | 3.744 |  |  | met on the schematic (stretch) | schematic; transistors | tt 1088 bits compared of 1440 simulated |
| model_eye_height: model against transistors on the eye height at the receiver pad, absolute error, every corner (model and transistors) | <= 20 % | 0.205 | 0.6313 | 0.07294 | met on the schematic | schematic; model and transistors | tt 1088 bits compared of 1440 simulated; ss 1024 bits compared of 1440 simulated; ff 1088 bits compared of 1440 simulated |
| model_eye_width: model against transistors on the eye width at the receiver pad, absolute error, every corner (model and transistors) | <= 20 % | 1.064 | 1.064 | 2.151 | met on the schematic | schematic; model and transistors | tt 1088 bits compared of 1440 simulated; ss 1024 bits compared of 1440 simulated; ff 1088 bits compared of 1440 simulated |
| flow_violations: detailed-route DRC violations of the logic in the kit's stock OpenROAD flow (flow) | <= 0 violations | 0 |  |  | met | configured; flow | values tt 1 |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing (flow) | >= 5 % | 5 |  |  | met | configured; flow | values tt 1 |
| flow_word_clock: period constrained on the 125 MHz word clock (flow) | <= 8 ns | 8 |  |  | met | configured; flow | values tt 1 |
| flow_fast_clock: period constrained on the 250 MHz clock of the 16:8 stage (flow) | <= 4 ns | 4 |  |  | met | configured; flow | values tt 1 |
| slack_setup_slow: worst setup slack at the slow Liberty corner, 5% derate (flow) | >= 0 ns | 0.2164 |  |  | met | configured; flow | values tt 1 |
| slack_hold_slow: worst hold slack at the slow Liberty corner, 5% derate (flow) | >= 0 ns | 0.2033 |  |  | met | configured; flow | values tt 1 |
| slack_setup_fast: worst setup slack at the fast Liberty corner, 5% derate (flow) | >= 0 ns | 1.205 |  |  | met | configured; flow | values tt 1 |
| slack_hold_fast: worst hold slack at the fast Liberty corner, 5% derate (flow) | >= 0 ns | 0.0945 |  |  | met | configured; flow | values tt 1 |
| rx_offset: receiver input offset before trim, absolute, each slicer, worst of 30 mismatch samples at typical (transistors) | <= 25 mV | 12.07 |  |  | met on the schematic | schematic; transistors | 30 mismatch samples (the locked row's), values tt 60 |
| trim_step: largest step of the 5-bit strobe delay trim, slow corner (transistors) | <= 20 ps |  | 18.93 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_range: delay from code 0 to code 31 of the strobe delay trim, slow corner (transistors) | >= 400 ps |  | 438 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_monotonic: codes whose delay is not above the previous code's, slow corner (transistors) | <= 0 codes |  | 0 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_lost_codes: codes of the strobe delay trim, over every setting that its pins select, at which its output does not carry each edge of the strobe once (an edge missing or an edge added), every corner (transistors) | <= 0 codes |  |  |  | not measured | not run: its part is not built (Pending) | none |
| vref_below_vtt: Vref DAC: VTT less the output at code 0, every corner (transistors) | >= 120 mV | 139.3 | 128.6 | 149.6 | met on the schematic | schematic; transistors | 64 codes, values tt 1, ss 1, ff 1 |
| vref_above_vtt: Vref DAC: the output at code 63 less VTT, every corner (transistors) | >= 120 mV | 139.3 | 128.4 | 149.6 | met on the schematic | schematic; transistors | 64 codes, values tt 1, ss 1, ff 1 |
| vref_monotonic: Vref DAC: codes whose output is not above the previous code's, every corner (transistors) | <= 0 codes | 0 | 0 | 0 | met on the schematic | schematic; transistors | 64 codes, values tt 1, ss 1, ff 1 |
| channel_loss: insertion loss of the victim line at 1 GHz, 50 ohm ports, neighbours terminated (channel model) | >= 2 dB | 2.486 |  |  | met on the schematic | schematic; channel model | values tt 1 |
| word_latency: word-to-word latency in 125 MHz cycles, every corner (logic on the model) | <= 6 cycles | 5 | 5 | 5 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| training_time: word clocks to train all eight bits, Vref and strobe delay, every corner (logic on the model) | <= 4000 cycles | 3043 | 3403 | 3517 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| training_delay: trained strobe delay code from an exhaustive sweep's centre, absolute, every corner (logic on the model) | <= 1 steps | 1 | 0 | 0 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| training_vref: trained Vref code from an exhaustive sweep's centre, absolute, worst bit, every corner (logic on the model) | <= 1 steps | 0.5 | 0.5 | 0.5 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| logic_bench: failed checks of the logic's self-checking bench around the model, full byte width (logic on the model) | <= 0 checks | 131 |  |  | missed | configured; logic on the model | 76 cases of the logic bench |
| logic_timeout: an offset beyond the DAC's range ended in a flagged time-out (logic on the model) | >= 1 cases | 14 |  |  | met | configured; logic on the model | 76 cases of the logic bench |
| logic_reset: outputs of the logic that are unknown after reset, Icarus (logic) | <= 0 outputs | 0 |  |  | met | configured; logic | 76 cases of the logic bench |
| prbs_spare: PRBS7 bit errors at 2 Gb/s on the byte's spare data bit through pads and channel beside the eight, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic | schematic; transistors | tt 136 bits compared on the spare, lane 8; ss 128 bits compared on the spare, lane 8; ff 136 bits compared on the spare, lane 8 |
| repair: cases of the 16-bit lane with one dead bit (each of a byte's eight data bits and its spare in turn, dead as an open microbump) in which training does not end with that bit mapped out, the byte's bits trained and PRBS7 error-free on all sixteen data bits (logic on the model) | <= 0 cases | 0 |  |  | met | configured; logic on the model | 22 repair cases of the logic bench (the 16-bit lane's), 44 runs |
| repair_flagged: a byte with two dead bits ended in a flagged training error, with the other byte trained (logic on the model) | >= 1 cases | 2 |  |  | met | configured; logic on the model | 22 repair cases of the logic bench (the 16-bit lane's), 44 runs |
| training_time_16: word clocks to train the 16-bit lane, both bytes with their spares, Vref, strobe delay and repair, worst of the repair cases (logic on the model) | <= 4000 cycles | 3840 |  |  | met | configured; logic on the model | 22 repair cases of the logic bench (the 16-bit lane's), 44 runs |
| trim_step_setting0 (the project's row, not the specification's): largest step of the strobe delay trim on setting 0 (the short chain, the training's first), slow corner (transistors) | <= 20 ps |  | 18.93 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_range_setting0 (the project's row, not the specification's): delay from code 0 to code 31 of the strobe delay trim on setting 0, slow corner (transistors) | >= 400 ps |  | 544 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_monotonic_setting0 (the project's row, not the specification's): codes of the strobe delay trim on setting 0 whose delay is not above the previous code's, slow corner (transistors) | <= 0 codes |  | 0 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| des_bit_errors (the project's row, not the specification's): bits wrong in des8's words (dout0..dout7 at mid word period) against the PRBS7 sent, one data bit in the byte, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic | schematic; transistors | values tt 1, ss 1, ff 1 |
| des_bits (the project's row, not the specification's): bits compared in des8's words, every corner (transistors) | >= 80 bits | 88 | 88 | 88 | met on the schematic | schematic; transistors | values tt 1, ss 1, ff 1 |
| des_word_setup (the project's row, not the specification's): des8's word-register clock after the last change of the registers that it loads, least over the words, every corner (transistors) | >= 200 ps | 447.3 | 454.3 | 434.1 | met on the schematic | schematic; transistors | values tt 1, ss 1, ff 1 |
| des_word_hold (the project's row, not the specification's): the next change of the registers that des8's word register loads after its clock, least over the words, every corner (transistors) | >= 200 ps | 291.2 | 265.2 | 311.3 | met on the schematic | schematic; transistors | values tt 1, ss 1, ff 1 |
| des_bit_errors_cold (the project's row, not the specification's): as des_bit_errors, at the slow corner at -40 C (transistors) | <= 0 bits |  | 0 |  | met on the schematic | schematic; transistors | values ss 1 |
| des_bits_cold (the project's row, not the specification's): as des_bits, at the slow corner at -40 C (transistors) | >= 80 bits |  | 88 |  | met on the schematic | schematic; transistors | values ss 1 |
| des_word_setup_cold (the project's row, not the specification's): as des_word_setup, at the slow corner at -40 C (transistors) | >= 200 ps |  | 422.2 |  | met on the schematic | schematic; transistors | values ss 1 |
| des_word_hold_cold (the project's row, not the specification's): as des_word_hold, at the slow corner at -40 C (transistors) | >= 200 ps |  | 282.6 |  | met on the schematic | schematic; transistors | values ss 1 |

From the run of `signoff run signoff/rx_fe.toml` at commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c (signoff/rx_fe.limits.toml):

| Row (the specification's) | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status | Run on | Samples |
|---|---|---|---|---|---|---|---|
| decision_time: drawn receiver front end: slicing clock edge to the 50% point of its latch output, the pad alternating 10 mV above and below vref so that every decision flips its latch, worst of both slicers and both signs, every corner (extracted layout) | <= 350 ps | 243.8 | 330.9 | 185.5 | met | layout; extracted layout | values tt 1, ss 1, ff 1 |

| The drawn cell | figure |
|---|---|
| area of the drawn cell (um2; signoff's lvs figure) | 2119 |
| wiring capacitance that the extraction adds (fF; signoff's pex figure) | 249.8 |

The rows of the model (logic on the model, model and transistors) are on the preamp's input-referred noise tt 0.3797, ss 0.4549, ff 0.3461 mV rms and the sampling jitter tt 3.101, ss 4.522, ff 1.977 ps rms (blocks bench, from its block runs); the transistor lane's figures are of the bits it simulated, a count too short to show a low error rate (ngspice's devices are silent in a transient).

trim_lost_codes, which reads not measured (no bench of the run prints its figure: its part is not built,
Pending), is missed: design runs of the trim bench's deck at every setting on the present cell (`make
trim-settings`, the figures in cells/stb_trim.spice; schematic, rx_fe extracted) find setting 2 losing its
codes 19 .. 31 and setting 3 its codes 13 .. 31 at ss_125C_1v71 (32 codes) and setting 3 its code 31 at
tt_025C_1v80, against the row's 0; settings 0 and 1 keep every code at the three corners.

## The logic's area and timing

The flow bench's log `spec/flow/tt_025C_1v80/command.log` of the lane's run (the logic's top, celsi16_logic, both bytes, through the kit's stock OpenROAD flow, one run; the flow sets its own slow and fast Liberty corners):

| The logic in the flow | figure |
|---|---|
| detailed-route DRC violations | 0 |
| on-chip variation derate, early and late (%) | 5 |
| period constrained on the 125 MHz word clock (ns) | 8 |
| period constrained on the 250 MHz clock of the 16:8 stage (ns) | 4 |
| worst setup slack, slow Liberty corner (ns) | 0.2164 |
| worst hold slack, slow Liberty corner (ns) | 0.2033 |
| worst setup slack, fast Liberty corner (ns) | 1.205 |
| worst hold slack, fast Liberty corner (ns) | 0.0945 |
| standard-cell area (um2) | 196410 |
| core area (um2) | 405794 |
| cell instances | 25212 |
| power, the flow's final power report at its slow corner, OpenSTA's default activity (mW) | 22.03 |
| power at the slow corner in mission mode: both bytes' training sequencers and PRBS checkers idle, their clock gates' enables low (mW) | 19.17 |
| the flow's CPU time, user and system, summed over its steps' logs (minutes) | 192.3 |
| the flow's wall time, its steps' elapsed times summed (minutes) | 61.81 |
| the flow's time: its steps' elapsed times, as each step's log states them, added up (minutes) | 61.8 |

The rows: row flow_violations (<= 0 violations): tt 0 violations, met; row flow_derate (>= 5 %): tt 5 %, met; row flow_word_clock (<= 8 ns): tt 8 ns, met; row flow_fast_clock (<= 4 ns): tt 4 ns, met; row slack_setup_slow (>= 0 ns): tt 0.2164 ns, met; row slack_hold_slow (>= 0 ns): tt 0.2033 ns, met; row slack_setup_fast (>= 0 ns): tt 1.205 ns, met; row slack_hold_fast (>= 0 ns): tt 0.0945 ns, met.

The logic's cells and flip-flops in its own quick synthesis (`make synth`: yosys flattened, abc on the typical Liberty, OpenSTA at the slow corner with ideal clocks), module by module, are in docs/logic.md, "Size and timing", of the same commit; the flow's own count is its cell instances above (its tap cells, the repair's buffers and the antenna diodes among them).

## Pending

From signoff/pending as committed at the run's commit 6cac7402877cf5744e6c913c1dc3f2d5430c879c (git show).

| Pending | Reason |
|---|---|
| celsi:spec:logic_bench | unmet: 131 failed checks in 15 of the 196 (case, phase) runs of the bench logic (`python3 -m celsi.logic_bench`, 76 byte cases and 22 cases of the 16-bit lane's repair at wclk phases 1.625 and 3.625 ns; logic on the model) on the logic with the DAC-end test by width (`SIGNOFF_DIR=... LOGIC_JOBS=6 python3 -m celsi.logic_bench`, a design run; the same figures are expected in CI's run), the training sequencer rebuilt on whole PRBS7 periods, after four recorded attempts on it (docs/attempts/logic_bench.md, second part); every miss is listed with its cause in tests/cases/logic_misses.txt (listed_misses 15, new_misses 0): logic_offset_wide (both phases: the window sweep's run is wider than the widest-window run), logic_table_edge_hole_both and _vref (1.625 ns: a sparse failing code inside a window that the two-code scans step over), logic_table_edge_lens_both_r256 (both: a code erring at 1/256 passes a 512-bit confirmation), logic_table_no_run and logic_table_no_run_late (both: sparse errors eight codes deep, the walks reach the Vref bound), logic_class_sparse_edge_narrow (3.625 ns: the first setting's touch points now run until every judged bit has failed, and the later points fall on other sparse errors), logic_offset_edge_ss_wide (both: two eyes in the trim's range at ss_125C_1v71 setting 0, the touch test moves on the second's full windows at delay code 31 where the sweep's rule keeps setting 0), logic_offset_edge_tt_cut (both: an offset of +165 mV, just beyond the DAC's range, where the trim's end cuts the eye at every setting: the DAC-end test by width is not made and the bit ends unflagged); and the specification's requirement that an offset beyond the DAC's range end in a flagged time-out is not met in a band just beyond each end of the DAC's range: design runs of the training's rule flag from +150 / +130 / +150 mV and -140 / -130 / -150 mV at tt / ss / ff (the DAC's ends +-139, +128 / -129, +-150 mV; up to 11 / 7 / 15 mV unflagged beyond them, and a skew of +30 ps flags a bit one to two codes inside the range), after five recorded attempts (docs/attempts/dac_end_band.md) |
| celsi:spec:trim_lost_codes | not built, and missed in design runs: the blocks bench runs the strobe trim at the codes of its strobe block runs and prints no trim_lost_codes (codes of every setting that the trim's pins select at which its output does not carry each edge of the strobe once); design runs of the trim bench's deck at every setting on the present cell (the figures in cells/stb_trim.spice; transistors, rx_fe extracted) found setting 2 losing its codes 19 .. 31 (13 codes) and setting 3 its codes 13 .. 31 (19 codes) at ss_125C_1v71 and setting 3 its code 31 at tt_025C_1v80 (32 and 1 codes, against the row's 0), and the blocks bench's strobe runs at tt_025C_1v80 setting 3's code 24 (its second run), so that the model carries setting 3's sixteen codes with t3 set as lost there; settings 0 and 1 keep every code at the three corners, and setting 0 every code at ss, -40 C, 1.71 V too (no row there; cells/stb_trim.spice); the part to build: the trim made to keep the clock at every code of every setting, the blocks bench's runs of every code of every setting and the figure |
| celsi16_flow | not built: CI's flow bench takes the byte logic with its spare, celsi_logic #(.BITS(9)), the block that celsi16_logic instantiates twice, not celsi16_logic itself: celsi16_logic's flow (`make flow16`, a design run on three threads on the repair's first RTL) routed with no violation but missed setup at the slow corner by 1.24 ns (the 8:16 stage's half-clock path, since moved to clk125) and took 72 wall and 171 CPU minutes, some 54 minutes in CI, which would take CI past the 60 minutes that half its limit allows; the part to build: celsi16_logic through the flow within CI's time (one byte placed and routed as a block and placed twice, or a flow that holds its time), its bus's read paths (-0.30 ns from bus_addr in that run) closed |
| byte_loads_nine_lanes | not built: the benches that stand in for the byte's loads on the strobe's clocks and the preamps' bias (benches/model/stb_net.spice and stb_codes.spice, which fit the model's strobe; benches/trim.spice; benches/decide.spice of signoff/rx_fe.toml; benches/loads/byte_clock_load.spice; pa_ac's tails; celsi.margins' transistor points) still load clk_e, clk_o and nbias with the eight data lanes, while the lane carries nine (the spare): in the lane, whose every block is in place, the sample offset at ss_125C_1v71 rose from 44.81 to 49.77 ps (row sample_offset, limit 50; `signoff sim signoff/celsi.toml lane` at each corner on the lane with its spare; 35.79 ps in the run of .ci/run on a clean clone of 17b1f44, des_div rebuilt, where the model trained code 14 there, not 15; 32.86 ps in that of e1b6cd9, on the present stb_trim, code 14); the part to build: every such bench loaded with the nine lanes, and the rows taken again |
