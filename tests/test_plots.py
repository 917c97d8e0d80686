"""The plots' titles fit their figures: celsi.figures.fit_title wraps a title at its spaces to the figure's
width, and the eye (docs/img/eye_tt.png) and the channel's loss, drawn here from records written by the
test with the longest titles that celsi.plots gives them, leave the PNG's outermost pixel columns white,
as a title cut at the figure's edge would not. celsi.plots is the top of celsi's imports: no module of
celsi imports it, and celsi's modules import one another in no circle (read from each file's import
statements, those inside functions too); margins draws its own two PNGs.

The lane record is made of its closed forms: the four 500 MHz phases as steep tanh edges 500 ps apart
(one launch edge a UI) and the pad as a 1 GHz sine about VTT; the channel's S21 a first-order roll-off.
"""

import ast
import json
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image
from test_commands import command, listing

from celsi import channel, figures, margins, model, params, plots, training

VDD = 1.8
# the longest run name that make plots gives: make lane's command, a commit and the uncommitted changes
RUN = ("make lane (signoff sim signoff/celsi.toml lane --corner tt_025C_1v80) at commit 0123456789ab with "
       "uncommitted changes")
EYE_TITLE = ("data bit 0 at the receiver pad, transistor lane (schematics, rx_fe extracted), tt_025C_1v80\n"
             f"run: {RUN}")


def write_lane_record(folder):
    """part0/lane.dat of a lane run: 0 .. 20 ns in 5 ps steps (wrdata's layout, names first)."""
    t = np.arange(0.0, 20e-9, 5e-12)
    columns = {"time": t}
    for k, name in enumerate(("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")):
        phase = np.sin(2 * np.pi * (t - k * 500e-12) / 2e-9)
        columns[name] = VDD / 2 * (1 + np.tanh(phase / 0.05))
    columns["v(rx0)"] = 0.9 + 0.2 * np.sin(2 * np.pi * t / 1e-9)
    columns["v(xrx0.vref)"] = np.full_like(t, 0.9)
    part = folder / "part0"
    part.mkdir(parents=True)
    rows = np.column_stack(list(columns.values()))
    (part / "lane.dat").write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                                       for row in rows) + "\n")
    return folder


def edges_are_blank(png):
    """True where the PNG's two outermost pixel columns on each side are white (nothing drawn there)."""
    pixels = image.imread(str(png))[..., :3]
    return bool(np.all(pixels[:, :2] > 0.99) and np.all(pixels[:, -2:] > 0.99))


def test_the_eyes_title_fits_the_figure(tmp_path):
    png = tmp_path / "eye_tt.png"
    plots.plot_eye(write_lane_record(tmp_path / "lane"), png, VDD, title=EYE_TITLE)
    assert edges_are_blank(png)


def test_the_channels_title_fits_the_figure(tmp_path):
    f = np.linspace(1e7, 25e9, 400)
    s21 = 0.8 / (1 + 1j * f / 10e9)
    png = channel.plot_channel_loss(f, s21, tmp_path / "channel_loss.png",
                                    title=f"ngspice AC of channel/chan_3mm.spice\nblock runs at tt_025C_1v80 of {RUN}")
    assert edges_are_blank(png)


@pytest.mark.parametrize("width", [3.0, 6.0, 12.0])
def test_fit_title_wraps_at_spaces_to_the_figures_width_and_keeps_every_word(width):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(width, 3), dpi=100)
    text = figures.fit_title(axes, EYE_TITLE, 9)
    figure.canvas.draw()
    box = axes.title.get_window_extent(figure.canvas.get_renderer())
    assert 0 <= box.x0 and box.x1 <= figure.bbox.width
    assert text.split() == EYE_TITLE.split() and axes.get_title() == text
    # the title's own line breaks are kept; the narrower the figure, the more lines
    assert text.count("\n") >= EYE_TITLE.count("\n")
    plt.close(figure)
    if width == 3.0:
        assert text.count("\n") >= 5
    if width == 12.0:
        assert text == EYE_TITLE                   # wide enough: as given


# ---- celsi's imports: plots on top, no circle ------------------------------------------------------

PACKAGE = Path(__file__).resolve().parent.parent / "celsi"


def imports_of(source, modules):
    """The names in modules that one module's source imports, anywhere in it (inside functions too):
    import celsi.X, from celsi import X, from celsi.X import ..., from . import X, from .X import ...."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name.split(".") for alias in node.names]
            found.update(parts[1] for parts in names if len(parts) > 1 and parts[0] == "celsi")
        elif isinstance(node, ast.ImportFrom):
            parts = (node.module or "").split(".") if node.module else []
            if node.level == 0 and parts[:1] != ["celsi"]:
                continue
            if node.level == 0:
                parts = parts[1:]
            if parts:
                found.add(parts[0])
            else:
                found.update(alias.name for alias in node.names)
    return found & set(modules)


def import_graph(sources):
    """{module: the celsi modules it imports} of {module: its source}."""
    return {name: imports_of(text, sources) - {name} for name, text in sources.items()}


def importers_of(graph, target):
    return sorted(name for name, wanted in graph.items() if target in wanted)


def circles(graph):
    """Every import circle found by a depth-first walk, each as its path [a, b, ..., a]."""
    found, state, path = [], {}, []

    def walk(name):
        state[name] = "open"
        path.append(name)
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                found.append(path[path.index(other):] + [other])
            elif other not in state:
                walk(other)
        path.pop()
        state[name] = "done"
    for name in sorted(graph):
        if name not in state:
            walk(name)
    return found


def celsi_graph():
    sources = {path.stem: path.read_text() for path in sorted(PACKAGE.glob("*.py"))}
    assert {"plots", "margins", "channel", "lane", "figures"} <= set(sources)
    return import_graph(sources)


def test_no_module_of_celsi_imports_plots():
    assert importers_of(celsi_graph(), "plots") == []


def test_celsis_modules_import_one_another_in_no_circle():
    graph = celsi_graph()
    assert "figures" in graph["channel"] and "figures" in graph["margins"] and "lane" in graph["plots"]
    assert circles(graph) == []


@pytest.mark.parametrize("line", ["from celsi.plots import fit_title", "from celsi import lane, plots",
                                  "import celsi.plots", "from . import plots", "from .plots import fit_title"])
def test_the_walk_finds_plots_imported_in_every_form_even_inside_a_function(line):
    sources = {"plots": "from celsi import lane\n", "lane": "", "margins": f"def main():\n    {line}\n"}
    assert importers_of(import_graph(sources), "plots") == ["margins"]


def test_the_walk_finds_a_circle_through_a_function_and_none_in_a_chain():
    chain = {"a": "from celsi import b\n", "b": "import celsi.c\n", "c": "import numpy\n"}
    assert circles(import_graph(chain)) == []
    circle = chain | {"c": "def late():\n    from celsi.a import x\n"}
    assert circles(import_graph(circle)) == [["a", "b", "c", "a"]]
    assert circles(import_graph({"a": "from celsi import b\n", "b": "from celsi import a\n"})) == [["a", "b", "a"]]


def test_margins_plot_draws_both_pngs_without_celsi_plots(tmp_path):
    """python3 -m celsi.margins plot on a blocks run of the synthetic model and its lane points: both PNGs
    in --out, the worst bit and the points printed."""
    from test_margins import synthetic_blocks
    blocks = tmp_path / "blocks"
    synthetic_blocks(blocks)
    trained = json.loads((blocks / "training.json").read_text())
    delay, vrefs = trained["delay_code"], trained["vref_codes"]
    sweeps = training.model_sweeps(model.LinkModel(params.Params(json.loads((blocks / "params.json").read_text()))))
    chosen = margins.edge_points(sweeps[margins.LANE_BIT], delay, vrefs[margins.LANE_BIT])
    for label, d, v in chosen:
        folder = margins.point_folder(tmp_path / "points", d, v)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / margins.POINT_FILE).write_text(json.dumps({"bit": 0, "delay_code": d, "vref_code": v,
                                                             "bit_errors": 3 if label == "outside" else 0,
                                                             "bits_checked": 128, "bits_simulated": 152}))
    out = tmp_path / "img"
    done = command("margins", "plot", "--blocks", blocks, "--points", tmp_path / "points", "--out", out,
                   "--run", "signoff sim signoff/celsi.toml blocks --corner tt_025C_1v80 at commit 0123456789ab")
    assert done.returncode == 0, done.stderr
    assert listing(out) == ["bathtub.png", "margin_scan.png"]
    assert "worst_bit = " in done.stdout and f"points = [('trained', {delay}, {vrefs[0]}, 0, 128, " in done.stdout
    assert edges_are_blank(out / "bathtub.png")
