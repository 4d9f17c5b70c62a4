#!/usr/bin/env python3
"""Build the controller's co-simulation view: an Icarus image of the synthesised netlist and a
SPICE wrapper that joins it to the analog blocks through kit buffers on the control supply."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_ctrl import LIBRARY, NetlistError, Parser, definitions_for, read_kit_spice, require_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INPUT_BUFFER = f"{LIBRARY}__buf_1"
OUTPUT_BUFFER = f"{LIBRARY}__buf_2"
IMAGE_NAME = "mppt_ctrl.vvp"

# The bridges' levels are fixed. A high of 1.8 V into the output buffers keeps their first
# pfet off at any control supply up to 1.8 V, so they draw no shoot-through current.
BRIDGE_MODELS = """\
.model {top}_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model {top}_out dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=100p t_fall=100p"""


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
    timescale = Path(image).with_suffix(".timescale.v")
    timescale.write_text("`timescale 1ns/1ps\n")
    command = [iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
               str(timescale), *map(str, sources), str(netlist)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")


def wrapper(verilog_text, kit_text, header):
    """SPICE subcircuit NAME_cosim around the d_cosim instance of the synthesised module."""
    design = Parser(verilog_text).parse()
    top = design.module.lower()
    kit = read_kit_spice(kit_text)
    for cell in (INPUT_BUFFER, OUTPUT_BUFFER):
        if cell not in kit:
            raise NetlistError(f"kit spice has no {cell}")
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
    lines.append("* input buffers")
    for port in inputs:
        name = port.lower()
        lines.append(f"xin_{name} {name} vss vss vdd vdd {name}_buf {INPUT_BUFFER}")
    lines.append("")
    lines.append("* logic")
    lines.extend(BRIDGE_MODELS.format(top=top).splitlines())
    analog_in = " ".join(f"{p.lower()}_buf" for p in inputs)
    digital_in = " ".join(f"{p.lower()}_d" for p in inputs)
    digital_out = " ".join(f"{p.lower()}_q" for p in outputs)
    analog_out = " ".join(f"{p.lower()}_level" for p in outputs)
    lines.append(f"ain [{analog_in}] [{digital_in}] {top}_in")
    lines.append(f"alogic [{digital_in}] [{digital_out}] {top}_logic")
    lines.append(f"aout [{digital_out}] [{analog_out}] {top}_out")
    lines.append("")
    lines.append("* output buffers")
    for port in outputs:
        name = port.lower()
        lines.append(f"xout_{name} {name}_level vss vss vdd vdd {name} {OUTPUT_BUFFER}")
    lines.append(".ends")
    lines.append("")
    lines.extend(definitions_for({INPUT_BUFFER, OUTPUT_BUFFER}, kit))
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
