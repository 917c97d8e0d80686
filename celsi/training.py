"""Training of the logic on the link model, and the exhaustive sweep's centre.

One concept: how well the SystemVerilog training sequencer (rtl/celsi_train.sv) centres the strobe
delay and each bit's Vref, against the exhaustive sweep of the link model.

The exhaustive sweep's centre (the definition that the training rows use), on m.sweep's error
counts E_i[v, d] of data bit i at Vref code v = 0..63 and delay code d = 0..31, each over one PRBS7
period after settling:
    V_i(d)  = length of the longest run of Vref codes v with E_i[v, d] = 0           (0..64)
    bits that pass nowhere (V_i(d) = 0 for every d) are left out and flagged
    m(d)    = min over the remaining bits of V_i(d)
    delay centre = middle of the longest run of delay codes d with m(d) = max over d of m(d)
                   (the first such run if two are equally long); a half code where the run's
                   length is even
    bits that the DAC's end cuts at that centre (rounded down; dac_cut_bits: the bit's first longest
                   run there touches Vref code 0 or 63 and holds at most half as many codes as the
                   widest of the byte's runs there, so that its eye's centre lies beyond the DAC's
                   end, an offset beyond the DAC's range) are left out and flagged too, and m(d) and
                   the delay centre taken again over the bits that remain
    Vref centre of bit i = middle of the longest run of zero-error Vref codes at the trained
                   delay code (the first such run on a tie)
    training_delay_error_steps = |trained delay - delay centre|
    training_vref_error_steps  = max over the remaining bits of |trained vref_i - Vref centre_i|
A remaining bit with no zero-error Vref code at the trained delay has no centre there; its error is
counted as VREF_CODES (64 steps), a failure that no rounding can hide.

train() runs the logic in Icarus through cocotb against celsi.model.LinkModel (the bench in
benches/cocotb: test_celsi_lane.py, the lane's emulation in lane_emul.py) and returns the codes it
found, its time-outs, its word clocks and word latency, the sweep's centres and the errors.
train_table() does the same on a window table (benches/cocotb/table_loop.py: the logic's ser_d looped
back to des_d, errors where the table fails), whose sweep is the table itself (table_sweeps).
Both return eye_cut: the logic's flag that the delay loop's centre run touches delay code 0 or 31 (the
eye cut by the trim's range, so the centre that training and the sweep agree on is biased), and setting:
the strobe trim's setting that the logic chose. The sweeps are taken at that setting (the model's
select_setting, a table's setting_windows), and sweep_setting is the setting that the training's rule
picks on the exhaustive sweeps (setting_choice: from setting 0, the next while the sweep's centre run
touches delay code 0 or 31 with windows of the whole DAC range there on every bit, which the logic's
touch test sees; the last setting whatever its run).
Both take wclk_phase_ns, wclk's phase after a clk250 rising edge (0 <= phase < 4 ns, required: the lane
does not fix it, benches/cocotb/lane_emul.py and table_loop.py say how each emulation sets it), and
retrain (the logic trained a second time over the bus, with no reset, after the first training ends;
the first training's codes and flags come back as "first"). probe_latency() runs the cocotb test
probe_latency at one phase: the word clocks from a code change at the pins to the first checker error.
train() takes bits (8, today's byte, celsi_logic at BITS = 8; or 9: celsi_logic at BITS = 9, the byte with
its spare, lane 8, and the repair, on the nine-lane model) and dead ({lane: "open" | "short"}, the model's
dead lanes); at nine lanes the sweeps and the centres are of the nine lanes (lane 8's PRBS7 the unused
lane's, seed 0x2B: a dead lane passes nowhere and is left out, as a bit that passes nowhere is), the word
latency of the data bits through the repair map, and the result holds the byte's repair (map, repaired,
repair error, spare dead). Every Icarus build names its top and BITS (build_logic).
"""

import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
BENCH_DIR = ROOT / "benches" / "cocotb"
TOP = "celsi_logic"
TOP16 = "celsi16_logic"       # the 16-bit lane's top: two celsi_logic #(.BITS(9))
TEST_MODULE = "test_celsi_lane"
TEST_MODULE16 = "test_celsi16"

VREF_CODES = 64               # Vref DAC codes (6 bits)
DELAY_CODES = 32              # strobe trim codes (5 bits)
BITS = 8                      # data bits of the byte
LANES = (8, 9)                # a byte's lanes: its data lanes, or those and the spare (lane 8)
SPARE = 8                     # the spare lane; as a repair map, "none"
SETTLE_BITS = 32              # sweep: bits sent before the counted period
SEEDS = (0x7F, 0x3C, 0x55, 0x0F, 0x66, 0x19, 0x4A, 0x71)   # the logic's PRBS7 seeds, bit 0 first
SPARE_SEED = 0x2B             # the PRBS7 seed of index 8 (the unused lane's generator)
LANE_SEEDS = SEEDS + (SPARE_SEED,)
TRAIN_LIMIT_WC = 6000         # the bench waits at most this for training to end (the logic's own
                              # loop limits end it before 4,000 word clocks)


class TrainingError(RuntimeError):
    """A failed compile, a crash, an Icarus error, or a sweep that is missing or garbled."""


# ---- the exhaustive sweep's centre ------------------------------------------------------------

def _check_sweep(sweep, name="sweep"):
    """A sweep as an int array [64 Vref codes, 32 delay codes] of error counts >= 0."""
    if sweep is None:
        raise TrainingError(f"{name}: missing")
    array = np.asarray(sweep)
    if array.shape != (VREF_CODES, DELAY_CODES):
        raise TrainingError(f"{name}: shape {array.shape}, expected ({VREF_CODES}, {DELAY_CODES})")
    if array.dtype.kind not in "iuf":
        raise TrainingError(f"{name}: error counts must be numbers, got dtype {array.dtype}")
    if not np.all(np.isfinite(array)):
        raise TrainingError(f"{name}: an error count is not finite")
    if np.any(array < 0) or np.any(array != np.round(array)):
        raise TrainingError(f"{name}: error counts must be whole numbers >= 0")
    return array.astype(np.int64)


def longest_run(mask):
    """(start, length) of the first longest run of True in a 1-D boolean sequence; (None, 0) if none."""
    mask = np.asarray(mask, dtype=bool)
    if mask.ndim != 1:
        raise TrainingError(f"longest_run takes a 1-D sequence, got shape {mask.shape}")
    best_start, best_len = None, 0
    start = None
    for k, value in enumerate(list(mask) + [False]):
        if value and start is None:
            start = k
        elif not value and start is not None:
            if k - start > best_len:
                best_start, best_len = start, k - start
            start = None
    return best_start, best_len


def run_middle(start, length):
    """Middle of the run [start, start + length - 1] (a half code for an even length)."""
    return start + (length - 1) / 2


def window_widths(sweep):
    """V(d): length of the longest run of zero-error Vref codes at each delay code d (int [32])."""
    array = _check_sweep(sweep)
    return np.array([longest_run(array[:, d] == 0)[1] for d in range(DELAY_CODES)], dtype=int)


MID_LOW, MID_HIGH = 32, 31    # the DAC-end test's codes of a window cut at code 0, at code 63


def delay_run(sweep, vref_code):
    """The length of the first longest run of delay codes at which one bit passes Vref code vref_code."""
    array = _check_sweep(sweep)
    if not (isinstance(vref_code, (int, np.integer)) and 0 <= vref_code < VREF_CODES):
        raise TrainingError(f"Vref code must be an integer 0..{VREF_CODES - 1}, got {vref_code!r}")
    return longest_run(array[int(vref_code), :] == 0)[1]


def dac_cut_bits(sweeps, delay_code, among=None):
    """The bits (of among: every bit where None) whose Vref window the DAC's end cuts at delay_code, as
    the training's DAC-end tests flag them: the bit's first longest run of passing codes there touches
    code 0 or 63, not both, and its eye's centre lies beyond the DAC's end by one of two measures.
      - By height: the run holds at most half as many codes as the widest of those bits' runs there (by
        the widest window's height the centre lies beyond the end).
      - By width, where some of those bits have a window of the whole range there (the full bits) and no
        full bit passes Vref code 0 or 63 at delay code 0 or 31 (their eyes at the DAC's ends lie inside
        the trim's range, so that a run's length does not depend on where it lies): the bit's eye at its
        DAC-middle code (MID_LOW, 32, for a window cut at code 0; MID_HIGH, 31, for one cut at code 63)
        is narrower in delay than the full bits' eyes on average at the DAC's end on the same side of
        their centres: its delay_run there times the number of full bits is less than the sum of their
        delay_runs at code 63 (at code 0 for a window cut at code 63). A full bit's eye is about 31.5
        codes from its centre there, so a bit whose eye 31 or 32 codes from the DAC's end is narrower
        has its centre beyond that end: an offset beyond the DAC's range.
    A window of the whole range is never cut; where no window is full, or a full bit's eye runs into the
    trim's end, only the first measure is taken (a byte whose every bit is cut alike has no eye to
    measure by)."""
    among = range(len(sweeps)) if among is None else among
    arrays = {i: _check_sweep(sweeps[i]) for i in among}
    runs = {i: longest_run(arrays[i][:, delay_code] == 0) for i in among}
    widest = max((length for _, length in runs.values()), default=0)
    one_end = {i: (start == 0) for i, (start, length) in runs.items()
               if 0 < length < VREF_CODES and (start == 0 or start + length == VREF_CODES)}
    by_height = [i for i in one_end if 2 * runs[i][1] <= widest]
    full = [i for i, (_, length) in runs.items() if length == VREF_CODES]
    ends = [(0, 0), (0, DELAY_CODES - 1), (VREF_CODES - 1, 0), (VREF_CODES - 1, DELAY_CODES - 1)]
    if not full or any(arrays[i][v, d] == 0 for i in full for v, d in ends):
        return sorted(by_height)
    total = {True: sum(delay_run(arrays[i], VREF_CODES - 1) for i in full),
             False: sum(delay_run(arrays[i], 0) for i in full)}
    by_width = [i for i, low in one_end.items() if i not in by_height and
                len(full) * delay_run(arrays[i], MID_LOW if low else MID_HIGH) < total[low]]
    return sorted(by_height + by_width)


def delay_centre(sweeps):
    """The sweep's delay centre over all bits: (centre, left_out, m).

    sweeps: sequence of 8 sweeps (one a data bit), or 9 (one a lane of a byte with its spare).
    left_out: the bits that pass nowhere and those that the DAC's end cuts (dac_cut_bits at the first
    centre, that of every bit that passes somewhere, rounded down; the module docstring), flagged, in bit
    order.
    m: the minimum window width over the remaining bits at each delay code (int [32]).
    Raises TrainingError if no bit passes anywhere.
    """
    if sweeps is None or len(sweeps) not in LANES:
        raise TrainingError(f"delay_centre needs {BITS} sweeps (or {LANES[-1]} with the spare), got "
                            f"{None if sweeps is None else len(sweeps)}")
    lanes = len(sweeps)
    widths = np.array([window_widths(s) for s in sweeps])          # [bit, d]
    left_out = [i for i in range(lanes) if not np.any(widths[i] > 0)]
    kept = [i for i in range(lanes) if i not in left_out]
    if not kept:
        raise TrainingError("no bit passes at any Vref and delay code: the sweep has no centre")
    m = widths[kept].min(axis=0)
    start, length = longest_run(m == m.max())
    cut = dac_cut_bits(sweeps, int(run_middle(start, length)), kept)
    if cut:
        left_out = sorted(left_out + cut)
        kept = [i for i in kept if i not in cut]
        m = widths[kept].min(axis=0)
        start, length = longest_run(m == m.max())
    return run_middle(start, length), left_out, m


def vref_centre(sweep, delay_code):
    """Middle of the longest run of zero-error Vref codes of one bit at delay_code, or None."""
    array = _check_sweep(sweep)
    if not (isinstance(delay_code, (int, np.integer)) and 0 <= delay_code < DELAY_CODES):
        raise TrainingError(f"delay code must be an integer 0..{DELAY_CODES - 1}, got {delay_code!r}")
    start, length = longest_run(array[:, int(delay_code)] == 0)
    return None if length == 0 else run_middle(start, length)


def table_sweeps(table, setting=0):
    """The sweeps of a window table at the trim's setting: [8] int arrays [64, 32], 0 where the table
    passes, 1 where it fails.

    table["windows"][bit][delay] lists [lo, hi] runs of passing Vref codes; a bit marked stuck, noise or
    invert passes nowhere, an edge band's points and a sparse band's ("sparse_bands") fail (sparsely) as
    every other failing point does, and every point of a delay code at which the setting loses the clock
    ("lost_codes") fails (benches/cocotb/table_loop.py). Raises TrainingError on a garbled table, its edge
    band, sparse bands and lost codes included."""
    if str(BENCH_DIR) not in sys.path:
        sys.path.insert(0, str(BENCH_DIR))
    import table_loop
    try:
        table_loop.error_map(table, setting)
        passes = table_loop.pass_map(table, setting)
    except table_loop.TableError as error:
        raise TrainingError(f"window table: {error}") from None
    return [np.where(passes[bit].T, 0, 1).astype(np.int64) for bit in range(BITS)]


SETTINGS = 4                  # the strobe trim's settings, in the order the training tries them


def full_window_touch(sweeps):
    """Whether the full bits' run touches delay code 0 or 31: the bits whose Vref window is the whole DAC
    range at some delay code (those that the training's touch test judges: its full bits' test looks for
    them at the touch end, two delay codes inside it and at its start delay), the first longest run of
    delay codes at which every one of them has a window of the whole range, touching code 0 or 31: the
    training's rule for moving to the next setting. A bit whose window
    is never the whole range (one that passes nowhere, a dead bit, or one that the DAC's end or its own
    height cuts) never holds the setting. A sweep in which no bit's window is ever full does not touch."""
    if sweeps is None or len(sweeps) not in LANES:
        raise TrainingError(f"full_window_touch needs {BITS} sweeps (or {LANES[-1]} with the spare), got "
                            f"{None if sweeps is None else len(sweeps)}")
    widths = np.array([window_widths(s) for s in sweeps])          # [bit, d]
    full = [i for i in range(len(sweeps)) if widths[i].max() == VREF_CODES]
    if not full:
        return False
    start, length = longest_run(widths[full].min(axis=0) == VREF_CODES)
    return bool(length and (start == 0 or start + length - 1 == DELAY_CODES - 1))


def setting_choice(sweeps_of):
    """(setting, sweeps): the trim setting that the training's rule picks on exhaustive sweeps, and its
    sweeps. sweeps_of(s) gives the 8 sweeps at setting s; from setting 0, the next while the centre run
    touches code 0 or 31 with full windows (full_window_touch), the last setting whatever its run."""
    for setting in range(SETTINGS):
        sweeps = sweeps_of(setting)
        if setting == SETTINGS - 1 or not full_window_touch(sweeps):
            return setting, sweeps
    raise AssertionError("unreachable")


def training_errors(delay_code, vref_codes, sweeps):
    """The training rows' figures of trained codes against the sweeps (module docstring): one Vref code a
    sweep (8 data bits, or the 9 lanes of a byte with its spare)."""
    lanes = BITS if sweeps is None else len(sweeps)
    if vref_codes is None or len(vref_codes) != lanes:
        raise TrainingError(f"need {lanes} trained Vref codes, got {vref_codes!r}")
    for code in vref_codes:
        if not (isinstance(code, (int, np.integer)) and 0 <= code < VREF_CODES):
            raise TrainingError(f"a trained Vref code must be an integer 0..{VREF_CODES - 1}, got {code!r}")
    centre, left_out, m = delay_centre(sweeps)
    if not (isinstance(delay_code, (int, np.integer)) and 0 <= delay_code < DELAY_CODES):
        raise TrainingError(f"trained delay code must be an integer 0..{DELAY_CODES - 1}, got {delay_code!r}")
    centres = [None if i in left_out else vref_centre(sweeps[i], delay_code) for i in range(lanes)]
    vref_errors = []
    for i in range(lanes):
        if i in left_out:
            continue
        vref_errors.append(float(VREF_CODES) if centres[i] is None else abs(vref_codes[i] - centres[i]))
    return {
        "delay_centre": centre,
        "vref_centres": centres,
        "left_out": left_out,
        "min_window": [int(x) for x in m],
        "training_delay_error_steps": abs(delay_code - centre),
        "training_vref_error_steps": max(vref_errors),
    }


def word_latency(latencies, flagged):
    """The word latency of the lane (cycles): the worst (largest) of the trained bits' latencies.

    latencies[i]: bit i's latency from its mission words, or None where they did not come through;
    flagged[i]: bit i ended flagged (left out). None when no bit trained or a trained bit has none."""
    if latencies is None or flagged is None or len(latencies) != BITS or len(flagged) != BITS:
        raise TrainingError(f"word_latency needs {BITS} latencies and {BITS} flags")
    trained = [i for i in range(BITS) if not flagged[i]]
    if not trained or any(latencies[i] is None for i in trained):
        return None
    for i in trained:
        if not isinstance(latencies[i], (int, np.integer)) or latencies[i] < 0:
            raise TrainingError(f"bit {i}: latency must be a whole number of cycles >= 0, got {latencies[i]!r}")
    return int(max(latencies[i] for i in trained))


def data_lanes(repair_map, lanes=BITS):
    """The lane of each data bit 0..7 through a repair map (docs: the steering's receive side): data bit i
    on lane i for i < m, on lane i + 1 for i >= m; a byte of 8 lanes, or map none (8), lane i."""
    if lanes == BITS:
        return list(range(BITS))
    if isinstance(repair_map, bool) or not isinstance(repair_map, (int, np.integer)) or not 0 <= repair_map <= SPARE:
        raise TrainingError(f"a repair map is 0..{SPARE}, got {repair_map!r}")
    return [i if i < repair_map else i + 1 for i in range(BITS)]


def model_lanes(model):
    """The lanes of a link model (its per-lane offsets): 8, or 9 with the spare."""
    lanes = len(np.asarray(model.offsets_v).ravel())
    if lanes not in LANES:
        raise TrainingError(f"the model has {lanes} lanes; a byte has 8, or 9 with its spare")
    return lanes


def model_sweeps(model, settle_bits=SETTLE_BITS, setting=None):
    """m.sweep of every lane over one PRBS7 period (the lane's own seed, LANE_SEEDS) after settle_bits, at
    the trim's setting (the model's own where None; the model is left at the setting it had)."""
    if setting is not None:
        before = model.setting
        model.select_setting(setting)
        try:
            return model_sweeps(model, settle_bits)
        finally:
            model.select_setting(before)
    from celsi import prbs
    lanes = model_lanes(model)
    sents = [prbs.prbs7(settle_bits + prbs.PERIOD, LANE_SEEDS[bit]) for bit in range(lanes)]
    if getattr(model, "partner", None):
        # shorted lanes: each swept with its partner's bits over the same slots (the model's sweep_lanes)
        found = model.sweep_lanes(sents, settle_bits)
    else:
        found = [model.sweep(bit, sents[bit], settle_bits) for bit in range(lanes)]
    return [_check_sweep(sweep, f"sweep of bit {bit}") for bit, sweep in enumerate(found)]


# ---- the cocotb run ---------------------------------------------------------------------------

def rtl_sources():
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not sources:
        raise TrainingError(f"no SystemVerilog sources in {RTL_DIR}")
    return sources


MODEL_PHASE = "model"         # train()'s wclk_phase_ns for wclk where the model's delays put it, unshifted


def check_phase(wclk_phase_ns, model_ok=False):
    """wclk's phase (ns after a clk250 rising edge) as the emulations take it, or MODEL_PHASE where
    model_ok (on the model); a missing or garbled one raises TrainingError before any run."""
    if str(BENCH_DIR) not in sys.path:
        sys.path.insert(0, str(BENCH_DIR))
    import lane_emul
    try:
        return lane_emul.check_phase_ns(wclk_phase_ns, model_ok=model_ok)
    except lane_emul.EmulationError as error:
        raise TrainingError(str(error)) from None


def _check_held_out(held_out, lanes):
    """Held-out lanes: a list of distinct lane numbers 0 .. lanes - 1 (empty: none)."""
    if not isinstance(held_out, (list, tuple)) or len(set(held_out)) != len(held_out) or \
            not all(isinstance(i, int) and not isinstance(i, bool) and 0 <= i < lanes for i in held_out):
        raise TrainingError(f"held_out must list distinct lanes 0..{lanes - 1}, got {held_out!r}")
    return list(held_out)


def _check_retrain(retrain):
    if not isinstance(retrain, bool):
        raise TrainingError(f"retrain must be True or False, got {retrain!r}")
    return retrain


def build_parameters(top=TOP, bits=BITS):
    """The Icarus build's parameters: celsi_logic's BITS (8 or 9); celsi16_logic takes none (its bytes are
    celsi_logic #(.BITS(9)))."""
    if top == TOP:
        if bits not in LANES or isinstance(bits, bool):
            raise TrainingError(f"celsi_logic is built with BITS 8 or 9, got {bits!r}")
        return {"BITS": int(bits)}
    if top == TOP16:
        if bits != LANES[-1]:
            raise TrainingError(f"celsi16_logic's bytes have {LANES[-1]} lanes, got bits {bits!r}")
        return {}
    raise TrainingError(f"the logic's tops are {TOP} and {TOP16}, got {top!r}")


def _build(build_dir, top, bits, log_file):
    from cocotb_tools.runner import get_runner
    try:
        get_runner("icarus").build(sources=rtl_sources(), hdl_toplevel=top, build_args=["-g2012"], always=True,
                                   parameters=build_parameters(top, bits), build_dir=build_dir,
                                   log_file=log_file)
    except (SystemExit, RuntimeError, OSError) as error:
        raise TrainingError(f"Icarus build of the logic ({top}, BITS {bits}) failed in {build_dir}: "
                            f"{error!r}") from error
    (Path(build_dir) / "celsi_build.json").write_text(json.dumps({"top": top, "bits": bits}))


def built_as(build_dir):
    """(top, bits) that build_logic built in build_dir, or TrainingError where it built nothing there."""
    path = Path(build_dir) / "celsi_build.json"
    try:
        found = json.loads(path.read_text())
        return found["top"], found["bits"]
    except (OSError, ValueError, KeyError, TypeError):
        raise TrainingError(f"{build_dir} holds no build of the logic by build_logic") from None


def build_logic(build_dir, log_file=None, top=TOP, bits=BITS):
    """Build the logic (rtl/, its top: celsi_logic at BITS = bits, or celsi16_logic) in Icarus in
    build_dir; returns build_dir, for run_cocotb's build_dir (one build serves any number of runs, side by
    side: a run only reads it)."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    _build(build_dir, top, bits, log_file or build_dir / "build.log")
    return build_dir


def simulator_env(test_module):
    """The simulator's environment beside the run's configuration: cocotb rewrites the assertions of the
    test module only (its default, every module, recompiles numpy and every other module that the bench
    imports, in every run), and numpy's OpenBLAS runs one thread (the bench's matrices are a few rows);
    either left as it is where the environment sets it."""
    return {"COCOTB_REWRITE_ASSERTION_FILES": os.environ.get("COCOTB_REWRITE_ASSERTION_FILES",
                                                             f"{test_module}.py"),
            "OPENBLAS_NUM_THREADS": os.environ.get("OPENBLAS_NUM_THREADS", "1")}


def run_cocotb(folder, config, testcase, test_module=TEST_MODULE, extra_path=(), build_dir=None, top=TOP,
               bits=BITS):
    """Build the logic (top, BITS = bits) in Icarus in `folder` and run one cocotb test; returns its
    result JSON. build_dir: a folder where the logic is already built (build_logic; it is then not built
    again, and must be of that top and BITS)."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = dict(config)
    config["result_path"] = str(folder / f"{testcase}.result.json")
    config_path = folder / f"{testcase}.config.json"
    config_path.write_text(json.dumps(config))
    result_path = Path(config["result_path"])
    if result_path.exists():
        result_path.unlink()
    for path in [str(ROOT), str(BENCH_DIR), *map(str, extra_path)]:
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    xml = folder / f"{testcase}.results.xml"
    try:
        if build_dir is None:
            build_dir = folder / "sim_build"
            _build(build_dir, top, bits, folder / "build.log")
        elif built_as(build_dir) != (top, bits):
            raise TrainingError(f"{build_dir} holds {built_as(build_dir)}, the run needs ({top!r}, {bits})")
        runner.test(hdl_toplevel=top, hdl_toplevel_lang="verilog", test_module=test_module, testcase=testcase,
                    build_dir=build_dir, test_dir=folder, results_xml=str(xml),
                    extra_env={"CELSI_BENCH_CONFIG": str(config_path), **simulator_env(test_module)},
                    log_file=folder / f"{testcase}.log")
    except (SystemExit, RuntimeError, OSError) as error:
        raise TrainingError(f"cocotb/Icarus run {testcase} failed in {folder}: {error!r}") from error
    failures = _failed_tests(xml)
    if failures:
        raise TrainingError(f"cocotb test {testcase} failed ({failures}); see {folder / (testcase + '.log')}")
    if not result_path.is_file():
        raise TrainingError(f"cocotb test {testcase} wrote no result ({result_path})")
    return json.loads(result_path.read_text())


def _failed_tests(xml):
    if not Path(xml).is_file():
        raise TrainingError(f"no cocotb results file {xml}")
    root = ElementTree.parse(xml).getroot()
    cases = list(root.iter("testcase"))
    if not cases:
        raise TrainingError(f"cocotb results {xml} list no test")
    return [c.get("name") for c in cases if c.find("failure") is not None or c.find("error") is not None]


def _check_vector(values, name, lanes=BITS):
    if values is None:
        return None
    try:
        values = [float(v) for v in values]
    except (TypeError, ValueError):
        raise TrainingError(f"{name}: need {lanes} finite numbers, got {values!r}") from None
    if len(values) != lanes or not all(math.isfinite(v) for v in values):
        raise TrainingError(f"{name}: need {lanes} finite numbers, got {values!r}")
    return values


def _check_bits(bits):
    if isinstance(bits, bool) or bits not in LANES:
        raise TrainingError(f"bits must be {' or '.join(map(str, LANES))} (a byte's lanes), got {bits!r}")
    return int(bits)


def _check_dead(dead, lanes):
    """dead lanes {lane: "open" | "short"} (keys may be the lanes' numbers as text, as JSON has them)."""
    if dead is None:
        return None
    if not isinstance(dead, dict):
        raise TrainingError(f"dead must map lanes to 'open' or 'short', got {dead!r}")
    out = {}
    for key, kind in dead.items():
        try:
            lane = int(key)
        except (TypeError, ValueError):
            lane = None
        if lane is None or isinstance(key, bool) or str(lane) != str(key).strip() or not 0 <= lane < lanes \
                or kind not in ("open", "short") or (kind == "short" and lane + 1 >= lanes):
            raise TrainingError(f"dead: lane {key!r}: {kind!r} is not an open or a short of a lane 0..{lanes - 1} "
                                "(a short names the lower of its two lanes)")
        out[lane] = kind
    return out


def make_model(params_path, offsets_v=None, skews_s=None, seed=1, bits=BITS, dead=None):
    """celsi.model.LinkModel on the parameter file (bits lanes, dead lanes where given: the model's
    arguments, named only where they differ from a byte of 8 clean lanes); a garbled file or argument
    raises TrainingError."""
    from celsi import model, params
    extra = {}
    if bits != BITS:
        extra["bits"] = bits
    if dead:
        extra["dead"] = dead
    try:
        return model.LinkModel(params.load(params_path), offsets_v=offsets_v, skews_s=skews_s, seed=seed, **extra)
    except (model.ModelError, params.ParamsError, OSError, ValueError, TypeError) as error:
        raise TrainingError(f"link model on {params_path}: {error}") from None


MODEL_FILE = "model.pickle"   # a run's link model, made here and loaded by the cocotb test


def save_model(model, folder):
    """The link model of a run, as made here (before any stream of it is pushed), pickled in folder for
    the cocotb test (its configuration's model_path), which so loads the very model that the sweep is
    taken on, and makes none itself (no scipy import, no parameter checks in every simulator run)."""
    import pickle
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / MODEL_FILE
    path.write_bytes(pickle.dumps(model, protocol=pickle.HIGHEST_PROTOCOL))
    return str(path)


def held_out_reference(sweeps_of, held_out, delay_code):
    """What the byte trains without the lanes held_out, on exhaustive sweeps: {"setting" (setting_choice's
    on the sweeps with those lanes failing at every point), "delay_centre", "vref_centres" (of every
    other lane at delay_code, the trained delay; None for a held-out lane or one with no window there)};
    None where no other lane passes anywhere. sweeps_of(s): the sweeps at setting s."""
    held = sorted(set(held_out))

    def without(s):
        return [np.ones_like(sweep) if i in held else sweep for i, sweep in enumerate(sweeps_of(s))]
    setting, sweeps = setting_choice(without)
    if all(not np.any(window_widths(sweep) > 0) for sweep in sweeps):
        return None
    centre, _, _ = delay_centre(sweeps)
    return {"setting": setting, "delay_centre": centre,
            "vref_centres": [None if i in held else vref_centre(sweeps[i], delay_code)
                             for i in range(len(sweeps))]}


def _result(run, sweeps_of, held_out=()):
    """train()'s and train_table()'s dict from a cocotb run and the sweeps it is held to: sweeps_of(s)
    gives the sweeps at the trim's setting s; the trained codes are held to the sweeps of the trained
    setting, and the trained setting to setting_choice's; with held_out (lanes), "held_out" is
    held_out_reference's on the same sweeps (else None)."""
    setting = run.get("setting")
    if not isinstance(setting, int) or isinstance(setting, bool) or not 0 <= setting < SETTINGS:
        raise TrainingError(f"the run gives no trim setting 0 .. {SETTINGS - 1}: {setting!r}")
    cache = {}

    def cached(s):
        if s not in cache:
            cache[s] = sweeps_of(s)
        return cache[s]
    sweep_setting, _ = setting_choice(cached)
    sweeps = cached(setting)
    lanes = len(sweeps)
    flagged = run["timeouts"]["bits"]
    if len(flagged) != lanes or len(run["vref_codes"]) != lanes:
        raise TrainingError(f"the run gives {len(run['vref_codes'])} Vref codes and {len(flagged)} flags, "
                            f"the sweeps {lanes} lanes")
    if all(not np.any(window_widths(s) > 0) for s in sweeps):
        # no bit passes anywhere: the sweep has no centre (every bit should then end flagged; the
        # bench's checks say so where one does not)
        errors = {"delay_centre": None, "vref_centres": [None] * lanes, "left_out": list(range(lanes)),
                  "min_window": [0] * DELAY_CODES, "training_delay_error_steps": 0.0,
                  "training_vref_error_steps": 0.0}
    else:
        errors = training_errors(run["delay_code"], run["vref_codes"], sweeps)
    held = held_out_reference(cached, held_out, run["delay_code"]) if held_out else None
    latencies = run["mission"]["latency_cycles"]
    repair = run.get("repair")
    if lanes == BITS:
        data_flagged = flagged
    else:
        if not isinstance(repair, dict):
            raise TrainingError("a run of a byte with its spare gives no repair")
        data_flagged = [flagged[lane] for lane in data_lanes(repair["map"], lanes)]
    latency = word_latency(latencies, data_flagged)
    trace = run["trace"]
    return {
        "lanes": lanes,
        "repair": repair,
        "setting": setting,
        "sweep_setting": sweep_setting,
        "delay_code": run["delay_code"],
        "vref_codes": run["vref_codes"],
        "slips": run["slips"],
        "word_clocks": run["word_clocks"],
        "timeouts": run["timeouts"],
        "dead_bits": run.get("dead_bits"),
        "eye_cut": run["eye_cut"],
        "no_common": run["no_common"],
        "word_latency_cycles": latency,
        "latency_by_bit": latencies,
        "delay_centre": errors["delay_centre"],
        "vref_centres": errors["vref_centres"],
        "left_out": errors["left_out"],
        "min_window": errors["min_window"],
        "training_delay_error_steps": errors["training_delay_error_steps"],
        "training_vref_error_steps": errors["training_vref_error_steps"],
        "held_out": held,
        "prbs": run["prbs"],
        "best_run": run["best_run"],
        "finished": run["finished"],
        "wclk_phase_ns": run["wclk_phase_ns"],
        "tx_take_off_edges_ns": run.get("tx_take_off_edges_ns"),
        "first": run["first"],
        "trace": {"setting": [row[0] for row in trace],
                  "delay_code": [row[1] for row in trace],
                  "vref_codes": [row[2:2 + lanes] for row in trace],
                  "error_counts": [row[2 + lanes:] for row in trace]},
    }


def train_table(table, folder, wclk_phase_ns, seed=1, prbs_words=64, mission_words=48, retrain=False,
                test_module=TEST_MODULE, extra_path=(), build_dir=None, held_out=()):
    """Train the logic on a window table (table_loop.py) in place of the model; the same dict as
    train(), the sweeps being the table's (table_sweeps). build_dir, held_out: as train()'s."""
    table_sweeps(table)
    held_out = _check_held_out(held_out, BITS)
    config = {"table": table, "seed": seed, "train_limit_wc": TRAIN_LIMIT_WC,
              "prbs_words": prbs_words, "mission_words": mission_words,
              "wclk_phase_ns": check_phase(wclk_phase_ns), "retrain": _check_retrain(retrain)}
    run = run_cocotb(folder, config, "lane_train", test_module=test_module, extra_path=extra_path,
                     build_dir=build_dir)
    if not run["finished"]:
        raise TrainingError(f"training did not end within {TRAIN_LIMIT_WC} word clocks")
    return _result(run, lambda s: table_sweeps(table, s), held_out)


def train(params_path, folder, offsets_v=None, skews_s=None, seed=1, prbs_words=64,
          mission_words=48, wclk_phase_ns=None, retrain=False, test_module=TEST_MODULE, extra_path=(),
          build_dir=None, bits=BITS, dead=None, force_map=None, held_out=()):
    """Train the logic on the model (contract section 4); returns a dict (see the module docstring).

    Keys: delay_code, vref_codes[8], slips[8], word_clocks, timeouts {delay_loop, vref_loop,
    align_loop, bits[8]}, eye_cut, no_common, word_latency_cycles (worst trained bit; None if a
    trained bit's mission words did not come through), delay_centre, vref_centres[8], training_delay_error_steps,
    training_vref_error_steps, trace {delay_code[], vref_codes[][8], error_counts[][8]}, and
    left_out (bits the sweep leaves out), prbs (after training), latency_by_bit, finished,
    wclk_phase_ns (as the emulation set it), tx_take_off_edges_ns (the times of the clk250 edges between
    clk125's at which the 16:8 stage took a word: lane_emul.tx_take_off_edge; None where the cocotb test
    did not watch it), first (retrain: the first training's codes and flags, the
    keys of the cocotb test's train_once; else None). wclk_phase_ns is required (the module docstring);
    MODEL_PHASE leaves wclk where the model's delays and des_div's release put it (the lane's benches).
    build_dir: as run_cocotb's (built for celsi_logic at BITS = bits). bits: 8, or 9 (the byte with its
    spare, the lists above then of nine lanes, lane 8 the spare; and repair: the REPAIR register's map,
    repaired, repair_error, spare_dead); dead: the model's dead lanes {lane: "open" | "short"};
    force_map: at nine lanes, REPAIR written with FORCE and this MAP_SET before the training; held_out:
    lanes whose absence the result's "held_out" gives (held_out_reference: the setting, delay centre and
    Vref centres that the exhaustive sweeps give the other lanes), None where none are named.
    """
    phase = check_phase(wclk_phase_ns, model_ok=True)
    retrain = _check_retrain(retrain)
    bits = _check_bits(bits)
    dead = _check_dead(dead, bits)
    held_out = _check_held_out(held_out, bits)
    if force_map is not None and (bits == BITS or isinstance(force_map, bool) or
                                  not isinstance(force_map, int) or not 0 <= force_map < 16):
        raise TrainingError(f"force_map is a MAP_SET 0..15 of a byte with its spare, got {force_map!r}")
    offsets_v = _check_vector(offsets_v, "offsets_v", bits)
    skews_s = _check_vector(skews_s, "skews_s", bits)
    if not Path(params_path).is_file():
        raise TrainingError(f"parameter file not found: {params_path}")
    for path in [str(ROOT), *map(str, extra_path)]:
        if path not in sys.path:
            sys.path.insert(0, path)
    model = make_model(params_path, offsets_v, skews_s, seed, bits, dead)
    if model_lanes(model) != bits:
        raise TrainingError(f"the model has {model_lanes(model)} lanes, the training {bits}")
    config = {"params_path": str(Path(params_path).resolve()), "offsets_v": offsets_v,
              "skews_s": skews_s, "seed": seed, "train_limit_wc": TRAIN_LIMIT_WC,
              "prbs_words": prbs_words, "mission_words": mission_words, "wclk_phase_ns": phase,
              "retrain": retrain, "model_path": save_model(model, folder), "bits": bits}
    if force_map is not None:
        config["force_map"] = force_map
    run = run_cocotb(folder, config, "lane_train", test_module=test_module, extra_path=extra_path,
                     build_dir=build_dir, bits=bits)
    if not run["finished"]:
        raise TrainingError(f"training did not end within {TRAIN_LIMIT_WC} word clocks")
    return _result(run, lambda s: model_sweeps(model, setting=s), held_out)


def probe_latency(folder, wclk_phase_ns, probe, table=None, params_path=None, seed=1, build_dir=None):
    """The cocotb test probe_latency at one phase of wclk, on a window table or on the model (params_path).

    probe: {"probe_good", "probe_bad"} delay codes (and "probe_vref", every bit's Vref code), or with
    "probe_kind": "vref" a change of bit 0's Vref code to "probe_vref_bad" at delay "probe_good".
    Returns {"first_error_wc", "first_error_counts"[8], "locked_before", "wclk_phase_ns"}; a probe that
    sees no error raises TrainingError."""
    if (table is None) == (params_path is None):
        raise TrainingError("probe_latency takes a table or a parameter file, one of them")
    config = dict(probe, seed=seed, wclk_phase_ns=check_phase(wclk_phase_ns, model_ok=params_path is not None))
    if table is not None:
        table_sweeps(table)
        config["table"] = table
    else:
        if not Path(params_path).is_file():
            raise TrainingError(f"parameter file not found: {params_path}")
        config["params_path"] = str(Path(params_path).resolve())
        config["model_path"] = save_model(make_model(params_path, seed=seed), folder)
    run = run_cocotb(folder, config, "probe_latency", build_dir=build_dir)
    if run.get("first_error_wc") is None:
        raise TrainingError(f"probe_latency at wclk phase {wclk_phase_ns} ns saw no error")
    return run


# ---- the 16-bit lane (celsi16_logic: two bytes with their spares) ------------------------------

BYTES16 = 2                   # the 16-bit lane's bytes


def byte_phases(wclk_phase_ns):
    """Each byte's wclk phase of a 16-bit lane's run at wclk_phase_ns: byte 0 at the run's phase, byte 1
    half a clk250 period later (the two bytes' word clocks are independent: each strobe's flight and
    des_div's release set its own), both in [0, 4) ns."""
    phase = check_phase(wclk_phase_ns)
    period = 4.0
    return [phase, round((phase + period / 2) % period, 9)]


def _check_force_maps(force_maps):
    if force_maps is None:
        return [None] * BYTES16
    if not isinstance(force_maps, (list, tuple)) or len(force_maps) != BYTES16:
        raise TrainingError(f"force_maps gives one entry a byte ({BYTES16}), got {force_maps!r}")
    for value in force_maps:
        if value is not None and (isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 16):
            raise TrainingError(f"force_maps: a MAP_SET is 0..15 or None, got {value!r}")
    return list(force_maps)


def train16(models, folder, wclk_phase_ns, retrain=False, force_maps=None, seed=1, prbs_words=64,
            mission_words=48, build_dir=None):
    """Train celsi16_logic in Icarus through cocotb (benches/cocotb/test_celsi16.py) on two link models,
    one a byte (nine lanes each: the 16-bit lane's draw, its dead lanes), each byte's wclk at its phase
    (byte_phases); both trainings started by one broadcast write. force_maps: per byte a MAP_SET written
    with FORCE before the training, or None. retrain: trained twice, no reset between.

    Returns {"bytes": [per byte: the keys of the cocotb test's read_training (nine lanes' codes, slips and
    flags, repair {map, repaired, repair_error, spare_dead, ...}, word_clocks, finished), "prbs" (its
    counters: checker_errors and losses_of_lock of data bits 0..7, locked [9], unused {errors,
    losses_of_lock}, and reference: celsi.prbs on its eight data bits of rx_data), latency_by_bit [8],
    data_lanes (each data bit's lane through the map), wclk_phase_ns (as its emulation set it),
    tx_take_off_edges_ns], "first": the first trainings' bytes where retrain (else None), "word_clocks":
    the longer training's, "wclk_phases_ns": the phases asked for}. build_dir: a build of celsi16_logic
    (build_logic(..., top=TOP16, bits=9))."""
    phases = byte_phases(wclk_phase_ns)
    retrain = _check_retrain(retrain)
    force_maps = _check_force_maps(force_maps)
    if not isinstance(models, (list, tuple)) or len(models) != BYTES16:
        raise TrainingError(f"train16 takes one model a byte ({BYTES16}), got {models!r}")
    folder = Path(folder).resolve()
    paths = []
    for byte, model in enumerate(models):
        if model_lanes(model) != LANES[-1]:
            raise TrainingError(f"byte {byte}: the model has {model_lanes(model)} lanes, a byte of the 16-bit "
                                f"lane {LANES[-1]}")
        paths.append(save_model(model, folder / f"byte{byte}"))
    config = {"model_paths": paths, "wclk_phases_ns": phases, "retrain": retrain, "force_maps": force_maps,
              "seed": seed, "train_limit_wc": TRAIN_LIMIT_WC, "prbs_words": prbs_words,
              "mission_words": mission_words}
    run = run_cocotb(folder, config, "lane16_train", test_module=TEST_MODULE16, build_dir=build_dir, top=TOP16,
                     bits=LANES[-1])
    return result16(run, phases)


def result16(run, phases):
    """train16's dict from the cocotb test's result (train16's docstring); a garbled one raises
    TrainingError."""
    try:
        out = []
        for byte in range(BYTES16):
            entry = dict(run["bytes"][byte])
            data = slice(BITS * byte, BITS * (byte + 1))
            entry["prbs"] = dict(entry["prbs"], reference=run["prbs_reference"][data])
            entry["latency_by_bit"] = run["mission"]["latency_cycles"][data]
            entry["data_lanes"] = data_lanes(entry["repair"]["map"], LANES[-1]) \
                if 0 <= entry["repair"]["map"] <= SPARE else None
            entry["wclk_phase_ns"] = run["wclk_phase_ns"][byte]
            entry["tx_take_off_edges_ns"] = run["tx_take_off_edges_ns"][byte]
            out.append(entry)
        first = run.get("first")
        if not all(entry["finished"] for entry in out):
            raise TrainingError(f"a byte's training did not end within {TRAIN_LIMIT_WC} word clocks")
        return {"bytes": out, "first": first, "word_clocks": max(int(e["word_clocks"]) for e in out),
                "wclk_phases_ns": list(phases)}
    except (KeyError, IndexError, TypeError) as error:
        raise TrainingError(f"the 16-bit lane's run lacks a figure: {error!r}") from None
