#!/usr/bin/env python3
"""Build the controller's co-simulation view: an Icarus image of the synthesised netlist and a
SPICE wrapper that joins it to the analog blocks through kit inverters on the control supply."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_ctrl import LIBRARY, NetlistError, Parser, definitions_for, read_kit_spice, require_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT_DRIVER = f"{LIBRARY}__inv_2"
INPUT_PIN_CAPACITANCE = "2.4f"
IMAGE_NAME = "mppt_ctrl.vvp"

# The bridges' levels are fixed. A high of 1.8 V into the output drivers keeps their pfet off
# at any control supply up to 1.8 V, so they draw no shoot-through current. Each output is
# inverted in the event domain and again by its kit inverter.
BRIDGE_MODELS = """\
.model {top}_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model {top}_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
.model {top}_out dac_bridge out_low=0 out_high=1.8 out_undef=1.8 t_rise=100p t_fall=100p"""


def kit_verilog(pdk_root):
    base = Path(pdk_root) / "sky130A" / "libs.ref" / LIBRARY / "verilog"
    return [base / "primitives.v", base / f"{LIBRARY}.v"]


def compile_image(netlist, image, pdk_root):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise NetlistError("iverilog is not on PATH")
    sources = kit_verilog(pdk_root)
    for path in [netlist, *sources]:
        require_file(path)

    # The shim reports an error whenever ngspice backs up by more than one tick of the simulation's
    # precision after Icarus has run ahead. A 10 ns precision, no shorter than the whole-IP runs'
    # largest time step, keeps every backup inside one tick, so each cell takes 10 ns. The kit's
    # models set 1 ns / 1 ps in every file, so copies without those lines are compiled.
    folder = Path(image).parent
    copies = [folder / "timescale.v"]
    copies[0].write_text("`timescale 10ns/10ns\n")
    for source in sources:
        copy = folder / f"kit_{source.name}"
        lines = source.read_text().splitlines(keepends=True)
        copy.write_text("".join(line for line in lines if not line.lstrip().startswith("`timescale")))
        copies.append(copy)
    command = [iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
               *map(str, copies), str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")


def wrapper(verilog_text, kit_text, header):
    """SPICE subcircuit NAME_cosim around the d_cosim instance of the synthesised module."""
    design = Parser(verilog_text).parse()
    top = design.module.lower()
    kit = read_kit_spice(kit_text)
    if OUTPUT_DRIVER not in kit:
        raise NetlistError(f"kit spice has no {OUTPUT_DRIVER}")
    for port in design.ports:
        if design.ranges.get(port) is not None:
            raise NetlistError(f"port {port} is a bus; the wrapper takes single bits only")
        if design.directions[port] not in ("input", "output"):
            raise NetlistError(f"port {port} is {design.directions[port]}")
    inputs = [p for p in design.ports if design.directions[p] == "input"]
    outputs = [p for p in design.ports if design.directions[p] == "output"]
    if not inputs or not outputs:
        raise NetlistError("the module needs inputs and outputs")
    names = [p.lower() for p in design.ports]
    if len(set(names)) != len(names) or {"vdd", "vss"} & set(names):
        raise NetlistError("port names clash after lower-casing")

    lines = [header, f".subckt {top}_cosim " + " ".join(names) + " vdd vss", ""]
    lines.append("* estimated input pin capacitance of a kit cell")
    for port in inputs:
        name = port.lower()
        lines.append(f"cpin_{name} {name} vss {INPUT_PIN_CAPACITANCE}")
    lines.append("")
    lines.append("* logic")
    lines.extend(BRIDGE_MODELS.format(top=top).splitlines())
    analog_in = " ".join(p.lower() for p in inputs)
    digital_in = " ".join(f"{p.lower()}_d" for p in inputs)
    digital_out = " ".join(f"{p.lower()}_q" for p in outputs)
    lines.append(f"ain [{analog_in}] [{digital_in}] {top}_in")
    lines.append(f"alogic [{digital_in}] [{digital_out}] {top}_logic")
    for port in outputs:
        name = port.lower()
        lines.append(f"ainv_{name} {name}_q {name}_qb {top}_invert")
    analog_out = " ".join(f"{p.lower()}_level" for p in outputs)
    digital_inverted = " ".join(f"{p.lower()}_qb" for p in outputs)
    lines.append(f"aout [{digital_inverted}] [{analog_out}] {top}_out")
    lines.append("")
    lines.append("* output drivers")
    for port in outputs:
        name = port.lower()
        lines.append(f"xout_{name} {name}_level vss vss vdd vdd {name} {OUTPUT_DRIVER}")
    lines.append(".ends")
    lines.append("")
    lines.extend(definitions_for({OUTPUT_DRIVER}, kit))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "rtl" / "mppt_ctrl.v"),
                        help="synthesised netlist from scripts/netlist_ctrl.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "rtl"), help="output folder")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    out = Path(args.out)
    spice_library = Path(args.pdk_root) / "sky130A" / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
    try:
        require_file(netlist)
        require_file(spice_library)
        out.mkdir(parents=True, exist_ok=True)
        text = netlist.read_text()
        module = Parser(text).parse().module.lower()
        image = out / IMAGE_NAME
        compile_image(netlist, image, args.pdk_root)
        source = os.path.relpath(netlist, ROOT) if netlist.resolve().is_relative_to(ROOT) else netlist
        header = (f"* generated by scripts/cosim_ctrl.py from {source}, do not edit\n"
                  f"* the testbench defines the d_cosim model {module}_logic on {os.path.relpath(image, ROOT)}")
        target = out / f"{module}_cosim.spice"
        target.write_text(wrapper(text, spice_library.read_text(), header))
    except NetlistError as error:
        print(f"cosim_ctrl: {error}", file=sys.stderr)
        return 1
    print(f"cosim_ctrl: wrote {image} and {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
