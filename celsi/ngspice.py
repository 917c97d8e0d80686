"""Runs a plain ngspice deck in a run folder with one thread, and reads the corners of the locked file.

The model header of every run is signoff's ($SIGNOFF_HEADER, a header.spice that each signoff command
bench's run writes in its folder): the project writes no corner header of its own. CORNERS are the
locked limits file's [[corner]] tables, for the tables and plots that name them.

The commands' input checks live here too, so that each command refuses a bad input before it copies or
simulates anything, in one line on stderr and a non-zero exit:
- read_header() reads a signoff corner header: its first line '* run at PROCESS, VDD V, TEMP C'
  (', res R, cap C' where the passives are not typical), its .temp, .param vdd and .param vtt lines;
- header_corner() names the locked corner that a header is, check_corner() checks a corner's name, a
  header and the supplies given against the locked corner of that name;
- signoff_inputs() reads and checks what signoff passes a command bench ($SIGNOFF_DIR, _HEADER,
  _NETLIST, _CORNER, _VDD, _VTT, and _PROCESS and _TEMP where set); need_cells() checks that the netlist
  defines every leaf cell of signoff/celsi.toml, and whole_number_env() reads a count such as
  CELSI_BLOCK_WORKERS;
- check_runnable() finds ngspice on PATH and checks that a deck is whole (its last card .end), before
  run() makes the run's folder;
- CommandParser is argparse with a bad command line refused in one line (--help prints the usage, exit 0).
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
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


# ngspice runs at a lower priority (nice 10): in signoff's run of the lane's configuration the bench flow
# shares the machine with the lanes' parts and the blocks runs, and its single-threaded steps (synthesis,
# the resizer's repairs) set the run's length; on an idle machine the priority changes nothing.
NICE = 10


class CannotRun(SimulationFailed):
    """The run can't start: ngspice (or nice) is not on PATH, or the deck is missing, empty or cut short.
    Found before the run's folder is made."""


def check_deck(deck):
    """CannotRun where the deck is missing, a folder or not text (binary_at), or holds no card, or is cut
    short: its last card (blank lines and comments aside) is not .end, or its .control and .endc, or its
    .subckt and .ends, do not pair up. A card is quoted as a short, escaped excerpt."""
    path = Path(deck)
    if path.is_dir():
        raise CannotRun(f"deck {deck} is a folder, not a file")
    if not path.is_file():
        raise CannotRun(f"deck {deck}: no such file")
    data = path.read_bytes()
    if binary_at(data) is not None:
        raise CannotRun(f"deck {deck}: not a text file (a NUL byte at byte {binary_at(data)})")
    cards = [line.split()[0].lower() for line in data.decode(errors="replace").splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if not cards:
        raise CannotRun(f"deck {deck}: no card, only blank lines and comments")
    if cards[-1] != ".end":
        raise CannotRun(f"deck {deck}: its last card is {excerpt(cards[-1])}, not .end (a deck cut short?)")
    for opening, closing in ((".control", ".endc"), (".subckt", ".ends")):
        depth = 0
        for card in cards:
            depth += (card == opening) - (card == closing)
            if depth < 0:
                break
        if depth != 0:
            raise CannotRun(f"deck {deck}: its {opening} and {closing} cards do not pair up (a deck cut short?)")


def check_runnable(deck, idle=False):
    """CannotRun where ngspice or nice (chrt for a run at the idle priority) is not on PATH or the deck
    is not whole (check_deck)."""
    for tool in ("chrt" if idle else "nice", "ngspice"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} is not on PATH")
    check_deck(deck)


def copy_inputs(folder, header, cells):
    """Make the run folder and put the corner header and the cells netlist beside its deck as
    header.spice and cells.spice (a source that already is that file stays as it is); InputError naming
    the first source that is not a file, before anything is copied."""
    folder = Path(folder)
    pairs = (("header.spice", Path(header)), ("cells.spice", Path(cells)))
    for name, source in pairs:
        if source.is_dir():
            raise InputError(f"{name}: {source} is a folder, not a file")
        if not source.is_file():
            raise InputError(f"{name}: no file {source}")
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in pairs:
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def priority(idle=False):
    """The words before ngspice's: nice NICE, or at the idle priority (idle, SCHED_IDLE: the run takes
    only the cores that nothing else wants) chrt --idle 0."""
    return ["chrt", "--idle", "0"] if idle else ["nice", "-n", str(NICE)]


def run(deck, folder, timeout_steps=None, idle=False):
    """Run a deck file with ngspice -b in folder (with one thread, at nice NICE, or at the idle priority
    where idle); return the log text.

    Raises CannotRun (a SimulationFailed) before the folder is made where ngspice is not on PATH or the
    deck is not whole (check_runnable), and SimulationFailed on a non-zero exit or an error line in the log.
    """
    check_runnable(deck, idle)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    log = folder / (Path(deck).stem + ".log")
    env = os.environ | {"SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    with open(log, "w") as stream:
        argv = priority(idle) + ["ngspice", "-b", str(Path(deck).resolve())]
        code = subprocess.run(argv, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if any(mark in line for mark in ERROR_MARKS)]
    if code != 0 or bad:
        raise SimulationFailed(f"ngspice failed (exit {code}) on {deck}: {bad[:3]}; see {log}")
    return text


class InputError(ValueError):
    """A command's input is missing, empty, short or garbled; the message says which, in one line."""


class CommandParser(argparse.ArgumentParser):
    """argparse for the project's commands: a bad command line ends in one line on stderr,
    'PROG: MESSAGE (see --help)', and exit 2; --help prints the usage and exits 0."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {one_line(message)} (see --help)\n")


EXCERPT = 40       # characters of a file's text that a message quotes at most


def excerpt(text, limit=EXCERPT):
    """A file's text as a message quotes it: its first `limit` characters, escaped as ascii() escapes them
    (every character that is not printable ASCII, a binary file's bytes too, as a backslash escape),
    followed by '...' where the text was longer. Never the raw bytes, never more than a short excerpt."""
    text = str(text)
    return ascii(text[:limit]) + ("..." if len(text) > limit else "")


def binary_at(data):
    """The offset of the first NUL byte in data (bytes), which no text file holds; None where there is none."""
    at = data.find(b"\0")
    return None if at < 0 else at


def one_line(message):
    """A message as one line: its line breaks joined with '; '."""
    return "; ".join(part.strip() for part in str(message).splitlines() if part.strip()) or "failed"


def refuse(name, error):
    """Print 'name: message' on stderr as one line; return 1, the commands' exit status for a refusal.
    A KeyError, whose text is only the key, is said as a missing one."""
    if isinstance(error, KeyError):
        error = f"no entry {error.args[0]!r} where one is needed" if error.args else "a missing entry"
    print(f"{name}: {one_line(error)}", file=sys.stderr)
    return 1


def need_file(path, what):
    """Path(path) where it names a file that holds text other than blanks, else InputError (a folder in its
    place is said to be one)."""
    if path is None or str(path) == "":
        raise InputError(f"no {what} given")
    path = Path(path)
    if path.is_dir():
        raise InputError(f"{what} {path} is a folder, not a file")
    if not path.is_file():
        raise InputError(f"{what} {path}: no such file")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{what} {path}: can't be read ({error.strerror})") from None
    if not text.strip():
        raise InputError(f"{what} {path}: the file is empty")
    return path


def number(text, what):
    """A finite float from text, else InputError naming what it is."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what} {text!r} is not a finite number")
    return value


# signoff writes two kinds of corner header. A deck bench's run.sp (and a header written for a deck) opens
# with "* run at ss, 1.71 V, 125 C, res high, cap high" (", res .., cap .." only where the passives are not
# typical); a command bench's header.spice opens with the corner's name, "* ss_125C_1v71". Both then
# include the kit's corner models (.../corners/ss.spice, .../rescap/res_high__cap_high.spice) and set
# .temp, .param vdd and .param vtt.
HEADER_RUN_AT = re.compile(r"^\*\s*run at (\w+), (\S+) V, (\S+) C(?:, res (\w+), cap (\w+))?$")
HEADER_NAMED = re.compile(r"^\*\s*(\w+)$")
KIT_PROCESS = re.compile(r"^\.include\s+\S*/corners/(\w+)\.spice\s*$", re.I)
KIT_PASSIVES = re.compile(r"^\.include\s+\S*/rescap/res_(\w+?)__cap_(\w+?)(?:__lin)?\.spice\s*$", re.I)
KIT_WORDS = {"typical": "typ", "high": "high", "low": "low"}
# Two figures of one corner agree to this (V or C): the files print them with a few digits.
SAME = 1e-6


def _header_fields(path):
    """(the corner name that the first line gives or None, Corner) of a signoff corner header; InputError
    where the file is missing or empty, its first line is neither of signoff's, a line is missing,
    repeated or not a number, or two lines disagree (first line, kit includes, .temp, .param vdd)."""
    path = need_file(path, "corner header")
    data = path.read_bytes()
    if binary_at(data) is not None:
        raise InputError(f"corner header {path}: not a text file (a NUL byte at byte {binary_at(data)})")
    lines = [line.strip() for line in data.decode(errors="replace").splitlines()]
    run_at, named = HEADER_RUN_AT.match(lines[0]), HEADER_NAMED.match(lines[0])
    if not (run_at or named):
        raise InputError(f"corner header {path}: its first line {excerpt(lines[0])} is neither of signoff's "
                         f"('* run at PROCESS, VDD V, TEMP C' or '* CORNER')")

    def one(pattern, what):
        found = [m.group(1) for m in (re.match(pattern, line, re.I) for line in lines) if m]
        if len(found) != 1:
            raise InputError(f"corner header {path}: {len(found)} lines {what} (one expected)")
        return number(found[0], f"corner header {path}: {what}")
    temp, vdd = one(r"^\.temp\s+(\S+)$", ".temp"), one(r"^\.param\s+vdd\s*=\s*(\S+)$", ".param vdd")
    vtt = one(r"^\.param\s+vtt\s*=\s*(\S+)$", ".param vtt")
    processes = {m.group(1) for m in map(KIT_PROCESS.match, lines) if m}
    passives = set()
    for m in filter(None, map(KIT_PASSIVES.match, lines)):
        res, cap = (KIT_WORDS.get(word.lower(), word.lower()) for word in m.groups())
        if res != cap:
            raise InputError(f"corner header {path}: res {res} and cap {cap} differ (they move together on this kit)")
        passives.add(res)
    if len(processes) > 1 or len(passives) > 1:
        raise InputError(f"corner header {path}: the kit includes name processes {sorted(processes)} and passives "
                         f"{sorted(passives)} (one each expected)")
    if run_at:
        process, vdd_text, temp_text, res, cap = run_at.groups()
        if res != cap:
            raise InputError(f"corner header {path}: res {res} and cap {cap} differ (they move together on this kit)")
        for value, text, what in ((vdd, vdd_text, ".param vdd"), (temp, temp_text, ".temp")):
            if abs(value - number(text, f"corner header {path}: the first line's {what}")) > SAME:
                raise InputError(f"corner header {path}: {what} {value:g} is not the first line's {text}")
        res = res or "typ"
        for kit, line, what in ((processes, process, "process"), (passives, res, "passives")):
            if kit and kit != {line}:
                raise InputError(f"corner header {path}: the first line's {what} {line} is not the kit "
                                 f"include's {kit.pop()}")
        return None, Corner(process, vdd, temp, res, vtt)
    if not processes or not passives:
        raise InputError(f"corner header {path}: no kit include of its "
                         f"{'process (.../corners/PROCESS.spice)' if not processes else 'passives (.../rescap/...)'}")
    return named.group(1), Corner(processes.pop(), vdd, temp, passives.pop(), vtt)


def read_header(path):
    """A signoff corner header as a Corner (process, vdd, temp, passives, vtt), from its first line, the
    kit's corner includes, .temp, .param vdd and .param vtt, each of which must be there once and agree
    with the others; InputError where the file is missing or empty or a line is missing, repeated, not a
    number or at odds with another."""
    return _header_fields(path)[1]


def header_corner(path, corners=None):
    """The name of the locked corner that the header at path is (process, supplies, temperature and
    passives; and the name, where its first line gives one), else InputError."""
    corners = CORNERS if corners is None else corners
    named, found = _header_fields(path)
    if named is not None and named not in corners:
        raise InputError(f"corner header {path}: its first line names {named}, none of the locked corners "
                         f"({', '.join(corners)})")
    for name, corner in corners.items():
        if found.process == corner.process and found.passives == corner.passives and all(
                abs(a - b) <= SAME for a, b in ((found.vdd, corner.vdd), (found.temp, corner.temp),
                                                 (found.vtt, corner.vtt))):
            if named is not None and named != name:
                raise InputError(f"corner header {path}: its first line names {named}, its settings are {name}")
            return name
    raise InputError(f"corner header {path}: {found.process}, {found.vdd:g} V, {found.temp:g} C, vtt "
                     f"{found.vtt:g} V, passives {found.passives} is none of the locked corners "
                     f"({', '.join(corners)})")


def check_corner(name, header, vdd=None, vtt=None, corners=None):
    """The locked Corner `name`, once the header at `header` is that corner and vdd and vtt (where given,
    V) are its supplies; InputError naming the first that is not."""
    corners = CORNERS if corners is None else corners
    if name not in corners:
        raise InputError(f"corner {name!r} is none of the locked corners ({', '.join(corners)})")
    corner = corners[name]
    found = header_corner(header, corners)
    if found != name:
        raise InputError(f"corner header {header} is corner {found}, not {name}")
    for value, expected, what in ((vdd, corner.vdd, "vdd"), (vtt, corner.vtt, "vtt")):
        if value is not None and abs(value - expected) > SAME:
            raise InputError(f"{what} {value:g} V is not corner {name}'s {expected:g} V")
    return corner


class SignoffInputs(NamedTuple):
    """What signoff passes a command bench, checked: run folder, header, cells netlist, corner, supplies."""
    folder: Path
    header: Path
    cells: Path
    corner: str
    vdd: float
    vtt: float


SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VTT")


def signoff_inputs(environ=None):
    """The command bench's inputs from signoff's environment, each checked before any run: the variables
    set and not empty, the run folder there, the header a corner header and the netlist a file with a
    .subckt, the corner a locked one that the header is, $SIGNOFF_VDD and $SIGNOFF_VTT numbers equal to
    that corner's vdd and vtt (and $SIGNOFF_PROCESS and $SIGNOFF_TEMP, where set, its process and
    temperature). InputError naming the first that fails."""
    environ = os.environ if environ is None else environ
    missing = [name for name in SIGNOFF_NAMES if not environ.get(name, "").strip()]
    if missing:
        raise InputError(f"needs signoff's environment: ${', $'.join(missing)} not set")
    folder = Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise InputError(f"$SIGNOFF_DIR {folder}: no such folder")
    vdd, vtt = number(environ["SIGNOFF_VDD"], "$SIGNOFF_VDD"), number(environ["SIGNOFF_VTT"], "$SIGNOFF_VTT")
    corner_name = environ["SIGNOFF_CORNER"]
    header = need_file(environ["SIGNOFF_HEADER"], "$SIGNOFF_HEADER")
    cells = need_file(environ["SIGNOFF_NETLIST"], "$SIGNOFF_NETLIST")
    if not re.search(r"(?im)^\s*\.subckt\s", cells.read_text(errors="replace")):
        raise InputError(f"$SIGNOFF_NETLIST {cells}: no .subckt in the file")
    corner = check_corner(corner_name, header, vdd, vtt)
    if environ.get("SIGNOFF_PROCESS") and environ["SIGNOFF_PROCESS"] != corner.process:
        raise InputError(f"$SIGNOFF_PROCESS {environ['SIGNOFF_PROCESS']} is not corner {corner_name}'s {corner.process}")
    if environ.get("SIGNOFF_TEMP") and abs(number(environ["SIGNOFF_TEMP"], "$SIGNOFF_TEMP") - corner.temp) > SAME:
        raise InputError(f"$SIGNOFF_TEMP {environ['SIGNOFF_TEMP']} is not corner {corner_name}'s {corner.temp:g}")
    return SignoffInputs(folder, header, cells, corner_name, vdd, vtt)


# A machine's absolute path (a clone's folder, a program's install folder, a home's file) in a text that
# the project commits (a title, a table's note): a path from the root of two parts or more, or one from ~;
# not one that follows a word, a variable, another slash or a colon (a unit such as ps/mV, vdd/2, a URL,
# $PDK_ROOT/...). The project's committed files name none.
MACHINE_PATH = re.compile(r"(?<![\w.~/:$)}\]-])(?:~/[\w.+-]+|/[A-Za-z_][\w.+-]*/[\w.+-]+)(?:/[\w.+-]*)*")
# A commit as a run's name gives it: 7 to 40 hexadecimal digits (git's short or full hash).
COMMIT_HASH = re.compile(r"(?<![0-9A-Za-z])[0-9a-f]{7,40}(?![0-9A-Za-z])")


def machine_paths(text):
    """The machine paths (MACHINE_PATH) in text, in order."""
    return MACHINE_PATH.findall(str(text))


def run_name(text, option="--run"):
    """A run's name for a title, as given: InputError where it is empty, names no commit (COMMIT_HASH) or
    holds a machine path (a run is named by its command and commit, never by a folder of the machine)."""
    text = (text or "").strip()
    if not text:
        raise InputError(f"no {option} given: name the run by its command and commit")
    if not COMMIT_HASH.search(text):
        raise InputError(f"{option} {text!r} names no commit (7 to 40 hexadecimal digits)")
    paths = machine_paths(text)
    if paths:
        raise InputError(f"{option} {text!r} holds the machine path {paths[0]}: name the run by its command and commit")
    return text


CONFIG = ROOT / "signoff" / "celsi.toml"
SHOWN_NAMES = 4          # a refusal names this many missing cells, then says how many more


def signoff_cells(config=CONFIG):
    """The project's leaf cells that the sign-off configuration lists ([[cell]] names with a schematic), in
    its order: the netlist that signoff passes the lane's and the blocks bench's command benches holds a
    .subckt of each. A kit cell that it lists for its extraction alone (no schematic of the project's: a
    bench's load) is none of them."""
    return [cell["name"] for cell in tomllib.loads(Path(config).read_text())["cell"] if "schematic" in cell]


def need_cells(netlist, names=None):
    """InputError, in one short line, where the netlist defines no .subckt of some of `names` (the sign-off
    configuration's leaf cells by default; SPICE's names are case-blind): checked before any run, since each
    block run or lane part would otherwise fail on its own."""
    names = signoff_cells() if names is None else list(names)
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text(errors="replace"))}
    missing = [name for name in names if name.lower() not in defined]
    if missing:
        shown = ", ".join(missing[:SHOWN_NAMES]) + (f" and {len(missing) - SHOWN_NAMES} more"
                                                    if len(missing) > SHOWN_NAMES else "")
        raise InputError(f"$SIGNOFF_NETLIST {netlist}: no .subckt of {len(missing)} of the {len(names)} cells that "
                         f"signoff/celsi.toml lists: {shown}")


def whole_number_env(name, default, environ=None, least=1):
    """A whole number from `least` (1 unless given) up from the environment variable `name` (`default`
    where it is unset or blank); InputError in one line where it is anything else."""
    environ = os.environ if environ is None else environ
    text = environ.get(name, "").strip()
    if not text:
        return default
    if not text.isdigit() or int(text) < least:
        raise InputError(f"{name}={text!r} is not a whole number from {least} up")
    return int(text)


def main(argv=None):
    """python3 -m celsi.ngspice DECK --header HEADER [--out FOLDER]: runs DECK in FOLDER (build/run/DECK's
    name by default) beside a copy of HEADER, a corner header that a signoff run wrote (the header.spice
    of a signoff sim run of a command bench, such as blocks). The deck and the header are checked first
    (the header must be one of the locked corners); a refused input or a failed run is one line on
    stderr and exit 1."""
    import shutil
    parser = CommandParser(prog="python3 -m celsi.ngspice", description=main.__doc__)
    parser.add_argument("deck", help="a plain ngspice deck")
    parser.add_argument("--header", required=True, help="a signoff run's header.spice at the corner")
    parser.add_argument("--out", default=None, help="the run folder (build/run/DECK's name by default)")
    args = parser.parse_args(argv)
    try:
        deck = need_file(args.deck, "deck")
        corner = header_corner(args.header)
        out = Path(args.out or Path("build/run") / deck.stem)
        if out.exists() and not out.is_dir():
            raise InputError(f"--out {out}: a file, not a folder")
        check_runnable(deck)                  # ngspice on PATH and the deck whole, before the folder is made
        out.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(args.header, out / "header.spice")
        text = run(deck, out)
    except (InputError, SimulationFailed, OSError) as error:
        return refuse("ngspice", error)
    print(text[-4000:])
    print(f"ngspice: ran {deck} at {corner} in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
