"""The 16-bit lane (CELSI16) on the link model: the two bytes' models, nine lanes each, on one parameter file.

One concept: which models stand for CELSI16 at one corner. Byte 0 carries data bits 0..7, byte 1 data bits
8..15; each byte is a celsi.model.LinkModel with bits = 9 (lanes 0..7 the data lanes, lane 8 the spare),
its own dead lanes (LinkModel's dead) and its own lanes' offsets and skews, drawn as celsi.train_sweep
draws a case's, from the measured spread (train_sweep.OFFSET_SIGMA_MV, the offset run's mismatch samples)
and the stated one (train_sweep.SKEW_SIGMA_PS, an allowance, not a measurement):

    s_b      = 2 seed + b                                  byte b's seed (b = 0, 1; seed >= 0)
    offset_j = sigma_offset clip(g_j, -3, 3)               V, g_0 .. g_8 the first nine draws of default_rng(s_b)
    skew_j   = sigma_skew clip(h_j, -3, 3)                 s, h_0 .. h_8 the next nine
    LinkModel(p, offset, skew, seed=s_b, bits=9, dead=dead[b])

numpy's default generator, nothing chosen by time: the same seed gives the same lanes. The bound is
train_sweep.SKEW_BOUND_SIGMAS (3), on the offsets as well as on the skews (train_sweep's own draw bounds
the skews alone). As in train_sweep a byte's draw and its model's noise and jitter share a seed, s_b;
the two bytes' seeds differ (even and odd), and no two (seed, byte) give one s_b.

    from celsi import lane16
    byte0, byte1 = lane16.models("tests/cases/model_params_tt.json", seed=1, dead=({3: "open"}, None))
    lane16.draw_byte(1, 0)       # {"byte": 0, "seed": 2, "offsets_v": [9], "skews_s": [9]}
"""

import math
from pathlib import Path

import numpy as np

from celsi import model as model_module
from celsi import params as params_module
from celsi import train_sweep

ModelError = model_module.ModelError

BYTES = 2                                      # byte 0: data bits 0..7, byte 1: data bits 8..15
LANES = 9                                      # a byte's lanes: data lanes 0..7, the spare 8
DATA_BITS = 16
OFFSET_SIGMA_V = train_sweep.OFFSET_SIGMA_MV * 1e-3
SKEW_SIGMA_S = train_sweep.SKEW_SIGMA_PS * 1e-12
BOUND_SIGMAS = train_sweep.SKEW_BOUND_SIGMAS


def _seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ModelError(f"the 16-bit lane's seed must be an integer >= 0, got {seed!r}")
    return int(seed)


def _byte(byte):
    if isinstance(byte, bool) or not isinstance(byte, (int, np.integer)) or not 0 <= byte < BYTES:
        raise ModelError(f"byte must be 0 or 1, got {byte!r}")
    return int(byte)


def _sigma(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{what} must be a finite number >= 0, got {value!r}")
    return float(value)


def byte_seed(seed, byte):
    """Byte byte's seed of the 16-bit lane's seed: 2 seed + byte."""
    return 2 * _seed(seed) + _byte(byte)


def data_bit(bit):
    """(byte, data bit of that byte) of CELSI16's data bit 0..15."""
    if isinstance(bit, bool) or not isinstance(bit, (int, np.integer)) or not 0 <= bit < DATA_BITS:
        raise ModelError(f"a CELSI16 data bit is 0 .. {DATA_BITS - 1}, got {bit!r}")
    return int(bit) // 8, int(bit) % 8


def draw_byte(seed, byte, offset_sigma_v=OFFSET_SIGMA_V, skew_sigma_s=SKEW_SIGMA_S, bound_sigmas=BOUND_SIGMAS):
    """One byte's lanes: {"byte", "seed" (s_b), "offsets_v" [9] (V), "skews_s" [9] (s)} (module docstring)."""
    s = byte_seed(seed, byte)
    offset_sigma_v = _sigma(offset_sigma_v, "the offset's sigma")
    skew_sigma_s = _sigma(skew_sigma_s, "the skew's sigma")
    bound = _sigma(bound_sigmas, "the draw's bound")
    rng = np.random.default_rng(s)
    offsets = np.clip(rng.normal(0.0, 1.0, LANES), -bound, bound) * offset_sigma_v
    skews = np.clip(rng.normal(0.0, 1.0, LANES), -bound, bound) * skew_sigma_s
    return {"byte": int(byte), "seed": s, "offsets_v": [float(v) for v in offsets],
            "skews_s": [float(v) for v in skews]}


def _params(p):
    if isinstance(p, (str, Path)):
        try:
            return params_module.load(p)
        except params_module.ParamsError as error:
            raise ModelError(f"parameters: {error}") from None
    return p                                   # a Params or its document: LinkModel checks it


def _dead(dead):
    if dead is None:
        return (None, None)
    if not isinstance(dead, (list, tuple)) or len(dead) != BYTES:
        raise ModelError("dead must be two entries, one a byte (None or {lane: 'open' | 'short'})")
    return tuple(dead)


def models(p, seed=1, dead=None, setting=0, offset_sigma_v=OFFSET_SIGMA_V, skew_sigma_s=SKEW_SIGMA_S,
           bound_sigmas=BOUND_SIGMAS):
    """(byte 0's model, byte 1's model): celsi.model.LinkModel, bits = 9 each, on one parameter file p (a
    path, a celsi.params.Params or its document), each byte's lanes from draw_byte(seed, b), its noise
    and jitter seeded by s_b, dead[b] its dead lanes (dead: None, or two entries, each None or a dict
    {lane: "open" | "short"}), both at the trim's setting `setting`. Garbled arguments raise ModelError."""
    p = _params(p)
    dead = _dead(dead)
    out = []
    for b in range(BYTES):
        draw = draw_byte(seed, b, offset_sigma_v, skew_sigma_s, bound_sigmas)
        try:
            out.append(model_module.LinkModel(p, offsets_v=draw["offsets_v"], skews_s=draw["skews_s"],
                                              seed=draw["seed"], setting=setting, bits=LANES, dead=dead[b]))
        except ModelError as error:
            raise ModelError(f"byte {b}: {error}") from None
    return tuple(out)
