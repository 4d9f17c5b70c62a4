#!/usr/bin/env python3
"""Draw the power stage's core of cells/power_stage.spice with gdstk, and check it by DRC, LVS and extraction."""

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
SCHEMATIC = ROOT / "cells/power_stage.spice"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
KLAYOUT_LAYERS = PDK / "libs.tech/klayout/tech/sky130A.lyp"
MODELS = PDK / "libs.tech/combined/sky130.lib.spice"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"

TOP = "power_stage_core"
# devices that the testbenches probe by their schematic names
PROBED = ("xrhi",)
HALF = "power_stage_half"

# the kit's mos capacitor has no terminal for its deep n-well, so each flying capacitor's well net is named here
DEEP_WELLS = {"xc1": "c1w", "xc2": "c2w"}

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
}

GRID = 0.005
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
CAPACITANCE_TOLERANCE = 0.02

# switches and drivers; mcon spacing (0.19 um) sets the contact pitch
CONTACT_PITCH = 0.36
DIFFUSION_GAP = 0.33
WIDEST_FINGER = 10.0
PIN = 0.3
PLATE_PIN = 2.0
PLATE_PINS = 4

# poly resistors, cut into straight segments that netgen joins in series
RESISTOR_HEAD = 2.08
RESISTOR_SLOT = 2.0
RESISTOR_SPACE = 0.5
LONGEST_SEGMENT = 50.0

# routing channel under each row: one met3 track a net, met2 straps up to the pins
TRACK = 0.6
TRACK_PITCH = 1.2
PORT_PITCH = 1.0
MARGIN = 1.5
DEEP_WELL_MARGIN = 6.0

Capacitor = collections.namedtuple(
    "Capacitor", "name instance device bias width unit_rows unit_columns units_across units_up deep_well")
Part = collections.namedtuple("Part", "cell pins width height margin")
Pin = collections.namedtuple("Pin", "role x width")
Element = collections.namedtuple("Element", "name nets model values")
Subcircuit = collections.namedtuple("Subcircuit", "name ports defaults elements")

# finger rows stay under 28 um because every n-diffusion in a deep n-well needs a p-tap
# within 15 um (LU.2.1). 23.84 um fingers make the schematic's w=74500 exactly in 25 units
# of 5 x 25 fingers
FLYING = Capacitor("power_stage_cap_flying", "xc1", "sky130_fd_pr__nfet_01v8_lvt", 0.4,
                   23.84, 5, 25, 5, 5, True)

# cin, cout and the rail capacitor have their bottom plates on vss, so they sit in the p-substrate.
# cout is compared strongly inverted, at vload, and the rail capacitor at vhi
INPUT = Capacitor("power_stage_cap_in", "xcin", "sky130_fd_pr__nfet_01v8_lvt", 0.4,
                  25.0, 2, 41, 2, 10, False)
OUTPUT = Capacitor("power_stage_cap_out", "xcout", "sky130_fd_pr__nfet_01v8", 1.3,
                   25.0, 6, 23, 5, 4, False)
RAIL = Capacitor("power_stage_cap_rail", "xhicap", "sky130_fd_pr__nfet_01v8", 1.3,
                 25.0, 1, 25, 1, 1, False)
CAPACITORS = (FLYING, INPUT, OUTPUT, RAIL)


def snap(value):
    return round(value / GRID) * GRID


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LAYERS[layer][1]))


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x, y, x + size, y + size)


def contact(cell, layers, x, y):
    for layer in layers:
        square(cell, layer, x, y, CONTACT)


def via_row(cell, layer, size, space, x, y, width):
    """Vias of one size, centred on (x, y), as many as fit across width."""
    count = max(1, int((width - size) // (size + space)) + 1)
    span = (count - 1) * (size + space) + size
    for k in range(count):
        square(cell, layer, x - span / 2 + k * (size + space), y - size / 2, size)


def name_of(*values):
    return "_".join(f"{value:g}".replace(".", "p") if isinstance(value, float) else str(value) for value in values)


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
    cell = library.new_cell(f"{capacitor.name}_body")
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
    buses = {"bottom": (bus_left, bottom_bus - BUS_WIDTH, bus_right, bottom_bus),
             "top": (bus_left, top_bus, bus_right, top_bus + BUS_WIDTH)}

    hole = (bus_left - WELL_MARGIN, bottom_bus - BUS_WIDTH - WELL_MARGIN,
            bus_right + WELL_MARGIN, top_bus + BUS_WIDTH + WELL_MARGIN)
    if not capacitor.deep_well:
        return cell, hole, None, buses

    # isolated p-well: deep n-well with an n-well ring and its n-tap
    dnw = (hole[0] - DNW_INSIDE, hole[1] - DNW_INSIDE, hole[2] + DNW_INSIDE, hole[3] + DNW_INSIDE)
    outer = (dnw[0] - NWELL_OUTSIDE, dnw[1] - NWELL_OUTSIDE, dnw[2] + NWELL_OUTSIDE, dnw[3] + NWELL_OUTSIDE)
    box(cell, "dnwell", *dnw)
    ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(hole[:2], hole[2:]), "not",
                         layer=LAYERS["nwell"][0], datatype=LAYERS["nwell"][1])
    cell.add(*ring)
    buses["well"] = well_ring(cell, hole, outer)
    return cell, hole, dnw, buses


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
    return middle


def area(rectangle):
    return (rectangle[2] - rectangle[0]) * (rectangle[3] - rectangle[1])


def perimeter(rectangle):
    return 2 * ((rectangle[2] - rectangle[0]) + (rectangle[3] - rectangle[1]))


def array_parts(library, capacitor, tap):
    """The unlabelled array with its pins for the stage, and a labelled copy for its own checks."""
    body, hole, dnw, buses = capacitor_array(library, capacitor, tap)
    (left, low), (right, high) = body.bounding_box()
    dx, dy = snap(-left), snap(1.0 - low)
    part = library.new_cell(f"{capacitor.name}_part")
    part.add(gdstk.Reference(body, (dx, dy)))
    pins = []

    # plate pins in met2, the top plate's run over the array
    x0, _, x1, _ = buses["bottom"]
    step = (x1 - x0) / PLATE_PINS
    for role, offset in (("bottom", 0.25), ("top", 0.75)):
        bus_x0, bus_y0, bus_x1, bus_y1 = buses[role]
        for k in range(PLATE_PINS):
            x = snap(dx + x0 + (k + offset) * step)
            box(part, "met2", x - PLATE_PIN / 2, 0, x + PLATE_PIN / 2, dy + bus_y1 - 0.3)
            for row in range(int((bus_y1 - bus_y0 - 1.0) // 0.4)):
                via_row(part, "via1", 0.15, 0.17, x, dy + bus_y0 + 0.6 + row * 0.4, PLATE_PIN - 0.2)
            pins.append(Pin(role, x, PLATE_PIN))
    if capacitor.deep_well:
        ring_x0, ring_y0 = buses["well"][:2]
        x, y = snap(dx + ring_x0 + 3.0), snap(dy + ring_y0)
        square(part, "mcon", x - CONTACT / 2, y - CONTACT / 2, CONTACT)
        box(part, "met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        square(part, "via1", x - 0.075, y - 0.075, 0.15)
        box(part, "met2", x - PIN / 2, 0, x + PIN / 2, y + 0.16)
        pins.append(Pin("well", x, PIN))

    check = library.new_cell(capacitor.name)
    check.add(gdstk.Reference(body))
    for role in ("bottom", "top"):
        bus_x0, bus_y0, bus_x1, bus_y1 = buses[role]
        label(check, "met1_label", role, (bus_x0 + bus_x1) / 2, (bus_y0 + bus_y1) / 2)
    if capacitor.deep_well:
        middle = buses["well"]
        label(check, "li_label", "well", middle[0], (middle[1] + middle[3]) / 2)
    margin = DEEP_WELL_MARGIN if capacitor.deep_well else 3.0
    return Part(part, pins, snap(right - left), snap(high - low + 1.0), margin), check, hole, dnw


def finger_count(width, widest):
    count = math.ceil(width / widest - 1e-9)
    while abs(width / count / GRID - round(width / count / GRID)) > 1e-6:
        count += 1
    return count


def transistor(library, model, width, length):
    """Fingers side by side, gate bar and body tap above, every terminal brought down to a met2 pin."""
    count = finger_count(width, WIDEST_FINGER)
    finger = width / count
    pitch = length + DIFFUSION_GAP
    pfet = "pfet" in model
    cell = library.new_cell(name_of(model.removeprefix("sky130_fd_pr__"), "w", width, "l", length))
    body_x, gate_x, left, bottom = 0.5, 1.3, 2.0, 1.2
    right = left + count * length + (count + 1) * DIFFUSION_GAP
    top = bottom + finger
    box(cell, "diff", left, bottom, right, top)
    box(cell, "psdm" if pfet else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if model.endswith("_lvt"):
        box(cell, "lvtn", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)

    # source and drain stripes
    pins = []
    rows = max(1, int((finger - 0.12 - CONTACT) // CONTACT_PITCH) + 1)
    span = (rows - 1) * CONTACT_PITCH + CONTACT
    first = snap(bottom + (finger - span) / 2)
    for k in range(count + 1):
        centre = left + DIFFUSION_GAP / 2 + k * pitch
        for row in range(rows):
            contact(cell, ("licon", "mcon"), centre - CONTACT / 2, first + row * CONTACT_PITCH)
        box(cell, "li", centre - CONTACT / 2, first - 0.1, centre + CONTACT / 2, first + span + 0.1)
        box(cell, "met1", centre - 0.115, 0.3, centre + 0.115, first + span + 0.06)
        box(cell, "met1", centre - 0.13, 0.3, centre + 0.13, 0.66)
        box(cell, "via1", centre - 0.075, 0.405, centre + 0.075, 0.555)
        box(cell, "met2", centre - PIN / 2, 0, centre + PIN / 2, 0.64)
        pins.append(Pin("d" if k % 2 else "s", snap(centre), PIN))

    # fingers joined by a poly bar
    bar = top + 0.3
    for k in range(count):
        x = left + DIFFUSION_GAP + k * pitch
        box(cell, "poly", x, bottom - 0.13, x + length, bar + 0.33)
    bar_left, bar_right = left + DIFFUSION_GAP, right - DIFFUSION_GAP
    if bar_right - bar_left < 0.33:
        middle = (bar_left + bar_right) / 2
        bar_left, bar_right = middle - 0.165, middle + 0.165
    box(cell, "poly", bar_left, bar, bar_right, bar + 0.33)
    columns = max(1, int((bar_right - bar_left - 0.16 - CONTACT) // CONTACT_PITCH) + 1)
    span = (columns - 1) * CONTACT_PITCH + CONTACT
    start, y = snap((bar_left + bar_right - span) / 2), snap(bar + 0.08)
    for column in range(columns):
        contact(cell, ("licon", "mcon"), start + column * CONTACT_PITCH, y)
    box(cell, "npc", start - 0.1, y - 0.1, start + span + 0.1, y + CONTACT + 0.1)
    box(cell, "li", start - 0.08, y, start + span + 0.08, y + CONTACT)
    box(cell, "met1", gate_x - 0.16, y - 0.06, start + span + 0.06, y + 0.23)
    box(cell, "via1", gate_x - 0.075, y + 0.01, gate_x + 0.075, y + 0.16)
    box(cell, "met2", gate_x - PIN / 2, 0, gate_x + PIN / 2, y + 0.245)
    pins.append(Pin("g", gate_x, PIN))

    # body tap, in an n-well of its own for a pfet
    tap = snap(bar + 0.63)
    tap_left = body_x - 0.3
    box(cell, "tap", tap_left, tap, right, tap + TAP_HEIGHT)
    box(cell, "nsdm" if pfet else "psdm", tap_left - 0.125, tap - 0.125, right + 0.125, tap + TAP_HEIGHT + 0.125)
    columns = max(1, int((right - tap_left - 0.24 - CONTACT) // 0.5) + 1)
    y = tap + 0.12
    for column in range(columns):
        contact(cell, ("licon", "mcon"), tap_left + 0.12 + column * 0.5, y)
    end = tap_left + 0.12 + (columns - 1) * 0.5 + CONTACT
    box(cell, "li", tap_left + 0.04, y, end + 0.08, y + CONTACT)
    box(cell, "met1", tap_left + 0.06, y - 0.06, end + 0.06, y + 0.23)
    box(cell, "via1", body_x - 0.075, y + 0.01, body_x + 0.075, y + 0.16)
    box(cell, "met2", body_x - PIN / 2, 0, body_x + PIN / 2, y + 0.245)
    pins.append(Pin("b", body_x, PIN))
    height = tap + TAP_HEIGHT + 0.3
    if pfet:
        box(cell, "nwell", 0, bottom - 0.5, right + 0.5, height)
    return Part(cell, pins, snap(right + 0.5), snap(height), MARGIN)


def resistor(library, width, length):
    """res_high_po as a serpentine of straight segments joined in li."""
    # an even count puts both ends at the bottom
    count = finger_count(length, LONGEST_SEGMENT)
    while count > 1 and (count % 2 or abs(length / count / GRID - round(length / count / GRID)) > 1e-6):
        count += 1
    segment = length / count
    pitch = width + RESISTOR_SPACE
    cell = library.new_cell(name_of("res_high_po", "w", width, "l", length))
    bottom = 1.2
    poly_top = bottom + segment + 2 * RESISTOR_HEAD
    slots = max(1, int((width - 0.16 - 0.19) // 0.5) + 1)
    span = (slots - 1) * 0.5 + 0.19
    heads = (bottom + 0.08, poly_top - 0.08 - RESISTOR_SLOT)
    for k in range(count):
        x = 1.0 + k * pitch
        box(cell, "poly", x, bottom, x + width, poly_top)
        box(cell, "polyres", x, bottom + RESISTOR_HEAD, x + width, poly_top - RESISTOR_HEAD)
        for y in heads:
            for slot in range(slots):
                box(cell, "licon", x + (width - span) / 2 + slot * 0.5, y, x + (width - span) / 2 + slot * 0.5 + 0.19,
                    y + RESISTOR_SLOT)
            box(cell, "li", x, y - 0.08, x + width, y + RESISTOR_SLOT + 0.08)
        if k + 1 < count:
            y = heads[1] if k % 2 == 0 else heads[0]
            box(cell, "li", x, y - 0.08, x + pitch + width, y + RESISTOR_SLOT + 0.08)
    right = 1.0 + (count - 1) * pitch + width
    box(cell, "rpm", 0.8, bottom - 0.2, right + 0.2, poly_top + 0.2)
    box(cell, "psdm", 0.8, bottom - 0.2, right + 0.2, poly_top + 0.2)
    box(cell, "npc", 0.9, bottom - 0.1, right + 0.1, poly_top + 0.1)

    # ends: bottom heads, or the top head through a strap beside a single segment
    pins = []
    for role, x in (("p", 1.0 + width / 2), ("n", right - width / 2)):
        if role == "n" and count == 1:
            strap = right + 0.8
            y = poly_top - 1.2
            square(cell, "mcon", x - CONTACT / 2, y + 0.115, CONTACT)
            box(cell, "met1", x - 0.16, y, strap + 0.16, y + 0.4)
            box(cell, "via1", strap - 0.075, y + 0.125, strap + 0.075, y + 0.275)
            box(cell, "met2", strap - PIN / 2, 0, strap + PIN / 2, y + 0.36)
            pins.append(Pin(role, snap(strap), PIN))
            right = strap + PIN / 2
            continue
        for y in (0.5, 0.9, 1.3):
            square(cell, "mcon", x - CONTACT / 2, bottom + y, CONTACT)
        box(cell, "met1", x - 0.16, bottom + 0.3, x + 0.16, bottom + 1.9)
        box(cell, "via1", x - 0.075, bottom + 0.5, x + 0.075, bottom + 0.65)
        box(cell, "met2", x - PIN / 2, 0, x + PIN / 2, bottom + 0.735)
        pins.append(Pin(role, snap(x), PIN))
    return Part(cell, pins, snap(right + 0.7), snap(poly_top + 0.2), MARGIN)


def read_netlist(path):
    lines = []
    for line in path.read_text().lower().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word],
                                 dict(word.split("=", 1) for word in words[2:] if "=" in word), [])
            subcircuits[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif current is None or words[0].startswith("."):
            continue
        elif words[0][0] != "x":
            current.elements.append(Element(words[0], words[1:3], "", {}))
        else:
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.elements.append(Element(words[0], nets[:-1], nets[-1], values))
    if TOP not in subcircuits:
        sys.exit(f"no .subckt {TOP} in {path}")
    return subcircuits


def evaluate(text, scope):
    expression = re.sub(r"(?<![\w.])[a-z_]\w*", lambda name: repr(scope[name[0]]), text.strip("{}'"))
    return float(eval(expression, {"__builtins__": {}}))


def child_scope(subcircuit, element, scope):
    values = {key: evaluate(text, {}) for key, text in subcircuit.defaults.items()}
    values.update({key: evaluate(text, scope) for key, text in element.values.items()})
    return values


def array_of(element, scope):
    """The array drawn for a mos capacitor (drain, source and body joined) of one of the arrays' sizes."""
    if not element.model.startswith("sky130_fd_pr__nfet") or len(set(element.nets[:1] + element.nets[2:])) != 1:
        return None
    width = evaluate(element.values["w"], scope)
    for capacitor in CAPACITORS:
        if capacitor.device == element.model and abs(fingers(capacitor) * capacitor.width - width) < 1e-6 * width:
            return capacitor
    return None


class Stage:
    """Every block of the netlist drawn as a row of its parts over a routing channel."""

    def __init__(self, library, netlist):
        self.library, self.netlist = library, netlist
        self.parts, self.checks = {}, {}
        self.tap = tap_pad(library)

    def kit_part(self, element, scope):
        width, length = (evaluate(element.values[key], scope) for key in ("w", "l"))
        if "res_" in element.model:
            key = ("res", width, length)
            if key not in self.parts:
                self.parts[key] = resistor(self.library, width, length)
            return self.parts[key]
        key = (element.model, width, length)
        if key not in self.parts:
            self.parts[key] = transistor(self.library, element.model, width, length)
        return self.parts[key]

    def capacitor_part(self, capacitor):
        if capacitor.name not in self.parts:
            part, check, hole, dnw = array_parts(self.library, capacitor, self.tap)
            self.parts[capacitor.name] = part
            self.checks[capacitor.name] = (check, hole, dnw)
        return self.parts[capacitor.name]

    def block(self, name, scope):
        key = (name, tuple(sorted(scope.items())))
        if key in self.parts:
            return self.parts[key]
        subcircuit = self.netlist[name]
        children = []
        for element in subcircuit.elements:
            if not element.model:
                sys.exit(f"{name}.{element.name} is an ideal element, which the drawn cell can't hold")
            elif element.model in self.netlist:
                child = self.netlist[element.model]
                part = self.block(element.model, child_scope(child, element, scope))
                children.append((element, part, dict(zip(child.ports, element.nets))))
            elif capacitor := array_of(element, scope):
                roles = {"bottom": element.nets[0], "top": element.nets[1]}
                if capacitor.deep_well:
                    if DEEP_WELLS.get(element.name) not in subcircuit.ports:
                        sys.exit(f"{name} has no port for the deep n-well of {element.name}")
                    roles["well"] = DEEP_WELLS[element.name]
                children.append((element, self.capacitor_part(capacitor), roles))
            elif element.model.startswith("sky130_fd_pr__"):
                roles = dict(zip(("d", "g", "s", "b") if "fet" in element.model else ("p", "n"), element.nets))
                children.append((element, self.kit_part(element, scope), roles))
            else:
                sys.exit(f"{name}.{element.name} uses {element.model}, which is neither a subcircuit nor a kit device")

        # the halves at both ends of the row, b mirrored so that their bottom plates match
        halves = [child for child in children if child[0].model == HALF]
        order = [(child, False) for child in children if child[0].model != HALF]
        if halves:
            order = [(halves[0], False), *order, *((half, True) for half in halves[1:])]
        cell_name = name if not scope else name_of(name, *(value for item in sorted(scope.items()) for value in item))
        part = self.row(cell_name, order, subcircuit.ports, name == TOP)
        self.parts[key] = part
        return part

    def row(self, name, order, ports, top):
        cell = self.library.new_cell(name)
        taps = collections.defaultdict(list)
        placed = []
        x, previous = 0.0, 0.0
        for (element, part, roles), mirrored in order:
            x = snap(x + previous + part.margin)
            placed.append((part, x, mirrored))
            for pin in part.pins:
                if pin.role in roles:
                    taps[roles[pin.role]].append((snap(x + part.width - pin.x if mirrored else x + pin.x), pin.width))
            x, previous = x + part.width, part.margin
        x += previous

        nets = list(taps)
        exported = [] if top else [port for port in ports if port in taps]
        base = snap(2.0 + (len(nets) - 1) * TRACK_PITCH)
        for part, x0, mirrored in placed:
            if mirrored:
                cell.add(gdstk.Reference(part.cell, (snap(x0 + part.width), base), rotation=math.pi, x_reflection=True))
            else:
                cell.add(gdstk.Reference(part.cell, (x0, base)))

        # ports leave at the right-hand end, below the channel
        pins = [Pin(port, snap(x + index * PORT_PITCH), PIN) for index, port in enumerate(exported)]

        # channel
        for index, net in enumerate(nets):
            y = snap(base - 1.0 - index * TRACK_PITCH)
            ends = [x0 for x0, _ in taps[net]]
            for tap_x, width in taps[net]:
                box(cell, "met2", tap_x - width / 2, y - TRACK / 2, tap_x + width / 2, base)
                via_row(cell, "via2", 0.2, 0.2, tap_x, y, width - 0.08)
            for pin in pins:
                if pin.role == net:
                    box(cell, "met2", pin.x - PIN / 2, 0, pin.x + PIN / 2, y + TRACK / 2)
                    via_row(cell, "via2", 0.2, 0.2, pin.x, y, PIN - 0.08)
                    ends.append(pin.x)
            box(cell, "met3", min(ends) - 1.0, y - TRACK / 2, max(ends) + 1.0, y + TRACK / 2)
            if top and net in ports:
                label(cell, "met3_label", net, min(ends) - 0.5, y)
        (_, _), (right, height) = cell.bounding_box()
        return Part(cell, pins, snap(right), snap(height), MARGIN)


# magic names a res_high_po of one of the kit's fixed widths by that width, and gives it no w
FIXED_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def reference_netlist(netlist, name, nets, scope, prefix, lines):
    """The schematic flattened to kit devices and their sizes, as netgen compares them."""
    for element in netlist[name].elements:
        local = [nets.get(net, f"{prefix}{net}") for net in element.nets]

        # ideal elements have nothing drawn
        if not element.model:
            continue
        if element.model in netlist:
            child = netlist[element.model]
            reference_netlist(netlist, element.model, dict(zip(child.ports, local)),
                              child_scope(child, element, scope), f"{prefix}{element.name}_", lines)
        else:
            width, length = (evaluate(element.values[key], scope) for key in ("w", "l"))
            size = f"{element.model} w={width:g} l={length:g}"
            if element.model == "sky130_fd_pr__res_high_po" and width in FIXED_WIDTHS:
                size = f"{element.model}_{FIXED_WIDTHS[width]} l={length:g}"
            lines.append(f"{prefix}{element.name} {' '.join(local)} {size}")
    return lines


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

# ports make the .subckt line; ext2spice lvs would drop the capacitors. capacitors under 1 ff
# are left out: the 3,600 of them (0.4 pf of the stage's 641 pf) doubled the stage testbench's
# run time
MAGIC_STAGE_EXTRACT = """crashbackups stop
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
port makeall
extract no resistance
extract all
ext2spice format ngspice
ext2spice cthresh 1
ext2spice merge aggressive
ext2spice subcircuit top on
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
    schematic = SCHEMATIC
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
    magic(MAGIC_DRC.format(gds=gds.name, cell=TOP, report="magic_drc.txt"), folder, "magic_drc")
    report = (folder / "magic_drc.txt").read_text() if (folder / "magic_drc.txt").exists() else ""
    total = re.search(r"^total (\d+)$", report, re.M)
    if total is None:
        sys.exit(f"no magic drc count in {folder / 'magic_drc.txt'}")
    magic_errors = int(total.group(1))

    # the deck's defaults leave the front-end and back-end rules off
    run(["klayout", "-b", "-rd", f"input={gds.name}", "-rd", f"top_cell={TOP}",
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
    pins = "top bottom well" if capacitor.deep_well else "top bottom"
    reference = REFERENCE.format(instance=capacitor.instance, cell=capacitor.name, pins=pins,
                                 device=schematic_capacitor(capacitor)[0])
    matched, verdict, text, report = netgen_lvs(gds, capacitor.name, "array.spice", reference)
    merged = re.search(r"^\S+ \((\d+)->(\d+)\)", text, re.M)
    devices = f"{merged.group(1)} devices merged into {merged.group(2)}" if merged else "no devices merged"
    print(f"netgen lvs of {capacitor.name} against {capacitor.instance}, {devices}: {verdict}", report)
    return matched


def netgen_lvs(gds, cell, layout_netlist, reference):
    """Magic's lvs extraction of cell from gds against the reference text, by netgen."""
    folder = gds.parent / "lvs" / cell
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (layout_netlist, "lvs_report.txt"):
        (folder / stale).unlink(missing_ok=True)
    magic(MAGIC_LVS.format(gds=f"../../{gds.name}", cell=cell, netlist=layout_netlist), folder, "extract")
    (folder / "reference.spice").write_text(reference)
    run(["netgen", "-batch", "lvs", f"{layout_netlist} {cell}_flat", f"reference.spice {cell}",
         str(NETGEN_SETUP), "lvs_report.txt"], folder, "netgen.log")

    # netgen exits 0 on a mismatch, so only its report's last verdict counts
    report = folder / "lvs_report.txt"
    text = report.read_text() if report.exists() else ""
    verdicts = re.findall(r"^Final result: (.*)$", text, re.M)
    if not verdicts:
        sys.exit(f"no netgen verdict in {report}")
    matched = verdicts[-1].strip() == "Circuits match uniquely." and "Property errors" not in text
    return matched, verdicts[-1].strip(), text, report


STAGE_REFERENCE = """* cells/power_stage.spice flattened to kit devices
.subckt {cell} {pins}
{devices}
.ends
"""


def check_stage_lvs(gds, netlist):
    devices = reference_netlist(netlist, TOP, {port: port for port in netlist[TOP].ports}, {}, "", [])
    reference = STAGE_REFERENCE.format(cell=TOP, pins=" ".join(netlist[TOP].ports), devices="\n".join(devices))
    matched, verdict, _, report = netgen_lvs(gds, TOP, "stage.spice", reference)
    print(f"netgen lvs of {TOP} against cells/power_stage.spice, {len(devices)} kit devices: {verdict}", report)
    return matched


def ordered_capacitors(text):
    """The capacitor lines sorted by their nets and value and numbered afresh.

    Magic writes them in an order that changes from one extraction to the next, and the order of the
    equations moves the whole-IP climber's path near its flat maximum."""
    lines = text.split("\n")
    places = [index for index, line in enumerate(lines) if re.match(r"C\S* \S+ \S+ \S+", line)]
    if not places:
        return text
    if places != list(range(places[0], places[0] + len(places))):
        sys.exit("the extracted stage's capacitor lines are not in one block")
    capacitors = sorted((lines[index].split(" ", 1)[1] for index in places), key=lambda rest: (rest.split()[:2], rest))
    lines[places[0]:places[-1] + 1] = [f"C{number} {rest}" for number, rest in enumerate(capacitors)]
    return "\n".join(lines)


def extract_stage(gds, netlist):
    """Capacitance-only extraction of the whole stage, parallel units merged, in the schematic's port order."""
    folder = gds.parent / "extract" / TOP
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.spice").unlink(missing_ok=True)
    magic(MAGIC_STAGE_EXTRACT.format(gds=f"../../{gds.name}", cell=TOP, netlist="stage.spice"), folder, "extract")
    text = (folder / "stage.spice").read_text()
    header = re.search(rf"^\.subckt {TOP}_flat (.*(?:\n\+.*)*)$", text, re.M | re.I)
    ports = netlist[TOP].ports
    if header is None or sorted(header.group(1).lower().replace("\n+", " ").split()) != sorted(ports):
        sys.exit(f"the extracted stage's ports are not {' '.join(ports)}, see {folder / 'stage.spice'}")
    text = text[:header.start()] + f".subckt {TOP} {' '.join(ports)}" + text[header.end():]
    text = re.sub(rf"^\.ends {TOP}_flat", f".ends {TOP}", text, flags=re.M | re.I)
    text = joined_resistors(text, ports)
    text = probed_names(text, netlist[TOP])
    text = ordered_capacitors(text)
    out = gds.parent / f"{TOP}_extracted.spice"
    out.write_text(text)
    devices = len(re.findall(r"^X", text, re.M))
    capacitors = re.findall(r"^C\S* \S+ \S+ (\S+)", text, re.M)
    print(f"extracted {TOP}: {devices} device lines, {len(capacitors)} capacitors, {out}")
    return out


def joined_resistors(text, ports):
    """Each string of resistor segments as one resistor, as netgen compares them.

    A node between two segments that nothing else touches is dropped, and its wiring capacitance
    is split between the string's ends. With the small capacitors left out, the segments' hundreds
    of kit subcircuits still doubled the stage testbench's run time."""
    lines = text.splitlines()
    devices = [line.split() for line in lines if line[:1] == "X"]
    resistors = [words for words in devices if "__res_" in words[4]]
    uses = collections.Counter(word for words in devices for word in words[1:]
                               if "=" not in word and not word.startswith("sky130_"))
    by_node = collections.defaultdict(list)
    for index, words in enumerate(resistors):
        for net in words[1:3]:
            by_node[net].append(index)
    inner = {net for net, found in by_node.items() if len(found) == 2 and uses[net] == 2 and net not in ports}

    visited, joined, between = set(), [], {}
    for index, words in enumerate(resistors):
        if index in visited or (words[1] in inner and words[2] in inner):
            continue
        start = words[2] if words[1] in inner else words[1]
        node, current, length = start, index, 0.0
        middle = []
        while True:
            visited.add(current)
            length += float(next(word[2:] for word in resistors[current] if word.startswith("l=")))
            a, b = resistors[current][1:3]
            node = b if a == node else a
            if node not in inner:
                break
            middle.append(node)
            current = next(other for other in by_node[node] if other != current)
        sizes = " ".join(word for word in words[3:] if not word.startswith("l="))
        joined.append(f"Xr{len(joined)} {start} {node} {sizes} l={length:g}")
        between.update((net, (start, node)) for net in middle)
    if len(visited) != len(resistors):
        sys.exit("a string of resistor segments closes on itself in the extracted stage")

    out = []
    for line in lines:
        words = line.split()
        if line[:1] == "X" and "__res_" in words[4]:
            continue
        if line[:1] == "C" and (words[1] in between or words[2] in between):
            value = re.fullmatch(r"([\d.eE+-]+)([fpnu]?)", words[3], re.I)
            farads = float(value[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[value[2].lower()]
            for side in (0, 1):
                a, b = (between[net][side] if net in between else net for net in words[1:3])
                if a != b:
                    out.append(f"{words[0]}_{side} {a} {b} {farads / 2:.6g}")
            continue
        if line.lower().startswith(".ends"):
            out += joined
        out.append(line)
    return "\n".join(out) + "\n"


def probed_names(text, top):
    """The schematic's names for the devices that the testbenches probe.

    The whole-IP testbenches read the gate-drive current in the rail resistor, which the flat
    extraction numbers like any other. It is found by its model, size and port end, and written with
    that end first, so the current keeps its sign."""
    lines = text.splitlines()
    for name in PROBED:
        device = next(element for element in top.elements if element.name == name)
        port = next(net for net in device.nets[:2] if net in top.ports)
        sizes = {key: float(value) for key, value in device.values.items()}
        found = []
        for index, line in enumerate(lines):
            words = line.split()
            if line[:1] != "X" or len(words) < 5 or words[4] != device.model or port not in words[1:3]:
                continue
            values = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if all(key in values and abs(float(values[key]) - size) <= 1e-6 * size for key, size in sizes.items()):
                found.append(index)
        if len(found) != 1:
            sys.exit(f"{len(found)} extracted devices match the schematic's {name}, one was expected")
        words = lines[found[0]].split()
        other = words[2] if words[1] == port else words[1]
        lines[found[0]] = " ".join([name.capitalize(), port, other] + words[3:])
    return "\n".join(lines) + "\n"


def picture(gds, png, width, height):
    import klayout.lay

    view = klayout.lay.LayoutView()
    view.load_layout(str(gds), True)
    if KLAYOUT_LAYERS.exists():
        view.load_layer_props(str(KLAYOUT_LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, max(240, round(1600 * 1.2 * height / width)))
    print(f"wrote {png}, {png.stat().st_size // 1024} kB")


def instances(cell, name):
    return sum(1 if reference.cell.name == name else instances(reference.cell, name) for reference in cell.references)


def main():
    parser = argparse.ArgumentParser(description="draws the power stage's core of cells/power_stage.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / f"build/layout/{TOP}.gds")
    parser.add_argument("--drc", action="store_true", help="run magic's and klayout's kit decks on the stage")
    parser.add_argument("--extract", action="store_true",
                        help="extract the stage, and each array to compare its capacitance")
    parser.add_argument("--lvs", action="store_true", help="netgen lvs of each array and of the whole stage")
    parser.add_argument("--png", type=pathlib.Path, help="draw a picture of the stage")
    args = parser.parse_args()

    netlist = read_netlist(SCHEMATIC)
    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    stage = Stage(library, netlist)
    top = stage.block(TOP, {})

    out = args.out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    drawn = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    drawn.add(top.cell, *top.cell.dependencies(True))
    drawn.write_gds(out)
    arrays = out.with_name(f"{TOP}_arrays.gds")
    checked = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    for check, _, _ in stage.checks.values():
        checked.add(check, *check.dependencies(True))
    checked.write_gds(arrays)

    units = 0
    for capacitor in CAPACITORS:
        each = capacitor.units_across * capacitor.units_up
        count = instances(top.cell, f"{capacitor.name}_part")
        units += count * each
        total = fingers(capacitor) * capacitor.width
        print(f"{capacitor.name}: {count} x {each} units of {capacitor.unit_rows} x {capacitor.unit_columns} fingers, "
              f"{capacitor.device} w = {total:.1f} um in fingers of {capacitor.width} um, l = {GATE_LENGTH} um")
    _, hole, dnw = stage.checks[FLYING.name]
    print(f"capacitor units in the stage {units}")
    print(f"flying capacitor p-well {area(hole) * 1e-6:.4f} mm2, {perimeter(hole) * 1e-3:.4f} mm")
    print(f"flying capacitor deep n-well {area(dnw) * 1e-6:.4f} mm2, {perimeter(dnw) * 1e-3:.4f} mm")
    print(f"stage {top.width:.2f} x {top.height:.2f} um, {top.width * top.height * 1e-6:.3f} mm2")
    print(f"wrote {out} and {arrays}")
    if args.png:
        picture(out, args.png.resolve(), top.width, top.height)

    failed = []
    for capacitor in CAPACITORS if args.extract else ():
        if not extract(arrays, capacitor):
            failed.append(f"capacitance of {capacitor.name}")
    for capacitor in CAPACITORS if args.lvs else ():
        if not check_lvs(arrays, capacitor):
            failed.append(f"lvs of {capacitor.name}")
    if args.lvs and not check_stage_lvs(out, netlist):
        failed.append(f"lvs of {TOP}")
    if args.extract:
        extract_stage(out, netlist)
    if args.drc and not check_drc(out):
        failed.append("drc")
    if failed:
        sys.exit(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
