"""cocotb unit tests of the lane repair in the byte logic (run by tests/test_repair_rtl.py).

Each test names its toplevel; tests/test_repair_rtl.py builds it (celsi_logic with BITS = 9 or 8) in
Icarus and runs the test.
  steer_maps     celsi_logic #(9), mission mode, no training: the map in use (celsi_regs.s map_r, forced
                 to m by the test, as a training's load would leave it) at every m = 0..8, the steering's
                 known answers both ways. Transmit: every data bit a distinct constant word; lane j's ser_d
                 bytes (low half on the clk125 edge, high half on the middle clk250 edge) must be data bit
                 j's word for j < m, data bit j - 1's for j > m, and lane m a PRBS7 stream (generator 8).
                 Receive: every lane's des8 word a distinct constant byte; with m = 8 the received words
                 W_j of lanes 0..8 are read (rx_data and the unused lane's word), and at each map data bit
                 i must read W_i for i < m, W_{i+1} for i >= m, the unused lane W_m; REPAIR's MAP reads m.
  map_at_end     celsi_logic #(9) on the loopback below (no dead lane): REPAIR written with FORCE and
                 MAP_SET 3 leaves MAP at 8; while the training runs MAP reads 8 and a REPAIR write is
                 ignored; at the end MAP reads 3 (the forced map taken at the load); mission words pass
                 through the steering; a REPAIR write after the end (FORCE, MAP_SET 5) leaves MAP at 3; a
                 training with FORCE cleared reads MAP 8 from its start on and ends at 8.
  regs_bits8     celsi_logic (BITS = 8, the default): 0x29 .. 0x2C read 0, REPAIR (0x2D) reads 16'h0800
                 (MAP none, no flag), writes to them change nothing (VREF_7, SLIP_7 and every other
                 register as before), STATUS [11:9] read 0.
  repair_case    celsi_logic #(9) on the loopback with the dead lanes of $REPAIR_DEAD (a comma list of
                 lanes, or empty) and, where $REPAIR_FORCE is set, REPAIR's FORCE with that MAP_SET: the
                 training's decision and retest: MAP, repaired, repair error, spare dead (REPAIR and STATUS
                 [11:9]) as $REPAIR_EXPECT gives them ("map,repaired,err,spare_dead"), BIT_TO and DEAD the
                 dead lanes, TRAIN_WC under 4000; the maps in use from the start to the end (celsi_regs's
                 map_use, watched every word clock: its runs of equal values) as $REPAIR_MAPS gives them
                 (e.g. "8,3" for a map taken, "8,3,8" for a retest that failed, "8" where no lane was
                 mapped out: no retest); where a map is taken, PRBS mode with every data bit's ERR_i 0 and
                 LOCK set, and mission words through the steering unchanged.
  bus16         celsi16_logic's bus: a write goes to each byte whose bus_byte bit is set (byte 0 alone,
                 byte 1 alone, both), a read takes byte 0 where bus_byte[0] is set, else byte 1, its data on
                 the clock after bus_rd and held; one broadcast write of CTRL starts both trainings on the
                 same clock.
The loopback (Loopback): ser_d looped back to des_d lane by lane (each 8-bit ser8 word comes out of the
lane's des8 three wclk edges later; wclk at the clk250 rate, WCLK_PHASE_NS after clk250's edges), each lane
passing inside a window of Vref codes (lane j: 14 + 2j .. 44 + 2j) and delay codes (4 .. 27) at every trim
setting and erring outside it (each bit flipped with probability 1/4), a dead lane putting out random
bits (an open microbump: the slicers decide on noise); one random.Random(seed) draws them all.
"""

import os
import random
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from celsi import prbs
from test_units import UnitBus      # celsi_regs's bus, on clk125 here

REG_CTRL, REG_STATUS, REG_BIT_TO, REG_TRAIN_WC, REG_LOCK = 0x00, 0x01, 0x03, 0x04, 0x07
REG_VREF, REG_SLIP, REG_ERR, REG_LOL, REG_DEAD = 0x08, 0x10, 0x18, 0x20, 0x28
REG_VREF_S, REG_SLIP_S, REG_ERR_S, REG_LOL_S, REG_REPAIR = 0x29, 0x2A, 0x2B, 0x2C, 0x2D
FORCE = 1 << 4
MAP_NONE = 8
MODE_MISSION, MODE_PRBS, MODE_TRAIN = 0, 1, 2
CTRL_START, CTRL_CLEAR = 1 << 2, 1 << 3
WCLK_PHASE_NS = 1.625
LOOP_WORDS = 3                # ser8 word -> des8 word, wclk edges
TRAIN_LIMIT_WC = 6000         # word clocks to wait for a training's end (a bound: the logic ends sooner)


def window(lane):
    """(vref_lo, vref_hi, delay_lo, delay_hi): the loopback's passing codes of a lane."""
    return 14 + 2 * lane, 44 + 2 * lane, 4, 27


class Loopback:
    """ser_d to des_d lane by lane with each lane's window and its dead lanes (the module docstring)."""

    def __init__(self, dut, lanes, dead=(), seed=1):
        self.dut = dut
        self.lanes = lanes
        self.dead = set(dead)
        self.rng = random.Random(seed)
        self.fifo = deque([0] * LOOP_WORDS)

    def start(self):
        cocotb.start_soon(self._tx())
        cocotb.start_soon(self._rx())

    def _word(self, ser, codes, delay):
        out = 0
        for lane in range(self.lanes):
            byte = (ser >> (8 * lane)) & 0xFF
            if lane in self.dead:
                byte = self.rng.getrandbits(8)
            else:
                lo, hi, d0, d1 = window(lane)
                if not (lo <= codes[lane] <= hi and d0 <= delay <= d1):
                    byte ^= self.rng.getrandbits(8) & self.rng.getrandbits(8)
            out |= byte << (8 * lane)
        return out

    async def _tx(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk250)
            await ReadOnly()
            code = int(dut.vref_code.value)
            codes = [(code >> (6 * j)) & 63 for j in range(self.lanes)]
            self.fifo.append(self._word(int(dut.ser_d.value), codes, int(dut.delay_code.value)))

    async def _rx(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.wclk)
            dut.des_d.value = self.fifo.popleft() if len(self.fifo) > LOOP_WORDS else self.fifo[0]


async def clocks_and_reset(dut, lanes):
    """clk125, clk250 (clk125 rising with every other clk250 rising edge), wclk free-running at its phase,
    reset held for four word clocks."""
    dut.rst.value = 1
    dut.tx_data.value = 0
    dut.des_d.value = 0
    dut.wclk.value = 0
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    await Timer(WCLK_PHASE_NS, unit="ns")
    cocotb.start_soon(Clock(dut.wclk, 4, unit="ns").start())
    bus = UnitBus(dut, "clk125")
    await ClockCycles(dut.clk125, 4)
    await FallingEdge(dut.clk125)
    dut.rst.value = 0
    await ClockCycles(dut.clk125, 40)          # des_rst's 16 word clocks and the crossing's start
    return bus


def data_word(i):
    """A distinct constant 16-bit word of data bit i (no two equal, none a shift of another's halves)."""
    return (0x1357 * (i + 1) + 0x0A0A * i) & 0xFFFF


def is_prbs7(bits):
    """bits (0/1 list) is a segment of the PRBS7 stream (any phase)."""
    ref = "".join(map(str, prbs.prbs7(127 * 2 + len(bits), 0x2B)))
    return "".join(map(str, bits)) in ref


async def tx_lane_words(dut, lanes, n):
    """n words a lane from ser_d: the low half taken just after a clk125 edge, the high half just after
    the middle clk250 edge; [lane][k] 16-bit words."""
    words = [[] for _ in range(lanes)]
    for _ in range(n):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        low = int(dut.ser_d.value)
        await RisingEdge(dut.clk250)
        await ReadOnly()
        high = int(dut.ser_d.value)
        for j in range(lanes):
            words[j].append(((low >> (8 * j)) & 0xFF) | (((high >> (8 * j)) & 0xFF) << 8))
    return words


async def rx_words(dut):
    """Each data bit's received word and the unused lane's (index 8), as the 8:16 stage's word register
    holds them."""
    await RisingEdge(dut.clk125)
    await ReadOnly()
    data = int(dut.rx_data.value)
    unused = (int(dut.u_rx.word.value) >> 128) & 0xFFFF
    return [(data >> (16 * i)) & 0xFFFF for i in range(8)] + [unused]


@cocotb.test()
async def steer_maps(dut):
    """The steering's known answers at every map 0..8, transmit and receive (the module docstring)."""
    lanes = 9
    bus = await clocks_and_reset(dut, lanes)
    tx = 0
    for i in range(8):
        tx |= data_word(i) << (16 * i)
    dut.tx_data.value = tx
    patterns = [0x01, 0x03, 0x07, 0x0F, 0x1F, 0x3F, 0x7F, 0x15, 0x2D]     # lane j's des8 byte
    des = 0
    for j in range(lanes):
        des |= patterns[j] << (8 * j)
    await RisingEdge(dut.wclk)
    dut.des_d.value = des
    await ClockCycles(dut.clk125, 8)
    base = await rx_words(dut)
    assert len(set(base)) == lanes, f"the lanes' received words are not distinct: {[hex(w) for w in base]}"
    assert await bus.read(REG_REPAIR) >> 8 & 0xF == MAP_NONE, "REPAIR's MAP after reset is not none"
    for m in range(9):
        await FallingEdge(dut.clk125)
        dut.u_regs.map_r.value = Force(m)
        await ClockCycles(dut.clk125, 4)
        got_map = (await bus.read(REG_REPAIR) >> 8) & 0xF
        assert got_map == m, f"map {m}: REPAIR's MAP reads {got_map}"
        # transmit
        words = await tx_lane_words(dut, lanes, 12)
        for j in range(lanes):
            if j == m:
                bits = [(w >> k) & 1 for w in words[j] for k in range(16)]
                assert is_prbs7(bits), f"map {m}: lane {j} (the unused lane) does not carry PRBS7: " \
                                       f"{[hex(w) for w in words[j][:4]]}"
                continue
            src = j if j < m else j - 1
            assert set(words[j]) == {data_word(src)}, \
                f"map {m}: lane {j} carries {sorted(set(hex(w) for w in words[j]))}, expected data bit {src}'s " \
                f"{data_word(src):#06x}"
        # receive
        got = await rx_words(dut)
        want = [base[i] if i < m else base[i + 1] for i in range(8)] + [base[m]]
        assert got == want, f"map {m}: received {[hex(w) for w in got]}, expected {[hex(w) for w in want]} " \
                            f"(lanes' words {[hex(w) for w in base]})"
    await FallingEdge(dut.clk125)
    dut.u_regs.map_r.value = Release()


async def wait_done(dut, bus, limit_wc=TRAIN_LIMIT_WC, poll=None):
    """Wait for the training's end (train_done), at most limit_wc word clocks; poll(bus) runs every 200
    word clocks while it is busy."""
    n = 0
    while True:
        await ClockCycles(dut.clk125, 50)
        n += 50
        if int(dut.train_done.value) and not int(dut.train_busy.value):
            return n
        assert n < limit_wc, f"training not done within {limit_wc} word clocks"
        if poll is not None and n % 200 == 0:
            await poll(bus)


async def start_training(dut, bus):
    await bus.write(REG_CTRL, MODE_TRAIN | CTRL_START)
    await ClockCycles(dut.clk125, 4)
    assert int(dut.train_busy.value), "training did not start"


async def mission_through(dut, n=40, seed=7):
    """Random mission words: rx_data must show the words sent, each data bit in its place, some word clocks
    later (the latency found on the first word and kept); returns the latency."""
    rng = random.Random(seed)
    sent = [rng.getrandbits(128) for _ in range(n)]
    got = []
    for k in range(n + 12):
        await FallingEdge(dut.clk125)
        dut.tx_data.value = sent[k] if k < n else 0
        await RisingEdge(dut.clk125)
        await ReadOnly()
        got.append(int(dut.rx_data.value))
    for lat in range(1, 12):
        if all(got[k + lat] == sent[k] for k in range(n)):
            return lat
    bad = [i for i in range(8) if not any(all(((got[k + lat] ^ sent[k]) >> (16 * i)) & 0xFFFF == 0
                                              for k in range(n)) for lat in range(1, 12))]
    raise AssertionError(f"mission words not through the steering; data bits wrong: {bad}")


@cocotb.test()
async def map_at_end(dut):
    """The map in use changes only at a training's start and end (the module docstring)."""
    lanes = 9
    bus = await clocks_and_reset(dut, lanes)
    Loopback(dut, lanes, seed=3).start()
    await bus.write(REG_REPAIR, FORCE | 3)
    rep = await bus.read(REG_REPAIR)
    assert rep & 0x1F == FORCE | 3 and (rep >> 8) & 0xF == MAP_NONE, \
        f"REPAIR after the write of FORCE | 3: {rep:#06x}, expected MAP_SET 3, FORCE, MAP 8"
    await start_training(dut, bus)
    maps = []

    async def poll(b):
        r = await b.read(REG_REPAIR)
        maps.append((r >> 8) & 0xF)
        await b.write(REG_REPAIR, FORCE | 6)             # ignored while busy
    wc = await wait_done(dut, bus, poll=poll)
    assert maps and all(m == MAP_NONE for m in maps), f"MAP while training: {maps}, expected 8 throughout"
    rep = await bus.read(REG_REPAIR)
    assert rep & 0x1F == FORCE | 3, f"REPAIR's MAP_SET / FORCE changed by a write while busy: {rep:#06x}"
    assert (rep >> 8) & 0xF == 3, f"MAP after the forced training: {(rep >> 8) & 0xF}, expected 3 ({rep:#06x})"
    bit_to = await bus.read(REG_BIT_TO)
    assert bit_to == 0, f"BIT_TO {bit_to:#05x} on a loopback with no dead lane"
    await bus.write(REG_CTRL, MODE_MISSION)
    await mission_through(dut)
    await bus.write(REG_REPAIR, FORCE | 5)
    await ClockCycles(dut.clk125, 4)
    rep = await bus.read(REG_REPAIR)
    assert (rep >> 8) & 0xF == 3 and rep & 0x1F == FORCE | 5, f"MAP changed by a write alone: {rep:#06x}"
    await bus.write(REG_REPAIR, MAP_NONE)
    await start_training(dut, bus)
    maps = []
    await wait_done(dut, bus, poll=poll)
    rep = await bus.read(REG_REPAIR)
    assert maps and all(m == MAP_NONE for m in maps), f"MAP while the second training: {maps}"
    assert (rep >> 8) & 0xF == MAP_NONE, f"MAP after a training without FORCE: {rep:#06x}"
    dut._log.info(f"map_at_end: first training {wc} word clocks")


@cocotb.test()
async def regs_bits8(dut):
    """BITS = 8: the spare's addresses and REPAIR (the module docstring)."""
    bus = await clocks_and_reset(dut, 8)
    before = {a: await bus.read(a) for a in range(0x30)}
    assert [before[a] for a in (0x29, 0x2A, 0x2B, 0x2C)] == [0] * 4, \
        f"0x29..0x2C read {[hex(before[a]) for a in (0x29, 0x2A, 0x2B, 0x2C)]}, expected 0"
    assert before[REG_REPAIR] == 0x0800, f"REPAIR reads {before[REG_REPAIR]:#06x}, expected 0x0800 (MAP none)"
    assert before[REG_STATUS] >> 9 == 0, f"STATUS [15:9] {before[REG_STATUS]:#06x}"
    assert before[REG_VREF + 7] == 32 and before[REG_SLIP + 7] == 0
    for a, v in ((0x29, 0x15), (0x2A, 0x7), (0x2B, 0xFFFF), (0x2C, 0xFFFF), (REG_REPAIR, FORCE | 3)):
        await bus.write(a, v)
    await ClockCycles(dut.clk125, 4)
    after = {a: await bus.read(a) for a in range(0x30)}
    changed = {hex(a): (hex(before[a]), hex(after[a])) for a in range(0x30) if a != REG_LOCK and after[a] != before[a]}
    assert not changed, f"writes to 0x29..0x2D changed {changed}"


def _env_lanes(name):
    text = os.environ.get(name, "").strip()
    return [int(x) for x in text.split(",") if x.strip()] if text else []


@cocotb.test()
async def repair_case(dut):
    """The training's repair decision and retest on the loopback's dead lanes (the module docstring)."""
    lanes = 9
    dead = _env_lanes("REPAIR_DEAD")
    force = os.environ.get("REPAIR_FORCE", "").strip()
    expect = [int(x) for x in os.environ["REPAIR_EXPECT"].split(",")]
    bus = await clocks_and_reset(dut, lanes)
    Loopback(dut, lanes, dead=dead, seed=11 + sum(dead)).start()
    want_maps = [int(x) for x in os.environ["REPAIR_MAPS"].split(",")]
    if force:
        await bus.write(REG_REPAIR, FORCE | int(force))
    maps = []
    watching = [True]

    async def watch():
        while watching[0]:
            await RisingEdge(dut.clk125)
            await ReadOnly()
            m = int(dut.u_regs.map_use.value)
            if not maps or maps[-1] != m:
                maps.append(m)
    cocotb.start_soon(watch())
    await start_training(dut, bus)
    await wait_done(dut, bus)
    await ClockCycles(dut.clk125, 4)
    watching[0] = False
    rep = await bus.read(REG_REPAIR)
    status = await bus.read(REG_STATUS)
    wc = await bus.read(REG_TRAIN_WC)
    bit_to = await bus.read(REG_BIT_TO)
    dead_reg = await bus.read(REG_DEAD)
    got = [(rep >> 8) & 0xF, (rep >> 12) & 1, (rep >> 13) & 1, (rep >> 14) & 1]
    dut._log.info(f"dead {dead} force {force!r}: REPAIR {rep:#06x} STATUS {status:#06x} BIT_TO {bit_to:#05x} "
                  f"DEAD {dead_reg:#05x} TRAIN_WC {wc}")
    assert got == expect, f"dead lanes {dead}: map, repaired, repair error, spare dead = {got}, expected {expect}"
    assert maps == want_maps, f"dead lanes {dead}: the maps in use {maps}, expected {want_maps}"
    assert (status >> 9) & 7 == (got[1] | got[2] << 1 | got[3] << 2), f"STATUS [11:9] {status:#06x} against REPAIR"
    want_dead = sum(1 << j for j in dead)
    assert bit_to == want_dead and dead_reg == want_dead, \
        f"BIT_TO {bit_to:#05x}, DEAD {dead_reg:#05x}, expected the dead lanes {want_dead:#05x}"
    assert 0 < wc < 4000, f"TRAIN_WC {wc}"
    if got[2]:
        return                                    # flagged: no map, nothing to carry
    await bus.write(REG_CTRL, MODE_PRBS)
    await ClockCycles(dut.clk125, 24)
    await bus.write(REG_CTRL, MODE_PRBS | CTRL_CLEAR)
    await ClockCycles(dut.clk125, 200)
    errs = [await bus.read(REG_ERR + i) for i in range(8)]
    lock = await bus.read(REG_LOCK)
    assert errs == [0] * 8 and lock & 0xFF == 0xFF, f"PRBS through the steering: ERR {errs}, LOCK {lock:#05x}"
    await bus.write(REG_CTRL, MODE_MISSION)
    await mission_through(dut)


@cocotb.test()
async def bus16(dut):
    """celsi16_logic's bus_byte: writes to one byte or both, reads from one (the module docstring)."""
    dut.rst.value = 1
    dut.tx_data.value = 0
    for b in (0, 1):
        getattr(dut, f"des_d_{b}").value = 0
        getattr(dut, f"wclk_{b}").value = 0
    for name in ("bus_byte", "bus_addr", "bus_wdata", "bus_wr", "bus_rd"):
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.clk250, 4, unit="ns").start())
    cocotb.start_soon(Clock(dut.clk125, 8, unit="ns").start())
    await ClockCycles(dut.clk125, 4)
    await FallingEdge(dut.clk125)
    dut.rst.value = 0
    await ClockCycles(dut.clk125, 4)

    async def write(sel, addr, data):
        await FallingEdge(dut.clk125)
        dut.bus_byte.value, dut.bus_addr.value, dut.bus_wdata.value, dut.bus_wr.value = sel, addr, data, 1
        await FallingEdge(dut.clk125)
        dut.bus_wr.value = 0

    async def read(sel, addr):
        await FallingEdge(dut.clk125)
        dut.bus_byte.value, dut.bus_addr.value, dut.bus_rd.value = sel, addr, 1
        await RisingEdge(dut.clk125)
        await FallingEdge(dut.clk125)
        dut.bus_rd.value = 0
        dut.bus_byte.value = 3 - sel if sel in (1, 2) else 0     # the select after the read changes nothing
        value = int(dut.bus_rdata.value)                          # the clock after bus_rd
        await ClockCycles(dut.clk125, 2)
        assert int(dut.bus_rdata.value) == value, "bus_rdata not held after the read"
        return value
    await write(1, REG_VREF + 0, 5)
    await write(2, REG_VREF + 0, 9)
    await write(3, REG_VREF_S, 17)
    await write(3, REG_REPAIR, FORCE | 2)
    await write(2, REG_REPAIR, FORCE | 6)
    got = [await read(1, REG_VREF), await read(2, REG_VREF), await read(3, REG_VREF), await read(0, REG_VREF),
           await read(1, REG_VREF_S), await read(2, REG_VREF_S),
           await read(1, REG_REPAIR) & 0x1F, await read(2, REG_REPAIR) & 0x1F]
    want = [5, 9, 5, 9, 17, 17, FORCE | 2, FORCE | 6]
    assert got == want, f"reads {got}, expected {want} (byte 0, byte 1, both -> byte 0, none -> byte 1, ...)"
    assert (int(dut.vref_code_0.value) & 63, int(dut.vref_code_1.value) & 63) == (5, 9), "the bytes' Vref pins"
    await FallingEdge(dut.clk125)
    dut.bus_byte.value, dut.bus_addr.value, dut.bus_wdata.value, dut.bus_wr.value = 3, REG_CTRL, MODE_TRAIN | CTRL_START, 1
    await FallingEdge(dut.clk125)
    dut.bus_wr.value = 0
    seen = []
    for _ in range(4):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        seen.append((int(dut.train_busy_0.value), int(dut.train_busy_1.value)))
    assert all(a == b for a, b in seen) and seen[-1] == (1, 1), f"busy of the two bytes after a broadcast start: {seen}"
