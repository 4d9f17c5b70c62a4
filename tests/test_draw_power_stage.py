import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import draw_power_stage as draw  # noqa: E402


SMALL = """\
* two inverters of a parameterised cell and an estimated capacitor

.subckt stage_small a y vdd vss
x1 a mid vdd vss small_inv wn=1 wp=2
x2 mid y vdd vss small_inv wn=4
+ wp=8
cmid mid vss 1f
.ends stage_small

.subckt small_inv in out vdd vss wn=1 wp=2
xmp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
.ends small_inv
"""


@pytest.fixture
def small(monkeypatch, tmp_path):
    monkeypatch.setattr(draw, "TOP", "stage_small")
    (tmp_path / "stage_small.spice").write_text(SMALL)
    return draw.read_netlist(tmp_path / "stage_small.spice")


def flat(netlist):
    return draw.reference_netlist(netlist, "stage_small", {port: port for port in netlist["stage_small"].ports},
                                  {}, "", [])


# netlist

def test_reader_joins_continuations_and_keeps_ideal_elements(small):
    elements = small["stage_small"].elements
    assert [element.name for element in elements] == ["x1", "x2", "cmid"]
    assert elements[1].values == {"wn": "4", "wp": "8"}
    assert elements[2].model == ""


def test_flattened_sizes_follow_each_instance(small):
    assert flat(small) == [
        "x1_xmp mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35",
        "x1_xmn mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "x2_xmp y mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35",
        "x2_xmn y mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15",
    ]


def test_defaults_fill_missing_parameters():
    subcircuit = draw.Subcircuit("cell", ["a"], {"wn": "1", "wp": "2"}, [])
    element = draw.Element("x1", ["n"], "cell", {"wp": "{2 * k}"})
    assert draw.child_scope(subcircuit, element, {"k": 3.0}) == {"wn": 1.0, "wp": 6.0}


def test_missing_top_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n.subckt other a\n.ends other\n")
    with pytest.raises(SystemExit):
        draw.read_netlist(netlist)


def test_power_stage_flattens_to_its_kit_devices():
    netlist = draw.read_netlist(draw.SCHEMATIC)
    devices = draw.reference_netlist(netlist, draw.TOP, {port: port for port in netlist[draw.TOP].ports}, {}, "", [])
    assert all(" sky130_fd_pr__" in line for line in devices)
    assert sum(line.startswith("xhalfa_") for line in devices) == sum(line.startswith("xhalfb_") for line in devices)
    assert sum("res_high_po_0p35 l=4000" in line for line in devices) >= 4


# drawing

def test_fingers_stay_on_the_grid():
    assert draw.finger_count(250, 10) == 25
    assert draw.finger_count(0.42, 10) == 1
    count = draw.finger_count(2750, 50)
    assert count >= 55 and abs(2750 / count / draw.GRID - round(2750 / count / draw.GRID)) < 1e-6


def test_transistor_pins_alternate_source_and_drain():
    library = gdstk.Library()
    part = draw.transistor(library, "sky130_fd_pr__nfet_01v8", 40.0, 0.15)
    roles = [pin.role for pin in part.pins]
    assert roles == ["s", "d", "s", "d", "s", "g", "b"]
    xs = sorted(pin.x for pin in part.pins)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= draw.PIN + 0.14


def test_top_block_is_labelled(small):
    del small["stage_small"].elements[2]
    library = gdstk.Library()
    part = draw.Stage(library, small).block("stage_small", {})
    assert part.pins == []
    assert {text.text for text in part.cell.labels} == {"a", "y", "vdd", "vss"}
    assert len({cell.name for cell in library.cells}) == len(library.cells)


def test_ideal_element_in_the_drawn_cell_fails(small):
    with pytest.raises(SystemExit, match="stage_small.cmid"):
        draw.Stage(gdstk.Library(), small).block("stage_small", {})


def test_drawn_core_brings_out_plates_and_wells():
    netlist = draw.read_netlist(draw.SCHEMATIC)
    ports = netlist[draw.TOP].ports
    assert {"c1ba", "c2ba", "c1bb", "c2bb", "c1wa", "c2wa", "c1wb", "c2wb"} <= set(ports)
    assert not any(not element.model for element in netlist[draw.TOP].elements)
    assert [element.model for element in netlist["power_stage"].elements].count(draw.TOP) == 1



# extraction

EXTRACTED = """\
.subckt stage_small a y vss
X0 a n1 vss sky130_fd_pr__res_high_po_0p35 l=50
X1 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=50
X2 y n2 vss sky130_fd_pr__res_high_po_0p35 l=25
X3 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 n1 vss 2f
C1 n2 a 1.5f
.ends stage_small
"""


def test_segment_strings_become_one_resistor():
    lines = draw.joined_resistors(EXTRACTED, ["a", "y", "vss"]).splitlines()
    assert [line for line in lines if line.startswith("Xr")] == ["Xr0 a y vss sky130_fd_pr__res_high_po_0p35 l=125"]
    assert not any(" n1 " in line or " n2 " in line for line in lines)
    halves = sorted(line for line in lines if line.startswith("C"))
    assert halves == ["C0_0 a vss 1e-15", "C0_1 y vss 1e-15", "C1_1 y a 7.5e-16"]


def test_segment_on_a_port_is_kept_whole():
    text = EXTRACTED.replace("X3 y a", "X3 n1 a")
    lines = draw.joined_resistors(text, ["a", "y", "vss"]).splitlines()
    assert sorted(line for line in lines if line.startswith("Xr")) == [
        "Xr0 a n1 vss sky130_fd_pr__res_high_po_0p35 l=50", "Xr1 n1 y vss sky130_fd_pr__res_high_po_0p35 l=75"]


PROBED = """\
.subckt stage_small a y vss
xrsense a mid vss sky130_fd_pr__res_high_po w=10 l=1.5
xrload mid y vss sky130_fd_pr__res_high_po_0p35 l=50
.ends stage_small
"""


def test_probed_resistor_gets_its_schematic_name_and_direction(monkeypatch, tmp_path):
    monkeypatch.setattr(draw, "TOP", "stage_small")
    monkeypatch.setattr(draw, "PROBED", ("xrsense",))
    (tmp_path / "stage_small.spice").write_text(PROBED)
    top = draw.read_netlist(tmp_path / "stage_small.spice")["stage_small"]
    extracted = ("X0 y a_5# vss sky130_fd_pr__res_high_po_0p35 l=50\n"
                 "X1 a_5# a vss sky130_fd_pr__res_high_po w=10 l=1.5\n")
    lines = draw.probed_names(extracted, top).splitlines()
    assert lines == ["X0 y a_5# vss sky130_fd_pr__res_high_po_0p35 l=50",
                     "Xrsense a a_5# vss sky130_fd_pr__res_high_po w=10 l=1.5"]


def test_probed_resistor_missing_from_the_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(draw, "TOP", "stage_small")
    monkeypatch.setattr(draw, "PROBED", ("xrsense",))
    (tmp_path / "stage_small.spice").write_text(PROBED)
    top = draw.read_netlist(tmp_path / "stage_small.spice")["stage_small"]
    with pytest.raises(SystemExit, match="0 extracted devices"):
        draw.probed_names("X1 a_5# a vss sky130_fd_pr__res_high_po w=10 l=3\n", top)


def test_capacitors_sorted_whatever_order_magic_writes():
    first = ".subckt s a b\nX0 a b x\nC0 b a 2f\nC1 a vss 1f $ **FLOATING\nC2 a b 3f\n.ends\n"
    second = ".subckt s a b\nX0 a b x\nC0 a b 3f\nC1 b a 2f\nC2 a vss 1f $ **FLOATING\n.ends\n"
    assert draw.ordered_capacitors(first) == draw.ordered_capacitors(second)
    assert draw.ordered_capacitors(first).splitlines()[2:5] == ["C0 a b 3f", "C1 a vss 1f $ **FLOATING", "C2 b a 2f"]


def test_capacitors_in_two_blocks_fail():
    with pytest.raises(SystemExit):
        draw.ordered_capacitors("C0 a b 1f\nX0 a b x\nC1 a b 2f\n")
