#!/usr/bin/env python3
"""Write the README's results table from the values.csv of a signoff run of signoff/alrtripler.toml.

Each row of the specification and of the project gets its worst value at each corner, over every
condition and sample that the run judged there, and the netlist that the run simulated."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
# testbenches whose netlist holds the power stage's core as make layout extracts it
EXTRACTED = {"system", "tracking", "coldstart", "coldramp", "lightload", "stage"}


def rows(config):
    """Every [[spec]] row of the configuration and of the limits file that it includes, in order."""
    data = tomllib.loads(config.read_text())
    included = []
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return included + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    text = ", ".join(parts)
    if row.get("statistic"):
        text += f", {row['statistic']}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return None


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or abs(value) <= row["max"])


def cell(row, values):
    if not values:
        return ""
    value = worst(row, values)
    low, high = min(values), max(values)
    if row.get("statistic"):
        text = f"{low:.4g} to {high:.4g} (mean and {row['statistic']} of {row.get('samples', len(values))} samples)"
    elif value is None:
        text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    else:
        text = f"{value:.4g}"
    if row.get("samples") and not row.get("statistic"):
        text += f" (worst of {len(values)} samples)"
    elif len(values) > 1 and not row.get("statistic"):
        text += f" ({len(values)} runs)"
    return text if all(met(row, each) for each in values) else f"{text}, not met"


def table(config, values_csv):
    found = defaultdict(lambda: defaultdict(list))
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found[record["row"]][corner].append(float(record["value"]))
    lines = ["| Row (figure) | Limit | tt | ss_cold | ff_hot | Netlist |", "|---|---|---|---|---|---|"]
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        corners = found.get(row["name"], {})
        if not corners:
            netlist = "not run"
        else:
            netlist = "extracted stage" if bench in EXTRACTED else "schematic"
        cells = [cell(row, corners.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {row['name']} ({row['figure']}) | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "alrtripler.toml")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "alrtripler" / "spec" / "values.csv")
    args = parser.parse_args(argv)
    if not args.values.is_file():
        print(f"results_table: no {args.values}", file=sys.stderr)
        return 1
    sys.stdout.write(table(args.config, args.values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
