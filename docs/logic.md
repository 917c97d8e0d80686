# CELSI logic: register bus, training, receive crossing, latency

The logic (rtl/, SystemVerilog, one module a file) sits beside the byte lane's transistor blocks: it
feeds the eight ser8 serialisers, takes the eight des8 words on des_div's word clock, and holds the
per-bit Vref codes, the byte-wide strobe delay code and the strobe trim's setting that the analog blocks
use. It runs on three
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
| celsi_train, train_point, train_unit | the training sequencer: its controller, its point engine (one test point in flight and one queued) and its per-bit arithmetic (two shared units stepping over the bits) |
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
| 0x01 | STATUS | RO [0] training busy, [1] done, [2] time-out of acquisition, the delay sweep or the delay loop, [3] time-out of the Vref scan and check, [4] alignment time-out, [5] a bit flagged, [6] receive crossing running, [7] eye cut: the delay loop's centre run touches delay code 0 or 31 at the trained setting (at the last setting; at an earlier one only where its windows there were not the whole range, which the touch test does not see), [8] no common eye: no delay code at which every bit that acquisition found passed |
| 0x02 | DELAY | RW [4:0] strobe delay code, [6:5] the strobe trim's setting (trim_setting, to the trim's s1 s0) |
| 0x03 | BIT_TO | RO [7:0] per-bit time-out flags of the last training |
| 0x04 | TRAIN_WC | RO [15:0] word clocks of the last training, start to done |
| 0x05 | RUN | RO [4:0] first code and [10:5] length of the delay loop's centre run |
| 0x06 | RUN_M | RO [6:0] the smallest window (Vref codes) over the bits on that run |
| 0x07 | LOCK | RO [7:0] each bit's PRBS7 checker locked on its free-running reference (the checkers run in PRBS mode and while training is busy; otherwise their state when they stopped) |
| 0x08 + i | VREF_i | RW [5:0] Vref code of data bit i |
| 0x10 + i | SLIP_i | RW [3:0] word alignment of data bit i |
| 0x18 + i | ERR_i | RO [15:0] errors of bit i since the last clear, in PRBS mode, of every word checked, locked or not: against the locked checker's reference one a wrong bit; by the self-synchronising check while unlocked (up to three a wrong bit; 16 a word for a stuck-at-0, stuck-at-1 or inverted input, about 8 for noise), so that a bit that never locks never reads 0; saturating |
| 0x20 + i | LOL_i | RO [15:0] losses of lock of bit i's checker since the last clear, in PRBS mode (a locked word with 4 or more errors against the reference), saturating |

While training is busy, writes to DELAY (code and setting), VREF_i and SLIP_i are ignored and the codes
come from the sequencer; when it ends the registers take the trained codes and setting. vref_code,
delay_code and trim_setting leave from flip-flops. After reset: mode 0, Vref 32 on every bit, delay 16,
setting 0, slips 0.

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
-D SYNTHESIS on rtl/*.sv (the commands of "Size and timing" below) maps the gates to the cell (on the
logic of commit e8a0ca0, with the sequencer's gate below: three sky130_fd_sc_hd__dlclkp_1 in the
netlist), and so does the stock flow's own synthesis step (its Makefile's target synth on
flow/config.mk, at commit c5868b5, before the sequencer's gate: two sky130_fd_sc_hd__dlclkp_1 in
1_2_yosys.v).

The same module serves the sequencer: celsi_logic's u_cg_train gives celsi_train clk125 gated to a start
(the register block's one-clock pulse), busy, and load (so that load, which rises with done as busy falls,
falls on the next clock); between trainings the sequencer's clock stands still, its outputs held (done
stays a level; the trained codes live in the register block). Its reset is asynchronous, so it resets
with its clock stopped.

## Training

Word clock = clk125 cycle. The sweep's centre that training is held to is the one defined in
celsi/training.py (the longest zero-error run of Vref codes V_i(d) at each delay code d, their minimum
m(d) over the bits that pass somewhere, the middle of the first longest run of delay codes where m(d) is
largest, then each bit's middle of its first longest zero-error Vref run at the trained delay).
rtl/celsi_train.sv's header gives the phases in full; this section gives the structure and the reasons.

### Structure: a point engine, two shared units, rings of per-bit state

- train_point (the point engine) makes one test point at a time, with the next one queued behind it:
  each bit its own Vref code, one delay code for the byte, a settling, a counted window of 1, 8, 32 or
  64 words (16 to 1024 bits a data bit), and each bit's pass (no error in the window) PIPE = 5 word
  clocks after the window's last word. Counted from the clock at which the sequencer raises go (cnt =
  1): the codes reach the pins a clock later (the register block's output flops), cnt 2 .. 1 + S settle
  (S from the largest Vref change and the delay change), cnt 2 + S is a word for the checker's history
  (its resynchronisation takes the last seven bits of the word before the first counted one) and for the
  receive path's latency spread over wclk's phase, and the window follows. The next point's go may come
  from cnt = last + GUARD (GUARD = 1; can_go rises a clock before, for the sequencer's registered go),
  so that its codes reach the pins GUARD + 1 word clocks after the last counted word: at least one whole
  word lies between a window and the next codes at any phase of wclk against clk125 (one word of the
  receive path's spread is taken at each end). Points whose codes do not depend on the results before
  them follow each other without waiting (acquisition, the vetting, the sweep, the scans, a delay
  code's four check points); a watched point (a walk's) stops as soon as every watched bit has failed.
- train_unit (two instances) is the per-bit arithmetic: the sweep's and the scans' running records
  (the current run, the first longest run, the longest after it), the walks' steps, the map's check
  points and edge updates, the picks of the trained codes. It is combinational; celsi_train keeps the
  bits' state in two rings of four entries, and during an operation each ring turns one place a word
  clock through its unit (bits k and 4 + k in word clock k), so that an operation takes four word
  clocks and its byte-wide reductions (the smallest and widest window, the common range, whether any
  bit is still under test) two more, inside the points' waits. Each of the unit's operations is a few
  additions, compares and selects deep; where a step may need one of several codes (the walk's next
  code: the edge one code in, a gallop code, a bisection code), each candidate is worked out from the
  registers beside the others and the result only selects.
- celsi_train is the controller: the phases below, their bounds, the flags.

### Counts and settling

Settling, in word clocks after the pins change: after a delay code change 2 (the strobe trim settles
within its 500 ps half period; des8's one-bit disturbance at a code change); after a Vref change of n
codes the DAC's settling to half an LSB at the slow corner (cells/vref_dac6.spice, benches/blocks/dac_step.spice
at ss_125C_1v71: one code 20.5 ns, full scale 127.1 ns, between them 20.5 + 106.6 ln(n) / ln(63) ns):
3 for one code, 7 up to 3 codes, 9 up to 7, 12 up to 15 and 16 for more. Counts: 1 word (16 bits)
wherever a later long count decides or a misread only widens what is measured (acquisition, the sweep,
the scans, the map's check points); 64 words (1024 bits) for each start-window walk's first point,
whose width is the map's threshold; 32 (512 bits) for the vetting, the walks' other points and the final
Vref edges; 8 (128 bits, one whole PRBS7 period) for the check of the trained codes. A failing point
that errs as rarely as one bit in 128 passes a count of 512 bits with a probability of 1.8 % and one of
1024 bits with 0.03 %. The cocotb test probe_latency finds the first error 5 word clocks after a delay
code change at the pins at every phase of wclk that it runs (the model's emulation and the window-table
loopback, PROBE_PHASES_NS of celsi/logic_bench.py), which is the engine's PIPE.

### Phases

Each phase is bounded in word clocks; a bound that cuts a phase drops the point in flight, raises
to_delay or to_vref, and the training goes on from what it has. No phase goes back to an earlier one,
except acquisition after a vetting that found every find a misread.

0. The trim's setting: from setting 0, at each setting but the last a touch test of four points of
   8 words (128 bits) one behind the other: every bit at Vref codes 0 and 63 at delay code 31, then at
   Vref 63 and 0 at delay code 0. An end touches where every bit passes both of its points: the windows
   there are the whole DAC range, so the eye's run of full windows, which is its centre run
   where the eye is that wide (the model's eyes are, at every corner), touches that end of the trim's
   range: the training moves to the next setting (a pass at code 31 ends that setting's test; its points
   at code 0 are dropped). Otherwise, and at the last setting (3), phases 1 to 7 run at that setting. A
   code at which the trim loses the clock passes no point (no new words reach the checkers), so it counts
   as failing, and a window cut by a lost clock does not touch the trim's end. Cost: about 50 word clocks
   a setting that moves on a full window at code 31, about 95 one that tests both ends; at most three
   settings are tested (under 300 word clocks). T_DELAY counts from the test's end, so that phases 1 to
   5 keep the time they had before it (counted from the start, as first written, the test's 95 word
   clocks at setting 0 made the delay phases of five table cases near the bound time out); T_VREF still
   counts from the start, which keeps the whole training under 4 000 word clocks. The same rule on the exhaustive
   sweeps (celsi.training.setting_choice: the next setting while the sweep's centre run touches code 0 or
   31 with windows of the whole range there on every bit) gives the setting that the bench holds the
   training to. A bit that passes nowhere (out of the DAC's reach, dead) holds the training at the
   setting where it is (logic_out_of_range trains at setting 0 with eye cut, its bit 5 flagged): a test
   that took a bit failing every point for a dead one also took a live bit whose eye is closed at that
   end for one (in a run that did so, logic_offset_wide at 3.625 ns moved to setting 1, its bits at +70
   and -60 mV closed at code 31, where the sweep stays at setting 0), and it cannot tell the two apart
   before acquisition. What the test cannot see: a window narrower than the whole range that the trim's end cuts (a
   table's eye, logic_table_eye_start and logic_table_eye_end); the training stays at that setting and
   raises eye_cut, as the sweep's rule does, rather than run the delay phases again at the next setting,
   which the bound of 4 000 word clocks does not leave room for.
1. Acquisition: the bits not yet found on one Vref code at the grid delay codes 4, 12, 20, 28 (any eye
   eight delay codes wide holds one), for the codes 32 40 48 56 63 24 16 8 0 (every window of eight codes
   or more, and every window that touches an end of the DAC's range, holds one); if no bit passed, 4 12
   .. 60 (every window of four); if none yet, 2 6 .. 62 (every window of two). A bit's first pass is its
   acquisition point.
2. Vetting: each found bit on its acquisition point again with 512 bits; a bit that fails was a misread
   (a code in the sparse errors just outside an eye) and is left to the start scan.
3. Delay sweep: each found bit on its acquisition code at every other delay code, its first longest run
   of passing codes; a run of fewer than two sampled codes is dropped. The common range is the
   intersection of the kept runs, the start delay d_s its middle. Kept runs with no common code raise
   no_common (the delay falls back to 15, phase 7 runs there); with no run kept at all (a window that
   moves with the delay, as on skewed eyes) d_s is 15 and the start scan decides.
4. Start scan and window: every bit at every Vref code at d_s, its first longest run and the longest
   after it, each edge of both confirmed by a walk (above: a pass confirms, a fail moves the edge in,
   two fails start a gallop towards the middle and a bisection), the longer confirmed run the window. The
   smallest window of the found bits is M_c, the map's threshold; M_c = 0 raises no_common.
5. Delay map: from d_s up to code 31, then down to 0, four check points a delay code track each bit's
   window (its predicted low edge and the code below, the code above its predicted high edge and the
   edge). An edge that passes with the code beyond failing is kept, both passing moves it one code out,
   the edge failing moves it one code in, so the window read is never narrower than the eye: a sparse
   error only widens it. A leg ends at the first code with m(d) < M_c, which no misread can fake; R is
   the run of codes from d_s with m(d) >= M_c, the trained delay its middle (rounded down), eye_cut where
   R touches code 0 or 31. An over-read width inside R cannot move the result, which is what a delay
   chosen as the widest measured window could not say; an over-read at R's end code can stretch R by
   that code. Where M_c = 64 (every code passes at the start delay, as on the model's eyes) the edges
   are the DAC's ends, where no code lies beyond an edge and the map keeps it on a 16-bit point alone
   (an error rate of 1e-3 there passes 98 % of the time): each end code of R other than d_s is tested
   again at codes 0 and 63 with 512 bits on every found bit (with m there at least 64, each reads the
   whole range), and a fail takes it out of R. On the tt model of the blocks bench (`signoff sim signoff/celsi.toml blocks
   --corner tt_025C_1v80`, the logic of c75969a) R read 8..31 against the sweep's 9..31 (trained 19,
   centre 20); with the test, 9..31 and 20 (the same model's parameters, the logic of dc60224). With
   M_c under 64 the map's out points bound the over-read, and the same test of edges that sparse errors
   have widened took good codes out of R (the bench's lens and two-code cases: 18 misses of 100 against
   10), so it is not made there. M_c is the width at the start delay, and the eye's widest part can lie
   away from it (an eye whose widest part the trim's range cuts, as on the model at ff, or offsets that
   narrow some bits at the start delay): where M_c < 64 and the map read every bit's window as the whole
   range at some codes, the first longest run of such codes is tested at codes 0 and 63 with 512 bits at
   its middle and both its ends, and if the middle passes R becomes that run (a failing end taken out)
   with M_c = 64. On the ff model of the blocks bench (`signoff sim signoff/celsi.toml blocks --corner
   ff_n40C_1v89`, logic of 494f05f) M_c was 58 at the start delay 23, R 22..31 and the trained delay 26
   against the sweep's 28; with the test, on the same model's parameters, 26..31 and 28.
6. Vref at the trained delay: the start's confirmed runs where the trained delay is d_s, else a second
   scan and walks there; each bit's code is the middle of its longer confirmed run. A bit with no run is
   flagged. One point of 128 bits checks every bit at its code; a bit that fails is flagged; a flagged
   bit is left at code 32.
7. Word alignment: the transmitter sends 16'h00FF on every bit (its 16 rotations differ); each unflagged
   bit steps its slip 0..15, two word clocks a step, until its received word equals it, and must keep
   it for four words; a bit that finds none gets its flag.

A start clears every state of the last training, the slips too, so that a second training from the same
eye starts where the first did (the bench's retrain cases compare them).

Bounds: T_DELAY = 3150 word clocks after the touch test for phases 1..5 and T_VREF = 3860 word clocks of
the training for phase 6's scan and walks (each cut within a
few word clocks), then the picks of the trained codes (three unit operations, 21 word clocks), the check
(34) and the alignment (at most 59): under 3 980 word clocks in all, under the specification's 4 000, so
training always ends and busy falls.

Flags: BIT_TO marks a bit with no confirmed Vref code at the trained delay, a bit that failed the check
and a bit that could not be aligned; STATUS holds no_common (the delay is a fallback: no common eye, no
bit found, or a closed start window) and eye_cut (R touches code 0 or 31 at the trained setting: a
window cut at the last setting, or one the touch test could not see); to_delay and to_vref say that a bound cut a phase. RUN
and RUN_M give R's start, length and M_c.

What the training assumes: a bit's passing Vref codes at the start delay form runs whose longest (or the
longest after it) holds the eye; the eye's window moves by at most three codes a delay code beyond the
step the map has seen (the prediction), else the map reads it closed and the leg ends; an eye at least
two sampled delay codes wide at a bit's acquisition code, or one that holds delay code 15. A failing
code inside a window (a hole) is read by the 1-word scan only as often as its errors show in 16 bits.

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
| the 16:8 stage takes it on the clk250 edge of the next clk125 edge and puts its low half out on ser_d there (a mission word waits a word clock; PRBS and alignment words are chosen a word clock ahead and do not) | E + 8 ns |
| ser_retime captures the low half on the next clk250 edge, d0 launched on ph0 2 ns later; the 16:8 stage puts the high half out on that edge | E + 14 ns |
| d15 launched (the high half a clk250 period later, 7.5 ns of bits) | E + 21.5 ns |
| d15 sliced: the model's sampling instant after launch, about 1.3 to 1.7 ns | about E + 23 ns |
| des8 loads the word on the next word-ending clk_e edge, wclk 0.46 ns later (0 to 4 ns) | E + 23.5 .. 27.5 ns |
| the crossing writes it on wclk's falling edge | + 2 ns |
| the read side reads it 2T to 3T later, on a clk250 edge | + 8 .. 12 ns |
| rx_8to16 registers the aligned word on the first clk125 edge that has its newest bit | + 0 .. 4 ns |

The sum lies between 4 and 6 cycles of 8 ns depending on the phases (the mission word's wait in the
16:8 stage, which makes every path from clk125 into that stage a whole cycle for the flow, adds one);
the bench measures it from 48 random words through the whole chain. The 16:8 stage's low register is
ser_d itself: a register stage behind it (ser_d as a copy of low, as before) put every word out a clk250
period later and made the latency 6 cycles at wclk phases late in the clk250 period (3.625 ns in the
bench); without it the bench reads 5 cycles on every trained bit at both phases of its cases (the
run of `LOGIC_JOBS=7 python3 -m celsi.logic_bench` on the logic of 076f6f4, window-table loopback and
model).

## Size and timing

Size, by yosys 0.69 (read_liberty -lib of the kit's sky130_fd_sc_hd__tt_025C_1v80.lib, read_slang -D
SYNTHESIS --keep-hierarchy --top celsi_logic on rtl/*.sv, synth -top celsi_logic with the hierarchy kept,
dfflibmap and abc with the flow's abc_speed.script at -D 8000 on that Liberty, the platform's dont-use
cells excluded, the last stat per module; cells and flip-flops, the copies of a module added up), on the
logic of commit aa1199b (before the sequencer's rewrite) and of commit e8a0ca0 (the logic of the run that
the README's table names):

| Module | Cells, aa1199b | Flip-flops, aa1199b | Cells, e8a0ca0 | Flip-flops, e8a0ca0 |
|---|---|---|---|---|
| the training sequencer: celsi_train with its eight edge_search (aa1199b); celsi_train, train_point and the two train_unit (e8a0ca0) | 27,625 (20,185 + 8 x 930) | 3,245 | 11,218 (7,049 + 1,074 + 1,542 + 1,553) | 1,499 |
| rx_8to16 | 4,417 | 568 | 1,056 | 312 |
| rx_cdc_fifo | 1,043 | 270 | 1,241 | 273 |
| tx_16to8 | 584 | 195 | 392 | 131 |
| prbs7_chk16 (8) | 3,072 | 184 | 1,784 | 176 |
| prbs7_gen16 (8) | 466 | 161 | 256 | 56 |
| celsi_regs | 2,814 | 416 | 2,763 | 416 |
| clk_gate (3) | - | - | 3 (sky130_fd_sc_hd__dlclkp_1) | - |
| reset_sync (3) and the top module's own | 380 | 13 | 383 | 13 |
| the whole logic | 40,401 | 5,052 | 19,096 | 2,876 |

The trim's setting (phase 0: its touch test's counters and flags, the setting, the bound T_DELAY counted
from the test's end, the register block's setting and its read-back), by the same yosys 0.69 run flattened
(read_slang -D SYNTHESIS --top celsi_logic, synth -flatten, dfflibmap and abc with abc_speed.script at
-D 8000 on the typical Liberty, the platform's dont-use cells excluded): 18,457 cells and 168,525 um2 of
cell area against 18,325 and 167,076 on the logic of commit 8b56927 (+132 cells, +0.9 %), 2,859 flip-flops
against 2,829 (+30). Timing, not the stock flow (its slack stays the README's, from the run it names):
OpenSTA in OpenROAD at ss_100C_1v60 with flow/celsi_logic.sdc (that commit's SDC for its logic), ideal
clocks, after a quick floorplan (utilisation 40), global placement (density 0.60), placement parasitics
and repair_design, with no clock tree and no repair_timing: worst setup slack -3.527 ns against
-3.219 ns, both at the sequencer's unit rings (endpoints e_lo[3] and e_rb[4], clk125), which the search
does not change; hold +0.626 against +0.625 ns. That check closes neither logic (the flow's repair_timing
does: +0.178 ns in the run that the README names), and the 0.31 ns between the two (placement and
synthesis of two netlists) was not analysed further: it is no prediction of the flow's slack.

The sequencer's cut: one point engine and two shared units in place of eight edge searches and a
decision a word clock; no table of all delays (the sweep keeps a running AND and its best run, the map
its running record), no register copies for timing. The whole logic through the stock flow (its own
synthesis, flattened), its slack after routing and extraction, its power and its time are in the README
("The logic through the stock OpenROAD flow"), from the run that its table names.

## Benches

- benches/cocotb/lane_emul.py: the bit-level emulation of ser8, des8 and des_div around
  celsi.model.LinkModel, at full byte width, with the logic's register outputs as the codes; wclk's
  phase set as below.
- benches/cocotb/table_loop.py: in place of the model, a loopback of ser_d to des_d with the timing of
  lane_emul, errors injected where a window table fails (error_map: each decision at a failing point
  flipped with probability 1/4, or at the table's edge_error_rate in its edge band; one seeded
  random.Random for every random decision), dead bits (stuck at 0 or 1, noise, inverted), the Vref DAC's
  settling after a code change (the slow corner's figures of dac_step: a decision is judged at the code
  nearest to the settling voltage) and a one-bit slip of the stream each time the delay code crosses
  15/16; wclk rises wclk_phase_ns after every clk250 rising edge.
- benches/cocotb/test_celsi_lane.py: the cocotb tests: lane_train (reset, training (twice, with no
  reset between, where the configuration says retrain), the codes read back over the bus, PRBS mode
  checked by the logic's counters, lock flags and losses of lock and against celsi/prbs.py, mission
  mode with random words and the word latency, the trace of the last training, and wclk's phase as the
  emulation set it), probe_latency (a delay or Vref code change at the pins to the first checker
  error, with each bit's error count in that word) and reset_x (every output port checked for x or z
  while reset is held and after its release).
- benches/cocotb/test_units.py: the blocks against Python references (run by tests/test_logic.py):
  prbs_gen, prbs_chk, prbs_count (on the harness benches/cocotb/prbs_count_tb.sv, which only that
  test's build reads), clk_gate, fifo_phase, tx_order, rx_slip.
- celsi/training.py: train(params_path, folder, offsets_v, skews_s, wclk_phase_ns, retrain) on the
  model, train_table(table, folder, wclk_phase_ns, retrain) on a window table,
  probe_latency(folder, wclk_phase_ns, probe, table or params_path), and the sweep's centre (of the
  model's sweeps or of the table itself).
- celsi/logic_bench.py: sign-off bench `logic`: the phase probes, then every case of
  tests/cases/logic_*.json (model cases on the parameter file tests/cases/model_params_tt.json,
  window-table cases on the loopback) at each of the bench's phases of wclk, then the reset test
  (below).
- celsi/train_sweep.py (`make train-sweep`, not a sign-off bench): the training on the model over many
  cases of per-bit offsets and skews drawn with fixed seeds (200 at the typical corner by default), each
  case within a step of the sweep's centre at the setting that the rule picks, flagged by the logic,
  or wrong; the README's section "The
  training sweep over 200 cases" has the run and its counts.

### The configuration of a cocotb run

celsi.training writes it (JSON, $CELSI_BENCH_CONFIG) for benches/cocotb/test_celsi_lane.py:

| Key | Meaning |
|---|---|
| params_path, offsets_v, skews_s, seed | the model (celsi.model.LinkModel on celsi.params.load); seed also seeds the loopback's errors and the mission words |
| table | in place of the model: a window table (below) and its loopback |
| wclk_phase_ns | required: wclk's rising edge, ns after a clk250 rising edge, 0 <= phase < 4, or on the model "model" (wclk where the model's delays and des_div's release put it, unshifted: the blocks bench and the training sweep train so); a missing or garbled one fails the run before it starts |
| (setting) | the trim's setting at the pins (trim_setting) chooses the model's delays (select_setting) or the table's windows (setting_windows); the result's setting is read from DELAY [6:5], sweep_setting is setting_choice's on the sweeps, and the trace's rows start with the setting |
| retrain | lane_train trains twice: CTRL start again over the bus once the first training has ended, with no reset; the result holds the second training and, as "first", the first one's codes and flags (optional, false) |
| train_limit_wc, prbs_words, mission_words | the bench's wait for training's end, and the words checked after it |
| probe_good, probe_bad, probe_vref, probe_kind, probe_vref_bad | probe_latency's codes |

How each emulation sets wclk's phase, which the lane does not fix (it follows the strobe's flight and
des_div's release, and the crossing takes any phase): table_loop's wclk rises wclk_phase_ns after every
clk250 rising edge (before this key it was 1.7 ns), and its first word is the eight decisions whose
last lies 1 to 1.5 ns before that edge less 0.46 ns; lane_emul, at the first release of des_div's rst,
moves the first word's wclk edge from where its rules put it to the next instant wclk_phase_ns after a
clk250 rising edge, by the shift modulo 1 ns in the launch instant (every bit and every clk_e edge
later: a longer flight) and by the whole clk_e periods left in des_div's start (its release seen that
many clk_e edges later); at a later release the launch offset is kept and the start moved again. In
lane_emul the phase holds at the delay code of the release (16 after reset); the trim's own delay moves
wclk with the delay code afterwards (its whole range, about 0.5 ns).

### Window tables

A table (a case's "table", benches/cocotb/table_loop.py):

| Key | Meaning |
|---|---|
| windows | [bit][delay code] the runs [lo, hi] of passing Vref codes (inclusive), 8 x 32 lists, the same at every setting of the trim |
| setting_windows | in place of windows: [setting][bit][delay code], one such list for each of the four settings |
| stuck | [8] null, 0 or 1: a receiver whose output is constant (optional) |
| noise | [8] booleans: a receiver that puts out random bits (optional) |
| invert | [8] booleans: a receiver whose every decision is flipped (optional) |
| edge_error_rate | the error probability of a decision at an edge point, 0 < rate <= 1, with edge_band (optional) |
| edge_band | an integer n >= 1 (n Vref codes and n delay codes) or {"vref": n, "delay": m} (whole numbers, not both 0): a failing point is an edge point where a passing code of its bit lies within n Vref codes at the same delay code, or a passing point within m delay codes at the same Vref code |

A bit marked twice, or a half-given or garbled edge band, is refused. Every other failing point of a
live bit errs at 1/4 a decision. The sweep that the table is held to counts every failing point, an
edge point too, as failing: the edge band is the sparse errors at an eye's edge (1/128 a decision: a
64-bit count reads a pass 61 % of the time, 32 bits 78 %, 128 bits 37 %), which training must not read
as a wider window.

### Phases of wclk and the probe

probe_latency runs, on the loopback, a table that passes every Vref code at delay codes 0..7 and errs on
every decision at 8..31 (an edge band of rate 1 over the whole delay axis): in PRBS mode at delay 4,
the delay code changed to 12, it gives the word clocks from the change at the pins to the first word
with checker errors and, each bit, that word's count, which is then the number of its bits decided on
the new code. On the model (tests/cases/model_params_tt.json) it changes the delay from 21 (every Vref
code passes) to 2 (about one decision in six errs at Vref 32): the word clocks alone. The bench runs
both at 16 phases, 0.125 ns + k 0.25 ns (k = 0..15, off the clk250 edges), prints every one, and takes
as its first phase the one at which the new code reaches the checkers soonest, 16 bits a word clock to
the first error word less that word's new bits (the least margin for a point followed by the next,
whose codes go out as its last counted bits are sliced: "a passing point followed by a failing one"
fails there first); a tie goes to the first phase in that order. Its second phase is half a clk250
period (2 ns) from the first. Every case runs at both.

On the logic of commit 745bb27 (`LOGIC_JOBS=3 python3 -m celsi.logic_bench`): on the loopback the first
error word is the fifth word clock after the change at every one of the 16 phases, with 9, 9, 10, 10,
11, 11, 12, 12 new bits in it at the phases 0.125 .. 1.875 ns and 5, 5, 6, 6, 7, 7, 8, 8 at 2.125 ..
3.875 ns (one bit more every 0.5 ns, one UI, and 7 fewer across 2 ns, where the 8:16 stage takes the
crossing's entries a clk250 period later against clk125); the soonest, 12 bits, at 1.625 and 1.875
ns: the bench's phases are 1.625 and 3.625 ns. The phase of the loopback before the key, 1.7 ns, lies
in that band. On the model the first error word is likewise the fifth at every phase; its counts are
of random errors (one decision in six), and they too are largest at 1.625 and 1.875 ns (36 over the
eight bits, against 17 at 2.125 ns).

### What the bench checks

Every (case, phase) run, each failed check printed on its own line with the case and the phase:

- training ended within 4,000 word clocks, with no time-out of the delay loop, the Vref scan or the
  alignment;
- wclk's phase is the run's (as the emulation set it, to 0.001 ns);
- the assertion behind the SDC's one multicycle path (flow/celsi_logic.sdc, tx_take: clk125's registers
  into the 16:8 stage's low and high registers, captured a clk125 period after their launch): from
  reset's release to the test's end, on every clk250 edge between two clk125 edges the stage's registers
  move high into low and hold high, and take nothing from clk125's registers (lane_emul.tx_take_off_edge;
  each such edge is reported with its time, and a run whose stage was not watched fails);
- the bits flagged are exactly the case's out-of-range bits (those that pass nowhere), or its
  expect_flagged_bits where it says expect_no_common;
- no common eye is raised exactly where the case says expect_no_common (not checked where every bit is
  out of range: acquisition then finds none and the flag is raised);
- a delay loop that found no centre run (RUN's length 0) without the flag no common eye or the delay
  loop's time-out fails on its own ("no centre run and no flag"), whatever delay code it fell back to;
- unless every bit is out of range or the case expects no common eye: the trained setting equal to the
  sweep's rule's (setting_choice), and the setting that the case expects (expect_setting) equal to it;
  the delay and every trained bit's Vref code within one step of the sweep's centre at the trained
  setting, and eye cut equal to the sweep's there;
- where the case says retrain: the two trainings' delay code, every flag (each bit's, eye cut, no common
  eye, the three time-outs) and the Vref codes and slips of the bits that neither training flagged are
  the same;
- on the bits that must train: PRBS mode with no error by the logic's counters and against celsi/prbs.py,
  every checker locked with no loss of lock, and mission words through (a word latency found).

It prints each probe, each run's codes (and a retrained run's first training), each failed check, then
a line `miss: CASE phase PHASE ns: ...` for every run with a failed check, and cases, runs, misses
(runs with a failed check), failures (failed checks; the row logic_bench's figure), flagged_timeouts
(cases with out-of-range bits that passed every check at every phase; the row logic_timeout's),
unknown_outputs, probe_wc_min and probe_wc_max (the loopback's probe over the phases),
probe_model_wc_min and probe_model_wc_max, least_margin_phase_ns and cpu_s (the CPU seconds of the
logic's one Icarus build and of the probes and runs with the simulator). The logic is built once (the
run folder's sim_build) and every probe, run and the reset test read that build; a model run's link
model is made once in its worker process, pickled in the run's folder and loaded by the cocotb test, and
the sweep is taken on the same model. A case's keys beyond the table: "retrain": true, and "expect_no_common": true with
"expect_flagged_bits" (on a table, the bits that pass nowhere at the fallback delay code 15, which
load_case checks, with the table having no delay code at which every live bit passes).

The model cases were typed for the bench (each says why in its "about"):

| Case | Offsets, skews |
|---|---|
| logic_skew_offset_a | unequal offsets -35..+40 mV and skews -35..+40 ps, within the DAC's reach |
| logic_skew_offset_b | the same in the reverse bit order |
| logic_offset_wide | two bits at +70 and -60 mV: no delay code passes every Vref code on every bit, so the windows themselves are measured |
| logic_out_of_range | bit 5 at +450 mV, beyond the DAC's reach: it must end flagged while the other seven train |
| logic_model_retrain | offsets -40..+40 mV and skews -90..+90 ps (full windows only from delay code 20 up, the model's noise and jitter making the narrower windows' edges intermittent), trained twice with no reset between (retrain) |
| logic_model_setting_31 | small offsets and skews on tests/cases/model_params_tt_setting_31.json: setting 0's full windows run to code 31, settings 1..3 (100 ps later) fit: setting 1 expected |
| logic_model_setting_0 | the same on model_params_tt_setting_0.json: settings 0 and 1 (250 and 200 ps later) run from code 0, settings 2 and 3 fit: setting 2 expected |
| logic_model_setting_cut | the same on model_params_tt.json (one table for every setting, cut at code 31): setting 3 and eye cut expected |
| logic_model_lost_clock | the same on model_params_tt_lost.json: at setting 0 codes 29..31 lose the clock, so its full windows end at 28: setting 0 expected |

Every model case says the parameter file it runs on where it is not model_params_tt.json ("params_file"),
and the setting cases the setting that the sweep's rule must pick ("expect_setting"). The per-setting
parameter files are written by tests/cases/gen_model_settings.py from model_params_tt.json (each
setting's tables that file's delayed by a constant, and stb_lost where a file says so).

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
| logic_table_edge_SHAPE_AXIS | SHAPE flat (flat24's eye), lens (lens24's), gap, narrow or hole (those cases' windows); AXIS vref, delay or both: sparse errors, 1/128 a decision, at the failing points one Vref code beside a window at the same delay code (vref), one delay code beyond the eye at the same Vref code (delay), or either (both); 15 cases |
| logic_table_edge_flat_both_r64 | the flat eye with sparse errors at both edges at 1/64 |
| logic_table_edge_lens_both_r256 | the lens with sparse errors two codes deep at both edges at 1/256 |
| logic_table_edge_ends_vref_r64 | windows 1..62 over 4..27, the DAC's end codes 0 and 63 erring at 1/64: the full-window test's codes |
| logic_table_no_run | windows 40..50 over 4..27, sparse errors (1/128) eight Vref codes deep either side (32..39, 51..58, acquisition's first code among them): the delay loop can find no centre run, and must then end flagged |
| logic_table_no_run_late | the same over delay codes 18..31 (centre 24.5): the fallback delay 15 fails there |
| logic_table_win2 | windows of two Vref codes, flat over 4..27, the even bits' between acquisition's grid codes, the odd bits' on one: none flagged, no common eye clear |
| logic_table_win2_off | windows of two codes, every one between the grid's codes: the grid finds no bit |
| logic_table_win3 | windows of three codes, the even bits' between the grid's codes |
| logic_table_skew_common | eyes skewed in delay (bit b open over b..b+20), 7..20 common (centre 13.5): they train |
| logic_table_skew_drift | windows of five codes moving three Vref codes a delay code: each bit passes at its acquisition code at a delay code or two, no two bits at the same, but every bit has its window at 7..24 (centre 15.5): no common eye must stay clear |
| logic_table_skew_split | bits 0..3 open over 2..13, bits 4..7 over 17..28: no common eye (expect_no_common), all eight flagged at the fallback delay 15 |
| logic_table_skew_one_out | bits 0..6 open over 4..22, bit 7 over 25..31: no common eye, bit 7 flagged, the others trained at 15 |
| logic_table_retrain_flat | flat24's eye, trained twice with no reset between (retrain) |
| logic_table_retrain_edge_lens | the lens with sparse errors at both edges (1/128), trained twice (retrain) |
| logic_table_dead_mix | bit 1 stuck at 0, bit 2 stuck at 1, bit 5 inverted, bit 6 noise; the other four flat 10..50 over 3..28 |
| logic_table_dead_mix_b | bit 0 inverted, bit 3 stuck at 1, bit 4 noise, bit 7 stuck at 0; the other four the same |
| logic_table_setting_31 | setting_windows: full windows (0..63, narrowing over three codes beyond) over 12..31 at setting 0, over 4..25 at settings 1..3: setting 1 expected (centre 14.5) |
| logic_table_setting_0 | full windows over 0..18 and 0..22 at settings 0 and 1, over 6..27 at 2 and 3: setting 2 expected (centre 16.5) |
| logic_table_setting_cut | full windows over 10..31 at every setting: setting 3 and eye cut expected (centre 20.5) |

## Results

### The trim's setting search

One run of `LOGIC_JOBS=2 python3 -m celsi.logic_bench` on the logic of this section (the touch test of
phase 0, counting every bit, T_DELAY from the test's end; Icarus 13 through cocotb 2.1, model cases on
their parameter files, seeds 1, loopback seed 1, two workers on a machine shared with other runs; not
under signoff): cases = 57, runs = 114, misses = 13, failures = 39, flagged_timeouts = 6,
unknown_outputs = 0 (10 output ports checked), probe_wc_min = probe_wc_max = 5, probe_model_wc_min =
probe_model_wc_max = 5, least_margin_phase_ns = 1.625, cpu_s = 1433. Against the run of .ci/run below
(50 cases, 8 misses, 36 failures) the bench has seven cases more: the three tables and four model
cases of the setting search.

The setting cases, at both phases: logic_table_setting_31 setting 1, delay 14 (centre 14.5), 3309 and
3317 word clocks; logic_table_setting_0 setting 2, delay 16 (16.5), 3454 and 3462; logic_table_setting_cut
setting 3, delay 20 (20.5), eye cut, 3266 and 3274; logic_model_setting_31 setting 1, delay 16 (16.5), 3461
and 3469; logic_model_setting_0 setting 2, delay 16 (16.5), 3556 and 3564; logic_model_setting_cut setting
3, delay 22 (22.5), eye cut, 3154 and 3162. Every other case trains at the setting that the sweep's rule
picks: setting 3 on the model cases whose full windows reach code 31 (logic_skew_offset_a and _b, 2998
to 3006 word clocks; logic_model_retrain, 2842 and 2798), setting 0 on logic_offset_wide (no full window),
logic_out_of_range (its bit 5 passes nowhere: 3346 and 3354 word clocks, eye cut) and every table that
gives no setting_windows.

The misses, each with its failed checks (listed; they fail no CI):

- logic_model_lost_clock, both phases: the delay loop and the Vref loop time out (3946 and 3954 word
  clocks), though setting 0 (the sweep's), delay 22 (centre 21.0) and the Vref codes are within a step.
  The trace shows the map's down leg held at delay code 15 for about 1 300 word clocks after the up leg
  had ended on the lost codes 29 and 30 and the R check at code 28 (in the run of .ci/run on 39efa83, at
  1.625 ns: code 16 for 47 word clocks, then code 15 with every bit at Vref 0 for 39 and at Vref 63 for
  1 292, no error counted in any of them, until the delay loop's bound at word clock 3 258; the point at
  code 15, Vref 63 never completes, and the trained delay 22 comes after the bound); a table with the same full windows
  over 11..28 and closed codes beyond (no lost clock) trains in 2423 word clocks (setting 0, delay 19,
  centre 19.5). The cause, in the emulation's lost clock (decisions of 0) or in the sequencer, was not
  found.
- logic_offset_wide, phase 3.625 ns: delay 23 is 4.5 steps from the sweep's centre 27.5; eye cut set,
  the sweep's clear (it trained 27 before the touch test; at 1.625 ns it trains 27 now).
- logic_table_edge_hole_both, both phases; logic_table_edge_hole_vref, 1.625 ns; logic_table_no_run,
  both phases; logic_table_skew_drift, both phases: misses of the run below (edge_hole_vref at 3.625 ns
  now passes).
- logic_table_no_run_late, 1.625 ns: bit 3's Vref 41 is 4.0 steps from 45.0; logic_table_retrain_edge_lens,
  1.625 ns: delay 15 then 14 on the retraining, 1.5 steps from 15.5; logic_table_win2_off, 1.625 ns: the
  delay loop timed out. These three passed in the run below. The loopback draws every erring decision
  from one generator in order, so the touch test's 95 word clocks at setting 0 move every later draw:
  these are sparse-error cases, whose marginal points now fall otherwise (not traced).

The longest training of a run not missed: 3819 word clocks (logic_table_edge_flat_both, 1.625 ns), under
the specification's 4 000.

### The present logic, in the run of .ci/run

The bench `logic` in the run of `.ci/run` on a clean clone of commit f948ec7 (README, "How these figures
were made"; `LOGIC_JOBS=2 python3 -m celsi.logic_bench` under signoff, the logic of rtl/ as at e8a0ca0:
the point engine, the two shared units, the full-window test; Icarus 13 through cocotb 2.1, model cases
on tests/cases/model_params_tt.json, seeds 1, loopback seed 1; 50 cases at wclk phases 1.625 and 3.625
ns): cases = 50, runs = 100, misses = 8, failures = 36, flagged_timeouts = 6, unknown_outputs = 0 (9
output ports checked), probe_wc_min = probe_wc_max = 5, probe_model_wc_min = probe_model_wc_max = 5,
least_margin_phase_ns = 1.625, cpu_s = 1324 (4.2 to 41.2 s a run with the simulator), 11.1 minutes of
wall time on two workers. No run found the 16:8 stage taking a word on a clk250 edge between clk125's (the SDC's multicycle
paths hold in every run). Every run that measures a word latency reads 5 cycles (92 of the 100; the other
eight have no trained bit to measure it on, or, in the two holes' runs at 1.625 ns, a bit whose words did
not come through). Training takes 866 word clocks (logic_table_skew_split, no common eye) to 3,636 in the
cases that are not missed (the most: logic_table_one_dead, 3,602 and 3,636; then
logic_table_edge_hole_delay, 3,591 and 3,578), and 3,961 and 3,969 in logic_table_no_run, whose delay
phases reach their bound; every case stays under the specification's 4,000. The worst case not missed,
3,636, leaves 9 % of that bound, short of the 10 % (3,600) that the sequencer was designed to leave.

The 46 cases other than these four pass every check at both phases, among them the classes that the
previous sequencer missed (below), but for the holes, the no-run case and the drift: sparse errors at the
delay and Vref edges (logic_table_edge_*, but the two holes), eyes that narrow (the lens cases), windows
of two and three codes, the model with two bits offset by +70 and -60 mV (logic_offset_wide: delay 27,
centre 27.5), a second training without reset (logic_table_retrain_flat, logic_table_retrain_edge_lens),
skewed eyes with a common delay and without one, dead bits beside live ones. The misses, each with its
failed checks, listed (they fail no CI; signoff/pending holds the row):

- logic_table_edge_hole_both, phase 1.625 ns: delay 10 is 5.5 steps from the sweep's centre 15.5; bit 1:
  Vref 31 is 10.0 steps from the sweep's centre 21.0; bit 5: Vref 30 is 8.5 steps from 38.5; bit 1: 10
  PRBS checker errors after training, 8 bit errors of 952 against its PRBS7, mission words did not come
  through.
- logic_table_edge_hole_both, phase 3.625 ns: bit 1 flagged, none expected; delay 12 is 3.5 steps from
  15.5; bit 1: Vref 32 is 11.0 steps from 21.0; bit 5: Vref 30 is 8.5 steps from 38.5; bit 1: mission
  words did not come through.
- logic_table_edge_hole_vref, both phases: the same checks as logic_table_edge_hole_both at each phase,
  with the same codes.
- logic_table_no_run, phase 1.625 ns: delay_loop and vref_loop timed out; delay 19 is 3.5 steps from
  15.5; bits 3 and 4: Vref 43 and 42 are 2.0 and 3.0 steps from 45.0.
- logic_table_no_run, phase 3.625 ns: delay_loop and vref_loop timed out; delay 19 is 3.5 steps from
  15.5; bits 0, 1, 2 and 6: Vref 41, 47, 43 and 48 are 4.0, 2.0, 2.0 and 3.0 steps from 45.0.
- logic_table_skew_drift, both phases: delay 11 is 4.5 steps from the sweep's centre 15.5.

Their causes as the traces of the earlier runs showed them (docs/attempts/logic_bench.md, "What stands
in the way"; this run was not traced): a hole (a failing Vref code inside a bit's window, with sparse
edges) seen by the one-word scan only as often as its errors show in 16 bits, so that a bit's run holds
the hole; sparse errors eight codes deep on either side of a narrow window, whose walks and map exceed
the delay phases' bound; windows moving three codes a delay code, which the map's prediction, at most a
code beyond an edge's last moves, reads as closed.

### The previous sequencer, its first 18 cases

One run of `LOGIC_JOBS=2 python3 -m celsi.logic_bench` (the bench `logic`'s command, two cases side by
side) on the logic of commit c5868b5 (the shifter of rx_8to16, the crossing's second read port, the
checkers' counting and their clock gates; logic on the model and on window tables: Icarus 13 through
cocotb 2.1; model cases on tests/cases/model_params_tt.json, the blocks bench's parameter file of
tt_025C_1v80, seed 1; loopback seed 1; 9.8 to 60.6 s of CPU a case with the simulator, on a machine
shared with other runs): cases = 18, misses = 0, failures = 0, flagged_timeouts = 4, unknown_outputs = 0
(9 output ports checked), the bench now also checking that every out-of-range bit flagged reads
ERR_i > 0 in PRBS mode after training.

### The previous sequencer over two phases of wclk, with the cases for its rewrite

One run of `LOGIC_JOBS=3 python3 -m celsi.logic_bench` at commit 745bb27 (the bench of this section;
the logic in rtl/ is that of fbd4a2b, unchanged), Icarus 13 through cocotb 2.1, model cases on
tests/cases/model_params_tt.json, seeds 1, three workers on a machine shared with other runs (57
minutes): cases = 50, runs = 100, misses = 38, failures = 105, flagged_timeouts = 6, unknown_outputs =
0 (9 output ports checked), probe_wc_min = probe_wc_max = 5, probe_model_wc_min = probe_model_wc_max =
5, least_margin_phase_ns = 1.625, cpu_s = 8488 (8156 for the runs, 29.8 to 189.9 s a run with the
simulator; the rest the 32 probes). The 18 cases of the earlier bench take 1390 s of it at one phase.

The 18 earlier cases pass every check at both phases. At 1.625 ns the table cases repeat the run below
(its loopback's wclk at 1.7 ns, in the same band of the probe) word clock for word clock; at 3.625 ns
they train to the same codes and flags in 0 to 25 fewer word clocks, with a word latency of 6 cycles
(5 at 1.625 ns) and other slips. The model cases train to the same codes at both phases; their word
clocks at 3.625 ns are those of the run below (the model's own phase at this parameter file, which
train() with wclk_phase_ns "model" leaves unshifted, is 3.518 ns), at 1.625 ns 8 fewer, and 216 more
on logic_skew_offset_b.

The misses, each with its failed checks (the sequencer's rewrite is held to them):

- logic_table_edge_ends_vref_r64 phase 1.625 ns: delay_loop timed out; delay 19 is 3.5 steps from the sweep's centre 15.5
- logic_table_edge_ends_vref_r64 phase 3.625 ns: delay_loop timed out; delay 19 is 3.5 steps from the sweep's centre 15.5
- logic_table_edge_flat_both phase 1.625 ns: delay_loop timed out; delay 18 is 2.5 steps from the sweep's centre 15.5
- logic_table_edge_flat_both phase 3.625 ns: delay_loop timed out; delay 23 is 7.5 steps from the sweep's centre 15.5
- logic_table_edge_flat_both_r64 phase 1.625 ns: delay_loop timed out; delay 14 is 1.5 steps from the sweep's centre 15.5
- logic_table_edge_flat_both_r64 phase 3.625 ns: delay_loop timed out; delay 20 is 4.5 steps from the sweep's centre 15.5
- logic_table_edge_flat_vref phase 1.625 ns: delay_loop timed out; delay 18 is 2.5 steps from the sweep's centre 15.5
- logic_table_edge_flat_vref phase 3.625 ns: delay_loop timed out; delay 23 is 7.5 steps from the sweep's centre 15.5
- logic_table_edge_gap_both phase 1.625 ns: delay_loop timed out; delay 18 is 2.5 steps from the sweep's centre 15.5; bit 2: Vref 35 is 20.0 steps from the sweep's centre 15.0
- logic_table_edge_gap_both phase 3.625 ns: delay_loop timed out; delay 25 is 9.5 steps from the sweep's centre 15.5; bit 2: Vref 34 is 19.0 steps from the sweep's centre 15.0
- logic_table_edge_gap_vref phase 1.625 ns: delay_loop timed out; delay 18 is 2.5 steps from the sweep's centre 15.5; bit 2: Vref 35 is 20.0 steps from the sweep's centre 15.0
- logic_table_edge_gap_vref phase 3.625 ns: delay_loop timed out; delay 25 is 9.5 steps from the sweep's centre 15.5; bit 2: Vref 34 is 19.0 steps from the sweep's centre 15.0
- logic_table_edge_hole_both phase 1.625 ns: delay_loop timed out; delay 23 is 7.5 steps from the sweep's centre 15.5; bit 1: Vref 31 is 10.0 steps from the sweep's centre 21.0; bit 5: Vref 29 is 9.5 steps from the sweep's centre 38.5; bit 1: 8 PRBS checker errors after training; bit 1: 8 bit errors of 952 against its PRBS7; bit 1: mission words did not come through
- logic_table_edge_hole_both phase 3.625 ns: delay_loop timed out; flagged bits [1], expected []; delay 23 is 7.5 steps from the sweep's centre 15.5; bit 1: Vref 12 is 9.0 steps from the sweep's centre 21.0; bit 1: mission words did not come through
- logic_table_edge_hole_vref phase 1.625 ns: delay_loop timed out; delay 23 is 7.5 steps from the sweep's centre 15.5; bit 1: Vref 31 is 10.0 steps from the sweep's centre 21.0; bit 5: Vref 29 is 9.5 steps from the sweep's centre 38.5; bit 1: 8 PRBS checker errors after training; bit 1: 8 bit errors of 952 against its PRBS7; bit 1: mission words did not come through
- logic_table_edge_hole_vref phase 3.625 ns: delay_loop timed out; flagged bits [1], expected []; delay 23 is 7.5 steps from the sweep's centre 15.5; bit 1: Vref 12 is 9.0 steps from the sweep's centre 21.0; bit 1: mission words did not come through
- logic_table_edge_lens_both phase 1.625 ns: delay_loop timed out; delay 18 is 2.5 steps from the sweep's centre 15.5
- logic_table_edge_lens_both phase 3.625 ns: delay_loop timed out; delay 14 is 1.5 steps from the sweep's centre 15.5
- logic_table_edge_lens_both_r256 phase 1.625 ns: delay_loop timed out
- logic_table_edge_lens_both_r256 phase 3.625 ns: delay_loop timed out
- logic_table_edge_lens_delay phase 1.625 ns: delay_loop timed out
- logic_table_edge_lens_delay phase 3.625 ns: delay_loop timed out
- logic_table_edge_lens_vref phase 1.625 ns: delay_loop timed out; delay 14 is 1.5 steps from the sweep's centre 15.5
- logic_table_edge_lens_vref phase 3.625 ns: delay_loop timed out
- logic_table_edge_narrow_both phase 1.625 ns: delay_loop timed out; delay 25 is 9.5 steps from the sweep's centre 15.5
- logic_table_edge_narrow_both phase 3.625 ns: delay_loop timed out
- logic_table_edge_narrow_vref phase 1.625 ns: delay_loop timed out; delay 25 is 9.5 steps from the sweep's centre 15.5
- logic_table_edge_narrow_vref phase 3.625 ns: delay_loop timed out
- logic_table_no_run phase 1.625 ns: the delay loop found no centre run and no flag was raised (delay 15 taken); bit 0: Vref 43 is 2.0 steps from the sweep's centre 45.0; bit 1: Vref 43 is 2.0 steps from the sweep's centre 45.0; bit 5: Vref 43 is 2.0 steps from the sweep's centre 45.0
- logic_table_no_run phase 3.625 ns: the delay loop found no centre run and no flag was raised (delay 15 taken); bit 1: Vref 43 is 2.0 steps from the sweep's centre 45.0
- logic_table_no_run_late phase 1.625 ns: delay 22 is 2.5 steps from the sweep's centre 24.5; eye-cut flag False, the sweep's True; bit 1: Vref 43 is 2.0 steps from the sweep's centre 45.0; bit 5: Vref 43 is 2.0 steps from the sweep's centre 45.0
- logic_table_no_run_late phase 3.625 ns: delay 29 is 4.5 steps from the sweep's centre 24.5; eye-cut flag False, the sweep's True; bit 2: Vref 47 is 2.0 steps from the sweep's centre 45.0; bit 5: Vref 47 is 2.0 steps from the sweep's centre 45.0
- logic_table_retrain_edge_lens phase 1.625 ns: delay_loop timed out; retrain: delay 18 then 14; retrain: bit 0: slip 13 then 12; retrain: bit 1: Vref 31 then 30; retrain: bit 1: slip 13 then 12; retrain: bit 2: slip 13 then 12; retrain: bit 3: slip 13 then 12; retrain: bit 4: slip 13 then 12; retrain: bit 5: slip 13 then 12; retrain: bit 6: Vref 31 then 32; retrain: bit 6: slip 13 then 12; retrain: bit 7: slip 13 then 12; delay 14 is 1.5 steps from the sweep's centre 15.5
- logic_table_retrain_edge_lens phase 3.625 ns: delay_loop timed out; retrain: bit 1: Vref 30 then 31; retrain: bit 3: Vref 33 then 32; retrain: bit 5: Vref 31 then 30; delay 14 is 1.5 steps from the sweep's centre 15.5
- logic_table_skew_drift phase 1.625 ns: no common eye raised, expected clear
- logic_table_skew_drift phase 3.625 ns: no common eye raised, expected clear
- logic_table_win2_off phase 1.625 ns: no common eye raised, expected clear
- logic_table_win2_off phase 3.625 ns: no common eye raised, expected clear

Every run:

| Case | Phase (ns) | Delay (centre) | Vref codes | Word clocks | Latency | Flagged bits | Eye cut, no common | Centre run (start, length, m) | Failed checks |
|---|---|---|---|---|---|---|---|---|---|
| logic_model_retrain | 1.625 | 25 (25.5) | 31 on every bit | 2190 | 5 | none | yes, no | 20, 12, 64 | none |
| logic_model_retrain | 3.625 | 25 (25.5) | 31 on every bit | 2195 | 5 | none | yes, no | 20, 12, 64 | none |
| logic_offset_wide | 1.625 | 27 (27.5) | 31 on every bit | 1933 | 5 | none | no, no | 26, 3, 64 | none |
| logic_offset_wide | 3.625 | 27 (27.5) | 31 on every bit | 1941 | 5 | none | no, no | 26, 3, 64 | none |
| logic_out_of_range | 1.625 | 22 (22.0) | 31, 31, 31, 31, 31, 0, 31, 31 | 2805 | 5 | 5 | yes, no | 13, 19, 64 | none |
| logic_out_of_range | 3.625 | 22 (22.0) | 31, 31, 31, 31, 31, 0, 31, 31 | 2813 | 5 | 5 | yes, no | 13, 19, 64 | none |
| logic_skew_offset_a | 1.625 | 23 (23.5) | 31 on every bit | 2047 | 5 | none | yes, no | 16, 16, 64 | none |
| logic_skew_offset_a | 3.625 | 23 (23.5) | 31 on every bit | 2055 | 5 | none | yes, no | 16, 16, 64 | none |
| logic_skew_offset_b | 1.625 | 23 (23.5) | 31 on every bit | 2271 | 5 | none | yes, no | 16, 16, 64 | none |
| logic_skew_offset_b | 3.625 | 23 (23.5) | 31 on every bit | 2055 | 5 | none | yes, no | 16, 16, 64 | none |
| logic_table_dead | 1.625 | 15 (None) | 14, 47, 1, 12, 1, 2, 27, 58 | 1389 | None | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | 0, 0, 0 | none |
| logic_table_dead | 3.625 | 15 (None) | 14, 7, 54, 38, 1, 54, 27, 22 | 1389 | None | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | 0, 0, 0 | none |
| logic_table_dead_mix | 1.625 | 15 (15.5) | 30, 0, 0, 30, 30, 0, 47, 30 | 3834 | 5 | 1, 2, 5, 6 | no, no | 3, 26, 41 | none |
| logic_table_dead_mix | 3.625 | 15 (15.5) | 30, 0, 0, 30, 30, 0, 47, 30 | 3810 | 6 | 1, 2, 5, 6 | no, no | 3, 26, 41 | none |
| logic_table_dead_mix_b | 1.625 | 15 (15.5) | 0, 30, 30, 0, 47, 30, 30, 0 | 3834 | 5 | 0, 3, 4, 7 | no, no | 3, 26, 41 | none |
| logic_table_dead_mix_b | 3.625 | 15 (15.5) | 0, 30, 30, 0, 47, 30, 30, 0 | 3810 | 6 | 0, 3, 4, 7 | no, no | 3, 26, 41 | none |
| logic_table_edge_ends_vref_r64 | 1.625 | 19 (15.5) | 31, 32, 31, 32, 31, 31, 31, 32 | 3986 | 5 | none | no, no | 12, 16, 62 | 2 |
| logic_table_edge_ends_vref_r64 | 3.625 | 19 (15.5) | 31, 31, 31, 32, 32, 31, 31, 31 | 3962 | 6 | none | no, no | 11, 17, 62 | 2 |
| logic_table_edge_flat_both | 1.625 | 18 (15.5) | 31, 32, 31, 31, 32, 31, 31, 31 | 3986 | 5 | none | no, no | 18, 1, 49 | 2 |
| logic_table_edge_flat_both | 3.625 | 23 (15.5) | 31, 32, 31, 32, 32, 31, 31, 31 | 3962 | 6 | none | no, no | 23, 2, 49 | 2 |
| logic_table_edge_flat_both_r64 | 1.625 | 14 (15.5) | 31 on every bit | 3984 | 5 | none | no, no | 14, 1, 49 | 2 |
| logic_table_edge_flat_both_r64 | 3.625 | 20 (15.5) | 31, 31, 31, 32, 31, 31, 31, 32 | 3958 | 6 | none | no, no | 13, 15, 48 | 2 |
| logic_table_edge_flat_delay | 1.625 | 15 (15.5) | 31 on every bit | 3056 | 5 | none | no, no | 4, 24, 48 | none |
| logic_table_edge_flat_delay | 3.625 | 15 (15.5) | 31 on every bit | 3032 | 6 | none | no, no | 4, 24, 48 | none |
| logic_table_edge_flat_vref | 1.625 | 18 (15.5) | 31, 32, 31, 31, 32, 31, 31, 31 | 3986 | 5 | none | no, no | 18, 1, 49 | 2 |
| logic_table_edge_flat_vref | 3.625 | 23 (15.5) | 31, 32, 31, 32, 32, 31, 31, 31 | 3962 | 6 | none | no, no | 23, 2, 49 | 2 |
| logic_table_edge_gap_both | 1.625 | 18 (15.5) | 31, 30, 35, 31, 31, 31, 31, 30 | 3986 | 5 | none | no, no | 18, 2, 13 | 3 |
| logic_table_edge_gap_both | 3.625 | 25 (15.5) | 31, 31, 34, 31, 31, 31, 31, 31 | 3962 | 6 | none | no, no | 25, 2, 13 | 3 |
| logic_table_edge_gap_delay | 1.625 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 3067 | 5 | none | no, no | 4, 24, 11 | none |
| logic_table_edge_gap_delay | 3.625 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 3043 | 6 | none | no, no | 4, 24, 11 | none |
| logic_table_edge_gap_vref | 1.625 | 18 (15.5) | 31, 30, 35, 31, 31, 31, 31, 30 | 3986 | 5 | none | no, no | 18, 2, 13 | 3 |
| logic_table_edge_gap_vref | 3.625 | 25 (15.5) | 31, 31, 34, 31, 31, 31, 31, 31 | 3962 | 6 | none | no, no | 25, 2, 13 | 3 |
| logic_table_edge_hole_both | 1.625 | 23 (15.5) | 31, 31, 31, 31, 31, 29, 31, 31 | 3986 | None | none | no, no | 23, 1, 40 | 7 |
| logic_table_edge_hole_both | 3.625 | 23 (15.5) | 30, 12, 31, 31, 31, 39, 31, 31 | 3962 | 6 | 1 | no, no | 23, 1, 41 | 5 |
| logic_table_edge_hole_delay | 1.625 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 3080 | 5 | none | no, no | 4, 24, 19 | none |
| logic_table_edge_hole_delay | 3.625 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 3056 | 6 | none | no, no | 4, 24, 19 | none |
| logic_table_edge_hole_vref | 1.625 | 23 (15.5) | 31, 31, 31, 31, 31, 29, 31, 31 | 3986 | None | none | no, no | 23, 1, 40 | 7 |
| logic_table_edge_hole_vref | 3.625 | 23 (15.5) | 30, 12, 31, 31, 31, 39, 31, 31 | 3962 | 6 | 1 | no, no | 23, 1, 41 | 5 |
| logic_table_edge_lens_both | 1.625 | 18 (15.5) | 30, 31, 32, 33, 30, 31, 31, 33 | 3986 | 5 | none | no, no | 18, 1, 48 | 2 |
| logic_table_edge_lens_both | 3.625 | 14 (15.5) | 30, 30, 32, 33, 30, 31, 32, 33 | 3960 | 6 | none | no, no | 14, 1, 48 | 2 |
| logic_table_edge_lens_both_r256 | 1.625 | 16 (15.5) | 29, 32, 32, 33, 29, 31, 32, 32 | 3986 | 5 | none | no, no | 16, 2, 49 | 1 |
| logic_table_edge_lens_both_r256 | 3.625 | 16 (15.5) | 29, 31, 31, 33, 29, 31, 32, 33 | 3958 | 6 | none | no, no | 16, 2, 49 | 1 |
| logic_table_edge_lens_delay | 1.625 | 16 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3982 | 5 | none | no, no | 13, 7, 47 | 1 |
| logic_table_edge_lens_delay | 3.625 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3960 | 6 | none | no, no | 13, 6, 47 | 1 |
| logic_table_edge_lens_vref | 1.625 | 14 (15.5) | 29, 30, 31, 33, 29, 31, 32, 32 | 3980 | 5 | none | no, no | 14, 1, 48 | 2 |
| logic_table_edge_lens_vref | 3.625 | 15 (15.5) | 30, 31, 31, 33, 29, 31, 31, 33 | 3960 | 6 | none | no, no | 13, 6, 47 | 1 |
| logic_table_edge_narrow_both | 1.625 | 25 (15.5) | 2, 11, 23, 32, 42, 48, 55, 61 | 3986 | 5 | none | no, no | 25, 1, 6 | 2 |
| logic_table_edge_narrow_both | 3.625 | 16 (15.5) | 2, 11, 22, 33, 42, 48, 55, 60 | 3962 | 6 | none | no, no | 16, 1, 6 | 1 |
| logic_table_edge_narrow_delay | 1.625 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2924 | 5 | none | no, no | 6, 20, 4 | none |
| logic_table_edge_narrow_delay | 3.625 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2900 | 6 | none | no, no | 6, 20, 4 | none |
| logic_table_edge_narrow_vref | 1.625 | 25 (15.5) | 2, 11, 23, 32, 42, 48, 55, 61 | 3986 | 5 | none | no, no | 25, 1, 6 | 2 |
| logic_table_edge_narrow_vref | 3.625 | 16 (15.5) | 2, 11, 22, 33, 42, 48, 55, 60 | 3962 | 6 | none | no, no | 16, 1, 6 | 1 |
| logic_table_eye_end | 1.625 | 28 (28.0) | 30, 31, 32, 33, 34, 35, 36, 37 | 2593 | 5 | none | no, no | 28, 1, 45 | none |
| logic_table_eye_end | 3.625 | 28 (28.0) | 30, 31, 32, 33, 34, 35, 36, 37 | 2569 | 6 | none | no, no | 28, 1, 45 | none |
| logic_table_eye_middle | 1.625 | 15 (15.5) | 35, 34, 33, 32, 31, 30, 29, 28 | 2486 | 5 | none | no, no | 15, 2, 43 | none |
| logic_table_eye_middle | 3.625 | 15 (15.5) | 35, 34, 33, 32, 31, 30, 29, 28 | 2463 | 6 | none | no, no | 15, 2, 43 | none |
| logic_table_eye_start | 1.625 | 3 (3.0) | 29, 30, 31, 32, 33, 34, 35, 36 | 2414 | 5 | none | no, no | 3, 1, 45 | none |
| logic_table_eye_start | 3.625 | 3 (3.0) | 29, 30, 31, 32, 33, 34, 35, 36 | 2390 | 6 | none | no, no | 3, 1, 45 | none |
| logic_table_flat24 | 1.625 | 15 (15.5) | 31 on every bit | 3056 | 5 | none | no, no | 4, 24, 48 | none |
| logic_table_flat24 | 3.625 | 15 (15.5) | 31 on every bit | 3032 | 6 | none | no, no | 4, 24, 48 | none |
| logic_table_gap | 1.625 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 3067 | 5 | none | no, no | 4, 24, 11 | none |
| logic_table_gap | 3.625 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 3043 | 6 | none | no, no | 4, 24, 11 | none |
| logic_table_hole | 1.625 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 3080 | 5 | none | no, no | 4, 24, 19 | none |
| logic_table_hole | 3.625 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 3056 | 6 | none | no, no | 4, 24, 19 | none |
| logic_table_lens24 | 1.625 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3958 | 5 | none | no, no | 13, 6, 47 | none |
| logic_table_lens24 | 3.625 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3933 | 6 | none | no, no | 13, 6, 47 | none |
| logic_table_narrow | 1.625 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2924 | 5 | none | no, no | 6, 20, 4 | none |
| logic_table_narrow | 3.625 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2900 | 6 | none | no, no | 6, 20, 4 | none |
| logic_table_no_run | 1.625 | 15 (15.5) | 43, 43, 45, 44, 45, 43, 45, 46 | 1655 | 5 | none | no, no | 0, 0, 0 | 4 |
| logic_table_no_run | 3.625 | 15 (15.5) | 44, 43, 46, 45, 44, 45, 45, 45 | 1854 | 6 | none | no, no | 0, 0, 0 | 2 |
| logic_table_no_run_late | 1.625 | 22 (24.5) | 46, 43, 45, 45, 46, 43, 44, 45 | 2077 | 5 | none | no, no | 22, 2, 1 | 4 |
| logic_table_no_run_late | 3.625 | 29 (24.5) | 45, 46, 47, 45, 45, 47, 44, 45 | 2061 | 6 | none | no, no | 29, 1, 1 | 4 |
| logic_table_one_dead | 1.625 | 15 (15.5) | 30, 30, 30, 4, 30, 30, 30, 30 | 3834 | 5 | 3 | no, no | 3, 26, 41 | none |
| logic_table_one_dead | 3.625 | 15 (15.5) | 30, 30, 30, 4, 30, 30, 30, 30 | 3810 | 6 | 3 | no, no | 3, 26, 41 | none |
| logic_table_retrain_edge_lens | 1.625 | 14 (15.5) | 30, 30, 32, 33, 30, 31, 32, 33 | 3984 | 5 | none | no, no | 14, 1, 48 | 13 |
| logic_table_retrain_edge_lens | 3.625 | 14 (15.5) | 30, 31, 32, 32, 30, 30, 32, 33 | 3960 | 6 | none | no, no | 14, 1, 48 | 5 |
| logic_table_retrain_flat | 1.625 | 15 (15.5) | 31 on every bit | 3056 | 5 | none | no, no | 4, 24, 48 | none |
| logic_table_retrain_flat | 3.625 | 15 (15.5) | 31 on every bit | 3032 | 6 | none | no, no | 4, 24, 48 | none |
| logic_table_skew_common | 1.625 | 13 (13.5) | 31, 32, 33, 34, 35, 36, 37, 38 | 2428 | 5 | none | no, no | 7, 14, 35 | none |
| logic_table_skew_common | 3.625 | 13 (13.5) | 31, 32, 33, 34, 35, 36, 37, 38 | 2404 | 6 | none | no, no | 7, 14, 35 | none |
| logic_table_skew_drift | 1.625 | 15 (15.5) | 27, 28, 29, 30, 31, 32, 33, 34 | 1429 | 5 | none | no, yes | 0, 0, 0 | 1 |
| logic_table_skew_drift | 3.625 | 15 (15.5) | 27, 28, 29, 30, 31, 32, 33, 34 | 1405 | 6 | none | no, yes | 0, 0, 0 | 1 |
| logic_table_skew_one_out | 1.625 | 15 (15.5) | 31, 31, 31, 31, 31, 31, 31, 55 | 1020 | 5 | 7 | no, yes | 0, 0, 0 | none |
| logic_table_skew_one_out | 3.625 | 15 (15.5) | 31, 31, 31, 31, 31, 31, 31, 55 | 996 | 6 | 7 | no, yes | 0, 0, 0 | none |
| logic_table_skew_split | 1.625 | 15 (15.5) | 40, 49, 41, 30, 25, 3, 12, 25 | 978 | None | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | 0, 0, 0 | none |
| logic_table_skew_split | 3.625 | 15 (15.5) | 40, 11, 41, 22, 32, 3, 58, 25 | 978 | None | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | 0, 0, 0 | none |
| logic_table_stuck | 1.625 | 15 (None) | 0 on every bit | 1389 | None | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | 0, 0, 0 | none |
| logic_table_stuck | 3.625 | 15 (None) | 0 on every bit | 1389 | None | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | 0, 0, 0 | none |
| logic_table_vref_high | 1.625 | 15 (15.5) | 47, 48, 49, 47, 48, 49, 47, 48 | 2960 | 5 | none | no, no | 4, 24, 20 | none |
| logic_table_vref_high | 3.625 | 15 (15.5) | 47, 48, 49, 47, 48, 49, 47, 48 | 2936 | 6 | none | no, no | 4, 24, 20 | none |
| logic_table_vref_low | 1.625 | 15 (15.5) | 11, 12, 13, 11, 12, 13, 11, 12 | 3041 | 5 | none | no, no | 4, 24, 21 | none |
| logic_table_vref_low | 3.625 | 15 (15.5) | 11, 12, 13, 11, 12, 13, 11, 12 | 3017 | 6 | none | no, no | 4, 24, 21 | none |
| logic_table_vref_mid | 1.625 | 15 (15.5) | 32, 32, 32, 33, 33, 33, 35, 35 | 2857 | 5 | none | no, no | 5, 22, 17 | none |
| logic_table_vref_mid | 3.625 | 15 (15.5) | 32, 32, 32, 33, 33, 33, 35, 35 | 2833 | 6 | none | no, no | 5, 22, 17 | none |
| logic_table_win2 | 1.625 | 15 (15.5) | 1, 11, 17, 27, 33, 43, 49, 59 | 3102 | 5 | none | no, no | 4, 24, 2 | none |
| logic_table_win2 | 3.625 | 15 (15.5) | 1, 11, 17, 27, 33, 43, 49, 59 | 3078 | 6 | none | no, no | 4, 24, 2 | none |
| logic_table_win2_off | 1.625 | 15 (15.5) | 1, 9, 17, 25, 33, 41, 49, 57 | 1415 | 5 | none | no, yes | 0, 0, 0 | 1 |
| logic_table_win2_off | 3.625 | 15 (15.5) | 1, 9, 17, 25, 33, 41, 49, 57 | 1391 | 6 | none | no, yes | 0, 0, 0 | 1 |
| logic_table_win3 | 1.625 | 15 (15.5) | 6, 12, 22, 28, 38, 44, 54, 60 | 3128 | 5 | none | no, no | 4, 24, 3 | none |
| logic_table_win3 | 3.625 | 15 (15.5) | 6, 12, 22, 28, 38, 44, 54, 60 | 3104 | 6 | none | no, no | 4, 24, 3 | none |

### The previous sequencer before the phases

One run of `python3 -m celsi.logic_bench` (the bench `logic`'s command) on the logic of commit
fbd4a2b (logic on the model and on window tables: Icarus 13 through cocotb 2.1; model cases on
tests/cases/model_params_tt.json, the blocks bench's parameter file of tt_025C_1v80, seed 1; loopback seed
1; four cases side by side, 25.4 to 92.0 s of CPU a case with the simulator, on a machine shared with a
flow run): cases = 18, misses = 0, failures = 0, flagged_timeouts = 4, unknown_outputs = 0 (9 output
ports checked).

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
