"""cocotb unit tests of the logic's blocks against Python references (run by tests/test_logic.py).

Each test names its toplevel; tests/test_logic.py builds that module alone and runs the test.
  prbs_gen    prbs7_gen16 (SEED 7'h7F): its word_next, word after word from reset, against celsi.prbs.prbs7
              from state 0x7F
  prbs_chk    prbs7_chk16: it locks on clean PRBS7 words and then counts one error a flipped bit (one
              and three in a word), a resynchronisation on a clean word costs nothing, a one-bit slip
              loses the lock once and it relocks with no error after, all-zero, all-one and inverted
              words count errors and never lock
  prbs_count  prbs_count_tb (benches/cocotb/prbs_count_tb.sv: the eight checkers on their gated clock
              into celsi_regs): in PRBS mode, after a clear, a stuck-at-0, a stuck-at-1, an inverted and
              a random stream each read ERR_i > 0 and no LOCK, clean locked streams read 0, one flipped
              bit after lock reads 1, a slip reads one loss of lock; outside PRBS mode and training the
              checkers' clock and the counts stand still, and a clear there still clears
  clk_gate    clk_gate (its Icarus model): gclk carries clk's rising edges while en is 1 and none while it
              is 0, whole pulses only when en changes while clk is high
  fifo_phase  rx_cdc_fifo: words 0, 1, 2 ... written on wclk come out on clk250 in order (rd_data), none
              lost or repeated, each read 2T to 3T after its write, for wclk phases over the whole period
              and a phase that drifts 0.6 ns after start; rd_word gives each clk125 edge rd_data's entry
  train_point train_point: a bit fails on an error sliced in its window's first or last word and on
              none just outside it, for each window length (8 to 128 words) and three settles; the
              result's clock and tag, can_go's first clock, a watched point's
              early stop (at its first watched fail, or its last with watch_all), abort, the lost clock
              (every bit failing, the next point's restart and wait), go_rs, and two points back to back
  tx_order    tx_16to8: each word presented in a clk125 cycle leaves as its low half on ser_d from the
              clk250 edge that ends that cycle, then its high half from the middle edge; the strobe's 1010
  rx_slip     rx_8to16: slip s takes bits s + 1 .. s + 16 of the 32 latest received bits, for every slip
              0..15 and each bit its own slip, each register from its own read port (rd on the middle
              clk250 edge, rd_w on clk125's), and a slip change shows on the next clk125 edge
  lost_clock_lane, lost_clock_table
              the emulations' wclk at a lost code (lane_emul.LaneEmulator on the model of
              tests/cases/model_params_tt_lost.json, table_loop.TableLoopback on a table with lost_codes
              28..31 at setting 0), on a toplevel of the logic's pins alone (tests/test_logic.py writes
              it) at wclk phase 1.625 ns: every wclk edge 1.625 ns after a clk250 edge until delay code
              30 reaches the pins (at the clk250 edge T_a), the last one 1.625 ns after the edge before T_a,
              none and des_d held until code 16 is back (at the clk250 edge T_b), then edges 0.625 ns
              after T_b and every 4 ns (the first clk_e edge after T_b ends a word), code 30 at setting 1
              (no lost code there) stopping nothing, and des_rst (at code 16 of setting 0) putting wclk
              back at 1.625 ns
"""

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from celsi import prbs


def words_of(bits):
    return [sum(int(b) << k for k, b in enumerate(bits[16 * j:16 * j + 16])) for j in range(len(bits) // 16)]


@cocotb.test()
async def prbs_gen(dut):
    """prbs7_gen16: word_next before each clock edge, from reset on, is the stream from the seed."""
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.rst.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst.value = 0
    got = []
    for _ in range(20):
        await ReadOnly()
        got.append(int(dut.word_next.value))   # the word of the 16 steps that the next edge makes
        await RisingEdge(dut.clk)
    expected = words_of(prbs.prbs7(16 * 20, 0x7F))
    assert got == expected, f"generator words {got[:4]} ... differ from celsi.prbs {expected[:4]} ..."


@cocotb.test()
async def prbs_chk(dut):
    """prbs7_chk16: lock, one count a bit error after lock, a slip as a loss of lock, stuck inputs."""
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.rst.value = 1
    dut.word.value = 0
    dut.resync_next.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst.value = 0
    bits = list(prbs.prbs7(16 * 80, 0x55))
    # the stream: words 0..59 as sent, with one bit flipped in word 20, three in words 26 (one in the low
    # half, two in the high) and 28 (three in the low), four in words 30 (three low, one high) and 36 (two
    # and two); from word 40 on the stream slips by one bit (a bit lost); then four all-zero, four all-one
    # and four inverted PRBS7 words (after the first of each, every bit an error: 16 a word)
    # words 32 and 33 one flipped bit each (bit 2): resync_next rises with word 32, so word 33 alone is
    # checked by the self-synchronising check (three errors: the bit and its taps six and seven later)
    flips = {(20, 5), (26, 1), (26, 8), (26, 14), (28, 0), (28, 2), (28, 4),
             (30, 0), (30, 3), (30, 7), (30, 8), (36, 2), (36, 6), (36, 10), (36, 12), (32, 2), (33, 2)}
    stream = bits[:16 * 40] + bits[16 * 40 + 1:16 * 60 + 1]
    words = [sum(int(b) << k for k, b in enumerate(stream[16 * j:16 * j + 16])) for j in range(60)]
    for j, k in flips:
        words[j] ^= 1 << k
    inverted = [w ^ 0xFFFF for w in words_of(bits[16 * 60:16 * 64])]
    words += [0] * 4 + [0xFFFF] * 4 + inverted
    seen = []
    for j, w in enumerate(words):
        await FallingEdge(dut.clk)
        dut.word.value = w
        dut.resync_next.value = int(j == 32)     # word 33 resynchronises (a word with one error)
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append((int(dut.err_num.value), int(dut.locked.value), int(dut.lol.value)))
    errs = [e for e, _, _ in seen]
    locked = [lk for _, lk, _ in seen]
    lols = [lo for _, _, lo in seen]
    assert sum(lols[:40]) == 2, f"losses of lock before the slip: {lols[:40]}, expected at words 30 and 36 only"
    assert errs[0] > 0 and not locked[0], "the first word (an all-zero history) must count errors, unlocked"
    relock = (30, 33, 36, 37)     # losses of lock; 33 resynchronised on an error; 37 checks 36's 10, 12
    assert all(locked[j] for j in range(2, 40) if j not in relock), f"not locked on clean PRBS7 words: {locked[:40]}"
    assert errs[20] == 1 and locked[20], f"one flipped bit after lock must count 1, got {errs[19:22]}"
    for j in (26, 28):
        assert errs[j] == 3 and locked[j] and not lols[j], \
            f"word {j}: three flipped bits must count 3 and keep the lock, got {seen[j]}"
    for j in (30, 36):
        assert errs[j] == 4 and lols[j] and not locked[j], \
            f"word {j}: four flipped bits must count 4 and lose the lock, got {seen[j]}"
    assert locked[31] and errs[31] == 0, f"no relock on the clean word after word 30: {seen[31]}"
    assert errs[37] > 0 and locked[38] and errs[38] == 0, f"no relock after word 36: {seen[36:39]}"
    others = [errs[j] for j in range(2, 40) if j not in (20, 26, 28, 30, 32, 33, 36, 37)]
    assert all(e == 0 for e in others), f"errors on clean locked words: {errs[2:40]}"
    assert errs[32] == 1 and locked[32], f"word 32, before the resynchronised word: {seen[32]}, expected one error, locked"
    assert errs[33] == 3 and not locked[33] and not lols[33], \
        f"word 33, resynchronised with one flipped bit: {seen[33]}, expected the self-synchronising check's 3"
    assert errs[34] == 0 and locked[34], f"word 34, clean after the resynchronisation: {seen[34]}"
    assert sum(lols[40:60]) == 1 and any(lols[40:44]), f"a one-bit slip must lose the lock once, soon: {lols[40:60]}"
    assert all(locked[j] for j in range(48, 60)) and all(e == 0 for e in errs[48:60]), \
        f"no relock after the slip: {locked[40:60]} {errs[40:60]}"
    assert all(e >= 1 for e in errs[60:64]) and not any(locked[61:64]), f"all-zero words: {errs[60:64]}"
    assert all(e >= 1 for e in errs[64:68]) and not any(locked[64:68]), f"all-one words: {errs[64:68]}"
    assert all(e == 16 for e in errs[65:68]), f"all-one words after the first: {errs[64:68]}"
    assert all(e == 16 for e in errs[61:64]), f"all-zero words after the first: {errs[60:64]}"
    assert all(e == 16 for e in errs[69:72]) and not any(locked[68:72]), f"inverted PRBS7 words: {errs[68:72]}"


class UnitBus:
    """celsi_regs's bus on the clock `clock` (clk, or clk125 at a byte logic's top): one-clock strobes,
    read data on the clock after bus_rd."""

    def __init__(self, dut, clock="clk"):
        self.dut = dut
        self.clk = getattr(dut, clock)
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_wr.value = 0
        dut.bus_rd.value = 0

    async def write(self, addr, data):
        await FallingEdge(self.clk)
        self.dut.bus_addr.value = addr
        self.dut.bus_wdata.value = data
        self.dut.bus_wr.value = 1
        await FallingEdge(self.clk)
        self.dut.bus_wr.value = 0

    async def read(self, addr):
        await FallingEdge(self.clk)
        self.dut.bus_addr.value = addr
        self.dut.bus_rd.value = 1
        await FallingEdge(self.clk)
        self.dut.bus_rd.value = 0
        await FallingEdge(self.clk)
        return int(self.dut.bus_rdata.value)


@cocotb.test()
async def prbs_count(dut):
    """ERR_i, LOL_i and LOCK from the eight checkers on their gated clock (prbs_count_tb).

    Bits: 0 and 7 clean PRBS7; 1 stuck at 0; 2 stuck at 1; 3 inverted PRBS7; 4 random words (a fixed
    seed); 5 clean with one bit flipped after the clear; 6 clean with a one-bit slip after the clear.
    In PRBS mode, after the clear: the stuck and inverted bits count 16 a word counted, the random one
    between 4 and 12 a word, the flipped bit 1, the slip one loss of lock, the clean bits 0. Outside PRBS
    mode and training the checkers' clock stands still and so do the counts; a clear there clears."""
    import random
    REG_CTRL, REG_LOCK, REG_ERR, REG_LOL = 0x00, 0x07, 0x18, 0x20
    MODE_MISSION, MODE_PRBS, CLEAR = 0, 1, 1 << 3
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    bus = UnitBus(dut)
    dut.rst.value = 1
    dut.words.value = 0
    dut.resync_next.value = 0
    dut.tr_busy.value = 0
    n_words = 400
    clean = {b: words_of(prbs.prbs7(16 * (n_words + 1), seed))
             for b, seed in ((0, 0x7F), (3, 0x55), (5, 0x0F), (7, 0x19))}
    slip_bits = list(prbs.prbs7(16 * (n_words + 1), 0x66))
    rng = random.Random(1)
    noise = [rng.getrandbits(16) for _ in range(n_words)]
    state = {"c": 0, "flip_at": None, "slip_at": None, "chk_edges": 0, "cnt_edges": 0, "counted": 0}

    def word_of(bit, c):
        if bit in (0, 7):
            return clean[bit][c]
        if bit == 1:
            return 0x0000
        if bit == 2:
            return 0xFFFF
        if bit == 3:
            return clean[3][c] ^ 0xFFFF
        if bit == 4:
            return noise[c]
        if bit == 5:
            return clean[5][c] ^ (1 << 9 if c == state["flip_at"] else 0)
        lost = 1 if state["slip_at"] is not None and c >= state["slip_at"] else 0
        return words_of(slip_bits[16 * c + lost:16 * c + lost + 16])[0]

    async def drive():
        while True:
            await FallingEdge(dut.clk)
            c = state["c"]
            dut.words.value = sum(word_of(b, c) << (16 * b) for b in range(8))
            state["c"] = c + 1

    async def count_edges(signal, key):
        while True:
            await RisingEdge(signal)
            state[key] += 1
            if key == "cnt_edges" and int(dut.u_regs.clear.value) == 0 and int(dut.mode.value) == MODE_PRBS:
                state["counted"] += 1          # an edge at which the counts add (values before the edge)

    await ClockCycles(dut.clk, 2)
    dut.rst.value = 0
    cocotb.start_soon(drive())
    cocotb.start_soon(count_edges(dut.clk_chk, "chk_edges"))
    cocotb.start_soon(count_edges(dut.u_regs.clk_cnt, "cnt_edges"))

    # mission mode, training idle: both gated clocks stand still
    await ClockCycles(dut.clk, 20)
    assert state["chk_edges"] == 0 and state["cnt_edges"] == 0, \
        f"gated clocks ran while idle: {state['chk_edges']} checker, {state['cnt_edges']} counter edges"
    # training busy: the checkers run, the counts do not
    await FallingEdge(dut.clk)
    dut.tr_busy.value = 1
    await ClockCycles(dut.clk, 10)
    await FallingEdge(dut.clk)
    dut.tr_busy.value = 0
    assert state["chk_edges"] == 10 and state["cnt_edges"] == 0, \
        f"busy for 10 clocks: {state['chk_edges']} checker edges, {state['cnt_edges']} counter edges"

    # PRBS mode, cleared once the checkers have run a while (as software does), then counted
    await bus.write(REG_CTRL, MODE_PRBS)
    await ClockCycles(dut.clk, 20)
    await bus.write(REG_CTRL, MODE_PRBS | CLEAR)
    state["counted"] = 0
    state["flip_at"] = state["c"] + 8
    state["slip_at"] = state["c"] + 16
    await ClockCycles(dut.clk, 60)
    await bus.write(REG_CTRL, MODE_MISSION)            # the counts stop with the mode
    counted = state["counted"]
    err = [await bus.read(REG_ERR + i) for i in range(8)]
    lol = [await bus.read(REG_LOL + i) for i in range(8)]
    lock = await bus.read(REG_LOCK)
    dut._log.info(f"counted {counted} words: ERR {err}, LOL {lol}, LOCK {lock:08b}")
    assert 55 <= counted <= 70, f"{counted} words counted after the clear"
    assert err[0] == 0 and err[7] == 0 and lol[0] == 0 and lol[7] == 0, f"clean bits: ERR {err}, LOL {lol}"
    for b in (1, 2, 3):
        assert err[b] == 16 * counted, f"bit {b} (stuck or inverted): ERR {err[b]}, expected {16 * counted}"
    assert 4 * counted < err[4] < 12 * counted, f"random bit: ERR {err[4]} for {counted} words"
    assert err[5] == 1 and lol[5] == 0, f"one flipped bit after lock: ERR {err[5]}, LOL {lol[5]}"
    assert lol[6] == 1 and err[6] >= 4, f"a slip after lock: LOL {lol[6]}, ERR {err[6]}"
    assert lock == 0b11100001, f"LOCK {lock:08b}: clean, flipped and relocked bits locked, the others not"

    # mission mode: the checkers and the counts stand still; a clear there still clears
    edges = state["chk_edges"]
    await ClockCycles(dut.clk, 20)
    again = [await bus.read(REG_ERR + i) for i in range(8)]
    assert again == err and state["chk_edges"] == edges, "the counts or the checkers moved in mission mode"
    await bus.write(REG_CTRL, MODE_MISSION | CLEAR)
    await ClockCycles(dut.clk, 2)
    cleared = [await bus.read(REG_ERR + i) for i in range(8)] + [await bus.read(REG_LOL + i) for i in range(8)]
    assert cleared == [0] * 16, f"a clear in mission mode left {cleared}"


@cocotb.test()
async def clk_gate(dut):
    """clk_gate: en before a rising edge lets it through as a whole pulse; en changed while clk is high
    changes nothing until the next low phase."""
    from cocotb.utils import get_sim_time
    edges = []

    async def watch():
        while True:
            await RisingEdge(dut.gclk)
            rise = get_sim_time("ps")
            await FallingEdge(dut.gclk)
            edges.append((rise, get_sim_time("ps") - rise))

    dut.clk.value = 0
    dut.en.value = 0
    await Timer(2, unit="ns")
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start(start_high=False))
    cocotb.start_soon(watch())
    await ClockCycles(dut.clk, 4)                       # en 0: no pulse
    assert edges == [], f"pulses with en 0: {edges}"
    await Timer(1, unit="ns")                           # clk high: en set now waits for the low phase
    dut.en.value = 1
    await Timer(1, unit="ns")
    assert int(dut.gclk.value) == 0, "en set while clk is high cut a pulse short"
    await ClockCycles(dut.clk, 5)                       # five whole pulses
    await Timer(1, unit="ns")
    dut.en.value = 0                                    # cleared while clk is high: this pulse stays whole
    await Timer(1, unit="ns")
    assert int(dut.gclk.value) == 1, "en cleared while clk is high cut the pulse"
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.en.value = 1                                    # a pulse of en in the low phase, gone before the edge
    await Timer(1, unit="ns")
    dut.en.value = 0
    await ClockCycles(dut.clk, 3)
    widths = [w for _, w in edges]
    assert len(edges) == 5, f"expected 5 gated pulses (the last in flight when en fell), got {len(edges)}: {edges}"
    assert all(w == 4000 for w in widths), f"gated pulses not whole clk pulses (4 ns): {widths}"
    steps = [b - a for (a, _), (b, _) in zip(edges, edges[1:])]
    assert all(s == 8000 for s in steps), f"gated pulses not on consecutive clk edges: {steps}"


@cocotb.test()
async def fifo_phase(dut):
    """Order, completeness and each entry's age at its read, through the crossing, for 14 phases of wclk
    over its whole period and a phase that drifts 0.6 ns after the start; rd_word against rd_data.

    The age of an entry at its read (the clk250 edge whose registers take it) less its write (the falling
    wclk edge) must lie between 2T and 3T (T = 4 ns, widened by the drift where it drifts): the margins
    of the crossing's safety argument, T or more to the entry's write and to its next one. rd_word must
    hold, from each clk125 edge to the next, the entry that rd_data gives the next clk125 edge. The read
    side leaves reset on a clk125 edge in half the runs and on the clk250 edge between two in the other, and
    the runs must see the first write reach the synchroniser before both kinds of clk250 edge."""
    from cocotb.utils import get_sim_time
    period_ps = 4000
    runs = [(100 + 280 * k, 0) for k in range(14)] + [(1900, 600)]
    sync_kinds = set()
    for run, (phase_ps, drift_ps) in enumerate(runs):
        first_sync = None
        dut.rrst.value = 1
        dut.wrst.value = 1
        dut.wclk.value = 0
        dut.clk250.value = 0
        dut.clk125.value = 0
        dut.din.value = 0
        state = {"n": 0, "stop": False, "k": 0}
        written = {}

        async def clocks():
            # clk125 rises with every other clk250 rising edge (k even) and falls with the ones between
            while not state["stop"]:
                dut.clk250.value = 1
                dut.clk125.value = 1 if state["k"] % 2 == 0 else 0
                await Timer(period_ps // 2, unit="ps")
                dut.clk250.value = 0
                await Timer(period_ps // 2, unit="ps")
                state["k"] += 1

        async def wclk():
            await Timer(phase_ps, unit="ps")
            k = 0
            while not state["stop"]:
                extra = drift_ps // 50 if (drift_ps and 20 <= k < 70) else 0
                dut.wclk.value = 1
                await Timer(150, unit="ps")
                dut.din.value = state["n"]          # des8: dout changes just after wclk rises
                state["n"] += 1
                await Timer(period_ps // 2 - 150 + extra, unit="ps")
                dut.wclk.value = 0                  # the ring writes din on this falling edge
                written.setdefault(state["n"] - 1, get_sim_time("ps"))
                await Timer(period_ps // 2, unit="ps")
                k += 1

        t1 = cocotb.start_soon(clocks())
        t2 = cocotb.start_soon(wclk())
        # as in celsi_logic, the read side leaves reset a clk250 edge after des_rst falls and the write
        # side two falling wclk edges after it, so that the first write comes after the read side's
        # release, on a clk250 edge of either kind as the phase varies
        await Timer(5 * period_ps, unit="ps")
        await RisingEdge(dut.clk250)
        if (state["k"] % 2 == 0) != (run % 2 == 0):
            await RisingEdge(dut.clk250)            # leave reset after a clk125 edge or after the middle one
        dut.rrst.value = 0
        dut.wrst.value = 0
        got = []
        ages = []
        words = 0
        for _ in range(100):
            await RisingEdge(dut.clk250)
            await ReadOnly()
            next_is_125 = state["k"] % 2 == 1       # the edge after this one is a clk125 edge
            if first_sync is None and int(dut.sync2.value) != 0:
                first_sync = next_is_125            # sync2 showed the first write before this kind of edge
                sync_kinds.add(first_sync)
            if int(dut.started.value):
                value = int(dut.rd_data.value)      # the entry that the next clk250 edge reads
                got.append(value)
                if value in written:
                    ages.append(get_sim_time("ps") + period_ps - written[value])
                if next_is_125:
                    assert int(dut.rd_word.value) == value, \
                        f"phase {phase_ps} ps: rd_word {int(dut.rd_word.value)} before a clk125 edge, rd_data {value}"
                    words += 1
            await Timer(1, unit="ps")
        state["stop"] = True
        await Timer(2 * period_ps, unit="ps")
        assert len(got) > 80 and words > 40, f"phase {phase_ps} ps: reading started late ({len(got)} words)"
        steps = [b - a for a, b in zip(got, got[1:])]
        assert all(s == 1 for s in steps), \
            f"phase {phase_ps} ps, drift {drift_ps} ps: words out of order or lost: {got[:12]} ..."
        assert len(ages) == len(got), f"phase {phase_ps} ps: an entry read that was never written"
        assert 2 * period_ps - drift_ps <= min(ages) and max(ages) <= 3 * period_ps + drift_ps, \
            f"phase {phase_ps} ps, drift {drift_ps} ps: ages at read {min(ages)} .. {max(ages)} ps, not 2T .. 3T"
    assert sync_kinds == {False, True}, \
        f"the first write reached sync2 before one kind of clk250 edge only ({sync_kinds}): the start's wait untested"


@cocotb.test()
async def train_point(dut):
    """train_point: each bit fails on an error sliced inside its window and on none outside it, the
    result comes a fixed count of clocks after the window with its tag, can_go rises GUARD - 1 clocks
    after the window (a clock ahead of the sequencer's registered go), a watched point stops at its first watched bit's error (or, with watch_all, at its last one's), abort
    drops a point, a point at which rx_ok falls fails on every bit and the next one restarts the receiver
    and waits RESTART_WAIT more, go_rs restarts it too, and two points follow back to back."""
    PIPE, GUARD, RW = int(dut.PIPE.value), int(dut.GUARD.value), int(dut.RESTART_WAIT.value)
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    for name in ("go", "go_rs", "len", "settle", "watch", "watch_all", "judge", "tag", "err_num", "abort"):
        getattr(dut, name).value = 0
    dut.rx_ok.value = 1
    dut.rst.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst.value = 0
    words = {0: 8, 1: 32, 2: 64, 3: 128}

    async def point(length, settle, errs, tag=0, watch=0, watch_all=0, abort_at=None, clocks=None,
                    rx_low=(), go_rs=0, judge=0):
        """One point: go in the clock before t = 1; errs maps a slicing clock t (cnt) to {bit: count},
        presented at err_num PIPE clocks later; rx_ok is low in the clocks rx_low. Returns (t of res_v or
        None, res_fail, res_tag, t from which can_go stood); point.resync and
        point.restart list the clocks of resync_next and restart."""
        dut.len.value, dut.settle.value, dut.watch.value, dut.tag.value = length, settle, watch, tag
        dut.watch_all.value, dut.go_rs.value, dut.judge.value = watch_all, go_rs, judge
        dut.go.value = 1
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.go.value = 0
        dut.go_rs.value = 0
        got, can_from, t, rs, rst = None, None, 1, [], []
        for t in range(1, (clocks or 240) + 1):
            e = errs.get(t - PIPE, {})
            dut.err_num.value = sum(min(n, 31) << (5 * b) for b, n in e.items())
            dut.abort.value = int(abort_at == t)
            dut.rx_ok.value = int(t not in rx_low)
            await ReadOnly()
            if int(dut.can_go.value) and can_from is None:
                can_from = t
            if not int(dut.can_go.value):
                can_from = None
            if int(dut.res_v.value) and got is None:
                got = (t, int(dut.res_fail.value), int(dut.res_tag.value))
                point.any = int(dut.res_any.value)
            if int(dut.resync_next.value):
                rs.append(t)
            if int(dut.restart.value):
                rst.append(t)
            await FallingEdge(dut.clk)
            if got is not None and int(dut.idle.value) and t > 3 + RW + settle + words[length] + GUARD:
                break
        dut.err_num.value = 0
        dut.abort.value = 0
        dut.rx_ok.value = 1
        point.resync, point.restart = rs, rst
        if got is None:
            return None, None, None, can_from
        return got[0], got[1], got[2], can_from

    for length in (0, 1, 2, 3):
        for settle in (0, 3, 17):
            first = 3 + settle
            last = 2 + settle + words[length]
            # bit 0 just before the window, bit 1 at its first word, bit 2 at its last, bit 3 just after,
            # bit 4 in the middle, bits 5..7 none: the window is [first, last] and nothing else
            errs = {first - 1: {0: 1}, first: {1: 2}, last + 1: {3: 1}}
            errs.setdefault(last, {})[2] = 1
            errs.setdefault((first + last) // 2, {})[4] = 16
            tag = (length * 7 + settle) & 0x3F
            t_res, fail, rtag, can_from = await point(length, settle, errs, tag=tag)
            expect = (1 << 1) | (1 << 2) | (1 << 4)
            assert fail == expect, \
                f"len {length} settle {settle}: res_fail {fail:08b}, expected {expect:08b} (window {first}..{last})"
            assert rtag == tag, f"len {length} settle {settle}: tag {rtag}, expected {tag}"
            assert t_res == last + PIPE + 1, \
                f"len {length} settle {settle}: result at t = {t_res}, expected {last + PIPE + 1}"
            assert can_from == last + GUARD - 1, \
                f"len {length} settle {settle}: can_go from t = {can_from}, expected {last + GUARD - 1}"
            # the checkers resynchronise on the window's first word: it is at their input in clock
            # first + PIPE - 1 (its errors at err_num a clock later), resync_next a clock before that
            assert point.resync == [first + PIPE - 2], \
                f"len {length} settle {settle}: resync_next in clocks {point.resync}, expected [{first + PIPE - 2}]"
            assert point.restart == [], f"len {length} settle {settle}: a restart at {point.restart}"

    # early stop: watched bits 0 and 5 in a 128-word window, bit 0 failing first: the result comes with
    # the sample of its first error, and later errors are not waited for
    first = 3
    t_res, fail, _, _ = await point(3, 0, {first + 2: {0: 1}, first + 6: {5: 1}, first + 40: {7: 1}},
                                       watch=0b0010_0001)
    assert t_res == first + 2 + PIPE + 1 and fail == 0b0000_0001, \
        f"early stop: result at t = {t_res} (expected {first + 2 + PIPE + 1}), fail {fail:08b}"
    await ClockCycles(dut.clk, 2)
    assert int(dut.idle.value) == 1, "early stop: the engine not idle after its result"
    # watch_all: the result comes with the later watched bit's first error, an unwatched bit not waited for
    t_res, fail, _, _ = await point(3, 0, {first + 2: {0: 1}, first + 6: {5: 1}, first + 40: {7: 1}},
                                       watch=0b0010_0001, watch_all=1)
    assert t_res == first + 6 + PIPE + 1 and fail == 0b0010_0001, \
        f"watch_all: result at t = {t_res} (expected {first + 6 + PIPE + 1}), fail {fail:08b}"
    # watch_all with one watched bit failing: the whole window
    t_res, fail, _, _ = await point(2, 0, {first + 2: {0: 1}}, watch=0b0010_0001, watch_all=1)
    assert t_res == 2 + 64 + PIPE + 1 and fail == 1, f"watch_all, one bit failing: t = {t_res}, fail {fail:08b}"

    # res_any: a failed bit of the judge mask, whatever the watch
    for judge, expect in ((0b1000_0000, 1), (0b0100_0001, 0), (0b1100_0000, 1), (0, 0)):
        await point(0, 0, {3 + 5: {7: 1}}, judge=judge)
        assert point.any == expect, f"res_any with judge {judge:08b}: {point.any}, expected {expect}"

    # abort in the window: no result, idle after
    t_res, *_ = await point(1, 0, {4: {1: 1}}, abort_at=5, clocks=60)
    assert t_res is None, f"abort: a result came at t = {t_res}"
    assert int(dut.idle.value) == 1, "abort: the engine not idle"

    # the lost clock: rx_ok low for a clock inside the window fails every bit; the next point restarts
    # the receiver at its t = 1 and counts RESTART_WAIT clocks later; the one after that restarts nothing
    t_res, fail, *_ = await point(0, 2, {}, rx_low=(9,))
    assert fail == 0xFF and t_res == 2 + 2 + 8 + PIPE + 1, f"lost clock: fail {fail:08b} at t = {t_res}"
    t_res, fail, *_ = await point(0, 2, {3 + 2 + RW: {3: 1}, 2 + 2 + RW: {4: 1}})
    assert point.restart == [1], f"after the lost clock: restart in clocks {point.restart}, expected [1]"
    assert fail == 1 << 3 and t_res == 2 + RW + 2 + 8 + PIPE + 1, \
        f"after the lost clock: fail {fail:08b} at t = {t_res} (window from {3 + 2 + RW})"
    t_res, fail, *_ = await point(0, 2, {})
    assert point.restart == [] and fail == 0, f"a point after the restart: restart {point.restart}, fail {fail:08b}"
    # rx_ok low just before the history word is not this point's (the restart's own wait)
    t_res, fail, *_ = await point(0, 2, {}, rx_low=(3,))
    assert fail == 0, f"rx_ok low before the point's words: fail {fail:08b}"
    # go_rs: a restart at t = 1 and the wait, with no lost clock before
    t_res, fail, *_ = await point(0, 0, {}, go_rs=1)
    assert point.restart == [1] and t_res == 2 + RW + 8 + PIPE + 1, \
        f"go_rs: restart {point.restart}, result at t = {t_res}"

    # two points back to back (the second at can_go): both results, in order, each its own window
    dut.len.value, dut.settle.value, dut.watch.value = 0, 0, 0
    results, goes = [], [0]
    dut.tag.value = 1
    dut.go.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.go.value = 0
    for t in range(1, 60):
        # one clock an iteration (from a falling edge, the rising edge in its second half); point 1's
        # count is t, point 2's t - goes[1] (goes[1]: the clock in which its go stands)
        e, s1 = 0, t - PIPE
        if s1 == 10:
            e |= 1 << 0                         # point 1's last word, bit 0
        if len(goes) > 1 and s1 - goes[1] == 3:
            e |= 1 << 5                         # point 2's first word, bit 1
        if len(goes) > 1 and s1 - goes[1] == 2:
            e |= 1 << 10                        # bit 2, a word before point 2's window: never counted
        dut.err_num.value = e
        await ReadOnly()
        if int(dut.res_v.value):
            results.append((int(dut.res_tag.value), int(dut.res_fail.value)))
        can = int(dut.can_go.value)
        await FallingEdge(dut.clk)
        dut.go.value = 0
        if can and len(goes) == 1 and t >= 2:
            dut.tag.value = 2
            dut.go.value = 1                    # stands in clock t + 1, point 2's t = 1 in clock t + 2
            goes.append(t + 1)
    dut.go.value = 0
    dut.err_num.value = 0
    assert goes[1] == 10 + GUARD, f"pipelined: the second go in clock {goes[1]}, expected {10 + GUARD}"
    assert results == [(1, 0b1), (2, 0b10)], f"pipelined: results {results}, goes {goes}"


@cocotb.test()
async def tx_order(dut):
    """tx_16to8: a word presented in a clk125 cycle leaves as its low half on ser_d from the clk250 edge
    that ends that cycle, and its high half from the middle edge after."""
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    dut.rst125.value = 1
    dut.rst250.value = 1
    dut.word_next.value = 0
    await ClockCycles(dut.clk125, 2)
    dut.rst125.value = 0
    dut.rst250.value = 0
    words = [(0x1234 + 0x1111 * k) & 0xFFFF for k in range(6)]
    presented = []           # the clk125 edge (ns) that starts the cycle in which word k is presented
    out = {}                 # clk250 edge (ns) -> ser_d's bit 0 byte after it

    async def drive():
        for w in words:
            await RisingEdge(dut.clk125)
            presented.append(get_sim_time("ns"))
            await Timer(1, unit="ns")
            dut.word_next.value = sum(w << (16 * i) for i in range(8))

    cocotb.start_soon(drive())
    for _ in range(20):
        await RisingEdge(dut.clk250)
        edge = get_sim_time("ns")
        await ReadOnly()
        out[edge] = int(dut.ser_d.value) & 0xFF
        await Timer(1, unit="ns")
    for k, w in enumerate(words):
        t = presented[k] + 8
        got = (out.get(t), out.get(t + 4))
        assert got == (w & 0xFF, w >> 8), \
            f"word {k} ({w:04x}, presented from {presented[k]} ns): ser_d {got} after {t} and {t + 4} ns, " \
            f"expected ({w & 0xFF}, {w >> 8})"
    assert int(dut.stb_q.value) == 0b0101, "the strobe pattern must be q0..q3 = 1 0 1 0"


@cocotb.test()
async def rx_slip(dut):
    """rx_8to16: slip s puts bits s + 1 .. s + 16 of the 32 latest (oldest first) into the word.

    Each data bit carries its own PRBS7 (its own seed), one 8-bit entry a clk250 edge: on rd before the
    edge between two clk125 edges, on rd_w before a clk125 edge, and random bits on the other port
    then, so that each register must take its own port at its own edge. Each bit's slip changes in every
    clk125 cycle, (7 c + 3 i) mod 16 in cycle c, set just after a clk125 edge, so that every slip 0..15 is
    met on every bit and each word is checked against the slip set in the cycle before its edge."""
    import random
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    dut.rst125.value = 1
    dut.rd.value = 0
    dut.rd_w.value = 0
    dut.slip.value = 0
    await ClockCycles(dut.clk125, 2)
    dut.rst125.value = 0
    rng = random.Random(3)
    seeds = [0x7F, 0x3C, 0x55, 0x0F, 0x66, 0x19, 0x4A, 0x71]
    n_entries = 100
    streams = [[int(b) for b in prbs.prbs7(8 * n_entries, seed)] for seed in seeds]
    slips = [0] * 8
    cycle = 0
    change = False
    checked = set()
    words_checked = 0
    next_is_125 = False            # the clk250 edge after the first falling edge is the middle one
    for j in range(n_entries):
        await FallingEdge(dut.clk250)
        entry = sum(sum(b << k for k, b in enumerate(streams[i][8 * j:8 * j + 8])) << (8 * i)
                    for i in range(8))
        noise = rng.getrandbits(64)
        dut.rd.value = noise if next_is_125 else entry
        dut.rd_w.value = entry if next_is_125 else noise
        if change:
            cycle += 1
            slips = [(7 * cycle + 3 * i) % 16 for i in range(8)]
            dut.slip.value = sum(s << (4 * i) for i, s in enumerate(slips))
            change = False
        await RisingEdge(dut.clk250)
        assert (int(dut.clk125.value) == 1) == next_is_125, "the test lost the clk125 phase"
        next_is_125 = not next_is_125
        if int(dut.clk125.value) != 1:
            continue
        await ReadOnly()
        word = int(dut.word.value)
        if j >= 5:
            # the window at this edge: entries j-3 .. j of each bit (rd_w = entry j, still at the input)
            for i in range(8):
                win = streams[i][8 * (j - 3):8 * (j + 1)]
                expected = sum(b << k for k, b in enumerate(win[slips[i] + 1:slips[i] + 17]))
                got = (word >> (16 * i)) & 0xFFFF
                assert got == expected, \
                    f"bit {i}, slip {slips[i]}, entry {j}: word {got:04x}, expected {expected:04x}"
                checked.add((i, slips[i]))
            words_checked += 1
        await Timer(1, unit="ns")
        change = True
    assert len(checked) == 8 * 16 and words_checked >= 40, \
        f"{len(checked)} (bit, slip) pairs and {words_checked} words checked"


# ---- the emulations' wclk at a lost code --------------------------------------------------------------

LOST_PHASE_PS = 1625              # the run's phase of wclk
RESUMED_PHASE_PS = 625            # the first clk_e edge after T_b (0.165 ns) and WCLK_AFTER_CLKE_S (0.46 ns)


async def _lost_clock_run(dut, make_emulation):
    """Drive the pins around an emulation (make_emulation(dut)): des_rst released, delay code 16, then 30
    for ten clk250 periods, 16 again, then 30 at setting 1, then 16 at setting 0 and a des_rst pulse
    there; returns the times (ps)
    of wclk's rising edges and of des_d's changes, the instants (ps) of the clk250 edges at which code 30
    and code 16 reach the pins (T_a, T_b), the stretch of the setting-1 code and of the pulse's release,
    and the emulation."""
    import lane_emul
    Clock(dut.clk250, 4, unit="ns", impl="gpi").start()
    dut.des_rst.value = 1
    dut.ser_d.value = 0
    dut.vref_code.value = sum(32 << (6 * i) for i in range(8))
    dut.delay_code.value = 16
    dut.trim_setting.value = 0
    await Timer(1, unit="ns")
    emu = make_emulation(dut)
    emu.start()
    edges, changes = [], []

    async def watch_wclk():
        while True:
            await RisingEdge(dut.wclk)
            edges.append(get_sim_time(unit="ps"))

    async def watch_des_d():
        while True:
            await dut.des_d.value_change
            changes.append(get_sim_time(unit="ps"))

    cocotb.start_soon(watch_wclk())
    cocotb.start_soon(watch_des_d())

    async def after_edge(cycles):
        await ClockCycles(dut.clk250, cycles)
        edge = get_sim_time(unit="ps")
        await Timer(1, unit="ns")
        return edge

    await after_edge(8)
    dut.des_rst.value = 0
    t_a = await after_edge(30) + 4000        # code 30 is pushed at the next clk250 edge
    dut.delay_code.value = 30
    t_b = await after_edge(10) + 4000
    dut.delay_code.value = 16
    setting_from = await after_edge(12) + 4000
    dut.trim_setting.value = 1
    dut.delay_code.value = 30
    setting_to = await after_edge(12)
    dut.trim_setting.value = 0                # back to code 16 at setting 0: the release's phase holds there
    dut.delay_code.value = 16
    await after_edge(4)
    dut.des_rst.value = 1
    await after_edge(3)
    dut.des_rst.value = 0
    release = get_sim_time(unit="ps")
    await ClockCycles(dut.clk250, 12)
    return {"edges": edges, "changes": changes, "t_a": t_a, "t_b": t_b, "setting_from": setting_from,
            "setting_to": setting_to, "release": release, "emu": emu}


def _on_phase(times, phase_ps, slack_ps=2):
    return all(min((t - phase_ps) % 4000, 4000 - (t - phase_ps) % 4000) <= slack_ps for t in times)


def _check_lost_clock(run, moves_with_setting):
    edges, t_a, t_b = run["edges"], run["t_a"], run["t_b"]
    before = [t for t in edges if t < t_a]
    assert len(before) >= 20 and _on_phase(before, LOST_PHASE_PS), f"edges before the lost code: {before}"
    assert abs(before[-1] - (t_a - 4000 + LOST_PHASE_PS)) <= 2, \
        f"the last edge before the lost code at {before[-1]} ps, expected {t_a - 4000 + LOST_PHASE_PS}"
    stopped = [t for t in edges if before[-1] < t < t_b]
    assert not stopped, f"wclk rose at {stopped} ps while the clock was lost ({t_a} .. {t_b} ps)"
    after = [t for t in edges if t_b <= t < run["setting_from"]]
    assert after and abs(after[0] - (t_b + RESUMED_PHASE_PS)) <= 2, \
        f"the first edge after the clock's return at {after[:1]} ps, expected {t_b + RESUMED_PHASE_PS}"
    assert _on_phase(after, RESUMED_PHASE_PS) and all(b - a == 4000 for a, b in zip(after, after[1:])), \
        f"edges after the return: {after}"
    held = [t for t in run["changes"] if before[-1] + 200 < t < t_b + RESUMED_PHASE_PS]
    assert not held, f"des_d changed at {held} ps while wclk was stopped"
    other = [t for t in edges if run["setting_from"] <= t < run["setting_to"]]
    assert len(other) >= 10 and all(b - a < 6000 for a, b in zip(other, other[1:])), \
        f"code 30 at setting 1 (no lost code) stopped wclk: {other}"
    if not moves_with_setting:
        assert _on_phase(other, RESUMED_PHASE_PS), f"edges at setting 1: {other}"
    released = [t for t in edges if t > run["release"]]
    assert len(released) >= 6 and _on_phase(released, LOST_PHASE_PS), f"edges after des_rst: {released}"
    assert run["emu"].stops == 1, f"{run['emu'].stops} stops, expected one"


@cocotb.test()
async def lost_clock_lane(dut):
    """LaneEmulator's wclk at the model's lost codes (the module docstring)."""
    from pathlib import Path
    import lane_emul
    from celsi import training
    params = Path(training.ROOT) / "tests" / "cases" / "model_params_tt_lost.json"
    model = training.make_model(params)
    assert [c for c in range(128) if lane_emul.lost_table(model)[c]] == [29, 30, 31]
    run = await _lost_clock_run(dut, lambda d: lane_emul.LaneEmulator(d, model, wclk_phase_ns=LOST_PHASE_PS / 1000))
    _check_lost_clock(run, moves_with_setting=True)


@cocotb.test()
async def lost_clock_table(dut):
    """TableLoopback's wclk at a table's lost codes (the module docstring)."""
    import table_loop
    table = {"windows": [[[[0, 63]] for _ in range(32)] for _ in range(8)],
             "lost_codes": [[28, 29, 30, 31], [], [], []]}
    run = await _lost_clock_run(dut, lambda d: table_loop.TableLoopback(d, table, seed=1,
                                                                       wclk_phase_ns=LOST_PHASE_PS / 1000))
    _check_lost_clock(run, moves_with_setting=False)
