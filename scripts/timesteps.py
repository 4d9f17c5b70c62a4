#!/usr/bin/env python3
"""Run the cold-start testbench at three largest time steps at each corner and record the result.

Writes runs/timesteps.md. A run that fails is recorded as failed, with its reason."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
STEPS_NS = (5, 10, 20)
FIGURES = ("vloc_up_us", "release_us", "rst_falls", "vloc_min_v", "vloc_end_v", "wrong_decisions")


def run(corner, step_ns, config):
    out = ROOT / "build" / "timesteps" / f"{corner}_{step_ns}ns"
    command = ["signoff", "sim", config, "coldstart", "--corner", corner, "--at", "sun=0.5",
               "--at", f"tmax={step_ns}e-9", "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    line = next((l for l in text.splitlines() if l.startswith(f"coldstart {corner}")), "")
    figures = dict(re.findall(r"(\w+)=([-+.\w]+)", line.partition(":")[2]))
    return corner, step_ns, figures, line


def table(results):
    lines = ["| Corner | Largest step | " + " | ".join(FIGURES) + " |",
             "|---|---|" + "---|" * len(FIGURES)]
    for corner, step_ns, figures, line in results:
        if all(name in figures for name in FIGURES):
            cells = [figures[name] for name in FIGURES]
        else:
            reason = line.partition(":")[2].strip() or "no result line"
            cells = [f"failed: {reason}"] + [""] * (len(FIGURES) - 1)
        lines.append(f"| {corner} | {step_ns} ns | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def source():
    """The commit that the runs were made from, and whether the tree held changes beside it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "a tree outside git"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/alrtripler.toml")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    cases = [(corner, step) for corner in CORNERS for step in STEPS_NS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda case: run(*case, args.config), cases))
    text = ("# Cold start at three time steps\n\n"
            "Made by scripts/timesteps.py (`make timesteps`): the coldstart testbench at 50% AM1 on the "
            "schematic, with the largest time step of the transient set to 5, 10 and 20 ns at each corner, "
            f"run from {source()}.\n\n"
            + table(results) + "\n")
    target = ROOT / "runs" / "timesteps.md"
    target.parent.mkdir(exist_ok=True)
    target.write_text(text)
    print(text)
    failed = [r for r in results if not all(name in r[2] for name in FIGURES)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
