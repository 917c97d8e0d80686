"""cocotb tests of celsi16_logic (the 16-bit lane: two celsi_logic #(.BITS(9)), u_byte0 and u_byte1, one
register bus) around two link models, one a byte.

Each byte's ports (suffix _0, _1: ser_d_b, wclk_b, des_d_b, des_rst_b, vref_code_b, delay_code_b,
trim_setting_b, train_busy_b) are driven by a lane_emul.LaneEmulator of its own on its own nine-lane
model (lane 8 the spare); clk125, clk250, rst and the bus are shared. The test reads its configuration
from the JSON file named by $CELSI_BENCH_CONFIG (written by celsi.training.train16) and writes its
results to the file that it names:
  model_paths       the two bytes' link models, pickled (nine lanes each; byte 0 first)
  wclk_phases_ns    each byte's wclk phase after a clk250 rising edge, 0 <= phase < 4 ns (the two bytes'
                    word clocks are independent: each emulation sets its own, lane_emul.check_phase_ns)
  retrain           trained twice, the second started over the bus after both first trainings ended,
                    with no reset between (optional, false)
  force_maps        [2] per byte a MAP_SET (0..15) written to that byte's REPAIR with FORCE before the
                    training, or null (optional: none written)
  train_limit_wc    word clocks to wait for both trainings' end (a bound; the logic's own limits end
                    them sooner)
  prbs_words, mission_words, seed, result_path
Tests:
  lane16_train  reset; both trainings started by one broadcast write (bus_byte = 3) of CTRL (mode 2,
                start); per byte (bus_byte = 1, 2) the codes, slips and flags of its nine lanes (STATUS,
                BIT_TO, DEAD), REPAIR (map, repaired, repair error, spare dead) and TRAIN_WC; PRBS mode
                (broadcast): per byte ERR_i, LOL_i and LOCK of data bits 0..7 through the steering, the
                unused lane's ERR_S, LOL_S and LOCK [8], and, independently, celsi.prbs on rx_data of all
                sixteen data bits (data bit 8 b + i against generator i's PRBS7, SEEDS[i]); mission mode:
                random 256-bit words through the lane, rx_data equal to tx_data some cycles later on each
                data bit (that number of cycles its word latency).
  reset16_x     every output port of celsi16_logic checked for x or z while reset is held and after its
                release (OUTPUT_PORTS16).
"""

import json
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from celsi import prbs
import lane_emul
import test_celsi_lane as lane

BYTES = 2
SUFFIXES = ("_0", "_1")
LANES = 9
PORTS_A_BYTE = ["ser_d", "stb_q", "des_rst", "vref_code", "delay_code", "trim_setting", "train_busy", "train_done"]
OUTPUT_PORTS16 = ["rx_data", "bus_rdata"] + [name + s for s in SUFFIXES for name in PORTS_A_BYTE]


def byte_scope(dut, byte):
    """The byte logic inside celsi16_logic (u_byte0, u_byte1)."""
    return getattr(dut, f"u_byte{byte}")


def make_emulations(dut, cfg):
    """One LaneEmulator a byte, each on its own model (nine lanes) at its own wclk phase."""
    import pickle
    paths, phases = cfg.get("model_paths"), cfg.get("wclk_phases_ns")
    if not isinstance(paths, list) or len(paths) != BYTES or not isinstance(phases, list) or len(phases) != BYTES:
        raise ValueError("model_paths and wclk_phases_ns must give one entry a byte (two)")
    emus = []
    for byte in range(BYTES):
        with open(paths[byte], "rb") as f:
            model = pickle.load(f)
        emu = lane_emul.LaneEmulator(dut, model, wclk_phase_ns=phases[byte], suffix=SUFFIXES[byte])
        if emu.lanes != LANES or lane.dut_lanes(dut, SUFFIXES[byte]) != LANES:
            raise ValueError(f"byte {byte}: the model has {emu.lanes} lanes, the DUT "
                             f"{lane.dut_lanes(dut, SUFFIXES[byte])}; a byte of the 16-bit lane has {LANES}")
        emus.append(emu)
    return emus


async def train_both(dut, bus, limit):
    """Both trainings started by one broadcast write, both waited for; each byte's registers read back."""
    await bus.write(lane.REG_CTRL, lane.MODE_TRAIN | lane.CTRL_START, mask=3)
    pins = [lane_emul.BytePins(dut, s) for s in SUFFIXES]
    finished, traces = await lane.watch_training(dut, limit, [(pins[b], byte_scope(dut, b)) for b in range(BYTES)])
    out = []
    for byte in range(BYTES):
        result = await lane.read_training(lane.ByteBus(bus, byte), LANES, finished[byte], traces[byte])
        result["word_clocks_seen"] = len(traces[byte])
        out.append(result)
    return out


@cocotb.test()
async def lane16_train(dut):
    cfg = lane.load_config()
    lane.start_clocks(dut)
    bus = lane.Bus(dut, byte_select=True)
    dut.rst.value = 1
    dut.tx_data.value = 0
    await Timer(1, unit="ns")
    emus = make_emulations(dut, cfg)
    for emu in emus:
        emu.start()
    await lane.reset(dut)
    await ClockCycles(dut.clk125, 48)
    tx_take_off = [[], []]
    for byte in range(BYTES):
        cocotb.start_soon(lane.watch_tx_take(dut, tx_take_off[byte], byte_scope(dut, byte)))
    for byte in range(BYTES):
        status = await bus.read(lane.REG_STATUS, byte)
        if not status & (1 << 6):
            raise AssertionError(f"byte {byte}: the receive crossing is not running after reset (status {status:#x})")
    forces = cfg.get("force_maps") or [None, None]
    if not isinstance(forces, list) or len(forces) != BYTES:
        raise ValueError(f"force_maps must give one entry a byte, got {forces!r}")
    for byte, force in enumerate(forces):
        if force is None:
            continue
        if not isinstance(force, int) or isinstance(force, bool) or not 0 <= force < 16:
            raise ValueError(f"force_maps: byte {byte}: a MAP_SET is 0..15, got {force!r}")
        await bus.write(lane.REG_REPAIR, lane.REPAIR_FORCE | force, mask=1 << byte)

    # ---- training, both bytes at once (twice, with no reset between, where retrain) ------------------
    limit = int(cfg.get("train_limit_wc", 6000))
    retrain = cfg.get("retrain", False)
    if not isinstance(retrain, bool):
        raise ValueError(f"retrain must be true or false, got {retrain!r}")
    first = None
    if retrain:
        first = await train_both(dut, bus, limit)
        if not all(r["finished"] for r in first):
            raise AssertionError(f"a first training did not end within {limit} word clocks")
    result = {"bytes": await train_both(dut, bus, limit), "first": first,
              "wclk_phase_ns": [lane.measured_phase_ns(emu) for emu in emus]}

    # ---- PRBS mode ------------------------------------------------------------------------------
    await bus.write(lane.REG_CTRL, lane.MODE_PRBS, mask=3)
    await ClockCycles(dut.clk125, 24)
    await bus.write(lane.REG_CTRL, lane.MODE_PRBS | lane.CTRL_CLEAR, mask=3)
    rx_prbs = await lane.record_rx(dut, int(cfg.get("prbs_words", 64)))
    for byte in range(BYTES):
        result["bytes"][byte]["prbs"] = await lane.read_prbs(lane.ByteBus(bus, byte), LANES)
    ref = []
    for bit in range(BYTES * lane.DATA_BITS):
        try:
            errors, checked = lane.prbs_check(rx_prbs, bit, seed_bit=bit % lane.DATA_BITS)
        except prbs.MeasurementError as error:
            errors, checked = None, 0
            dut._log.info(f"data bit {bit}: no PRBS alignment ({error})")
        ref.append({"errors": errors, "checked": checked})
    result["prbs_reference"] = ref

    # ---- mission mode ---------------------------------------------------------------------------
    await bus.write(lane.REG_CTRL, lane.MODE_MISSION, mask=3)
    await ClockCycles(dut.clk125, 4)
    rng = random.Random(int(cfg.get("seed", 1)))
    n_words = int(cfg.get("mission_words", 48))
    tx_words = [rng.getrandbits(256) for _ in range(n_words)]

    async def drive():
        for value in tx_words:
            await RisingEdge(dut.clk125)
            await Timer(1, unit="ns")
            dut.tx_data.value = value

    cocotb.start_soon(drive())
    rx_values = await lane.record_rx(dut, n_words + 16)
    result["mission"] = {"latency_cycles": [lane.mission_latency(tx_words, rx_values, b)
                                            for b in range(BYTES * lane.DATA_BITS)]}
    result["tx_take_off_edges_ns"] = tx_take_off
    with open(cfg["result_path"], "w") as f:
        json.dump(result, f)


@cocotb.test()
async def reset16_x(dut):
    """No output port of celsi16_logic may hold an x or z while reset is held, nor after it is released."""
    cfg = lane.load_config()
    lane.start_clocks(dut)
    lane.Bus(dut, byte_select=True)
    dut.tx_data.value = 0
    for s in SUFFIXES:
        getattr(dut, "des_d" + s).value = 0
    dut.rst.value = 1
    for s in SUFFIXES:
        Clock(getattr(dut, "wclk" + s), 4, unit="ns", impl="gpi").start()
    unknown = set()

    async def check():
        await ReadOnly()
        for name in OUTPUT_PORTS16:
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
        json.dump({"unknown_outputs": sorted(unknown), "ports_checked": OUTPUT_PORTS16}, f)
