"""Energy per bit, and power by block, from the supply currents of a transient run.

One concept: the lane's energy figure (CELSI: blocks and ports, section "Benches", how the figures
are taken): average VDD power plus vtt times the average of |I(vtt)| (a VTT supply spends what it
sinks too), over whole PRBS periods, divided by the lane's bit rate. Bench sources are the caller's
to leave out. Power by block (block_powers): each block's mean power from the ammeter, a 0 V source, in
front of its own VDD net, over the same window, the blocks' currents checked to add up to the supply's.

Sign convention: ngspice's current of a voltage source is positive into its + terminal, so a supply
that delivers power has a negative current, and -i_vdd is the current that VDD delivers.
Means are time-weighted over the linear interpolant of the samples (the trapezoidal rule), since
ngspice's time step is not uniform.
"""

import math

import numpy as np

from celsi.waves import MeasurementError, check_time, finite_number, positive_number, record

# Record ends within this fraction of a period of a whole number of periods count as that number.
PERIOD_ROUNDING = 1e-9


def window(t, y, t_start, t_stop):
    """(tw, yw): the samples of y (any unit) over [t_start, t_stop] (s), ends added by interpolation."""
    inner = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inner], [t_stop]))
    yw = np.concatenate(([np.interp(t_start, t, y)], y[inner], [np.interp(t_stop, t, y)]))
    return tw, yw


def trapezoid(tw, yw):
    """Integral of the linear interpolant: sum over i of (y[i] + y[i + 1]) / 2 * (t[i + 1] - t[i])."""
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))


def mean_over(t, y, t_start, t_stop):
    """Time-weighted mean of y over [t_start, t_stop] (s): (1 / T) * integral of y dt, T = t_stop - t_start."""
    tw, yw = window(t, y, t_start, t_stop)
    return trapezoid(tw, yw) / (t_stop - t_start)


def mean_abs_over(t, y, t_start, t_stop):
    """Time-weighted mean of |y| over [t_start, t_stop] (s), exact for the linear interpolant.

    Where y changes sign between two samples, the zero is added first, at
        t_zero = t[i] + y[i] / (y[i] - y[i + 1]) * (t[i + 1] - t[i])                  (s)
    so that |y| is linear on every piece and the trapezoidal rule holds.
    """
    tw, yw = window(t, y, t_start, t_stop)
    i = np.flatnonzero(yw[:-1] * yw[1:] < 0.0)
    t_zero = tw[i] + yw[i] / (yw[i] - yw[i + 1]) * (tw[i + 1] - tw[i])
    tw = np.insert(tw, i + 1, t_zero)
    yw = np.insert(np.abs(yw), i + 1, 0.0)
    return trapezoid(tw, yw) / (t_stop - t_start)


def whole_periods(t, t_start, period):
    """t_stop (s): the end of the whole periods of `period` (s) that the record t (s) holds from t_start (s).
        N      = floor((t_end - t_start) / period),  N >= 1
        t_stop = t_start + N * period
    MeasurementError where t_start lies outside the record or fewer than one whole period follows it."""
    t_start = finite_number(t_start, "t_start (s)")
    period = positive_number(period, "period (s)")
    if not t[0] <= t_start < t[-1]:
        raise MeasurementError(f"t_start {t_start:.6e} s lies outside the record [{t[0]:.6e}, {t[-1]:.6e}] s")
    # N = floor((t_end - t_start) / period): whole periods inside the record
    periods = math.floor((t[-1] - t_start) / period + PERIOD_ROUNDING)
    if periods < 1:
        raise MeasurementError(f"the record holds {(t[-1] - t_start) / period:.3f} periods of "
                               f"{period:.3e} s after t_start: fewer than one whole period")
    return min(t_start + periods * period, t[-1])


def energy_per_bit(t, i_vdd, vdd, i_vtt, vtt, t_start, period, bitrate):
    """Energy per bit (J) of a lane from its VDD and VTT currents.

    t (s); i_vdd, i_vtt (A): ngspice's currents of the VDD and VTT sources; vdd, vtt (V);
    t_start (s): start of the measured window; period (s): the PRBS period; bitrate (bit/s): the
    lane's total bit rate (16 Gb/s for eight bits at 2 Gb/s).
        N      = floor((t_end - t_start) / period),  N >= 1     whole periods inside the record
        t_stop = t_start + N * period                                                  (s)
        P      = vdd * mean(-i_vdd) + vtt * mean(|i_vtt|)                                (W)
        E      = P / bitrate                                                           (J)
    Raises MeasurementError on fewer than one whole period, a VDD power that comes out negative (a
    sign error: VDD's current taken the wrong way round), or bad inputs.
    """
    t, i_vdd = record(t, i_vdd, "i_vdd")
    vdd = positive_number(vdd, "vdd (V)")
    bitrate = positive_number(bitrate, "bitrate (bit/s)")
    # P_vtt = vtt * mean(|i_vtt|) (W): VTT spends what it sinks as well as what it sources
    power_vtt_w = vtt_power(t, i_vtt, vtt, t_start, period)
    t_stop = whole_periods(t, t_start, period)

    # P_vdd = vdd * mean(-i_vdd) (W): power that VDD delivers
    power_vdd_w = vdd * mean_over(t, -i_vdd, t_start, t_stop)
    if power_vdd_w < 0.0:
        raise MeasurementError(f"VDD power comes out negative ({power_vdd_w:.3e} W): VDD's current has the"
                               " wrong sign (ngspice's source current is positive into the + terminal)")
    # E = P / bitrate (J a bit)
    return (power_vdd_w + power_vtt_w) / bitrate


# A supply's current and the sum of its ammeters' (the 0 V sources that are its only loads) are equal
# by Kirchhoff's current law to the solver's tolerance (ngspice's abstol, 1 pA) and the record's printed
# digits, against milliamperes: at every time point they must agree within this fraction of the supply's
# largest current; a block left out or counted twice is off by its whole share.
SUM_TOLERANCE = 1e-6


def ammeters_add_up(t, currents, i_supply, what="the supply"):
    """None where the ammeters' currents add up to the supply's own at every sample:
        |sum_b i_b + i_supply| <= SUM_TOLERANCE * max |i_supply|
    t (s); currents: {block: ngspice's current of the block's ammeter (A), positive from the supply into
    the block}; i_supply (A): ngspice's current of the supply's source (negative as it delivers).
    MeasurementError otherwise (a block left out, counted twice or its ammeter reversed), or where no
    block is given or a record is bad (record)."""
    if not currents:
        raise MeasurementError(f"{what}: no block's current is given")
    t, i_supply = record(t, i_supply, f"{what}: its current")
    total = sum(record(t, current, f"{what}: block {block}'s current")[1] for block, current in currents.items())
    worst = float(np.max(np.abs(total + i_supply)))
    scale = float(np.max(np.abs(i_supply)))
    if worst > SUM_TOLERANCE * scale:
        raise MeasurementError(f"{what}: its blocks' currents differ from its own by up to {worst:.3e} A (of "
                               f"{scale:.3e} A at most): a block is left out, counted twice or reversed")


def block_powers(t, currents, supply_v, t_start, period):
    """{block: mean power (W)} that one supply delivers to each block, from the blocks' ammeters.

    t (s); currents: {block: the current of the block's ammeter (A)}, a 0 V source from the supply's node
    into the block's own branch, positive from the supply into the block; supply_v (V); t_start (s),
    period (s): the window, the whole periods from t_start (whole_periods), as energy_per_bit takes it.
        P_b = supply_v * mean(i_b)                                                   (W)
    MeasurementError where a block's mean power is negative (its ammeter taken the wrong way round),
    there is no block, or an input is bad."""
    if not currents:
        raise MeasurementError("no block's current is given")
    t = check_time(t)
    supply_v = positive_number(supply_v, "supply (V)")
    t_stop = whole_periods(t, t_start, period)
    powers = {}
    for block, current in currents.items():
        _, current = record(t, current, f"block {block}'s current")
        mean = mean_over(t, current, t_start, t_stop)
        if mean < 0.0:
            raise MeasurementError(f"block {block} draws a negative mean current ({mean:.3e} A): its ammeter "
                                   "has the wrong sign (positive from the supply into the block)")
        powers[block] = supply_v * mean
    return powers


def vtt_power(t, i_vtt, vtt, t_start, period):
    """VTT's power (W) as energy_per_bit counts it: vtt * mean(|i_vtt|) over the whole periods from t_start."""
    t, i_vtt = record(t, i_vtt, "i_vtt")
    vtt = finite_number(vtt, "vtt (V)")
    if vtt < 0.0:
        raise MeasurementError(f"vtt (V) must be >= 0, got {vtt}")
    return vtt * mean_abs_over(t, i_vtt, t_start, whole_periods(t, t_start, period))
