"""The layout script's own parts: the drawn cell's ports, its sizes from the schematics, the contact
spreader, and the plot step's refusals. DRC, LVS and extraction are signoff's (signoff/rx_fe.toml)."""

import subprocess
import sys

import klayout.db as db
import pytest

from layout import kit, rx_fe

PORTS = {"pad", "vref", "clk_e", "clk_o", "nbias", "q_e", "q_o", "pre_p", "pre_n", "vdd", "vss"}
TEXT_TO_DRAWING = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


@pytest.fixture(scope="module")
def drawn():
    layout = db.Layout()
    layout.dbu = 0.001
    top = rx_fe.draw(layout)
    return layout, top.cell


def test_every_port_of_rx_fe_is_labelled_on_metal_in_the_top_cell(drawn):
    layout, cell = drawn
    found = {}
    for text_ld, drawing_ld in TEXT_TO_DRAWING.items():
        index = layout.find_layer(*text_ld)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*drawing_ld)))
        for shape in cell.shapes(index).each():
            point = db.Point(shape.text.x, shape.text.y)
            assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty(), \
                f"label {shape.text.string} is not on {drawing_ld}"
            found[shape.text.string] = text_ld
    assert set(found) == PORTS, sorted(found)


def test_the_cells_ports_match_the_schematics_subcircuit_line():
    line = next(l for l in (kit.ROOT / "cells" / "rx_fe.spice").read_text().splitlines()
                if l.startswith(".subckt rx_fe "))
    assert set(line.split()[2:]) == PORTS


def test_sizes_are_read_from_the_schematic_lines(tmp_path):
    cell = tmp_path / "c.spice"
    cell.write_text("* a comment with w=9\n.subckt c a b vdd vss\n"
                    "xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1 as=1 pd=1 ps=1\n"
                    "xm2 a b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=2 ad=1 as=1 pd=1 ps=1\n"
                    "xr1 vdd a vss sky130_fd_pr__res_high_po w=1 l=9.1\n.ends c\n")
    sizes = kit.schematic_sizes(cell)
    assert sizes == {"xm1": (4.5, 0.15, 1), "xm2": (2.0, 0.3, 2), "xr1": (1.0, 9.1, 1)}
    assert kit.fingers(sizes, "xm1", 2) == ("xm1", 2.25, 2, 0.15)
    assert kit.fingers(sizes, "xm2a", 1, "xm2") == ("xm2a", 2.0, 1, 0.3)


@pytest.mark.parametrize("a, b, pitch", [(0.0, 1.0, 0.34), (1.0, 0.0, 0.34), (0.1, 0.1, 0.34), (0.0, 0.339, 0.34),
                                         (-2.0, 3.0, 0.36)])
def test_spread_keeps_the_pitch_inside_the_span_on_the_grid(a, b, pitch):
    points = kit.spread(a, b, pitch)
    lo, hi = min(a, b), max(a, b)
    assert all(lo - 1e-9 <= p <= hi + 1e-9 for p in points)
    assert all(q - p >= pitch - 1e-9 for p, q in zip(points, points[1:]))
    assert all(abs(p / kit.GRID - round(p / kit.GRID)) < 1e-6 for p in points)
    # as many as fit: one more would break the pitch
    assert (len(points) - 1) * pitch <= hi - lo + 1e-9 < len(points) * pitch + 1e-9


RUN = "make layout (layout/rx_fe.py build/gds/rx_fe.gds) at commit 0123456789ab"


def plot(*args):
    return subprocess.run([sys.executable, "-m", "layout.plot", *map(str, args)], capture_output=True, text=True,
                          cwd=kit.ROOT)


def test_the_plot_refuses_a_missing_a_garbled_and_an_empty_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("nothing")
    layout.write(str(empty))
    for gds in (tmp_path / "missing.gds", garbled, empty):
        result = plot(gds, tmp_path / "out.png", "--run", RUN)
        assert result.returncode != 0 and "layout.plot:" in result.stderr, (gds, result.stderr)
        assert not (tmp_path / "out.png").exists()


def test_the_plot_names_its_run(tmp_path, drawn):
    layout, _ = drawn
    gds = tmp_path / "rx_fe.gds"
    layout.write(str(gds))
    result = plot(gds, tmp_path / "rx_fe.png", "--run", RUN)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "rx_fe.png").stat().st_size > 10000


@pytest.mark.parametrize("run, words", [
    ("make layout", "names no commit"),
    ("make layout (TMP/bin/python3 layout/rx_fe.py build/gds/rx_fe.gds) at commit 0123abc", "machine path TMP/bin/python3"),
    ("make layout at commit 0123abc in TMP/clean", "machine path TMP/clean")])
def test_the_plot_refuses_a_run_named_by_no_commit_or_a_machine_path(run, words, tmp_path, drawn):
    # TMP: pytest's folder for the case, a machine path (the project's files name none)
    run, words = run.replace("TMP", str(tmp_path)), words.replace("TMP", str(tmp_path))
    layout, _ = drawn
    gds = tmp_path / "rx_fe.gds"
    layout.write(str(gds))
    result = plot(gds, tmp_path / "rx_fe.png", "--run", run)
    assert result.returncode == 1 and len(result.stderr.splitlines()) == 1 and words in result.stderr, result.stderr
    assert not (tmp_path / "rx_fe.png").exists()
