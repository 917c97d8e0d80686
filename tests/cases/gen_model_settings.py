"""Writes the logic bench's parameter files with per-setting strobe delays, tests/cases/model_params_tt_*.json.

    python3 tests/cases/gen_model_settings.py

Until the strobe trim's settings differ in the cell, every setting of the block runs is the same chain;
these files give the training's setting search eyes that move with the setting. Each is
tests/cases/model_params_tt.json (the blocks bench's parameter file of tt_025C_1v80) with its stb_clk_e_s
and stb_clk_o_s made four tables, one a setting (index 32 s + c), each setting's table that file's table
delayed by a constant (the same trim range), and with stb_lost where a file says so. At that file's table
the eye's full windows run over delay codes 11..31 (cut by the trim's last code); 100 ps later they run
over about 3..29, 200 ps later about 0..20 and 250 ps later about 0..15 (celsi.model's sweep, seed 1). The
generator field of each file names this script; rerunning it rewrites them all the same.
"""

import json
from pathlib import Path

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/gen_model_settings.py (from tests/cases/model_params_tt.json)"
SOURCE = HERE / "model_params_tt.json"
CODES, SETTINGS = 32, 4

# file -> (the delay added at each setting (s), the codes that lose the clock at each setting, why)
FILES = {
    "model_params_tt_setting_31.json": (
        [0.0, 100e-12, 100e-12, 100e-12], [[], [], [], []],
        "setting 0 the blocks bench's table (full windows cut at code 31), settings 1..3 100 ps later"),
    "model_params_tt_setting_0.json": (
        [250e-12, 200e-12, 100e-12, 100e-12], [[], [], [], []],
        "settings 0 and 1 250 and 200 ps later than the blocks bench's table (full windows from code 0), "
        "settings 2 and 3 100 ps later"),
    "model_params_tt_lost.json": (
        [0.0, 0.0, 0.0, 0.0], [[29, 30, 31], [], [], []],
        "every setting the blocks bench's table; at setting 0 codes 29..31 lose the clock"),
}


def main():
    source = json.loads(SOURCE.read_text())
    for name, (shifts, lost, about) in FILES.items():
        doc = json.loads(SOURCE.read_text())
        doc["generator"] = f"{GENERATOR}: {about}"
        pars = doc["parameters"]
        for key in ("stb_clk_e_s", "stb_clk_o_s"):
            table = source["parameters"][key]["value"]
            if len(table) != CODES:
                raise SystemExit(f"{SOURCE}: {key} holds {len(table)} values, expected {CODES}")
            pars[key]["value"] = [v + shifts[s] for s in range(SETTINGS) for v in table]
            pars[key]["run"] += f"; {GENERATOR}: {about}"
        pars["stb_lost"] = {"value": [1.0 if c in lost[s] else 0.0 for s in range(SETTINGS) for c in range(CODES)],
                            "unit": "1", "run": f"{GENERATOR}: {about}"}
        (HERE / name).write_text(json.dumps(doc, indent=1) + "\n")
        print(f"wrote {name}")


if __name__ == "__main__":
    main()
