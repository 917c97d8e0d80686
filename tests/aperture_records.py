"""Synthetic sa_aperture records of known sensitivity, for the tests of celsi.aperture and celsi.blockruns
(written at test time, not stored)."""

import numpy as np

from celsi import aperture

VDD = 1.8
ANCHOR = {"e": 2.0e-9, "o": 2.47e-9}
READOUT_S = 120e-12
BASE_V = -0.04


def gaussian(centre, sigma):
    return lambda tau: np.exp(-0.5 * ((tau - centre) / sigma) ** 2)


def skewed(tau):
    """A fast rise and a slow tail: 0 before -10 ps, (t / 20 ps) exp(1 - t / 20 ps) after (t = tau + 10 ps);
    its centroid is 2 x 20 - 10 = 30 ps (a gamma of shape 2) less what the window cuts."""
    t = np.clip(np.asarray(tau) + 10e-12, 0, None) / 20e-12
    return t * np.exp(1 - t)


def record(sens, part, slicers=("e", "o"), scale=1e6, base=BASE_V, spread=0.0, sign=1.0):
    """One part's record whose regenerating pair holds, from each clock rise t_c until 400 ps later, an
    imbalance Y = base + sign x scale x PULSE_V x width x sens(tau) (pulsed cycles) or base (baselines,
    those after the pulses base + spread); its common mode falls through vdd/2 READOUT_S after t_c. The
    clock's rises are 0.4 ps after anchor + m period. sens: a function of tau (s), or {slicer: function}."""
    if not isinstance(sens, dict):
        sens = {slicer: sens for slicer in slicers}
    cycles = aperture.schedule(part)
    t = np.arange(1.0e-9, ANCHOR["o"] + (len(cycles) + 1.5) * aperture.PERIOD_S, 1e-12)
    data = {"time": t}
    for slicer in slicers:
        clock = np.zeros_like(t)
        xp = np.full_like(t, VDD)
        xn = np.full_like(t, VDD)
        for m, entry in enumerate(cycles, start=1):
            t_c = ANCHOR[slicer] + m * aperture.PERIOD_S + 0.4e-12
            clock += np.interp(t, [t_c - 60e-12, t_c + 60e-12, t_c + 440e-12, t_c + 560e-12], [0, VDD, VDD, 0],
                               left=0, right=0)
            if entry == "base":
                y = base + spread * (m > len(cycles) // 2)
            else:
                tau = ANCHOR[slicer] + m * aperture.PERIOD_S + aperture.OFFSETS_S[entry] - t_c
                y = base + sign * scale * aperture.PULSE_V * aperture.pulse_width_s() * sens[slicer](tau)
            inside = (t >= t_c) & (t < t_c + 400e-12)
            cm = VDD - (VDD / 2) * (t[inside] - t_c) / READOUT_S
            xp[inside] = cm + y / 2
            xn[inside] = cm - y / 2
        data[f"v(clk_{slicer})"] = clock
        data[f"v(sa_xp_{slicer})"] = xp
        data[f"v(sa_xn_{slicer})"] = xn
    return data


def records(sens, **options):
    """[(record, anchors)] of every part, as celsi.aperture.lags takes them."""
    return [(record(sens, part, **options), dict(ANCHOR)) for part in range(aperture.PARTS)]
