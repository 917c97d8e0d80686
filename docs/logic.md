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
| rx_8to16 | 8:16 into clk125 with a per-bit word alignment (bit slip 0..15) by a shifter of four 2:1 stages |
| prbs7_gen16, prbs7_chk16 | PRBS7 (x^7 + x^6 + 1) generator (its next word, from the state), and checker that locks and then compares with a free-running reference, 16 bits a clock |
| celsi_regs | the register block and its bus |
| clk_gate | clock gate: the kit's sky130_fd_sc_hd__dlclkp in synthesis, a latch and an AND in Icarus (below) |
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
| 0x01 | STATUS | RO [0] training busy, [1] done, [2] time-out of acquisition, the delay sweep or the delay loop, [3] time-out of the Vref scan and check, [4] alignment time-out, [5] a bit flagged, [6] receive crossing running, [7] eye cut: the delay loop's centre run touches delay code 0 or 31, [8] no common eye: no delay code at which every bit that acquisition found passed |
| 0x02 | DELAY | RW [4:0] strobe delay code |
| 0x03 | BIT_TO | RO [7:0] per-bit time-out flags of the last training |
| 0x04 | TRAIN_WC | RO [15:0] word clocks of the last training, start to done |
| 0x05 | RUN | RO [4:0] first code and [10:5] length of the delay loop's centre run |
| 0x06 | RUN_M | RO [6:0] the smallest window (Vref codes) over the bits on that run |
| 0x07 | LOCK | RO [7:0] each bit's PRBS7 checker locked on its free-running reference (the checkers run in PRBS mode and while training is busy; otherwise their state when they stopped) |
| 0x08 + i | VREF_i | RW [5:0] Vref code of data bit i |
| 0x10 + i | SLIP_i | RW [3:0] word alignment of data bit i |
| 0x18 + i | ERR_i | RO [15:0] errors of bit i since the last clear, in PRBS mode, of every word checked, locked or not: against the locked checker's reference one a wrong bit; by the self-synchronising check while unlocked (up to three a wrong bit; 16 a word for a stuck-at-0, stuck-at-1 or inverted input, about 8 for noise), so that a bit that never locks never reads 0; saturating |
| 0x20 + i | LOL_i | RO [15:0] losses of lock of bit i's checker since the last clear, in PRBS mode (a locked word with 4 or more errors against the reference), saturating |

While training is busy, writes to DELAY, VREF_i and SLIP_i are ignored and the codes come from the
sequencer; when it ends the registers take the trained codes. vref_code and delay_code leave from
flip-flops. After reset: mode 0, Vref 32 on every bit, delay 16, slips 0.

What the three PRBS registers count, and how software reads them: LOCK is each checker's lock state;
LOL_i counts the locked words that lost the lock; ERR_i counts the errors of every word checked in PRBS
mode, the locked words' against the reference and the unlocked words' by the self-synchronising check.
A link that is not locked so counts: a dead bit (stuck at 0 or 1, inverted, noise from the start) reads
ERR_i > 0 and LOCK 0, and a healthy bit reads ERR_i = 0 only once its checker is locked. The switch into
PRBS mode can count the words before the checkers lock (the stream that was sent before, the checkers'
history from when they last ran), so software switches to PRBS mode, waits for the stream to settle,
then clears (CTRL [3]) and counts; the bench (lane_train) waits 24 word clocks before its clear.

## PRBS7 checker (prbs7_chk16)

After reset, after a loss of lock and on a word that the training marks (resync), a word is checked by
the self-synchronising check: each bit against the two received bits six and seven places before it,
and an all-zero word as 16 errors (only PRBS7 segments and all-zero windows follow the recurrence at
every bit, and PRBS7 never holds more than six zeros in a row), so a stuck-at-0 input fails as a
stuck-at-1 input does, and so does an inverted PRBS7 (the recurrence has three terms): 16 errors a word
each; one wrong bit in a clean stream counts up to three times. A word with no error of that check
locks the checker: its reference register takes the word's last seven bits and from then on runs free
(its own next 16 bits a clock). A locked checker compares each received bit with the reference, so an
isolated bit error counts once and a burst counts one a wrong bit; a word with 4 or more errors against
the reference (a slip of the stream, noise, a stuck input) is a loss of lock, counted in LOL_i, and the
checker goes back to the self-synchronising check until a clean word locks it again. err_num gives
every word's errors by the check that it took (one count of ones serves both checks), the sequencer
counts them at its test points, and ERR_i adds them up in PRBS mode, locked or not (the register map
above); LOCK shows the lock state. The unit test prbs_chk checks one error for one flipped bit and three
for three in a word after lock, no error for a resynchronisation on a clean word, one loss of lock for a
one-bit slip and no error after the relock, and errors with no lock on all-zero, all-one and inverted
PRBS7 words (16 a word after the first of each). The unit test prbs_count runs the eight checkers on
their gated clock into celsi_regs (the harness benches/cocotb/prbs_count_tb.sv, wired as the top wires
them) and reads the registers over the bus: in PRBS mode, after a clear, a stuck-at-0, a stuck-at-1 and
an inverted bit read 16 errors a word counted and LOCK 0, a random one between 4 and 12 a word, two
clean bits 0, one bit flipped after lock 1, a one-bit slip one loss of lock; outside PRBS mode and
training the checkers' clock and the counts stand still, and a clear still clears there.

## Power: clock gates (clk_gate)

The eight checkers run on clk125 gated to training busy or PRBS mode (celsi_logic, u_cg_chk), and the
error counts of celsi_regs on clk125 gated to PRBS mode or the clock of a clear (u_cg_cnt); in mission
mode with training idle both stand still (their registers hold). The gate's enable comes from
registers of clk125 (mode, the clear pulse, the sequencer's busy), so it is set up for the next edge.

rtl/clk_gate.sv has two views in one file. With SYNTHESIS defined (the stock flow's read_slang passes
-D SYNTHESIS, flow/config.mk's SYNTH_HDL_FRONTEND = slang) it is the kit's integrated clock-gating cell
sky130_fd_sc_hd__dlclkp_1 (a latch transparent while clk is low, and an AND), which yosys keeps as the
Liberty's black box (the flow reads the Liberty with read_liberty -lib before read_slang) and OpenSTA
times at its GATE pin. Icarus defines no SYNTHESIS and reads the behavioural model: a latch on en while
clk is low and an AND, whose gated clock changes in the same time step as clk through continuous
assignment only, so the registers on it sample the values from before the edge as those on clk do. The
unit test clk_gate checks the model: no pulse while en is 0, whole pulses on consecutive edges while it
is 1, an en set or cleared while clk is high taking effect from the next low phase only, and an en pulse
within a low phase that has fallen before the edge letting no edge through. A yosys run with read_slang
-D SYNTHESIS on rtl/*.sv (the commands of "Size and timing" below) maps both gates to the cell (two
sky130_fd_sc_hd__dlclkp_1 in the netlist), and so does the stock flow's own synthesis step (its
Makefile's target synth on flow/config.mk, at commit c5868b5: two sky130_fd_sc_hd__dlclkp_1 in
1_2_yosys.v, 32,617 cells and 4,678 flip-flops in its synth_stat report).

The same module serves the sequencer: an instance of clk_gate inside celsi_train, with its registers on
the gated clock and the enable busy or a start pending (start, the register block's one-clock pulse),
and one clock more for each of its pulse outputs to fall (load falls on the clock after busy does).

## Training

Word clock = clk125 cycle. The sweep's centre that training is held to is the one defined in
celsi/training.py (the longest zero-error run of Vref codes V_i(d) at each delay code d, their minimum
m(d) over the bits that pass somewhere, the middle of the first longest run of delay codes where m(d) is
largest, then each bit's middle of its first longest zero-error Vref run at the trained delay).

Test points. A point holds the codes (each bit its own Vref code, one delay code for the byte), waits,
and counts each bit's checker errors over a number of word clocks; a bit passes with no error. The
counts: 8 word clocks (128 bits, one whole PRBS7 period) for the final check of the trained codes; 4
(64 bits) in the delay loop and the Vref scan; 2 in acquisition, the full-window hint and the delay
sweep, which only look for passes. The wait is counted from the pins (the register block's output
flops, one word clock after the sequencer) and is the settling of the largest change among the bits
plus one word clock: after a change of the delay code 2 word clocks (the trim settles within its
half period; des8's one-bit disturbance at a code change), after a Vref change of n codes the DAC's
settling to half an LSB at the slow corner (cells/vref_dac6.spice, benches/blocks/dac_step.spice at
ss_125C_1v71: one code 20.5 ns, full scale 127.1 ns, taken between them as 20.5 + 106.6 ln(n) / ln(63)
ns): 3 word clocks for one code, 7 up to 3 codes, 9 up to 7, 12 up to 15 and 16 for more. The extra
word clock settles the word before the first counted one, which the checker's resynchronisation takes as
its history. The errors of a bit reach the sequencer 5 word clocks after it is sliced (the cocotb test
probe_latency: a delay code change at the pins shows as checker errors 3 word clocks later on the link
model's emulation and 4 on the window-table loopback, one more for a word wholly of new bits); the
count is taken then, and the checkers resynchronise on the first counted word so that a slip of the
stream at a delay change costs no error. Points whose codes do not depend on earlier results follow
each other without waiting for results (the next codes go out as the last counted bits are sliced);
a point of a search ends at once when every bit it watches has failed.

Phases (each bounded by a count of word clocks; a point that a bound interrupts is discarded, and no
phase goes back to an earlier one):
1. Full-window hint: codes 0 and 63 on every bit at delay codes 4, 12, 20 and 28.
2. Acquisition (ends by word clock 800 of the training): a grid, every bit on the same Vref code, at
   delay codes 4, 12, 20, 28 (every eye open over 8 consecutive delay codes holds one) for the Vref
   codes 32 24 40 16 48 8 56 0 63 (every window of 8 codes or more, and every window that touches an end
   of the DAC's range, holds one), then for bits still without a pass 28 36 20 44 12 52 4 60 (with the
   first list, every window of 4 codes or more). It ends at once when every bit has passed. A bit's
   first pass is its acquisition code; a bit with none is left out of phases 3 and 4 (as the centre's
   definition leaves out a bit that passes nowhere) and is looked for again in phase 5.
3. Delay sweep (240): each found bit on its acquisition code at every delay code 0..31. The codes at
   which every found bit passes form the common range; if there is none, the flag no common eye and
   delay 15 (the middle of the range), phase 4 is skipped.
4. Delay loop (ends by word clock 3270; a bound there still finds the run from the codes measured
   before it). First the full-window test (codes 0 and 63 on every found bit)
   at the grid delay code where the hint passed, else at the middle of the common range: if it passes,
   every delay code is measured by that test alone (both pass: every window is 0..63, m(d) = 64; a fail:
   m(d) < 64, the code cannot be on the centre run). Otherwise the windows are tracked: from the
   middle of the common range up to its last code, then from below the middle down to its first, each
   bit's window [lo, hi] at each code d. Check points first: the edges predicted from the two previous
   codes (or the last window) and the codes just beyond them, four points one after the other; an edge
   whose predicted code passes and the code beyond fails is confirmed. An edge not confirmed is
   searched by edge_search (one a bit), starting one code in or out as the check points showed and
   probing the middle of the bit's last window (a fail there: closed at d), the side where the DAC is
   first; after the first side, a bit already narrower than the largest m so far cuts d. V_i(d) =
   hi - lo + 1, m(d) = the minimum over the found bits, kept a code (0 for a cut code or one outside the
   common range). After the loop, the first longest run of codes with m(d) equal to its largest value
   is the centre run: trained delay = its middle, rounded down; eye cut when it touches code 0 or 31.
5. Vref scan and check (632; the phase itself takes 630 at most): at the trained delay every bit (found or not) at the codes 0..63, one code
   a point; its Vref code is the middle, rounded down, of its first longest run of passing codes (so a
   window with a gap, or a failing code inside it, ends on the middle of the run that the centre's
   definition takes). Then one point of 8 word clocks at those codes checks every bit: a bit with no
   passing code, or that fails the check, is flagged and left on the code that had the fewest errors in
   the scan (its best checked code).
6. Word alignment (40; it takes 34 at most): every bit sends 16'h00FF (its 16 rotations differ); each unflagged bit steps
   its slip 0..15 (two word clocks a step) until its received word equals it, and must keep it for four
   words. A bit that finds none gets its flag.

The bounds add up to 3270 + 34 (finding the run, with one word clock for the last m(d) to be written)
+ 632 + 13 + 40 + 7 and 2 word clocks between phases: 3998, under 4,000, so
training always ends and busy falls. For the 8 ns word clock at the flow's slow corner, the sequencer
registers its wide reductions and reads them once they hold their inputs' values (rtl/celsi_train.sv,
"Timing"; docs/failures/logic-flow-word-clock-paths.md): a point's settling is found in the two clocks
after it is issued, m(d) two clocks after M_TR_EV, the common range two clocks after the sweep. Per-bit flags (BIT_TO) mark a bit with no passing Vref code at the
trained delay, a bit that failed the check and a bit that could not be aligned. The register block
keeps the run (RUN, RUN_M) and the flags eye cut and no common eye in STATUS; celsi/training.py returns
eye_cut (the lane's figures can say that the eye was cut by the trim's range).

edge_search (one a bit) looks for the smallest passing code in its own coordinates (the code, or 63 -
code for a high edge): from its guess it gallops down (g-1, g-2, g-4 ...) while it passes, or up
while it fails (bounded by a known pass or by a probe whose fail means a closed window), then halves
the interval to the edge. It gives up after 12 points (the bit's window is then taken as closed at
that d).

What the delay loop assumes: a bit's passing codes at a delay code form one run (an eye); a window
with a gap or a failing code inside is measured from its outer edges there (phase 5 takes the runs
themselves at the trained delay), and a window that moves by more than half its width between two
delay codes, away from the last window's middle, is taken as closed at that code. A bit whose window is
narrower than 4 codes at every grid delay code may be missed by acquisition; it is then left out of the
delay loop but still found (not flagged) by phase 5 if it passes at the trained delay.

## Receive crossing (rx_cdc_fifo)

des8 loads dout0..dout7 just after wclk rises and holds them to the next rise. The write side stores
the byte's 64-bit word in a ring of four entries on the falling edge of wclk (2 ns after des8 loads
it, 2 ns before the next load) and counts its write pointer in Gray code (00 01 11 10, the next entry
written the pointer's binary value). The read side takes that pointer through two clk250 flip-flops
once, at start, sets its read pointer (one-hot, rsel) to the synchronised value, and from then on
reads one entry each clk250 edge as the writer writes one each wclk edge (the two clocks have one
frequency: the strobe is forwarded from the transmitter's clock). rd_data, one AND-OR of the ring's
registers on rsel's, is the entry that the next clk250 edge reads. A second read port, rd_word, gives
the clk125 registers the entry that the next clk125 edge reads (the same entry as rd_data at that
edge) on a select of its own, rsel_w, registered on clk125 from the read pointer's state two clk250
edges on, so that the paths from a select through the 8:16 stage's shifter are a whole word clock.
For that state to follow from the synchroniser's second flip-flop alone, the start is taken on a
clk250 edge that is also a clk125 edge (tog125, toggled on clk125 edges, against tog250, its copy a
clk250 edge old): the pointer stays nonzero for three writes, so the start waits at most one edge,
on a later sample of the same pointer.

Why it is safe: a Gray pointer changes one bit a write, so the synchronised value is the pointer
just before or just after the write that raced the sampling edge. With read pointer = that value,
the entry read on a clk250 edge was written between 2T and 3T earlier (T = 4 ns), and it is written
again a period or more after that edge (four entries). Both margins, at least T = 4 ns, exceed the drift of
wclk's phase that the strobe trim can make after the start (its whole range, about 0.5 ns). The only
asynchronous sample is the pointer's, used once, two flip-flops late; the entry data path is
asynchronous by construction and is constrained as such in the flow (7.5 ns from the entry's write to
its read, both read ports). The read a period sooner (that value + 1) leaves the margins the other way
round, T to 2T, and its read path, bounded to 3.5 ns, was the slowest of the logic at the slow corner
(docs/failures/logic-flow-word-clock-paths.md). The pytest case
test_crossing_keeps_order_at_every_phase runs the crossing in Icarus at 14 phases of wclk over the
whole period (100 to 3740 ps after clk250's edge, in steps of 280 ps) and once with a phase that drifts
0.6 ns after the start, the read side leaving reset before the write side as in celsi_logic, on a clk125
edge in half the runs and on the edge between two in the others: the words come out in order, none
lost or repeated, each entry is read between 2T and 3T after its write (2T less the drift to 3T where it
drifts), rd_word gives every clk125 edge rd_data's entry, and the first write reaches the synchroniser
before both kinds of clk250 edge over the runs. Two slips planted by hand and taken out again fail it:
the read a period sooner (ages of 1.5T) and a start taken on any clk250 edge (rd_word off rd_data). des_div's rst is driven by the logic (des_rst, held 16 word clocks
after reset or a receiver restart); the write side stays in reset with it, and the read side starts when
it sees the first write.

## Receive 8:16 and word alignment (rx_8to16)

At each clk125 edge the stage has bit i's four latest entries: e0, the one that edge reads (rd_word),
e1 in w1 (a clk250 register that takes rd_data on every edge: the middle edge's entry), and e2, e3 in
prev (a clk125 register that took rd_word and w1 on the edge before; e3's bit 0 is never needed). The
32-bit window win = {e0, e1, e2, e3} (win[0] the oldest bit) holds the 32 latest bits, and the word
register takes word = win[slip + 1 +: 16], so that each of the 16 alignments is reachable and a word
leaves on the first clk125 edge at which its newest bit has been read (slips 8 to 15 take bits of e0,
slips 0 to 7 registered bits only). The select is a shifter of four stages of 2:1 selects on the slip's
own bits (by 8, 4, 2 and 1: 23, 19, 17 and 16 selects a bit), with no decode of the slip; a slip
change shows in the word on the next clk125 edge, as the alignment phase of the training expects (it
steps a slip every two word clocks and reads the word in between). The slips mean what they meant
before (the same trained slips). Into the word register: from the ring through rd_word, bounded to 7.5
ns from the entry's write (flow/celsi_logic.sdc); from rd_word's select, a clk125 register, and from
the slips (celsi_regs), a whole word clock; from w1, half of one (the middle clk250 edge to the next
clk125 edge). The unit test rx_slip runs each data bit on its own PRBS7, one entry a clk250 edge, on rd
before the middle edges and on rd_w before clk125's with random bits on the other port, and changes
each bit's slip in every clk125 cycle ((7 c + 3 i) mod 16 in cycle c): every slip on every bit, each
word against the slip set in the cycle before its edge.

## Word latency

Word latency = the number of clk125 edges from the edge that starts the cycle in which a word is
presented on tx_data to the edge that registers it on rx_data (mission mode, aligned). The budget,
from the logic's clocks and the lane's emulation (benches/cocotb/lane_emul.py, which takes its
delays from the cells' headers and the model):

| Step | From the tx_data edge E |
|---|---|
| the 16:8 stage takes it on the clk250 edge of the next clk125 edge (a mission word waits a word clock; PRBS and alignment words are chosen a word clock ahead and do not) | E + 8 ns |
| 16:8 stage puts the low half out on the middle clk250 edge | E + 12 ns |
| ser_retime captures it on the next clk250 edge, d0 launched on ph0 2 ns later | E + 18 ns |
| d15 launched (the high half on the next clk250 edge, 7.5 ns of bits) | E + 25.5 ns |
| d15 sliced: the model's sampling instant after launch, about 1.3 to 1.7 ns | about E + 27 ns |
| des8 loads the word on the next word-ending clk_e edge, wclk 0.46 ns later (0 to 4 ns) | E + 27.5 .. 31.5 ns |
| the crossing writes it on wclk's falling edge | + 2 ns |
| the read side reads it 2T to 3T later, on a clk250 edge | + 8 .. 12 ns |
| rx_8to16 registers the aligned word on the first clk125 edge that has its newest bit | + 0 .. 4 ns |

The sum lies between 4 and 6 cycles of 8 ns depending on the phases (the mission word's wait in the
16:8 stage, which makes every path from clk125 into that stage a whole cycle for the flow, adds one); the
bench measures it from 48 random words through the whole chain (the table below gives it a case).

## Size and timing

Size, by yosys 0.69 (read_liberty -lib of the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, read_slang -D
SYNTHESIS --keep-hierarchy --top celsi_logic on rtl/*.sv, synth -top celsi_logic with the hierarchy kept,
dfflibmap and abc with the flow's abc_speed.script at -D 8000 on that Liberty, the platform's dont-use
cells excluded, stat per module; cells and flip-flops, the eight copies of a module added up), before
(commit aa1199b) and after (commit c5868b5):

| Module | Cells before | Flip-flops before | Cells after | Flip-flops after |
|---|---|---|---|---|
| rx_8to16 | 4,209 | 568 | 973 | 312 |
| rx_cdc_fifo | 805 | 270 | 1,030 | 273 |
| tx_16to8 | 414 | 195 | 343 | 195 |
| prbs7_chk16 (8) | 3,080 | 184 | 1,608 | 168 |
| prbs7_gen16 (8) | 313 | 161 | 216 | 56 |
| celsi_regs | 2,425 | 416 | 2,401 | 416 |
| clk_gate (2) | - | - | 2 (sky130_fd_sc_hd__dlclkp_1) | - |
| the modules above | 11,246 | 1,794 | 6,573 | 1,420 |
| the whole logic (every module) | 37,363 | 5,052 | 32,509 | 4,678 |

rx_8to16 lost its 256 select registers (sel_r) and its 16-way AND-OR a bit, and w2, w3 became prev; the
crossing gained its second read port (rd_word, about 240 cells) and lost rptr and its outputs entries and
rsel_next; each checker has one count of ones in place of two and a zero-word test in place of sixteen
seven-input ones; the generators lost their 16-bit word registers. Flattened (synth -flatten, the same
mapping) the whole logic went from 35,776 cells and 4,939 flip-flops to 32,606 and 4,678. The modules
left alone (celsi_train, edge_search) came out within 1 % of their cells before, abc's mapping of them
varying with the rest of the design.

Timing, by OpenSTA 3.1 on that flattened netlist at the kit's slow Liberty sky130_fd_sc_hd__ss_100C_1v60
with flow/celsi_logic.sdc (its helper sdc.tcl read from beside the signoff command, as flow/run.sh
passes it), ideal clocks, no wires and no buffering beyond abc's own, recovery and removal checks off:
the worst setup slack of the paths into each module's registers (and the clock gates' enable pins),
before and after:

| Paths into | Before (ns) | After (ns) |
|---|---|---|
| rx_8to16's word | 0.210 (from sel_r) | 0.979 (from w1, half a word clock; from rd_word's select 3.358) |
| rx_8to16's other registers | -0.757 (sel_r, from the slips), 1.155 (w1), 2.667 (w2, w3) | 1.097 (w1), 2.958 (prev) |
| rx_cdc_fifo's ring (wclk) | 0.163 | 0.163 |
| rx_cdc_fifo's synchroniser (3.5 ns bound) | 2.389 | 2.365 |
| rx_cdc_fifo's read pointers | 0.356 (rsel), 1.845 (rptr) | 1.250 (rsel, rsel_w) |
| tx_16to8 | 0.969 | 0.439 (high, from next_mid through abc's chain of three clkbuf_1) |
| prbs7_chk16 | -1.151 | 0.196 |
| prbs7_gen16 | 5.362 | 5.395 |
| celsi_regs | -0.568 (the error counts) | 0.440 (the error counts) |
| the clock gates' enable | - | 5.362 |

Hold slack in these modules is 0.52 ns or more before and after. The sequencer (celsi_train, unchanged)
reads -1.537 ns before and -0.643 ns after in the same check. This check leaves out what the
flow adds: wires and the clock trees (one to two nanoseconds at this corner on a block this size), the
tree that the stock clock-tree builder grows behind each clock gate (it builds a gated clock's tree on
its own, so the checkers' and the counts' trees may differ in latency from clk125's), and the repair
that buffers high fanout; the flow past its synthesis step was not run on this logic.

## Benches

- benches/cocotb/lane_emul.py: the bit-level emulation of ser8, des8 and des_div around
  celsi.model.LinkModel, at full byte width, with the logic's register outputs as the codes.
- benches/cocotb/table_loop.py: in place of the model, a loopback of ser_d to des_d with the timing of
  lane_emul, errors injected where a window table fails (each decision flipped with probability 1/4, a
  fixed seed; stuck or noisy bits), the Vref DAC's settling after a code change (the slow corner's
  figures of dac_step: a decision is judged at the code nearest to the settling voltage) and a
  one-bit slip of the stream each time the delay code crosses 15/16.
- benches/cocotb/test_celsi_lane.py: the cocotb tests: lane_train (reset, training, the codes read back
  over the bus, PRBS mode checked by the logic's counters, lock flags and losses of lock and against
  celsi/prbs.py, mission mode with random words and the word latency, and the trace), probe_latency (a
  delay or Vref code change at the pins to the first checker error) and reset_x (every output port
  checked for x or z while reset is held and after its release).
- benches/cocotb/test_units.py: the blocks against Python references (run by tests/test_logic.py):
  prbs_gen, prbs_chk, prbs_count (on the harness benches/cocotb/prbs_count_tb.sv, which only that
  test's build reads), clk_gate, fifo_phase, edge_search, tx_order, rx_slip.
- celsi/training.py: train(params_path, folder, offsets_v, skews_s) on the model, train_table(table,
  folder) on a window table, and the sweep's centre (of the model's sweeps or of the table itself).
- celsi/logic_bench.py: sign-off bench `logic`: the cases of tests/cases/logic_*.json (model cases on
  the parameter file tests/cases/model_params_tt.json, window-table cases on the loopback), then the
  reset test; prints each miss by name, cases, misses, failures, flagged_timeouts and unknown_outputs.
- celsi/train_sweep.py (`make train-sweep`, not a sign-off bench): the training on the model over many
  cases of per-bit offsets and skews drawn with fixed seeds (200 at the typical corner by default), each
  case within a step of the sweep's centre, flagged by the logic, or wrong; the README's section "The
  training sweep over 200 cases" has the run and its counts.

The model cases were typed for the bench (each says why in its "about"):

| Case | Offsets, skews |
|---|---|
| logic_skew_offset_a | unequal offsets -35..+40 mV and skews -35..+40 ps, within the DAC's reach |
| logic_skew_offset_b | the same in the reverse bit order |
| logic_offset_wide | two bits at +70 and -60 mV: no delay code passes every Vref code on every bit, so the windows themselves are measured |
| logic_out_of_range | bit 5 at +450 mV, beyond the DAC's reach: it must end flagged while the other seven train |

The window-table cases are written by tests/cases/gen_logic_cases.py (each file names it):

| Case | Table |
|---|---|
| logic_table_vref_high | windows above mid-scale (codes 38..59), flat over delay codes 4..27 |
| logic_table_vref_low | windows below mid-scale (codes 1..23), flat over 4..27 |
| logic_table_vref_mid | windows around mid-scale, each bit a code or two from its neighbour, flat over 5..26 |
| logic_table_narrow | windows of 4 and 5 codes over the whole range, two at its ends (0..4, 59..63), flat over 6..25 |
| logic_table_gap | bit 2 passes at 10..20 and 30..40 (a gap; centre 15, the middle of its outer edges fails) |
| logic_table_hole | a failing code inside a window: bit 1 at its middle (centre 21), bit 5 off its middle (centre 38.5) |
| logic_table_eye_start | an eye open only at delay codes 0..6 (lens-shaped) |
| logic_table_eye_middle | an eye open only at delay codes 12..19 |
| logic_table_eye_end | an eye open only at delay codes 25..31 |
| logic_table_flat24 | a flat eye over 24 delay codes (4..27), codes 8..55 |
| logic_table_lens24 | a lens-shaped eye over 24 delay codes, up to 24 codes either side of each bit's centre, the bits' runs shifted by a code |
| logic_table_one_dead | bit 3 a dead receiver (random bits), the others flat 10..50 over 3..28 |
| logic_table_stuck | every bit stuck (0 on even bits, 1 on odd ones): all flagged |
| logic_table_dead | every bit random: all flagged |

## Results

One run of `LOGIC_JOBS=2 python3 -m celsi.logic_bench` (the bench `logic`'s command, two cases side by
side) on the logic of commit c5868b5 (the shifter of rx_8to16, the crossing's second read port, the
checkers' counting and their clock gates; logic on the model and on window tables: Icarus 13 through
cocotb 2.1; model cases on tests/cases/model_params_tt.json, the blocks bench's parameter file of
tt_025C_1v80, seed 1; loopback seed 1; 9.8 to 60.6 s of CPU a case with the simulator, on a machine
shared with other runs): cases = 18, misses = 0, failures = 0, flagged_timeouts = 4, unknown_outputs = 0
(9 output ports checked), the bench now also checking that every out-of-range bit flagged reads
ERR_i > 0 in PRBS mode after training.

Against a run of the same command at commit aa1199b (the logic of fbd4a2b, before this rebuild; 27.5 to
104.1 s of CPU a case), every case trains to the same delay, the same Vref codes on every bit (the flagged
bits' fewest-error codes too), the same slips (14 on the model cases, 12 or 13 on the tables, 0 on the
flagged bits), in the same word clocks, with the same flags, eye cut and word latency (5 cycles): the
table below is that of both runs. What changed is what the counts read in PRBS mode after training: at
aa1199b every flagged bit read ERR_i = 0 (its checker never locked, and words checked unlocked did not
count); now they read 1264 (logic_out_of_range's bit 5), 574 (logic_table_one_dead's bit 3), 531 to 670
(logic_table_dead, random bits), 1024 to 1360 (logic_table_stuck: 16 a word, the registers read one
after another as the count goes on), while every trained bit still reads 0 with its checker locked and
no loss of lock. The cocotb test probe_latency, run through celsi.training.run_cocotb on
logic_table_flat24's table (a delay change from code 15 to 0, and a Vref change from 32 to 2, at the
pins), gives the first checker error 5 and 9 word clocks after the change on both logics.

Earlier: against the run of the same command at commit 7d05f25 (whose table had every case at the same
delay, Vref codes, slips and flags as a run at 66f08c3, before the logic's timing work for the flow, in 0
to 4 more word clocks), the run at fbd4a2b trained every case to the same delay and the same Vref codes of
its trained bits, with the same flags, eye cut and word latency (5 cycles). The slips were 8 more (the
crossing's read a period later, so that the bits that the word takes sit one entry further along its
window), and the word clocks moved by -12 to +17 (the received words reach the checkers half a word later
against the points' counted windows); the codes that flagged bits are left on (their fewest-error codes of
the scan, which the injected errors decide) moved in logic_table_dead and logic_table_one_dead. An
intermediate logic (commit 5960f88: the slips' select, the predicted edges' flags, the delay code's common
flag and the one-hot read, before the read a period later) gave, case for case, the table of 7d05f25, in
the same word clocks.

| Case | Trained delay (sweep's centre) | Vref codes (centres) | Word clocks | Word latency (cycles) | Flagged bits | Eye cut |
|---|---|---|---|---|---|---|
| logic_offset_wide | 27 (27.5) | 31 on every bit (31.5) | 1941 | 5 | none | no |
| logic_out_of_range | 22 (22) | 31, 31, 31, 31, 31, 0, 31, 31 (31.5, 31.5, 31.5, 31.5, 31.5, none, 31.5, 31.5) | 2813 | 5 | 5 | yes |
| logic_skew_offset_a | 23 (23.5) | 31 on every bit (31.5) | 2055 | 5 | none | yes |
| logic_skew_offset_b | 23 (23.5) | 31 on every bit (31.5) | 2055 | 5 | none | yes |
| logic_table_dead | 15 (none) | 14, 47, 1, 12, 1, 2, 27, 58 (none) | 1389 | none (no bit trained) | 0, 1, 2, 3, 4, 5, 6, 7 | no |
| logic_table_eye_end | 28 (28) | 30, 31, 32, 33, 34, 35, 36, 37 (30, 31, 32, 33, 34, 35, 36, 37) | 2593 | 5 | none | no |
| logic_table_eye_middle | 15 (15.5) | 35, 34, 33, 32, 31, 30, 29, 28 (35, 34, 33, 32, 31, 30, 29, 28) | 2486 | 5 | none | no |
| logic_table_eye_start | 3 (3) | 29, 30, 31, 32, 33, 34, 35, 36 (29, 30, 31, 32, 33, 34, 35, 36) | 2414 | 5 | none | no |
| logic_table_flat24 | 15 (15.5) | 31 on every bit (31.5) | 3056 | 5 | none | no |
| logic_table_gap | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 (31, 31, 15, 31, 31, 31, 31, 31) | 3067 | 5 | none | no |
| logic_table_hole | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 (31, 21, 31, 31, 31, 38.5, 31, 31) | 3080 | 5 | none | no |
| logic_table_lens24 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 (30, 31, 32, 33, 30, 31, 32, 33) | 3958 | 5 | none | no |
| logic_table_narrow | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 (2, 12, 22.5, 32.5, 42, 48.5, 55, 61) | 2925 | 5 | none | no |
| logic_table_one_dead | 15 (15.5) | 30, 30, 30, 4, 30, 30, 30, 30 (30, 30, 30, none, 30, 30, 30, 30) | 3834 | 5 | 3 | no |
| logic_table_stuck | 15 (none) | 0 on every bit (none) | 1389 | none (no bit trained) | 0, 1, 2, 3, 4, 5, 6, 7 | no |
| logic_table_vref_high | 15 (15.5) | 47, 48, 49, 47, 48, 49, 47, 48 (47.5, 48.5, 49.5, 47.5, 48.5, 49.5, 47.5, 48.5) | 2960 | 5 | none | no |
| logic_table_vref_low | 15 (15.5) | 11, 12, 13, 11, 12, 13, 11, 12 (11, 12, 13, 11, 12, 13, 11, 12) | 3041 | 5 | none | no |
| logic_table_vref_mid | 15 (15.5) | 32, 32, 32, 33, 33, 33, 35, 35 (32, 32, 32, 33.5, 33.5, 33.5, 35, 35) | 2857 | 5 | none | no |

Every trained bit then carried PRBS7 with zero errors by the logic's counters and against celsi/prbs.py,
its checker locked with no loss of lock, and its mission words came through. The eye-cut flag agrees
with the sweep's on every case: at this parameter file the model's run of full windows ends at the
trim's last code, 31, in logic_skew_offset_a, logic_skew_offset_b and logic_out_of_range (flag set);
logic_offset_wide's centre run is 26..29 (flag clear).

The blocks bench trains with no offsets or skews: its runs at commit 331cc4b (later commits add one word
clock, the state before the centre run is found, and change only the bounds, what a bound in the delay
loop leaves, the flags' expression and reset values; these runs met no bound; not rerun) at the three
corners (`signoff sim signoff/celsi.toml blocks --corner CORNER`, CELSI_BLOCK_WORKERS=1, schematic block
runs, the model fitted to them) trained delay 21 (centre 21), 9 (centre 9.5), 5 (centre 5.5) at tt, ss
and ff in 2360, 2318, 2282 word clocks, Vref 31 on every bit (centres 31.5), 4 cycles of word latency;
training_delay_error_steps 0, 0.5, 0.5, training_vref_error_steps 0.5, 0.5, 0.5. Eye cut: yes (centre
run 11..31), no (centre run 2..17), yes (centre run 0..11): at tt the run of full windows ends at code
31 and at ff it starts at code 0, so their centres are biased by the trim's range.

How close the logic comes to the model's sweep is limited by marginal points: at a window's or a run's
end a count can hold one error in one place and none in another (noise and jitter are drawn
independently, and the delay loop and the scan count 64 bits a point, the sweep 127). One code of
difference at one end of the centre run moves its middle by half a step, and rounding down adds up to
half a step. On the tables there is no marginal point, and the trained codes are the sweep's centres
rounded down.
