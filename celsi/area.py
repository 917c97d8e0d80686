"""Device area of a block from its schematic: the sum over its devices of each kit device's drawn area.

    python3 -m celsi.area BLOCK [BLOCK ...] [--commit COMMIT]

It reads the SPICE subcircuits of the project's cells/*.spice and lane/*.spice (the files in the tree, or
as committed at COMMIT: git show), expands BLOCK's subcircuit instances, each times its multiplier m, down
to the kit's devices, and adds up each kit device's area (um2; the kit's geometry is in um, its models set
.option scale=1.0u):

    MOSFET (sky130_fd_pr__nfet_01v8, ...)   A = (W / nf) * L * nf * m = W * L * m
        the kit's W is the total width of the nf fingers (BSIM4's W; nf splits it, as the cells' ad and as,
        int((nf + 1) / 2) * W / nf * 0.29 um, take it): a finger is W / nf wide, and nf of them are drawn
    resistor (sky130_fd_pr__res_high_po, ...)  A = W * L * m        the body, not its heads
    MIM capacitor (sky130_fd_pr__cap_mim_m3_1, ...)  A = W * L * m  the top plate
    diode (sky130_fd_pr__diode_pd2nw_05v5_esd, ...)  A = area * m   the junction's area as given

It is the device area of the schematic: no wiring, spacing, wells, taps, guard rings or contacts, so a
lower bound of a layout's area, not a layout's area. The schematics' estimated wire loads (capacitors
named cw_*, plain SPICE C elements) are no devices: they are counted as wire loads, with no area.
Anything else is refused in one line (AreaError; the command exits 1): a netlist missing or empty, a block
that no netlist defines, a garbled line (a subcircuit left open, an .ends with none open, a subcircuit
defined twice, an instance whose nodes are not its subcircuit's ports, a parameter that is no plain number,
a size that is not positive, an nf that is no whole number), a device that is no kit device with a rule
here (another model, or an M, R, D, ... element), and a subcircuit that instances itself. Nothing is ever
counted as 0.

It prints, for each BLOCK:
    BLOCK_device_area_um2 = A     the sum of the four below
    BLOCK_mos_um2, BLOCK_res_um2, BLOCK_cap_um2, BLOCK_diode_um2   each kind's
    BLOCK_devices = N             kit devices, each instance times its multipliers
    BLOCK_wire_loads = N          estimated wire loads (cw_*), no area
"""

import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from celsi import ngspice

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("cells", "lane")            # the project's netlists of blocks: the leaf cells and the lane levels

# The kit devices that the measurement has a rule for: {model: kind}. Kinds: "mos" (W, L; nf, m), "res" and
# "cap" (W, L; m), "diode" (area; m). Each with its node count.
KIT_DEVICES = {f"sky130_fd_pr__{name}": "mos" for name in
               ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt",
                "nfet_g5v0d10v5", "pfet_g5v0d10v5")}
KIT_DEVICES.update({f"sky130_fd_pr__{name}": "res" for name in ("res_high_po", "res_xhigh_po", "res_generic_po")})
KIT_DEVICES.update({f"sky130_fd_pr__{name}": "cap" for name in ("cap_mim_m3_1", "cap_mim_m3_2")})
KIT_DEVICES.update({f"sky130_fd_pr__{name}": "diode" for name in
                    ("diode_pd2nw_05v5", "diode_pw2nd_05v5", "diode_pd2nw_05v5_esd", "diode_pw2nd_05v5_esd")})
NODES = {"mos": 4, "res": 3, "cap": 2, "diode": 2}
# the parameters that each kind takes (others are refused: a parameter that may change the area unread)
NEEDED = {"mos": ("w", "l"), "res": ("w", "l"), "cap": ("w", "l"), "diode": ("area",)}
TAKEN = {"mos": {"w", "l", "nf", "m", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"},
         "res": {"w", "l", "m"}, "cap": {"w", "l", "m"}, "diode": {"area", "perim", "m"}}
KINDS = ("mos", "res", "cap", "diode")
WIRE_LOAD = "cw_"                      # the schematics' estimated wire loads: plain C elements cw_*
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?")


class AreaError(ValueError):
    """A netlist or block that the measurement refuses; the message says which and why."""


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    lines: tuple           # ((element line's tokens, where), ...) in order
    where: str             # "FILE, line N" of its .subckt


@dataclass
class Area:
    """A block's device area by kind (um2) and its counts."""
    mos: float = 0.0
    res: float = 0.0
    cap: float = 0.0
    diode: float = 0.0
    devices: int = 0
    wire_loads: int = 0

    @property
    def total(self):
        return self.mos + self.res + self.cap + self.diode

    def add(self, other, times=1):
        for kind in KINDS:
            setattr(self, kind, getattr(self, kind) + times * getattr(other, kind))
        self.devices += times * other.devices
        self.wire_loads += times * other.wire_loads


def logical_lines(text, source):
    """[(tokens, where)] of a netlist's text: comments dropped ('*' lines, ' $' and ';' to the line's end),
    '+' lines joined to the line before, lower case, 'key = value' as one token."""
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line.lower())
        if line.startswith("+"):
            if not found:
                raise AreaError(f"{source}, line {number}: a continuation '+' with no line before it")
            found[-1] = (found[-1][0] + line[1:].split(), found[-1][1])
            continue
        found.append((line.split(), f"{source}, line {number}"))
    return found


def parse(text, source):
    """{name: Subckt} of one netlist's text (source: its name in messages); AreaError where it is garbled."""
    if not text.strip():
        raise AreaError(f"{source}: the netlist is empty")
    subckts, current, body = {}, None, []
    for tokens, where in logical_lines(text, source):
        head = tokens[0]
        if head == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside subcircuit {current[0]} (no .ends before it)")
            if len(tokens) < 2:
                raise AreaError(f"{where}: .subckt with no name")
            if any("=" in token for token in tokens[2:]):
                raise AreaError(f"{where}: subcircuit {tokens[1]} takes parameters, which the measurement does "
                                "not evaluate")
            current, body = (tokens[1], tuple(tokens[2:]), where), []
        elif head == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no subcircuit open")
            if len(tokens) > 1 and tokens[1] != current[0]:
                raise AreaError(f"{where}: .ends {tokens[1]} closes subcircuit {current[0]}")
            if current[0] in subckts:
                raise AreaError(f"{where}: subcircuit {current[0]} defined twice in {source}")
            subckts[current[0]] = Subckt(current[0], current[1], tuple(body), current[2])
            current = None
        elif head.startswith("."):
            raise AreaError(f"{where}: {head} is a line the measurement does not read (a netlist of subcircuits "
                            "holds .subckt, its elements and .ends)")
        elif current is None:
            raise AreaError(f"{where}: element {head} outside any subcircuit")
        else:
            body.append((tokens, where))
    if current is not None:
        raise AreaError(f"{source}: subcircuit {current[0]} ({current[2]}) has no .ends")
    if not subckts:
        raise AreaError(f"{source}: no subcircuit")
    return subckts


def library(texts):
    """{name: Subckt} of several netlists ({source: text}); AreaError where two define one name."""
    found = {}
    for source, text in texts.items():
        for name, subckt in parse(text, source).items():
            if name in found:
                raise AreaError(f"subcircuit {name} defined twice: {found[name].where} and {subckt.where}")
            found[name] = subckt
    return found


def netlists(commit=None, root=ROOT, folders=FOLDERS):
    """{source: text} of the project's netlists (FOLDER/*.spice of each of folders): the files in the tree,
    or as committed at `commit` (git ls-tree and git show). AreaError where there are none or one can't be
    read."""
    texts = {}
    if commit is None:
        for folder in folders:
            for path in sorted(Path(root, folder).glob("*.spice")):
                texts[f"{folder}/{path.name}"] = path.read_text(errors="replace")
    else:
        listed = subprocess.run(["git", "-C", str(root), "ls-tree", "--name-only", commit, *[f"{f}/" for f in folders]],
                                capture_output=True, text=True)
        if listed.returncode != 0:
            raise AreaError(f"the netlists at commit {commit}: {listed.stderr.strip() or 'git ls-tree failed'}")
        for name in sorted(line for line in listed.stdout.splitlines() if line.endswith(".spice")):
            shown = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{name}"], capture_output=True, text=True)
            if shown.returncode != 0:
                raise AreaError(f"{name} at commit {commit}: {shown.stderr.strip() or 'git show failed'}")
            texts[f"{name} at {commit[:12]}"] = shown.stdout
    if not texts:
        raise AreaError(f"no netlists {', '.join(f'{f}/*.spice' for f in folders)}"
                        + (f" at commit {commit}" if commit else ""))
    return texts


def number(token, where):
    """The value of a parameter token key=value as a finite number; AreaError where it is no plain number
    (a unit suffix, an expression, a parameter's name)."""
    key, _, value = token.partition("=")
    if not NUMBER.fullmatch(value):
        raise AreaError(f"{where}: {key}={value!r} is no plain number (the measurement reads no unit suffix, "
                        "expression or parameter)")
    found = float(value)
    if not math.isfinite(found):
        raise AreaError(f"{where}: {key}={value} is not finite")
    return found


def instance(tokens, where):
    """(nodes, its subcircuit's or device's name, {parameter: value}) of an X line."""
    plain = [token for token in tokens[1:] if "=" not in token]
    if not plain:
        raise AreaError(f"{where}: instance {tokens[0]} names no subcircuit")
    keys = [token for token in tokens[1:] if "=" in token]
    if any(token.index("=") == 0 or token.endswith("=") for token in keys):
        raise AreaError(f"{where}: instance {tokens[0]} has a parameter without its name or value")
    if tokens[1:].index(plain[-1]) > len(plain) - 1:
        raise AreaError(f"{where}: instance {tokens[0]}: a node after its parameters")
    params = {}
    for token in keys:
        key = token.split("=", 1)[0]
        if key in params:
            raise AreaError(f"{where}: instance {tokens[0]} gives {key} twice")
        params[key] = number(token, where)
    return plain[:-1], plain[-1], params


def multiplier(params, where, name):
    m = params.get("m", 1.0)
    if m <= 0 or m != int(m):
        raise AreaError(f"{where}: {name}'s m={m:g} is no positive whole number")
    return int(m)


def device_area(kind, params, where, name):
    """A kit device's area (um2) by its kind's rule (the module's docstring), before its m."""
    unknown = sorted(set(params) - TAKEN[kind])
    if unknown:
        raise AreaError(f"{where}: {name} takes {', '.join(unknown)}, which the measurement does not read")
    missing = [key for key in NEEDED[kind] if key not in params]
    if missing:
        raise AreaError(f"{where}: {name} gives no {', '.join(missing)}")
    for key in NEEDED[kind]:
        if params[key] <= 0:
            raise AreaError(f"{where}: {name}'s {key}={params[key]:g} is not positive")
    if kind == "diode":
        return params["area"]
    if kind == "mos":
        nf = params.get("nf", 1.0)
        if nf < 1 or nf != int(nf):
            raise AreaError(f"{where}: {name}'s nf={nf:g} is no whole number of fingers")
        # (W / nf) * L a finger, nf fingers: W * L
        return params["w"] / nf * params["l"] * nf
    return params["w"] * params["l"]


def measure(block, subckts, _open=()):
    """Area of subcircuit `block` in the library `subckts` (library()), every instance expanded with its
    multiplier; AreaError for anything the module's docstring refuses."""
    if block not in subckts:
        raise AreaError(f"no subcircuit {block} in the netlists")
    if block in _open:
        raise AreaError(f"subcircuit {block} instances itself ({' -> '.join(_open + (block,))})")
    found = Area()
    for tokens, where in subckts[block].lines:
        name = tokens[0]
        if name.startswith("x"):
            nodes, model, params = instance(tokens, where)
            times = multiplier(params, where, name)
            if model in KIT_DEVICES:
                kind = KIT_DEVICES[model]
                if len(nodes) != NODES[kind]:
                    raise AreaError(f"{where}: {name} ({model}) has {len(nodes)} nodes, not {NODES[kind]}")
                setattr(found, kind, getattr(found, kind) + times * device_area(kind, params, where, name))
                found.devices += times
            elif model in subckts:
                if set(params) - {"m"}:
                    raise AreaError(f"{where}: {name} gives {model} parameters ({', '.join(sorted(set(params) - {'m'}))}), "
                                    "which the measurement does not evaluate")
                if len(nodes) != len(subckts[model].ports):
                    raise AreaError(f"{where}: {name} has {len(nodes)} nodes, {model} {len(subckts[model].ports)} "
                                    "ports")
                found.add(measure(model, subckts, _open + (block,)), times)
            elif model.startswith("sky130_"):
                raise AreaError(f"{where}: {name} is a {model}, a kit device with no area rule here")
            else:
                raise AreaError(f"{where}: {name} instances {model}, no subcircuit of the netlists and no kit device")
        elif name.startswith(WIRE_LOAD):
            found.wire_loads += 1
        else:
            raise AreaError(f"{where}: element {name} is no kit device (an instance x...) nor an estimated wire "
                            f"load ({WIRE_LOAD}*): the measurement has no area for it")
    return found


def block_areas(blocks, commit=None, root=ROOT):
    """{block: Area} of each block from the project's netlists (netlists(commit))."""
    subckts = library(netlists(commit, root))
    return {block: measure(block.lower(), subckts) for block in blocks}


def figures(block, area):
    """The printed figures of one block (the module's docstring)."""
    found = {f"{block}_device_area_um2": area.total}
    found.update({f"{block}_{kind}_um2": getattr(area, kind) for kind in KINDS})
    found.update({f"{block}_devices": area.devices, f"{block}_wire_loads": area.wire_loads})
    return found


def main(argv=None):
    parser = ngspice.CommandParser(prog="python3 -m celsi.area", description=__doc__.strip().split("\n")[0])
    parser.add_argument("blocks", nargs="+", help="subcircuits of cells/*.spice and lane/*.spice (ser8, sstl_drv, ...)")
    parser.add_argument("--commit", default=None, help="the netlists as committed at COMMIT (default: the tree's)")
    args = parser.parse_args(argv)
    try:
        areas = block_areas(args.blocks, args.commit)
    except (AreaError, OSError) as error:
        return ngspice.refuse("area", error)
    for block, area in areas.items():
        for name, value in figures(block, area).items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
