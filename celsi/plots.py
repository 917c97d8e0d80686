"""The datasheet's plots, remade from simulations: channel loss, the typical eye and the training trace
(the link model's bathtub and margin scan are celsi.margins' own, python3 -m celsi.margins plot).

    python3 -m celsi.plots --lane LANE_FOLDER --blocks BLOCKS_FOLDER --out docs/img

LANE_FOLDER is a lane run's folder (the one `make lane` leaves under build/signoff/), whose parts' folders
(part0, part1) hold the transistor lane's waveforms in lane.dat; BLOCKS_FOLDER a run folder of the bench
blocks (or the lane's own blocks/ subfolder), whose training.json holds the training's trace on the
model and whose block runs hold the channel's S21 (chan_ac). Each PNG's title names the run that made it
by --run, its command and commit (celsi.ngspice.run_name: a commit's hash and no machine path), and is
wrapped at its spaces to fit the figure (celsi.figures.fit_title). No module of celsi imports this one:
it is the command line of these three PNGs, above the modules that measure.
"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from celsi import lane, ngspice, waves  # noqa: E402
from celsi.figures import fit_title  # noqa: E402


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
