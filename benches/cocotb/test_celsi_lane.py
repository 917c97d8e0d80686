"""cocotb tests of celsi_logic at full byte width around the link model.

The test reads its configuration from the JSON file named by $CELSI_BENCH_CONFIG (written by
celsi.training) and writes its results to the file that the configuration names:
  params_path, offsets_v, skews_s, seed  the model (celsi.model.LinkModel on celsi.params.load)
  model_path                             in place of those: the model itself, pickled (celsi.training)
  table                                  in place of the model: a window table (table_loop.py), the
                                         loopback whose errors come from it
  wclk_phase_ns                          wclk's phase after a clk250 rising edge, 0 <= phase < 4 ns
                                         (both emulations; required: lane_emul.check_phase_ns)
  retrain                                lane_train trains twice, the second started over the bus after
                                         the first ends, with no reset between them (optional, false)
  bits                                   the byte's lanes: 8 (celsi_logic at BITS = 8, today's byte) or 9
                                         (BITS = 9: the spare, lane 8, and the repair); it must equal the
                                         DUT's lanes (ser_d's width / 8) and the model's (optional, 8)
  force_map                              BITS = 9: REPAIR written with FORCE and this MAP_SET (0..15)
                                         before the training (optional: none written)
  result_path                            where the results go (JSON)
  train_limit_wc                         word clocks to wait for training's end (a bound, not a
                                         target: the logic's own limits end it sooner)
  prbs_words, mission_words              words checked after training in PRBS and mission mode
Tests:
  lane_train  reset, training in mode 2 (twice where retrain is set: the first training's codes and
              flags are kept as "first"), the codes read back over the bus, PRBS mode (errors and
              losses of lock from the logic's counters, the checkers' lock flags, and, independently,
              errors against celsi.prbs), mission mode (random
              words through the lane: rx_data must equal tx_data some cycles later; that number of
              cycles is the word latency), and the trace (per word clock: delay code, each bit's
              Vref code and its error count of the current test point).
  probe_latency  the word clocks from a delay code change at the pins to the first word whose
              checker errors show it (PRBS mode, a good delay code changed to a bad one), and each
              bit's error count in that word (on a table whose bad point flips every decision: the
              number of that word's bits decided on the new code): the training's PIPE must cover it
  reset_x     reset test: every output port checked for x or z while reset is held and after its
              release; the number of output ports that showed an x or z is unknown_outputs.
At BITS = 9 the training's registers are read per lane (VREF_i, SLIP_i of lanes 0..7, VREF_S and SLIP_S
of lane 8; BIT_TO and DEAD [8:0]), with REPAIR (the map in use, repaired, repair error, spare dead) and
STATUS [11:9]; in PRBS mode ERR_i and LOL_i of data bits 0..7 (steered), ERR_S and LOL_S of the unused
lane and LOCK [8:0]. The helpers below (Bus, watch_training, read_training, read_prbs, prbs_check,
mission_latency) serve test_celsi16.py too, each byte of celsi16_logic through its own bus byte.
"""

import json
import os
import random

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from celsi import prbs
import lane_emul

SEEDS = [0x7F, 0x3C, 0x55, 0x0F, 0x66, 0x19, 0x4A, 0x71]   # celsi_logic's SEEDS, bit 0 first
ALIGN_WORD = 0x00FF
REG_CTRL, REG_STATUS, REG_DELAY, REG_BIT_TO, REG_TRAIN_WC, REG_RUN, REG_RUN_M = 0, 1, 2, 3, 4, 5, 6
REG_LOCK = 7
REG_DEAD = 0x28
REG_VREF, REG_SLIP, REG_ERR, REG_LOL = 0x08, 0x10, 0x18, 0x20
REG_VREF_S, REG_SLIP_S, REG_ERR_S, REG_LOL_S, REG_REPAIR = 0x29, 0x2A, 0x2B, 0x2C, 0x2D
REPAIR_FORCE = 1 << 4         # REPAIR [4]; [3:0] MAP_SET
MAP_NONE = 8                  # the repair map's "none"
DATA_BITS = 8                 # data bits of a byte (the words' interface)
MODE_MISSION, MODE_PRBS, MODE_TRAIN = 0, 1, 2
CTRL_START, CTRL_CLEAR = 1 << 2, 1 << 3
OUTPUT_PORTS = ["rx_data", "ser_d", "stb_q", "des_rst", "vref_code", "delay_code", "trim_setting", "bus_rdata",
                "train_busy", "train_done"]


def load_config():
    path = os.environ.get("CELSI_BENCH_CONFIG")
    if not path:
        raise RuntimeError("CELSI_BENCH_CONFIG is not set")
    with open(path) as f:
        return json.load(f)


def dut_lanes(dut, suffix=""):
    """The lanes of a byte of the DUT: ser_d's width (of the byte's suffix) / 8."""
    return len(getattr(dut, "ser_d" + suffix)) // lane_emul.WORD_BITS


def config_lanes(cfg, dut):
    """The configuration's bits (8 where not given), refused unless 8 or 9 and the DUT's lanes."""
    bits = cfg.get("bits", 8)
    if bits not in lane_emul.LANES_ALLOWED or isinstance(bits, bool):
        raise ValueError(f"bits must be 8 or 9, got {bits!r}")
    if dut_lanes(dut) != bits:
        raise ValueError(f"the configuration says {bits} lanes, the DUT has {dut_lanes(dut)} (ser_d's width)")
    return bits


def make_emulation(dut, cfg):
    """The lane around the logic: the window table's loopback if the configuration has a table, else
    the link model's emulation (on as many lanes as the model has: they must be the configuration's)."""
    phase = cfg.get("wclk_phase_ns")
    lanes = config_lanes(cfg, dut)
    if cfg.get("table") is not None:
        import table_loop
        if lanes != lane_emul.BITS:
            raise ValueError("a window table's loopback serves a byte of 8 lanes only")
        return table_loop.TableLoopback(dut, cfg["table"], seed=int(cfg.get("seed", 1)),
                                        wclk_phase_ns=phase)
    emu = lane_emul.LaneEmulator(dut, make_model(cfg), wclk_phase_ns=phase)
    if emu.lanes != lanes:
        raise ValueError(f"the model has {emu.lanes} lanes, the configuration {lanes}")
    return emu


def measured_phase_ns(emu):
    """wclk's first rising edge after des_div's release, ns after a clk250 rising edge (None before)."""
    if emu.first_wclk_s is None or emu.clk250_s is None:
        return None
    period = lane_emul.CLK250_PERIOD_S
    return round(((emu.first_wclk_s - emu.clk250_s) % period) * 1e9, 6) % (period * 1e9)


def make_model(cfg):
    """The link model: the one that model_path holds (pickled by celsi.training, which takes the sweep on
    it), else one made from params_path, offsets_v, skews_s and seed."""
    if cfg.get("model_path"):
        import pickle
        with open(cfg["model_path"], "rb") as f:
            return pickle.load(f)
    from celsi import model, params
    p = params.load(cfg["params_path"])
    return model.LinkModel(p, offsets_v=cfg.get("offsets_v"), skews_s=cfg.get("skews_s"),
                           seed=int(cfg.get("seed", 1)))


class Bus:
    """The register bus of celsi_regs: one-clock strobes on clk125, read data a clock later. With
    byte_select (celsi16_logic's bus_byte): a write goes to the bytes of its mask (3, both, unless told),
    a read to one byte (0 unless told)."""

    def __init__(self, dut, byte_select=False):
        self.dut = dut
        self.byte_select = byte_select
        dut.bus_addr.value = 0
        dut.bus_wdata.value = 0
        dut.bus_wr.value = 0
        dut.bus_rd.value = 0
        if byte_select:
            dut.bus_byte.value = 3

    async def write(self, addr, data, mask=3):
        dut = self.dut
        await RisingEdge(dut.clk125)
        if self.byte_select:
            dut.bus_byte.value = mask
        dut.bus_addr.value = addr
        dut.bus_wdata.value = data
        dut.bus_wr.value = 1
        await RisingEdge(dut.clk125)
        dut.bus_wr.value = 0

    async def read(self, addr, byte=0):
        dut = self.dut
        await RisingEdge(dut.clk125)
        if self.byte_select:
            dut.bus_byte.value = 1 << byte
        dut.bus_addr.value = addr
        dut.bus_rd.value = 1
        await RisingEdge(dut.clk125)
        dut.bus_rd.value = 0
        await RisingEdge(dut.clk125)
        await ReadOnly()
        value = int(dut.bus_rdata.value)
        await Timer(1, unit="ns")
        return value


class ByteBus:
    """One byte's registers of a bus with byte_select: its writes and reads go to that byte only."""

    def __init__(self, bus, byte):
        self.bus, self.byte = bus, byte

    async def write(self, addr, data):
        await self.bus.write(addr, data, 1 << self.byte)

    async def read(self, addr):
        return await self.bus.read(addr, self.byte)


def start_clocks(dut):
    """clk250 and clk125, both rising at 0 and every period after, toggled by the simulator's own clock
    (cocotb's GPI clock: no Python call an edge; the edges are where a Python clock puts them)."""
    Clock(dut.clk250, round(lane_emul.CLK250_PERIOD_S * 1e9, 9), unit="ns", impl="gpi").start()
    Clock(dut.clk125, lane_emul.CLK125_PERIOD_NS, unit="ns", impl="gpi").start()


async def bring_up(dut, cfg):
    """Clocks, the register bus and the configuration's emulation started under reset, then reset
    released and 48 word clocks waited: (bus, emulation)."""
    start_clocks(dut)
    bus = Bus(dut)
    dut.rst.value = 1
    dut.tx_data.value = 0
    await Timer(1, unit="ns")
    emu = make_emulation(dut, cfg)
    emu.start()
    await reset(dut)
    await ClockCycles(dut.clk125, 48)
    return bus, emu


async def reset(dut, cycles=8):
    dut.rst.value = 1
    dut.tx_data.value = 0
    await ClockCycles(dut.clk125, cycles)
    await Timer(1, unit="ns")
    dut.rst.value = 0


async def record_rx(dut, words):
    """rx_data after each of `words` clk125 edges (the value registered at that edge)."""
    out = []
    for _ in range(words):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        out.append(int(dut.rx_data.value))
    await Timer(1, unit="ns")
    return out


def bit_word(value, bit):
    return (int(value) >> (16 * bit)) & 0xFFFF


def prbs_check(rx_values, bit, skip=4, seed_bit=None):
    """Errors and bits checked of bit `bit`'s received words against its PRBS7 (celsi.prbs): the PRBS7 of
    generator seed_bit (the data bit's own within its byte; bit where None)."""
    period = prbs.prbs7(prbs.PERIOD, SEEDS[bit if seed_bit is None else seed_bit])
    words8 = []
    for value in rx_values[skip:]:
        w = bit_word(value, bit)
        bits = [(w >> k) & 1 for k in range(16)]
        words8.append(bits[:8])
        words8.append(bits[8:])
    return prbs.compare(period, words8)


def mission_latency(tx_words, rx_values, bit, max_lag=16):
    """Smallest L with rx[k + L] == tx[k] for every k that both cover: the word latency (cycles)."""
    tx = [bit_word(v, bit) for v in tx_words]
    rx = [bit_word(v, bit) for v in rx_values]
    for lag in range(max_lag):
        pairs = [(tx[k], rx[k + lag]) for k in range(len(tx)) if k + lag < len(rx)]
        if len(pairs) >= len(tx) // 2 and all(a == b for a, b in pairs):
            return lag
    return None


async def watch_tx_take(dut, found, scope=None):
    """Append to `found` the time (ns) of every clk250 edge between clk125's at which the 16:8 stage's low and
    high registers took anything but high into low (lane_emul.tx_take_off_edge), from reset's release on:
    the assertion behind the SDC's multicycle paths into the stage. scope: the byte logic that holds the
    stage (the DUT where None; celsi16_logic's u_byte0, u_byte1). Runs until the test ends."""
    scope = dut if scope is None else scope
    low_h, high_h = scope.u_tx.low, scope.u_tx.high
    before = None
    while True:
        await RisingEdge(dut.clk250)
        await ReadOnly()
        try:
            now = (int(low_h.value), int(high_h.value))
        except ValueError:                  # unknown before the first reset
            before = None
            continue
        if before is not None and not int(dut.rst.value) and \
                lane_emul.tx_take_off_edge(get_sim_time(unit="ns"), before, now):
            found.append(get_sim_time(unit="ns"))
        before = now


async def watch_training(dut, limit, bytes_):
    """Wait, clock by clock, for the trainings of the bytes in bytes_ [(pins, scope)] to end (each byte's
    train_busy risen and fallen), at most `limit` word clocks; pins: the byte's ports (the DUT, or
    lane_emul.BytePins of a celsi16_logic byte), scope: its logic (for err_num). Returns (finished, traces):
    per byte whether its training ended, and its trace (per word clock while busy: setting, delay code,
    each lane's Vref code and each lane's err_num)."""
    traces = [[] for _ in bytes_]
    started = [False] * len(bytes_)
    ended = [False] * len(bytes_)
    handles = []
    for pins, scope in bytes_:
        handles.append((pins.train_busy, scope.err_num, pins.delay_code, pins.vref_code, pins.trim_setting,
                        len(pins.vref_code) // 6, len(scope.err_num) // 5))
    clk = dut.clk125
    waited = 0
    while waited < limit and not all(ended):
        await RisingEdge(clk)
        await ReadOnly()
        for k, (busy_h, errs_h, delay_h, vref_h, setting_h, lanes, err_lanes) in enumerate(handles):
            if ended[k]:
                continue
            if int(busy_h.value):
                started[k] = True
                traces[k].append([int(setting_h.value), int(delay_h.value)]
                                 + lane_emul.unpack_codes(vref_h.value, 6, lanes)
                                 + lane_emul.unpack_codes(int(errs_h.value), 5, err_lanes))
            elif started[k]:
                ended[k] = True
        waited += 1
    await Timer(1, unit="ns")
    finished = [started[k] and not int(h[0].value) for k, h in enumerate(handles)]
    return finished, traces


def repair_fields(status, repair):
    """STATUS [11:9] and REPAIR of a byte with its spare: the map in use (0..8), repaired, repair error,
    spare dead (both registers' copies, which must agree), FORCE and MAP_SET."""
    return {"map": repair >> 8 & 0xF, "repaired": bool(repair >> 12 & 1), "repair_error": bool(repair >> 13 & 1),
            "spare_dead": bool(repair >> 14 & 1), "force": bool(repair >> 4 & 1), "map_set": repair & 0xF,
            "status_repaired": bool(status >> 9 & 1), "status_repair_error": bool(status >> 10 & 1),
            "status_spare_dead": bool(status >> 11 & 1)}


async def read_training(bus, lanes, finished, trace):
    """A byte's training as its registers give it after the end: codes, slips, flags of every lane (lane 8
    the spare's VREF_S, SLIP_S where lanes = 9) and, with the spare, its repair (repair_fields)."""
    regs = {name: await bus.read(addr) for name, addr in
            [("status", REG_STATUS), ("delay", REG_DELAY), ("bit_to", REG_BIT_TO),
             ("train_wc", REG_TRAIN_WC), ("run", REG_RUN), ("run_m", REG_RUN_M), ("dead", REG_DEAD)]}
    vref = [await bus.read(REG_VREF + i) for i in range(DATA_BITS)]
    slips = [await bus.read(REG_SLIP + i) for i in range(DATA_BITS)]
    if lanes > DATA_BITS:
        vref.append(await bus.read(REG_VREF_S))
        slips.append(await bus.read(REG_SLIP_S))
    st = regs["status"]
    result = {
        "finished": bool(finished),
        "lanes": lanes,
        "status": st,
        "word_clocks": regs["train_wc"],
        "word_clocks_seen": len(trace),
        "delay_code": regs["delay"] & 0x1F,
        "setting": regs["delay"] >> 5 & 3,
        "vref_codes": [v & 0x3F for v in vref] if lanes > DATA_BITS else vref,
        "slips": [v & 0xF for v in slips] if lanes > DATA_BITS else slips,
        "timeouts": {"delay_loop": bool(st & 4), "vref_loop": bool(st & 8),
                     "align_loop": bool(st & 16),
                     "bits": [bool(regs["bit_to"] >> i & 1) for i in range(lanes)]},
        "dead_bits": [i for i in range(lanes) if regs["dead"] >> i & 1],
        "eye_cut": bool(st & (1 << 7)),
        "no_common": bool(st & (1 << 8)),
        "best_run": {"start": regs["run"] & 0x1F, "length": regs["run"] >> 5 & 0x3F,
                     "min_window": regs["run_m"]},
    }
    if lanes > DATA_BITS:
        result["repair"] = repair_fields(st, await bus.read(REG_REPAIR))
    return result


async def train_once(dut, bus, limit, lanes=DATA_BITS):
    """Start a training over the bus (mode 2) and wait for its end: (registers read back, trace)."""
    await bus.write(REG_CTRL, MODE_TRAIN | CTRL_START)
    finished, traces = await watch_training(dut, limit, [(dut, dut)])
    return await read_training(bus, lanes, finished[0], traces[0]), traces[0]


async def read_prbs(bus, lanes):
    """A byte's PRBS counters: ERR_i and LOL_i of data bits 0..7 (steered), LOCK of every data bit (and,
    with the spare, [8] the unused lane's, with its ERR_S and LOL_S)."""
    counts = [await bus.read(REG_ERR + i) for i in range(DATA_BITS)]
    lols = [await bus.read(REG_LOL + i) for i in range(DATA_BITS)]
    lock = await bus.read(REG_LOCK)
    out = {"checker_errors": counts, "losses_of_lock": lols,
           "locked": [bool(lock >> i & 1) for i in range(lanes)]}
    if lanes > DATA_BITS:
        out["unused"] = {"errors": await bus.read(REG_ERR_S), "losses_of_lock": await bus.read(REG_LOL_S)}
    return out


@cocotb.test()
async def lane_train(dut):
    cfg = load_config()
    bus, emu = await bring_up(dut, cfg)
    tx_take_off = []
    cocotb.start_soon(watch_tx_take(dut, tx_take_off))
    lanes = emu.lanes if hasattr(emu, "lanes") else lane_emul.BITS
    status = await bus.read(REG_STATUS)
    if not status & (1 << 6):
        raise AssertionError(f"the receive crossing is not running after reset (status {status:#x})")
    force = cfg.get("force_map")
    if force is not None:
        if lanes == DATA_BITS or not isinstance(force, int) or isinstance(force, bool) or not 0 <= force < 16:
            raise ValueError(f"force_map is a MAP_SET 0..15 of a byte with its spare, got {force!r}")
        await bus.write(REG_REPAIR, REPAIR_FORCE | force)

    # ---- training (twice, with no reset between, where the configuration says retrain) ------------
    limit = int(cfg.get("train_limit_wc", 6000))
    retrain = cfg.get("retrain", False)
    if not isinstance(retrain, bool):
        raise ValueError(f"retrain must be true or false, got {retrain!r}")
    first = None
    if retrain:
        first, _ = await train_once(dut, bus, limit, lanes)
        if not first["finished"]:
            raise AssertionError(f"the first training did not end within {limit} word clocks")
    result, trace = await train_once(dut, bus, limit, lanes)
    result["trace"] = trace
    result["first"] = first
    result["wclk_phase_ns"] = measured_phase_ns(emu)

    # ---- PRBS mode ----------------------------------------------------------------------------
    await bus.write(REG_CTRL, MODE_PRBS)
    await ClockCycles(dut.clk125, 24)
    await bus.write(REG_CTRL, MODE_PRBS | CTRL_CLEAR)
    rx_prbs = await record_rx(dut, int(cfg.get("prbs_words", 64)))
    counters = await read_prbs(bus, lanes)
    ref = []
    for bit in range(8):
        try:
            errors, checked = prbs_check(rx_prbs, bit)
        except prbs.MeasurementError as error:
            errors, checked = None, 0
            dut._log.info(f"bit {bit}: no PRBS alignment ({error})")
        ref.append({"errors": errors, "checked": checked})
    result["prbs"] = dict(counters, reference=ref)

    # ---- mission mode ---------------------------------------------------------------------------
    await bus.write(REG_CTRL, MODE_MISSION)
    await ClockCycles(dut.clk125, 4)
    rng = random.Random(int(cfg.get("seed", 1)))
    n_words = int(cfg.get("mission_words", 48))
    tx_words = [rng.getrandbits(128) for _ in range(n_words)]
    rx_values = []

    async def drive():
        for value in tx_words:
            await RisingEdge(dut.clk125)
            await Timer(1, unit="ns")
            dut.tx_data.value = value

    cocotb.start_soon(drive())
    # rx sampled after the same edges: rx_values[j] is the value registered at the edge that
    # starts cycle j + 1 of the drive; tx_words[k] is presented during cycle k + 1
    rx_values = await record_rx(dut, n_words + 16)
    result["mission"] = {"latency_cycles": [mission_latency(tx_words, rx_values, b) for b in range(8)]}
    result["tx_take_off_edges_ns"] = tx_take_off
    with open(cfg["result_path"], "w") as f:
        json.dump(result, f)


@cocotb.test()
async def probe_latency(dut):
    """Word clocks from a delay code change at the pins to the first checker error it causes.

    PRBS mode, every bit at the configuration's probe_vref and probe_good delay code until the checkers
    lock, then the DELAY register is written with probe_bad: the count starts at the first clk125 edge
    after delay_code changed and ends at the first clock whose err_num is not zero on any bit."""
    cfg = load_config()
    bus, emu = await bring_up(dut, cfg)
    for i in range(8):
        await bus.write(REG_VREF + i, int(cfg.get("probe_vref", 32)))
    await bus.write(REG_DELAY, int(cfg["probe_good"]))
    await bus.write(REG_CTRL, MODE_PRBS)
    await ClockCycles(dut.clk125, 40)
    locked = await bus.read(REG_LOCK)
    vref_probe = cfg.get("probe_kind") == "vref"
    await RisingEdge(dut.clk125)
    dut.bus_addr.value = REG_VREF if vref_probe else REG_DELAY
    dut.bus_wdata.value = int(cfg["probe_vref_bad"] if vref_probe else cfg["probe_bad"])
    dut.bus_wr.value = 1
    await RisingEdge(dut.clk125)
    dut.bus_wr.value = 0
    changed = None
    first = None
    counts = None
    for k in range(40):
        await RisingEdge(dut.clk125)
        await ReadOnly()
        pin = (int(dut.vref_code.value) & 63) if vref_probe else int(dut.delay_code.value)
        target = int(cfg["probe_vref_bad"] if vref_probe else cfg["probe_bad"])
        if changed is None and pin == target:
            changed = k
        errs = (int(dut.err_num.value) & 31) if vref_probe else int(dut.err_num.value)
        if changed is not None and k > changed and errs != 0:
            first = k - changed
            counts = lane_emul.unpack_codes(int(dut.err_num.value), 5)
            break
        await Timer(1, unit="ns")
    with open(cfg["result_path"], "w") as f:
        json.dump({"locked_before": locked, "first_error_wc": first, "first_error_counts": counts,
                   "wclk_phase_ns": measured_phase_ns(emu)}, f)


@cocotb.test()
async def reset_x(dut):
    """No output port may hold an x or z while reset is held, nor after it is released."""
    cfg = load_config()
    start_clocks(dut)
    Bus(dut)
    dut.tx_data.value = 0
    dut.des_d.value = 0
    dut.rst.value = 1
    Clock(dut.wclk, 4, unit="ns", impl="gpi").start()
    unknown = set()

    async def check():
        await ReadOnly()
        for name in OUTPUT_PORTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)
        await Timer(1, unit="ns")

    await ClockCycles(dut.clk125, 4)
    await check()
    await Timer(1, unit="ns")
    dut.rst.value = 0
    for _ in range(8):
        await ClockCycles(dut.clk125, 8)
        await check()
    with open(cfg["result_path"], "w") as f:
        json.dump({"unknown_outputs": sorted(unknown), "ports_checked": OUTPUT_PORTS}, f)
