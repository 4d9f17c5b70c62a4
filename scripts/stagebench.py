#!/usr/bin/env python3
"""Power-stage testbench with and without bottom-plate charge reuse.

The second run uses a copy of the cells in which the reuse switches are held open. The two runs go
side by side, each in a folder of its own."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wholeip import ROOT, MeasureError, bench_deck, print_figures, printed_figures, run_deck, spiceinit  # noqa: E402

# the core's reuse phase, tied low in the level above so that the reuse switches stay open, in the
# schematic and the extracted core alike
REUSE_PHASE = re.compile(r"^(xcore(?: \S+){5}) \S+ ", re.M)
REUSE_HELD_OPEN = r"\1 vss "
WANTED = ("vload_v", "pv_v", "efficiency_pct", "efficiency_bound_pct", "current_ratio", "fclk_mhz", "drive_uw")


def without_reuse(netlist_text):
    copy, count = REUSE_PHASE.subn(REUSE_HELD_OPEN, netlist_text)
    if count != 1:
        raise MeasureError("the power stage's core and its reuse phase are not found exactly once in the cells")
    return copy


def run(folder, name, deck, minutes):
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
        deck = bench_deck(ROOT / "benches" / "stage.spice", parameters, netlist)
        plain_folder = folder / "noreuse"
        plain_folder.mkdir(exist_ok=True)
        for place in (folder, plain_folder):
            spiceinit(place)
        with ThreadPoolExecutor(max_workers=2) as pool:
            with_reuse = pool.submit(run, folder, "stage", deck, args.minutes)
            without = pool.submit(run, plain_folder, "stage_noreuse", without_reuse(deck), args.minutes)
            figures = {key: value for key, value in with_reuse.result().items() if key in WANTED}
            plain = without.result()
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
