"""celsi.area: the device area of a block from its schematic, on netlists of known answers (typed in here,
each area worked by hand from the module's rules) and on the project's own cells, and its refusals."""

import subprocess
import sys

import pytest

from celsi import area

# Every kind once, with a multiplier and fingers: by hand, (W / nf) * L * nf * m of each MOSFET, W * L * m of
# each resistor and capacitor, area * m of the diode (um2).
LEAF = """* a leaf of every kind
.subckt leaf a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xp a b vdd vdd sky130_fd_pr__pfet_01v8
+ w=3 l=0.5 m=2
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=10 m=3
xc a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xd vss a sky130_fd_pr__diode_pw2nd_05v5 area=2.5 perim=6.5
cw_a a vss 3f
.ends leaf
"""
LEAF_MOS = 4 / 2 * 0.15 * 2 + 3 * 0.5 * 2            # 0.6 + 3.0 = 3.6
LEAF_RES = 0.35 * 10 * 3                              # 10.5
LEAF_CAP = 10 * 5                                     # 50
LEAF_DIODE = 2.5
LEAF_TOTAL = LEAF_MOS + LEAF_RES + LEAF_CAP + LEAF_DIODE    # 66.6
TOP = LEAF + """.subckt top a b vdd vss
x1 a b vdd vss leaf m=2
x2 b a vdd vss leaf
.ends top
.subckt upper a b vdd vss
xt a b vdd vss top m=4
.ends upper
"""


def measured(text, block):
    return area.measure(block, area.library({"case.spice": text}))


def test_each_kind_by_its_rule():
    leaf = measured(LEAF, "leaf")
    assert leaf.mos == pytest.approx(LEAF_MOS, rel=1e-12)
    assert leaf.res == pytest.approx(LEAF_RES, rel=1e-12)
    assert leaf.cap == pytest.approx(LEAF_CAP, rel=1e-12)
    assert leaf.diode == pytest.approx(LEAF_DIODE, rel=1e-12)
    assert leaf.total == pytest.approx(66.6, rel=1e-12)
    # the pfet's m=2 counts two devices; the resistor's m=3 three
    assert (leaf.devices, leaf.wire_loads) == (1 + 2 + 3 + 1 + 1, 1)


def test_the_fingers_split_w_and_m_multiplies():
    # the kit's W is the fingers' total width: nf=2 of W=4 is the area of nf=1 of W=4 (W * L * nf would be twice)
    one = measured(".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15\n.ends a\n", "a").mos
    two = measured(".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2\n.ends a\n", "a").mos
    four = measured(".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=2\n.ends a\n", "a").mos
    assert one == pytest.approx(0.6, rel=1e-12) and two == pytest.approx(0.6, rel=1e-12)
    assert four == pytest.approx(1.2, rel=1e-12)


def test_subcircuits_expand_with_their_multipliers():
    # top: leaf times 2 and leaf once; upper: top times 4
    top = measured(TOP, "top")
    assert top.total == pytest.approx(3 * LEAF_TOTAL, rel=1e-12) and top.devices == 3 * 8 and top.wire_loads == 3
    upper = measured(TOP, "upper")
    assert upper.total == pytest.approx(12 * LEAF_TOTAL, rel=1e-12) and upper.res == pytest.approx(12 * LEAF_RES)
    assert upper.devices == 96


def test_the_projects_cells_known_answers():
    found = area.block_areas(["rx_term", "ubump_pad", "sstl_drv", "ser8", "ser_retime", "ser_mux4", "tx_bit"])
    # rx_term: three res_high_po 5.73 x 4.015 um
    assert found["rx_term"].total == pytest.approx(3 * 5.73 * 4.015, rel=1e-9) and found["rx_term"].devices == 3
    # ubump_pad: the MIM pad 6.45 x 6.45 um and two ESD diodes of area 13
    assert found["ubump_pad"].cap == pytest.approx(6.45 * 6.45, rel=1e-9)
    assert found["ubump_pad"].diode == pytest.approx(26, rel=1e-9)
    # sstl_drv: its eight MOSFETs' total widths (2 + 5 + 6 + 15 + 18 + 45 + 42 + 135 um) at L 0.15 um (their
    # nf 1 .. 24 split those widths) and its two legs' res_high_po 5.73 x 3.57 and 5.73 x 3.70 um
    assert found["sstl_drv"].mos == pytest.approx(268 * 0.15, rel=1e-9)
    assert found["sstl_drv"].res == pytest.approx(5.73 * (3.57 + 3.70), rel=1e-9)
    # ser_mux4: twelve nfets of 5 um, sixteen of 3 um, twelve pfets of 4 um, four of 8 um, all at 0.15 um
    assert found["ser_mux4"].total == pytest.approx((12 * 5 + 16 * 3 + 12 * 4 + 4 * 8) * 0.15, rel=1e-9)
    # ser8 has no devices of its own: ser_retime and ser_mux4; tx_bit: ser8, sstl_drv and a pad
    assert found["ser8"].total == pytest.approx(found["ser_retime"].total + found["ser_mux4"].total, rel=1e-12)
    assert found["tx_bit"].total == pytest.approx(found["ser8"].total + found["sstl_drv"].total
                                                  + found["ubump_pad"].total, rel=1e-12)


BROKEN = {
    # name: (netlist, block, words the refusal holds)
    "a comment alone": ("\n* only a comment\n", "leaf", ["no subcircuit"]),
    "no .ends": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "a", ["has no .ends"]),
    "an .ends with none open": (".ends a\n", "a", ["no subcircuit open"]),
    "an .ends of another": (".subckt a d\n.ends b\n", "a", [".ends b closes subcircuit a"]),
    "a unit suffix": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=1u l=0.15\n.ends\n", "a",
                      ["w='1u' is no plain number"]),
    "an expression": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w={wn} l=0.15\n.ends\n", "a",
                      ["no plain number"]),
    "no w": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n", "a", ["gives no w"]),
    "a zero l": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0\n.ends\n", "a", ["l=0 is not positive"]),
    "half a finger": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1.5\n.ends\n", "a",
                      ["nf=1.5"]),
    "half a multiplier": (".subckt a p n\nx1 p n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=0.5\n.ends\n", "a", ["m=0.5"]),
    "a parameter not read": (".subckt a p n b\nx1 p n b sky130_fd_pr__res_high_po w=1 l=1 mult=2\n.ends\n", "a",
                             ["takes mult"]),
    "a kit device without a rule": (".subckt a d g s b\nx1 d g s b sky130_fd_pr__nfet_nokit w=1 l=1\n.ends\n", "a",
                                    ["sky130_fd_pr__nfet_nokit", "no area rule"]),
    "an unknown subcircuit": (".subckt a d\nx1 d nokit_cell\n.ends\n", "a", ["nokit_cell", "no subcircuit"]),
    "an M element": (".subckt a d g s b\nm1 d g s b nmos w=1 l=1\n.ends\n", "a", ["element m1", "no area"]),
    "a resistor element": (".subckt a p n\nr1 p n 100\n.ends\n", "a", ["element r1"]),
    "a capacitor that is no wire load": (".subckt a p n\nc1 p n 1f\n.ends\n", "a", ["element c1"]),
    "a node after the parameters": (".subckt a d g s b\nx1 d g w=1 s b sky130_fd_pr__nfet_01v8 l=1\n.ends\n", "a",
                                    ["a node after its parameters"]),
    "the wrong node count": (".subckt a d g s\nx1 d g s sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "a",
                             ["3 nodes, not 4"]),
    "an instance's nodes not its ports": (".subckt a p n\nx1 p n sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n"
                                          ".subckt b p\nx1 p a\n.ends\n", "b", ["1 nodes, a 2 ports"]),
    "a loop": (".subckt a p\nx1 p b\n.ends\n.subckt b p\nx1 p a\n.ends\n", "a", ["instances itself", "a -> b -> a"]),
    "twice": (".subckt a p\n.ends\n.subckt a p\n.ends\n", "a", ["defined twice"]),
    "a device outside any subcircuit": ("x1 p n sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n", "a", ["outside any subcircuit"]),
    "another dot line": (".subckt a p\n.param w=1\n.ends\n", "a", [".param", "does not read"]),
    "no such block": (LEAF, "nokit", ["no subcircuit nokit"]),
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_a_garbled_netlist_or_an_unknown_device_is_refused_never_counted_as_zero(case):
    text, block, words = BROKEN[case]
    with pytest.raises(area.AreaError) as error:
        measured(text, block)
    for word in words:
        assert word in str(error.value), str(error.value)
    assert "\n" not in str(error.value)


def test_an_empty_netlist_or_no_netlists_is_refused(tmp_path):
    with pytest.raises(area.AreaError, match="the netlist is empty"):
        area.library({"case.spice": "  \n"})
    with pytest.raises(area.AreaError, match="no netlists"):
        area.block_areas(["leaf"], root=tmp_path)


def command(*args):
    return subprocess.run([sys.executable, "-m", "celsi.area", *args], cwd=area.ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_the_command_prints_each_blocks_figures_and_refuses_in_one_line():
    done = command("rx_term", "ubump_pad")
    assert done.returncode == 0, done.stderr
    assert "rx_term_device_area_um2 = 69.0178\n" in done.stdout and "ubump_pad_diode_um2 = 26\n" in done.stdout
    assert "rx_term_devices = 3\n" in done.stdout
    for args, words in ((["nokit"], "no subcircuit nokit"), (["rx_term", "--commit", "0" * 40], "at commit")):
        refused = command(*args)
        assert refused.returncode == 1 and refused.stdout == "" and "Traceback" not in refused.stderr
        assert len(refused.stderr.splitlines()) == 1 and refused.stderr.startswith("area: ") and words in refused.stderr
