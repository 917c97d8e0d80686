"""Decision time of the drawn receiver front end (the bench decide) from rx_fe's port waveforms.

One concept: the specification's decision time of the drawn rx_fe ("CELSI: blocks and ports", section
"Benches", how the figures are taken): from the slicing clock edge to the 50% point of that slicer's
latch output, the pad alternating 10 mV above and below vref so that every decision flips the latch,
the worst of both slicers and both signs.

The deck benches/decide.spice writes, with wrdata, the time and the vectors of WAVE_NAMES (rx_fe's ports
and its supply) to decide.wave in its run folder. For each slicer (E: clk_e and q_e; O: clk_o and q_o),
with level = vdd / 2 (vdd: the median of v(vdd_fe)):

    edges      the rising crossings of level by the slicer's clock, in time order (s)
    measured   edges SKIP .. SKIP + COUNT - 1 (counted from 0; the first SKIP are the start-up), each
               with the next edge present in the record
    input      d_k = pad - vref at edges[k] - READ_BEFORE_S (V); |d_k| must lie within OVERDRIVE_V +- the
               tolerance; the decision wanted is 1 where d_k > 0, else 0
    flip       q's side of level at edges[k] must be the other one (the latch holds the other
               decision), and q must cross level exactly once in (edges[k], edges[k + 1]], in the
               wanted direction (rise for 1, fall for 0)
    delay      t_cross - edges[k]                                                              (s)

Any measured decision that fails one of these raises MeasurementError: the run then fails, never gives
a number. The figures (ps, mV):

    decision_ps                    the largest delay of both slicers and both signs
    decision_e_rise_ps ... _o_fall_ps   the largest of each slicer and sign (rise: q to 1)
    decisions                      the count of decisions measured (2 * COUNT)
    overdrive_min_mv, _max_mv      the least and largest |d_k|

`python3 -m celsi.decide [WAVE]` prints them as "name = number" lines; without WAVE it reads decide.wave
in $SIGNOFF_DIR (the bench's post script, run after the deck).
"""

import os
import sys
from pathlib import Path

import numpy as np

from celsi.waves import (MeasurementError, crossings, crossings_with_direction, need, positive_number,
                         read_wrdata, record, sample, whole_number)

WAVE = "decide.wave"
WAVE_NAMES = ("v(clk_e)", "v(clk_o)", "v(q_e)", "v(q_o)", "v(pad)", "v(vref)", "v(vdd_fe)")
SLICERS = (("e", "v(clk_e)", "v(q_e)"), ("o", "v(clk_o)", "v(q_o)"))
SKIP = 3                 # start-up edges of each clock, not measured
COUNT = 8                # decisions measured a slicer
READ_BEFORE_S = 100e-12  # pad - vref is read this long before the clock's 50% point (s)
OVERDRIVE_V = 0.010      # the bench's input: 10 mV above or below vref
OVERDRIVE_TOL_V = 0.003  # the input read before a measured edge may differ from it by this (V)


def slicer_decisions(t, clk, q, diff, level, skip=SKIP, count=COUNT, read_before=READ_BEFORE_S,
                     overdrive=OVERDRIVE_V, tolerance=OVERDRIVE_TOL_V, name="slicer"):
    """The measured decisions of one slicer: a list of (edge time s, decision 0/1, delay s, |d| V).

    t (s), clk, q (V): the slicer's clock and latch output; diff (V): pad - vref on the same scale;
    level (V): the 50% level. See the module's docstring for what is measured and what fails.
    """
    t, clk = record(t, clk, f"{name}: clock")
    _, q = record(t, q, f"{name}: latch output")
    _, diff = record(t, diff, f"{name}: pad - vref")
    level = positive_number(level, "level (V)")
    skip = whole_number(skip, "skip")
    count = whole_number(count, "count", least=1)
    read_before = positive_number(read_before, "read_before (s)")
    overdrive = positive_number(overdrive, "overdrive (V)")
    tolerance = positive_number(tolerance, "tolerance (V)")
    if tolerance >= overdrive:
        raise MeasurementError(f"tolerance {tolerance} V must be below the overdrive {overdrive} V")
    edges = crossings(t, clk, level, "rise")
    if edges.size < skip + count + 1:
        raise MeasurementError(f"{name}: {edges.size} rising clock edges in the record; {skip + count + 1}"
                               f" needed ({skip} start-up, {count} measured and the one after the last)")
    q_cross, q_side = crossings_with_direction(t, q, level, "both")
    found = []
    for k in range(skip, skip + count):
        edge, after = edges[k], edges[k + 1]
        d = float(sample(t, diff, [edge - read_before])[0])
        if abs(abs(d) - overdrive) > tolerance:
            raise MeasurementError(f"{name}: pad - vref is {d * 1e3:.3f} mV before the edge at {edge:.6e} s;"
                                   f" the bench's input is {overdrive * 1e3:g} +- {tolerance * 1e3:g} mV")
        want = 1 if d > 0.0 else 0
        before = 1 if float(sample(t, q, [edge])[0]) > level else 0
        if before == want:
            raise MeasurementError(f"{name}: the decision {want} at {edge:.6e} s does not flip its latch"
                                   f" (the latch already holds {before})")
        inside = (q_cross > edge) & (q_cross <= after)
        if not np.any(inside):
            raise MeasurementError(f"{name}: the latch does not flip after the edge at {edge:.6e} s"
                                   f" (no crossing of {level:g} V before the next edge at {after:.6e} s)")
        if np.count_nonzero(inside) > 1:
            raise MeasurementError(f"{name}: the latch crosses {level:g} V {np.count_nonzero(inside)} times"
                                   f" between the edges at {edge:.6e} s and {after:.6e} s (a glitch)")
        when, side = float(q_cross[inside][0]), int(q_side[inside][0])
        if side != want:
            raise MeasurementError(f"{name}: the latch flips the wrong way after the edge at {edge:.6e} s"
                                   f" ({'rises' if side else 'falls'}; pad - vref {d * 1e3:.3f} mV)")
        found.append((float(edge), want, when - float(edge), abs(d)))
    return found


def figures(data, skip=SKIP, count=COUNT):
    """The bench's figures (see the module's docstring) from a wave record {name: array}."""
    t, clk_e, clk_o, q_e, q_o, pad, vref, vdd = need(data, ("time",) + WAVE_NAMES)
    _, vdd = record(t, vdd, "v(vdd_fe)")
    supply = float(np.median(vdd))
    if supply < 0.5:
        raise MeasurementError(f"the front end's supply v(vdd_fe) is {supply:g} V: no supply")
    level = supply / 2.0
    diff = np.asarray(pad, dtype=float) - np.asarray(vref, dtype=float)
    waves = {"v(clk_e)": clk_e, "v(clk_o)": clk_o, "v(q_e)": q_e, "v(q_o)": q_o}
    result, overdrives = {}, []
    for slicer, clk_name, q_name in SLICERS:
        decisions = slicer_decisions(t, waves[clk_name], waves[q_name], diff, level, skip=skip,
                                     count=count, name=f"slicer {slicer.upper()}")
        for sign, wanted in (("rise", 1), ("fall", 0)):
            delays = [delay for _, want, delay, _ in decisions if want == wanted]
            if not delays:
                raise MeasurementError(f"slicer {slicer.upper()}: no decision of q to {wanted} measured")
            result[f"decision_{slicer}_{sign}_ps"] = max(delays) * 1e12
        overdrives += [od for _, _, _, od in decisions]
    # the worst of both slicers and both signs is the largest of the four worsts
    result = {"decision_ps": max(result.values()), **result, "decisions": len(overdrives),
              "overdrive_min_mv": min(overdrives) * 1e3, "overdrive_max_mv": max(overdrives) * 1e3}
    return result


def main(argv=None):
    """python3 -m celsi.decide [WAVE]: print the decide bench's figures from its wave file.

    Without WAVE it reads decide.wave in $SIGNOFF_DIR, the run folder of the deck that signoff has just
    run (the bench's post script); with neither, it fails. A missing, empty or garbled file, or a
    decision that does not flip its latch, is one line on stderr and exit 1; a bad command line exit 2.
    """
    from celsi import ngspice
    parser = ngspice.CommandParser(prog="python3 -m celsi.decide", description=main.__doc__.split("\n")[0],
                                   epilog="Without WAVE: decide.wave of $SIGNOFF_DIR (the decide bench's post).")
    parser.add_argument("wave", nargs="?", metavar="WAVE", help="the deck's wrdata file (decide.wave)")
    args = parser.parse_args(argv)
    if args.wave is not None:
        path = Path(args.wave)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / WAVE
    else:
        return ngspice.refuse("decide", "no WAVE given and SIGNOFF_DIR is not set")
    try:
        result = figures(read_wrdata(path))
    except (OSError, ValueError) as error:
        return ngspice.refuse("decide", error)
    for name, value in result.items():
        print(f"{name} = {value}" if name == "decisions" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
