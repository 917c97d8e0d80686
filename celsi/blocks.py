"""The blocks bench: block runs at the corner, the link model fitted to them, and the logic trained on it.

    python3 -m celsi.blocks              as signoff's bench `blocks` (reads $SIGNOFF_DIR, $SIGNOFF_HEADER,
                                         $SIGNOFF_NETLIST, $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_VTT)
    python3 -m celsi.blocks --params-only   the same, without the training (while designing)

Before any block run, signoff's inputs are checked (celsi.ngspice.signoff_inputs): the corner is one of
the locked limits file's, the header is that corner (its first line's process and temperature, its .temp,
.param vdd and .param vtt), $SIGNOFF_VDD and $SIGNOFF_VTT are numbers equal to the corner's supplies,
the netlist defines every leaf cell of signoff/celsi.toml (celsi.ngspice.need_cells), and
CELSI_BLOCK_WORKERS, where set, is a whole number from 1 up and CELSI_BLOCK_IDLE_WORKERS (the block runs
beside them at the idle priority, celsi.blockruns.run_all) one from 0 up; a refused input is one line on
stderr and exit 1, and nothing is written.

Steps: celsi.blockruns runs the decks of benches/model (and the channel's AC deck) in subfolders of
$SIGNOFF_DIR in parallel, one ngspice thread each, and fits the parameters; they are checked
(celsi.params: a value out of its physical range stops the bench) and written to params.json; a
LinkModel is built on them; celsi.training.train(params.json, folder, bits=9) trains the SystemVerilog
logic (celsi_logic at BITS = 9: the byte with its spare, lane 8, as celsi16_logic's bytes are) on the
nine-lane model of them (lane 8 the spare, offset and skew 0 as every lane's here), so that the lane gets
nine Vref codes; the training's figures are of the nine lanes. It prints "name = number" lines: the DAC's span and reversals, the channel's loss, the
training's figures (the trained setting of the strobe trim, training_setting, and the sweep's rule's,
training_sweep_setting, among them), and the model's parameters (scalars, and the first, last, least and largest of
each list). A failed block run, a parameter out of range or a missing training module exits
non-zero with a message, after printing every figure that it has.
"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from celsi import blockruns, dac, ngspice, params

GENERATOR = "python3 -m celsi.blocks (block runs at {corner})"
SUMMARY = {"dac_vref_v": "dac_vref", "stb_clk_e_s": "stb_clk_e", "stb_clk_o_s": "stb_clk_o"}


def figures_of(doc):
    """The parameter figures to print: scalars by name; each list as NAME_first, _last, _min, _max."""
    figures = {}
    for name, entry in doc["parameters"].items():
        value = entry["value"]
        if isinstance(value, list):
            array = np.asarray(value)
            for key, number in (("first", array[0]), ("last", array[-1]), ("min", array.min()), ("max", array.max())):
                figures[f"{name}_{key}"] = float(number)
        else:
            figures[name] = float(value)
    return figures


def derived(doc, vtt):
    """The bench rows' figures from the parameters: DAC span and reversals, duty error, trim range."""
    p = doc["parameters"]
    below, above = dac.span_mv(p["dac_vref_v"]["value"], vtt)
    e, o = np.asarray(p["stb_clk_e_s"]["value"]), np.asarray(p["stb_clk_o_s"]["value"])
    tables = e.size // params.TRIM_CODES                 # 1 (every setting) or one a setting
    per_setting = {}
    for s in range(tables):
        es = e[params.TRIM_CODES * s:params.TRIM_CODES * (s + 1)]
        per_setting[f"strobe_trim_range_s{s}_ps"] = float((es[-1] - es[0]) * 1e12)
    if "stb_fit_rms_s" in p:
        per_setting.update({f"strobe_fit_rms_s{s}_ps": float(v) * 1e12
                            for s, v in enumerate(p["stb_fit_rms_s"]["value"])})
    if "stb_lost" in p:
        per_setting["strobe_lost_codes"] = int(np.count_nonzero(np.asarray(p["stb_lost"]["value"]) > 0.5))
    return {"vref_below_vtt_mv": below, "vref_above_vtt_mv": above,
            "vref_reversals": dac.reversals(p["dac_vref_v"]["value"]),
            "channel_loss_db": p["channel_loss_db"]["value"],
            "drv_source_up_ohm": p["drv_source_up_ohm"]["value"],
            "drv_source_down_ohm": p["drv_source_down_ohm"]["value"],
            "term_ohm": 0.5 * (p["term_at_high_ohm"]["value"] + p["term_at_low_ohm"]["value"]),
            "pad_c_ff": p["pad_c_f"]["value"] * 1e15,
            "strobe_duty_error_ps": float(np.max(np.abs(o - e - 500e-12)) * 1e12),
            # setting 0's range (the others: strobe_trim_range_sN_ps)
            "strobe_trim_range_ps": float((e[params.TRIM_CODES - 1] - e[0]) * 1e12),
            **per_setting,
            "stb_supply_sens_ps_per_mv": p["stb_supply_sens_s_per_v"]["value"] * 1e9,
            "jitter_rms_ps": p["jitter_rms_s"]["value"] * 1e12,
            "noise_in_rms_mv": p["noise_in_rms_v"]["value"] * 1e3,
            # each slicer's lag (celsi.aperture), the model's aperture and the lane's effective instant
            "sa_lag_e_ps": p["sa_aperture_e_s"]["value"] * 1e12,
            "sa_lag_o_ps": p["sa_aperture_o_s"]["value"] * 1e12}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


class BlocksError(RuntimeError):
    """A block run, the parameter file, the model or the training failed; the message says which."""


def fit(folder, header, cells, corner, vdd, vtt, workers=None):
    """The block runs at the corner, `workers` at a time (celsi.blockruns.block_workers where not given),
    and the parameter file: (doc, params_path, figures).

    figures: the bench rows' figures and the parameters' (derived() and figures_of()), with the block
    runs' wall time. Raises BlocksError on a failed block run or a parameter out of range.
    """
    folder = Path(folder)
    start = time.monotonic()
    try:
        logs = blockruns.run_all(folder / "runs", header, cells, workers=workers,
                                 idle_workers=blockruns.block_idle_workers())
        entries = blockruns.measure(folder / "runs", logs, corner, vdd, vtt, header)
        doc = params.document(blockruns.corner_fields(corner, vdd, vtt), GENERATOR.format(corner=corner), entries)
    except (blockruns.BlockRunError, params.ParamsError, ValueError, OSError) as error:
        raise BlocksError(str(error)) from error
    params_path = params.save(folder / "params.json", doc)
    figures = derived(doc, vtt)
    figures["block_runs_wall_s"] = time.monotonic() - start
    figures.update(figures_of(doc))
    return doc, params_path, figures


def check_model(params_path):
    """The link model built on the parameter file, or BlocksError where it refuses them."""
    from celsi import model
    try:
        return model.LinkModel(params.load(params_path))
    except (model.ModelError, params.ParamsError) as error:
        raise BlocksError(f"the model refuses the parameters: {error}") from error


TRAIN_LANES = 9               # the lanes trained: a byte's eight data lanes and its spare (lane 8)


def train(params_path, folder):
    """The logic trained on the nine-lane model of params_path (celsi_logic at BITS = 9, TRAIN_LANES):
    (training result, figures of the training rows), every per-lane figure of the nine lanes (lane 8 the
    spare: training_vref_code_bit8), and the repair that the training ended with (training_repair_map: 8,
    none, where every lane trained; training_repair_flags: repaired, repair error and spare dead set).

    At this bench no offset is planted, so every lane must train: a lane that ends flagged has no trained
    code, and the training's Vref error is then taken as the DAC's whole span (64 steps), a failure
    that no rounding hides. The word latency is left out where a trained bit's words did not come
    through. Raises BlocksError where the training is not built or could not run.
    """
    try:
        from celsi import training
    except ImportError as error:
        raise BlocksError(f"training not built ({error})") from error
    try:
        found = training.train(params_path, Path(folder) / "training", wclk_phase_ns=training.MODEL_PHASE,
                               bits=TRAIN_LANES)
    except Exception as error:          # a TrainingError or a crash of the logic's run: the rows fail
        raise BlocksError(f"training failed: {type(error).__name__}: {error}") from error
    Path(folder, "training.json").write_text(json.dumps(found, indent=1, default=str))
    try:
        flagged = int(np.count_nonzero(np.asarray(found["timeouts"]["bits"], dtype=bool)))
        vref_error = found["training_vref_error_steps"] if flagged == 0 else float(training.VREF_CODES)
        figures = {"training_word_clocks": found["word_clocks"],
                   "training_delay_error_steps": found["training_delay_error_steps"],
                   "training_vref_error_steps": vref_error,
                   "training_delay_code": found["delay_code"],
                   "training_setting": found["setting"],
                   "training_sweep_setting": found["sweep_setting"],
                   "training_delay_centre": found["delay_centre"],
                   "training_flagged_bits": flagged,
                   # the logic's flag that the centre run of delay codes touches code 0 or 31: the eye is
                   # cut by the trim's range and its trained centre is biased (printed, gates no row)
                   "training_eye_cut": int(bool(found["eye_cut"])),
                   "training_timeouts": int(np.count_nonzero(np.asarray(_flags(found["timeouts"]))))}
        figures.update({f"training_vref_code_bit{bit}": code for bit, code in enumerate(found["vref_codes"])})
        repair = found["repair"]
        figures["training_repair_map"] = repair["map"]
        figures["training_repair_flags"] = int(bool(repair["repaired"])) + int(bool(repair["repair_error"])) + \
            int(bool(repair["spare_dead"]))
        # the word latency exists only where every trained bit's mission words came through; where they did
        # not, the figure is left out (its row then has no value and fails) and the reason is printed
        if found["word_latency_cycles"] is not None:
            figures["word_latency_cycles"] = found["word_latency_cycles"]
        else:
            print("blocks: the trained lane's mission words did not come through on every bit: no word latency",
                  file=sys.stderr)
    except (KeyError, TypeError, ValueError) as error:
        raise BlocksError(f"the training's result lacks a figure: {error}") from error
    return found, figures


def main(argv=None):
    parser = ngspice.CommandParser(
        prog="python3 -m celsi.blocks",
        description="The blocks bench under signoff: block runs at the corner, the link model fitted to them "
                    "and the logic trained on it. It reads $SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, "
                    "$SIGNOFF_CORNER, $SIGNOFF_VDD and $SIGNOFF_VTT, and checks them against the locked "
                    "corners before any block run.")
    parser.add_argument("--params-only", action="store_true", help="stop after the parameter file")
    args = parser.parse_args(argv)
    try:
        inputs = ngspice.signoff_inputs()
        # every leaf cell in the netlist, and the block runs' count, before any block run
        ngspice.need_cells(inputs.cells)
        blockruns.block_workers()
        blockruns.block_idle_workers()
    except (ngspice.InputError, blockruns.BlockRunError) as error:
        return ngspice.refuse("blocks", error)
    folder, header, cells, corner, vdd, vtt = inputs
    try:
        doc, params_path, figures = fit(folder, header, cells, corner, vdd, vtt)
        print_figures(figures)
        check_model(params_path)
        if args.params_only:
            return 0
        print_figures(train(params_path, folder)[1])
    except BlocksError as error:
        return ngspice.refuse("blocks", error)
    return 0


def _flags(timeouts):
    """The time-out flags of a training result as a flat list (a dict of flags or lists, or a list)."""
    if isinstance(timeouts, dict):
        values = []
        for value in timeouts.values():
            values += list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        return [bool(v) for v in values]
    return [bool(v) for v in np.ravel(timeouts)]


if __name__ == "__main__":
    sys.exit(main())
