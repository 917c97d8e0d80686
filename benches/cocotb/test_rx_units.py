"""cocotb unit tests of the receive path's e1 on clk125 (rx_8to16 with E1_CLK125 = 1 and the crossing's
rd_mid), run by tests/test_rx_rtl.py, which builds each toplevel in Icarus.
  rx_slip_mid   rx_8to16 #(.E1_CLK125(1)), BITS from the build: slip s takes bits s + 1 .. s + 16 of the
                32 latest received bits, for every slip 0..15 and each lane its own slip, each register
                from its own read port at its own edge: before each clk125 edge rd_w carries entry j and
                rd_mid entry j + 1 (the middle edge's after it), before each middle clk250 edge both carry
                random bits, and rd random bits always; a slip change shows on the next clk125 edge. With
                BITS = 9 the steering is at map none (st_un = 9'h100, st_dn = 0): the words are the lanes'.
  mid_phase     rx_cdc_fifo: rd_mid before each clk125 edge, once started, is the entry that rd_data gives
                the middle edge after it, at 14 phases of wclk over its period and at phases near a write
                racing the synchroniser's sample with the phase drifting 0.5 ns either way after the start;
                the entry rd_mid gives a clk125 edge was written T - 0.5 ns to 2T + 0.5 ns before it and is
                written again 2T - 0.5 ns or more after it (T = 4 ns), the margins of the crossing's header.
  pair_same     rx_pair (tests/test_rx_rtl.py writes it: one rx_cdc_fifo into two rx_8to16 of BITS lanes,
                E1_CLK125 = 1 and 0, on the same slips and repair selects): random des8 words, each lane's
                slip changing every clk125 cycle ((7 c + 3 i) mod 16) and, with BITS = 9, the repair map
                stepping over 0..8; at the same phases and drifts as mid_phase, with the read side leaving
                reset after a clk125 edge and after the middle edge in turn: from the third word after the
                crossing's start on, word_new equals word_old, bit for bit, at every clk125 edge, every
                slip met on every lane; the second word equals it on each lane whose slip is 7 or more.
"""

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from celsi import prbs

T_PS = 4000
# (phase of wclk's first rising edge after clk250's, ps; drift after the start, ps): the crossing's 14
# phases over the period, and phases whose falling wclk edges lie just after or just before clk250's
# (a write racing the synchroniser's sample) drifting 0.5 ns either way
PHASES = [(100 + 280 * k, 0) for k in range(14)] + \
         [(2030, -500), (2030, 500), (1990, -500), (1990, 500), (1780, 500), (2340, -500)]


def _bits():
    return int(os.environ.get("RX_BITS", "8"))


@cocotb.test()
async def rx_slip_mid(dut):
    bits = _bits()
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    dut.rst125.value = 1
    dut.rd.value = 0
    dut.rd_w.value = 0
    dut.rd_mid.value = 0
    dut.slip.value = 0
    dut.st_un.value = 1 << (bits - 1) if bits == 9 else 0
    dut.st_dn.value = 0
    await ClockCycles(dut.clk125, 2)
    dut.rst125.value = 0
    rng = random.Random(5)
    seeds = [0x7F, 0x3C, 0x55, 0x0F, 0x66, 0x19, 0x4A, 0x71, 0x2B][:bits]
    n_entries = 101
    streams = [[int(b) for b in prbs.prbs7(8 * n_entries, seed)] for seed in seeds]

    def entry(j):
        return sum(sum(b << k for k, b in enumerate(streams[i][8 * j:8 * j + 8])) << (8 * i) for i in range(bits))

    slips = [0] * bits
    cycle = 0
    change = False
    checked = set()
    words_checked = 0
    next_is_125 = False            # the clk250 edge after the first falling edge is the middle one
    for j in range(n_entries - 1):
        await FallingEdge(dut.clk250)
        dut.rd.value = rng.getrandbits(8 * bits)
        if next_is_125:
            dut.rd_w.value = entry(j)
            dut.rd_mid.value = entry(j + 1)
        else:
            dut.rd_w.value = rng.getrandbits(8 * bits)
            dut.rd_mid.value = rng.getrandbits(8 * bits)
        if change:
            cycle += 1
            slips = [(7 * cycle + 3 * i) % 16 for i in range(bits)]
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
            # the window at this edge: entries j-3 .. j of each lane (rd_w = entry j)
            for i in range(bits):
                win = streams[i][8 * (j - 3):8 * (j + 1)]
                expected = sum(b << k for k, b in enumerate(win[slips[i] + 1:slips[i] + 17]))
                got = (word >> (16 * i)) & 0xFFFF
                assert got == expected, \
                    f"lane {i}, slip {slips[i]}, entry {j}: word {got:04x}, expected {expected:04x}"
                checked.add((i, slips[i]))
            words_checked += 1
        await Timer(1, unit="ns")
        change = True
    assert len(checked) == bits * 16 and words_checked >= 40, \
        f"{len(checked)} (lane, slip) pairs and {words_checked} words checked"


def _clocks(dut, state):
    """clk250 and clk125 (rising with every other clk250 rising edge, k even), until state['stop']."""
    async def run():
        while not state["stop"]:
            dut.clk250.value = 1
            dut.clk125.value = 1 if state["k"] % 2 == 0 else 0
            await Timer(T_PS // 2, unit="ps")
            dut.clk250.value = 0
            await Timer(T_PS // 2, unit="ps")
            state["k"] += 1
    return run()


def _wclk(dut, state, phase_ps, drift_ps, word_of, written):
    """wclk from phase_ps on, des8's word (word_of(n) for the n-th) changing 150 ps after each rise and
    written by the ring on each fall; the phase drifts by drift_ps in all over writes 20 .. 69."""
    async def run():
        await Timer(phase_ps, unit="ps")
        k = 0
        while not state["stop"]:
            extra = drift_ps // 50 if (drift_ps and 20 <= k < 70) else 0
            dut.wclk.value = 1
            await Timer(150, unit="ps")
            dut.din.value = word_of(state["n"])
            state["n"] += 1
            await Timer(T_PS // 2 - 150 + extra, unit="ps")
            dut.wclk.value = 0
            written.setdefault(state["n"] - 1, get_sim_time("ps"))
            await Timer(T_PS // 2, unit="ps")
            k += 1
    return run()


async def _leave_reset(dut, state, run):
    """As in celsi_logic: the read side leaves reset with the write side, after a clk125 edge in even
    runs and after the middle edge in odd ones."""
    await Timer(5 * T_PS, unit="ps")
    await RisingEdge(dut.clk250)
    if (state["k"] % 2 == 0) != (run % 2 == 0):
        await RisingEdge(dut.clk250)
    dut.rrst.value = 0
    dut.wrst.value = 0


@cocotb.test()
async def mid_phase(dut):
    for run, (phase_ps, drift_ps) in enumerate(PHASES):
        dut.rrst.value = 1
        dut.wrst.value = 1
        dut.wclk.value = 0
        dut.clk250.value = 0
        dut.clk125.value = 0
        dut.din.value = 0
        state = {"n": 0, "stop": False, "k": 0}
        written = {}
        cocotb.start_soon(_clocks(dut, state))
        cocotb.start_soon(_wclk(dut, state, phase_ps, drift_ps, lambda n: n, written))
        await _leave_reset(dut, state, run)
        pending = None              # rd_mid before the last clk125 edge, and that edge's time
        compared = 0
        taken = []                  # (entry, the clk125 edge at which rd_mid gave it)
        for _ in range(100):
            # on clk250's falling edges, half a period before the next rising one: each entry that a read
            # gives that edge was written T - 0.5 ns or more before the edge
            await FallingEdge(dut.clk250)
            await ReadOnly()
            edge = get_sim_time("ps") + T_PS // 2
            next_is_125 = state["k"] % 2 == 1       # the next rising edge is a clk125 edge
            if not int(dut.started.value):
                continue
            if next_is_125:
                pending = (int(dut.rd_mid.value), edge)
            elif pending is not None:
                mid, at = pending
                value = int(dut.rd_data.value)      # the entry that the middle edge after that edge reads
                assert mid == value, \
                    f"phase {phase_ps} ps, drift {drift_ps} ps: rd_mid {mid} before the clk125 edge at " \
                    f"{at} ps, rd_data {value} before the middle edge after it"
                compared += 1
                taken.append((value, at))
                pending = None
        await Timer(5 * T_PS, unit="ps")       # the next writes of the last entries taken
        state["stop"] = True
        await Timer(2 * T_PS, unit="ps")
        slack = abs(drift_ps)
        ages = [at - written[value] for value, at in taken if value in written and value + 4 in written]
        agains = [written[value + 4] - at for value, at in taken if value in written and value + 4 in written]
        assert compared > 40 and len(ages) == compared, \
            f"phase {phase_ps} ps: {compared} clk125 edges compared, {len(ages)} with both writes known"
        dut._log.info(f"phase {phase_ps} ps, drift {drift_ps} ps: rd_mid's entries written {min(ages)} .. "
                      f"{max(ages)} ps before the clk125 edge, written again {min(agains)} .. {max(agains)} ps after")
        assert T_PS - slack <= min(ages) and max(ages) <= 2 * T_PS + slack, \
            f"phase {phase_ps} ps, drift {drift_ps} ps: rd_mid's entries written {min(ages)} .. {max(ages)} ps " \
            f"before the clk125 edge, not T .. 2T"
        assert min(agains) >= 2 * T_PS - slack, \
            f"phase {phase_ps} ps, drift {drift_ps} ps: an entry of rd_mid written again {min(agains)} ps after " \
            f"the clk125 edge that takes it"


@cocotb.test()
async def pair_same(dut):
    bits = _bits()
    rng = random.Random(11)
    covered = set()
    for run, (phase_ps, drift_ps) in enumerate(PHASES):
        dut.rrst.value = 1
        dut.wrst.value = 1
        dut.rst125.value = 1
        dut.wclk.value = 0
        dut.clk250.value = 0
        dut.clk125.value = 0
        dut.din.value = 0
        dut.slip.value = 0
        dut.st_un.value = 1 << 8 if bits == 9 else 0
        dut.st_dn.value = 0
        state = {"n": 0, "stop": False, "k": 0}
        data = [rng.getrandbits(8 * bits) for _ in range(200)]
        cocotb.start_soon(_clocks(dut, state))
        cocotb.start_soon(_wclk(dut, state, phase_ps, drift_ps, lambda n: data[n % len(data)], {}))
        await Timer(3 * T_PS, unit="ps")
        dut.rst125.value = 0
        await _leave_reset(dut, state, run)
        after = None                # clk125 edges since the crossing's start (None: not started)
        cycle = 0
        equal = 0
        m = 8                       # the repair map of the selects set before the next clk125 edge
        for _ in range(110):
            await RisingEdge(dut.clk250)
            if int(dut.clk125.value) != 1:
                continue
            await ReadOnly()
            slips = [(int(dut.slip.value) >> (4 * i)) & 15 for i in range(bits)]
            new, old = int(dut.word_new.value), int(dut.word_old.value)
            if after is not None:
                after += 1
                for i in range(bits):
                    # the lane whose aligned word index i took at this edge (the steering, map m)
                    lane = i if bits == 8 else (m if i == 8 else i if i < m else i + 1)
                    a, b = (new >> (16 * i)) & 0xFFFF, (old >> (16 * i)) & 0xFFFF
                    if after >= 3 or (after == 2 and slips[lane] >= 7):
                        assert a == b, \
                            f"phase {phase_ps} ps, drift {drift_ps} ps, word {after} after the start, index {i} " \
                            f"(lane {lane}, slip {slips[lane]}, map {m}): word_new {a:04x}, word_old {b:04x}"
                    if after >= 3:
                        covered.add((lane, slips[lane]))
                equal += after >= 3
            elif int(dut.started.value):
                after = 0           # the crossing started on this clk125 edge
            # the next slips and map, set after this edge (a change shows on the next clk125 edge)
            await Timer(1000, unit="ps")
            cycle += 1
            dut.slip.value = sum(((7 * cycle + 3 * i) % 16) << (4 * i) for i in range(bits))
            if bits == 9:
                m = (cycle // 3) % 9
                dut.st_un.value = 1 << m
                dut.st_dn.value = sum(1 << j for j in range(9) if j > m)
        state["stop"] = True
        await Timer(2 * T_PS, unit="ps")
        assert equal > 30, f"phase {phase_ps} ps: {equal} words compared (the crossing started late)"
    assert len(covered) == 16 * bits, f"{len(covered)} (lane, slip) pairs compared, not {16 * bits}"
