"""des8's word load in the byte (the bench des): words, decisions and the load's timing windows.

One concept: the figures of benches/des.spice, from the waveforms that the deck writes with wrdata to
WAVE in its run folder, and the line's launch (the instant of the sent stream's bit 0 at its source)
that it writes to LAUNCH as "tdat = SECONDS". With level = vdd / 2 (vdd: the median of v(vdd)) and
every crossing taken by celsi.waves.crossings (linear interpolation, 50 % points):

    window      from the launch + SETTLE_S to the record's end - END_GUARD_S: every clock rise and word
                measured lies in it
    sent        the PRBS7 stream of the line, one period: the seven ones of the generator's seed, then
                celsi.prbs.prbs7 (x^7 + x^6 + 1 from state 0x7F), repeating every 127 bits
    decisions   q_e read DECISION_READ_S after each rise of clk_e, q_o after each rise of clk_o (1 above
                level); the decision at clock rise t takes sent bit m(t) + c (mod 127),
                    m(t) = floor((t - launch) / UI_S)
                (the deck launches the line so that clk_e rises 0.6 UI into a bit at the line's source,
                and clk_o half a period later, within 0.4 UI either way),
                at the one offset c of the 127 that errs least: slicer_errors, decisions_checked
    words       dout0 .. dout7 read WORD_READ_S after each rise of wclk; word w (in time order, each
                rise WORD_PERIOD_S after the one before) holds sent bits c + 8 w + b (mod 127) on dout_b, at
                the one offset c that errs least: bit_errors, bits_checked, word_errors (words with a bit
                wrong), words_checked
    word load   at each word, wck (des8's word-register clock) rising within WCK_WITHIN_S after wclk;
                the registers that it loads (so0..so3 and re0..re3) change at their crossings of level:
                    word_setup_skew = wck - the last change at or before it
                    word_hold_skew  = the first change after it - wck
                the least of each over the words (s; printed in ps)
    retime      at each rise of cke in the window, against the E register's changes (se0..se3):
                retime_setup_skew, retime_hold_skew likewise
    dout        wclk_dout: each change of dout0 .. dout7 within DOUT_WITHIN_S after a word's wclk rise, less
                that rise (least and most over the words and bits): what the logic's capture flip-flops on
                the same wclk see (flow/celsi_logic.sdc budgets it);
    clocks      tclk_wclk: each word's wclk rise less the last rise of clk_e at or before it (least and
                most); duty_early, duty_late: the next rise of clk_o after each rise of clk_e, less it,
                less UI_S, mean over the first and over the last DUTY_PERIODS rises of clk_e in the
                window; clk_e_rise, wclk_rise: the mean 10-90 % rise of each over the window
    current     i_div_ua: des_div's mean supply current -i(vdiv) over whole word-clock periods, from the
                first word's wclk rise to the last (uA)

A missing, empty or garbled input, too few clock edges or words, a wclk rise out of step, or a word
whose load finds no register change before or after it, raises MeasurementError: the run then fails,
never gives a number.

`python3 -m celsi.wordload [WAVE LAUNCH]` prints the figures as "name = number" lines; without the two
files it reads WAVE and LAUNCH in $SIGNOFF_DIR (the bench's post script, run after the deck).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from celsi.prbs import PERIOD, WORD_BITS, prbs7
from celsi.waves import (MeasurementError, crossings, finite_number, need, read_wrdata, record, sample)

WAVE = "des.wave"
LAUNCH = "des.launch"
DES = "v(xdut.xdes.{})"                  # des8's inner nets in the deck (its data bit is xdut)
REGISTERS = tuple(DES.format(f"{r}{j}") for r in ("so", "re") for j in range(4))
E_REGISTER = tuple(DES.format(f"se{j}") for j in range(4))
DOUTS = tuple(f"v(dout{b})" for b in range(WORD_BITS))
WAVE_NAMES = (("v(vdd)", "v(clk_e)", "v(clk_o)", "v(wclk)", DES.format("wck"), DES.format("cke"),
               "v(xdut.q_e)", "v(xdut.q_o)") + DOUTS + REGISTERS + E_REGISTER + ("i(vdiv)",))
UI_S = 500e-12               # one bit on the line (s)
WORD_PERIOD_S = 4e-9         # one word clock period (s)
WORD_STEP_TOL_S = 0.5e-9     # a wclk rise may lie this far from one period after the one before (s): the
                             # bench's duty step moves the word clock of a divider on clk_e's fall by 2 dty
SETTLE_S = 6e-9              # the window starts this long after the launch (the divider counting) (s)
END_GUARD_S = 2.5e-9         # and ends this long before the record's end (s)
DECISION_READ_S = 0.6e-9     # a latch output is read this long after its clock's rise (s)
WORD_READ_S = 2e-9           # dout is read this long after wclk's rise: the middle of the period (s)
WCK_WITHIN_S = 1e-9          # wck rises within this after wclk (s)
DOUT_WITHIN_S = 1.5e-9       # a word's dout changes within this after its wclk rise (s)
DUTY_PERIODS = 8             # clk_e periods in each duty mean
MIN_WORDS = 4                # words that a record must hold in its window
MIN_DECISIONS = 16           # decisions likewise


def sent_period():
    """One period of the line's stream (uint8 0/1, 127 bits): the generator's seven seed ones, then the
    PRBS7 of celsi.prbs from state 0x7F (whose last seven bits are those ones), so that the stream
    repeats it from its first bit."""
    return np.concatenate([np.ones(7, dtype=np.uint8), prbs7(PERIOD - 7)])


def best_offset(index, received, sent):
    """(errors, offset) at the offset c of 0..len(sent)-1 with the fewest bits of received that differ from
    sent[(index + c) mod len(sent)]; the lowest such c where two tie. index: whole numbers (bit indices)."""
    index = np.asarray(index, dtype=np.int64)
    received = np.asarray(received, dtype=np.uint8)
    if index.shape != received.shape or index.size == 0:
        raise MeasurementError(f"{index.size} bit indices for {received.size} received bits")
    offsets = np.arange(sent.size)
    expected = sent[(index[None, :] + offsets[:, None]) % sent.size]
    errors = np.count_nonzero(expected != received[None, :], axis=1)
    c = int(np.argmin(errors))
    return int(errors[c]), c


def skews(edges, changes, what):
    """(least setup skew, least hold skew) in s of the clock rises `edges` against the data changes
    `changes` (s): each edge less the last change at or before it, and the first change after it less
    the edge. MeasurementError where an edge has no change before it or none after it."""
    changes = np.sort(np.asarray(changes, dtype=float))
    setup, hold = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size == 0 or after.size == 0:
            raise MeasurementError(f"{what}: no register change {'before' if before.size == 0 else 'after'}"
                                   f" the clock rise at {edge:.6e} s")
        setup.append(edge - before[-1])
        hold.append(after[0] - edge)
    return min(setup), min(hold)


def last_at_or_before(times, t, what):
    """The last of times (sorted, s) at or before t; MeasurementError where there is none."""
    earlier = times[times <= t]
    if earlier.size == 0:
        raise MeasurementError(f"no {what} at or before {t:.6e} s")
    return float(earlier[-1])


def rise_times(t, v, supply, edges):
    """The 10-90 % rise (s) of v at each of its 50 % rising crossings `edges`."""
    lows = crossings(t, v, 0.1 * supply, "rise")
    highs = crossings(t, v, 0.9 * supply, "rise")
    out = []
    for edge in edges:
        low = lows[lows <= edge]
        high = highs[highs >= edge]
        if low.size == 0 or high.size == 0:
            raise MeasurementError(f"no 10 % or 90 % crossing about the rise at {edge:.6e} s")
        out.append(high[0] - low[-1])
    return float(np.mean(out))


def figures(data, launch):
    """The bench's figures (see the module's docstring) from a wave record {name: array} and the launch
    instant (s)."""
    launch = finite_number(launch, "the line's launch tdat (s)")
    columns = need(data, ("time",) + WAVE_NAMES)
    t = columns[0]
    waves = dict(zip(WAVE_NAMES, columns[1:]))
    _, vdd = record(t, waves["v(vdd)"], "v(vdd)")
    supply = float(np.median(vdd))
    if supply < 0.5:
        raise MeasurementError(f"the supply v(vdd) is {supply:g} V: no supply")
    level = supply / 2.0
    lo, hi = launch + SETTLE_S, float(t[-1]) - END_GUARD_S
    if hi <= lo:
        raise MeasurementError(f"the record ends at {t[-1]:.6e} s, too soon after the launch {launch:.6e} s")
    inside = lambda times: times[(times >= lo) & (times <= hi)]
    rises = {name: crossings(t, waves[name], level, "rise")
             for name in ("v(clk_e)", "v(clk_o)", "v(wclk)", DES.format("wck"), DES.format("cke"))}
    sent = sent_period()
    result = {}

    # the slicers' decisions
    index, decided = [], []
    for clock, latch in (("v(clk_e)", "v(xdut.q_e)"), ("v(clk_o)", "v(xdut.q_o)")):
        edges = inside(rises[clock])
        index += [int(np.floor((edge - launch) / UI_S)) for edge in edges]
        decided += list((sample(t, waves[latch], edges + DECISION_READ_S) > level).astype(np.uint8))
    if len(decided) < MIN_DECISIONS:
        raise MeasurementError(f"{len(decided)} slicer decisions in the window; {MIN_DECISIONS} needed")
    slicer_errors, _ = best_offset(index, decided, sent)

    # the words
    loads = inside(rises["v(wclk)"])
    if loads.size < MIN_WORDS:
        raise MeasurementError(f"{loads.size} wclk rises in the window; {MIN_WORDS} needed")
    steps = np.diff(loads)
    if np.any(np.abs(steps - WORD_PERIOD_S) > WORD_STEP_TOL_S):
        bad = int(np.flatnonzero(np.abs(steps - WORD_PERIOD_S) > WORD_STEP_TOL_S)[0])
        raise MeasurementError(f"wclk rises {steps[bad] * 1e9:.3f} ns after the one at {loads[bad]:.6e} s,"
                               f" not one word period ({WORD_PERIOD_S * 1e9:g} ns)")
    words = np.array([sample(t, waves[dout], loads + WORD_READ_S) > level for dout in DOUTS],
                     dtype=np.uint8).T
    bit_index = WORD_BITS * np.arange(loads.size)[:, None] + np.arange(WORD_BITS)[None, :]
    bit_errors, offset = best_offset(bit_index.ravel(), words.ravel(), sent)
    expected = sent[(bit_index + offset) % sent.size]
    result.update(words_checked=int(loads.size),
                  word_errors=int(np.count_nonzero(np.any(words != expected, axis=1))),
                  bits_checked=int(words.size), bit_errors=bit_errors,
                  decisions_checked=len(decided), slicer_errors=slicer_errors)

    # the word load's window at des8's wck, and the E retime's at cke
    wck = rises[DES.format("wck")]
    loads_wck = []
    for load in loads:
        near = wck[(wck >= load) & (wck <= load + WCK_WITHIN_S)]
        if near.size == 0:
            raise MeasurementError(f"wck does not rise within {WCK_WITHIN_S * 1e9:g} ns after wclk's rise"
                                   f" at {load:.6e} s")
        loads_wck.append(float(near[0]))
    changes = np.concatenate([crossings(t, waves[name], level, "both") for name in REGISTERS])
    setup, hold = skews(loads_wck, changes, "the word load")
    retimes = inside(rises[DES.format("cke")])
    e_changes = np.concatenate([crossings(t, waves[name], level, "both") for name in E_REGISTER])
    r_setup, r_hold = skews(retimes, e_changes, "the E retime")
    result.update(word_setup_skew_ps=setup * 1e12, word_hold_skew_ps=hold * 1e12,
                  retime_setup_skew_ps=r_setup * 1e12, retime_hold_skew_ps=r_hold * 1e12)

    # dout's changes after each word's wclk rise
    dout_delays = []
    for dout in DOUTS:
        moves = crossings(t, waves[dout], level, "both")
        for load in loads:
            after = moves[(moves > load) & (moves <= load + DOUT_WITHIN_S)]
            dout_delays += list(after - load)
    if not dout_delays:
        raise MeasurementError(f"no dout changes within {DOUT_WITHIN_S * 1e9:g} ns after any wclk rise")
    result.update(wclk_dout_min_ps=min(dout_delays) * 1e12, wclk_dout_max_ps=max(dout_delays) * 1e12)

    # the clocks
    clk_e = rises["v(clk_e)"]
    delays = [load - last_at_or_before(clk_e, load, "rise of clk_e") for load in loads]
    edges = inside(clk_e)
    if edges.size < 2 * DUTY_PERIODS:
        raise MeasurementError(f"{edges.size} rises of clk_e in the window; {2 * DUTY_PERIODS} needed")
    clk_o = rises["v(clk_o)"]
    def duty(group):
        offsets = []
        for edge in group:
            later = clk_o[clk_o > edge]
            if later.size == 0:
                raise MeasurementError(f"no rise of clk_o after clk_e's at {edge:.6e} s")
            offsets.append(later[0] - edge - UI_S)
        return float(np.mean(offsets))
    result.update(tclk_wclk_min_ps=min(delays) * 1e12, tclk_wclk_max_ps=max(delays) * 1e12,
                  duty_early_ps=duty(edges[:DUTY_PERIODS]) * 1e12,
                  duty_late_ps=duty(edges[-DUTY_PERIODS:]) * 1e12,
                  clk_e_rise_ps=rise_times(t, waves["v(clk_e)"], supply, edges) * 1e12,
                  wclk_rise_ps=rise_times(t, waves["v(wclk)"], supply, loads) * 1e12)

    # des_div's supply current over whole word-clock periods
    span = (t >= loads[0]) & (t <= loads[-1])
    current = -np.trapezoid(waves["i(vdiv)"][span], t[span]) / (t[span][-1] - t[span][0])
    result["i_div_ua"] = float(current) * 1e6
    return result


def read_launch(path):
    """The launch instant (s) from the deck's LAUNCH file, one line "tdat = SECONDS"."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"launch file not found: {path}")
    found = re.findall(r"^\s*tdat\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: expected one line 'tdat = SECONDS', found {len(found)}")
    try:
        return finite_number(float(found[0]), "tdat (s)")
    except ValueError:
        raise MeasurementError(f"{path}: tdat is not a number: {found[0]!r}") from None


def main(argv=None):
    """python3 -m celsi.wordload [WAVE LAUNCH]: print the des bench's figures from its wave and launch files.

    Without them it reads des.wave and des.launch in $SIGNOFF_DIR, the run folder of the deck that signoff
    has just run (the bench's post script); with neither, it fails. A missing, empty or garbled file, or a
    record that cannot give a figure, is one line on stderr and exit 1; a bad command line exit 2.
    """
    from celsi import ngspice
    parser = ngspice.CommandParser(prog="python3 -m celsi.wordload", description=main.__doc__.split("\n")[0],
                                   epilog="Without WAVE and LAUNCH: des.wave and des.launch of $SIGNOFF_DIR.")
    parser.add_argument("files", nargs="*", metavar="FILE", help="the deck's wrdata file, then its launch file")
    args = parser.parse_args(argv)
    if len(args.files) == 2:
        wave, launch = map(Path, args.files)
    elif args.files:
        parser.error("give both WAVE and LAUNCH, or neither")
    elif os.environ.get("SIGNOFF_DIR"):
        wave, launch = Path(os.environ["SIGNOFF_DIR"]) / WAVE, Path(os.environ["SIGNOFF_DIR"]) / LAUNCH
    else:
        return ngspice.refuse("wordload", "no WAVE and LAUNCH given and SIGNOFF_DIR is not set")
    try:
        result = figures(read_wrdata(wave), read_launch(launch))
    except (OSError, ValueError) as error:
        return ngspice.refuse("wordload", error)
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
