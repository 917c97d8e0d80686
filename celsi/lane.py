"""The lane bench: PRBS7 through the whole transistor byte lane in ngspice, on the codes that training found.

    python3 -m celsi.lane                 as signoff's bench `lane` (reads $SIGNOFF_DIR, $SIGNOFF_HEADER,
                                          $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_VTT, $SIGNOFF_CORNER)
    python3 -m celsi.lane --standins ...  the same deck on the behavioural stand-ins (never a sign-off)

Under signoff it first makes the block runs at the corner, fits the link model to them and trains the
SystemVerilog logic on that model (celsi.blocks, the same code as the bench `blocks`, which makes its own
runs: benches share no results); the transistor lane then runs on the strobe delay code and the nine
Vref codes that training found (the byte logic with its spare: lanes 0..7 and the spare's, lane 8; a
training that gives any other count, eight of the byte logic without its spare among them, is refused). It writes each lane's PRBS7 words (x^7 + x^6 + 1,
its own fixed start state, DATA_STATES: lane 8's 0x47) and the neighbours' sequences as bench sources into
stimulus.spice and runs benches/lane.spice in two parts side by side (PARTS: lanes 0..3 and 4..8, each
part with the whole strobe path and the other part's lanes as their loads on the shared nets), one
ngspice thread each in the folders part0 and part1 of the run folder, and measures each lane on its
part's record. Every lane gets its own figures (bitN_*: lane 8's are the spare's); the rows' figures below
are over the data lanes 0..7 alone, as before the spare:
- bit_errors, bits_checked: each bit's deserialised words against the sent PRBS7; the alignment is found
  once from the first word after the settling time, and every bit of every later word is compared;
  spare_bit_errors, spare_bits_checked: the same of lane 8 against its own stream;
- eye_height_mv, eye_width_ui: the inner eye at each receiver pad over every bit after the settling
  time, each bit labelled from the stimulus's own stream, height at the best phase, width at that bit's
  Vref; worst bit;
- latency_ns: from the ser_mux4 phase edge that launches a bit to the 50% point of its slicer's rx_sr
  output, worst over bits and slicers;
- sample_offset_clock_ps: each slicer's clock's mean 50 % point against the centre of the eye at its own
  input (the preamp's differential output, opening at 0 V), absolute, worst bit and slicer (its bit and
  slicer as sample_offset_clock_bit, sample_offset_clock_slicer: 0 for E, 1 for O), and each bit's and
  slicer's signed figure bitB_sample_offset_clock_S_ps;
- sample_offset_ps: the same at each slicer's effective sampling instant, its clock's 50 % point plus that
  slicer's lag (the centroid of its impulse sensitivity, celsi.aperture, from the sa_aperture runs of the
  lane's own block runs at the corner: the parameters sa_aperture_e_s and sa_aperture_o_s), with
  sample_offset_bit, sample_offset_slicer, bitB_sample_offset_S_ps and the lags sa_lag_e_ps, sa_lag_o_ps.
  A design run on the stand-ins has no block runs and so no lags: it prints the clock's figures only;
- energy_pj_per_bit: VDD power plus vtt times the mean |I(vtt)| over one whole PRBS7 period, over the
  lane's 16 Gb/s, of both parts' data lanes and one part's shared blocks (the strobe path, the bias and
  the word-clock divider), each taken from its ammeters (benches/lane.spice, "supplies"), the spare's
  blocks left out (its own ammeters, beside the data lanes'); energy_with_spare_pj_per_bit: the
  same with the spare's blocks counted, over the same 16 Gb/s; bench sources (clocks, words, neighbours)
  and the loads of a part's left-out lanes are not counted;
- power_BLOCK_mw for each block of VDD_BLOCKS (the eight data lanes' serialisers, drivers, DACs, front
  ends and deserialisers; the strobe's transmitter, receiver and trim, clk_buf, rx_bias, des_div),
  power_spare_vdd_mw (the spare, lane 8, a VDD block of its own: its two ammeters SPARE_VDD, SPARE_VTT)
  and power_vtt_mw (the ten terminations from VTT, the spare's among them): the same window's mean power
  of each, from the block's ammeter; power_vdd_mw their VDD sum, the spare's among them. They add up to
  energy_with_spare_pj_per_bit times the lane's bit rate. The spare's own: power_spare_vdd_mw,
  power_spare_vtt_mw and their sum power_spare_mw. Each part's ammeters (the spare's among them) must
  add up to its supply's current at every time point (a block left out or counted twice, else
  LaneError);
- model_eye_height_error_pct, model_eye_width_error_pct: the link model's pad eye (the same streams and
  neighbours, on the fitted parameters) against the transistors', worst data lane 0..7, |model -
  transistors| / transistors.
celsi.lane_repair runs the same deck with one lane's far-end microbump open and the streams steered
through the spare (run's states, opened, rows and unread).
A failed ngspice run, a missing file or a word that can't be read ends the command with a non-zero exit
and a message; no figure is then printed. Every input is checked before a folder is made, a file copied
or a block run started: under signoff its environment and header against the locked corner
(celsi.ngspice.signoff_inputs), the netlist for every leaf cell of signoff/celsi.toml (need_cells) and
CELSI_LANE_BLOCK_WORKERS (the lane's block runs at a time, BLOCK_WORKERS where unset), in a design run the
options (check_arguments) and the header, which must
be one of the locked corners (design_header); a refusal is one line on stderr and exit 1.
"""

import argparse
import fcntl
import json
import os
import re
import resource
import sys
import threading
import tomllib
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from celsi import aperture, energy, eye, latency, ngspice, params, prbs, waves
from celsi.sources import pwl, stepped

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "lane.spice"

UI_S = 500e-12                 # unit interval at 2 Gb/s, s
BITS = 8                       # data lanes of the byte (0..7): the rows' figures are theirs
SPARE = 8                      # the spare lane, beside lane 7 (the deck's section "data bit 8")
LANES = BITS + 1               # the byte's physical lanes: the data lanes and the spare
WORD_BITS = 8                  # bits a serialiser word carries (d0 first)
WORD_S = WORD_BITS * UI_S      # 4 ns: the 250 MHz word clock
T0_S = 1e-9                    # first ph0 and clk250 rising edge (benches/lane.spice, .param t0)
WORDS = 20                     # words sent on each bit: 80 ns of traffic; 16 or 17 words of each are compared
                               # after the aligning word (1024 or 1088 bits, the row asks 1016): the trim's
                               # setting 1 (the slow corner's) samples one UI later, its word clock comes
                               # later and the record's last word is cut (with 19 words 960 bits at
                               # ss_125C_1v71, 1024 at the other corners)
LAUNCH_AFTER_CLK_S = 0.3e-9    # the bench launches each word this long after clk250 rises
DATA_EDGE_S = 50e-12           # edge of the bench's word sources (behind 200 ohm in the stimulus)
NEIGHBOUR_EDGE_S = 60e-12      # the neighbours' edges: the driver's (sstl_drv pre-driver into its legs)
NEIGHBOUR_SKEW_S = 200e-12     # the neighbours switch this long after each phase edge, with the victim's
                               # pad (sstl_drv's delay at tt): the crosstalk then lands on its transitions
SETTLE_S = 9e-9                # clocks, latches, Vref and the word clock have settled after this time: the
                               # second wclk rise (about 10.1 ns) is the first whose word holds sent bits only
                               # (ff_n40C_1v89, 22-word run: words from it on had no error; the first, at
                               # 6.1 ns, holds bits from before the stream); the DACs' Vref means are within
                               # 1 mV of their later values from 4 ns
RST_RELEASE_S = 2e-9           # the logic releases des_div's reset here (the word clock starts after it)
LANE_BIT_RATE = BITS / UI_S    # 16 Gb/s: the eight data bits'; the spare carries none
STEP_S = 5e-12                 # the transient's output step (linearised), s
MAX_PIPELINE_BITS = 40         # the serialiser's pipeline, launch edge to stream bit, is found in 0..40 bits
# The lane runs in two parts side by side, one ngspice thread each: each part keeps its lanes as
# transistors and the whole strobe path, and loads the byte's shared nets with the other part's lanes'
# bit_loads (benches/lane.spice): lanes 0..3, and lanes 4..7 with the spare beside lane 7. One deck of
# the eight data bits took one thread about 37 minutes at the fast corner and 5 GB (the kit expands
# every MOSFET with its own binned models); a part of four lanes about 60 % of its time and memory
# (docs/lane-runtime.md, which has the parts' times and memory with the spare).
PARTS = ((0, 1, 2, 3), (4, 5, 6, 7, SPARE))
# The byte without its spare, as the lane ran before it had one: the parts of a design run of the eight
# data lanes alone (--bits 8).
PARTS_8 = ((0, 1, 2, 3), (4, 5, 6, 7))
# The lane's block runs at a time where CELSI_LANE_BLOCK_WORKERS is not set: as many as its parts, which run
# side by side after them, so that a lane holds the same cores from its first block run to its end (its
# training between them takes one). The bench blocks' own count is CELSI_BLOCK_WORKERS (celsi.blockruns).
BLOCK_WORKERS = len(PARTS)
# Memory: a part holds 3.4 GB (lanes 0..3) or 3.9 GB (lanes 4..8) at its peak, which it reaches within
# its first 10 to 25 s (a part of lanes 4..8 at tt_025C_1v80: 2.6 GB after 5 s, 4.0 GB after 10 s, its peak
# 4.09 GB after 30 s), and CI's three lanes side by side would hold 21.9 GB of the machine's 24 with their
# six parts: in a run of .ci/run on a clean clone of 3de6ec6, beside the tests, ss_125C_1v71's second part
# was killed by the kernel's out-of-memory killer (docs/failures/lane-parts-out-of-memory.md). So each
# part's start, in any lane on the machine, goes through one lock (PART_LOCK, a file in the temporary
# folder, fcntl's flock): a lane's first part starts at once (a lane always runs one); a part beside
# another of its lane starts only while the kernel's MemAvailable is at least PART_FREE_BYTES (a part's
# 4.4 GB and 1.1 GB for the rest of the machine's work), and otherwise once its lane's other part has
# ended; the lock is held PART_SETTLE_S after each start, so that the next start, in any lane, sees this
# part's memory. The larger part starts first, so that a part that has to wait is the shorter one.
PART_FREE_BYTES = 5.5e9
PART_SETTLE_S = 30.0
PART_POLL_S = 2.0
PART_LOCK = "celsi-lane-parts.lock"


class PartAdmission:
    """The starts of a lane's parts (see PART_FREE_BYTES): enter(alone) returns once the part may start,
    holding the machine-wide lock for settle_s after it; alone is True where none of the lane's other
    parts is going. mem_available: bytes, as celsi.blockruns.mem_available_bytes (0 where unreadable:
    the parts then go one at a time)."""

    def __init__(self, lock_path=None, free_bytes=PART_FREE_BYTES, settle_s=PART_SETTLE_S, poll_s=PART_POLL_S,
                 mem_available=None, sleep=time.sleep):
        from celsi import blockruns
        import tempfile
        self.lock_path = Path(lock_path) if lock_path else Path(tempfile.gettempdir()) / PART_LOCK
        self.free_bytes, self.settle_s, self.poll_s, self.sleep = free_bytes, settle_s, poll_s, sleep
        self.mem_available = mem_available or blockruns.mem_available_bytes

    def enter(self, alone):
        """Wait for this part's turn (alone(): whether none of the lane's other parts is going, asked
        afresh at each look), hold the lock while the part starts and settles: returns a callable that
        the caller invokes once the part has been started, which sleeps settle_s and releases the lock."""
        while True:
            stream = open(self.lock_path, "a")
            try:
                fcntl.flock(stream, fcntl.LOCK_EX)
                if alone() or self.mem_available() >= self.free_bytes:
                    def started():
                        try:
                            self.sleep(self.settle_s)
                        finally:
                            fcntl.flock(stream, fcntl.LOCK_UN)
                            stream.close()
                    return started
                fcntl.flock(stream, fcntl.LOCK_UN)
            except BaseException:
                stream.close()
                raise
            stream.close()
            self.sleep(self.poll_s)


# Fewest words a run sends: one whole PRBS7 period after the settling time, for the energy (the compare
# then has 15 words or more after the settling time: the first aligns, the others are compared).
MIN_WORDS = int(np.ceil((SETTLE_S + prbs.PERIOD * UI_S - T0_S) / WORD_S))

# The lane's blocks by their ammeters in benches/lane.spice (its section "supplies"): (block, the ammeter's
# current vector, shared). A data bit's block (shared False) is counted in every part, for the bits that
# the part carries; a shared block (the strobe path, the bias, the word clock) in the first part alone,
# as every part has one. VDD_BLOCKS draw from vdd, VTT_BLOCKS from vtt.
VDD_BLOCKS = (("ser", "i(viser)", False), ("drv", "i(vidrv)", False), ("dac", "i(vidac)", False),
              ("rx_fe", "i(vife)", False), ("des", "i(vides)", False),
              ("strobe_tx", "i(vistx)", True), ("strobe_rx", "i(visrx)", True), ("strobe_trim", "i(vitrim)", True),
              ("clk_buf", "i(viclk)", True), ("bias", "i(vibias)", True), ("div", "i(vidiv)", True))
VTT_BLOCKS = (("term", "i(vittd)", False), ("strobe_term", "i(vitts)", True))
SUPPLY_VECTORS = ["i(vdd)", "i(vtt)"] + [vector for _, vector, _ in VDD_BLOCKS + VTT_BLOCKS]

# The spare's own two ammeters, in its section of the deck, on the same vdd and vtt as the data lanes': its
# VDD blocks' (ser8, sstl_drv and its pads, vref_dac6, rx_fe, des8) and its termination's. The spare is a
# block of its own in the power by block (power_spare_vdd_mw, power_spare_vtt_mw), counted in its supply's
# sum; the data lanes' blocks (VDD_BLOCKS' lane blocks, term) hold the eight data lanes.
SPARE_VDD = "i(vispare)"
SPARE_VTT = "i(vittspare)"
SPARE_VECTORS = [SPARE_VDD, SPARE_VTT]

# Fixed PRBS7 start states: one a lane (the data lanes 0..7, then the spare's 0x47), one a neighbour
# (two neighbours a line, ten lines: NEIGHBOUR_LINES, data lane n's at 2n, 2n + 1, the strobe's at 16, 17,
# the spare's at 18, 19). The neighbours' states are 0x01 + 7 n, n = 0..19, each taken into 1..127 (the
# PRBS7's states; 0 locks it): the 20th, 0x01 + 7 * 19 = 134, is 7.
DATA_STATES = [0x7F, 0x15, 0x2A, 0x33, 0x4C, 0x5A, 0x65, 0x0F, 0x47]
NEIGHBOUR_LINES = tuple(str(lane) for lane in range(BITS)) + ("s", str(SPARE))
NEIGHBOUR_STATES = [(0x01 + 7 * n - 1) % prbs.PERIOD + 1 for n in range(2 * len(NEIGHBOUR_LINES))]


class LaneError(RuntimeError):
    """The lane's run or one of its measurements could not be made."""


def part_folder(folder, bit):
    """The folder (part0, part1, ... of a lane run's folder) whose lane.dat holds data bit `bit`'s vectors,
    read from each record's first line (the vector names): whatever parts the run had (PARTS, --whole)."""
    for part in sorted(Path(folder).glob("part*")):
        record = part / "lane.dat"
        if record.is_file():
            with open(record) as stream:
                if f"v(rx{bit})" in stream.readline().split():
                    return part
    raise LaneError(f"{folder}: no part's lane.dat holds data bit {bit}")


def bit_list(bits):
    """The lanes a run keeps as transistors: an int n means lanes 0 .. n-1, else the lane numbers given
    (0..7 the data lanes, 8 the spare)."""
    kept = list(range(bits)) if isinstance(bits, (int, np.integer)) else list(bits)
    if not kept or len(set(kept)) != len(kept) or any(not 0 <= bit < LANES for bit in kept):
        raise LaneError(f"lanes {bits}: distinct numbers 0 .. {LANES - 1}, at least one")
    return sorted(kept)


def stimulus(vdd, vref_codes, trim_code, words=WORDS, bits=BITS, setting=0, states=None):
    """The text of stimulus.spice and the streams sent: {lane: serial bits in order}.

    vref_codes: the Vref code of each kept lane, in the order of bit_list(bits) (0..63); trim_code:
    the strobe delay code (0..31); setting: the strobe trim's setting (0..3, Vset0 its LSB s0, Vset1 s1).
    The codes come from the register block, so they are CMOS levels behind
    1 kohm; rst (des_div's reset, from the logic) is high until RST_RELEASE_S and low after it. Each
    lane's stream and neighbours are its own whichever lanes a run keeps: lane j sends the PRBS7 from
    DATA_STATES[j], or from states[j] where states ({lane: start state}, a repaired byte's steering)
    names it.
    """
    bits = bit_list(bits)
    states = dict(states or {})
    for lane, state in states.items():
        if lane not in bits or isinstance(state, bool) or not isinstance(state, (int, np.integer)) \
                or not 1 <= state <= prbs.PERIOD:
            raise LaneError(f"stream start state {state!r} of lane {lane}: a kept lane's, 1 .. {prbs.PERIOD}")
    vref_codes = dict(zip(bits, checked_codes(vref_codes, len(bits), 63, "Vref")))
    trim_code = checked_codes([trim_code], 1, 31, "strobe delay")[0]
    setting = checked_codes([setting], 1, 3, "strobe trim setting")[0]
    lines = ["* stimulus.spice: written by python3 -m celsi.lane for benches/lane.spice; do not edit",
             f".param trim_code={trim_code}", f".param trim_setting={setting}"]
    streams = {}
    for bit in bits:
        stream = prbs.prbs7(words * WORD_BITS, states.get(bit, DATA_STATES[bit]))
        streams[bit] = stream
        for k in range(WORD_BITS):
            # Word w holds serial bits 8w .. 8w+7; d0 goes out first.
            values = stream[k::WORD_BITS]
            corners = stepped(values, T0_S + LAUNCH_AFTER_CLK_S - WORD_S, WORD_S, DATA_EDGE_S, vdd)
            lines += [f"Vd{bit}_{k} sd{bit}_{k} 0 PWL({pwl(corners)})", f"Rd{bit}_{k} sd{bit}_{k} d{bit}_{k} 200"]
        for k in range(6):
            level = vdd * ((vref_codes[bit] >> k) & 1)
            lines += [f"Vc{bit}_{k} sc{bit}_{k} 0 {level:.6g}", f"Rc{bit}_{k} sc{bit}_{k} c{bit}_{k} 1k"]
    for k in range(5):
        level = vdd * ((trim_code >> k) & 1)
        lines += [f"Vtrim{k} strim{k} 0 {level:.6g}", f"Rtrim{k} strim{k} trim{k} 1k"]
    # the trim's setting pins s0 s1, CMOS levels from the register block as the codes
    for k in range(2):
        level = vdd * ((setting >> k) & 1)
        lines += [f"Vset{k} sset{k} 0 {level:.6g}", f"Rset{k} sset{k} set{k} 1k"]
    reset = [(0.0, vdd), (RST_RELEASE_S, vdd), (RST_RELEASE_S + DATA_EDGE_S, 0.0)]
    lines += [f"Vrst srst 0 PWL({pwl(reset)})", "Rrst srst rst 1k"]
    lines += neighbour_sources(vdd, words, bits)
    return "\n".join(lines) + "\n", streams


def checked_codes(codes, count, top, what):
    """codes as a list of `count` whole numbers 0..top, or LaneError (a bool, a fraction or a string is refused)."""
    codes = list(codes)
    if len(codes) != count:
        raise LaneError(f"{what} codes {codes}: {count} expected")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= top:
            raise LaneError(f"{what} code {code!r}: a whole number 0 .. {top}")
    return [int(code) for code in codes]


def neighbour_sources(vdd, words, bits=BITS):
    """Each line's two neighbours: own PRBS7 at 2 Gb/s, 0 to VDD behind 300 ohm, the driver's edges."""
    # Neighbour n is side "ab"[n % 2] of line NEIGHBOUR_LINES[n // 2] (data lanes 0..7, the strobe s, the
    # spare 8): its seed is NEIGHBOUR_STATES[n] whether or not a run leaves some lines out.
    kept = [str(bit) for bit in bit_list(bits)] + ["s"]
    lines = []
    for n, state in enumerate(NEIGHBOUR_STATES):
        line, side = NEIGHBOUR_LINES[n // 2], "ab"[n % 2]
        if line not in kept:
            continue
        corners = stepped(prbs.prbs7(words * WORD_BITS + 8, state), T0_S + NEIGHBOUR_SKEW_S - UI_S, UI_S,
                          NEIGHBOUR_EDGE_S, vdd)
        lines += [f"V{side}{line} s{side}{line} 0 PWL({pwl(corners)})", f"R{side}{line} s{side}{line} {side}{line}_in 300"]
    return lines


def vectors(bits=BITS):
    """The vectors written for the measurements, in wrdata's order."""
    names = ["v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(clk_e)", "v(clk_o)", *SUPPLY_VECTORS, "v(rxs)", "v(wclk)"]
    for bit in bit_list(bits):
        names += [f"v(xtx{bit}.ser)", f"v(rx{bit})", f"v(xrx{bit}.vref)", f"v(xrx{bit}.q_e)", f"v(xrx{bit}.q_o)",
                  f"v(xrx{bit}.xfe.pa_p)", f"v(xrx{bit}.xfe.pa_n)"] + [f"v(dout{bit}_{k})" for k in range(WORD_BITS)]
        if bit == SPARE:
            names += SPARE_VECTORS
    return names


def control(words=WORDS, bits=BITS):
    stop = T0_S + words * WORD_S
    # Only the measured vectors are kept: ngspice otherwise holds every node of the lane in memory
    # (gigabytes over a 97 ns run) and slows as it grows.
    # rusage writes the transient's time points and Newton iterations to the log: a count of the run's
    # work that does not depend on the machine's load (celsi.lane.solver_counts reads it back).
    return "\n".join([".control", "save " + " ".join(vectors(bits)), f"tran {STEP_S:.3e} {stop:.6e} 0 20p",
                      "rusage accept rejected traniter", "linearize",
                      "set wr_singlescale", "set wr_vecnames", "wrdata lane.dat " + " ".join(vectors(bits)),
                      "quit", ".endc"]) + "\n"


def deck_text(bits=BITS, loaded=(), opened=()):
    """benches/lane.spice with the lanes `bits` (bit_list) as transistors; each lane of `loaded` is
    replaced by its bit_loads on the shared nets (a part of the lane), any other lane is left out (a
    partial run while designing, or the byte without its spare). A lane's section runs from its header
    line to the next section's header or the deck's .end, which every text keeps.

    opened: lanes whose far-end microbump is open (a dead lane, celsi.lane_repair): in a kept lane's
    section the channel's far end goes to a node of its own, rxK_open (no receiver, no termination on
    it), and the receiver's pad rxK keeps its termination to VTT alone; everything else stays. A loaded
    lane's bit_loads already present its receiver at VTT, so an opened lane that a part loads is left
    as it is. LaneError where an opened lane is neither kept nor loaded, or its channel's card is not the
    deck's."""
    bits, loaded, opened = bit_list(bits), sorted(loaded), sorted(opened)
    if set(bits) & set(loaded):
        raise LaneError(f"lanes {sorted(set(bits) & set(loaded))} both kept and loaded")
    if any(lane not in bits and lane not in loaded for lane in opened):
        raise LaneError(f"opened lanes {opened}: each must be kept or loaded (kept {bits}, loaded {loaded})")
    text = DECK.read_text()
    kept, skip, section, cut = [], False, None, []
    for line in text.splitlines():
        if line.startswith("* ---- data bit "):
            section = int(line.split()[4])
            skip = section not in bits
            if section in loaded:
                kept += [f"* ---- data bit {section}: its loads on the shared nets (the other part carries it) ----",
                         f"Xld{section} clk_e clk_o wclk nbias clk250 ph0 ph90 ph180 ph270 vdd_ld vtt_ld 0 bit_loads"]
        elif line.startswith("* ----") or line.strip().lower() == ".end":
            # the next section's header, or the deck's end, which follows the last bit's section
            skip = False
        if not skip and section in opened and section in bits and line.startswith(f"Xch{section} "):
            # Xch<k> a<k>_in tx<k> b<k>_in a<k>_out rx<k> b<k>_out 0 chan_3mm: the far end rx<k> cut off
            words = line.split()
            if len(words) != 9 or words[5] != f"rx{section}" or words[-1] != "chan_3mm":
                raise LaneError(f"lane {section}'s channel card is not the deck's: {line}")
            words[5] = f"rx{section}_open"
            line = " ".join(words)
            kept.append(f"* lane {section}'s far-end microbump open: the channel ends on rx{section}_open, the pad "
                        f"rx{section} on its termination alone")
            cut.append(section)
        if not skip:
            kept.append(line)
    missing = [lane for lane in opened if lane in bits and lane not in cut]
    if missing:
        raise LaneError(f"lanes {missing}: no channel card Xch<k> in their sections to open")
    return "\n".join(kept) + "\n"


def prepare(folder, cells, header, vdd, vref_codes, trim_code, words=WORDS, bits=BITS, loaded=(), setting=0,
            states=None, opened=()):
    """Lay out the run folder: header, cells, stimulus (stimulus(..., states)) and the deck
    (deck_text(bits, loaded, opened)). Returns the streams sent."""
    folder = Path(folder)
    try:
        ngspice.copy_inputs(folder, header, cells)
    except ngspice.InputError as error:
        raise LaneError(str(error)) from None
    deck = deck_text(bits, loaded, opened)
    text, streams = stimulus(vdd, vref_codes, trim_code, words, bits, setting,
                             {lane: state for lane, state in (states or {}).items() if lane in bit_list(bits)})
    (folder / "stimulus.spice").write_text(text + control(words, bits))
    (folder / "lane.spice").write_text(deck)
    return streams


def launch_edges(data, vdd):
    """Times of the ser_mux4 phase edges that launch bits: every rising edge of the four phases, in order."""
    t = data["time"]
    edges = np.sort(np.concatenate([waves.crossings(t, data[name], vdd / 2, "rise")
                                    for name in ("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")]))
    if edges.size < 8:
        raise LaneError("the bench's phases have fewer than eight rising edges")
    return edges


def sent_labels(data, edges, stream, bit, vdd):
    """(launch times, bits): the launch edges of the bits that data bit `bit` sent, each labelled from the
    stimulus's own stream.

    The serialiser's pipeline P (bits between the stream and the launch edges) is found once: with
    r = the median time from a launch edge to the serialiser output's next crossing of vdd/2 (taken
    modulo the edges, so 0 <= r < UI), the output at edge_j + r + UI/2 (the middle of the bit that edge
    j launched) must equal stream[j - P] at every launch edge after the settling time, for exactly one
    P in 0 .. MAX_PIPELINE_BITS. The labels are then stream[j - P]: the output's level decides nothing
    but P. LaneError where no P fits (a serialiser that drops, repeats or garbles a bit) or several do.
    The output is taken to follow its launch edge by less than one UI (ser_mux4: about 100 ps), so that
    the edge before each output crossing is the one that launched it.
    """
    t = data["time"]
    out = data[f"v(xtx{bit}.ser)"]
    stream = waves.bit_array(stream, f"stream of bit {bit}")
    crossings = waves.crossings(t, out, vdd / 2, "both")
    crossings = crossings[crossings > edges[0]]
    if crossings.size == 0:
        raise LaneError(f"bit {bit}: the serialiser's output never crosses vdd/2 after the first launch edge")
    before = edges[np.searchsorted(edges, crossings, side="right") - 1]
    r_s = float(np.median(crossings - before))           # s, 0 <= r < UI
    middle = edges + r_s + UI_S / 2
    inside = middle < t[-1]
    read = (waves.sample(t, out, middle[inside]) > vdd / 2).astype(np.uint8)
    j = np.arange(read.size)
    late = edges[inside] > SETTLE_S
    fits = []
    for pipeline in range(MAX_PIPELINE_BITS + 1):
        use = late & (j - pipeline >= 0) & (j - pipeline < stream.size)
        if use.sum() >= prbs.DEGREE + 1 and np.array_equal(read[use], stream[j[use] - pipeline]):
            fits.append(pipeline)
    if len(fits) != 1:
        raise LaneError(f"bit {bit}: the serialiser's output matches the sent stream at {len(fits)} pipeline "
                        f"delays ({fits}) of 0 .. {MAX_PIPELINE_BITS} bits; exactly one is expected")
    keep = (j - fits[0] >= 0) & (j - fits[0] < stream.size)
    return edges[inside][keep], stream[j[keep] - fits[0]]


def received_words(data, bit, vdd):
    """Words at the middle of each wclk period (dout0 the oldest bit), from the settling time on."""
    t = data["time"]
    rises = waves.crossings(t, data["v(wclk)"], vdd / 2, "rise")
    rises = rises[(rises > SETTLE_S) & (rises + WORD_S / 2 < t[-1])]
    if rises.size < 2:
        raise LaneError(f"bit {bit}: wclk rose {rises.size} times after the settling time; des8 makes no words")
    words = np.stack([waves.sample(t, data[f"v(dout{bit}_{k})"], rises + WORD_S / 2) > vdd / 2
                      for k in range(WORD_BITS)], axis=1).astype(np.uint8)
    return [list(word) for word in words]


def slicer_latency(data, edges, bits, bit, slicer, vdd):
    """Latency of one slicer (e or o) of one bit, s: the bits it decided are found from its clock edges.

    Each clock edge c_j slices the bit launched delta UI before the launch edge that precedes c_j; delta
    is the one (0..8) for which the latch's value after the most edges equals that bit, and it must hold
    for at least three edges in four (else no bit is the one the latch slices, and LaneError). The
    latency of each latch transition is then taken by latency.decision_latency on the latch's own
    decisions. Returns (clock phase after each sliced bit's launch (s), wrong decisions, latencies (s)).
    """
    t = data["time"]
    clock = waves.crossings(t, data[f"v(clk_{slicer})"], vdd / 2, "rise")
    clock = clock[(clock > SETTLE_S) & (clock + 0.75e-9 < t[-1])]
    held = (waves.sample(t, data[f"v(xrx{bit}.q_{slicer})"], clock + 0.75e-9) > vdd / 2).astype(np.uint8)
    before = np.searchsorted(edges, clock, side="right") - 1
    best = None
    for delta in range(9):
        index = before - delta
        if index.min() < 1:
            continue
        hits = int(np.sum(bits[index] == held))
        if best is None or hits > best[0]:
            best = (hits, index)
    if best is None:
        raise LaneError(f"bit {bit}, slicer {slicer}: no clock edge has a launched bit before it")
    hits, index = best
    if 4 * hits < 3 * index.size:
        raise LaneError(f"bit {bit}, slicer {slicer}: its latch agrees with the launched bits after only "
                        f"{hits} of {index.size} clock edges; no bit is the one it slices")
    # The latency is that of each decision the latch made, right or wrong: its held values after each
    # clock edge are the bits whose changes it shows (wrong ones are counted by the PRBS compare).
    # The first sliced bit serves only as the one before the second: the window opens at the second edge.
    window = (t >= clock[1]) & (t <= clock[-1] + 0.75e-9)
    phase = clock - edges[index]   # s: each clock edge after the launch of the bit that it slices
    return phase, index.size - hits, latency.decision_latency(
        edges[index], held, t[window], data[f"v(xrx{bit}.q_{slicer})"][window], vdd / 2, max_latency=3e-9)


def read_parts(parts):
    """{bit: the lane.dat record of the part that carried it}, from parts = [(run folder, its bits)], and
    the records in the parts' order. Each record must hold its bits' vectors on the one time grid of
    the first (wrdata of `linearize`, STEP_S): the supply currents are added sample by sample."""
    by_bit, records = {}, []
    for folder, bits in parts:
        data = waves.read_wrdata(Path(folder) / "lane.dat")
        waves.need(data, ["time", *vectors(bits)])
        if records and not (data["time"].size == records[0]["time"].size
                            and np.allclose(data["time"], records[0]["time"], rtol=0, atol=1e-15)):
            raise LaneError(f"{folder}: its lane.dat has another time grid than the first part's")
        records.append(data)
        for bit in bit_list(bits):
            if bit in by_bit:
                raise LaneError(f"data bit {bit} is in two parts")
            by_bit[bit] = data
    return by_bit, records


SLICER_NUMBER = {"e": 0, "o": 1}   # the worst slicer's figure


def sample_offsets(clock_offsets_s, lags_s=None):
    """The sample-offset figures from {(bit, slicer): clock 50 % offset (s)} and, where given, the slicers'
    lags {slicer: s}: the clock's (always) and the effective instant's (with lags), each worst bit and
    slicer by |offset|, and each bit's and slicer's signed figure."""
    figures = {}
    try:
        sets = [("_clock", clock_offsets_s)]
        if lags_s is not None:
            sets.append(("", aperture.effective_offsets(clock_offsets_s, lags_s)))
        for suffix, offsets in sets:
            for (bit, slicer), offset in sorted(offsets.items()):
                figures[f"bit{bit}_sample_offset{suffix}_{slicer}_ps"] = offset * 1e12
            value, bit, slicer = aperture.worst(offsets)
            figures[f"sample_offset{suffix}_ps"] = value * 1e12
            figures[f"sample_offset{suffix}_bit"] = bit
            figures[f"sample_offset{suffix}_slicer"] = SLICER_NUMBER[slicer]
    except aperture.ApertureError as error:
        raise LaneError(f"sample offset: {error}") from None
    if lags_s is not None:
        for slicer in aperture.SLICERS:
            figures[f"sa_lag_{slicer}_ps"] = lags_s[slicer] * 1e12
    return figures


def slicer_lags(params_path):
    """{slicer: lag (s)} from the parameter file of the lane's own block runs (sa_aperture_E_s)."""
    p = params.load(params_path)
    return {slicer: float(p[f"sa_aperture_{slicer}_s"]) for slicer in aperture.SLICERS}


def row_lanes(lanes):
    """The lanes whose figures make the rows by default: the data lanes 0..7 among `lanes` (the spare's
    figures are its own)."""
    return [lane for lane in sorted(lanes) if lane < BITS]


def measure(parts, streams, vdd, vtt, lags_s=None, rows=None, unread=()):
    """The lane's figures from the parts' lane.dat files; parts: [(run folder, its lanes)], streams:
    {lane: serial bits sent} for every lane of the parts; lags_s: {slicer: lag (s)}, the slicers' lags at
    the corner (None in a design run on the stand-ins: the clock's sample offsets only).

    Each lane is measured on the record of the part that carried it, and gets its own figures (bitN_*,
    bitN_errors and bitN_bits_checked among them). rows: the lanes whose figures make the rows
    (bit_errors, bits_checked, the eye, latency and sample-offset worsts): by default the data lanes 0..7
    (row_lanes), never the spare, whose PRBS7 against its own stream is spare_bit_errors and
    spare_bits_checked where the run carries it and it is no row lane. unread: lanes that carry no signal
    to measure (a dead lane, celsi.lane_repair, which reads its words itself): no figure of theirs.

    The energy and the power by block take the lane's currents from the ammeters (lane_currents): each
    lane block's summed over the parts, each shared block's of the first part; i_vdd = -sum_b i_b over
    VDD_BLOCKS and i_vtt = i_term + i_strobe_term (A), then celsi.energy (|i_vtt| is taken of that sum,
    as one VTT supply sees it); supply_figures has the spare's own and the bit rate (the row lanes')."""
    by_bit, records = read_parts(parts)
    if sorted(by_bit) != sorted(streams):
        raise LaneError(f"the parts carry lanes {sorted(by_bit)}, the streams are of lanes {sorted(streams)}")
    unread = sorted(unread)
    rows = row_lanes(streams) if rows is None else sorted(rows)
    if not rows or any(lane not in streams or lane in unread for lane in rows) or len(set(rows)) != len(rows):
        raise LaneError(f"row lanes {rows}: distinct lanes of the run ({sorted(streams)}), none unread ({unread})")
    if any(lane not in streams for lane in unread):
        raise LaneError(f"unread lanes {unread}: lanes of the run ({sorted(streams)})")
    t = records[0]["time"]
    figures, eyes, delays, offsets_s = {}, {}, {}, {}
    for bit in sorted(streams):
        if bit in unread:
            continue
        data = by_bit[bit]
        edges = launch_edges(data, vdd)
        period = streams[bit][:prbs.PERIOD]
        wrong, count = prbs.compare(period, received_words(data, bit, vdd))
        launched, sent = sent_labels(data, edges, streams[bit], bit, vdd)
        # the serialiser's pipeline: launch edges from the first to the one that sent stream bit 0
        figures[f"bit{bit}_pipeline_bits"] = int(round((launched[0] - edges[0]) / UI_S))
        late = launched > SETTLE_S
        vref = float(np.mean(data[f"v(xrx{bit}.vref)"][t > SETTLE_S]))
        found = eye.eye(t, data[f"v(rx{bit})"], launched[late], sent[late], vref, UI_S)
        eyes[bit] = found
        # The slicers' clock against the eye at their own input (the preamp's differential output).
        diff = data[f"v(xrx{bit}.xfe.pa_p)"] - data[f"v(xrx{bit}.xfe.pa_n)"]
        inner = eye.eye(t, diff, launched[late], sent[late], 0.0, UI_S)
        worst_bit = 0.0
        for slicer in "eo":
            phase, wrong_decisions, delay = slicer_latency(data, launched, sent, bit, slicer, vdd)
            figures[f"bit{bit}_slicer_{slicer}_wrong"] = wrong_decisions
            worst_bit = max(worst_bit, float(np.max(delay)))
            # sample offset at the clock's 50 % point = mean(clock edge - launch of the bit it slices) -
            # centre of the slicer-input eye (s); sample_offsets() adds each slicer's lag
            offsets_s[(bit, slicer)] = float(np.mean(phase)) - inner["centre_s"]
        delays[bit] = worst_bit
        figures[f"bit{bit}_slicer_eye_height_mv"] = inner["height_v"] * 1e3
        figures[f"bit{bit}_slicer_eye_width_ui"] = inner["width_ui"]
        figures[f"bit{bit}_errors"] = wrong
        figures[f"bit{bit}_bits_checked"] = count
        figures[f"bit{bit}_eye_height_mv"] = found["height_v"] * 1e3
        figures[f"bit{bit}_eye_width_ui"] = found["width_ui"]
        figures[f"bit{bit}_vref_mv"] = vref * 1e3
        figures[f"bit{bit}_latency_ns"] = worst_bit * 1e9
    worst = eye.worst([eyes[bit] for bit in rows])
    figures["bit_errors"] = sum(figures[f"bit{bit}_errors"] for bit in rows)
    figures["bits_checked"] = sum(figures[f"bit{bit}_bits_checked"] for bit in rows)
    figures["eye_height_mv"] = worst["height"]["height_v"] * 1e3
    figures["eye_width_ui"] = worst["width"]["width_ui"]
    figures["latency_ns"] = max(delays[bit] for bit in rows) * 1e9
    # sample_offset = max over the row lanes and slicers of |offset| (ps), at the clock's 50 % point and
    # at the effective instant; the other measured lanes' signed figures beside them
    figures.update(sample_offsets({key: value for key, value in offsets_s.items() if key[0] in rows}, lags_s))
    others = {key: value for key, value in offsets_s.items() if key[0] not in rows}
    if others:
        figures.update({name: value for name, value in sample_offsets(others, lags_s).items()
                        if name.startswith("bit")})
    if SPARE in streams and SPARE not in rows and SPARE not in unread:
        figures["spare_bit_errors"] = figures[f"bit{SPARE}_errors"]
        figures["spare_bits_checked"] = figures[f"bit{SPARE}_bits_checked"]
    figures.update(supply_figures(records, t, vdd, vtt, len(rows) / UI_S, leave_out_spare=SPARE not in rows))
    return figures


def lane_currents(records, blocks):
    """{block: the lane's current of it (A), sample by sample}: a data-lane block's summed over the parts'
    records, a shared block's from the first part's (blocks: VDD_BLOCKS or VTT_BLOCKS)."""
    return {block: (records[0][vector] if shared else sum(record[vector] for record in records))
            for block, vector, shared in blocks}


def spare_currents(records):
    """(the spare's VDD current (A), its termination's current from vtt (A)) from the one part's record
    that holds the spare's ammeters (SPARE_VDD, SPARE_VTT); None where no part carries the spare. LaneError where two parts hold them, or a part holds some of them but not all."""
    some = [record for record in records if any(vector in record for vector in SPARE_VECTORS)]
    holding = [record for record in records if all(vector in record for vector in SPARE_VECTORS)]
    if len(some) != len(holding):
        raise LaneError(f"a part's record holds some of the spare's ammeters ({', '.join(SPARE_VECTORS)}) but not all")
    if not holding:
        return None
    if len(holding) > 1:
        raise LaneError("two parts' records hold the spare's ammeters: the spare is in one part")
    record = holding[0]
    return record[SPARE_VDD], record[SPARE_VTT]


def supply_figures(records, t, vdd, vtt, bitrate, leave_out_spare=True):
    """The energy and the power by block from the parts' records (the module's docstring): each part's
    ammeters checked against its supplies (celsi.energy.ammeters_add_up; the spare's among them), then
    power_BLOCK_mw of each VDD block (the data lanes' blocks: the eight data lanes), power_vtt_mw and
    power_vdd_mw (every lane that the parts carry, the spare's two ammeters with the data lanes'), over the
    whole PRBS7 periods after the settling time, and the energy over `bitrate` (b/s, the row lanes'). Where
    a part carries the spare, its own power from its own ammeters, a block of its own: power_spare_vdd_mw,
    power_spare_vtt_mw (vtt times the mean |I| of its termination's current) and power_spare_mw, their
    sum; energy_with_spare_pj_per_bit counts every block; energy_pj_per_bit leaves
    the spare's blocks out where leave_out_spare (the lane: the eight data bits' energy), else it is the
    same. LaneError where a part's ammeters (the spare's among them) do not add up to its supply's current."""
    period = prbs.PERIOD * UI_S
    try:
        for index, record in enumerate(records):
            for supply, blocks in (("i(vdd)", VDD_BLOCKS), ("i(vtt)", VTT_BLOCKS)):
                currents = {block: record[vector] for block, vector, _ in blocks}
                if all(vector in record for vector in SPARE_VECTORS):
                    currents["spare"] = record[SPARE_VDD if supply == "i(vdd)" else SPARE_VTT]
                energy.ammeters_add_up(t, currents, record[supply], f"part {index}'s {supply}")
        currents = lane_currents(records, VDD_BLOCKS)
        i_vtt = sum(lane_currents(records, VTT_BLOCKS).values())
        spare = spare_currents(records)
        figures = {}
        if spare is not None:
            # the spare: a VDD block of its own, and its termination among VTT's
            spare_vdd, spare_vtt = spare
            figures["power_spare_vtt_mw"] = energy.vtt_power(t, spare_vtt, vtt, SETTLE_S, period) * 1e3
            currents["spare"] = spare_vdd
            i_vtt_lanes, i_vtt = i_vtt, i_vtt + spare_vtt
        powers = energy.block_powers(t, currents, vdd, SETTLE_S, period)
        power_vtt = energy.vtt_power(t, i_vtt, vtt, SETTLE_S, period)
        # i_vdd = -sum_b i_b: the lane's VDD current as one source would carry it (negative as it delivers)
        i_vdd = -sum(currents.values())
        joules = energy.energy_per_bit(t, i_vdd, vdd, i_vtt, vtt, SETTLE_S, period, bitrate)
        if spare is not None:
            figures["power_spare_vdd_mw"] = powers["spare"] * 1e3
            figures["power_spare_mw"] = figures["power_spare_vdd_mw"] + figures["power_spare_vtt_mw"]
            figures["energy_with_spare_pj_per_bit"] = joules * 1e12
            if leave_out_spare:
                # the lane without the spare's blocks: its VDD current and its termination's taken out
                joules = energy.energy_per_bit(t, i_vdd + spare_vdd, vdd, i_vtt_lanes, vtt, SETTLE_S, period,
                                               bitrate)
    except waves.MeasurementError as error:
        raise LaneError(f"supplies: {error}") from None
    figures.update({f"power_{block}_mw": watts * 1e3 for block, watts in powers.items() if block != "spare"})
    figures["power_vdd_mw"] = sum(powers.values()) * 1e3
    figures["power_vtt_mw"] = power_vtt * 1e3
    figures["energy_pj_per_bit"] = joules * 1e12
    return figures


SOLVER_COUNTS = {"timepoints_accepted": "Accepted timepoints", "timepoints_rejected": "Rejected timepoints",
                 "transient_iterations": "Transient iterations"}


def solver_counts(log_text):
    """{name: count} of the transient's accepted and rejected time points and its Newton iterations, from
    the lines that ngspice's rusage writes ("Accepted timepoints = 861"); LaneError if one is missing."""
    counts = {}
    for name, label in SOLVER_COUNTS.items():
        found = ngspice.printed(log_text, label)
        if len(found) != 1 or not found[0].isdigit():
            raise LaneError(f"the lane's log has {len(found)} lines '{label} = N' ({found}; one count expected)")
        counts[name] = int(found[0])
    return counts


def run(folder, cells, header, vdd, vtt, vref_codes, trim_code, words=WORDS, parts=PARTS, lags_s=None, setting=0,
        states=None, opened=(), rows=None, unread=(), admission=None):
    """The transistor lane on the given codes, its parts side by side (one ngspice thread each, in the
    folders part0, part1, ... of folder): (figures, streams sent). vref_codes: {lane: code} of every lane
    of the parts. In a part, the lanes of the other parts are loaded (bit_loads), never left out.
    states ({lane: PRBS7 start state}, stimulus), opened (lanes with their far-end microbump open,
    deck_text), rows and unread (measure): a repaired byte's run (celsi.lane_repair); by default the lane's.
    admission: the parts' starts (PartAdmission, by default the machine-wide one)."""
    if not MIN_WORDS <= words:
        raise LaneError(f"--words {words}: at least {MIN_WORDS} (one PRBS7 period after the settling time)")
    parts = [bit_list(bits) for bits in parts]
    every = sorted(bit for bits in parts for bit in bits)
    if len(set(every)) != len(every):
        raise LaneError(f"parts {parts}: a lane in two parts")
    if sorted(vref_codes) != every:
        raise LaneError(f"Vref codes for lanes {sorted(vref_codes)}, the parts carry lanes {every}")
    if any(lane not in every for lane in list(states or {}) + list(opened)):
        raise LaneError(f"stream states of lanes {sorted(states or {})} and opened lanes {sorted(opened)}: "
                        f"lanes of the parts ({every})")
    streams, runs = {}, []
    for index, bits in enumerate(parts):
        part = Path(folder) / f"part{index}"
        loaded = [bit for bit in every if bit not in bits]
        streams.update(prepare(part, cells, header, vdd, [vref_codes[bit] for bit in bits], trim_code, words,
                               bits, loaded, setting, states, opened))
        runs.append((part, bits))
    part_walls = [0.0] * len(runs)

    admission = admission or PartAdmission()
    going, going_lock = set(), threading.Lock()

    def timed(index):
        # the part's start through the machine-wide admission (PART_FREE_BYTES); its wall time from its start
        def alone():
            with going_lock:
                return not (going - {index})
        started = admission.enter(alone)
        with going_lock:
            going.add(index)
        begun = time.monotonic()
        settle = threading.Thread(target=started)
        settle.start()
        try:
            return ngspice.run(runs[index][0] / "lane.spice", runs[index][0])
        finally:
            part_walls[index] = time.monotonic() - begun
            with going_lock:
                going.discard(index)
            settle.join()
    # the larger part first (PART_FREE_BYTES: a part that waits is then the shorter one)
    order = sorted(range(len(runs)), key=lambda index: -len(runs[index][1]))
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {}
        for index in order:
            futures[index] = pool.submit(timed, index)
        logs = [futures[index].result() for index in range(len(runs))]
    after, wall_s = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic() - started
    figures = measure(runs, streams, vdd, vtt, lags_s, rows, unread)
    for index, part_wall in enumerate(part_walls):
        figures[f"part{index}_wall_s"] = part_wall
    # ngspice's own counts, each part's and (unsuffixed) those of the part with the most iterations,
    # the one that sets the lane's length
    counts = [solver_counts(log_text) for log_text in logs]
    for index, part_counts in enumerate(counts):
        figures.update({f"part{index}_{name}": value for name, value in part_counts.items()})
    figures.update(max(counts, key=lambda part_counts: part_counts["transient_iterations"]))
    # The benchmark: ngspice's CPU time (all parts) over the lanes' bits simulated (every word sent).
    cpu_s = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures["bits_simulated"] = len(every) * words * WORD_BITS
    figures["cpu_s"] = cpu_s
    figures["transient_wall_s"] = wall_s
    figures["cpu_s_per_bit"] = cpu_s / figures["bits_simulated"]
    return figures, streams


def neighbour_streams(bit, words):
    """The two neighbours' streams of lane `bit`'s line (a, b), as neighbour_sources sends them (the line
    NEIGHBOUR_LINES names: the spare's neighbours at 18, 19)."""
    line = NEIGHBOUR_LINES.index(str(bit_list([bit])[0]))
    return tuple(prbs.prbs7(words * WORD_BITS + 8, NEIGHBOUR_STATES[2 * line + side]) for side in (0, 1))


def error_pct(model_value, transistor_value, what):
    """|model - transistors| / |transistors| * 100 (%); LaneError where the transistors' figure is 0."""
    if transistor_value == 0:
        raise LaneError(f"the transistors' {what} is 0: no relative error can be taken")
    return abs(model_value - transistor_value) / abs(transistor_value) * 100.0


def leaf_cells(config=ROOT / "signoff" / "celsi.toml"):
    """{leaf block: its schematic files}, in the order of the sign-off configuration's [[cell]] tables (the
    project's blocks: a kit cell listed for its extraction alone has no schematic and is none)."""
    found = {}
    for cell in tomllib.loads(Path(config).read_text())["cell"]:
        if "schematic" not in cell:
            continue
        files = cell["schematic"]
        found[cell["name"]] = [files] if isinstance(files, str) else list(files)
    return found


LEAVES = leaf_cells()


def mixed_cells(path, transistors):
    """A cells file of the stand-ins with the named blocks swapped for their transistor cells.

    For closing the lane block by block (make lane-standins); the sign-off runs take signoff's netlist.
    Each swapped block brings the files that signoff/celsi.toml lists for it (dff_tspc with ser_retime,
    dff_ms with des8, dff_msr with des_div; rx_preamp, rx_sa and rx_sr with rx_fe), each file once; every
    stand-in that those files define anew is taken out. Where rx_fe is not swapped, its level
    (cells/rx_fe.spice) is built over the stand-ins of its children.
    """
    text = (ROOT / "benches" / "standins" / "standins.spice").read_text()
    files = []
    for name in transistors:
        if name not in LEAVES:
            raise LaneError(f"{name} is no leaf block; the leaves are {', '.join(LEAVES)}")
        files += [file for file in LEAVES[name] if file not in files]
    defined = [m for file in files for m in re.findall(r"(?im)^\.subckt\s+(\S+)", (ROOT / file).read_text())]
    for name in defined:
        start, end = text.find(f"\n.subckt {name} "), text.find(f"\n.ends {name}\n")
        if start >= 0 and end >= 0:
            text = text[:start] + f"\n* {name}: the transistor cell below" + text[end + len(f"\n.ends {name}"):]
    if "rx_fe" not in transistors:
        files.append("cells/rx_fe.spice")
    for file in files:
        text += "\n" + (ROOT / file).read_text()
    Path(path).write_text(text)
    return Path(path)


def model_comparison(params_path, streams, figures, vref_codes, words):
    """The link model's pad eye against the transistor lane's figures (worst bit of each).

    The model (celsi.model, on the parameter file that the block runs at this corner wrote) is given the
    same streams, the same neighbours and each bit's trained Vref code; its pad waveform is measured by
    the same eye as the transistors' (celsi.eye), over the bits after the settling time:
        error_pct = |model - transistors| / transistors * 100        (%), height and width alike
    """
    from celsi import model
    m = model.LinkModel(params.load(params_path))
    t = np.arange(0.0, T0_S + words * WORD_S, STEP_S)
    eyes = []
    for bit, sent in streams.items():
        neighbour_a, neighbour_b = neighbour_streams(bit, words)
        # stream bit 0 went out on the launch edge that the transistor lane's serialiser pipeline gives,
        # at that phase edge's 50 % crossing (the model's time origin, as pad_waveform takes it)
        t0_s = m.lane_launch_s(figures[f"bit{bit}_pipeline_bits"])
        v = m.pad_waveform(bit, sent, neighbour_a, neighbour_b, t0_s, t)
        launch = t0_s + np.arange(sent.size) * UI_S
        keep = launch + 4 * UI_S < t[-1]
        launch, sent = launch[keep], sent[keep]
        late = launch > SETTLE_S
        eyes.append(eye.eye(t, v, launch[late], sent[late], m.vref_v(vref_codes[bit]), UI_S))
    worst = eye.worst(eyes)
    height_mv, width_ui = worst["height"]["height_v"] * 1e3, worst["width"]["width_ui"]
    return {"model_eye_height_mv": height_mv, "model_eye_width_ui": width_ui,
            "model_eye_height_error_pct": error_pct(height_mv, figures["eye_height_mv"], "eye height"),
            "model_eye_width_error_pct": error_pct(width_ui, figures["eye_width_ui"], "eye width")}


def design_header(path):
    """A design run's model header and its locked corner: (path, corner name). The header is a header.spice
    that a signoff run of a command bench wrote (signoff sim leaves one in spec/BENCH/CORNER of its run
    folder); the project writes no corner header of its own. LaneError where it is missing or is no
    locked corner."""
    path = Path(path)
    if path.is_dir():
        raise LaneError(f"header {path} is a folder, not a file: give --header, a header.spice of a signoff sim "
                        "run at the corner")
    if not path.is_file():
        raise LaneError(f"no header {path}: give --header, a header.spice of a signoff sim run at the corner")
    try:
        return path, ngspice.header_corner(path)
    except ngspice.InputError as error:
        raise LaneError(str(error)) from None


def check_arguments(args):
    """The command line's checks, all made before anything is copied or run: LaneError naming the first
    that fails."""
    if args.bits is not None and not 1 <= args.bits <= BITS:
        raise LaneError(f"--bits {args.bits}: 1 .. {BITS} (the data lanes; the spare runs with the whole byte alone)")
    if args.words < MIN_WORDS:
        raise LaneError(f"--words {args.words}: at least {MIN_WORDS} (one PRBS7 period after the settling time)")
    if args.trim is not None and not 0 <= args.trim <= 31:
        raise LaneError(f"--trim {args.trim}: a strobe delay code 0 .. 31")
    if not 0 <= args.setting <= 3:
        raise LaneError(f"--setting {args.setting}: a strobe trim setting 0 .. 3")
    if args.vref is not None and not 0 <= args.vref <= 63:
        raise LaneError(f"--vref {args.vref}: a Vref code 0 .. 63")
    if args.transistors and not args.standins:
        raise LaneError("--transistors is for --standins runs")
    unknown = [name for name in transistor_blocks(args.transistors) if name not in LEAVES]
    if unknown:
        raise LaneError(f"--transistors: {', '.join(unknown)} no leaf block; the leaves are {', '.join(LEAVES)}")
    if args.out is not None and Path(args.out).exists() and not Path(args.out).is_dir():
        raise LaneError(f"--out {args.out}: a file, not a folder")


def trained_codes(codes):
    """The training's Vref codes as the lane takes them: nine (lanes 0..7 and the spare's, from the byte
    logic with its spare, celsi_logic at BITS = 9), each a whole number 0..63; LaneError naming the count
    otherwise (a training of the byte without its spare gives eight: refused)."""
    try:
        codes = list(codes)
    except TypeError:
        raise LaneError(f"the training's Vref codes {codes!r}: a list of {LANES} expected") from None
    if len(codes) != LANES:
        raise LaneError(f"the training gave {len(codes)} Vref codes: the lane takes {LANES}, lanes 0..7 and the "
                        f"spare's (the byte logic with its spare)")
    return checked_codes(codes, len(codes), 63, "trained Vref")


def transistor_blocks(text):
    """The blocks that --transistors names: 'all' for every leaf, else the names between its commas."""
    return list(LEAVES) if text == "all" else [name.strip() for name in text.split(",") if name.strip()]


def main(argv=None):
    parser = ngspice.CommandParser(
        prog="python3 -m celsi.lane",
        description="PRBS7 through the CELSI byte lane in ngspice. Under signoff (bench lane) it reads "
                    "$SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER, $SIGNOFF_VDD and "
                    "$SIGNOFF_VTT, checked against the locked corners before any run; outside signoff it "
                    "runs on the behavioural stand-ins (--standins) with fixed codes.")
    parser.add_argument("--standins", action="store_true", help="behavioural stand-ins in place of the cells")
    parser.add_argument("--transistors", default="",
                        help="with --standins: blocks (commas, or 'all') run as transistors")
    parser.add_argument("--bits", type=int, default=None,
                        help=f"while designing: data lanes 0..bits-1 only, without the spare ({BITS}: the byte "
                             f"without its spare in PARTS_8; fewer: one run, the energy then that run's); by "
                             f"default the {LANES} lanes, the spare among them, in PARTS")
    parser.add_argument("--trim", type=int, default=None,
                        help="while designing: strobe delay code 0..31 (signoff's runs take the trained one)")
    parser.add_argument("--setting", type=int, default=0,
                        help="while designing: the strobe trim's setting 0..3 beside --trim (signoff's runs "
                             "take the trained one)")
    parser.add_argument("--vref", type=int, default=None,
                        help="while designing: one Vref code 0..63 for every bit (signoff's: the trained ones)")
    parser.add_argument("--whole", action="store_true",
                        help="while designing: every bit in one ngspice run, in place of the parts side by side")
    parser.add_argument("--words", type=int, default=WORDS, help=f"words sent on each bit (at least {MIN_WORDS})")
    parser.add_argument("--header", default=None,
                        help="while designing: a header.spice of a signoff sim run of a command bench (its "
                             "corner is the locked corner that it is); by default OUT/header.spice")
    parser.add_argument("--out", default=None, help="run folder, when not run by signoff")
    args = parser.parse_args(argv)
    try:
        # Every input is checked before a folder is made, a file copied or a block run started.
        signed = bool(os.environ.get("SIGNOFF_DIR"))
        if signed:
            if args.standins or args.trim is not None or args.setting != 0 or args.vref is not None \
                    or args.bits is not None or args.whole \
                    or args.transistors or args.words != WORDS or args.header or args.out:
                raise LaneError("under signoff the lane runs every block as transistors, all nine lanes, on the "
                                "codes that training found: --standins, --transistors, --trim, --setting, --vref, --bits, "
                                "--whole, --words, --header and --out are for design runs")
            try:
                folder, header, cells, corner, vdd, vtt = ngspice.signoff_inputs()
                # every leaf cell in the netlist, and the block runs' count, before any block run
                ngspice.need_cells(cells)
                workers = ngspice.whole_number_env("CELSI_LANE_BLOCK_WORKERS", BLOCK_WORKERS)
            except ngspice.InputError as error:
                raise LaneError(str(error)) from None
        else:
            if not args.standins:
                raise LaneError("outside signoff, give --standins (the transistor lane runs through signoff sim)")
            if args.trim is None or args.vref is None:
                raise LaneError("a design run takes fixed codes: give --trim and --vref")
        check_arguments(args)
        if not signed:
            folder = Path(args.out or ROOT / "build" / "lane" / "standins")
            header, corner = design_header(args.header or folder / "header.spice")
            vdd, vtt = ngspice.CORNERS[corner].vdd, ngspice.CORNERS[corner].vtt
    except LaneError as error:
        return ngspice.refuse("lane", error)
    # the block runs, the model and the training are loaded only once the inputs have passed (scipy's
    # import alone takes a second or two)
    from celsi import blocks, model
    try:
        if signed:
            # the bench blocks' own steps: block runs at this corner, the model, the logic trained on it
            # (their wall time is printed: the specification allows them 5 minutes of each corner's lane)
            started = time.monotonic()
            _, params_path, _ = blocks.fit(folder / "blocks", header, cells, corner, vdd, vtt, workers)
            blocks.check_model(params_path)
            found, training_figures = blocks.train(params_path, folder / "blocks")
            if training_figures["training_flagged_bits"]:
                raise LaneError(f"training flagged {training_figures['training_flagged_bits']} bits: "
                                "the lane has no trained code for them")
            trained = {"params_path": params_path, "word_clocks": found["word_clocks"],
                       "lags_s": slicer_lags(params_path),
                       "eye_cut": training_figures["training_eye_cut"],
                       "wall_s": time.monotonic() - started}
            trim, vref_codes = int(found["delay_code"]), trained_codes(found["vref_codes"])
            setting = int(found["setting"])
        else:
            folder.mkdir(parents=True, exist_ok=True)
            cells = mixed_cells(folder / "mixed_cells.spice", transistor_blocks(args.transistors))
            trained = None
            trim, vref_codes = args.trim, [args.vref] * (LANES if args.bits is None else args.bits)
            setting = args.setting
        # the parts side by side (PARTS, or PARTS_8 for the eight data lanes alone); a design run of other
        # lanes, or --whole, is one run of its lanes
        parts = {LANES: PARTS, BITS: PARTS_8}.get(len(vref_codes)) if not args.whole else None
        parts = parts or [tuple(range(len(vref_codes)))]
        figures, streams = run(folder, cells, header, vdd, vtt, dict(enumerate(vref_codes)), trim, args.words,
                               parts, trained["lags_s"] if trained is not None else None, setting)
        if trained is None:
            print("lane: a design run has no block runs and so no slicer lags: sample_offset_ps (the effective "
                  "instant) is not measured, sample_offset_clock_ps is", file=sys.stderr)
        figures["trim_code"] = trim
        figures["trim_setting"] = setting
        for bit, code in enumerate(vref_codes):
            figures[f"bit{bit}_vref_code"] = code
        if trained is not None:
            # the model against the data lanes 0..7 (the rows'), as the lane was before its spare
            figures.update(model_comparison(trained["params_path"], {lane: streams[lane] for lane in row_lanes(streams)},
                                            figures, vref_codes, args.words))
            figures["training_word_clocks"] = trained["word_clocks"]
            figures["training_eye_cut"] = trained["eye_cut"]
            figures["blocks_and_training_wall_s"] = trained["wall_s"]
    except (LaneError, blocks.BlocksError, model.ModelError, params.ParamsError, ngspice.SimulationFailed,
            waves.MeasurementError, KeyError, OSError) as error:
        return ngspice.refuse("lane", error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
