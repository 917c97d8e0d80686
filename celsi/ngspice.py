"""Runs a plain ngspice deck in a run folder with one thread, and reads the corners of the locked file.

The model header of every run is signoff's ($SIGNOFF_HEADER, a header.spice that each signoff run
writes in its folder): the project writes no corner header of its own. CORNERS are the locked limits
file's [[corner]] tables, for the tables and plots that name them.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "celsi.limits.toml"


class Corner(NamedTuple):
    """One corner of the locked limits file, as its [[corner]] table gives it."""
    process: str      # tt, ss or ff
    vdd: float        # V
    temp: float       # C
    passives: str     # res and cap (they move together on this kit): typ, high or low
    vtt: float        # V, the bench's termination supply (params.vtt)


def read_corners(path=LIMITS):
    """{name: Corner} from the [[corner]] tables of the locked limits file, in its order."""
    found = {}
    for entry in tomllib.loads(Path(path).read_text())["corner"]:
        found[entry["name"]] = Corner(entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), float(entry["params"]["vtt"]))
    return found


CORNERS = read_corners()

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class SimulationFailed(RuntimeError):
    """ngspice exited non-zero, aborted, or printed an error line."""


def write_spiceinit(folder):
    """ngspice's start-up file: one thread, and .include paths found from the project's root too."""
    lines = SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


ERROR_MARKS = ("Error", "ERROR", "Fatal", "simulation(s) aborted", "Timestep too small",
               "could not find a valid modelname", "Unable to open")


def printed(text, name):
    """Every value printed on a line of its own as 'name = value' in a log (echo lines of a deck's control
    block, ngspice's rusage lines), in order, as text: the caller decides which it takes and how."""
    return re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)


def run(deck, folder, timeout_steps=None):
    """Run a deck file with ngspice -b in folder (with one thread); return the log text.

    Raises SimulationFailed on a non-zero exit or an error line in the log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    log = folder / (Path(deck).stem + ".log")
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        code = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, env=env,
                              stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(mark in line for mark in ERROR_MARKS)]
    if code != 0 or bad:
        raise SimulationFailed(f"ngspice failed (exit {code}) on {deck}: {bad[:3]}; see {log}")
    return text


def main(argv=None):
    """python3 -m celsi.ngspice DECK --header HEADER [--out FOLDER]: runs DECK in FOLDER beside a copy of
    HEADER (a header.spice that a signoff run wrote at the corner)."""
    import argparse
    import shutil
    parser = argparse.ArgumentParser(description=main.__doc__)
    parser.add_argument("deck")
    parser.add_argument("--header", required=True, help="a signoff run's header.spice")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    out = Path(args.out or Path("build/run") / Path(args.deck).stem)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(args.header, out / "header.spice")
    text = run(args.deck, out)
    print(text[-4000:])


if __name__ == "__main__":
    main()
