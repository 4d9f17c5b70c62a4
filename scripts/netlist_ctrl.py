#!/usr/bin/env python3
"""Synthesise rtl/mppt_ctrl.sv on sky130_fd_sc_hd and write it as a SPICE subcircuit of the kit's cells."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "sky130_fd_sc_hd"
TIE_CELL = f"{LIBRARY}__conb_1"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def kit_paths(pdk_root):
    base = Path(pdk_root) / "sky130A"
    return {
        "liberty": base / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__tt_025C_1v80.lib",
        "spice": base / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice",
        "dont_use": [
            base / "libs.tech" / "openlane" / LIBRARY / "no_synth.cells",
            base / "libs.tech" / "openlane" / LIBRARY / "drc_exclude.cells",
        ],
    }


def require_file(path):
    if not Path(path).is_file():
        raise NetlistError(f"missing file {path}")


# kit spice

def read_kit_spice(text):
    """Return {cell: (pins, definition lines)} from the kit's SPICE library."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    cells = {}
    current = None
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"kit spice: .subckt {words[1]} inside {current}")
            current = words[1]
            pins = [w for w in words[2:] if "=" not in w]
            body = [line]
        elif keyword == ".ends":
            if current is None:
                raise NetlistError("kit spice: .ends without .subckt")
            body.append(".ends")
            cells[current] = (pins, body)
            current = None
        elif current is not None:
            body.append(line)
    if current is not None:
        raise NetlistError(f"kit spice: {current} has no .ends")
    return cells


def definitions_for(used, kit):
    """Definitions of the used cells and of any kit cell they instantiate."""
    order = []
    pending = sorted(used)
    while pending:
        name = pending.pop(0)
        if name in order:
            continue
        order.append(name)
        for line in kit[name][1][1:-1]:
            if line[:1].lower() != "x":
                continue
            words = [w for w in line.split() if "=" not in w]
            child = words[-1]
            if child in kit and child not in order:
                pending.append(child)
    lines = []
    for name in order:
        lines.extend(kit[name][1])
        lines.append("")
    return lines


# liberty pin directions

def read_directions(text, cells):
    wanted = set(cells)
    directions = {}
    cell = None
    pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_re = re.compile(r'^\s*(pg_pin|pin)\s*\(\s*"?([\w$]+)"?\s*\)')
    dir_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    for line in text.splitlines():
        match = cell_re.match(line)
        if match:
            cell = match.group(1) if match.group(1) in wanted else None
            pin = None
            continue
        if cell is None:
            continue
        match = pin_re.match(line)
        if match:
            pin = match.group(2) if match.group(1) == "pin" else None
            continue
        match = dir_re.match(line)
        if match and pin is not None:
            directions.setdefault(cell, {}).setdefault(pin, match.group(1))
    return directions


# structural verilog

TOKEN_RE = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<const>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN_RE.match(text, position)
        if not match:
            snippet = text[position:position + 30].split("\n")[0]
            raise NetlistError(f"verilog line {line}: cannot read '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind not in ("space", "comment"):
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind in ("space", "comment") else 0
        position = match.end()
    return tokens


def constant_bits(literal, line):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", literal)
    width = int(match.group(1)) if match.group(1) else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"verilog line {line}: undefined constant {literal}")
    try:
        value = int(digits, base)
    except ValueError:
        raise NetlistError(f"verilog line {line}: bad digit in constant {literal}") from None
    if value >> width:
        raise NetlistError(f"verilog line {line}: constant {literal} wider than its size")
    return [("const", (value >> bit) & 1) for bit in reversed(range(width))]


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0
        self.module = None
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else ("eof", "", -1)

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            raise NetlistError(f"verilog line {token[2]}: expected {wanted}, found '{token[1]}'")
        self.index += 1
        return token

    def parse(self):
        self.take("module")
        self.module = self.take(kind="name")[1]
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                self.ports.append(self.take(kind="name")[1])
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")

        while self.peek()[1] != "endmodule":
            kind, word, line = self.peek()
            if word in ("input", "output", "inout", "wire"):
                self.declaration()
            elif word == "assign":
                self.assign()
            elif kind == "name" and self.peek(1)[0] == "name" and self.peek(2)[1] == "(":
                self.instance()
            else:
                raise NetlistError(f"verilog line {line}: unsupported statement at '{word}'")
        self.take("endmodule")
        if self.peek()[0] != "eof":
            raise NetlistError(f"verilog line {self.peek()[2]}: text after endmodule")

        for port in self.ports:
            if port not in self.directions:
                raise NetlistError(f"port {port} has no direction")
        return self

    def declaration(self):
        word, line = self.take()[1:]
        if word in ("input", "output", "inout") and self.peek()[1] == "wire":
            self.take("wire")
        bounds = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = int(self.take(kind="number")[1])
            self.take(":")
            lsb = int(self.take(kind="number")[1])
            self.take("]")
            bounds = (msb, lsb)
        while True:
            name = self.take(kind="name")[1]
            if name in self.ranges and self.ranges[name] != bounds:
                raise NetlistError(f"verilog line {line}: {name} declared with two ranges")
            self.ranges[name] = bounds
            if word != "wire":
                if name not in self.ports:
                    raise NetlistError(f"verilog line {line}: {name} is not in the port list")
                self.directions[name] = word
            if self.peek()[1] != ",":
                break
            self.take(",")
        self.take(";")

    def expression(self):
        """Bits of an expression, most significant first."""
        kind, word, line = self.peek()
        if word == "{":
            self.take("{")
            bits = []
            while True:
                bits.extend(self.expression())
                if self.peek()[1] == "}":
                    break
                self.take(",")
            self.take("}")
            return bits
        if kind == "const":
            self.take()
            return constant_bits(word, line)
        if kind == "number":
            raise NetlistError(f"verilog line {line}: unsized number {word}")
        name = self.take(kind="name")[1]
        if name not in self.ranges:
            raise NetlistError(f"verilog line {line}: undeclared net {name}")
        bounds = self.ranges[name]
        if self.peek()[1] == "[":
            self.take("[")
            high = int(self.take(kind="number")[1])
            low = high
            if self.peek()[1] == ":":
                self.take(":")
                low = int(self.take(kind="number")[1])
            self.take("]")
            if bounds is None:
                raise NetlistError(f"verilog line {line}: {name} is not a vector")
            indices = self.span(high, low)
            if not all(min(bounds) <= i <= max(bounds) for i in indices):
                raise NetlistError(f"verilog line {line}: {name}[{high}:{low}] out of range")
            return [("net", f"{name}[{i}]") for i in indices]
        if bounds is None:
            return [("net", name)]
        return [("net", f"{name}[{i}]") for i in self.span(*bounds)]

    @staticmethod
    def span(high, low):
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def assign(self):
        line = self.take("assign")[2]
        left = self.expression()
        self.take("=")
        right = self.expression()
        self.take(";")
        if any(kind != "net" for kind, _ in left):
            raise NetlistError(f"verilog line {line}: constant on the left of assign")
        if len(left) != len(right):
            raise NetlistError(f"verilog line {line}: assign of {len(right)} bits to {len(left)}")
        self.assigns.extend(zip(left, right))

    def instance(self):
        cell, line = self.take(kind="name")[1:]
        name = self.take(kind="name")[1]
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.take(kind="name")[1]
            self.take("(")
            bits = [] if self.peek()[1] == ")" else self.expression()
            self.take(")")
            if pin in pins:
                raise NetlistError(f"verilog line {line}: pin {pin} of {name} connected twice")
            if len(bits) > 1:
                raise NetlistError(f"verilog line {line}: {len(bits)} bits on pin {pin} of {name}")
            pins[pin] = bits[0] if bits else None
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        self.instances.append((cell, name, pins, line))


# conversion

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower())


def port_bits(design, port):
    bounds = design.ranges[port]
    if bounds is None:
        return [port]
    return [f"{port}[{i}]" for i in Parser.span(*bounds)]


def convert(verilog_text, kit_text, liberty_text, header):
    design = Parser(verilog_text).parse()
    kit = read_kit_spice(kit_text)

    for cell, name, _, line in design.instances:
        if cell not in kit or not cell.startswith(f"{LIBRARY}__"):
            raise NetlistError(f"verilog line {line}: unknown cell {cell} ({name})")
    used = {cell for cell, *_ in design.instances}
    directions = read_directions(liberty_text, used | {TIE_CELL})
    for cell in used:
        if cell not in directions:
            raise NetlistError(f"liberty has no pins for {cell}")

    # merge nets joined by assign
    nets = Nets()
    for left, right in design.assigns:
        nets.join(left, right)

    port_names = []
    for port in design.ports:
        for bit in port_bits(design, port):
            port_names.append((("net", bit), spice_name(bit)))
    taken = {}
    for item, name in port_names:
        if name in ("vdd", "vss"):
            raise NetlistError(f"port {name} clashes with a supply name")
        if name in taken.values():
            raise NetlistError(f"ports clash as {name} after renaming")
        group = nets.find(item)
        if group in taken:
            raise NetlistError(f"ports {taken[group]} and {name} are shorted by assign")
        taken[group] = name

    # constants, each driven by a tie cell
    referenced = {item for pair in design.assigns for item in pair}
    referenced |= {item for _, _, pins, _ in design.instances for item in pins.values() if item}
    ties = {item[1]: nets.find(item) for item in referenced if item[0] == "const"}
    if len(ties) == 2 and ties[0] == ties[1]:
        raise NetlistError("an assign ties a net to both 0 and 1")

    names = dict(taken)
    used_names = set(names.values()) | {"vdd", "vss"}

    def net_name(item):
        group = nets.find(item)
        if group not in names:
            if group[0] == "const":
                base = "tie_hi" if group[1] else "tie_lo"
            else:
                base = spice_name(group[1])
            if not base or base[0].isdigit():
                base = "n" + base
            candidate = base
            suffix = 1
            while candidate in used_names:
                candidate = f"{base}_{suffix}"
                suffix += 1
            used_names.add(candidate)
            names[group] = candidate
        return names[group]

    lines = [header, f".subckt {design.module.lower()} " + " ".join(name for _, name in port_names) + " vdd vss"]
    instance_names = set()

    def instance_line(name, cell, pins, line):
        base = "x" + spice_name(name).lstrip("x")
        candidate = base
        suffix = 1
        while candidate in instance_names:
            candidate = f"{base}_{suffix}"
            suffix += 1
        instance_names.add(candidate)

        kit_pins = kit[cell][0]
        for pin in pins:
            if pin not in kit_pins:
                raise NetlistError(f"verilog line {line}: {cell} has no pin {pin} ({name})")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"verilog line {line}: supply pin {pin} connected on {name}")
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(net_name(pins[pin]))
            elif directions[cell].get(pin) == "output":
                nodes.append(net_name(("net", f"{candidate}.{pin.lower()}_open")))
            else:
                raise NetlistError(f"verilog line {line}: input {pin} of {name} ({cell}) is open")
        return f"{candidate} " + " ".join(nodes) + f" {cell}"

    for cell, name, pins, line in design.instances:
        lines.append(instance_line(name, cell, pins, line))

    if ties:
        tie_pins = {"LO": ("const", 0), "HI": ("const", 1)}
        tie_pins = {pin: item for pin, item in tie_pins.items() if item[1] in ties}
        if TIE_CELL not in directions:
            raise NetlistError(f"liberty has no pins for {TIE_CELL}")
        lines.append(instance_line("tie", TIE_CELL, tie_pins, 0))
        used.add(TIE_CELL)

    # one driver on every net that is used
    drivers = {}
    loads = set()
    for item, name in port_names:
        if design.directions[item[1].split("[")[0]] == "input":
            drivers.setdefault(nets.find(item), []).append(f"input {name}")
        else:
            loads.add(nets.find(item))
    for value, group in ties.items():
        drivers.setdefault(group, []).append("tie " + ("HI" if value else "LO"))
    for cell, name, pins, _ in design.instances:
        for pin, item in pins.items():
            if item is None:
                continue
            if directions[cell].get(pin) == "output":
                drivers.setdefault(nets.find(item), []).append(f"{name}.{pin}")
            else:
                loads.add(nets.find(item))
    for group, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {net_name(group)} has several drivers: {' '.join(sources)}")
    for group in loads:
        if group not in drivers:
            raise NetlistError(f"net {net_name(group)} has no driver")

    lines.append(".ends")
    lines.append("")
    lines.extend(definitions_for(used, kit))
    return "\n".join(lines)


def synthesise(rtl, top, verilog_out, paths, log_path):
    for path in [rtl, paths["liberty"], *paths["dont_use"]]:
        require_file(path)
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on PATH")

    dont_use = []
    for path in paths["dont_use"]:
        dont_use += [w for w in Path(path).read_text().split() if w.startswith(f"{LIBRARY}__")]
    avoid = " ".join(f"-dont_use {name}" for name in sorted(set(dont_use)))
    liberty = paths["liberty"]

    script = f"""
read_liberty -lib {liberty}
read_verilog -sv {rtl}
synth -top {top} -flatten
dfflibmap -liberty {liberty} {avoid}
abc -liberty {liberty} {avoid}
opt_clean
hilomap -singleton -hicell {TIE_CELL} HI -locell {TIE_CELL} LO
opt_clean -purge
check -assert
stat -liberty {liberty}
write_verilog -noattr -noexpr -nodec {verilog_out}
"""
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    with tempfile.NamedTemporaryFile("w", suffix=".ys", dir="/tmp", delete=False) as handle:
        handle.write(script)
        script_path = handle.name
    try:
        result = subprocess.run([yosys, "-q", "-l", str(log_path), "-s", script_path],
                                env=environment, capture_output=True, text=True, timeout=300)
    finally:
        os.unlink(script_path)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed ({result.returncode}):\n{result.stdout}{result.stderr}")

    # cells not in the dont-use lists only
    text = Path(verilog_out).read_text()
    bad = sorted(set(re.findall(r"^\s*(\S+)\s+\S+\s*\(", text, re.M)) & set(dont_use))
    if bad:
        raise NetlistError(f"synthesis used dont-use cells: {' '.join(bad)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "mppt_ctrl.sv"))
    parser.add_argument("--top", default="mppt_ctrl")
    parser.add_argument("--out", default=str(ROOT / "build" / "rtl"), help="output folder")
    parser.add_argument("--convert", nargs=2, metavar=("VERILOG", "SPICE"),
                        help="only convert a mapped verilog netlist")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--max-cells", type=int, default=60)
    args = parser.parse_args(argv)

    paths = kit_paths(args.pdk_root)
    try:
        require_file(paths["spice"])
        require_file(paths["liberty"])
        if args.convert:
            source, target = args.convert
            require_file(source)
            header = f"* generated by scripts/netlist_ctrl.py from {source}, do not edit"
        else:
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            source = out / f"{args.top}.v"
            target = out / f"{args.top}.spice"
            synthesise(Path(args.rtl), args.top, source, paths, out / f"{args.top}.yosys.log")
            rtl = os.path.relpath(args.rtl, ROOT) if Path(args.rtl).resolve().is_relative_to(ROOT) else args.rtl
            header = f"* generated by scripts/netlist_ctrl.py from {rtl}, do not edit"

        spice = convert(Path(source).read_text(), paths["spice"].read_text(),
                        paths["liberty"].read_text(), header)
        count = sum(1 for line in spice.split(".ends")[0].splitlines() if line.startswith("x"))
        if not args.convert and count > args.max_cells:
            raise NetlistError(f"{count} cells, more than {args.max_cells}")
        Path(target).write_text(spice)
    except NetlistError as error:
        print(f"netlist_ctrl: {error}", file=sys.stderr)
        return 1
    print(f"netlist_ctrl: wrote {target} ({count} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
