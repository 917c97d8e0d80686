"""The bench load replicas of benches/loads against the cells they stand for: on every net that a
replica names, the total gate width of each kit device kind (and length) equals the cell's, flattened
through its subcircuits. A cell resized without its replica fails here."""

import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FET = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*$")


def subcircuits(*files):
    """{name: (ports, [lines])} of the .subckt blocks in files, continuation lines joined."""
    found, current = {}, None
    for file in files:
        joined = []
        for line in (ROOT / file).read_text().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current:
                found[current][1].append(words)
    return found


def gate_widths(name, cells, nets=None):
    """Counter {(gate net, device, l): total w} of subcircuit `name`, flattened; nets maps its ports to
    the caller's nets (a child's own nets keep their names)."""
    ports, lines = cells[name]
    nets = nets or {port: port for port in ports}
    total = Counter()
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        kind, pins = plain[-1], [nets.get(pin, pin) for pin in plain[:-1]]
        if FET.match(kind):
            total[(pins[1], kind, float(params["l"]))] += float(params["w"]) * float(params.get("m", 1))
        elif kind in cells:
            total.update(gate_widths(kind, cells, dict(zip(cells[kind][0], pins))))
    return total


def on(widths, wanted):
    return {key: round(value, 6) for key, value in widths.items() if key[0] in wanted}


@pytest.mark.parametrize("replica, cell, files, nets", [
    ("des8_wclk", "des8", ["cells/des8.spice", "cells/dff_ms.spice"], ["wclk", "wckb", "wck", "wckn"]),
    ("des8_clocks", "des8", ["cells/des8.spice", "cells/dff_ms.spice"],
     ["clk_e", "ce1", "ce2", "ce3", "cke", "clk_o", "co1", "co2", "co3", "cko"]),
    ("ser8_clocks", "ser8", ["cells/ser8.spice", "cells/ser_retime.spice", "cells/ser_mux4.spice",
                             "cells/dff_tspc.spice"],
     ["clk250", "sel_b", "ph0", "ph0_b", "ph90", "ph180", "ph270"]),
])
def test_a_replica_carries_the_cells_gate_width_on_each_clock_net(replica, cell, files, nets):
    cells = subcircuits(*files, f"benches/loads/{replica}.spice")
    assert on(gate_widths(replica, cells), nets) == on(gate_widths(cell, cells), nets)


def test_the_flattening_counts_a_resized_gate():
    cells = subcircuits("cells/des8.spice", "cells/dff_ms.spice", "benches/loads/des8_wclk.spice")
    ports, lines = cells["dff_ms"]
    resized = [[w.replace("w=0.64", "w=1.28") if words[0] == "xt2n" else w for w in words] for words in lines]
    cells["dff_ms"] = (ports, resized)
    nets = ["wck", "wckn"]
    assert on(gate_widths("des8_wclk", cells), nets) != on(gate_widths("des8", cells), nets)


@pytest.mark.parametrize("pin", ["q_e", "q_o"])
def test_the_latch_load_carries_des8s_gate_width_on_its_data_pin(pin):
    """benches/loads/des8_input.spice is what one rx_fe latch output drives in des8: its gates on d are
    des8's on q_e (and on q_o, the same input stage)."""
    cells = subcircuits("cells/des8.spice", "cells/dff_ms.spice", "benches/loads/des8_input.spice")
    replica = {(("pin",) + key[1:]): w for key, w in on(gate_widths("des8_input", cells), ["d"]).items()}
    cell = {(("pin",) + key[1:]): w for key, w in on(gate_widths("des8", cells), [pin]).items()}
    assert replica and replica == cell
