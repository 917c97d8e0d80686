"""cocotb unit tests of the logic's blocks against Python references (run by tests/test_logic.py).

Each test names its toplevel; tests/test_logic.py builds that module alone and runs the test.
  prbs_gen    prbs7_gen16 (SEED 7'h7F): its word_next, word after word from reset, against celsi.prbs.prbs7
              from state 0x7F
  prbs_chk    prbs7_chk16: it locks on clean PRBS7 words and then counts one error a flipped bit (one
              and three in a word), a resynchronisation on a clean word costs nothing, a one-bit slip
              loses the lock once and it relocks with no error after, all-zero and all-one words
              count errors and never lock
  fifo_phase  rx_cdc_fifo: words 0, 1, 2 ... written on wclk come out on clk250 in order (rd_data, and
              the entry that rsel_next named an edge before the same), none lost
              or repeated, for wclk phases over the whole period and a phase that drifts 0.6 ns
              after start
  edge_search edge_search: on a made-up window [lo, hi] of passing codes, the low and high edges
              are found from guesses below, inside and above the window; a closed window ends closed
  tx_order    tx_16to8: each word (presented a clk125 cycle ahead) leaves as its low half, then its high
              half, on ser_d; the strobe's 1010
  rx_slip     rx_8to16: slip s takes bits s + 1 .. s + 16 of the 32 latest received bits (rd, and the
              ring's entry that rsel_next names, carry the same entry, as the crossing gives them)
"""

import cocotb
from cocotb.clock import Clock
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
    dut.resync.value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst.value = 0
    bits = list(prbs.prbs7(16 * 80, 0x55))
    # the stream: words 0..59 as sent, with one bit flipped in word 20 and three in word 26; from word
    # 40 on the stream slips by one bit (a bit lost); then four all-zero and four all-one words
    flips = {(20, 5), (26, 1), (26, 8), (26, 14)}
    stream = bits[:16 * 40] + bits[16 * 40 + 1:16 * 60 + 1]
    words = [sum(int(b) << k for k, b in enumerate(stream[16 * j:16 * j + 16])) for j in range(60)]
    for j, k in flips:
        words[j] ^= 1 << k
    words += [0] * 4 + [0xFFFF] * 4
    seen = []
    for j, w in enumerate(words):
        await FallingEdge(dut.clk)
        dut.word.value = w
        dut.resync.value = int(j == 33)          # a resynchronisation on a clean word while locked
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append((int(dut.err_num.value), int(dut.locked.value), int(dut.lol.value),
                     int(dut.err_locked.value)))
    errs = [e for e, _, _, _ in seen]
    locked = [lk for _, lk, _, _ in seen]
    lols = [lo for _, _, lo, _ in seen]
    assert errs[0] > 0 and not locked[0], "the first word (an all-zero history) must count errors, unlocked"
    assert all(locked[j] for j in range(2, 40)), f"not locked on clean PRBS7 words: {locked[:40]}"
    assert errs[20] == 1 and seen[20][3] == 1, f"one flipped bit after lock must count 1, got {errs[19:22]}"
    assert errs[26] == 3, f"three flipped bits in a word must count 3, got {errs[26]}"
    others = [errs[j] for j in range(2, 40) if j not in (20, 26)]
    assert all(e == 0 for e in others), f"errors on clean locked words: {errs[2:40]}"
    assert errs[33] == 0 and locked[33], "a resynchronisation on a clean word costs no error and relocks"
    assert sum(lols[40:60]) == 1 and any(lols[40:44]), f"a one-bit slip must lose the lock once, soon: {lols[40:60]}"
    assert all(locked[j] for j in range(48, 60)) and all(e == 0 for e in errs[48:60]), \
        f"no relock after the slip: {locked[40:60]} {errs[40:60]}"
    assert all(e >= 1 for e in errs[60:64]) and not any(locked[61:64]), f"all-zero words: {errs[60:64]}"
    assert all(e >= 1 for e in errs[64:68]) and not any(locked[64:68]), f"all-one words: {errs[64:68]}"


@cocotb.test()
async def fifo_phase(dut):
    """Order and completeness through the crossing for 14 phases of wclk and a drifting one."""
    period_ps = 4000
    for run, phase_ps in enumerate(list(range(100, 4000, 300)) + [1900]):
        drift_ps = 600 if run == 14 else 0
        dut.rrst.value = 1
        dut.wrst.value = 1
        dut.wclk.value = 0
        dut.clk250.value = 0
        dut.din.value = 0
        state = {"n": 0, "stop": False}

        async def clk250():
            while not state["stop"]:
                dut.clk250.value = 1
                await Timer(period_ps // 2, unit="ps")
                dut.clk250.value = 0
                await Timer(period_ps // 2, unit="ps")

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
                dut.wclk.value = 0
                await Timer(period_ps // 2, unit="ps")
                k += 1

        t1 = cocotb.start_soon(clk250())
        t2 = cocotb.start_soon(wclk())
        await Timer(5 * period_ps, unit="ps")
        dut.wrst.value = 0
        await RisingEdge(dut.clk250)
        dut.rrst.value = 0
        got = []
        prev_sel = 0
        for _ in range(100):
            await RisingEdge(dut.clk250)
            await ReadOnly()
            if int(dut.started.value):
                got.append(int(dut.rd_data.value))
                sel = int(dut.rsel_next.value)   # the select for the cycle after this edge
                if prev_sel:
                    e = prev_sel.bit_length() - 1
                    entry = (int(dut.entries.value) >> (64 * e)) & ((1 << 64) - 1)
                    assert entry == got[-1], "the entry that rsel_next named must be the one rd_data reads"
                prev_sel = sel
            await Timer(1, unit="ps")
        state["stop"] = True
        await Timer(2 * period_ps, unit="ps")
        assert len(got) > 80, f"phase {phase_ps} ps: reading started late ({len(got)} words)"
        steps = [b - a for a, b in zip(got, got[1:])]
        assert all(s == 1 for s in steps), \
            f"phase {phase_ps} ps, drift {drift_ps} ps: words out of order or lost: {got[:12]} ..."


@cocotb.test()
async def edge_search(dut):
    cocotb.start_soon(Clock(dut.clk, 8, unit="ns").start())
    dut.rst.value = 1
    dut.start.value = 0
    dut.result.value = 0
    for name in ("g", "kp_v", "kp", "pr", "mirror"):
        getattr(dut, name).value = 0
    getattr(dut, "pass").value = 0
    await ClockCycles(dut.clk, 2)
    dut.rst.value = 0

    async def run(window, guess, mirror, **kw):
        await FallingEdge(dut.clk)
        dut.g.value = guess
        dut.kp_v.value = kw.get("kp_v", 0)
        dut.kp.value = kw.get("kp", 0)
        dut.pr.value = kw.get("probe", 32)
        dut.mirror.value = mirror
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0
        tests = 0
        while int(dut.busy.value) and tests < 40:
            code = int(dut.code.value)
            getattr(dut, "pass").value = int(window is not None and window[0] <= code <= window[1])
            dut.result.value = 1
            await FallingEdge(dut.clk)
            dut.result.value = 0
            await FallingEdge(dut.clk)
            tests += 1
        return int(dut.edge_code.value), int(dut.closed.value), tests

    for window in [(0, 63), (12, 50), (20, 21), (0, 40), (33, 63)]:
        lo, hi = window
        for guess in sorted({0, max(lo - 3, 0), lo, min(lo + 2, hi), (lo + hi) // 2}):
            edge, closed, tests = await run(window, guess, 0, probe=(lo + hi) // 2)
            assert not closed and edge == lo, f"low edge of {window} from {guess}: {edge} (closed {closed})"
            assert tests <= 12, f"low edge of {window} from {guess}: {tests} tests"
        for guess in sorted({63, min(hi + 3, 63), hi, max(hi - 2, lo)}):
            edge, closed, tests = await run(window, guess, 1, kp_v=1, kp=lo)
            assert not closed and edge == hi, f"high edge of {window} from {guess}: {edge} (closed {closed})"
    # a tracked edge that stayed or moved up by one code costs two tests, down by one three
    edge, closed, tests = await run((10, 50), 10, 0, probe=30)
    assert (edge, closed, tests) == (10, 0, 2), f"edge stayed: {(edge, closed, tests)}"
    edge, closed, tests = await run((11, 50), 10, 0, probe=30)
    assert (edge, closed, tests) == (11, 0, 2), f"edge moved up by one: {(edge, closed, tests)}"
    edge, closed, tests = await run((9, 50), 10, 0, probe=30)
    assert (edge, closed, tests) == (9, 0, 3), f"edge moved down by one: {(edge, closed, tests)}"
    # closed window: ends closed
    edge, closed, tests = await run(None, 10, 0, probe=30)
    assert closed == 1, "a closed window must end closed"


@cocotb.test()
async def tx_order(dut):
    """tx_16to8: a word presented a clk125 cycle ahead leaves as its low half, then its high half."""
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    dut.rst125.value = 1
    dut.rst250.value = 1
    dut.word_next.value = 0
    await ClockCycles(dut.clk125, 2)
    dut.rst125.value = 0
    dut.rst250.value = 0
    words = [(0x1234 + 0x1111 * k) & 0xFFFF for k in range(6)]
    out = []

    async def drive():
        for w in words:
            await RisingEdge(dut.clk125)
            await Timer(1, unit="ns")
            dut.word_next.value = sum(w << (16 * i) for i in range(8))

    cocotb.start_soon(drive())
    for _ in range(20):   # the six words' twelve halves, from a word presented a clk125 cycle ahead
        await RisingEdge(dut.clk250)
        await ReadOnly()
        out.append(int(dut.ser_d.value) & 0xFF)
        await Timer(1, unit="ns")
    halves = [h for w in words for h in (w & 0xFF, w >> 8)]
    start = out.index(halves[0])
    assert out[start:start + len(halves)] == halves, f"ser_d words {out} do not carry {halves} in order"
    assert int(dut.stb_q.value) == 0b0101, "the strobe pattern must be q0..q3 = 1 0 1 0"


@cocotb.test()
async def rx_slip(dut):
    """rx_8to16: slip s puts bits s + 1 .. s + 16 of the 32 latest (oldest first) into the word."""
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    dut.rst125.value = 1
    dut.rst250.value = 1
    dut.rd.value = 0
    dut.entries.value = 0
    dut.rsel_next.value = 1   # the ring's entry 0 carries the entry read now
    dut.slip.value = 0
    await ClockCycles(dut.clk125, 2)
    dut.rst125.value = 0
    dut.rst250.value = 0
    stream = [int(b) for b in prbs.prbs7(8 * 64, 0x7F)]
    for slip in (0, 5, 15):
        dut.slip.value = sum(slip << (4 * i) for i in range(8))
        seen = []
        for j in range(40):
            await FallingEdge(dut.clk250)
            byte = sum(b << k for k, b in enumerate(stream[8 * j:8 * j + 8]))
            entry = sum(byte << (8 * i) for i in range(8))
            dut.rd.value = entry
            dut.entries.value = entry   # entry 0 of the ring, which rsel_next names: the same as rd
            await RisingEdge(dut.clk250)
            if int(dut.clk125.value) == 1:
                await ReadOnly()
                seen.append((j, int(dut.word.value) & 0xFFFF))
                await Timer(1, unit="ns")
        for j, word in seen[4:]:
            # the window at this edge: bytes j-3 .. j (rd = byte j, still at the register's input)
            win = stream[8 * (j - 3):8 * (j + 1)]
            expected = sum(b << k for k, b in enumerate(win[slip + 1:slip + 17]))
            assert word == expected, f"slip {slip}, byte {j}: word {word:04x}, expected {expected:04x}"
