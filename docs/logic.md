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
| rx_cdc_fifo | the crossing from wclk into clk250 (below), and its stall: the word clock stopped |
| rx_8to16 | 8:16 into clk125 with a per-bit word alignment (bit slip 0..15) by a shifter of four 2:1 stages |
| prbs7_gen16, prbs7_chk16 | PRBS7 (x^7 + x^6 + 1) generator (its next word, from the state), and checker that locks and then compares with a free-running reference, 16 bits a clock |
| celsi_regs | the register block and its bus |
| clk_gate | clock gate: the kit's sky130_fd_sc_hd__dlclkp in synthesis, a latch and an AND in Icarus (below) |
| celsi_train, train_point | the training sequencer (its state machine and the bits' runs) and its point engine (one test point in flight and one queued, whole PRBS7 periods, the lost clock) |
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
| 0x01 | STATUS | RO [0] training busy, [1] done, [2] a delay phase ended on its bound (the trained delay a fallback) or the delay walk on its point bound, [3] a Vref phase ended on its bound or a Vref walk on its point bound, [4] alignment time-out, [5] a bit flagged (BIT_TO), [6] receive crossing running (a clk125 register of the crossing's flag, a clock late), [7] eye cut: the confirmed delay window touches delay code 0 or 31 at the trained setting and every trained bit's window at the trained delay passes there too (the eye's widest part runs into the trim's end), [8] no common eye: no start window, a bit that acquisition found with none at the start delay, no delay code at which every bit passes its confirmed start edges, or the delay walk closing the window (the delay falls back to 15) |
| 0x02 | DELAY | RW [4:0] strobe delay code, [6:5] the strobe trim's setting (trim_setting, to the trim's s1 s0) |
| 0x03 | BIT_TO | RO [7:0] per-bit time-out flags of the last training: each bit that ended without a trained code, left at Vref code 32 (it passed no point; a DAC-end test took it out, an offset beyond the DAC's range: its confirmed Vref window at the start delay touches code 0 or 63 and holds at most half as many codes as the byte's widest, or, where the byte has a window of the whole range, its eye at the DAC's middle code is narrower in delay than those bits' eyes on average at the DAC's end; it failed the check twice; it found no word alignment) |
| 0x04 | TRAIN_WC | RO [15:0] word clocks of the last training, start to done |
| 0x05 | RUN | RO [4:0] first code and [10:5] length of the confirmed delay window (0 where none was confirmed) |
| 0x06 | RUN_M | RO [6:0] the smallest confirmed Vref window of the trained bits at the trained delay |
| 0x07 | LOCK | RO [7:0] each bit's PRBS7 checker locked on its free-running reference (the checkers run in PRBS mode and while training is busy; otherwise their state when they stopped) |
| 0x08 + i | VREF_i | RW [5:0] Vref code of data bit i |
| 0x10 + i | SLIP_i | RW [3:0] word alignment of data bit i |
| 0x18 + i | ERR_i | RO [15:0] errors of bit i since the last clear, in PRBS mode, of every word checked, locked or not: against the locked checker's reference one a wrong bit; by the self-synchronising check while unlocked (up to three a wrong bit; 16 a word for a stuck-at-0, stuck-at-1 or inverted input, about 8 for noise), so that a bit that never locks never reads 0; saturating |
| 0x20 + i | LOL_i | RO [15:0] losses of lock of bit i's checker since the last clear, in PRBS mode (a locked word with 4 or more errors against the reference), saturating |
| 0x28 | DEAD | RO [7:0] each data bit that passed no point of the last training, at any setting that it tried: the bit for a lane repair to map out |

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
largest, then each bit's middle of its first longest zero-error Vref run at the trained delay), at the
setting that its rule picks (setting_choice: from setting 0, the next while that run touches code 0 or 31
with windows of the whole DAC range on every bit that passes somewhere). rtl/celsi_train.sv's header
gives the phases in full; this section gives the rule, the structure and the reasons.

### The rule: whole PRBS7 periods

No verdict rests on less than whole PRBS7 periods. A scan point counts 8 words a bit (128 bits: one
whole period of 127 and every one of its positions); a verdict that keeps or moves an edge of the delay
window or of a bit's Vref window counts 32 words (512 bits, four periods); the check of the trained codes
64 words (1024 bits). A pass is zero errors: a fail is never averaged away. A point that errs as rarely as
one bit in 128 passes a scan point 37 % of the time, a confirmation 1.8 % and the check 0.03 %; so a scan's
pass is a candidate only, and every reported edge is a code that passed 512 bits. (Die-to-die training
counts long too: the UCIe specification's mainband data Vref and eye-width tests send 4 096 UI of LFSR a
point.) The previous sequencer decided most points on one 16-bit word (docs/failures/train-one-word-verdicts.md).

### Structure: one point engine, a state machine of seventeen states (nineteen with the spare's repair), the bits' runs

- train_point (the point engine) makes one test point at a time, with the next one queued behind it:
  each bit its own Vref code, one delay code for the byte, a settling, a counted window of 8, 32, 64 or
  128 words, and each bit's pass (no error in the window) PIPE = 5 word clocks after the window's last
  word. Counted from the clock at which the sequencer raises go (cnt = 1): the codes reach the pins a
  clock later (the register block's output flops), cnt 2 .. 1 + S settle (S from the Vref and delay
  change), cnt 2 + S is a word for the checker's history (its resynchronisation takes the last seven bits
  of the word before the first counted one) and for the receive path's latency spread over wclk's phase,
  and the window follows. The next point's go may come from cnt = last + GUARD (GUARD = 1), so that at
  least one whole word lies between a window and the next codes at any phase of wclk against clk125.
  Points whose codes do not depend on the results before them follow each other without waiting (the
  scans); a walk's point waits for its result, and may stop early: at the first failing watched bit (the
  touch and cut tests, the delay walk, where one bit decides) or, with watch_all, when every watched bit
  has failed (the Vref walk, whose passing bits need the whole count).
- The lost clock. A strobe trim code at which the trim loses the clock stops des_div's word clock, and
  with it the crossing's writes. rx_cdc_fifo raises stall when its synchronised write pointer has not moved
  over two clk125 periods (16 ns; it moves two writes a period, or one or three where a write races the
  sampling edge, never none while wclk runs), and rx_ok = started and not stall. A point at which rx_ok
  is low in any word clock from its history word to its window's last word fails on every bit, and the
  next point restarts the receiver with its codes (rx_restart: des_div's reset, 16 word clocks, and the
  crossing's) and waits RESTART_WAIT = 24 word clocks more before its settling. A training's first point
  restarts the receiver too, since a register write before the start can leave it at a lost code.
- The bits' state is one small record a bit: the code on the pins, the run lo..hi and whether it has one
  (win), the scan's open run (t_in, t_cst), and the flags fnd (found by acquisition), cf (edge confirmed
  on the walk's side), ok (trained), ever (passed a point), al_ok and al_fail, the slip. A scan's run
  tracker (every bit in parallel, results in code order) keeps each bit's first longest run of passing
  codes in lo..hi: a pass extends the open run, which replaces the best only when it has grown longer, so
  a later run of the same length does not; a fail closes it. The window sweep has two such trackers for
  the byte (its run of every bit, and that without the cut-window bits, which the DAC-end test by width
  takes where it cuts a bit), and for each bit the length of its open run and of its longest in each of
  its two sweeps (the test by width's measure); the start windows' kinds (full, cut at code 0, cut at
  code 63) and each bit's edges one code in are registered from the start confirmation's end on, so that
  the sweep's codes and the delay walk's start from flip-flops. The touch test at the first setting keeps
  the bits that passed its end's first point, and the full bits' test its bits full at the end and
  inside it.
- Each register is written in one always_ff block (a group of one kind of per-bit register in one block),
  from the state and the engine's result; no variable is declared inside a branch; the byte's reductions
  (acquisition's common run, the smallest trained window) go one bit a clock over one shared compare; the
  state is one-hot (a state one flip-flop), the walks' decisions come from the engine's flip-flop res_any
  (a bit of the point's judge mask failed), and the scan's end, the engine's can_go and the bounds are
  flip-flops too, so that no register's enable holds the whole next-state function
  (docs/failures/train-enables-from-next-state.md for why).

### Settling

In word clocks after the pins change: after a delay code change S_DLY = 2 (the strobe trim settles within
its 500 ps half period; des8's one-bit disturbance at a code change); after a Vref change the DAC's
settling to half an LSB at the slow corner (cells/vref_dac6.spice, benches/blocks/dac_step.spice at
ss_125C_1v71: one code 20.5 ns, full scale 127.1 ns, between them 20.5 + 106.6 ln(n) / ln(63) ns): one
code S_V1 = 3 (24 ns), up to three S_V3 = 7 (56 ns, the scans' two-code steps), any change S_VFULL = 16
(128 ns >= 127.1: the first point of every phase, scan or walk side, whose codes jump). At ss, -40 C,
1.71 V, not a corner of the project, the DAC settles more slowly than these waits: a full-scale jump
beyond S_VFULL, one code at the top taps beyond S_V1 (its switches lose most of their conduction there,
cells/vref_dac6.spice; the project has no settling run there); its effect on the training is not measured
by the project. The cocotb test probe_latency finds the first error 5 word clocks after a delay code
change at the pins at every phase of wclk that it runs (the model's emulation and the window-table
loopback), which is the engine's PIPE.

### Phases

1. Acquisition [M_ACQ]: every bit at Vref 32 (the DAC's middle) at delay codes 0, 2 .. 30 (8-word
   points); a bit that passes somewhere is found, with its first longest run of passing delay codes. The
   start delay d_s is the middle of the found bits' common run (between them where they have none). Where
   no bit passed, again with each bit on its own even code at delay codes 4, 12, 20, 28 (any eye eight
   codes wide holds one): at try k (1 .. 32) bit i takes index (k - 1 + 4 i) mod 32 of the even codes in
   bit-reversed order (0, 32, 16, 48, 8 ...: coarse codes first, spread over the DAC), so that the byte
   tries eight codes at once and each bit every even code in 32 tries. After the last try with no bit
   found the training ends with every bit flagged and dead and no common eye.
2. The trim's setting [M_TOUCH]: at each setting but the last, the found bits at Vref codes 0 and 63 at
   delay code 31, then at codes 63 and 0 at delay code 0 (512 bits): where every judged bit passes both
   points of an end, its windows there are the whole DAC range, the eye is cut by the trim's range, and
   the training moves to the next setting and tests it at once (the judged bits are the same); where no
   end touches, acquisition runs again at that setting if the setting moved. At a later setting a point
   stops at the first judged bit that fails. At the first setting it stops only when every judged bit has
   failed, and an end's second point judges the bits that passed its first, so that each found bit's
   verdict at the end is known; where some found bits pass both points but not all, the full bits' test
   [M_FULL] asks whose bits failed: every bit at Vref codes 0 and 63 (8-word points, no bit watched) two
   delay codes inside the end (29, or 2), then at d_s. The end touches where every bit that passes both
   there passes both at the end too: the bits that fail at the end are full nowhere that the test looked,
   so their windows are not the whole DAC range (a window that the DAC's end cuts, an offset beyond the
   DAC's range among them, or one narrower than the range), and the eye of the bits that are full runs into
   the trim's end; the setting moves, and from then on the touch test judges the bits full at that end.
   Otherwise the end's verdict stands: a bit is full inside the end but not at it, its eye's full part
   ending within the trim's range. So a bit whose window is never the whole range never holds the setting
   (celsi.training.full_window_touch judges the bits whose window is the whole range at some delay code
   likewise), nor does a bit never found (a dead bit). A code at which the trim loses the clock fails every
   bit (the engine), so it never moves the setting.
3. Start scan [M_SCAN_S]: every bit at Vref codes 0, 2 .. 62, 63 at d_s: each bit's first longest run is
   its start window. No window, or a found bit with none: no common eye, the delay falls back to 15.
4. Start confirmation [M_VCONF at d_s]: each start window's low edge with 512 bits, from one code out (the
   scan stepped two codes), moving one code in while the bit fails; then its high edge likewise. A bit
   whose window closes leaves; at most WALK_MAX = 8 points a side. Then the DAC-end test by height
   [M_DCUT] on the confirmed start windows ("An offset beyond the DAC's range" below): a bit whose window
   touches Vref code 0 or 63 and holds at most half as many codes as the byte's widest leaves the training
   and ends flagged, not dead.
5. Window sweep [M_WSW]: every bit at its confirmed low edge over delay codes 0..31, then at its high
   edge (8-word points; each edge one code in where it is not at the DAC's end and the window holds three
   codes or more, since a code just outside a window can err too rarely for 512 bits); the byte's run is
   the first longest run of delay codes at which every bit passed both: where every window holds its
   start window, the run where the smallest window is at least as wide as at d_s. None: no common eye.
   Where the byte has a full start window, a cut-window bit (a start window touching code 0 or 63, not
   both) is swept on its cut side at the DAC's middle code in place of that edge, which lies at the DAC's
   end (32 with the low edges for a window cut at code 0, 31 with the high edges for one cut at 63); the
   byte's run leaves those results out. Each bit's longest run of passing delay codes in each sweep is
   kept, and a second byte's run of the other bits alone. Then the DAC-end test by width [M_DEND] ("An
   offset beyond the DAC's range" below), where a cut-window bit is left and no full bit passed at delay
   code 0 or 31: a cut-window bit whose eye at the middle code is narrower in delay than the full bits'
   on average at the DAC's end leaves the training as those of the test by height do, and the byte's run
   is then the second one.
6. Delay confirmation [M_DCONF]: the run's first code a with every bit at both edges, 512 bits each,
   stopped at the first failing bit; a moves in while a bit fails; then its last code b. The trained delay
   d_c is the middle of [a, b] (rounded down), RUN holds [a, b]. Closed: no common eye.
7. Centre scan and confirmation [M_SCAN_C, M_VCONF at d_c]: where d_c is not d_s, every bit at Vref codes
   0, 2 .. 62, 63 at d_c, then each window's edges confirmed as in phase 4 (where d_c = d_s the confirmed
   start windows serve).
8. Cut test [M_CUT]: where [a, b] touches code 0 or 31, every trained bit at its confirmed edges there (512
   bits each): both pass, the windows at the trim's end are as wide as at d_c, so the eye's widest part runs
   into the trim's end: eye_cut.
9. Check [M_CHK]: one point of 1024 bits at the middles of the confirmed windows (rounded down). A bit that
   fails (a failing code inside its window that the scans stepped over or that erred too rarely for them)
   is moved once to the middle of the longer part of its window beside the failing code (on a tie the
   lower, as the first longest run is taken) and checked again; a bit that fails again is flagged and left
   at code 32.
10. Word alignment [M_AL_WAIT, M_ALIGN, M_AL_CHK]: the transmitter sends ALIGN_WORD on every bit
   (pat_align); each trained bit steps its slip 0..15 (two word clocks a step) until its received word
   equals ALIGN_WORD, which it must then keep for four words; a bit that finds none is flagged.

A start clears every state of the last training, slips too, and restarts the receiver, so that a second
training from the same eye starts where the first did. bit_to (BIT_TO) flags each bit that ended without
a trained code; dead (DEAD) each bit that passed no point of the whole training, at any setting it tried.

### Bounds

Phases 1 to 6, the full bits' test and the DAC-end tests with them, end by word clock T_DELAY = 2950
(to_delay; the trained delay is then the middle of what the delay confirmation has, or d_s before it;
where the bound falls before a DAC-end test has ended, no bit is taken out by it), phases 7 and 8 by
T_VREF = 3720 (to_vref; the windows as far as they are confirmed), the check's second round only before
T_REDO = 3790; a point in flight at a bound is dropped (the engine's abort). Every wait for a result has
its own bound: a point's window is counted in word clocks whatever the stream does, the restart's wait is
fixed, a walk's side takes at most WALK_MAX points, the alignment ALIGN_LIMIT = 40 word clocks. The check
(at most two points of 1024 bits after the DAC's full settling) and the alignment (at most 12 + 40 + 7)
follow: the training ends under 4 000 word clocks, the specification's training_time. Each ending is right
or flagged: a fallback delay raises to_delay or no_common, an eye at the trim's first or last codes trains
there with eye_cut, a dead bit is flagged and dead and leaves the others' training as it would be without
it, and a bit whose offset lies beyond the DAC's range is flagged as a dead bit where its eye does not
reach into the DAC's span; where it does, it is flagged where one of the DAC-end tests finds its centre
beyond the DAC's end ("An offset beyond the DAC's range" below gives where they do not).

### An offset beyond the DAC's range

A bit whose input offset lies beyond the Vref DAC's range (VTT -139.3 / +139.3 mV at tt_025C_1v80,
-128.6 / +128.4 mV at ss_125C_1v71, -149.6 / +149.6 mV at ff_n40C_1v89, the blocks bench's dac_vref_v) has
its eye's centre beyond the DAC's first or last code. Where its eye is taller than the distance from that
centre to the DAC's end, the eye still reaches into the DAC's span: the bit passes at the codes next to
that end, its window runs into code 0 or 63, and the middle of that window is not its eye's centre. Such
a bit is not dead. Without a test of its own it would train at the middle of its cut window, unflagged;
its cut window, widest where its eye is tallest, would hold the byte's delay; and since its window is never
the whole range, it would hold the trim's setting (the touch test needs every judged bit full at an end).

Two tests take such a bit out, and it then leaves the training: it takes no part in the window sweep's run,
the delay confirmation, the centre scan, the cut test or the check (so that the byte's delay is set by the
bits that can be centred, as a dead bit's is), it ends without a trained code, flagged in BIT_TO and
STATUS [5], left at Vref code 32, and not dead (DEAD: it passed points). With the spare (BITS = 9) the
repair takes it as it takes any lane without a trained code. It holds the setting in neither case: the
touch test judges only the full bits (phase 2), and a window that the DAC's end cuts is never full.

By height [M_DCUT], once, after the start confirmation, on the confirmed start windows at d_s (512-bit
edges), BITS + 20 word clocks on the byte's shared compare (one bit a clock: a first pass over the bits
takes the widest window, a second each bit's verdict against it): a bit is cut where its window touches
code 0 or 63 and holds at most half as many codes as the widest. The bits of a byte share their channel,
driver and receiver, so the widest window is taken as the least height of the bit's eye, and by that
height its centre lies beyond the DAC's end. The widest window is only the least height: where the other
windows are the whole range (the eye taller than the DAC's span, as at every corner of the link model)
this test flags a bit only once its centre lies beyond the DAC's end by half the eye's height less 31.5
codes (design runs of the sweep's rule on the blocks bench's models of the run of 99f2480: from +205 /
+180 / +215 mV at tt / ss / ff).

By width [M_DEND], after the window sweep, where the byte has a full start window (a window of the whole
range at d_s), a cut-window bit is left (a start window touching code 0 or 63, not both, not cut by
height) and no full bit passed at delay code 0 or 31 in the sweep. In the sweep each cut-window bit is
swept on its cut side at the DAC's middle code in place of its edge there, which lies at the DAC's end:
code 32 with the low edges for a window cut at code 0, code 31 with the high edges for one cut at 63; each
bit's longest run of passing delay codes in each sweep is kept. A full bit's eye at code 63 is about 31.5
codes above its centre; a cut-window bit's eye at code 32 is 32 codes above the DAC's end and more above
its centre where that centre lies beyond code 0. The eyes' widths in delay at those heights compare: where
the cut-window bit's run at code 32 is shorter than the full bits' runs at code 63 on average (its length
times the count of full bits less than the sum of theirs), its centre lies beyond code 0; at the top, its
run at code 31 against the full bits' at code 0. Both sides compare an eye's half with the same half (the
eye's lower half at the slicers is narrower than its upper half at the same height: runs of 12 to 17 delay
codes at code 0 against 18 to 20 at code 63 at ss_125C_1v71, setting 1), and the average takes out most of
the full bits' own offsets (each moves its run at the DAC's end by a code or so). A run's length does not
depend on where the run lies, so the bits' skews do not enter; where a full bit's eye at code 0 or 63
reaches delay code 0 or 31, its run is cut short by the trim's end, its length would read the skews, and
the test is not made. BITS + 22 word clocks on the shared compare: a first pass sums and counts the full
bits' runs, a second gives each verdict (its product and its compare each registered). Where it takes a
bit out, the byte's run is the window sweep's second run, of the other bits alone; where it takes out only
some of the cut-window bits, the others' edges are left to the delay confirmation, which walks [a, b] in
while any bit fails at its edges.

What the tests do not flag. A window of the whole range is never cut, nor, where no window is full, a
window touching an end that holds more than half the widest: narrow eyes at the DAC's ends beside eyes as
narrow train (logic_table_narrow: 0..4 and 59..63 among windows of 4 and 5 codes), and a byte whose every
bit is cut alike (a common offset, VTT itself out of place) has no full bit to measure by. The test by
width resolves a run to one delay code, so it flags from a little beyond the DAC's end, and a skew moves
that edge by a code or two either way. Design runs of the sweep's rule (celsi.training.dac_cut_bits, the
logic's rule: make_model, model_sweeps, setting_choice and delay_centre on tests/cases/model_params_blocks_
{tt,ss,ff}.json, the blocks bench's models of the run of 471bc2d; eight bits, the others' offsets
-8..+8 mV and skews -20..+25 ps, bit 3's offset in 5 mV steps, its skew +15, -30 and +30 ps) flag a
positive offset from +150 / +145 / +145 mV at tt_025C_1v80, +130 / +130 / +135 mV at ss_125C_1v71 and
+150 / +160 / +165 mV at ff_n40C_1v89, a negative one from -140 / -145 / -140, -130 / -130 / -125 and
-150 / -160 / -140 mV. Between the DAC's end and those offsets (up to 11 mV beyond it at tt, 7 at ss and
15 at ff) a bit trains unflagged at the middle of its cut window; with a skew of +30 ps the test flags a
bit whose centre lies just inside the DAC's range (-125 mV at ss, about one code inside; -140 mV at ff,
two codes inside). Where a full bit's eye at the DAC's end codes runs into the trim's first or last code
(an eye that the trim cuts at every setting), only the test by height is made: on tests/cases/
model_params_tt.json, whose four settings are one chain, +165 mV ends unflagged (logic_offset_edge_tt_cut,
a listed miss of the bench). The specification's "an offset beyond the DAC's range must end in a flagged
time-out" is so met on the bench's cases of such offsets but logic_offset_edge_tt_cut, and not in those
bands (signoff/pending, logic_bench; docs/attempts/dac_end_band.md gives the attempts).

The exhaustive sweep's centre (celsi/training.py) leaves the cut bits out as it leaves out those that pass
nowhere: dac_cut_bits (both tests, the windows and the full bits taken at the first centre, of every bit
that passes somewhere, rounded down), then the centre taken again without them.

### The cost, in word clocks

A scan point takes N + S + 3 word clocks (8 + 2 + 3 = 13 a delay step, 8 + 7 + 3 = 18 a two-code Vref
step), a walk's point S + 3 + N + PIPE + 2 (45 for a 512-bit point after a one-code step). Acquisition's
first try 16 points (about 230), each later try 4 (about 80); the touch test about 55 where no end
touches, 115 an end that does; a scan 33 points (about 600); the window sweep 64 points (about 870); a
Vref confirmation two sides of one to eight points; the delay confirmation two to four points a side; the
check 90; the alignment under 60; the DAC-end test by height 28 (29 with the spare). Where they are made:
the full bits' test up to four 8-word points (about 135), the test by width 30 (31), and at the first
setting a touch point runs its whole count where a judged bit still passes. On the model at the three
corners (the blocks bench in the run of .ci/run on a clean clone of 890193d, the model fitted to schematic
block runs with rx_fe extracted) the whole training took 3 010 (tt_025C_1v80, setting 0), 3 443
(ss_125C_1v71, setting 1) and 3 483 (ff_n40C_1v89, setting 2) word clocks, each at the sweep's centre
delay (0 steps) and Vref codes 0.5 steps from their centres; on the bench's cases at most 3 764 (below).

### Lint

`make lint` (flow/lint.sh: verilator 5.046 --lint-only -Wall, top celsi_logic, the clock gate's
behavioural view) gives no warning but the two that flow/lint.vlt waives, each with its argument there:
des_rst flopped as both synchronous and asynchronous (the crossing's two resets from one clk125 register,
by design), and bus_wdata[15:7] unused (no register takes more than seven bits of a write). celsi_train
lints clean on its own at BITS = 8 and 9 (tests/test_logic.py).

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
its read through rd_data and rd_word; 3.5 ns through rd_mid, the third read, which the 8:16 stage takes
on the clk125 edge a period before its entry's read). The read a period sooner (that value + 1) leaves the margins the other way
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
e1 in e1r (a clk125 register that took, on the edge before, the crossing's rd_mid: the entry after
rd_word's, the one that the middle clk250 edge reads), and e2, e3 in prev (a clk125 register that took
rd_word and e1r on the edge before; e3's bit 0 is never needed). The 32-bit window win = {e0, e1, e2,
e3} (win[0] the oldest bit) holds the 32 latest bits, and the word register takes word = win[slip + 1
+: 16], so that each of the 16 alignments is reachable and a word leaves on the first clk125 edge at
which its newest bit has been read (slips 8 to 15 take bits of e0, slips 0 to 7 registered bits only).
The select is a shifter of four stages of 2:1 selects on the slip's own bits (by 8, 4, 2 and 1: 23, 19,
17 and 16 selects a bit), with no decode of the slip; a slip change shows in the word on the next clk125
edge, as the alignment phase of the training expects (it steps a slip every two word clocks and reads
the word in between). The slips mean what they meant before (the same trained slips). With the spare
(BITS = 9) the repair's steering sits between the shifter and the word register ("Lane repair" below).
Into the word register: from the ring through rd_word, bounded to 7.5 ns from the entry's write
(flow/celsi_logic.sdc); from e1r, prev, rd_word's select (a clk125 register), the slips and the
steering's selects (celsi_regs), a whole word clock; nothing from clk250. e1r's own path from the ring
(rd_mid's AND-OR alone) is bounded to 3.5 ns: its entry was written one to two periods before the clk125
edge that takes it, and is not written again for two more. e1 is not read from the ring on the edge that
uses it (the entry before rd_word's): that entry is written again between that edge and a period after
it, at no margin at the phase where the crossing's start raced a write (docs/failures/rx-e1-half-clock.md,
where e1 on clk250, half a word clock into the word register, failed the flow of celsi16_logic by 1.24 ns).
The first two words after each crossing start differ from those that e1 on clk250 gave (the first holds no
window, the second its window at slips 7 to 15); from the third on the words are the same bit for bit
(tests/test_rx_rtl.py, pair_same); a restart's words fall inside the sequencer's RESTART_WAIT and nothing
judges them. The unit test rx_slip (test_units.py) runs the stage with E1_CLK125 = 0, e1 on clk250, the
mode kept only for it (celsi_logic builds E1_CLK125 = 1); rx_slip_mid (test_rx_units.py) runs it with e1
on clk125 at BITS 8 and 9: rd_w and rd_mid carry entries j and j + 1 before each clk125 edge and random
bits before the middle edges, and each bit's slip changes in every clk125 cycle ((7 c + 3 i) mod 16 in
cycle c): every slip on every bit, each word against the slip set in the cycle before its edge.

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

## Lane repair

CELSI16's byte has a ninth, spare lane (lane 8) and a repair: celsi_logic with BITS = 9 (rtl/celsi_logic.sv;
celsi16_logic, rtl/celsi16_logic.sv, builds two such bytes on one bus). BITS = 8, the default, is the byte
without a spare: no steering, the register map as above, REPAIR reading map none. The interfaces are those
of the project's repair specification (the numbering, the map, the registers, the decision).

**Numbering and the map.** A byte has nine lanes 0..8 (8 the spare) and eight data bits 0..7 (the word
interface); the repair map m is 0..8, m = k maps lane k out, m = 8 is none. Transmit: lane j carries data
bit j for j < m, the unused word at j = m, data bit j - 1 for j > m. Receive: data bit i is lane i for
i < m, lane i + 1 for i >= m; the unused lane is lane m. The nine PRBS7 generators and checkers belong to
data bits 0..7 and to the unused lane (index 8, seed 7'h2B); with m = 8, as throughout a training up to its
repair decision, index = lane. The unused lane carries generator 8's PRBS7 in every mode (mission mode
too), the alignment word while training aligns. Per lane: Vref code, slip, BIT_TO, DEAD; per data bit
(steered): ERR_i, LOL_i, LOCK [i]; the unused lane's ERR_S, LOL_S, LOCK [8].

**The steering.** No register and no word clock of its own, so the word latency (the budget above) and
the training's PIPE (slicer to err_num, 5) are those of the byte without it. Transmit: in the path of the word
presented to the 16:8 stage, after the choice of source (mission, PRBS, alignment) and before tx_16to8's
registers: lane j = st_un[j] ? the unused word : st_dn[j] ? data bit j - 1 : data bit j, a 3:1 select of
16 bits a lane inside the stage's whole-cycle path. Receive: in rx_8to16, between the slip shifter (each
lane's own slip) and the word register: data bit i = st_dn[i + 1] ? lane i + 1 : lane i (one 2:1 select),
the unused lane the AND-OR of the lanes on the one-hot st_un. The selects are registers of celsi_regs
(st_un[j] = (j == m) one-hot, st_dn[j] = (j > m)), decoded from the map in use a clock before.

**The map in use** is a register of celsi_regs (MAP, REPAIR [11:8]): while the training is busy, and to
its load (slip_tr, busy a clock late, as the slips), the sequencer's map, which is none from the start
(so the training runs on the nine lanes unsteered) to its repair decision; otherwise the map the last
training ended with, taken at the load. A write to REPAIR (ignored while training is busy, as VREF and
SLIP) never changes it by itself: it takes effect at the end of the next training.

**Registers (BITS = 9).** STATUS [9] repaired (the last training mapped a data lane out onto the spare),
[10] repair error (two or more dead lanes, or the retest failed; map none), [11] spare dead (the spare
had no trained code; map none); BIT_TO, LOCK and DEAD [8:0]; VREF_i and SLIP_i (0x08+i, 0x10+i) lanes
0..7; ERR_i and LOL_i (0x18+i, 0x20+i) data bits 0..7; 0x29 VREF_S and 0x2A SLIP_S lane 8's; 0x2B ERR_S and
0x2C LOL_S the unused lane's; 0x2D REPAIR: RW [3:0] MAP_SET (0..7 the data lane to map out, 8..15 none;
reset 8), RW [4] FORCE (the next trainings end with MAP_SET as the map, the retest still made where it
maps a lane out; reset 0), RO [11:8] MAP, [12] repaired, [13] repair error, [14] spare dead. With BITS = 8
the addresses 0x29..0x2C read 0, REPAIR reads 16'h0800 (MAP none, no flag), writes to them are ignored,
and STATUS [11:9] read 0.

**Training with repair (celsi_train, BITS = 9).** All nine lanes train together, phases 1 to 10 as above
(the spare's Vref and slip at the byte's delay; a dead lane takes no part in the delay choice). Two states
follow the alignment (and acquisition, where it found nothing), only with BITS = 9:
- [M_REP] the decision, three word clocks on registers: the summary of D (the lanes flagged in BIT_TO as
  the alignment ends: any, two or more, the lowest) into three registers; then the map and the flags from
  that summary and REPAIR's FORCE and MAP_SET; then on to the retest where the map maps a lane out.
  FORCE set: m = MAP_SET (8..15 none), repaired where m < 8. Else |D| = 0: m = 8; D = {8}: m = 8, spare
  dead; D = {k}, k < 8: m = k, repaired; |D| >= 2: m = 8, repair error.
- [M_RETEST] where m < 8: the steering set to m (from the decision's clock on, both ways), one 1024-bit
  point (64 words) of the point engine at the trained codes and delay after S_RT = 8 word clocks of
  settling (the change of transmit words reaches the slicers through the 16:8 stage, ser8 and the lane
  within about two word clocks; the engine's PIPE covers slicer to checker), the checkers re-locked by
  the point's resync_next on its first counted word, judged on data bits 0..7 through the steering and
  stopped at the first failing one. Any failing: repair error, m = 8, repaired cleared. Where m = 8 no
  retest (the check and the alignment have passed every lane used).
The map goes to the register block at the load; a start clears the flags and the map (none). The retest
costs S_RT + 3 + 64 + PIPE + 3 = 83 word clocks and the decision 3 (TRAIN_WC 2405 with lane 3 dead
against 2322 with none: Icarus, the unit test repair_case on its loopback, not the model). So that the longest bounded training still ends
under 4 000 word clocks, celsi_logic's bounds with BITS = 9 are T_DELAY = 2880, T_VREF = 3640 and
T_REDO = 3700 (70, 80 and 90 word clocks sooner than the byte's 2950, 3720, 3790): a check's second round
from T_REDO (about 90) and the alignment (at most 60) end by about 3 850, the decision and retest by
about 3 940. The decision's inputs (BIT_TO, FORCE, MAP_SET) are registers, its summary is registered
before the map is chosen, the retest's judge mask has its own select into the engine (the walks' masks
gain nothing), and the map and the flags are written in one always_ff block; with BITS = 8 the two states
are never entered, the map is 8 and the flags 0. (The state machine thus has seventeen states, two of
them for the repair.)

**Lint.** `verilator --lint-only -Wall` (5.046) is clean with flow/lint.vlt's two waivers on celsi_logic
at BITS = 8 and 9 and on celsi16_logic, where the des_rst warning comes once a byte, named by its instance
path ('celsi16_logic.u_byte0.des_rst'), which the waiver's match takes; no other warning, no new waiver.
Icarus (-g2012) builds celsi_logic at BITS = 8 and 9 and celsi16_logic (tests/test_repair_rtl.py).

**Unit tests** (benches/cocotb/test_repair_units.py, run by tests/test_repair_rtl.py in Icarus):
steer_maps, the steering's known answers at every map 0..8 both ways on celsi_logic #(9) (the map in use
forced, a distinct word a data bit and a distinct byte a lane, so that a swap or an off-by-one shows; lane
m must carry PRBS7); map_at_end, the map in use unchanged by a REPAIR write (before, during, after a
training) and the forced map taken at the training's end; regs_bits8, the byte without spare's map
(0x29..0x2C read 0, REPAIR 16'h0800); repair_case, the decision and retest on a loopback of ser_d to
des_d in the test (each lane a window of Vref and delay codes, a dead lane random bits): no dead lane,
one dead data lane at each index 0..7, the spare dead, two dead ({2, 5}, {3, 4}, {0, 8}), the forced map
3 with no dead lane and with lane 5 dead (the retest fails), the forced map 12 (none): MAP and the flags,
BIT_TO and DEAD, the maps in use over the training (none, then the decided map; back to none where the
retest fails; no retest where none is mapped out), TRAIN_WC, and where a lane is mapped out PRBS mode
error-free and locked on the eight data bits and mission words through unchanged; bus16, celsi16_logic's
bus (a write to byte 0, byte 1 or both by bus_byte, a read from byte 0 where bus_byte[0] is set, else
byte 1, held after the read; a broadcast start raising both bytes' busy on the same clock). Each test was
seen to fail on a mutant of its part (the receive select off by one lane, the transmit selects swapped,
the unused lane's select fixed, the retest skipped, its judge mask empty, the two-dead summary cleared,
the spare-dead flag cleared, a REPAIR write loading the map, the read's byte taken from bus_byte[1]).

## Size and timing

The quick synthesis, `make synth` (celsi/synth.py with flow/quick_synth.tcl and flow/quick_sta.tcl):
yosys 0.69 with read_slang (-D SYNTHESIS, top celsi_logic; the kit's sky130_fd_sc_hd Liberty read with
read_liberty -lib for the clock-gate cell), synth -flatten, dfflibmap and abc with the stock flow's
abc_speed script at -D 8000 on tt_025C_1v80 (the platform's dont-use cells excluded), and a second pass
with the hierarchy kept for the figures by module; then OpenSTA at ss_100C_1v60 on flow/celsi_logic.sdc
with ideal clocks and no wires (no placement, clock tree or repair: no prediction of the flow's slack,
which the README gives from the run that its table names). Its figures of the logic of this commit
against those of commit 19878ab (the previous sequencer, the same command in a copy of that commit's
rtl/):

| | 19878ab | this logic |
|---|---|---|
| cells (flattened) | 17,021 | 13,335 |
| flip-flops | 2,859 | 2,016 |
| worst setup slack, ss_100C_1v60, ideal clocks | +0.30 ns (at wclk; clk125 +0.45) | +0.29 ns (clk125, at a checker's error count; wclk +0.30) |
| worst hold slack | +0.45 ns | +0.45 ns |
| logic loops found by yosys | 296, all in train_unit | 0 |

By module, the hierarchy kept (each module's own cells and flip-flops, its copies added up):

| Module | Cells, 19878ab | Flip-flops, 19878ab | Cells | Flip-flops |
|---|---|---|---|---|
| celsi_train | 6,191 | 1,361 | 5,560 | 532 |
| train_point | 948 | 164 | 540 | 101 |
| train_unit (2) | 3,431 | 0 | - | - |
| celsi_regs | 2,454 | 420 | 2,415 | 420 |
| prbs7_chk16 (8) | 1,656 | 176 | 1,656 | 176 |
| prbs7_gen16 (8) | 216 | 56 | 216 | 56 |
| rx_8to16 | 1,001 | 312 | 1,001 | 312 |
| rx_cdc_fifo | 1,030 | 273 | 1,041 | 281 |
| tx_16to8 | 279 | 131 | 279 | 131 |
| celsi_logic, clk_gate (3), reset_sync (3) | 416 | 13 | 418 | 13 |
| all modules | 17,622 | 2,906 | 13,126 | 2,022 |

With the spare and the repair (the same command on the logic with them: `python3 -m celsi.synth`, top
celsi16_logic, and `--top celsi_logic`, one byte at BITS = 9), on the logic with the DAC-end test by width
and the full bits' test: celsi16_logic 35,145 cells and 5,533 flip-flops, worst setup slack -0.02 ns
(clk125, the sequencer's scan_new in byte 1; clk250 +0.44, the ring into e1r +2.00 against its 3.5 ns
bound, wclk_0 and wclk_1 +0.35); the byte at BITS = 9 17,690 cells and 2,768 flip-flops, +0.07 ns (clk125,
scan_new; the ring into e1r +2.01), celsi_train 8,272 cells and 1,088 flip-flops of it by module. The two
tests add about 1,900 cells and 480 flip-flops to the byte (15,757 and 2,291 before them, -0.04 ns): each
bit's runs of delay codes in the window sweep (three 6-bit counts a bit), the sweep's second run tracker,
the start windows' kinds and each bit's sweep edges registered (so that the sweep's and the delay walk's
codes and the trackers start from flip-flops), the full bits' masks, the test's sums, product and compare,
each registered. The tables above are of the eight-lane byte before the repair.

The goals were at most 12,000 cells and 2,000 flip-flops in this synthesis; neither is met: 13,335 cells
and 2,016 flip-flops. The sequencer and its engine are 6,100 cells and 633 flip-flops of them by module,
the rest of the logic 7,026 and 1,389 (the crossing 4 more, its one-hot write select). At 1,989
flip-flops the sequencer's timing failed after placement (the flow's -0.21 ns at the slow corner on a
logic of that size, docs/failures/train-enables-from-next-state.md); the flip-flops above 2,000 are those
that took its decisions a clock ahead (the one-hot state, the scan's end, the tracker's next-code compare). The sequencer's largest parts are its per-bit datapath (the run tracker's compares,
the edge steps, the codes' select over the phases, 8 bits of it), which a 9-bit byte grows by an
eighth. The figures of the flow (its own synthesis, placement, clock tree, routing and repair) are in the
README, from the run that its table names.

## Benches

- benches/cocotb/lane_emul.py: the bit-level emulation of ser8, des8 and des_div around
  celsi.model.LinkModel, at full byte width, with the logic's register outputs as the codes; wclk's
  phase set as below. At a delay code that the model marks lost (its stb_lost, the setting's at the pins)
  des_div's word clock stops: no wclk rising edge and des_d held while a lost code is at the pins; when the
  code is good again the first clk_e edge after it ends a word (or the next, where that edge lies within
  half a clk_e period of the old word grid), so that the crossing's write pointer has fallen behind its
  read pointer; only des_rst (the logic's restart of the receiver) gives back the release of today.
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
  test's build reads), clk_gate, fifo_phase, train_point (the engine: its window at each length and
  settling, the early stops, abort, the lost clock and the restart, two points back to back), tx_order,
  rx_slip, and lost_clock_lane and lost_clock_table (the emulations' wclk edges at a lost code).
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
| sparse_bands | a list of {"bit", "vref": [lo, hi], "delay": [d0, d1], "error_rate"}: points that fail in the sweep and err at their own rate (a band inside a window) (optional) |
| lost_codes | [4] lists, one a setting: the delay codes at which the trim loses the clock; they fail everywhere in the sweep, decide nothing, and stop wclk as lane_emul does (optional) |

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
period (2 ns) from the first. Every case runs at both. With LOGIC_PHASES=4 in the environment (`make
logic-phases`; CI runs the default, 2) the bench runs two more, 1 and 3 ns from the first (in the order
first, +2, +1, +3 ns, so that its first two runs of a case are a two-phase run's).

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
- the bits flagged are exactly the case's out-of-range bits (those that pass nowhere) and its
  vref_cut_bits (those that the DAC-end test must take out: flagged, not dead, not held to errors at code
  32, where a window at the DAC's top end may pass), or its expect_flagged_bits where it says
  expect_no_common;
- no common eye is raised exactly where the case says expect_no_common (not checked where every bit is
  out of range: acquisition then finds none and the flag is raised);
- a delay loop that found no centre run (RUN's length 0) without the flag no common eye or the delay
  loop's time-out fails on its own ("no centre run and no flag"), whatever delay code it fell back to;
- unless every bit is out of range or the case expects no common eye: the trained setting equal to the
  sweep's rule's (setting_choice), and the setting that the case expects (expect_setting) equal to it;
  the delay and every trained bit's Vref code within one step of the sweep's centre at the trained
  setting, and eye cut equal to the sweep's there;
- where the case names vref_cut_bits: the trained setting, the delay within one step and every trained
  bit's Vref code within one step of what the exhaustive sweeps give the other bits without them (the cut
  bits' sweeps failing at every point: celsi.training.held_out_reference), so that the rule that flags
  them takes no part in that reference;
- where the case says retrain: the two trainings' delay code, every flag (each bit's, eye cut, no common
  eye, the three time-outs) and the Vref codes and slips of the bits that neither training flagged are
  the same;
- on the bits that must train: PRBS mode with no error by the logic's counters and against celsi/prbs.py,
  every checker locked with no loss of lock, and mission words through (a word latency found);
- the dead verdict (register DEAD) is exactly the case's out-of-range bits (those that pass nowhere).

It prints each probe, each run's codes (and a retrained run's first training), each failed check, then
a line `miss: CASE phase PHASE ns: ...` for every run with a failed check, and cases, runs, misses
(runs with a failed check), failures (failed checks; the row logic_bench's figure), flagged_timeouts
(cases with out-of-range bits or vref_cut_bits that passed every check at every phase; the row
logic_timeout's),
unknown_outputs, probe_wc_min and probe_wc_max (the loopback's probe over the phases),
probe_model_wc_min and probe_model_wc_max, least_margin_phase_ns, listed_misses and new_misses (the
misses found in tests/cases/logic_misses.txt, one line a miss with its cause, and those not in it: both
count in misses and failures), worst_wc (the most word clocks of any training, a retrained run's first
too) and cpu_s (the CPU seconds of the logic's one Icarus build and of the probes and runs with the
simulator). The logic is built once (the
run folder's sim_build) and every probe, run and the reset test read that build; a model run's link
model is made once in its worker process, pickled in the run's folder and loaded by the cocotb test, and
the sweep is taken on the same model. A case's keys beyond the table: "retrain": true, "expect_no_common":
true with "expect_flagged_bits" (on a table, the bits that pass nowhere at the fallback delay code 15,
which load_case checks, with the table having no delay code at which every live bit passes), and
"vref_cut_bits" (on a table, the bits that the sweep leaves out as cut by the DAC's end, which load_case
checks; not with expect_no_common).

The model cases were typed for the bench (each says why in its "about"):

| Case | Offsets, skews |
|---|---|
| logic_skew_offset_a | unequal offsets -35..+40 mV and skews -35..+40 ps, within the DAC's reach |
| logic_skew_offset_b | the same in the reverse bit order |
| logic_offset_wide | two bits at +70 and -60 mV: no delay code passes every Vref code on every bit, so the windows themselves are measured |
| logic_out_of_range | bit 5 at +450 mV, beyond the DAC's reach: it must end flagged while the other seven train |
| logic_offset_cut | bit 3 at +250 mV, beyond the DAC's range while its eye reaches into it (its window 0..21 at the trained delay, the others' the whole range): vref_cut_bits [3], flagged and not dead while the other seven train |
| logic_offset_edge_tt | bit 3 at +165 mV on model_params_blocks_tt.json (the blocks bench's model of tt_025C_1v80 of the run of 471bc2d; the DAC's end +139 mV), just beyond the DAC's range, its window 0..41, more than half the others' whole range: vref_cut_bits [3], flagged (by width) while the other seven train their setting 0, delay and Vref codes |
| logic_offset_edge_ss, _ss_low | bit 3 at +150 mV, and bit 5 at -150 mV, on model_params_blocks_ss.json (ss_125C_1v71; the DAC's ends +128 and -129 mV), the others within 8 mV: flagged (by width, at the DAC's bottom and top codes), the others at setting 1 (expect_setting), where the flagged bit must not hold the byte at setting 0 |
| logic_offset_edge_ff | bit 3 at +175 mV on model_params_blocks_ff.json (ff_n40C_1v89; the DAC's end +150 mV): flagged, the others at setting 2 (expect_setting), where the eye's full windows run into the trim's ends at settings 0 and 1: the flagged bit must hold neither the setting nor the delay |
| logic_offset_edge_ss_wide | bit 3 at +150 mV at ss_125C_1v71 with the others at -20..+20 mV: the sweep's rule keeps setting 0 (bit 1's window at delay code 0 is 1..63, and the trim's range there holds two eyes, at delay codes 0..12 and 18..31), the logic moves to setting 1 at the second eye's full windows at code 31 (a listed miss) |
| logic_offset_edge_tt_cut | bit 3 at +165 mV on model_params_tt.json, whose four settings are one chain, so that the full windows run into the trim's last code at every setting: the test by width is not made (only the test by height), and the bit ends unflagged (a listed miss) |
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
| logic_table_vref_cut | windows that the DAC's ends cut, flat over 4..27: four bits the whole range, bit 1 0..25, bit 2 0..31 (half the widest), bit 6 40..63, bit 4 0..32 (33 codes): bits 1, 2 and 6 flagged, not dead (vref_cut_bits), bit 4 trained at 16 |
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

The cases by class (logic_class_CLASS_VARIANT, the same generator), each for a way in which a training
that counts too short or keeps a lost clock goes wrong:

| Case | Table |
|---|---|
| logic_class_sparse_edge_lens, _narrow, _notch | sparse failing regions around the eye: the failing points within 2 Vref codes or 1 delay code of a window err at 1/120 a decision, about a plain lens, a narrow-Vref eye (windows 6 to 10 codes) and a non-convex lens (a notch in its upper side at delay codes 11..14) |
| logic_class_sparse_band_r100, _r400 | a sparse band inside a window: on bit 3 the Vref codes 24..26 of a window 10..50 err at 1/100 or 1/400 at every delay code; the band fails in the sweep, so its Vref centre is the longer run beside it (38.5) |
| logic_class_trim_ends_first, _last | an eye at the trim's first codes (0..10) or its last (21..31), narrower than the DAC's range (the setting stays): eye cut |
| logic_class_lost_clock_top | at setting 0 the trim loses the clock at codes 28..31 (lost_codes, wclk stopped there); full windows over 12..31 at every setting: the training must survive the stopped clock |
| logic_class_dead_bits_stuck_noise | bit 1 stuck at 1 and bit 6 noise beside six live bits of different widths |
| logic_class_dead_bits_narrow_neighbours | bit 4 noise beside bits 3 and 5 with windows of 5 codes |
| logic_class_retrain_sparse_edge | the sparse-edge lens trained twice with no reset between |

## Results

### The rebuilt sequencer on the bench's cases

The bench logic in the run of .ci/run on a clean clone of 890193d (`LOGIC_JOBS=2 LOGIC_IDLE_JOBS=2 python3
-m celsi.logic_bench` under signoff; logic on the model and on window tables, Icarus 13 through cocotb):
cases = 68, runs = 136, misses = 10, listed_misses = 10, new_misses = 0, failures = 98, flagged_timeouts =
8, unknown_outputs = 0, worst_wc = 3764, probe_wc 5 at every phase on the loopback and on the model,
least_margin_phase_ns = 1.625, cpu_s = 995. The misses, each with its cause in tests/cases/logic_misses.txt
and docs/attempts/logic_bench.md: logic_offset_wide (both phases), logic_table_edge_hole_both and
logic_table_edge_hole_vref (1.625 ns), logic_table_edge_lens_both_r256, logic_table_no_run and
logic_table_no_run_late (both phases). Every run's codes, from that run's log:

| Case | Phase (ns) | Setting | Delay (sweep's centre) | Vref codes | Word clocks | Flagged | Eye cut, no common | |
|---|---|---|---|---|---|---|---|---|
| logic_class_dead_bits_narrow_neighbours | 1.625 | 0 | 15 (15.5) | 30, 30, 30, 29, 32, 38, 30, 30 | 2376 | 4 | no, no |  |
| logic_class_dead_bits_narrow_neighbours | 3.625 | 0 | 15 (15.5) | 30, 30, 30, 29, 32, 38, 30, 30 | 2384 | 4 | no, no |  |
| logic_class_dead_bits_stuck_noise | 1.625 | 0 | 15 (15.5) | 31, 32, 31, 31, 31, 31, 32, 31 | 3192 | 1, 6 | no, no |  |
| logic_class_dead_bits_stuck_noise | 3.625 | 0 | 15 (15.5) | 31, 32, 31, 31, 31, 31, 32, 31 | 3200 | 1, 6 | no, no |  |
| logic_class_lost_clock_top | 1.625 | 0 | 19 (19.5) | 31 on every bit | 3278 | none | no, no |  |
| logic_class_lost_clock_top | 3.625 | 0 | 19 (19.5) | 31 on every bit | 3286 | none | no, no |  |
| logic_class_retrain_sparse_edge | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 2511 | none | no, no |  |
| logic_class_retrain_sparse_edge | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 2519 | none | no, no |  |
| logic_class_sparse_band_r100 | 1.625 | 0 | 15 (15.5) | 30, 30, 30, 38, 30, 30, 30, 30 | 2361 | none | no, no |  |
| logic_class_sparse_band_r100 | 3.625 | 0 | 15 (15.5) | 30, 30, 30, 38, 30, 30, 30, 30 | 2370 | none | no, no |  |
| logic_class_sparse_band_r400 | 1.625 | 0 | 15 (15.5) | 30, 30, 30, 38, 30, 30, 30, 30 | 2362 | none | no, no |  |
| logic_class_sparse_band_r400 | 3.625 | 0 | 15 (15.5) | 30, 30, 30, 38, 30, 30, 30, 30 | 2370 | none | no, no |  |
| logic_class_sparse_edge_lens | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 2511 | none | no, no |  |
| logic_class_sparse_edge_lens | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 2519 | none | no, no |  |
| logic_class_sparse_edge_narrow | 1.625 | 0 | 15 (15.5) | 8, 15, 22, 29, 36, 43, 50, 57 | 3401 | none | no, no |  |
| logic_class_sparse_edge_narrow | 3.625 | 0 | 15 (15.5) | 8, 15, 22, 29, 36, 43, 50, 57 | 3409 | none | no, no |  |
| logic_class_sparse_edge_notch | 1.625 | 0 | 17 (17.0) | 30, 31, 32, 33, 30, 31, 32, 33 | 3509 | none | no, no |  |
| logic_class_sparse_edge_notch | 3.625 | 0 | 17 (17.0) | 30, 31, 32, 33, 30, 31, 32, 33 | 3517 | none | no, no |  |
| logic_class_trim_ends_first | 1.625 | 0 | 5 (5.0) | 27, 28, 30, 31, 33, 34, 36, 37 | 2461 | none | yes, no |  |
| logic_class_trim_ends_first | 3.625 | 0 | 5 (5.0) | 27, 28, 30, 31, 33, 34, 36, 37 | 2469 | none | yes, no |  |
| logic_class_trim_ends_last | 1.625 | 0 | 26 (26.0) | 27, 28, 30, 31, 33, 34, 36, 37 | 2463 | none | yes, no |  |
| logic_class_trim_ends_last | 3.625 | 0 | 26 (26.0) | 27, 28, 30, 31, 33, 34, 36, 37 | 2471 | none | yes, no |  |
| logic_model_lost_clock | 1.625 | 0 | 20 (21.0) | 31 on every bit | 3198 | none | no, no |  |
| logic_model_lost_clock | 3.625 | 0 | 21 (21.0) | 31 on every bit | 3206 | none | no, no |  |
| logic_model_retrain | 1.625 | 3 | 25 (25.5) | 31 on every bit | 3657 | none | yes, no |  |
| logic_model_retrain | 3.625 | 3 | 25 (25.5) | 31 on every bit | 3665 | none | yes, no |  |
| logic_model_setting_0 | 1.625 | 2 | 16 (16.5) | 31 on every bit | 3537 | none | no, no |  |
| logic_model_setting_0 | 3.625 | 2 | 16 (16.5) | 31 on every bit | 3545 | none | no, no |  |
| logic_model_setting_31 | 1.625 | 1 | 16 (16.5) | 31 on every bit | 3363 | none | no, no |  |
| logic_model_setting_31 | 3.625 | 1 | 16 (16.5) | 31 on every bit | 3371 | none | no, no |  |
| logic_model_setting_cut | 1.625 | 3 | 22 (22.5) | 31 on every bit | 3689 | none | yes, no |  |
| logic_model_setting_cut | 3.625 | 3 | 22 (22.5) | 31 on every bit | 3697 | none | yes, no |  |
| logic_offset_wide | 1.625 | 0 | 24 (27.5) | 31 on every bit | 3222 | none | no, no | miss |
| logic_offset_wide | 3.625 | 0 | 24 (27.5) | 31 on every bit | 3231 | none | no, no | miss |
| logic_out_of_range | 1.625 | 3 | 22 (22.0) | 31, 31, 31, 31, 31, 32, 31, 31 | 3689 | 5 | yes, no |  |
| logic_out_of_range | 3.625 | 3 | 22 (22.0) | 31, 31, 31, 31, 31, 32, 31, 31 | 3697 | 5 | yes, no |  |
| logic_skew_offset_a | 1.625 | 3 | 24 (23.5) | 31 on every bit | 3685 | none | yes, no |  |
| logic_skew_offset_a | 3.625 | 3 | 24 (23.5) | 31 on every bit | 3694 | none | yes, no |  |
| logic_skew_offset_b | 1.625 | 3 | 24 (23.5) | 31 on every bit | 3706 | none | yes, no |  |
| logic_skew_offset_b | 3.625 | 3 | 24 (23.5) | 31 on every bit | 3715 | none | yes, no |  |
| logic_table_dead | 1.625 | 0 | 15 (None) | 32 on every bit | 2689 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes |  |
| logic_table_dead | 3.625 | 0 | 15 (None) | 32 on every bit | 2689 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes |  |
| logic_table_dead_mix | 1.625 | 0 | 15 (15.5) | 30, 32, 32, 30, 30, 32, 32, 30 | 3068 | 1, 2, 5, 6 | no, no |  |
| logic_table_dead_mix | 3.625 | 0 | 15 (15.5) | 30, 32, 32, 30, 30, 32, 32, 30 | 3076 | 1, 2, 5, 6 | no, no |  |
| logic_table_dead_mix_b | 1.625 | 0 | 15 (15.5) | 32, 30, 30, 32, 32, 30, 30, 32 | 3068 | 0, 3, 4, 7 | no, no |  |
| logic_table_dead_mix_b | 3.625 | 0 | 15 (15.5) | 32, 30, 30, 32, 32, 30, 30, 32 | 3076 | 0, 3, 4, 7 | no, no |  |
| logic_table_edge_ends_vref_r64 | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2309 | none | no, no |  |
| logic_table_edge_ends_vref_r64 | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2318 | none | no, no |  |
| logic_table_edge_flat_both | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2398 | none | no, no |  |
| logic_table_edge_flat_both | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2406 | none | no, no |  |
| logic_table_edge_flat_both_r64 | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2371 | none | no, no |  |
| logic_table_edge_flat_both_r64 | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2379 | none | no, no |  |
| logic_table_edge_flat_delay | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2300 | none | no, no |  |
| logic_table_edge_flat_delay | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2308 | none | no, no |  |
| logic_table_edge_flat_vref | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2398 | none | no, no |  |
| logic_table_edge_flat_vref | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2406 | none | no, no |  |
| logic_table_edge_gap_both | 1.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2341 | none | no, no |  |
| logic_table_edge_gap_both | 3.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2349 | none | no, no |  |
| logic_table_edge_gap_delay | 1.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2314 | none | no, no |  |
| logic_table_edge_gap_delay | 3.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2322 | none | no, no |  |
| logic_table_edge_gap_vref | 1.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2341 | none | no, no |  |
| logic_table_edge_gap_vref | 3.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2349 | none | no, no |  |
| logic_table_edge_hole_both | 1.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 30, 31, 31 | 2448 | none | no, no | miss |
| logic_table_edge_hole_both | 3.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 2453 | none | no, no |  |
| logic_table_edge_hole_delay | 1.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 2435 | none | no, no |  |
| logic_table_edge_hole_delay | 3.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 2443 | none | no, no |  |
| logic_table_edge_hole_vref | 1.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 30, 31, 31 | 2448 | none | no, no | miss |
| logic_table_edge_hole_vref | 3.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 2453 | none | no, no |  |
| logic_table_edge_lens_both | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3372 | none | no, no |  |
| logic_table_edge_lens_both | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3380 | none | no, no |  |
| logic_table_edge_lens_both_r256 | 1.625 | 0 | 15 (15.5) | 29, 30, 32, 33, 30, 31, 31, 32 | 2319 | none | no, yes | miss |
| logic_table_edge_lens_both_r256 | 3.625 | 0 | 15 (15.5) | 29, 30, 32, 33, 30, 31, 31, 32 | 2328 | none | no, yes | miss |
| logic_table_edge_lens_delay | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3192 | none | no, no |  |
| logic_table_edge_lens_delay | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3200 | none | no, no |  |
| logic_table_edge_lens_vref | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3372 | none | no, no |  |
| logic_table_edge_lens_vref | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3380 | none | no, no |  |
| logic_table_edge_narrow_both | 1.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2466 | none | no, no |  |
| logic_table_edge_narrow_both | 3.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2474 | none | no, no |  |
| logic_table_edge_narrow_delay | 1.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2376 | none | no, no |  |
| logic_table_edge_narrow_delay | 3.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2384 | none | no, no |  |
| logic_table_edge_narrow_vref | 1.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2466 | none | no, no |  |
| logic_table_edge_narrow_vref | 3.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2474 | none | no, no |  |
| logic_table_eye_end | 1.625 | 0 | 28 (28.0) | 30, 31, 32, 33, 34, 35, 36, 37 | 2378 | none | no, no |  |
| logic_table_eye_end | 3.625 | 0 | 28 (28.0) | 30, 31, 32, 33, 34, 35, 36, 37 | 2386 | none | no, no |  |
| logic_table_eye_middle | 1.625 | 0 | 15 (15.5) | 35, 34, 33, 32, 31, 30, 29, 28 | 2376 | none | no, no |  |
| logic_table_eye_middle | 3.625 | 0 | 15 (15.5) | 35, 34, 33, 32, 31, 30, 29, 28 | 2384 | none | no, no |  |
| logic_table_eye_start | 1.625 | 0 | 3 (3.0) | 29, 30, 31, 32, 33, 34, 35, 36 | 2376 | none | no, no |  |
| logic_table_eye_start | 3.625 | 0 | 3 (3.0) | 29, 30, 31, 32, 33, 34, 35, 36 | 2384 | none | no, no |  |
| logic_table_flat24 | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2300 | none | no, no |  |
| logic_table_flat24 | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2308 | none | no, no |  |
| logic_table_gap | 1.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2314 | none | no, no |  |
| logic_table_gap | 3.625 | 0 | 15 (15.5) | 31, 31, 15, 31, 31, 31, 31, 31 | 2322 | none | no, no |  |
| logic_table_hole | 1.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 2435 | none | no, no |  |
| logic_table_hole | 3.625 | 0 | 15 (15.5) | 31, 21, 31, 31, 31, 38, 31, 31 | 2443 | none | no, no |  |
| logic_table_lens24 | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3192 | none | no, no |  |
| logic_table_lens24 | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3200 | none | no, no |  |
| logic_table_narrow | 1.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2376 | none | no, no |  |
| logic_table_narrow | 3.625 | 0 | 15 (15.5) | 2, 12, 22, 32, 42, 48, 55, 61 | 2384 | none | no, no |  |
| logic_table_no_run | 1.625 | 0 | 15 (15.5) | 45 on every bit | 3616 | none | no, yes | miss |
| logic_table_no_run | 3.625 | 0 | 15 (15.5) | 45 on every bit | 3764 | none | no, yes | miss |
| logic_table_no_run_late | 1.625 | 0 | 15 (24.5) | 32 on every bit | 3150 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | miss |
| logic_table_no_run_late | 3.625 | 0 | 15 (24.5) | 32 on every bit | 3201 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes | miss |
| logic_table_one_dead | 1.625 | 0 | 15 (15.5) | 30, 30, 30, 32, 30, 30, 30, 30 | 3068 | 3 | no, no |  |
| logic_table_one_dead | 3.625 | 0 | 15 (15.5) | 30, 30, 30, 32, 30, 30, 30, 30 | 3076 | 3 | no, no |  |
| logic_table_retrain_edge_lens | 1.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3282 | none | no, no |  |
| logic_table_retrain_edge_lens | 3.625 | 0 | 15 (15.5) | 30, 31, 32, 33, 30, 31, 32, 33 | 3380 | none | no, no |  |
| logic_table_retrain_flat | 1.625 | 0 | 15 (15.5) | 31 on every bit | 2300 | none | no, no |  |
| logic_table_retrain_flat | 3.625 | 0 | 15 (15.5) | 31 on every bit | 2308 | none | no, no |  |
| logic_table_setting_0 | 1.625 | 2 | 16 (16.5) | 31 on every bit | 3541 | none | no, no |  |
| logic_table_setting_0 | 3.625 | 2 | 16 (16.5) | 31 on every bit | 3549 | none | no, no |  |
| logic_table_setting_31 | 1.625 | 1 | 14 (14.5) | 31 on every bit | 3369 | none | no, no |  |
| logic_table_setting_31 | 3.625 | 1 | 14 (14.5) | 31 on every bit | 3377 | none | no, no |  |
| logic_table_setting_cut | 1.625 | 3 | 20 (20.5) | 31 on every bit | 3665 | none | yes, no |  |
| logic_table_setting_cut | 3.625 | 3 | 20 (20.5) | 31 on every bit | 3673 | none | yes, no |  |
| logic_table_skew_common | 1.625 | 0 | 13 (13.5) | 31, 32, 33, 34, 35, 36, 37, 38 | 3192 | none | no, no |  |
| logic_table_skew_common | 3.625 | 0 | 13 (13.5) | 31, 32, 33, 34, 35, 36, 37, 38 | 3200 | none | no, no |  |
| logic_table_skew_drift | 1.625 | 0 | 15 (15.5) | 27, 28, 29, 30, 31, 32, 33, 34 | 2376 | none | no, no |  |
| logic_table_skew_drift | 3.625 | 0 | 15 (15.5) | 27, 28, 29, 30, 31, 32, 33, 34 | 2384 | none | no, no |  |
| logic_table_skew_one_out | 1.625 | 0 | 15 (15.5) | 31, 31, 31, 31, 31, 31, 31, 32 | 1810 | 7 | no, yes |  |
| logic_table_skew_one_out | 3.625 | 0 | 15 (15.5) | 31, 31, 31, 31, 31, 31, 31, 32 | 1818 | 7 | no, yes |  |
| logic_table_skew_split | 1.625 | 0 | 15 (15.5) | 32 on every bit | 1771 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes |  |
| logic_table_skew_split | 3.625 | 0 | 15 (15.5) | 32 on every bit | 1771 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes |  |
| logic_table_stuck | 1.625 | 0 | 15 (None) | 32 on every bit | 2689 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes |  |
| logic_table_stuck | 3.625 | 0 | 15 (None) | 32 on every bit | 2689 | 0, 1, 2, 3, 4, 5, 6, 7 | no, yes |  |
| logic_table_vref_high | 1.625 | 0 | 15 (15.5) | 47, 48, 49, 47, 48, 49, 47, 48 | 3344 | none | no, no |  |
| logic_table_vref_high | 3.625 | 0 | 15 (15.5) | 47, 48, 49, 47, 48, 49, 47, 48 | 3352 | none | no, no |  |
| logic_table_vref_low | 1.625 | 0 | 15 (15.5) | 11, 12, 13, 11, 12, 13, 11, 12 | 3268 | none | no, no |  |
| logic_table_vref_low | 3.625 | 0 | 15 (15.5) | 11, 12, 13, 11, 12, 13, 11, 12 | 3276 | none | no, no |  |
| logic_table_vref_mid | 1.625 | 0 | 15 (15.5) | 32, 32, 32, 33, 33, 33, 35, 35 | 3192 | none | no, no |  |
| logic_table_vref_mid | 3.625 | 0 | 15 (15.5) | 32, 32, 32, 33, 33, 33, 35, 35 | 3200 | none | no, no |  |
| logic_table_win2 | 1.625 | 0 | 15 (15.5) | 1, 11, 17, 27, 33, 43, 49, 59 | 3192 | none | no, no |  |
| logic_table_win2 | 3.625 | 0 | 15 (15.5) | 1, 11, 17, 27, 33, 43, 49, 59 | 3200 | none | no, no |  |
| logic_table_win2_off | 1.625 | 0 | 15 (15.5) | 1, 9, 17, 25, 33, 41, 49, 57 | 3192 | none | no, no |  |
| logic_table_win2_off | 3.625 | 0 | 15 (15.5) | 1, 9, 17, 25, 33, 41, 49, 57 | 3200 | none | no, no |  |
| logic_table_win3 | 1.625 | 0 | 15 (15.5) | 6, 12, 22, 28, 38, 44, 54, 60 | 3240 | none | no, no |  |
| logic_table_win3 | 3.625 | 0 | 15 (15.5) | 6, 12, 22, 28, 38, 44, 54, 60 | 3248 | none | no, no |  |

The previous sequencers' results (every case at each phase, the setting search, the runs before the
phases) are in this file at commit 19878ab.
