<!-- The template of docs/datasheet.md. `python3 -m celsi.datasheet RUN README.md --drawn DRAWN --sheet
docs/datasheet.md` fills each double-braced name below from one whole sign-off run and writes docs/datasheet.md; this text
is the sheet's static part (what the IP is, its pins and modes), every figure is the run's. -->
# CELSI datasheet

{{run}}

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

{{corners}}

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

{{changes}}

## Latency

{{latency}}

## Power and energy

{{power}}

## The specification's rows

Every row of the locked limits (signoff/celsi.limits.toml for the lane, signoff/rx_fe.limits.toml for the
drawn receiver front end) with its figure at each corner it is run at (the worst where a corner has
several values), its status as the run's table gives it, what it was run on (the netlist column of the
run's values, and the source that the row names) and its samples.

{{rows}}

## The logic's area and timing

{{flow}}

## Pending

{{pending}}
