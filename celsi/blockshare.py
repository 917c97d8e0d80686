"""One corner's block runs and training, made once in a signoff run: the lane bench makes them (its first
steps are the bench blocks' own, celsi.blocks), and the bench blocks at the same corner of the same run
takes them where its inputs are the lane's.

Why: in signoff's run of signoff/celsi.toml the lane at a corner and the bench blocks at that corner
ran the same decks on the same header and netlist and trained the same logic on the same parameters:
about 600 s of one core of block runs and 65 s of Icarus each time, at each corner, and 3.4 GB of
strobe decks beside the lanes' parts. The figures are the same whichever bench makes them (one ngspice
thread a run, fixed seeds, the same decks); the bench blocks now prints the lane's.

What makes it safe:
- inputs_key() is the sha256 of the corner's name and supplies, of the corner header's and the cells
  netlist's lines other than comments (a line whose first character is '*'; signoff's netlist names its
  bench on its first line), and of every file of the project's tree (its path and its bytes) but what the
  project's .gitignore leaves out (build/, Python's caches, ngspice's bsim4v5.out) and .git/. A planted fault's patched copy differs in a file of the tree (and
  in the netlist where it patches a cell), so its key is another one and its bench blocks makes its own
  block runs: a patched copy never takes an unpatched result, nor the reverse.
- The record is written only by the lane, in its own run folder (spec/lane/CORNER/blocks/share.json),
  and read only from the folder of the same run beside the bench's own (spec/blocks/CORNER); signoff
  empties a run's folder when the run starts, so a record of an earlier run is never read. A bench
  folder that is not signoff's spec/blocks/CORNER looks for no record.
- The record names the sha256 of every file it hands over (the parameter file, the training's result,
  the printed figures); where one differs, is missing or can't be read, nothing is taken.
- While the lane's record says that its block runs are going, the bench blocks waits, looking every
  POLL_S, as long as the lane's process (its pid and start time) is there; where the lane failed or
  ended without a result, the bench makes its own block runs, so that a failure is its own.
What is taken is copied into the bench's folder (params.json, training.json, the block runs' folder
runs/ and the training's folder training/), as the bench's own run would leave them.
"""

import hashlib
import json
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = "share.json"
FIGURES = "figures.json"
# the files of the lane's blocks folder that are handed over, hashed in the record; folders are copied
HANDED = ("params.json", "training.json", FIGURES)
FOLDERS = ("runs", "training")
# what the project's .gitignore leaves out: folders (at any depth) and files that runs write, not inputs
SKIPPED_DIRS = {"build", ".git", "__pycache__", ".pytest_cache"}
SKIPPED_FILES = {"bsim4v5.out"}
POLL_S = 5.0             # s between two looks at the lane's record while its block runs are going
# Where signoff starts both benches at once (signoff sim ... lane blocks, or slots enough), the bench blocks
# can look before the lane has written its record (the lane writes it once its inputs are checked, about
# 3 s after its start): while the lane's bench folder is there and holds no record, the bench looks again,
# at most APPEAR_POLLS times APPEAR_POLL_S, before it makes its own runs.
APPEAR_POLLS = 30
APPEAR_POLL_S = 2.0


def to_stderr(text):
    """A note on stderr (stdout holds the bench's figures)."""
    print(text, file=sys.stderr, flush=True)


class ShareError(RuntimeError):
    """A record can't be written or read; the message says why (the bench then makes its own runs)."""


def tree_files(root):
    """The project's files that a run reads, as sorted relative paths: every file under root but those in
    the folders SKIPPED_DIRS (at any depth), SKIPPED_FILES and Python's compiled files."""
    root = Path(root)
    found = []
    for folder, dirs, files in os.walk(root):
        dirs[:] = sorted(d for d in dirs if d not in SKIPPED_DIRS)
        for name in files:
            if not name.endswith(".pyc") and name not in SKIPPED_FILES:
                found.append((Path(folder) / name).relative_to(root).as_posix())
    return sorted(found)


def spice_lines(path):
    """The lines of a SPICE file other than comments (first character '*'), as bytes, in order."""
    return [line for line in Path(path).read_bytes().splitlines() if not line.startswith(b"*")]


def inputs_key(header, cells, corner, vdd, vtt, root=None):
    """sha256 (hex) of what one corner's block runs and training depend on: the corner's name and supplies,
    the header's and the cells netlist's non-comment lines, and every file of tree_files(root) (root: the
    project's, ROOT, by default)."""
    digest = hashlib.sha256()

    def part(label, data):
        digest.update(label.encode() + b"\0" + str(len(data)).encode() + b"\0" + data)
    part("corner", f"{corner} {float(vdd)!r} {float(vtt)!r}".encode())
    part("header", b"\n".join(spice_lines(header)))
    part("cells", b"\n".join(spice_lines(cells)))
    root = Path(ROOT if root is None else root)
    for name in tree_files(root):
        part("file " + name, (root / name).read_bytes())
    return digest.hexdigest()


def key_or_none(header, cells, corner, vdd, vtt, note=None):
    """inputs_key(), or None where a file can't be read (a note says which): the benches then share nothing
    and the bench blocks makes its own runs, and neither bench fails for it."""
    try:
        return inputs_key(header, cells, corner, vdd, vtt)
    except OSError as error:
        (note or to_stderr)(f"blocks: no key of the block runs' inputs, nothing shared ({error})")
        return None


def _sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def process_start(pid):
    """The start time (clock ticks since boot) of process pid from /proc, or None where it is not there."""
    try:
        text = Path(f"/proc/{int(pid)}/stat").read_text()
        return int(text.rsplit(")", 1)[1].split()[19])
    except (OSError, ValueError, IndexError):
        return None


def alive(pid, start):
    """Whether the process pid that started at `start` is still there (a reused pid has another start)."""
    return start is not None and process_start(pid) == start


def _write(folder, name, doc):
    """Write doc as JSON to folder/name through a temporary file and a rename (a reader never sees half)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temporary = folder / f".{name}.{os.getpid()}"
    temporary.write_text(json.dumps(doc, indent=1))
    os.replace(temporary, folder / name)


def claim(folder, key):
    """The lane's record before its block runs: state running, with the key and the lane's process."""
    pid = os.getpid()
    _write(folder, RECORD, {"key": key, "state": "running", "pid": pid, "pid_start": process_start(pid)})


def publish(folder, key, fit_lines, training_lines):
    """The lane's record once its training has ended: the figures' lines that the bench blocks prints
    (celsi.blocks.figure_lines), then state done with the sha256 of every file of HANDED."""
    folder = Path(folder)
    _write(folder, FIGURES, {"fit": list(fit_lines), "training": list(training_lines)})
    hashes = {name: _sha256(folder / name) for name in HANDED}
    _write(folder, RECORD, {"key": key, "state": "done", "sha256": hashes})


def fail(folder, key, reason):
    """The lane's record where its block runs, its model or its training failed."""
    _write(folder, RECORD, {"key": key, "state": "failed", "reason": str(reason)})


def lane_folder(own_folder, corner):
    """The lane's blocks folder of the same signoff run for a bench folder spec/blocks/CORNER, else None."""
    own = Path(own_folder).resolve()
    if own.name != corner or own.parent.name != "blocks":
        return None
    return own.parent.parent / "lane" / corner / "blocks"


def read_record(folder):
    """The record in folder (a dict with key and state), None where there is none; ShareError where it is
    garbled."""
    path = Path(folder) / RECORD
    if not path.exists():
        return None
    try:
        doc = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ShareError(f"its record {path} can't be read ({error})") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("key"), str) or doc.get("state") not in (
            "running", "done", "failed"):
        raise ShareError(f"its record {path} is garbled")
    return doc


def wait_done(folder, key, poll_s=POLL_S, sleep=time.sleep, is_alive=alive, note=to_stderr,
              appear_polls=APPEAR_POLLS, appear_poll_s=APPEAR_POLL_S):
    """The lane's record once it is done with this key: (record, None), else (None, the reason; None where
    the lane's bench folder is not there at all).

    Waits while the record says running with this key and its process is there, and at most appear_polls
    looks while the lane's bench folder (folder's parent) is there without a record."""
    waited, looks = False, 0
    while True:
        try:
            doc = read_record(folder)
        except ShareError as error:
            return None, str(error)
        if doc is None:
            if not Path(folder).parent.is_dir():
                return None, None
            if looks >= appear_polls:
                return None, (f"the lane bench's folder at this corner holds no record after {looks} looks "
                              f"{appear_poll_s:g} s apart")
            looks += 1
            sleep(appear_poll_s)
            continue
        if doc["key"] != key:
            return None, "the lane's inputs at this corner are not this bench's"
        if doc["state"] == "done":
            return doc, None
        if doc["state"] == "failed":
            return None, f"the lane's block runs failed ({doc.get('reason', 'no reason given')})"
        if not is_alive(doc.get("pid"), doc.get("pid_start")):
            return None, "the lane's process ended before its block runs and training did"
        if not waited:
            note(f"blocks: waiting for the lane bench's block runs and training at this corner "
                 f"(the same inputs), in {folder}")
            waited = True
        sleep(poll_s)


def take(own_folder, corner, key, **wait):
    """What the lane at this corner of the same run made, copied into own_folder: (fit lines, training
    lines) of the figures to print, or None where nothing is taken (then a reason was noted where a record
    was there; key None takes nothing). The handed files are checked against the record's sha256 before
    anything is copied."""
    note = wait.setdefault("note", to_stderr)
    source = lane_folder(own_folder, corner)
    if source is None or key is None:
        return None
    doc, reason = wait_done(source, key, **wait)
    if doc is None:
        if reason:
            note(f"blocks: own block runs: {reason}")
        return None
    try:
        hashes = doc["sha256"]
        for name in HANDED:
            if _sha256(source / name) != hashes[name]:
                raise ShareError(f"{name} is not the file that the record names")
        figures = json.loads((source / FIGURES).read_text())
        fit_lines, training_lines = figures["fit"], figures["training"]
        if not all(isinstance(line, str) and " = " in line for line in fit_lines + training_lines):
            raise ShareError(f"{FIGURES} holds a line that is no figure")
        own = Path(own_folder)
        for name in HANDED[:2]:
            shutil.copyfile(source / name, own / name)
        for name in FOLDERS:
            if (own / name).exists():
                shutil.rmtree(own / name)
            shutil.copytree(source / name, own / name, symlinks=True)
    except (OSError, ValueError, KeyError, TypeError, ShareError) as error:
        note(f"blocks: own block runs: the lane's record can't be taken ({error})")
        return None
    note(f"blocks: block runs and training of the lane bench at {corner} in this signoff run, the same "
         f"inputs (sha256 {key[:12]}), copied from {source}")
    return fit_lines, training_lines
