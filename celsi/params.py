"""The link model's parameter file: one JSON a corner, written from the block runs, read by the model.

One concept: the parameters of celsi.model, each with its unit, the block run that measured it and
the range inside which it is physical. The file (format "celsi-model-params 1"):

    {"format": "celsi-model-params 1",
     "corner": {"name": "tt_025C_1v80", "process": "tt", "vdd_v": 1.8, "temp_c": 25, "vtt_v": 0.9},
     "generator": "python3 -m celsi.blocks (block runs at tt_025C_1v80)",
     "parameters": {NAME: {"value": number | list of numbers, "unit": UNIT,
                           "run": "benches/model/DECK.spice at CORNER: what was measured"}}}

load(path) checks every entry against SPEC (known format, every name present, the unit SPEC gives,
finite numbers, a list of the right length, every value inside its physical range, the corner's
fields) and raises ParamsError with a message on the first fault; save(path, params) checks the same
before it writes. Names not in SPEC are kept (the blocks bench adds datasheet figures) but must carry
a finite value, a unit and a run too.
"""

import json
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

FORMAT = "celsi-model-params 1"

UI_S = 500e-12                    # s, one bit at 2 Gb/s
DAC_CODES = 64                    # the 6-bit Vref DAC
TRIM_CODES = 32                   # the 5-bit strobe trim
TRIM_SETTINGS = 4                 # the strobe trim's 2-bit setting (s1 s0)
TRIM_BITS = 5                     # code bits t0 .. t4 (t0 the LSB)


class ParamsError(ValueError):
    """A parameter file is missing, garbled, or holds a value that is not physical."""


class Spec(NamedTuple):
    unit: str                     # the unit the value is in
    low: float                    # physical range, inclusive, of the value (of every element of a list)
    high: float
    length: int | tuple | None    # None: a scalar; an int: a list of that length; (lo, hi): a length range
    about: str                    # what it is


# The model's parameters. Step responses are sampled every step_dt_s from their launch instant.
SPEC = {
    "step_dt_s": Spec("s", 0.5e-12, 20e-12, None, "time step of every step response below"),
    "phase_edge_lag_s": Spec("s", 0.0, 100e-12, None,
                             "a phase's 50 % crossing at ser_mux4 after its bench edge starts (t0 + k UI)"),
    "pad_low_v": Spec("V", 0.2, 1.2, None, "settled receiver pad level of a 0"),
    "pad_high_v": Spec("V", 0.6, 1.6, None, "settled receiver pad level of a 1"),
    "line_rise_step_v": Spec("V", -0.3, 1.2, (100, 4000),
                             "receiver pad less pad_low_v after the phase edge that launches a 0 -> 1"),
    "line_fall_step_v": Spec("V", -0.3, 1.2, (100, 4000),
                             "pad_high_v less the receiver pad after the phase edge that launches a 1 -> 0"),
    "xtalk_a_rise_v": Spec("V", -0.2, 0.2, (100, 4000),
                           "victim pad change after neighbour a's source starts a 0 -> vdd ramp"),
    "xtalk_a_fall_v": Spec("V", -0.2, 0.2, (100, 4000),
                           "victim pad change after neighbour a's source starts a vdd -> 0 ramp"),
    "xtalk_b_rise_v": Spec("V", -0.2, 0.2, (100, 4000),
                           "victim pad change after neighbour b's source starts a 0 -> vdd ramp"),
    "xtalk_b_fall_v": Spec("V", -0.2, 0.2, (100, 4000),
                           "victim pad change after neighbour b's source starts a vdd -> 0 ramp"),
    "pa_gain": Spec("1", 1.0, 50.0, None, "preamp small-signal differential gain (fit)"),
    "pa_limit_v": Spec("V", 0.05, 2.0, None, "preamp output limit: out = limit tanh(gain x / limit) (fit)"),
    "pa_f3db_hz": Spec("Hz", 1e8, 3e10, None, "preamp one-pole bandwidth after the limiter (fit)"),
    "pa_delay_s": Spec("s", 0.0, 300e-12, None, "preamp pure delay before the limiter (fit)"),
    "pa_offset_v": Spec("V", -0.05, 0.05, None, "preamp systematic input offset, pad-referred (op)"),
    "pa_fit_rms_v": Spec("V", 0.0, 0.2, None, "rms residual of the preamp fit at its output"),
    "sa_aperture_e_s": Spec("s", -100e-12, 200e-12, None,
                            "slicer E lag: its impulse sensitivity's centroid after clk_e's rising 50 % point"),
    "sa_aperture_o_s": Spec("s", -100e-12, 200e-12, None,
                            "slicer O lag: its impulse sensitivity's centroid after clk_o's rising 50 % point"),
    "sa_offset_e_v": Spec("V", -0.05, 0.05, None, "slicer E systematic offset, pad-referred"),
    "sa_offset_o_v": Spec("V", -0.05, 0.05, None, "slicer O systematic offset, pad-referred"),
    "dac_vref_v": Spec("V", 0.0, 1.9, DAC_CODES, "vref_dac6 output at codes 0 .. 63, between its string's rails (vss, vdd <= 1.89 V)"),
    "stb_clk_e_s": Spec("s", 0.2e-9, 4e-9, (TRIM_CODES, TRIM_SETTINGS * TRIM_CODES),
                        "clk_e's rising 50 % point after the strobe's rising launch edge, code c of setting s "
                        "at 32 s + c (32 values: one table for every setting)"),
    "stb_clk_o_s": Spec("s", 0.5e-9, 5e-9, (TRIM_CODES, TRIM_SETTINGS * TRIM_CODES),
                        "clk_o's rising 50 % point after the same launch edge, as stb_clk_e_s"),
    "stb_supply_sens_s_per_v": Spec("s/V", -1e-8, 1e-8, None,
                                    "strobe receive path delay against its supply (clk_e, code 16)"),
    "supply_noise_rms_v": Spec("V", 0.0, 0.1, None, "stated supply noise on the strobe path (assumption)"),
    "jitter_rms_s": Spec("s", 0.0, 50e-12, None, "sampling jitter the model assumes, rms"),
    "noise_in_rms_v": Spec("V", 0.0, 0.02, None, "preamp input-referred noise, rms (from .noise)"),
    "channel_loss_db": Spec("dB", 0.5, 10.0, None, "-20 log10 |S21| of chan_3mm at 1 GHz, 50 ohm ports"),
}

# Parameters that a file may leave out (the files written before the trim had its setting): where it does,
# no code loses the clock.
OPTIONAL = {
    "stb_lost": Spec("1", 0.0, 1.0, (TRIM_CODES, TRIM_SETTINGS * TRIM_CODES),
                     "1 where the trim loses the clock (clk_e stops toggling) at code c of setting s, at "
                     "32 s + c, as stb_clk_e_s; such a code fails every point"),
}
SPEC.update(OPTIONAL)

CORNER_FIELDS = {"name": str, "process": str, "vdd_v": float, "temp_c": float, "vtt_v": float}


class Params:
    """A checked parameter file: p[name] is a float or a numpy array; p.unit(name), p.run(name)."""

    def __init__(self, document):
        self.document = check(document)
        self.corner = dict(self.document["corner"])
        self.generator = self.document["generator"]
        entries = self.document["parameters"]
        self._values = {name: (np.asarray(entry["value"], dtype=float) if isinstance(entry["value"], list)
                               else float(entry["value"])) for name, entry in entries.items()}

    def __getitem__(self, name):
        if name not in self._values:
            raise ParamsError(f"no parameter {name!r}")
        return self._values[name]

    def __contains__(self, name):
        return name in self._values

    def names(self):
        return list(self._values)

    def unit(self, name):
        return self.document["parameters"][name]["unit"]

    def run(self, name):
        return self.document["parameters"][name]["run"]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{what}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ParamsError(f"{what}: not finite ({value!r})")
    return float(value)


def check_entry(name, entry):
    """Check one parameter entry against SPEC (or, for a name outside it, its form alone)."""
    if not isinstance(entry, dict) or set(entry) != {"value", "unit", "run"}:
        raise ParamsError(f"parameter {name}: expected the keys value, unit, run; got {entry!r}")
    if not isinstance(entry["unit"], str) or not entry["unit"]:
        raise ParamsError(f"parameter {name}: no unit")
    if not isinstance(entry["run"], str) or not entry["run"].strip():
        raise ParamsError(f"parameter {name}: no run named")
    value = entry["value"]
    values = value if isinstance(value, list) else [value]
    numbers = [_number(v, f"parameter {name}") for v in values]
    if isinstance(value, list) and not numbers:
        raise ParamsError(f"parameter {name}: an empty list")
    spec = SPEC.get(name)
    if spec is None:
        return
    if entry["unit"] != spec.unit:
        raise ParamsError(f"parameter {name}: unit {entry['unit']!r}, expected {spec.unit!r}")
    if spec.length is None and isinstance(value, list):
        raise ParamsError(f"parameter {name}: expected one number, got a list")
    if spec.length is not None:
        if not isinstance(value, list):
            raise ParamsError(f"parameter {name}: expected a list, got one number")
        low, high = (spec.length, spec.length) if isinstance(spec.length, int) else spec.length
        if not low <= len(value) <= high:
            raise ParamsError(f"parameter {name}: {len(value)} values, expected {spec.length}")
    bad = [v for v in numbers if not spec.low <= v <= spec.high]
    if bad:
        raise ParamsError(f"parameter {name}: {bad[0]!r} {spec.unit} lies outside its physical range "
                          f"[{spec.low:g}, {spec.high:g}] ({spec.about})")


def check(document):
    """Check a whole parameter document (a dict); return it, or raise ParamsError."""
    if not isinstance(document, dict):
        raise ParamsError("the parameter file is not a JSON object")
    if document.get("format") != FORMAT:
        raise ParamsError(f"unknown format {document.get('format')!r}, expected {FORMAT!r}")
    corner = document.get("corner")
    if not isinstance(corner, dict):
        raise ParamsError("no corner")
    for field, kind in CORNER_FIELDS.items():
        if field not in corner:
            raise ParamsError(f"corner: no {field}")
        if kind is str and not (isinstance(corner[field], str) and corner[field]):
            raise ParamsError(f"corner: {field} must be a name")
        if kind is float:
            _number(corner[field], f"corner {field}")
    if not isinstance(document.get("generator"), str) or not document["generator"].strip():
        raise ParamsError("no generator")
    parameters = document.get("parameters")
    if not isinstance(parameters, dict):
        raise ParamsError("no parameters")
    missing = [name for name in SPEC if name not in parameters and name not in OPTIONAL]
    if missing:
        raise ParamsError(f"missing parameters: {', '.join(missing)}")
    for name, entry in parameters.items():
        check_entry(name, entry)
    values = {name: parameters[name]["value"] for name in SPEC if name in parameters}
    tables = [len(values[name]) for name in ("stb_clk_e_s", "stb_clk_o_s", "stb_lost") if name in values]
    if any(n not in (TRIM_CODES, TRIM_SETTINGS * TRIM_CODES) for n in tables) or len(set(tables)) != 1:
        raise ParamsError(f"stb_clk_e_s, stb_clk_o_s and stb_lost must each hold {TRIM_CODES} values (every "
                          f"setting) or {TRIM_SETTINGS * TRIM_CODES} (each setting's), all alike; got {tables}")
    if "stb_lost" in values and any(v not in (0, 1) for v in values["stb_lost"]):
        raise ParamsError("stb_lost: every value must be 0 or 1")
    if values["pad_high_v"] <= values["pad_low_v"]:
        raise ParamsError("pad_high_v is not above pad_low_v: the line's levels are swapped")
    for name in ("line_rise_step_v", "line_fall_step_v"):
        if len(values[name]) != len(values["line_rise_step_v"]):
            raise ParamsError("line_rise_step_v and line_fall_step_v differ in length")
    return document


def strobe_table(p, setting):
    """(clk_e, clk_o, lost) of one trim setting: two arrays of TRIM_CODES delays (s) and a boolean array
    (the codes that lose the clock), from a Params or a parameter document. A table of TRIM_CODES values
    serves every setting."""
    if isinstance(setting, bool) or not isinstance(setting, (int, np.integer)) or \
            not 0 <= setting < TRIM_SETTINGS:
        raise ParamsError(f"setting must be an integer 0 .. {TRIM_SETTINGS - 1}, got {setting!r}")
    if isinstance(p, Params):
        get = p.__getitem__
        has = p.__contains__
    else:
        check(p)
        get = lambda name: np.asarray(p["parameters"][name]["value"], dtype=float)
        has = lambda name: name in p["parameters"]
    out = []
    for name in ("stb_clk_e_s", "stb_clk_o_s", "stb_lost"):
        if name == "stb_lost" and not has(name):
            out.append(np.zeros(TRIM_CODES, dtype=bool))
            continue
        values = np.asarray(get(name), dtype=float)
        if values.size == TRIM_SETTINGS * TRIM_CODES:
            values = values[TRIM_CODES * setting:TRIM_CODES * (setting + 1)]
        out.append(values > 0.5 if name == "stb_lost" else values.copy())
    return tuple(out)


def load(path):
    """Read and check a parameter file; return Params. Raises ParamsError."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"no parameter file {path}")
    try:
        document = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    try:
        return Params(document)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None


def entry(value, unit, run):
    """One parameter entry: numbers become floats, arrays lists."""
    if isinstance(value, np.ndarray):
        value = [float(v) for v in value.ravel()]
    elif isinstance(value, (list, tuple)):
        value = [float(v) for v in value]
    else:
        value = float(value)
    return {"value": value, "unit": unit, "run": run}


def document(corner, generator, parameters):
    """A parameter document from its parts (checked)."""
    return check({"format": FORMAT, "corner": dict(corner), "generator": generator,
                  "parameters": dict(parameters)})


def save(path, params):
    """Write a parameter document (a dict, or Params) as JSON after checking it; return the Path."""
    doc = params.document if isinstance(params, Params) else params
    check(doc)
    path = Path(path)
    path.write_text(json.dumps(doc, indent=1) + "\n")
    return path
