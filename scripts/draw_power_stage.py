#!/usr/bin/env python3
"""Draw the power stage's capacitor arrays with gdstk, and check them by DRC, LVS and extraction."""

import argparse
import collections
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
}

CONTACT = 0.17
SOURCE_WIDTH = 0.36
GATE_LENGTH = 10.0
PITCH_X = SOURCE_WIDTH + GATE_LENGTH
POLY_END = 0.5
TAP_GAP = 0.2
TAP_HEIGHT = 0.41
TAP_BOTTOM = POLY_END + TAP_GAP
STRIPE_HALF = 1.5
STRIPE_END = TAP_BOTTOM + TAP_HEIGHT / 2
STRAP_GAP = 0.3
BUS_WIDTH = 5.0
BUS_GAP = 0.6
WELL_MARGIN = 1.0
DNW_INSIDE = 1.5
NWELL_OUTSIDE = 0.5
HALF_GAP = 40.0
ARRAY_GAP = 12.0
CAPACITANCE_TOLERANCE = 0.02

Capacitor = collections.namedtuple(
    "Capacitor", "name instance device bias width unit_rows unit_columns units_across units_up deep_well")

# finger rows stay under 28 um because every n-diffusion in a deep n-well needs a p-tap
# within 15 um (LU.2.1). 23.84 um fingers make the schematic's w=74500 exactly in 25 units
# of 5 x 25 fingers
FLYING = Capacitor("power_stage_cap_flying", "xc1", "sky130_fd_pr__nfet_01v8_lvt", 0.4,
                   23.84, 5, 25, 5, 5, True)

# cin and cout have their bottom plates on vss, so they sit in the p-substrate.
# cout is compared strongly inverted, at vload
INPUT = Capacitor("power_stage_cap_in", "xcin", "sky130_fd_pr__nfet_01v8_lvt", 0.4,
                  25.0, 2, 41, 2, 10, False)
OUTPUT = Capacitor("power_stage_cap_out", "xcout", "sky130_fd_pr__nfet_01v8", 1.3,
                   25.0, 6, 23, 5, 4, False)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=LAYERS[layer][1]))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def contact(cell, layers, x, y):
    for layer in layers:
        box(cell, layer, x, y, x + CONTACT, y + CONTACT)


def row_pitch(capacitor):
    return capacitor.width + 2 * TAP_BOTTOM + TAP_HEIGHT


def fingers(capacitor):
    return capacitor.unit_rows * capacitor.unit_columns * capacitor.units_across * capacitor.units_up


def tap_pad(library):
    cell = library.new_cell("power_stage_cap_tap")
    x = (SOURCE_WIDTH - CONTACT) / 2
    y = (TAP_HEIGHT - CONTACT) / 2
    left = x - 1.32
    right = x + 1.0 + CONTACT + 0.32
    box(cell, "tap", left, 0, right, TAP_HEIGHT)
    box(cell, "psdm", left - 0.125, -0.125, right + 0.125, TAP_HEIGHT + 0.125)
    for dx in (-1.0, 0.0, 1.0):
        contact(cell, ("licon", "mcon"), x + dx, y)
    box(cell, "li", x - 1.08, y, x + 1.0 + CONTACT + 0.08, y + CONTACT)
    return cell


def source_strap(library, capacitor, tap):
    cell = library.new_cell(f"{capacitor.name}_source")
    width = capacitor.width
    box(cell, "diff", 0, 0, SOURCE_WIDTH, width)
    box(cell, "nsdm", -0.125, -TAP_BOTTOM + 0.125, SOURCE_WIDTH + 0.125, width + TAP_BOTTOM - 0.125)
    x = (SOURCE_WIDTH - CONTACT) / 2
    centre = SOURCE_WIDTH / 2
    count = int((width - 0.4 - CONTACT) // 1.0) + 1
    first = (width - CONTACT - (count - 1) * 1.0) / 2
    for k in range(count):
        contact(cell, ("licon", "mcon"), x, first + k)
    box(cell, "li", x - 0.08, first - 0.08, x + CONTACT + 0.08, first + (count - 1) + CONTACT + 0.08)

    # every cell encloses its own contacts in met1: magic's drc flagged met1.4 at unit edges
    # where only the neighbouring unit's metal completed the enclosure
    reach = TAP_BOTTOM + TAP_HEIGHT
    box(cell, "met1", centre - STRIPE_HALF, -reach, centre + STRIPE_HALF, width + reach)
    cell.add(gdstk.Reference(tap, (0, width + TAP_BOTTOM)))
    return cell


def gate(library, capacitor):
    # the finger's diffusion takes in both source strips, as magic extracts a device only
    # with its terminals in the same cell
    cell = library.new_cell(f"{capacitor.name}_gate")
    width = capacitor.width
    x0 = SOURCE_WIDTH
    x1 = SOURCE_WIDTH + GATE_LENGTH
    box(cell, "diff", 0, 0, x1 + SOURCE_WIDTH, width)
    box(cell, "nsdm", 0, -TAP_BOTTOM + 0.125, x1 + SOURCE_WIDTH, width + TAP_BOTTOM - 0.125)
    if capacitor.device.endswith("_lvt"):
        box(cell, "lvtn", x0 - 0.18, -0.4, x1 + 0.18, width + 0.4)
    box(cell, "poly", x0, -POLY_END, x1, width + POLY_END)

    # poly contacts at both ends of the finger
    columns = [x0 + 1.84 + 0.5 * k for k in range(13)]
    for y in (width + 0.25, -0.25 - CONTACT):
        for x in columns:
            contact(cell, ("licon", "mcon"), x, y)
        box(cell, "npc", x0, y - 0.1, x1, y + CONTACT + 0.1)
        box(cell, "li", columns[0] - 0.08, y - 0.08, columns[-1] + CONTACT + 0.08, y + CONTACT + 0.08)
        box(cell, "met1", columns[0] - 0.06, y - 0.06, columns[-1] + CONTACT + 0.06, y + CONTACT + 0.06)
    return cell


def capacitor_unit(library, capacitor, tap):
    source = source_strap(library, capacitor, tap)
    finger = gate(library, capacitor)
    cell = library.new_cell(f"{capacitor.name}_unit")
    pitch = row_pitch(capacitor)
    rows = capacitor.unit_rows
    columns = capacitor.unit_columns
    cell.add(gdstk.Reference(source, (0, 0), columns=columns + 1, rows=rows, spacing=(PITCH_X, pitch)))
    cell.add(gdstk.Reference(finger, (0, 0), columns=columns, rows=rows, spacing=(PITCH_X, pitch)))
    cell.add(gdstk.Reference(tap, (0, -TAP_BOTTOM - TAP_HEIGHT), columns=columns + 1, rows=1,
                             spacing=(PITCH_X, pitch)))

    # top-plate straps between the bottom-plate stripes
    centre = SOURCE_WIDTH / 2
    for column in range(columns):
        left = centre + column * PITCH_X + STRIPE_HALF + STRAP_GAP
        right = centre + (column + 1) * PITCH_X - STRIPE_HALF - STRAP_GAP
        box(cell, "met1", left, -STRIPE_END, right, rows * pitch - STRIPE_END)
    return cell


def capacitor_array(library, capacitor, tap):
    unit = capacitor_unit(library, capacitor, tap)
    cell = library.new_cell(capacitor.name)
    pitch = row_pitch(capacitor)
    cell.add(gdstk.Reference(unit, (0, 0), columns=capacitor.units_across, rows=capacitor.units_up,
                             spacing=(capacitor.unit_columns * PITCH_X, capacitor.unit_rows * pitch)))

    columns = capacitor.units_across * capacitor.unit_columns
    right = columns * PITCH_X + SOURCE_WIDTH
    top = capacitor.units_up * capacitor.unit_rows * pitch
    centre = SOURCE_WIDTH / 2

    # buses: bottom plate below the array, top plate above it
    bottom_bus = -STRIPE_END - BUS_GAP
    top_bus = top - STRIPE_END + BUS_GAP
    for column in range(columns + 1):
        stripe = centre + column * PITCH_X
        box(cell, "met1", stripe - STRIPE_HALF, bottom_bus, stripe + STRIPE_HALF, -STRIPE_END)
    for column in range(columns):
        stripe = centre + column * PITCH_X
        box(cell, "met1", stripe + STRIPE_HALF + STRAP_GAP, top - STRIPE_END,
            stripe + PITCH_X - STRIPE_HALF - STRAP_GAP, top_bus)
    bus_left = centre - STRIPE_HALF
    bus_right = right - centre + STRIPE_HALF
    box(cell, "met1", bus_left, bottom_bus - BUS_WIDTH, bus_right, bottom_bus)
    box(cell, "met1", bus_left, top_bus, bus_right, top_bus + BUS_WIDTH)
    label(cell, "met1_label", "bottom", right / 2, bottom_bus - BUS_WIDTH / 2)
    label(cell, "met1_label", "top", right / 2, top_bus + BUS_WIDTH / 2)

    hole = (bus_left - WELL_MARGIN, bottom_bus - BUS_WIDTH - WELL_MARGIN,
            bus_right + WELL_MARGIN, top_bus + BUS_WIDTH + WELL_MARGIN)
    if not capacitor.deep_well:
        return cell, hole, None

    # isolated p-well: deep n-well with an n-well ring and its n-tap
    dnw = (hole[0] - DNW_INSIDE, hole[1] - DNW_INSIDE, hole[2] + DNW_INSIDE, hole[3] + DNW_INSIDE)
    outer = (dnw[0] - NWELL_OUTSIDE, dnw[1] - NWELL_OUTSIDE, dnw[2] + NWELL_OUTSIDE, dnw[3] + NWELL_OUTSIDE)
    box(cell, "dnwell", *dnw)
    ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not",
                         layer=LAYERS["nwell"][0], datatype=LAYERS["nwell"][1])
    cell.add(*ring)
    well_ring(cell, hole, outer)
    return cell, hole, dnw


def well_ring(cell, hole, outer):
    inset = (hole[0] - outer[0]) / 2
    middle = (hole[0] - inset, hole[1] - inset, hole[2] + inset, hole[3] + inset)
    half = 0.205
    sides = [
        (middle[0] - half, middle[1] - half, middle[2] + half, middle[1] + half),
        (middle[0] - half, middle[3] - half, middle[2] + half, middle[3] + half),
        (middle[0] - half, middle[1] - half, middle[0] + half, middle[3] + half),
        (middle[2] - half, middle[1] - half, middle[2] + half, middle[3] + half),
    ]
    for x0, y0, x1, y1 in sides:
        box(cell, "tap", x0, y0, x1, y1)
        box(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        box(cell, "li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    step = 5.0
    for horizontal in (middle[1], middle[3]):
        count = int((middle[2] - middle[0] - 1.0) // step) + 1
        for k in range(count):
            contact(cell, ("licon",), middle[0] + 0.5 + k * step, horizontal - CONTACT / 2)
    for vertical in (middle[0], middle[2]):
        count = int((middle[3] - middle[1] - 1.0) // step) + 1
        for k in range(count):
            contact(cell, ("licon",), vertical - CONTACT / 2, middle[1] + 0.5 + k * step)
    label(cell, "li_label", "well", middle[0], (middle[1] + middle[3]) / 2)


def area(rectangle):
    return (rectangle[2] - rectangle[0]) * (rectangle[3] - rectangle[1])


def perimeter(rectangle):
    return 2 * ((rectangle[2] - rectangle[0]) + (rectangle[3] - rectangle[1]))


MAGIC_DRC = """crashbackups stop
drc euclidean on
drc style drc(full)
drc on
snap internal
gds read {gds}
load {cell}
select top cell
expand
drc check
drc catchup
set count 0
set out [open {report} w]
foreach {{why boxes}} [drc listall why] {{
    puts $out "$why: [llength $boxes]"
    incr count [llength $boxes]
}}
puts $out "total $count"
close $out
quit -noprompt
"""

MAGIC_EXTRACT = """crashbackups stop
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o {netlist}
quit -noprompt
"""

CAPACITANCE_DECK = """drawn {cell} against the schematic's {instance}, {corner}
.lib {models} {corner}
.temp {temp}
.include array_body.spice
vtop top 0 dc {bias} ac 1
vbottom bottom 0 0
vwell well 0 0
vsubstrate vsubs 0 0
xschematic 0 schematic_top 0 0 {schematic}
vschematic schematic_top 0 dc {bias} ac 1
.control
ac lin 1 100k 100k
let drawn = abs(imag(vtop#branch)) / (2 * pi * 100k)
let schematic = abs(imag(vschematic#branch)) / (2 * pi * 100k)
echo "capacitance $&drawn $&schematic"
quit
.endc
.end
"""

MAGIC_LVS = """crashbackups stop
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
port makeall
extract all
ext2spice lvs
ext2spice -o {netlist}
quit -noprompt
"""

REFERENCE = """* {instance} of cells/power_stage.spice
.subckt {cell} {pins}
{instance} bottom top bottom bottom {device}
.ends
"""


def schematic_capacitor(capacitor):
    schematic = ROOT / "cells/power_stage.spice"
    pattern = rf"^{capacitor.instance} (\S+) (\S+) (\S+) (\S+) (\S+ w=\S+ l=\S+)(.*)$"
    found = re.search(pattern, schematic.read_text(), re.M)
    if found is None or len(set(found.group(1, 3, 4))) != 1:
        sys.exit(f"no {capacitor.instance} with drain = source = body in {schematic}")
    return found.group(5), found.group(5) + found.group(6)


def run(command, folder, log):
    if shutil.which(command[0]) is None:
        sys.exit(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed with status {result.returncode}, see {folder / log}")


def magic(script, folder, name):
    (folder / f"{name}.tcl").write_text(script)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}.tcl"], folder, f"{name}.log")


def check_drc(gds):
    folder = gds.parent
    for stale in ("magic_drc.txt", "klayout_drc.lyrdb"):
        (folder / stale).unlink(missing_ok=True)
    magic(MAGIC_DRC.format(gds=gds.name, cell="power_stage", report="magic_drc.txt"), folder, "magic_drc")
    report = (folder / "magic_drc.txt").read_text() if (folder / "magic_drc.txt").exists() else ""
    total = re.search(r"^total (\d+)$", report, re.M)
    if total is None:
        sys.exit(f"no magic drc count in {folder / 'magic_drc.txt'}")
    magic_errors = int(total.group(1))

    # the deck's defaults leave the front-end and back-end rules off
    run(["klayout", "-b", "-rd", f"input={gds.name}", "-rd", "top_cell=power_stage",
         "-rd", "report=klayout_drc.lyrdb", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
         "-rd", "thr=1", "-r", str(KLAYOUT_DECK)], folder, "klayout_drc.log")
    try:
        database = ElementTree.parse(folder / "klayout_drc.lyrdb").getroot()
    except (OSError, ElementTree.ParseError) as error:
        sys.exit(f"no klayout drc report: {error}")
    if database.find("categories") is None:
        sys.exit("klayout drc report has no rule categories")
    klayout_errors = len(database.findall("items/item"))

    print(f"magic drc(full): {magic_errors} errors, {folder / 'magic_drc.txt'}")
    print(f"klayout sky130A_mr.drc: {klayout_errors} errors, {folder / 'klayout_drc.lyrdb'}")
    return magic_errors + klayout_errors == 0


def extract(gds, capacitor):
    folder = gds.parent / "extract" / capacitor.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.spice"):
        stale.unlink()
    magic(MAGIC_EXTRACT.format(gds=f"../../{gds.name}", cell=capacitor.name, netlist="array.spice"),
          folder, "extract")
    netlist = (folder / "array.spice").read_text()
    body = [line for line in netlist.splitlines() if not line.lower().startswith(".end")]
    (folder / "array_body.spice").write_text("\n".join(body) + "\n")
    for line in body:
        if line[:1] in "XC":
            print(line)

    # binning by finger width needs the hsa behaviour, as in the whole-IP runs
    (folder / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\n")
    matched = True
    for corner, temp in (("tt", 27), ("ss", 0)):
        deck = f"capacitance_{corner}.spice"
        (folder / deck).write_text(CAPACITANCE_DECK.format(
            cell=capacitor.name, instance=capacitor.instance, corner=corner, temp=temp, models=MODELS,
            bias=capacitor.bias, schematic=schematic_capacitor(capacitor)[1]))
        run(["ngspice", "-b", deck], folder, f"capacitance_{corner}.log")
        log = (folder / f"capacitance_{corner}.log").read_text()
        found = re.search(r"^capacitance (\S+) (\S+)", log, re.M)
        if found is None:
            sys.exit(f"no capacitance in {folder / f'capacitance_{corner}.log'}")
        drawn, schematic = (float(value) * 1e9 for value in found.groups())
        error = drawn / schematic - 1
        matched = matched and abs(error) <= CAPACITANCE_TOLERANCE
        print(f"{capacitor.name}, {corner}, {temp} C, {capacitor.bias} V: drawn {drawn:.3f} nF, "
              f"schematic {capacitor.instance} {schematic:.3f} nF, {100 * error:+.2f}%")
    return matched


def check_lvs(gds, capacitor):
    folder = gds.parent / "lvs" / capacitor.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("array.spice", "lvs_report.txt"):
        (folder / stale).unlink(missing_ok=True)
    magic(MAGIC_LVS.format(gds=f"../../{gds.name}", cell=capacitor.name, netlist="array.spice"),
          folder, "extract")
    pins = "top bottom well" if capacitor.deep_well else "top bottom"
    (folder / "reference.spice").write_text(REFERENCE.format(
        instance=capacitor.instance, cell=capacitor.name, pins=pins, device=schematic_capacitor(capacitor)[0]))
    run(["netgen", "-batch", "lvs", f"array.spice {capacitor.name}_flat", f"reference.spice {capacitor.name}",
         str(NETGEN_SETUP), "lvs_report.txt"], folder, "netgen.log")

    # netgen exits 0 on a mismatch, so only its report's last verdict counts
    report = folder / "lvs_report.txt"
    text = report.read_text() if report.exists() else ""
    verdicts = re.findall(r"^Final result: (.*)$", text, re.M)
    if not verdicts:
        sys.exit(f"no netgen verdict in {report}")
    matched = verdicts[-1].strip() == "Circuits match uniquely." and "Property errors" not in text
    merged = re.search(r"^\S+ \((\d+)->(\d+)\)", text, re.M)
    devices = f"{merged.group(1)} devices merged into {merged.group(2)}" if merged else "no devices merged"
    print(f"netgen lvs of {capacitor.name} against {capacitor.instance}, {devices}: {verdicts[-1].strip()}",
          report)
    return matched


def main():
    parser = argparse.ArgumentParser(description="draws the power stage's capacitor arrays")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/layout/power_stage.gds")
    parser.add_argument("--drc", action="store_true", help="run magic's and klayout's kit decks")
    parser.add_argument("--extract", action="store_true", help="extract each array and compare its capacitance")
    parser.add_argument("--lvs", action="store_true", help="netgen lvs of each array against its schematic device")
    args = parser.parse_args()

    library = gdstk.Library("power_stage", unit=1e-6, precision=1e-9)
    tap = tap_pad(library)
    flying, hole, dnw = capacitor_array(library, FLYING, tap)
    (left, bottom), (right, top) = flying.bounding_box()
    width = right - left
    height = top - bottom

    # half a on the left, half b its mirror image about the stage's centre line
    stage = library.new_cell("power_stage")
    axis = width + HALF_GAP / 2
    for index in range(2):
        y = index * (height + ARRAY_GAP) - bottom
        stage.add(gdstk.Reference(flying, (-left, y)))
        stage.add(gdstk.Reference(flying, (2 * axis + left, y), x_reflection=True, rotation=math.pi))

    # cin and cout in a row below the halves
    for capacitor, side in ((INPUT, 0), (OUTPUT, 1)):
        array = capacitor_array(library, capacitor, tap)[0]
        (left, bottom), (right, top) = array.bounding_box()
        x = -left if side == 0 else 2 * axis - right
        stage.add(gdstk.Reference(array, (x, -ARRAY_GAP - top)))

    out = args.out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)

    (left, bottom), (right, top) = stage.bounding_box()
    units = 0
    for capacitor, count in ((FLYING, 4), (INPUT, 1), (OUTPUT, 1)):
        each = capacitor.units_across * capacitor.units_up
        units += count * each
        total = fingers(capacitor) * capacitor.width
        print(f"{capacitor.name}: {each} units of {capacitor.unit_rows} x {capacitor.unit_columns} fingers, "
              f"{capacitor.device} w = {total:.1f} um in fingers of {capacitor.width} um, l = {GATE_LENGTH} um")
    print(f"capacitor units in the stage {units}")
    print(f"flying capacitor p-well {area(hole) * 1e-6:.4f} mm2, {perimeter(hole) * 1e-3:.4f} mm")
    print(f"flying capacitor deep n-well {area(dnw) * 1e-6:.4f} mm2, {perimeter(dnw) * 1e-3:.4f} mm")
    print(f"flying capacitor array {width:.2f} x {height:.2f} um")
    print(f"stage {right - left:.2f} x {top - bottom:.2f} um")
    print(f"wrote {out}")

    failed = []
    for capacitor in (FLYING, INPUT, OUTPUT) if args.extract else ():
        if not extract(out, capacitor):
            failed.append(f"capacitance of {capacitor.name}")
    for capacitor in (FLYING, INPUT, OUTPUT) if args.lvs else ():
        if not check_lvs(out, capacitor):
            failed.append(f"lvs of {capacitor.name}")
    if args.drc and not check_drc(out):
        failed.append("drc")
    if failed:
        sys.exit(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
