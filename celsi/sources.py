"""Bench sources as ngspice PWL text: one writer for the lane's stimulus and the block runs' code sources.

A stepped source holds values[n] from start + n * period (values[0] from t = 0) and moves between two
values in a linear edge; its level is high * value, where high is volts (a number) or the name of a
deck parameter (a string, written as the expression {high*value}, e.g. {vdd*1}).
"""


def level_text(level):
    """A PWL level: volts as a number (6 significant digits), or an expression string as it is."""
    return level if isinstance(level, str) else f"{level:.6g}"


def pwl(times_levels):
    """ngspice PWL text of (time s, level) pairs, times in whole femtoseconds."""
    return " ".join(f"{round(t * 1e15)}f {level_text(level)}" for t, level in times_levels)


def stepped(values, start, period, edge, high, end_point=True):
    """(time s, level) corners of a source that holds values[n] from start + n * period, with linear edges;
    with end_point, a last corner at the end of the last slot (PWL holds its last level after it anyway:
    without it the source adds no breakpoint there)."""
    def level(value):
        return f"{{{high}*{value}}}" if isinstance(high, str) else high * value
    points = [(0.0, level(values[0]))]
    for n in range(1, len(values)):
        if values[n] != values[n - 1]:
            t = start + n * period
            points += [(t, level(values[n - 1])), (t + edge, level(values[n]))]
    return points + [(start + len(values) * period, level(values[-1]))] if end_point else points
