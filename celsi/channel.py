"""The interposer channel: its RLGC derivation, its ladder netlist, its S21 and its pulse response.

One concept: the 3 mm victim line between two neighbours (subcircuit chan_3mm of channel/chan_3mm.spice).
The derivation of every number here, with the books and sections that it rests on, is in the channel's
README ("CELSI channel model"). Units are SI unless a name says otherwise (_mm, _ghz, _db).

What this module does:
- line_constants(): per-metre R, L, G, C and the coupling of the three lines from the geometry and
  the materials;
- skin_ladder() and dielectric_branches(): the R-L ladder of the series arm (R rising with sqrt(f))
  and the series R-C branches of the shunt arm (G rising with f), fitted by non-negative least squares;
- netlist(): the text of channel/chan_3mm.spice, generated from the two above (the file is this
  function's output, and a test holds the two equal);
- run_s21(), read_s21(): an ngspice AC run of chan_3mm between 50 ohm ports and its S21 (complex),
  on a given corner header (signoff's) or on celsi.ngspice's;
- channel_loss_db(): -20 log10 |S21| at 1 GHz;
- pulse_from_s21(): the pulse response by inverse FFT of S21;
- run_pulse(), read_pulse_response(): the pulse response of an ngspice transient run of the same ports;
- plot_channel_loss(): the loss plot of docs/img/channel_loss.png.
Every bad input raises ValueError (celsi.waves.MeasurementError is one).
"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from celsi import ngspice
from celsi.waves import MeasurementError, need, read_wrdata

# ---- Physical constants ------------------------------------------------------------------------
MU0 = 4e-7 * math.pi                 # H/m, permeability of free space
C0 = 299_792_458.0                   # m/s, speed of light in vacuum
EPS0 = 1.0 / (MU0 * C0**2)           # F/m, permittivity of free space
ETA0 = MU0 * C0                      # ohm, impedance of free space

# ---- Materials (README, "Materials") -----------------------------------------------------------
RHO_CU = 1.725e-8                    # ohm m, copper at 300 K (27 C, ngspice's nominal temperature)
TC1_CU = 0.0039                      # 1/K, copper's resistivity slope, 300 K to 400 K, over its 300 K value
EPS_R_OXIDE = 3.9                    # 1, relative permittivity of SiO2
TAN_DELTA_OXIDE = 0.001              # 1, loss tangent of the deposited oxide (design value, README)

# ---- Geometry (README, "Geometry") -------------------------------------------------------------
WIDTH = 2.0e-6                       # m, strip width of each of the three lines
THICKNESS = 1.0e-6                   # m, copper thickness of the redistribution layer
SPACING = 2.0e-6                     # m, edge-to-edge gap between neighbouring strips
HEIGHT = 1.5e-6                      # m, oxide between the ground plane and the strips' lower face
LENGTH = 3.0e-3                      # m, line length

# ---- Ladder (README, "Ladder") -----------------------------------------------------------------
SECTIONS = 4                         # pi sections along the 3 mm
SKIN_CORNERS = (1.0e9, 4.0e9, 16.0e9, 64.0e9)   # Hz, R_k / (2 pi L_k) of the series-arm R-L branches
SKIN_BAND = (10e6, 20e9)             # Hz, band over which the skin branches are fitted
DIELECTRIC_CORNERS = (0.7e9, 7.0e9)   # Hz, 1 / (2 pi R_k C_k) of the shunt-arm R-C branches
DIELECTRIC_BAND = (0.3e9, 10e9)      # Hz, band over which the dielectric branches are fitted
FIT_POINTS = 200                     # log-spaced frequencies of the fit
LINES = ("a", "v", "b")              # neighbour a, victim v, neighbour b, in the cross-section's order

LOSS_FREQUENCY = 1e9                 # Hz, where the specification states the channel's loss

ROOT = ngspice.ROOT
NETLIST = ROOT / "channel" / "chan_3mm.spice"
AC_DECK = ROOT / "benches" / "blocks" / "chan_ac.spice"
PULSE_DECK = ROOT / "benches" / "blocks" / "chan_pulse.spice"
AC_FILE = "chan_ac.s21"              # written by the AC deck in its run folder
PULSE_FILE = "chan_pulse.wrdata"     # written by the pulse deck in its run folder

# The pulse deck's source (benches/blocks/chan_pulse.spice): EMF behind 50 ohm at v_in.
PULSE_AMPLITUDE = 1.0                # V, EMF of the pulse
PULSE_DELAY = 100e-12                # s, start of the rising edge
PULSE_EDGE = 30e-12                  # s, 0-100 % rise and fall time
PULSE_WIDTH = 500e-12                # s, width at 50 % (one UI at 2 Gb/s)
MAX_FFT_POINTS = 1 << 22             # points, largest inverse FFT that pulse_from_s21 takes


# ---- Line constants ----------------------------------------------------------------------------

def line_constants(width=WIDTH, thickness=THICKNESS, spacing=SPACING, height=HEIGHT,
                   rho=RHO_CU, eps_r=EPS_R_OXIDE, tan_delta=TAN_DELTA_OXIDE):
    """Per-metre constants of three equal strips side by side over a ground plane, in oxide.

    Returns a dict (SI units): r_dc (ohm/m), f_skin (Hz), l_self (H/m), l_matrix (3x3, H/m),
    c_matrix (3x3 Maxwell capacitance, F/m), k_near and k_far (1, mutual over self inductance of
    neighbours and of the outer pair), z0 (ohm, lossless, one line alone), delay (s/m), tan_delta.
    The books and sections behind each line are in the README's "Derivation".
    """
    for name, value in (("width", width), ("thickness", thickness), ("spacing", spacing),
                        ("height", height), ("rho", rho), ("eps_r", eps_r)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    if not (0 <= tan_delta < 1):
        raise ValueError(f"tan_delta must be in [0, 1), got {tan_delta!r}")
    r_dc = rho / (width * thickness)                                     # ohm/m, DC resistance
    f_skin = rho / (8 * math.pi * MU0 * thickness**2)                    # Hz, skin-effect knee
    u = width / height                                                   # 1, W/d of the microstrip
    if u < 1:
        raise ValueError(f"the wide-strip formula needs width >= height, got W/d = {u:.3f}")
    z0_air = ETA0 / (u + 1.393 + 0.667 * math.log(u + 1.444))            # ohm, same strip in air
    z0 = z0_air / math.sqrt(eps_r)                                       # ohm, homogeneous oxide
    l_self = z0_air / C0                                                 # H/m, external inductance
    pitch = width + spacing                                              # m, centre to centre
    h_centre = height + thickness / 2                                    # m, current centre height
    m_near = MU0 / (4 * math.pi) * math.log(1 + (2 * h_centre / pitch)**2)        # H/m, a-v, v-b
    m_far = MU0 / (4 * math.pi) * math.log(1 + (2 * h_centre / (2 * pitch))**2)   # H/m, a-b
    l_matrix = np.array([[l_self, m_near, m_far],
                         [m_near, l_self, m_near],
                         [m_far, m_near, l_self]])                       # H/m
    c_matrix = MU0 * EPS0 * eps_r * np.linalg.inv(l_matrix)              # F/m, L C = mu eps I
    delay = math.sqrt(eps_r) / C0                                        # s/m, TEM in oxide
    return {"r_dc": r_dc, "f_skin": f_skin, "l_self": l_self, "l_matrix": l_matrix,
            "c_matrix": c_matrix, "k_near": m_near / l_self, "k_far": m_far / l_self,
            "z0": z0, "delay": delay, "tan_delta": tan_delta}


def skin_impedance(f, r_dc, f_skin):
    """Internal impedance of the conductor (ohm/m) at f (Hz): r_dc sqrt(1 + j f / f_skin).

    DC: r_dc; far above f_skin: (1 + j) r_dc sqrt(f / (2 f_skin)), the skin-effect surface
    impedance of strip and ground (README, "Derivation", conductor). A square root of a positive-real
    function, so causal.
    """
    f = np.asarray(f, dtype=float)
    return r_dc * np.sqrt(1 + 1j * f / f_skin)                           # ohm/m


def fit_band(band, points=FIT_POINTS):
    """Log-spaced fit frequencies (Hz) over band (Hz, Hz)."""
    return np.geomspace(band[0], band[1], points)


def skin_ladder(r_dc, f_skin, corners=SKIN_CORNERS, band=SKIN_BAND):
    """Series-arm branches (R_k parallel L_k) whose sum with r_dc fits skin_impedance over band (Hz).

    Model: Z(f) = r_dc + sum_k R_k (j f / f_k) / (1 + j f / f_k), with L_k = R_k / (2 pi f_k).
    The R_k >= 0 (ohm/m) minimise the relative error of Re and Im together (non-negative least
    squares); r_dc stays exact at DC. Returns (r_k ohm/m, l_k H/m) as arrays.
    """
    f = fit_band(band)
    target = skin_impedance(f, r_dc, f_skin) - r_dc                      # ohm/m, the rise above DC
    scale = np.abs(skin_impedance(f, r_dc, f_skin))                      # ohm/m, relative weights
    basis = np.array([(1j * f / fk) / (1 + 1j * f / fk) for fk in corners]).T
    a = np.vstack([basis.real / scale[:, None], basis.imag / scale[:, None]])
    b = np.concatenate([target.real / scale, target.imag / scale])
    r_k, _ = nnls(a, b)                                                  # ohm/m
    l_k = r_k / (2 * math.pi * np.asarray(corners))                      # H/m
    return r_k, l_k


def series_impedance(f, r_dc, l_ext, r_k, l_k):
    """Series-arm impedance (ohm/m) of the ladder: r_dc + j w l_ext + sum of (R_k parallel j w L_k)."""
    w = 2 * math.pi * np.asarray(f, dtype=float)                         # rad/s
    z = r_dc + 1j * w * l_ext                                            # ohm/m
    for r, l in zip(r_k, l_k):
        if r > 0:
            z = z + r * 1j * w * l / (r + 1j * w * l)                    # ohm/m
    return z


def dielectric_branches(c_total, tan_delta, corners=DIELECTRIC_CORNERS, band=DIELECTRIC_BAND):
    """Shunt-arm branches (R_k in series with C_k) whose conductance fits w C tan_delta over band (Hz).

    Model: Re Y(f) = sum_k w C_k (w tau_k) / (1 + (w tau_k)^2), tau_k = 1 / (2 pi f_k), and the
    target is w c_total tan_delta (a constant loss tangent). The C_k >= 0 (F/m) minimise the relative
    error (non-negative least squares). The plain capacitor beside them is c_total less their
    capacitance at LOSS_FREQUENCY, so that the line's capacitance is c_total there.
    Returns (c_plain F/m, r_k ohm m, c_k F/m).
    """
    f = fit_band(band)
    w = 2 * math.pi * f                                                  # rad/s
    target = w * c_total * tan_delta                                     # S/m
    tau = 1 / (2 * math.pi * np.asarray(corners))                        # s
    basis = np.array([w * (w * t) / (1 + (w * t)**2) for t in tau]).T    # S/m per F/m
    c_k, _ = nnls(basis / target[:, None], np.ones_like(f))              # F/m
    w1 = 2 * math.pi * LOSS_FREQUENCY                                    # rad/s
    c_plain = c_total - float(np.sum(c_k / (1 + (w1 * tau)**2)))         # F/m
    if c_plain <= 0:
        raise ValueError("the dielectric branches hold more capacitance than the line")
    with np.errstate(divide="ignore"):
        r_k = np.where(c_k > 0, tau / np.where(c_k > 0, c_k, 1.0), np.inf)   # ohm m
    return c_plain, r_k, c_k


def shunt_admittance(f, c_plain, r_k, c_k):
    """Shunt-arm admittance (S/m) of one line's branches to ground: j w c_plain + sum 1/(R_k + 1/(j w C_k))."""
    w = 2 * math.pi * np.asarray(f, dtype=float)                         # rad/s
    y = 1j * w * c_plain                                                 # S/m
    for r, c in zip(r_k, c_k):
        if c > 0:
            y = y + 1j * w * c / (1 + 1j * w * r * c)                    # S/m
    return y


def design():
    """Every element value of the ladder, per metre, with the line constants (a dict)."""
    line = line_constants()
    skin_r, skin_l = skin_ladder(line["r_dc"], line["f_skin"])
    c = line["c_matrix"]
    c_ground = c.sum(axis=1)                                             # F/m, each line to ground
    c_mutual = {("a", "v"): -c[0, 1], ("v", "b"): -c[1, 2], ("a", "b"): -c[0, 2]}   # F/m
    # The dielectric loss is that of each line's whole capacitance c[i, i]; it sits on the ground arm,
    # whose plain capacitor gives up what the branches hold at LOSS_FREQUENCY.
    c_plain, diel_r, diel_c = [], [], []
    for i in range(len(LINES)):
        c_plain_total, r_k, c_k = dielectric_branches(c[i, i], line["tan_delta"])
        c_plain.append(c_ground[i] - (c[i, i] - c_plain_total))         # F/m
        diel_r.append(r_k)                                               # ohm m
        diel_c.append(c_k)                                               # F/m
    return line | {"skin_r": skin_r, "skin_l": skin_l, "c_ground": c_ground, "c_mutual": c_mutual,
                   "c_plain": np.array(c_plain), "diel_r": diel_r, "diel_c": diel_c}


# ---- Netlist -----------------------------------------------------------------------------------

def _eng(x):
    """A number for SPICE, 6 significant digits."""
    return f"{x:.6g}"


def netlist(sections=SECTIONS, length=LENGTH):
    """The text of channel/chan_3mm.spice: `sections` pi sections of the coupled three-line ladder."""
    if not (isinstance(sections, int) and sections >= 1):
        raise ValueError(f"sections must be a positive integer, got {sections!r}")
    d = design()
    dz = length / sections                                               # m, section length
    lines_out = _header(d, sections, length)
    lines_out.append(".subckt chan_3mm a_in v_in b_in a_out v_out b_out gnd")

    def node(line, n):
        return f"{line}_in" if n == 0 else f"{line}_out" if n == sections else f"{line}_{n}"

    for n in range(1, sections + 1):
        lines_out.append(f"* section {n} of {sections}: series arms")
        for line in LINES:
            left, right = node(line, n - 1), node(line, n)
            chain = [left, f"{line}_{n}_r", f"{line}_{n}_l"]
            chain += [f"{line}_{n}_s{k + 1}" for k in range(len(d["skin_r"]) - 1)] + [right]
            lines_out.append(f"r_{line}{n} {chain[0]} {chain[1]} {_eng(d['r_dc'] * dz)} tc1={TC1_CU}")
            lines_out.append(f"l_{line}{n} {chain[1]} {chain[2]} {_eng(d['l_self'] * dz)}")
            for k, (r, l) in enumerate(zip(d["skin_r"], d["skin_l"])):
                a, b = chain[2 + k], chain[3 + k]
                lines_out.append(f"rs{k + 1}_{line}{n} {a} {b} {_eng(r * dz)} tc1={TC1_CU}")
                lines_out.append(f"ls{k + 1}_{line}{n} {a} {b} {_eng(l * dz)}")
        lines_out.append(f"k_av{n} l_a{n} l_v{n} {_eng(d['k_near'])}")
        lines_out.append(f"k_vb{n} l_v{n} l_b{n} {_eng(d['k_near'])}")
        lines_out.append(f"k_ab{n} l_a{n} l_b{n} {_eng(d['k_far'])}")
    for n in range(sections + 1):
        share = dz / 2 if n in (0, sections) else dz                     # m of line at this node
        lines_out.append(f"* node {n}: shunt arms ({share * 1e3:g} mm of line)")
        for i, line in enumerate(LINES):
            x = node(line, n)
            lines_out.append(f"cg_{x} {x} gnd {_eng(d['c_plain'][i] * share)}")
            for k, (r, c) in enumerate(zip(d["diel_r"][i], d["diel_c"][i])):
                if c > 0:
                    lines_out.append(f"rd{k + 1}_{x} {x} {x}_d{k + 1} {_eng(r / share)}")
                    lines_out.append(f"cd{k + 1}_{x} {x}_d{k + 1} gnd {_eng(c * share)}")
        for (p, q), cm in d["c_mutual"].items():
            lines_out.append(f"cm_{p}{q}_{n} {node(p, n)} {node(q, n)} {_eng(cm * share)}")
    lines_out.append(".ends chan_3mm")
    return "\n".join(lines_out) + "\n"


def _header(d, sections, length):
    """The comment block of channel/chan_3mm.spice."""
    mm = 1e-3
    rows = [
        "* chan_3mm: 3 mm silicon-interposer victim line v between neighbours a and b (channel model).",
        "* Generated by celsi.channel.netlist(); the derivation is in the channel README (CELSI channel",
        "* model). Do not edit by hand: change celsi/channel.py and regenerate (python3 -m celsi.channel).",
        "*",
        "* Function: the lane's interposer line and its two neighbours, for AC and transient.",
        f"* Topology: {sections} symmetric pi sections of {length / sections / mm:g} mm; in each series arm",
        "*   R_dc, the external inductance (coupled to the neighbours by K elements) and",
        f"*   {len(d['skin_r'])} parallel R-L branches (skin effect: R rises as sqrt(f));",
        "*   in each shunt arm a capacitor to gnd, series R-C branches to gnd (dielectric loss: G rises",
        "*   with f) and mutual capacitors to the neighbours. Plain R, L, C, K elements: a model, not IP.",
        "* Ports: a_in v_in b_in (near end), a_out v_out b_out (far end), gnd (the ground plane).",
        "* Supply: none (passive). Temperature: copper resistors carry tc1 = "
        f"{TC1_CU} /K about ngspice's 27 C.",
        f"* Geometry: strips {WIDTH / 1e-6:g} um wide, {THICKNESS / 1e-6:g} um thick, {SPACING / 1e-6:g} um apart,",
        f"*   {HEIGHT / 1e-6:g} um of SiO2 (eps_r {EPS_R_OXIDE}, tan d {TAN_DELTA_OXIDE}) over the ground plane.",
        "* Per mm (27 C):",
        f"*   R_dc {d['r_dc'] * mm:.3f} ohm, skin knee {d['f_skin'] / 1e9:.3f} GHz "
        f"(R = R_dc sqrt(1 + j f / f_knee) fitted by the branches)",
        f"*   L_ext {d['l_self'] * mm * 1e9:.4f} nH, k(a,v) = k(v,b) = {d['k_near']:.4f}, k(a,b) = {d['k_far']:.4f}",
        f"*   C (victim, Maxwell) {d['c_matrix'][1, 1] * mm * 1e12:.4f} pF: to gnd "
        f"{d['c_ground'][1] * mm * 1e12:.4f} pF, to each neighbour {d['c_mutual'][('a', 'v')] * mm * 1e12:.4f} pF,",
        f"*   a to b {d['c_mutual'][('a', 'b')] * mm * 1e12:.4f} pF; G = w C tan d by the branches",
        f"*   Z0 (one line alone, lossless) {d['z0']:.1f} ohm; delay {d['delay'] * mm * 1e12:.2f} ps",
        "*",
    ]
    return rows


# ---- Runs and readers --------------------------------------------------------------------------

def _prepare(folder, header):
    """Make the run folder and its header.spice: a copy of `header`, a corner header file (signoff's
    $SIGNOFF_HEADER in the blocks bench), which must set the temperature (.temp)."""
    folder = Path(folder)
    if header is not None and Path(header).is_dir():
        raise MeasurementError(f"corner header {header} is a folder, not a file: give the run's header.spice")
    if header is None or not Path(header).is_file():
        raise MeasurementError(f"no corner header file {header!r}: give the run's header.spice")
    data = Path(header).read_bytes()
    if ngspice.binary_at(data) is not None:
        raise MeasurementError(f"corner header {header}: not a text file (a NUL byte at byte {ngspice.binary_at(data)})")
    if ".temp" not in data.decode(errors="replace"):
        raise MeasurementError(f"{header}: a header without .temp sets no corner")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_bytes(data)
    return folder


def run_s21(folder, header, deck=AC_DECK):
    """Run the AC deck of chan_3mm (50 ohm ports, neighbours terminated) in folder; return (f Hz, S21).

    S21 = 2 V(v_out) / E, E the AC EMF at v_in behind 50 ohm, v_out loaded by 50 ohm. header: the
    corner header file (the blocks bench passes signoff's).
    """
    folder = _prepare(folder, header)
    ngspice.run(deck, folder)
    return read_s21(folder / AC_FILE)


def read_s21(path):
    """Read an AC wrdata file with columns frequency, s21_re, s21_im; return (f Hz, S21 complex).

    Raises ValueError on a missing, empty or garbled file (names, ragged or non-numeric rows,
    NaN, a frequency that does not strictly increase or is not positive).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"S21 file not found: {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise MeasurementError(f"S21 file has no data rows: {path}")
    if rows[0] != ["frequency", "s21_re", "s21_im"]:
        raise MeasurementError(f"{path}: expected the names 'frequency s21_re s21_im', found {rows[0]}")
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:] if len(row) == 3])
    except ValueError as error:
        raise MeasurementError(f"{path}: a non-numeric field ({error})") from None
    if len(values) != len(rows) - 1:
        raise MeasurementError(f"{path}: a ragged row (not three fields)")
    f, s21 = values[:, 0], values[:, 1] + 1j * values[:, 2]
    check_s21(f, s21)
    return f, s21


def check_s21(f, s21):
    """Return (f, s21) as arrays; raise ValueError unless f (Hz) is positive, finite and strictly increasing."""
    f = np.asarray(f, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if f.ndim != 1 or f.size < 2 or s21.shape != f.shape:
        raise MeasurementError(f"f and s21 must be 1-D of one length >= 2, got {f.shape} and {s21.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s21))):
        raise MeasurementError("f or s21 holds NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("f must be positive and strictly increasing")
    return f, s21


def run_pulse(folder, header, deck=PULSE_DECK):
    """Run the pulse deck (one 500 ps pulse at v_in, 50 ohm ports) in folder; return (t s, v_out V)."""
    folder = _prepare(folder, header)
    ngspice.run(deck, folder)
    return read_pulse_response(folder / PULSE_FILE)


def read_pulse_response(path, node="v(v_out)"):
    """The pulse response (t s, v V) at node of a transient wrdata file (celsi.waves.read_wrdata's format).

    Raises ValueError on a missing or garbled file or a missing node.
    """
    data = read_wrdata(path)
    t, v = need(data, ["time", node])
    return t, v


# ---- Figures -----------------------------------------------------------------------------------

def channel_loss_db(f, s21, at=LOSS_FREQUENCY):
    """Insertion loss (dB) at `at` (Hz): -20 log10 |S21|, |S21| interpolated linearly in f.

    `at` must lie inside the sweep: no extrapolation.
    """
    f, s21 = check_s21(f, s21)
    if not (math.isfinite(at) and f[0] <= at <= f[-1]):
        raise MeasurementError(f"{at:g} Hz lies outside the sweep [{f[0]:g}, {f[-1]:g}] Hz")
    magnitude = np.interp(at, f, np.abs(s21))                            # 1
    if magnitude <= 0:
        raise MeasurementError(f"|S21| is zero at {at:g} Hz")
    return -20 * math.log10(magnitude)                                   # dB


def trapezoid_spectrum(f, amplitude, delay, edge, width):
    """Fourier transform (V s) of a trapezoidal pulse: rise from `delay`, `edge` 0-100 %, 50 % `width`.

    The pulse is a rectangle of the 50 % width convolved with a unit-area box of the edge time:
        E(f) = amplitude width sinc(f width) sinc(f edge) exp(-j 2 pi f t_c),
        t_c = delay + edge / 2 + width / 2 (the pulse's centre); numpy's sinc(x) = sin(pi x) / (pi x).
    """
    f = np.asarray(f, dtype=float)
    t_centre = delay + edge / 2 + width / 2                              # s
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-2j * math.pi * f * t_centre))                      # V s


def pulse_from_s21(f, s21, ui, amplitude=PULSE_AMPLITUDE, delay=PULSE_DELAY, edge=PULSE_EDGE,
                   dt=1e-12, tail_limit=1e-3, cut_limit=1e-2):
    """The port-2 voltage (t s, v V) for a pulse EMF of width ui (s) at port 1, by inverse FFT of S21.

    The source is the pulse deck's: an EMF behind 50 ohm, `amplitude` (V), rising from `delay` (s),
    edges `edge` (s) 0-100 %, 50 % width ui; port 2 is loaded by 50 ohm, so V2(f) = S21(f) E(f) / 2.
    Steps, each stated:
    - frequency grid: uniform, df = the lowest frequency of the sweep, k df for k = 0 .. f_max / df;
      S21 is interpolated linearly in its real and imaginary parts (the sweep must be fine enough
      that the phase moves less than 0.5 rad between points: else ValueError);
    - DC (extrapolation): S21(0) = |S21(f_lowest)|, real, since a passive line's S21 is real at DC and
      flat below f_lowest; f_lowest must be at most 0.02 / ui (else ValueError);
    - above f_max (extrapolation): S21 = 0, the spectrum is cut; the cut must be small: the envelope
      of |S21 E| at f_max, |S21(f_max)| amplitude / (pi^2 f_max^2 edge), at most cut_limit of its DC
      value |S21(0)| amplitude ui (else ValueError);
    - the inverse FFT is periodic in 1 / df; the response must have died out by the end of the period
      (|v| in its last tenth at most tail_limit of the peak), else ValueError: the result would wrap.
    Returns t = n dt (s) for n = 0 .. N - 1, N = 1 / (df dt), and v (V).
    """
    f, s21 = check_s21(f, s21)
    for name, value in (("ui", ui), ("edge", edge), ("dt", dt)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a finite positive number, got {value!r}")
    if f[0] > 0.02 / ui:
        raise MeasurementError(f"the sweep starts at {f[0]:g} Hz, above 0.02 / ui = {0.02 / ui:g} Hz:"
                               " DC is too far to extrapolate")
    envelope_cut = abs(s21[-1]) * amplitude / (math.pi**2 * f[-1]**2 * edge)   # V s, at f_max
    envelope_dc = abs(s21[0]) * amplitude * ui                                    # V s, at DC
    if envelope_cut > cut_limit * envelope_dc:
        raise MeasurementError(f"the sweep ends at {f[-1]:g} Hz, where the pulse's spectrum is still "
                               f"{envelope_cut / envelope_dc:.2g} of its DC value (limit {cut_limit:g})")
    phase_step = np.abs(np.angle(s21[1:] / s21[:-1]))                    # rad between points
    if np.any(phase_step > 0.5):
        raise MeasurementError("S21's phase moves more than 0.5 rad between sweep points: too coarse")
    df = f[0]                                                            # Hz, grid step
    n_time = int(round(1 / (df * dt)))                                   # points in one period
    if n_time > MAX_FFT_POINTS:
        raise MeasurementError(f"1 / (df dt) = {n_time} points exceeds {MAX_FFT_POINTS}: start the "
                               "sweep higher or take a coarser dt")
    n_freq = n_time // 2 + 1                                             # rfft bins 0 .. n_time / 2
    grid = np.arange(n_freq) * df                                        # Hz
    inside = grid <= f[-1]
    s21_grid = np.zeros(n_freq, dtype=complex)                           # 1; zero above f_max
    f_ext = np.concatenate([[0.0], f])                                   # Hz, with the DC point
    s21_ext = np.concatenate([[abs(s21[0])], s21])                       # 1, S21(0) = |S21(f_lowest)|
    s21_grid[inside] = (np.interp(grid[inside], f_ext, s21_ext.real)
                        + 1j * np.interp(grid[inside], f_ext, s21_ext.imag))
    v2 = s21_grid * trapezoid_spectrum(grid, amplitude, delay, edge, ui) / 2   # V s
    v = np.fft.irfft(v2, n_time) * n_time * df                          # V: sum over +-f times df
    t = np.arange(n_time) * dt                                           # s
    peak = np.max(np.abs(v))                                             # V
    tail = np.max(np.abs(v[-n_time // 10:]))                             # V
    if peak == 0 or tail > tail_limit * peak:
        raise MeasurementError(f"the pulse response has not died out within 1 / df = {1 / df:g} s "
                               f"(tail {tail:.3g} V, peak {peak:.3g} V): refine the sweep's step")
    return t, v


def pulse_agreement(t_ref, v_ref, t, v, span):
    """Compare two pulse responses on [0, span] s: returns dict peak_error (1, relative to v_ref's
    peak), shape_error (1, the largest |v - v_ref| over the span relative to v_ref's peak) and
    peak_time_error (s). v is interpolated linearly onto t_ref."""
    t_ref, v_ref = np.asarray(t_ref, float), np.asarray(v_ref, float)
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t[0] > 0 or t[-1] < span or t_ref[0] > 0 or t_ref[-1] < span:
        raise MeasurementError(f"both records must cover [0, {span:g}] s")
    keep = t_ref <= span
    t_ref, v_ref = t_ref[keep], v_ref[keep]
    v_on = np.interp(t_ref, t, v)                                        # V
    peak_ref = np.max(np.abs(v_ref))                                     # V
    if peak_ref == 0:
        raise MeasurementError("the reference pulse response is zero")
    return {"peak_error": (np.max(v_on) - np.max(v_ref)) / peak_ref,
            "shape_error": float(np.max(np.abs(v_on - v_ref)) / peak_ref),
            "peak_time_error": float(t_ref[np.argmax(v_on)] - t_ref[np.argmax(v_ref)])}


PLOT_MAX = 20e9                      # Hz, highest frequency plotted (the ladder is fitted to 20 GHz)


def plot_channel_loss(f, s21, png, title=""):
    """Plot the insertion loss -20 log10 |S21| (dB) against f (GHz) up to PLOT_MAX; mark 1 GHz's loss.

    png: the file to write (docs/img/channel_loss.png for the docs); title: the run that made it.
    Returns its Path.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, s21 = check_s21(f, s21)
    loss = -20 * np.log10(np.abs(s21))                                   # dB
    at_1g = channel_loss_db(f, s21)                                      # dB
    shown = f <= PLOT_MAX                                                 # the band the lane uses
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.plot(f[shown] / 1e9, loss[shown], label="chan_3mm, 50 ohm ports, neighbours terminated")
    ax.plot([LOSS_FREQUENCY / 1e9], [at_1g], "o", label=f"{at_1g:.2f} dB at 1 GHz")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("insertion loss (dB)")
    ax.set_xlim(0, min(f[-1], PLOT_MAX) / 1e9)
    ax.grid(True, alpha=0.3)
    ax.legend()
    if title:
        from celsi.figures import fit_title        # wrapped to the figure's width
        fit_title(ax, title, 9)
    fig.tight_layout()
    fig.savefig(png, dpi=120)
    plt.close(fig)
    return Path(png)


def main(argv=None):
    """python3 -m celsi.channel [--sections N] [--out FILE]: write the chan_3mm netlist (channel/chan_3mm.spice
    by default). N must be a whole number of sections, 1 or more, and FILE's folder must exist; a refusal
    is one line on stderr and a non-zero exit, with nothing written."""
    parser = ngspice.CommandParser(prog="python3 -m celsi.channel", description=main.__doc__)
    parser.add_argument("--sections", type=int, default=SECTIONS, help=f"pi sections along the line ({SECTIONS})")
    parser.add_argument("--out", default=str(NETLIST), help="the netlist file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.sections < 1:
            raise ngspice.InputError(f"--sections {args.sections}: 1 or more")
        if out.is_dir() or not out.parent.is_dir():
            raise ngspice.InputError(f"--out {out}: {'a folder' if out.is_dir() else 'its folder does not exist'}")
        text = netlist(args.sections)
        out.write_text(text)
    except (ValueError, OSError) as error:
        return ngspice.refuse("channel", error)
    print(f"wrote {args.out} ({args.sections} sections)")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
