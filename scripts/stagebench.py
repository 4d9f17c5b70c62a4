#!/usr/bin/env python3
"""Power-stage testbench with and without bottom-plate charge reuse.

The second run uses a copy of the cells in which the reuse switches are held open."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wholeip import ROOT, MeasureError, bench_deck, print_figures, printed_figures, run_deck, spiceinit  # noqa: E402

# the reuse switches' gate driver, with its input tied high so that its output stays low
REUSE_DRIVER = re.compile(r"^xgre1 \S+ gre vdrv vss power_stage_inv\b", re.M)
REUSE_HELD_OPEN = "xgre1 vdrv gre vdrv vss power_stage_inv"
WANTED = ("vload_v", "pv_v", "efficiency_pct", "efficiency_bound_pct", "current_ratio", "fclk_mhz", "drive_uw")


def without_reuse(netlist_text):
    copy, count = REUSE_DRIVER.subn(REUSE_HELD_OPEN, netlist_text)
    if count != 1:
        raise MeasureError("the reuse switches' driver is not found exactly once in the cells")
    return copy


def run(folder, name, netlist, parameters, minutes):
    deck = bench_deck(ROOT / "benches" / "stage.spice", parameters, netlist)
    run_deck(deck, folder, name, minutes)
    figures = printed_figures((Path(folder) / f"{name}.log").read_text(errors="replace"))
    missing = [key for key in WANTED if key not in figures]
    if missing:
        raise MeasureError(f"{name} printed no {' '.join(missing)}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--minutes", type=float, default=10)
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise MeasureError("SIGNOFF_NETLIST is not set")
        parameters = {"sun": os.environ.get("SIGNOFF_SUN", "1.0"), "vdd": os.environ.get("SIGNOFF_VDD", "1.2")}
        spiceinit(folder)
        figures = {key: value for key, value in run(folder, "stage", netlist, parameters, args.minutes).items()
                   if key in WANTED}
        copy = folder / "cells_noreuse.spice"
        copy.write_text(without_reuse(Path(netlist).read_text()))
        plain = run(folder, "stage_noreuse", copy, parameters, args.minutes)
        figures["vload_noreuse_v"] = plain["vload_v"]
        figures["efficiency_noreuse_pct"] = plain["efficiency_pct"]
        figures["reuse_gain_pct"] = figures["efficiency_pct"] - plain["efficiency_pct"]
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"stagebench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
