"""The datasheet's plots, remade from simulations: channel loss, the typical eye, the training trace,
and the link model's bathtub and margin scan (drawn for python3 -m celsi.margins plot).

    python3 -m celsi.plots --lane LANE_FOLDER --blocks BLOCKS_FOLDER --out docs/img

LANE_FOLDER is a lane run's folder (the one `make lane` leaves under build/signoff/), whose parts' folders
(part0, part1) hold the transistor lane's waveforms in lane.dat; BLOCKS_FOLDER a run folder of the bench
blocks (or the lane's own blocks/ subfolder), whose training.json holds the training's trace on the
model and whose block runs hold the channel's S21 (chan_ac). Each PNG's title names the run that made it
by --run, its command and commit (celsi.ngspice.run_name: a commit's hash and no machine path), and is
wrapped at its spaces to fit the figure (fit_title).
"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from celsi import lane, ngspice, waves  # noqa: E402


def fit_title(axes, text, fontsize):
    """Set axes' title to text with each of its lines wrapped at spaces, so that the title, centred over the
    axes, fits inside the figure's width (the widths measured with the figure's renderer once the layout is
    tight); returns the text set. A single word wider than the figure stays on its own line."""
    figure = axes.figure
    figure.tight_layout()
    renderer = figure.canvas.get_renderer()
    box = axes.get_window_extent(renderer)
    centre = (box.x0 + box.x1) / 2
    limit = 0.96 * 2 * min(centre, figure.bbox.width - centre)
    probe = figure.text(0, 0, "", fontsize=fontsize)

    def width(line):
        probe.set_text(line)
        return probe.get_window_extent(renderer).width
    lines = []
    for paragraph in text.split("\n"):
        line = ""
        for word in paragraph.split(" "):
            trial = f"{line} {word}" if line else word
            if line and width(trial) > limit:
                lines.append(line)
                line = word
            else:
                line = trial
        lines.append(line)
    probe.remove()
    text = "\n".join(lines)
    axes.set_title(text, fontsize=fontsize)
    return text


def plot_eye(folder, png, vdd, bit=0, title=""):
    """Overlay of the receiver pad's voltage of one data bit, folded at two UI from each launch edge."""
    data = waves.read_wrdata(lane.part_folder(folder, bit) / "lane.dat")
    t = data["time"]
    edges = lane.launch_edges(data, vdd)
    edges = edges[(edges > lane.SETTLE_S) & (edges + 2 * lane.UI_S < t[-1])]
    tau = np.linspace(0.0, 2 * lane.UI_S, 201)  # s
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for start in edges[::2]:
        axes.plot(tau * 1e12, waves.sample(t, data[f"v(rx{bit})"], start + tau) * 1e3, color="tab:blue",
                  alpha=0.15, linewidth=0.8)
    vref = float(np.mean(data[f"v(xrx{bit}.vref)"][t > lane.SETTLE_S]))
    axes.axhline(vref * 1e3, color="tab:red", linewidth=0.8, label=f"Vref {vref * 1e3:.0f} mV")
    axes.set_xlabel("time from the launching phase edge (ps)")
    axes.set_ylabel("receiver pad (mV)")
    shown = f"{edges.size} bits after {lane.SETTLE_S * 1e9:.0f} ns, folded at 2 UI"
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    fit_title(axes, f"{title or f'data bit {bit} at the receiver pad'}\n{shown}", 9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_training(result_path, png, title=""):
    """The training's trace on the model: the trim's setting and the strobe delay code, each bit's Vref code
    and its error count at every word clock of the run (celsi.training.train's trace)."""
    import json
    result = json.loads(Path(result_path).read_text())
    trace = result["trace"]
    setting = np.asarray(trace["setting"])
    delay = np.asarray(trace["delay_code"])
    vref = np.asarray(trace["vref_codes"])
    errors = np.asarray(trace["error_counts"])
    if delay.size == 0 or setting.shape != delay.shape or vref.shape != (delay.size, 8) \
            or errors.shape != (delay.size, 8):
        raise ValueError(f"{result_path}: a trace of {delay.size} word clocks with a setting and 8 bits each "
                         "is expected")
    clocks = np.arange(delay.size)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    axes[0].step(clocks, delay, where="post", color="tab:blue")
    axes[0].set_ylabel("strobe delay code")
    axes[0].axhline(result["delay_code"], color="tab:red", linewidth=0.8,
                    label=f"trained {result['delay_code']} (sweep centre {result['delay_centre']:g}), "
                          f"setting {result['setting']}")
    axes[0].legend(loc="upper right", fontsize=7)
    held = axes[0].twinx()
    held.step(clocks, setting, where="post", color="tab:orange", linewidth=0.8)
    held.set_ylabel("trim setting", color="tab:orange", fontsize=8)
    held.set_ylim(-0.5, 3.5)
    held.set_yticks(range(4))
    for bit in range(8):
        axes[1].step(clocks, vref[:, bit], where="post", linewidth=0.8, label=f"bit {bit}")
    axes[1].set_ylabel("Vref code")
    axes[1].legend(loc="upper right", fontsize=6, ncol=4)
    axes[2].step(clocks, errors.sum(axis=1), where="post", color="tab:gray")
    axes[2].set_ylabel("errors, 8 bits")
    axes[2].set_xlabel("word clock (125 MHz)")
    for axis in axes:
        axis.grid(alpha=0.3)
    fit_title(axes[0], title or "training on the link model", 9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)



def _save_with_note(figure, png, note, bottom):
    """The figure with its note (what was run, and its assumptions) in small type below the axes, saved."""
    figure.text(0.01, 0.01, note, fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(png)
    plt.close(figure)


def plot_bathtub(m, trained, png, corner, run):
    """The link model's bathtub of each data bit at the trained codes (celsi.margins.model_bathtub): log10
    error rate against the decision instant after the decided bit's launch edge, the worst bit (the
    narrowest opening at 1e-12) drawn heavy. Returns the figures it shows."""
    from celsi import margins, prbs, training
    shift = m.pa_delay
    phases = np.arange(m.crossing_s + shift - 0.25 * margins.UI_S, m.crossing_s + shift + 1.25 * margins.UI_S,
                       margins.PHASE_STEP_S)
    curves, openings, instants = [], [], None
    for bit in range(margins.BITS):
        rate, instants = margins.model_bathtub(m, bit, trained["vref_codes"][bit], trained["delay_code"], phases)
        curves.append(rate)
        openings.append(margins.opening(phases, rate, instants["e"]))
    worst = margins.worst(openings)
    left, right = openings[worst]
    floor = -18.0
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for bit, rate in enumerate(curves):
        if bit != worst:
            axes.plot(phases * 1e12, np.maximum(rate, floor), linewidth=0.7, alpha=0.6, label=f"bit {bit}")
    axes.plot(phases * 1e12, np.maximum(curves[worst], floor), color="black", linewidth=1.8,
              label=f"bit {worst} (worst)")
    axes.axhline(margins.TARGET_LOG10, color="tab:gray", linewidth=0.8, linestyle="--")
    for slicer, style in (("e", "-"), ("o", ":")):
        axes.axvline(instants[slicer] * 1e12, color="tab:red", linewidth=0.9, linestyle=style,
                     label=f"trained instant, slicer {slicer.upper()} ({instants[slicer] * 1e12:.1f} ps)")
    axes.set_ylim(floor - 0.5, 0.5)
    axes.set_xlabel("decision instant after the decided bit's launch edge (ps)")
    axes.set_ylabel("log10 error rate (model estimate)")
    axes.legend(loc="upper center", fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    fit_title(axes, f"bathtub of the link model at the trained codes (delay {trained['delay_code']}, "
                    f"Vref {'/'.join(str(c) for c in sorted(set(trained['vref_codes'])))}), {corner}\n"
                    f"model estimate; run: {run}", 8)
    summary = {"worst_bit": worst, "opening_ps": (right - left) * 1e12, "left_ps": left * 1e12,
               "right_ps": right * 1e12, "instant_e_ps": instants["e"] * 1e12, "instant_o_ps": instants["o"] * 1e12,
               "margin_left_ps": (min(instants.values()) - left) * 1e12,
               "margin_right_ps": (right - max(instants.values())) * 1e12,
               "noise_mv": m.noise_v * 1e3, "jitter_ps": m.jitter_s * 1e12,
               "openings_ps": [(b - a) * 1e12 for a, b in openings]}
    _save_with_note(figure, png,
                f"Model (celsi.model on the run's params.json), an estimate: the ISI of {prbs.PERIOD} PRBS7 bits a data "
                f"bit (after {training.SETTLE_BITS}) at each instant,\nwith the model's Gaussian input noise "
                f"{summary['noise_mv']:.3f} mV rms (preamp .noise) and jitter {summary['jitter_ps']:.2f} ps rms (the "
                f"strobe path's supply sensitivity x 5 mV rms of supply\nnoise, assumed), tails unbounded; drawn "
                f"down to 1e{floor:g}. Worst bit {worst}: open {summary['opening_ps']:.0f} ps at 1e-12, the trained "
                f"instants {summary['margin_left_ps']:.0f} / {summary['margin_right_ps']:.0f} ps inside its walls.",
                bottom=0.1)
    return summary


def plot_margin_scan(sweeps, trained, points, png, corner, run):
    """The model's margin scan (celsi.margins.failing_bits of the sweeps) over delay code and Vref code
    with the trained point and the sweep's centre, and bit LANE_BIT's own sweep with the transistor lane's
    points [(label, record)] (celsi.margins.read_point) beside it. Returns the figures it shows."""
    from matplotlib.colors import BoundaryNorm, ListedColormap
    from celsi import margins, prbs, training
    failing = margins.failing_bits(sweeps)
    bit = margins.LANE_BIT
    own = np.asarray(sweeps[bit])
    extent = (-0.5, margins.DELAY_CODES - 0.5, -0.5, margins.VREF_CODES - 0.5)
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 4.6), dpi=100, sharey=True)
    colours = ListedColormap(["white"] + [plt.cm.Reds(0.25 + 0.75 * k / 8) for k in range(1, 9)])
    image = axes[0].imshow(failing, origin="lower", extent=extent, aspect="auto", cmap=colours,
                           norm=BoundaryNorm(np.arange(-0.5, 9.5), 9))
    figure.colorbar(image, ax=axes[0], ticks=range(9), label="data bits with errors (of 8)", pad=0.01)
    delay, vrefs = trained["delay_code"], trained["vref_codes"]
    axes[0].scatter([delay] * len(vrefs), vrefs, marker="x", color="tab:blue", s=30,
                    label=f"trained: delay {delay}, each bit's Vref")
    centres = [c for c in trained["vref_centres"] if c is not None]
    axes[0].scatter([trained["delay_centre"]] * len(centres), centres, marker="o", facecolors="none",
                    edgecolors="tab:green", s=40, label=f"sweep centre: delay {trained['delay_centre']:g}, each bit's Vref")
    axes[0].set_title("model: bits failing over one PRBS7 period each", fontsize=8)
    image = axes[1].imshow(np.where(own > 0, own, np.nan), origin="lower", extent=extent, aspect="auto",
                           cmap="Greys", vmin=0, vmax=max(int(own.max()), 1))
    figure.colorbar(image, ax=axes[1], label=f"model errors of bit {bit} (of {prbs.PERIOD})", pad=0.01)
    listed = []
    for number, (label, record) in enumerate(points, start=1):
        d, v, e, n = record["delay_code"], record["vref_code"], record["bit_errors"], record["bits_checked"]
        colour = "tab:green" if e == 0 else "tab:red"
        axes[1].scatter([d], [v], marker="o" if e == 0 else "s", color=colour, s=36, edgecolors="black", zorder=3)
        axes[1].annotate(str(number), (d, v), xytext=(3, 3 if v < 60 else -9), textcoords="offset points",
                         fontsize=7, color="black")
        listed.append(f"{number} {label}: delay {d}, Vref {v}: lane {e}/{n}, model {own[v, d]}/{prbs.PERIOD}")
    axes[1].text(0.97, 0.97, "\n".join(["points (errors/bits):"] + listed), transform=axes[1].transAxes,
                 fontsize=6, ha="right", va="top", bbox={"facecolor": "white", "edgecolor": "tab:gray"})
    axes[1].set_title(f"data bit {bit}: model sweep and transistor-lane points (errors/bits)", fontsize=8)
    for axis in axes:
        axis.set_xlabel("strobe delay code")
        axis.set_xlim(extent[0], extent[1])
        axis.grid(alpha=0.2)
    axes[0].set_ylabel("Vref code")
    axes[0].legend(loc="upper right", fontsize=6)
    simulated = sorted({record["bits_simulated"] for _, record in points})
    figure.suptitle(f"margin scan at {corner}: the link model's sweep (model) and the transistor lane (points)\n"
                    f"run: {run}", fontsize=8)
    _save_with_note(figure, png,
                f"model: celsi.training.model_sweeps on the run's params.json, {prbs.PERIOD} bits a data bit and point "
                f"after {training.SETTLE_BITS}. Points: transistor lane (benches/lane.spice, the run's cells.spice: rx_fe "
                f"extracted by Magic, the other cells schematics; its header.spice), data bit {bit}\nwith the other seven "
                f"bits as its loads, one ngspice thread a point, {'/'.join(str(s) for s in simulated)} bits simulated, "
                f"the bits after the settling time and the aligning word compared (python3 -m celsi.margins points).",
                bottom=0.07)
    return {"points": [(label, record["delay_code"], record["vref_code"], record["bit_errors"],
                        record["bits_checked"], int(own[record["vref_code"], record["delay_code"]]))
                       for label, record in points],
            "passing_points": int(np.count_nonzero(failing == 0))}

def main(argv=None):
    """The three PNGs from a lane run and a blocks run. Every input is read and checked first (the lane's
    part holding data bit 0, the channel's S21, the training's trace, the corner); the PNGs are drawn in a
    temporary folder and moved into --out only when all three are made, so a refused or failed input
    writes nothing there. A refusal is one line on stderr and exit 1."""
    import json
    import shutil
    import tempfile
    parser = ngspice.CommandParser(prog="python3 -m celsi.plots", description=__doc__.split("\n")[0],
                                   epilog=main.__doc__)
    parser.add_argument("--lane", required=True, help="a lane run folder (its parts' folders part0, part1, ... hold lane.dat)")
    parser.add_argument("--blocks", required=True, help="a blocks run folder holding training.json")
    parser.add_argument("--out", default="docs/img")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--run", default="", help="the command and commit of the run that made --lane and "
                        "--blocks, for the titles (a commit's hash, no machine path)")
    args = parser.parse_args(argv)
    from celsi import channel
    out = Path(args.out)
    try:
        run = ngspice.run_name(args.run)
        if args.corner not in ngspice.CORNERS:
            raise ngspice.InputError(f"--corner {args.corner!r} is none of the locked corners ({', '.join(ngspice.CORNERS)})")
        for folder, what in ((args.lane, "--lane"), (args.blocks, "--blocks")):
            if not Path(folder).is_dir():
                raise ngspice.InputError(f"{what} {folder}: no such folder")
        if out.exists() and not out.is_dir():
            raise ngspice.InputError(f"--out {out}: a file, not a folder")
        lane_data = waves.read_wrdata(lane.part_folder(args.lane, 0) / "lane.dat")
        waves.need(lane_data, ["time", "v(rx0)", "v(xrx0.vref)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"])
        f, s21 = channel.read_s21(Path(args.blocks) / "runs" / "chan_ac" / channel.AC_FILE)
        result_path = ngspice.need_file(Path(args.blocks) / "training.json", "training result")
        try:
            json.loads(result_path.read_text())["trace"]
        except (ValueError, KeyError, TypeError) as error:
            raise ngspice.InputError(f"training result {result_path}: no trace ({error})") from None
        blocks_run = f"block runs at {args.corner} of {run}"
        with tempfile.TemporaryDirectory(prefix="celsi_plots_") as scratch:
            scratch = Path(scratch)
            channel.plot_channel_loss(f, s21, scratch / "channel_loss.png",
                                      title=f"ngspice AC of channel/chan_3mm.spice\n{blocks_run}")
            plot_eye(args.lane, scratch / "eye_tt.png", ngspice.CORNERS[args.corner].vdd,
                     title=f"data bit 0 at the receiver pad, transistor lane (schematics, rx_fe extracted), {args.corner}\n"
                           f"run: {run}")
            plot_training(result_path, scratch / "training.png",
                          title=f"training of the logic on the link model (Icarus, cocotb)\n{blocks_run}")
            out.mkdir(parents=True, exist_ok=True)
            for png in ("channel_loss.png", "eye_tt.png", "training.png"):
                shutil.move(str(scratch / png), str(out / png))
    except (ngspice.InputError, lane.LaneError, waves.MeasurementError, ValueError, KeyError, OSError) as error:
        return ngspice.refuse("plots", error)
    print(f"plots: wrote channel_loss.png, eye_tt.png and training.png in {out}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
