"""The drawn receiver front end as a PNG: python3 -m layout.plot GDS PNG --run "COMMAND".

Reads the GDS that layout/rx_fe.py wrote (klayout.db), flattens its top cell and draws the layers
that carry the design (n-well, diffusion and tap, poly, li, met1 to met4) with matplotlib, each layer
merged into polygons, with the port labels of the top cell; the title names the cell, its size and
the run that made the GDS by --run, its command and commit (celsi.ngspice.run_name: a commit's hash and
no machine path, such as the path of the interpreter that ran it). A --run short of that, or a GDS with
no top cell or no shapes, is refused in one line.
"""

import argparse
import sys

import klayout.db as db

from celsi import ngspice

# (GDS layer, datatype), name, colour, opacity; drawn in this order
LAYERS = [((64, 20), "nwell", "#d9d9a0", 0.35), ((65, 20), "diff", "#3cb043", 0.55),
          ((65, 44), "tap", "#1f7a2e", 0.55), ((66, 20), "poly", "#d62728", 0.6),
          ((67, 20), "li", "#9467bd", 0.35), ((68, 20), "met1", "#1f77b4", 0.35),
          ((69, 20), "met2", "#ff7f0e", 0.4), ((70, 20), "met3", "#17becf", 0.35),
          ((71, 20), "met4", "#7f7f7f", 0.3)]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def polygons(layout, cell, ld):
    """The merged polygons of one layer of the flattened cell, as lists of (x, y) in um."""
    index = layout.find_layer(*ld)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    out = []
    for poly in region.each():
        # a ring's hole stays open: the polygon with its holes joined to the hull by cut lines
        simple = poly.to_simple_polygon()
        out.append([(p.x * layout.dbu, p.y * layout.dbu) for p in simple.each_point()])
    return out


def top_labels(layout, cell):
    """The text labels drawn in the top cell itself: [(text, x, y)]."""
    out = []
    for ld in LABELS:
        index = layout.find_layer(*ld)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                t = shape.text
                out.append((t.string, t.x * layout.dbu, t.y * layout.dbu))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.plot", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the command and commit of the run that wrote the GDS, for "
                        "the title (a commit's hash, no machine path)")
    args = parser.parse_args(argv)
    try:
        run = ngspice.run_name(args.run)
    except ngspice.InputError as error:
        print(f"layout.plot: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"layout.plot: {args.gds}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"layout.plot: {args.gds}: {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    cell = tops[0]
    box = cell.dbbox()
    if box.empty():
        print(f"layout.plot: {args.gds}: the top cell has no shapes", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(9, 9 * box.height() / box.width() + 0.8), dpi=110)
    handles = []
    for ld, name, colour, alpha in LAYERS:
        polys = polygons(layout, cell, ld)
        for pts in polys:
            ax.add_patch(Polygon(pts, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
        if polys:
            handles.append(plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha, label=name))
    for text, x, y in top_labels(layout, cell):
        ax.annotate(text, (x, y), fontsize=7, color="black", ha="center", va="center",
                    bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="none", alpha=0.8))
    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 1, box.top + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=len(handles), fontsize=7,
              frameon=False)
    ax.set_title(f"{cell.name}: {box.width():.1f} x {box.height():.1f} um (drawn, SKY130)\n{run}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(args.png)
    print(f"layout.plot: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
