# CELSI logic: register bus, training, receive crossing, latency

The logic (rtl/, SystemVerilog, one module a file) sits beside the byte lane's transistor blocks: it
feeds the eight ser8 serialisers, takes the eight des8 words on des_div's word clock, and holds the
per-bit Vref codes and the byte-wide strobe delay code that the analog blocks use. It runs on three
clocks: clk125 (the word clock, 16 bits a data bit a cycle), clk250 (the 16:8 stage and the read side
of the receive crossing; clk125 rises with every other clk250 rising edge, one source) and wclk
(des_div: clk_e / 4, the frequency of clk250 and an unknown phase; only the crossing's write side).

| Module | Function |
|---|---|
| celsi_logic | top: bit order, transmit source select, resets, des_div's reset |
| tx_16to8 | each bit's 16-bit word into two 8-bit ser8 words on clk250 (low half first); the strobe's fixed 1010 |
| rx_cdc_fifo | the crossing from wclk into clk250 (below) |
| rx_8to16 | 8:16 into clk125 with a per-bit word alignment (bit slip 0..15) |
| prbs7_gen16, prbs7_chk16 | PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, 16 bits a clock |
| celsi_regs | the register block and its bus |
| celsi_train, edge_search | the training sequencer and its per-bit window-edge search |
| reset_sync | reset synchroniser (asynchronous assertion, release on the domain's own edges) |

Bit order everywhere: bit 0 of a word is the first sent (the oldest received). Data bit i's 16-bit
word is tx_data[16i +: 16] / rx_data[16i +: 16], its ser8 word ser_d[8i +: 8] (d0 = ser_d[8i]), its
des8 word des_d[8i +: 8] (dout0 = des_d[8i]), its Vref code vref_code[6i +: 6]. The PRBS7 follows the
convention of celsi/prbs.py (state bit 0 the most recent bit, new = s[6] ^ s[5]); bit i's generator
starts from its own seed (7F 3C 55 0F 66 19 4A 71, hexadecimal, bits 0..7) so that neighbours differ.

## Register bus and map (clk125)

bus_addr[5:0], bus_wdata[15:0], one-clock strobes bus_wr and bus_rd, bus_rdata[15:0] valid on the
clock after bus_rd and held until the next read. RW read/write, RO read only, P write 1 for a
one-clock pulse.

| Address | Name | Bits |
|---|---|---|
| 0x00 | CTRL | RW [1:0] mode: 0 mission (tx_data to rx_data), 1 PRBS, 2 train; P [2] start training; P [3] clear the error counts; P [4] restart the receiver (des_div's rst and the crossing, 16 word clocks) |
| 0x01 | STATUS | RO [0] training busy, [1] done, [2] delay loop time-out, [3] Vref loop time-out, [4] alignment time-out, [5] a bit's time-out, [6] receive crossing running |
| 0x02 | DELAY | RW [4:0] strobe delay code |
| 0x03 | BIT_TO | RO [7:0] per-bit time-out flags of the last training |
| 0x04 | TRAIN_WC | RO [15:0] word clocks of the last training, start to done |
| 0x05 | RUN | RO [4:0] first code and [10:5] length of the delay loop's centre run |
| 0x06 | RUN_M | RO [6:0] the smallest window (Vref codes) over the bits on that run |
| 0x08 + i | VREF_i | RW [5:0] Vref code of data bit i |
| 0x10 + i | SLIP_i | RW [3:0] word alignment of data bit i |
| 0x18 + i | ERR_i | RO [15:0] PRBS checker errors of bit i since the last clear, counted in PRBS mode, saturating |

While training is busy, writes to DELAY, VREF_i and SLIP_i are ignored and the codes come from the
sequencer; when it ends the registers take the trained codes. vref_code and delay_code leave from
flip-flops. After reset: mode 0, Vref 32 on every bit, delay 16, slips 0.

## Training

Word clock = clk125 cycle. A test point holds the codes, waits, then counts each bit's checker errors
over 8 word clocks (128 bits, at least one PRBS7 period); a bit passes a point with no error. The
wait is 16 word clocks (128 ns) after a Vref change (a clock from the register to the pin, the DAC's
full-scale settling to half an LSB, 44 .. 120 ns over the corners (cells/vref_dac6.spice, dac_step),
and the receive pipeline from the slicer to the checker's error count, at most about 30 ns) and 7 (56 ns) after a change of the delay code alone (the same less the
DAC's 30 ns, plus the checker's seven bits of resynchronisation after a disturbed bit, and the lane
emulation's own 6 ns of launch pipeline between a code and the bits that it first decides). All eight bits are tested at once, each on its own
Vref code. The sweep's centre that training is held to is the one defined in celsi/training.py
(longest zero-error runs of Vref codes V_i(d), their minimum m(d) over the bits that pass somewhere,
the middle of the longest run of delay codes where m(d) is largest, then each bit's middle of its
longest zero-error Vref run at the trained delay).

1. Acquisition: at delay code 8 (then 24 for bits still failing) each bit tries the Vref codes
   32 0 63 16 48 8 24 40 56 until one passes. A bit that passes none is out of the DAC's reach: its
   time-out flag is set, both loops leave it out (as the centre's definition leaves out a bit that
   passes nowhere), and it keeps code 32.
2. Delay loop. At the bit's window [lo, hi] (one run of passing codes: an eye), V_i(d) = hi - lo + 1.
   m is measured first at delay codes 8 and 24 by edge searches from the DAC's two ends; the larger,
   b, is a lower bound of the largest m. Then for d = 0..31: when b > 32 every window of width >= b
   holds the codes 64 - b and b - 1, so two points test all live bits there (in alternating order,
   so that the DAC moves every other point), and a fail means m(d) < b: d cannot be on the centre run.
   At b = 64 these are the DAC's extreme codes 0 and 63 and a d that passes both has every window
   0..63 with no further test (the eye at the slicer is taller than the DAC's span, so this is the
   common case). At a d that passes, each bit's low and high edges are found by edge_search from the
   edges of the last such d, with 64 - b and b - 1 as known passes; a bit seen narrower than b ends the
   d at once. m(d) raises b. The first longest run of d with m(d) equal to the largest m is kept on line
   (first code, length, and each bit's window at its start); the trained delay is its middle, rounded
   down (the definition's centre may be a half code).
3. Vref loop: at the trained delay both edges of each live bit are searched again from the windows
   kept with the run (at b = 64 they are 0 and 63 and cost one point each); the trained code is
   (lo + hi) / 2 rounded down (the centre 31.5 of a full window gives 31). A bit with no window there
   gets its flag and code 32.
4. Word alignment: every bit sends 16'h00FF (its 16 rotations differ); each live bit steps its slip
   0..15 (two word clocks a step) until its received word equals it, and must keep it for four words.
   A bit that finds none gets its flag.

edge_search (one a bit) looks for the smallest passing code in its own coordinates (the code, or 63 -
code for a high edge): from its guess it gallops down (g-1, g-2, g-4 ...) while it passes, or up
while it fails (bounded by a known pass or by a probe whose fail means a closed window), then halves
the interval to the edge. An edge that stayed or moved up by one code costs two points, down by one
three. It gives up after 12 points (the bit's window is then taken as closed at that d).

Every loop is bounded by a count of word clocks that ends in a flag: acquisition and the delay loop
3,300 (STATUS[2]; the best run so far is used), the Vref loop 400 (STATUS[3]; unfinished bits are
flagged and get code 32), the alignment 160 (STATUS[4]). With the waits between them the bound is
under 4,000 word clocks: training always ends. Per-bit flags (BIT_TO) mark a bit out of the DAC's
reach, a bit with no window at the trained delay, and a bit that could not be aligned.

## Receive crossing (rx_cdc_fifo)

des8 loads dout0..dout7 just after wclk rises and holds them to the next rise. The write side stores
the byte's 64-bit word in a ring of four entries on the falling edge of wclk (2 ns after des8 loads
it, 2 ns before the next load) and counts its write pointer in Gray code. The read side takes that
pointer through two clk250 flip-flops once, at start, sets its read pointer to the synchronised value
plus one, and from then on reads one entry each clk250 edge as the writer writes one each wclk edge
(the two clocks have one frequency: the strobe is forwarded from the transmitter's clock).

Why it is safe: a Gray pointer changes one bit a write, so the synchronised value is the pointer
just before or just after the write that raced the sampling edge. With read pointer = that value + 1,
the entry read on a clk250 edge was written between T and 2T earlier (T = 4 ns), and it is written
again two periods after that edge (four entries). Both margins, at least T = 4 ns, exceed the drift of
wclk's phase that the strobe trim can make after the start (its whole range, about 0.5 ns). The only
asynchronous sample is the pointer's, used once, two flip-flops late; the entry data path is
asynchronous by construction and is constrained as such in the flow. The pytest case
test_crossing_keeps_order_at_every_phase runs the crossing in Icarus at 14 phases of wclk over the
whole period and once with a phase that drifts 0.6 ns after the start: the words come out in order,
none lost or repeated. des_div's rst is driven by the logic (des_rst, held 16 word clocks after reset
or a receiver restart); the write side stays in reset with it, and the read side starts when it sees
the first write.

## Word latency

Word latency = the number of clk125 edges from the edge that starts the cycle in which a word is
presented on tx_data to the edge that registers it on rx_data (mission mode, aligned). The budget,
from the logic's clocks and the lane's emulation (benches/cocotb/lane_emul.py, which takes its
delays from the cells' headers and the model):

| Step | From the tx_data edge E |
|---|---|
| 16:8 stage takes the low half on the middle clk250 edge | E + 4 ns |
| ser_retime captures it on the next clk250 edge, d0 launched on ph0 2 ns later | E + 10 ns |
| d15 launched (the high half on the next clk250 edge, 7.5 ns of bits) | E + 17.5 ns |
| d15 sliced: the model's sampling instant after launch, about 1.3 to 1.7 ns | about E + 19 ns |
| des8 loads the word on the next word-ending clk_e edge, wclk 0.46 ns later (0 to 4 ns) | E + 19.5 .. 23.5 ns |
| the crossing writes it on wclk's falling edge | + 2 ns |
| the read side reads it T to 2T later, on a clk250 edge | + 4 .. 8 ns |
| rx_8to16 registers the aligned word on the first clk125 edge that has its newest bit | + 0 .. 4 ns |

The sum lies between 3 and 5 cycles of 8 ns depending on the phases; the bench measures it from 48
random words through the whole chain (4 cycles in every case of the run below).

## Benches

- benches/cocotb/lane_emul.py: the bit-level emulation of ser8, des8 and des_div around
  celsi.model.LinkModel, at full byte width, with the logic's register outputs as the codes.
- benches/cocotb/test_celsi_lane.py: the cocotb tests: lane_train (reset, training, the codes read back
  over the bus, PRBS mode checked by the logic's counters and against celsi/prbs.py, mission mode with
  random words and the word latency, and the trace) and reset_x (every output port checked for x or z
  while reset is held and after its release).
- benches/cocotb/test_units.py: the blocks against Python references (run by tests/test_logic.py).
- celsi/training.py: train(params_path, folder, offsets_v, skews_s), and the sweep's centre.
- celsi/logic_bench.py: sign-off bench `logic`: the cases of tests/cases/logic_*.json on the parameter
  file tests/cases/model_params_tt.json, then the reset test; prints failures, flagged_timeouts and
  unknown_outputs.

The cases were typed for the bench (each says why in its "about"):

| Case | Offsets, skews |
|---|---|
| logic_skew_offset_a | unequal offsets -35..+40 mV and skews -35..+40 ps, within the DAC's reach |
| logic_skew_offset_b | the same in the reverse bit order |
| logic_offset_wide | two bits at +70 and -60 mV: no delay code passes every Vref code on every bit, so the windows themselves are measured |
| logic_out_of_range | bit 5 at +450 mV, beyond the DAC's reach: it must end in its flagged time-out while the other seven train |

## Results

One run of `signoff sim signoff/celsi.toml logic` (logic on the model: Icarus 13 through cocotb 2.1,
celsi.model.LinkModel on tests/cases/model_params_tt.json, the blocks bench's parameter file of
tt_025C_1v80 with the present strobe path, seed 1; 17 to 28 s of CPU a case with the simulator):
failures = 0, flagged_timeouts = 1, unknown_outputs = 0 (9 output ports checked).

| Case | Trained delay (sweep's centre) | Vref codes (centres) | Word clocks | Word latency | Flagged bits |
|---|---|---|---|---|---|
| logic_skew_offset_a | 23 (23.5) | 31 on every bit (31.5) | 2090 | 4 cycles | none |
| logic_skew_offset_b | 23 (23.5) | 31 on every bit (31.5) | 2090 | 4 cycles | none |
| logic_offset_wide | 28 (27.5) | 31 on every bit (31.5) | 2155 | 4 cycles | none |
| logic_out_of_range | 22 (22.0) | 31, bit 5 32 (no centre) | 2420 | 4 cycles | 5 |

The blocks bench trains with no offsets or skews; its runs at the three corners (`signoff sim
signoff/celsi.toml blocks --corner CORNER`) trained delay 21 (centre 21), 9 (9.5) and 5 (5.5) at tt, ss
and ff in 1776, 1453 and 1577 word clocks, Vref 31 on every bit, 4 cycles of word latency.

At this parameter file the eye at the slicer is taller than the DAC's span even for the +70 mV bit,
so every case took the b = 64 path (the window searches of step 2 were not needed); those searches
were run on made-up parameter files (ideal lines with an eye crossing inside the trim's range, and
a swing smaller than the DAC's span: 1501 to 2051 word clocks, errors of 0 to 0.5 steps), which are
not kept. How close the logic comes to the sweep is limited by marginal points: at a window's or a
run's end a PRBS period can hold one error in one count and none in the other (noise and jitter are
drawn independently). One code of difference at one end of the centre run moves its middle by half
a step, and rounding down adds up to half a step.
