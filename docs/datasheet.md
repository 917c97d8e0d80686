<!-- written by python3 -m celsi.datasheet LANE_RUN README.md --drawn DRAWN_RUN --sheet docs/datasheet.md from datasheet.template.md; rerun it to change this file, which is never edited by hand -->
# CELSI datasheet

Written by `python3 -m celsi.datasheet LANE_RUN README.md --drawn DRAWN_RUN --sheet docs/datasheet.md` from the template docs/datasheet.template.md and the two whole sign-off runs below (LANE_RUN and DRAWN_RUN, each run's folder, which signoff writes as build/signoff/NAME of the clone that ran it); the same command writes the README's results tables from the same runs. Every figure here is taken from those runs' tables, command logs and reports, except the corners (the locked limits file's) and the design's counts (codes of the trim and the DAC, the nine preamps, the lane's 16 Gb/s).

| Run | Command | Verdict | report.json's fields | Commit |
|---|---|---|---|---|
| the lane (signoff/celsi.toml), LANE_RUN | `signoff run signoff/celsi.toml` | SIGNOFF OPEN | version 1.4, name celsi, verdict OPEN, release False | 890193d8df91c4cdc332d393c46f18c5fb1d7184 |
| the drawn receiver front end (signoff/rx_fe.toml), DRAWN_RUN | `signoff run signoff/rx_fe.toml` | SIGNOFF PASS | version 1.4, name rx_fe, verdict PASS, release False | 890193d8df91c4cdc332d393c46f18c5fb1d7184 |

Only SIGNOFF PASS is signed off; SIGNOFF OPEN says that all that failed is on the pending list (the last section).

## What CELSI is

CELSI is hard IP for a logic die that reads and writes stacked memory across a silicon interposer: one
low-latency, single-ended byte lane of eight data bits and one forwarded strobe at 2 Gb/s per pin, on
SKY130 at 1.8 V +-5% from -40 to 125 C. Each pin carries SSTL_2-style signalling at 1.8 V: a push-pull
driver behind a 300 ohm series resistor, 100 ohm termination to VTT = VDD/2 at the far end (VTT supplied
by the bench), and a differential-pair receiver against a per-bit Vref from a 6-bit DAC of kit resistors.
Two StrongARM slicers a bit, clocked at half rate on the strobe's rise and fall, take the bits; the strobe
crosses a replica of the data path in place of a DLL (the same drawn receiver front end as a data bit's)
and is placed at mid-eye by a 5-bit switched-load trim whose 2-bit setting (a shorter or longer chain, a
coarse step, a larger range) the training chooses, so that the eye's whole window lies inside the trim's
codes at each corner. SystemVerilog logic (125 MHz, a 16-bit word a data bit, 16:8 and 8:16 stages at 250 MHz) trains
each bit's Vref and the byte's strobe delay, and holds PRBS7 generators and checkers and a register
block. The channel is the project's own RLGC model of a 3 mm interposer line between two neighbours; no
compliance with a standard is claimed.

The corners (the locked limits file's); the sheet's cells name them by their process, tt, ss and ff:

| Corner | Process | VDD (V) | Temperature (C) | Kit resistors and capacitors | VTT (V) |
|---|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.8 | 25 | typ | 0.9 |
| ss_125C_1v71 | ss | 1.71 | 125 | high | 0.855 |
| ff_n40C_1v89 | ff | 1.89 | -40 | low | 0.945 |

## Pins

### The analog lane (transistor blocks, cells/ and lane/)

One supply, vdd (1.8 V +-5%) and vss; vtt = vdd / 2 is the bench's termination supply. The levels above
the leaf blocks are lane/tx_bit.spice, lane/rx_bit.spice (one of each a data bit), lane/tx_strobe.spice and
lane/rx_strobe.spice (the strobe), with des_div the byte's one word clock.

| Pin | Direction | Of | What it is |
|---|---|---|---|
| `d0` .. `d7` | in | tx_bit (each data bit) | the bit's 8-bit word at 250 MHz from the logic's ser_d, d0 sent first |
| `clk250` | in | tx_bit | 250 MHz clock of ser_retime (the bench's, through 50 ohm) |
| `ph0` `ph90` `ph180` `ph270` | in | tx_bit, tx_strobe | four 500 MHz phases, 500 ps apart, from the bench; their edges are the serialiser's last clock edges |
| `pad` | out (tx), in (rx) | tx_bit, rx_bit, tx_strobe, rx_strobe | the microbump (ubump_pad) at each end of the line |
| `vtt` | supply | rx_bit, rx_strobe | termination supply of rx_term (100 ohm); the strobe's preamp also takes it as its reference |
| `b0` .. `b5` | in | rx_bit | the bit's 6-bit Vref code from the logic's vref_code, b0 the LSB |
| `t0` .. `t4` | in | rx_strobe | the byte's 5-bit strobe delay code from the logic's delay_code, t0 the LSB |
| `s0` `s1` | in | rx_strobe | the strobe trim's setting (range and coarse step) from the logic's trim_setting, s0 the LSB |
| `clk_e` `clk_o` | out (rx_strobe), in (rx_bit) | rx_strobe, rx_bit, des_div | the strobe's true and complement from clk_buf: slicer E on the strobe's rise, slicer O on its fall |
| `nbias` | in | rx_bit, rx_strobe | the preamps' tail bias from rx_bias, shared by the nine preamps of the byte |
| `dout0` .. `dout7` | out | rx_bit | des8's 8-bit word to the logic's des_d, dout0 the oldest |
| `wclk` | in (rx_bit), out (des_div) | rx_bit, des_div | the byte's word clock, clk_e / 4, to the eight des8 and the logic |
| `rst` | in | des_div | sets the word clock's phase; the logic's des_rst |
| `vdd` `vss` | supply | every block | the one 1.8 V supply and ground |
| `vdd_ser` `vdd_drv` | supply | tx_bit | vdd, in two pins: ser8's, and sstl_drv's with its pad's (one supply on the die; the lane deck takes each through its own ammeter for the power by block) |
| `vdd_fe` `vdd_dac` `vdd_des` | supply | rx_bit | vdd, in three pins: rx_fe's with its pad's, vref_dac6's and des8's |
| `vdd_trim` `vdd_clk` | supply | rx_strobe | vdd, in two pins more beside its `vdd` (the pad's, rx_fe's and stb_buf's): stb_trim's and clk_buf's |

### The logic (rtl/celsi_logic.sv)

| Port | Direction | Width | Clock | What it is |
|---|---|---|---|---|
| `clk125` | in | 1 | | word clock, 125 MHz; rises with every other clk250 rising edge |
| `clk250` | in | 1 | | clock of the 16:8 and 8:16 stages, 250 MHz, from the same source |
| `rst` | in | 1 | | active high, asynchronous; released inside on each clock's own edges |
| `tx_data` | in | 128 | clk125 | mission words: data bit i's 16-bit word is tx_data[16i +: 16], bit 0 sent first |
| `rx_data` | out | 128 | clk125 | received words, aligned, in every mode |
| `ser_d` | out | 64 | clk250 | to the eight ser8: bit i's word ser_d[8i +: 8], ser_d[8i] = d0 |
| `stb_q` | out | 4 | | the strobe's fixed 1010 (q0 first) |
| `wclk` | in | 1 | | des_div's word clock (clk_e / 4, 250 MHz, unknown phase); its falling edge writes the crossing |
| `des_d` | in | 64 | wclk | the eight des8 words: bit i's des_d[8i +: 8], des_d[8i] = dout0 |
| `des_rst` | out | 1 | clk125 | des_div's reset, held 16 word clocks after reset and after a receiver restart |
| `vref_code` | out | 48 | clk125 | per-bit Vref codes, bit i's vref_code[6i +: 6] |
| `delay_code` | out | 5 | clk125 | the strobe delay code |
| `trim_setting` | out | 2 | clk125 | the strobe trim's setting, to rx_strobe's s0 (trim_setting[0]) and s1 |
| `bus_addr` | in | 6 | clk125 | register address |
| `bus_wdata` | in | 16 | clk125 | write data |
| `bus_wr` | in | 1 | clk125 | write strobe, one clock |
| `bus_rd` | in | 1 | clk125 | read strobe, one clock |
| `bus_rdata` | out | 16 | clk125 | read data, valid on the clock after bus_rd, held until the next read |
| `train_busy` | out | 1 | clk125 | training busy |
| `train_done` | out | 1 | clk125 | training done |

### Modes and registers (rtl/celsi_regs.sv)

CTRL's mode: 0 mission (tx_data to rx_data), 1 PRBS (each bit's PRBS7 generator, x^7 + x^6 + 1, its own
seed; the checkers count errors against a free-running reference once locked and by the self-synchronising
check while unlocked, so that a dead bit never reads 0; clear the counts after switching to PRBS mode), 2
train (the generator, or the alignment word while training aligns). Training starts on CTRL's start pulse in any mode; while it is
busy, writes to DELAY, VREF and SLIP are ignored and the codes come from the sequencer; at its end the
registers take the trained codes. After reset: mode 0, Vref 32 on every bit, delay 16, slips 0.
RW: read and write; RO: read only; P: write 1 for a one-clock pulse (reads 0).

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL | RW [1:0] mode; P [2] start training; P [3] clear the error counts; P [4] restart the receiver (des_div's rst and the crossing, 16 word clocks) |
| 0x01 | STATUS | RO [0] training busy, [1] done, [2] a delay phase's bound (the trained delay a fallback) or the delay walk's point bound, [3] a Vref phase's bound or a Vref walk's point bound, [4] alignment time-out, [5] a bit flagged, [6] receive crossing running, [7] eye cut (the confirmed delay window touches delay code 0 or 31 at the trained setting with every trained window passing there), [8] no common eye (no delay code at which every bit passes its confirmed start edges, or a bit alive with no start window: the delay falls back to 15) |
| 0x02 | DELAY | RW [4:0] strobe delay code, [6:5] the strobe trim's setting (trim_setting, to the trim's s1 s0) |
| 0x03 | BIT_TO | RO [7:0] per-bit time-out flags of the last training |
| 0x04 | TRAIN_WC | RO [15:0] word clocks of the last training, start to done |
| 0x05 | RUN | RO [4:0] first code and [10:5] length of the confirmed delay window (0 where none was confirmed) |
| 0x06 | RUN_M | RO [6:0] the smallest confirmed Vref window of the trained bits at the trained delay |
| 0x07 | LOCK | RO [7:0] each bit's PRBS7 checker locked on its free-running reference (the checkers run in PRBS mode and while training is busy) |
| 0x08 + i | VREF_i | RW [5:0] Vref code of data bit i |
| 0x10 + i | SLIP_i | RW [3:0] word alignment of data bit i |
| 0x18 + i | ERR_i | RO [15:0] errors of data bit i since the last clear, PRBS mode, of every word checked: one a wrong bit against the locked reference, by the self-synchronising check while unlocked (16 a word for a stuck or inverted bit), saturating |
| 0x20 + i | LOL_i | RO [15:0] losses of lock of data bit i's checker since the last clear, PRBS mode, saturating |
| 0x28 | DEAD | RO [7:0] each data bit that passed no point of the last training, at any setting it tried: the bit for a lane repair to map out |

## What changed, and why

The specification's change list, each change with the figures of the run that show its effect.

| Change | Why | What the run shows |
|---|---|---|
| One 1.8 V supply for the blocks and the signalling | removes the level converter and its delay | serialiser's last clock edge to the slicer decision, worst bit (lane, transistors): tt 0.8649, ss 1.053, ff 0.7438 ns; row latency (<= 1.5 ns): ss 1.053 ns, met on the schematic |
| A 300 ohm source (driver legs and res_high_po) into a 100 ohm termination to VTT | gives about 450 mVpp at the pad from the 1.8 V driver | driver source impedance, pull-up tt 300.8, ss 357.5, ff 252.8 ohm, pull-down tt 301.3, ss 364, ff 248.9 ohm; termination tt 99.98, ss 119.1, ff 83.93 ohm (blocks bench, DC load lines, transistors); settled swing at the receiver pad (pad_high_v less pad_low_v, blocks bench's driver steps): tt 422.6, ss 395.8, ff 448.9 mVpp; eye height at the receiver pad, worst bit (lane): tt 420.5, ss 386.4, ff 446.5 mV; row eye_height (>= 200 mV): ss 386.4 mV, met on the schematic |
| Microbump pads, 120 fF of pad and ESD | the dies meet through the interposer's microbumps, whose pad and ESD load the line at each end | pad capacitance (blocks bench, AC at 1 GHz, transistors): tt 119.8, ss 138, ff 102.7 fF; eye width at the receiver pad, worst bit (lane): tt 0.94, ss 0.94, ff 0.93 UI; row eye_width (>= 0.65 UI): ss 0.94 UI, met on the schematic |
| No DLL: the strobe crosses a replica of the data path (the final mux with a fixed 1010, the driver, the line and the receiver), and a 5-bit switched-load trim places it at mid-eye | the strobe's delay is made of the same blocks as the data's, so the two move together over process, supply and temperature; the trim and the training take out what is left | row trim_range (>= 400 ps): ss 424.7 ps, met on the schematic; row trim_step (<= 20 ps): ss 17.68 ps, met on the schematic; row trim_monotonic (<= 0 codes): ss 0 codes, met on the schematic; the strobe path's delay from code 0 to 31 with its real loads (blocks bench): tt 464.2, ss 628.9, ff 297.9 ps; duty error, clk_o against clk_e, worst code: tt 96.86, ss 112, ff 49.3 ps; supply sensitivity of the strobe path: tt -0.6822, ss -0.9183, ff -0.3857 ps/mV; row sample_offset (<= 50 ps): tt 24.12, ss 44.81, ff 31.34 ps, met on the schematic |

## Latency

| Latency | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| serialiser's last clock edge (the ser_mux4 phase edge that launches a bit) to the 50% point of its slicer's rx_sr output, worst bit (lane, transistors; ns) | 0.8649 | 1.053 | 0.7438 |
| word to word, tx_data to rx_data, mission mode (logic on the model; 125 MHz cycles) | 5 | 5 | 5 |
| word to word in ns: cycles times the word clock's period that the flow constrains, 8 ns | 40 | 40 | 40 |

The rows: row latency (<= 1.5 ns): ss 1.053 ns, met on the schematic; row word_latency (<= 6 cycles): tt 5, ss 5, ff 5 cycles, met on the schematic. The word latency is the blocks bench's, from the logic trained on the model of that corner's block runs; a figure of the model, not of the transistor lane, on the preamp's input-referred noise tt 0.3797, ss 0.4549, ff 0.3461 mV rms and the sampling jitter tt 3.411, ss 4.591, ff 1.928 ps rms (blocks bench, from its block runs).

## Power and energy

| Energy and power | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| lane energy per data bit: VDD power plus VTT times the mean of its current's magnitude, of the eight data bits and the whole strobe path, over 16 Gb/s (lane, transistors; pJ/bit) | 3.692 | 3.176 | 4.477 |
| the lane's VDD and VTT power together: that energy times 16 Gb/s (mW) | 59.07 | 50.81 | 71.64 |
| a preamp's tail current at its operating point (blocks bench, op of rx_fe with the nine tails on rx_bias, transistors; uA) | 238.8 | 190.4 | 300.9 |
| the 9 preamps' tails from VDD: 9 times VDD times that current (mW) | 3.868 | 2.93 | 5.118 |
| a Vref DAC's supply current from VDD, the least of its 64 codes (blocks bench's DAC run, op of each code, loaded by rx_fe, transistors; uA) | 74.96 | 59.39 | 94.32 |
| the same, the largest of its 64 codes (uA) | 74.96 | 59.41 | 94.32 |
| the 8 DACs from VDD at the largest: 8 times VDD times that current (mW) | 1.079 | 0.8128 | 1.426 |

The rows: row energy (<= 20 pJ/bit): tt 3.692 pJ/bit, met on the schematic; row energy_stretch (<= 12 pJ/bit): tt 3.692 pJ/bit, met on the schematic (stretch). The energy row is judged at the typical corner; the lane's log prints the same figure at the other two corners, which no row judges.

Power by block in the running lane (lane, transistors, rx_fe extracted, on the trained codes, PRBS7 on every data bit beside its two neighbours): the byte's blocks share one VDD and one VTT in the lane deck, and each kind of block takes its supply through a 0 V source of its own in its own branch (benches/lane.spice, section "supplies"); the lane checks that each supply's current is the sum of its ammeters' at every time point, and takes each block's mean power over the same window as the energy (one whole PRBS7 period after the settling time). The figures are the byte's: every data bit's block of the eight together, and the strobe's blocks once. The bench sources (the neighbours, the clocks' and words' sources, the left-out bits' loads in each of the lane's two parts) are not counted. VTT is one figure for the nine terminations, as the energy counts it (VTT spends what it sinks as what it sources: the magnitude is of the sum of the nine lines' currents, which is not the sum of their magnitudes).

| Power by block (mW) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| the eight serialisers, ser8 (ser_retime and ser_mux4), from VDD | 3.426 | 3.244 | 3.637 |
| the eight drivers, sstl_drv, with their near-end pads, from VDD | 21.17 | 17.07 | 26.58 |
| the nine terminations, rx_term (eight data lines and the strobe's), from VTT: VTT times the mean of its current's magnitude | 4.071 | 3 | 5.506 |
| the eight Vref DACs, vref_dac6, from VDD | 1.079 | 0.8124 | 1.426 |
| the eight receiver front ends, rx_fe (preamp, two slicers, their latches), with their far-end pads, from VDD | 10.45 | 9.067 | 12.14 |
| the eight deserialisers, des8, from VDD | 5.75 | 5.354 | 6.21 |
| the strobe's transmitter, tx_strobe (ser_mux4 on 1010, sstl_drv, pad), from VDD | 3.725 | 3.16 | 4.487 |
| the strobe's receiver: its pad, rx_fe and stb_buf, from VDD | 3.025 | 2.417 | 3.835 |
| the strobe delay trim, stb_trim, from VDD | 2.381 | 3.073 | 3.406 |
| clk_buf, which drives clk_e and clk_o to the byte's sixteen slicers and eight deserialisers, from VDD | 3.634 | 3.311 | 3.984 |
| rx_bias, the nine preamps' tail bias, from VDD | 0.1172 | 0.08901 | 0.1548 |
| des_div, the byte's word clock, from VDD | 0.2406 | 0.218 | 0.2688 |
| VDD, the blocks' sum | 55 | 47.81 | 66.13 |
| VDD and VTT, the lane's whole power | 59.07 | 50.81 | 71.64 |

| The same as energy per data bit: each power over the lane's 16 Gb/s (pJ/bit) | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| the eight serialisers, ser8 (ser_retime and ser_mux4), from VDD | 0.2141 | 0.2028 | 0.2273 |
| the eight drivers, sstl_drv, with their near-end pads, from VDD | 1.323 | 1.067 | 1.661 |
| the nine terminations, rx_term (eight data lines and the strobe's), from VTT: VTT times the mean of its current's magnitude | 0.2544 | 0.1875 | 0.3441 |
| the eight Vref DACs, vref_dac6, from VDD | 0.06745 | 0.05077 | 0.08912 |
| the eight receiver front ends, rx_fe (preamp, two slicers, their latches), with their far-end pads, from VDD | 0.6532 | 0.5667 | 0.7588 |
| the eight deserialisers, des8, from VDD | 0.3594 | 0.3346 | 0.3881 |
| the strobe's transmitter, tx_strobe (ser_mux4 on 1010, sstl_drv, pad), from VDD | 0.2328 | 0.1975 | 0.2804 |
| the strobe's receiver: its pad, rx_fe and stb_buf, from VDD | 0.189 | 0.1511 | 0.2397 |
| the strobe delay trim, stb_trim, from VDD | 0.1488 | 0.1921 | 0.2129 |
| clk_buf, which drives clk_e and clk_o to the byte's sixteen slicers and eight deserialisers, from VDD | 0.2271 | 0.2069 | 0.249 |
| rx_bias, the nine preamps' tail bias, from VDD | 0.007324 | 0.005563 | 0.009675 |
| des_div, the byte's word clock, from VDD | 0.01504 | 0.01362 | 0.0168 |
| VDD, the blocks' sum | 3.437 | 2.988 | 4.133 |
| the lane's energy per data bit | 3.692 | 3.176 | 4.477 |

The static figures above check two steady loads: the nine preamps' tails and the eight DACs, each at its operating point in a block run, are part of the front ends', the strobe receiver's and the DACs' power in the lane.

The logic: 22.45 mW, the flow's final power report at its slow Liberty corner with OpenSTA's default activity, and 18.83 mW in mission mode (the training sequencer and the eight PRBS checkers idle behind their clock gates, the rest at the default activity) (flow; not a simulation of the lane's traffic); it is not in the lane's energy.

## The specification's rows

Every row of the locked limits (signoff/celsi.limits.toml for the lane, signoff/rx_fe.limits.toml for the
drawn receiver front end) with its figure at each corner it is run at (the worst where a corner has
several values), its status as the run's table gives it, what it was run on (the netlist column of the
run's values, and the source that the row names) and its samples.

From the run of `signoff run signoff/celsi.toml` at commit 890193d8df91c4cdc332d393c46f18c5fb1d7184 (signoff/celsi.limits.toml):

| Row (the specification's) | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status | Run on | Samples |
|---|---|---|---|---|---|---|---|
| prbs_tt: PRBS7 bit errors at 2 Gb/s, all eight data bits, typical corner (transistors) | <= 0 bits | 0 |  |  | met on the schematic | schematic; transistors | tt 1088 bits compared of 1280 simulated |
| prbs_bits_tt: data bits compared with those sent, typical corner (transistors) | >= 1016 bits | 1088 |  |  | met on the schematic | schematic; transistors | tt 1088 bits compared of 1280 simulated |
| prbs: PRBS7 bit errors at 2 Gb/s, all eight data bits, every corner (transistors) | <= 0 bits | 0 | 0 | 0 | met on the schematic | schematic; transistors | tt 1088 bits compared of 1280 simulated; ss 1024 bits compared of 1280 simulated; ff 1088 bits compared of 1280 simulated |
| prbs_bits: data bits compared with those sent, every corner (transistors) | >= 1016 bits | 1088 | 1024 | 1088 | met on the schematic | schematic; transistors | tt 1088 bits compared of 1280 simulated; ss 1024 bits compared of 1280 simulated; ff 1088 bits compared of 1280 simulated |
| eye_height: eye height at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 200 mV |  | 386.4 |  | met on the schematic | schematic; transistors, receiver front end extracted | ss 1024 bits compared of 1280 simulated |
| eye_width: eye width at the receiver pad, worst data bit, slow corner (transistors, receiver front end extracted) | >= 0.65 UI |  | 0.94 |  | met on the schematic | schematic; transistors, receiver front end extracted | ss 1024 bits compared of 1280 simulated |
| eye_width_stretch: eye width at the receiver pad, stretch goal, slow corner (transistors) | >= 0.75 UI |  | 0.94 |  | met on the schematic (stretch) | schematic; transistors | ss 1024 bits compared of 1280 simulated |
| latency: serialiser's last clock edge to the slicer decision, worst bit, slow corner (transistors) | <= 1.5 ns |  | 1.053 |  | met on the schematic | schematic; transistors | ss 1024 bits compared of 1280 simulated |
| sample_offset: each slicer's sampling instant, on the strobe trim code that the logic trained on the model, from the centre of the eye at its input, absolute, worst bit and slicer, every corner (transistors) | <= 50 ps | 24.12 | 44.81 | 31.34 | met on the schematic | schematic; transistors | tt 1088 bits compared of 1280 simulated; ss 1024 bits compared of 1280 simulated; ff 1088 bits compared of 1280 simulated |
| energy: lane energy per data bit with VDD and VTT power and an eighth of the strobe path, typical corner (transistors) | <= 20 pJ/bit | 3.692 |  |  | met on the schematic | schematic; transistors | tt 1088 bits compared of 1280 simulated |
| energy_stretch: lane energy per data bit, stretch goal, typical corner (transistors) | <= 12 pJ/bit | 3.692 |  |  | met on the schematic (stretch) | schematic; transistors | tt 1088 bits compared of 1280 simulated |
| model_eye_height: model against transistors on the eye height at the receiver pad, absolute error, every corner (model and transistors) | <= 20 % | 0.1582 | 0.5535 | 0.08062 | met on the schematic | schematic; model and transistors | tt 1088 bits compared of 1280 simulated; ss 1024 bits compared of 1280 simulated; ff 1088 bits compared of 1280 simulated |
| model_eye_width: model against transistors on the eye width at the receiver pad, absolute error, every corner (model and transistors) | <= 20 % | 1.064 | 1.064 | 2.151 | met on the schematic | schematic; model and transistors | tt 1088 bits compared of 1280 simulated; ss 1024 bits compared of 1280 simulated; ff 1088 bits compared of 1280 simulated |
| flow_violations: detailed-route DRC violations of the logic in the kit's stock OpenROAD flow (flow) | <= 0 violations | 0 |  |  | met | configured; flow | values tt 1 |
| flow_derate: on-chip variation derate applied, early and late, in the flow's timing (flow) | >= 5 % | 5 |  |  | met | configured; flow | values tt 1 |
| flow_word_clock: period constrained on the 125 MHz word clock (flow) | <= 8 ns | 8 |  |  | met | configured; flow | values tt 1 |
| flow_fast_clock: period constrained on the 250 MHz clock of the 16:8 stage (flow) | <= 4 ns | 4 |  |  | met | configured; flow | values tt 1 |
| slack_setup_slow: worst setup slack at the slow Liberty corner, 5% derate (flow) | >= 0 ns | 0.0828 |  |  | met | configured; flow | values tt 1 |
| slack_hold_slow: worst hold slack at the slow Liberty corner, 5% derate (flow) | >= 0 ns | 0.161 |  |  | met | configured; flow | values tt 1 |
| slack_setup_fast: worst setup slack at the fast Liberty corner, 5% derate (flow) | >= 0 ns | 1.25 |  |  | met | configured; flow | values tt 1 |
| slack_hold_fast: worst hold slack at the fast Liberty corner, 5% derate (flow) | >= 0 ns | 0.0745 |  |  | met | configured; flow | values tt 1 |
| rx_offset: receiver input offset before trim, absolute, each slicer, worst of 30 mismatch samples at typical (transistors) | <= 25 mV | 12.07 |  |  | met on the schematic | schematic; transistors | 30 mismatch samples (the locked row's), values tt 60 |
| trim_step: largest step of the 5-bit strobe delay trim, slow corner (transistors) | <= 20 ps |  | 17.68 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_range: delay from code 0 to code 31 of the strobe delay trim, slow corner (transistors) | >= 400 ps |  | 424.7 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_monotonic: codes whose delay is not above the previous code's, slow corner (transistors) | <= 0 codes |  | 0 |  | met on the schematic | schematic; transistors | 32 codes, values ss 1 |
| trim_lost_codes: codes of the strobe delay trim, over every setting that its pins select, at which its output does not carry each edge of the strobe once (an edge missing or an edge added), every corner (transistors) | <= 0 codes |  |  |  | not measured | not run: its part is not built (Pending) | none |
| vref_below_vtt: Vref DAC: VTT less the output at code 0, every corner (transistors) | >= 120 mV | 139.3 | 128.6 | 149.6 | met on the schematic | schematic; transistors | 64 codes, values tt 1, ss 1, ff 1 |
| vref_above_vtt: Vref DAC: the output at code 63 less VTT, every corner (transistors) | >= 120 mV | 139.3 | 128.4 | 149.6 | met on the schematic | schematic; transistors | 64 codes, values tt 1, ss 1, ff 1 |
| vref_monotonic: Vref DAC: codes whose output is not above the previous code's, every corner (transistors) | <= 0 codes | 0 | 0 | 0 | met on the schematic | schematic; transistors | 64 codes, values tt 1, ss 1, ff 1 |
| channel_loss: insertion loss of the victim line at 1 GHz, 50 ohm ports, neighbours terminated (channel model) | >= 2 dB | 2.486 |  |  | met on the schematic | schematic; channel model | values tt 1 |
| word_latency: word-to-word latency in 125 MHz cycles, every corner (logic on the model) | <= 6 cycles | 5 | 5 | 5 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| training_time: word clocks to train all eight bits, Vref and strobe delay, every corner (logic on the model) | <= 4000 cycles | 3010 | 3443 | 3483 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| training_delay: trained strobe delay code from an exhaustive sweep's centre, absolute, every corner (logic on the model) | <= 1 steps | 0 | 0 | 0 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| training_vref: trained Vref code from an exhaustive sweep's centre, absolute, worst bit, every corner (logic on the model) | <= 1 steps | 0.5 | 0.5 | 0.5 | met on the schematic | schematic; logic on the model | values tt 1, ss 1, ff 1 |
| logic_bench: failed checks of the logic's self-checking bench around the model, full byte width (logic on the model) | <= 0 checks | 98 |  |  | missed | configured; logic on the model | 68 cases of the logic bench |
| logic_timeout: an offset beyond the DAC's range ended in a flagged time-out (logic on the model) | >= 1 cases | 8 |  |  | met | configured; logic on the model | 68 cases of the logic bench |
| logic_reset: outputs of the logic that are unknown after reset, Icarus (logic) | <= 0 outputs | 0 |  |  | met | configured; logic | 68 cases of the logic bench |
| prbs_spare: PRBS7 bit errors at 2 Gb/s on the byte's spare data bit through pads and channel beside the eight, every corner (transistors) | <= 0 bits |  |  |  | not measured | not run: its part is not built (Pending) | none |
| repair: cases of the 16-bit lane with one dead bit (each of a byte's eight data bits and its spare in turn, dead as an open microbump) in which training does not end with that bit mapped out, the byte's bits trained and PRBS7 error-free on all sixteen data bits (logic on the model) | <= 0 cases |  |  |  | not measured | not run: its part is not built (Pending) | none |
| repair_flagged: a byte with two dead bits ended in a flagged training error, with the other byte trained (logic on the model) | >= 1 cases |  |  |  | not measured | not run: its part is not built (Pending) | none |
| training_time_16: word clocks to train the 16-bit lane, both bytes with their spares, Vref, strobe delay and repair, worst of the repair cases (logic on the model) | <= 4000 cycles |  |  |  | not measured | not run: its part is not built (Pending) | none |

From the run of `signoff run signoff/rx_fe.toml` at commit 890193d8df91c4cdc332d393c46f18c5fb1d7184 (signoff/rx_fe.limits.toml):

| Row (the specification's) | Limit | tt_025C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status | Run on | Samples |
|---|---|---|---|---|---|---|---|
| decision_time: drawn receiver front end: slicing clock edge to the 50% point of its latch output, the pad alternating 10 mV above and below vref so that every decision flips its latch, worst of both slicers and both signs, every corner (extracted layout) | <= 350 ps | 244.1 | 331.4 | 185.1 | met | layout; extracted layout | values tt 1, ss 1, ff 1 |

| The drawn cell | figure |
|---|---|
| area of the drawn cell (um2; signoff's lvs figure) | 2119 |
| wiring capacitance that the extraction adds (fF; signoff's pex figure) | 249.8 |

The rows of the model (logic on the model, model and transistors) are on the preamp's input-referred noise tt 0.3797, ss 0.4549, ff 0.3461 mV rms and the sampling jitter tt 3.411, ss 4.591, ff 1.928 ps rms (blocks bench, from its block runs); the transistor lane's figures are of the bits it simulated, a count too short to show a low error rate (ngspice's devices are silent in a transient).

## The logic's area and timing

The flow bench's log `spec/flow/tt_025C_1v80/command.log` of the lane's run (the logic through the kit's stock OpenROAD flow, one run; the flow sets its own slow and fast Liberty corners):

| The logic in the flow | figure |
|---|---|
| detailed-route DRC violations | 0 |
| on-chip variation derate, early and late (%) | 5 |
| period constrained on the 125 MHz word clock (ns) | 8 |
| period constrained on the 250 MHz clock of the 16:8 stage (ns) | 4 |
| worst setup slack, slow Liberty corner (ns) | 0.0828 |
| worst hold slack, slow Liberty corner (ns) | 0.161 |
| worst setup slack, fast Liberty corner (ns) | 1.25 |
| worst hold slack, fast Liberty corner (ns) | 0.0745 |
| standard-cell area (um2) | 144489 |
| core area (um2) | 300532 |
| cell instances | 18315 |
| power, the flow's final power report at its slow corner, OpenSTA's default activity (mW) | 22.45 |
| power at the slow corner in mission mode: the training sequencer and the PRBS checkers idle, their clock gates' enables low (mW) | 18.83 |
| the flow's CPU time, user and system, summed over its steps' logs (minutes) | 60.9 |
| the flow's wall time, its steps' elapsed times summed (minutes) | 19.9 |
| the flow's time: its steps' elapsed times, as each step's log states them, added up (minutes) | 19.9 |

The rows: row flow_violations (<= 0 violations): tt 0 violations, met; row flow_derate (>= 5 %): tt 5 %, met; row flow_word_clock (<= 8 ns): tt 8 ns, met; row flow_fast_clock (<= 4 ns): tt 4 ns, met; row slack_setup_slow (>= 0 ns): tt 0.0828 ns, met; row slack_hold_slow (>= 0 ns): tt 0.161 ns, met; row slack_setup_fast (>= 0 ns): tt 1.25 ns, met; row slack_hold_fast (>= 0 ns): tt 0.0745 ns, met.

The logic's cells and flip-flops in its own quick synthesis (`make synth`: yosys flattened, abc on the typical Liberty, OpenSTA at the slow corner with ideal clocks), module by module, are in docs/logic.md, "Size and timing", of the same commit; the flow's own count is its cell instances above (its tap cells, the repair's buffers and the antenna diodes among them).

## Pending

From signoff/pending as committed at the run's commit 890193d8df91c4cdc332d393c46f18c5fb1d7184 (git show).

| Pending | Reason |
|---|---|
| celsi:spec:logic_bench | unmet: 98 failed checks in 10 of the 136 (case, phase) runs of the bench logic (68 cases at wclk phases 1.625 and 3.625 ns) on the training sequencer rebuilt on whole PRBS7 periods, in design runs of the bench's case runner (celsi.logic_bench.run_case and case_failures) after four recorded attempts on it (docs/attempts/logic_bench.md, second part): every miss is listed with its cause in tests/cases/logic_misses.txt: logic_offset_wide (both phases: the window sweep's run is wider than the widest-window run), logic_table_edge_hole_both and _vref (1.625 ns: a sparse failing code inside a window that the two-code scans step over), logic_table_edge_lens_both_r256 (both: a code erring at 1/256 passes a 512-bit confirmation), logic_table_no_run and logic_table_no_run_late (both: sparse errors eight codes deep, the walks reach the Vref bound) |
| celsi:spec:trim_lost_codes | not built: the blocks bench runs the strobe trim at the codes of its strobe block runs and prints no trim_lost_codes (codes of every setting that the trim's pins select at which its output does not carry each edge of the strobe once); `make trim-settings` at ss_125C_1v71 on 8281693 (celsi.trim --bench --all-settings, transistors, rx_fe extracted) found settings 2 and 3 losing 13 and 20 codes there, and the lane's block runs at tt_025C_1v80 found setting 3's code 27 missing a clock rise; the part to build: the trim made to keep the clock at every code of every setting, the blocks bench's runs of every code of every setting and the figure |
| celsi:spec:prbs_spare | not built: the byte has no spare data bit yet (a ninth tx_bit and rx_bit with its own pads, channel line and Vref DAC), so the lane prints no spare_bit_errors; the part to build: the spare in the lane deck at every corner with its own PRBS7 seed, its errors and bits compared |
| celsi:spec:repair | not built: the logic has no lane repair (the shift-by-one steering of each byte's words, the repair map and its flags) and the logic bench no repair cases, so it prints no repair_failures; the part to build: the 16-bit lane's logic (celsi16_logic) with the repair, the model's dead bit (an open microbump), and one case a dead bit of each byte's eight data bits and spare |
| celsi:spec:repair_flagged | not built: as repair: no 16-bit lane logic, no case of a byte with two dead bits, no figure repair_two_dead_flagged |
| celsi:spec:training_time_16 | not built: as repair: no 16-bit lane logic trained on the model, no figure training_word_clocks_16 (the word clocks to train both bytes with their spares and repair) |
