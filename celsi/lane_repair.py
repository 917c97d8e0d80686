"""The repaired byte on transistors: one lane's far-end microbump open, the byte trained with that lane dead,
and PRBS7 on the eight data bits through the spare.

    python3 -m celsi.lane_repair [--dead K]   on signoff's inputs ($SIGNOFF_DIR, $SIGNOFF_HEADER,
                                              $SIGNOFF_NETLIST, $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_VTT), which
                                              `make lane-repair` sets from a signoff sim run's folder

A design run, never a sign-off bench. Its steps:
1. every input checked before a folder is made or a block run started: signoff's environment and header
   against the locked corner (celsi.ngspice.signoff_inputs), the netlist for every leaf cell of
   signoff/celsi.toml (need_cells), --dead a data lane 0..7 (the spare dead is no repair: its map stays
   none), CELSI_LANE_BLOCK_WORKERS as the lane takes it;
2. the block runs at the corner and the link model fitted to them (celsi.blocks.fit, the lane's own);
3. the training: the byte logic with its spare (celsi_logic at BITS = 9) trained on the nine-lane model with
   lane K dead as "open" (celsi.training.train with bits = 9 and dead = {K: "open"}, as celsi.blocks
   trains the lane's codes, the dead lane given); it must end with the repair map at K, repaired, and no
   repair error, else the run stops there (LaneError, one line, exit 1);
4. the transistor lane (celsi.lane.run, its parts side by side) on the trained codes, the deck written
   from benches/lane.spice by the bench with lane K's far-end microbump open (celsi.lane.deck_text's
   opened: the channel's far end on a node of its own, the receiver's pad on its termination to VTT
   alone, everything else as in the lane);
5. the streams as the steering sends them (repair_spec: the map m = K): lane j carries generator
   j's PRBS7 for j < K, the unused word, generator 8's, at j == K, and generator j - 1's for j > K,
   generator i's stream the lane bench's DATA_STATES[i] (i = 8: 0x47, the spare's); data bit i is
   then received on lane i for i < K and on lane i + 1 for i >= K, and compared there against its own
   stream (each lane's received words against what that lane sent);
6. the figures: repair_bit_errors and repair_bits_checked (the eight data bits on their lanes, each bit's
   as data_bitI_errors, data_bitI_lane), the eye, latency and sample-offset figures of the lane over
   those eight lanes, the energy and power by block as the lane takes them (energy_pj_per_bit: every
   lane's blocks, the dead lane's receiver among them, over the eight data bits' 16 Gb/s; with the spare
   a data lane it leaves nothing out, so it equals energy_with_spare_pj_per_bit), and the dead lane's
   own: its words read as the others' at the word alignment that every live lane shares (the lanes' one
   word clock), against the stream it was sent: dead_lane_bit_errors, dead_lane_bits_checked, and
   dead_lane_ones_pct, the share of its received bits that are 1. Its receiver sees VTT through its
   termination, no signal: its slicers decide on their offsets and noise against its Vref, a constant
   word (then errors = the sent stream's share of the other value, about half: PRBS7 has 64 ones in
   127) or noise.
A failed run, a missing file or a word that can't be read ends the command with a non-zero exit and a
message; no figure is then printed.
"""

import sys
import time
from pathlib import Path

import numpy as np

from celsi import lane, ngspice, params, prbs, waves

DEAD_DEFAULT = 3               # lane 3: a data lane with live neighbours on both sides in the same part, and
                               # one whose map moves five data bits (3..7) onto new lanes, the spare among them
GENERATORS = lane.LANES        # PRBS7 generators 0..8: the data bits' and the unused lane's (index 8)
UNUSED = lane.SPARE            # the unused lane's generator index


def data_lanes(repair_map):
    """The lane of each data bit 0..7 through the map m (0..7 maps lane m out, 8 is none): lane i for
    i < m, lane i + 1 for i >= m."""
    repair_map = map_code(repair_map)
    return [i if i < repair_map else i + 1 for i in range(lane.BITS)]


def lane_generators(repair_map):
    """{lane: the generator whose PRBS7 it carries} through the map m: generator j on lane j for j < m,
    the unused lane's (8) on lane m, generator j - 1 on lane j > m; with m = 8 every lane its own."""
    repair_map = map_code(repair_map)
    found = {}
    for j in range(lane.LANES):
        found[j] = j if j < repair_map else (UNUSED if j == repair_map else j - 1)
    return found


def map_code(repair_map):
    if isinstance(repair_map, bool) or not isinstance(repair_map, (int, np.integer)) \
            or not 0 <= repair_map <= lane.SPARE:
        raise lane.LaneError(f"repair map {repair_map!r}: a whole number 0 .. {lane.SPARE} (8 is none)")
    return int(repair_map)


def lane_states(repair_map):
    """{lane: PRBS7 start state} of the streams that the steering sends (lane.stimulus's states)."""
    return {j: lane.DATA_STATES[generator] for j, generator in lane_generators(repair_map).items()}


def common_alignment(streams, words, lanes):
    """The word alignment o (bits into each lane's sent period) that the live lanes' first received words
    give (prbs.align), which every lane shares (one word clock, one serialiser pipeline); LaneError where
    they differ or none is given."""
    offsets = {}
    for j in lanes:
        try:
            offsets[j] = prbs.align(streams[j][:prbs.PERIOD], words[j][0])
        except waves.MeasurementError as error:
            raise lane.LaneError(f"lane {j}: {error}") from None
    if not offsets:
        raise lane.LaneError("no live lane to take the word alignment from")
    if len(set(offsets.values())) != 1:
        raise lane.LaneError(f"the live lanes' word alignments differ ({offsets}): none to read the dead lane at")
    return next(iter(offsets.values()))


def errors_at(sent_period, words, offset):
    """(errors, checked, ones) of received words against a repeated sent period at a given alignment:
    as prbs.compare, the first word not counted, every bit k of word j >= 1 against
    sent_period[(offset + 8 j + k) mod L]; ones: the compared bits that are 1."""
    sent = waves.bit_array(sent_period, "sent_period")
    if sent.size == 0 or len(words) < 2:
        raise lane.LaneError(f"{len(words)} received words and a sent period of {sent.size} bits: nothing to compare")
    offset = waves.whole_number(offset, "alignment")
    received = []
    for j, word in enumerate(words):
        bits = waves.bit_array(word, f"word {j}")
        if bits.size != prbs.WORD_BITS:
            raise lane.LaneError(f"word {j}: {bits.size} bits, expected {prbs.WORD_BITS}")
        received.append(bits)
    later = np.array(received[1:], dtype=np.uint8)
    j = np.arange(1, len(received))[:, None]
    k = np.arange(prbs.WORD_BITS)[None, :]
    expected = sent[(offset + prbs.WORD_BITS * j + k) % sent.size]
    return int(np.count_nonzero(later != expected)), int(later.size), int(np.count_nonzero(later))


def dead_lane_figures(folder, streams, dead, live, vdd):
    """The dead lane's words against its sent stream at the live lanes' alignment: dead_lane_* figures."""
    words, records = {}, {}
    for j in [dead, *live]:
        part = lane.part_folder(folder, j)
        if part not in records:
            records[part] = waves.read_wrdata(part / "lane.dat")
        data = records[part]
        waves.need(data, ["time", "v(wclk)", *[f"v(dout{j}_{k})" for k in range(lane.WORD_BITS)]])
        words[j] = lane.received_words(data, j, vdd)
    offset = common_alignment(streams, words, live)
    errors, checked, ones = errors_at(streams[dead][:prbs.PERIOD], words[dead], offset)
    return {"dead_lane": dead, "dead_lane_bit_errors": errors, "dead_lane_bits_checked": checked,
            "dead_lane_ones_pct": 100.0 * ones / checked, "dead_lane_alignment_bits": offset}


def repair_figures(figures, repair_map):
    """repair_bit_errors, repair_bits_checked and each data bit's lane and errors from the lane's per-lane
    figures (bitN_errors, bitN_bits_checked) through the map."""
    found = {}
    errors = checked = 0
    for bit, j in enumerate(data_lanes(repair_map)):
        found[f"data_bit{bit}_lane"] = j
        found[f"data_bit{bit}_errors"] = figures[f"bit{j}_errors"]
        errors += figures[f"bit{j}_errors"]
        checked += figures[f"bit{j}_bits_checked"]
    found["repair_bit_errors"] = errors
    found["repair_bits_checked"] = checked
    return found


def check_repair(found, dead):
    """The training's repair as this run needs it: nine Vref codes, the map at the dead lane, repaired, no
    repair error; (map, the repair's flags) or LaneError saying what the training ended with."""
    repair = found.get("repair") if isinstance(found, dict) else None
    if not isinstance(repair, dict):
        raise lane.LaneError("the training gives no repair: it is not the byte logic with its spare (BITS = 9)")
    codes = lane.trained_codes(found.get("vref_codes", []))
    if len(codes) != lane.LANES:
        raise lane.LaneError(f"the training gave {len(codes)} Vref codes: a repair takes the nine lanes'")
    try:
        repair_map = map_code(repair["map"])
        flags = {name: int(bool(repair[name])) for name in ("repaired", "repair_error", "spare_dead")}
    except KeyError as error:
        raise lane.LaneError(f"the training's repair has no {error.args[0]!r}") from None
    if repair_map != dead or not flags["repaired"] or flags["repair_error"] or flags["spare_dead"]:
        raise lane.LaneError(f"the training with lane {dead} dead ended with map {repair_map}, repaired "
                             f"{flags['repaired']}, repair error {flags['repair_error']}, spare dead "
                             f"{flags['spare_dead']}: map {dead}, repaired, no error expected")
    return repair_map, flags, codes


def train_dead(params_path, folder, dead):
    """The byte logic with its spare (celsi_logic at BITS = 9) trained on the nine-lane model of params_path
    with lane `dead` open (celsi.training.train(..., bits=9, dead={dead: "open"}), wclk where the model's
    delays put it, as the lane's benches train): (result, figures). The result is written to
    training.json in folder. LaneError where the training is not built or could not run."""
    import json
    try:
        from celsi import training
    except ImportError as error:
        raise lane.LaneError(f"training not built ({error})") from error
    try:
        found = training.train(params_path, Path(folder) / "training", wclk_phase_ns=training.MODEL_PHASE,
                               bits=lane.LANES, dead={dead: "open"})
    except Exception as error:          # a TrainingError or a crash of the logic's run
        raise lane.LaneError(f"training failed: {type(error).__name__}: {error}") from error
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, "training.json").write_text(json.dumps(found, indent=1, default=str))
    try:
        flagged = [lane_ for lane_, flag in enumerate(found["timeouts"]["bits"]) if flag]
        figures = {"training_word_clocks": found["word_clocks"], "training_delay_code": found["delay_code"],
                   "training_setting": found["setting"], "training_flagged_lanes": len(flagged)}
    except (KeyError, TypeError) as error:
        raise lane.LaneError(f"the training's result lacks a figure: {error}") from None
    return found, figures


def main(argv=None):
    parser = ngspice.CommandParser(
        prog="python3 -m celsi.lane_repair",
        description="The transistor lane with one lane's far-end microbump open, the byte trained on the "
                    "nine-lane model with that lane dead and repaired, PRBS7 on the eight data bits through "
                    "the spare. Reads signoff's environment ($SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, "
                    "$SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_VTT; make lane-repair sets them from a signoff sim "
                    "run's folder); a design run, not a sign-off bench.")
    parser.add_argument("--dead", type=int, default=DEAD_DEFAULT,
                        help=f"the data lane whose far-end microbump is open, 0..{lane.BITS - 1} (default {DEAD_DEFAULT})")
    parser.add_argument("--words", type=int, default=lane.WORDS, help=f"words sent on each lane (at least {lane.MIN_WORDS})")
    args = parser.parse_args(argv)
    try:
        if not 0 <= args.dead < lane.BITS:
            raise lane.LaneError(f"--dead {args.dead}: a data lane 0 .. {lane.BITS - 1} (the spare dead leaves the "
                                 "map at none: no repair)")
        if args.words < lane.MIN_WORDS:
            raise lane.LaneError(f"--words {args.words}: at least {lane.MIN_WORDS} (one PRBS7 period after the "
                                 "settling time)")
        try:
            folder, header, cells, corner, vdd, vtt = ngspice.signoff_inputs()
            ngspice.need_cells(cells)
            workers = ngspice.whole_number_env("CELSI_LANE_BLOCK_WORKERS", lane.BLOCK_WORKERS)
        except ngspice.InputError as error:
            raise lane.LaneError(str(error)) from None
    except lane.LaneError as error:
        return ngspice.refuse("lane_repair", error)
    from celsi import blocks, model
    dead = args.dead
    try:
        started = time.monotonic()
        _, params_path, _ = blocks.fit(folder / "blocks", header, cells, corner, vdd, vtt, workers)
        blocks.check_model(params_path)
        found, training_figures = train_dead(params_path, folder / "blocks", dead)
        repair_map, flags, vref_codes = check_repair(found, dead)
        trained_wall_s = time.monotonic() - started
        trim, setting = int(found["delay_code"]), int(found["setting"])
        live = data_lanes(repair_map)
        figures, streams = lane.run(folder, cells, header, vdd, vtt, dict(enumerate(vref_codes)), trim, args.words,
                                    lane.PARTS, lane.slicer_lags(params_path), setting,
                                    states=lane_states(repair_map), opened=(dead,), rows=live, unread=(dead,))
        figures.update(repair_figures(figures, repair_map))
        figures.update(dead_lane_figures(folder, streams, dead, live, vdd))
        figures["repair_map"] = repair_map
        figures["repair_repaired"] = flags["repaired"]
        figures["repair_error"] = flags["repair_error"]
        figures["repair_spare_dead"] = flags["spare_dead"]
        figures["trim_code"] = trim
        figures["trim_setting"] = setting
        for j, code in enumerate(vref_codes):
            figures[f"bit{j}_vref_code"] = code
        for j, generator in lane_generators(repair_map).items():
            figures[f"lane{j}_generator"] = generator
        figures.update(training_figures)
        figures["blocks_and_training_wall_s"] = trained_wall_s
    except (lane.LaneError, blocks.BlocksError, model.ModelError, params.ParamsError, ngspice.SimulationFailed,
            waves.MeasurementError, KeyError, OSError) as error:
        return ngspice.refuse("lane_repair", error)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
