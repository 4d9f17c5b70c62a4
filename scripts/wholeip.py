#!/usr/bin/env python3
"""Figures of the whole-IP testbenches, from the vectors that each deck writes with wrdata."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE = "wholeip.txt"
LOAD_OHM = 1.5e3

# settling
SETTLE_SPAN = 400e-6
SETTLE_DWELL = 100e-6
SETTLE_BAND = 0.01
SMOOTHING = 2e-6

# decisions
DECISION_THRESHOLD = 1e-3


class MeasureError(Exception):
    pass


# vectors

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no vector file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number}: {len(words)} values for {len(names)} names")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise MeasureError(f"{path} line {number}: unreadable value") from None
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    if "time" not in table:
        raise MeasureError(f"{path} has no time column")
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def column(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise MeasureError(f"vector {name} is missing")


def average(time, values, start, stop):
    """Time-weighted mean of a sampled waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run ({time[0]:.3g} to {time[-1]:.3g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def smooth(time, values, width):
    """Moving average over the preceding width seconds, on the sample times."""
    grid_area = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    start = np.maximum(time - width, time[0])
    area_start = np.interp(start, time, grid_area)
    span = time - start
    result = values.copy()
    ok = span > 0
    result[ok] = (grid_area[ok] - area_start[ok]) / span[ok]
    return result


def rising_edges(time, values, level):
    """Times at which values cross level upwards, by linear interpolation."""
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_rises(table, name):
    """Rising edges of a logic node of the control domain, at half the local supply."""
    return rising_edges(column(table, "time"), column(table, name) - 0.5 * column(table, "v(vloc)"), 0.0)


# supervision

def reset_high(rst_n, vloc):
    """rst_n counts as high above half of vloc, once vloc is above 0.7 V."""
    return (rst_n > 0.5 * vloc) & (vloc > 0.7)


def release_time(time, rst_n, vloc):
    high = reset_high(rst_n, vloc)
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if len(rises) == 0:
        return None
    return float(time[rises[0] + 1])


def reset_falls(time, rst_n, vloc, release):
    high = reset_high(rst_n, vloc)
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    return int(np.sum(time[falls + 1] > release))


def minimum_after(time, values, start):
    after = time >= start
    if not np.any(after):
        raise MeasureError("nothing after the release")
    return float(np.min(values[after]))


# settling

def settling_time(time, vload, release):
    """Time from release to the last exit from a 1% band around the final value.

    The run must reach SETTLE_SPAN plus SETTLE_DWELL past the release. The final value is
    the mean over the dwell. A last exit inside the dwell means the load voltage has not
    settled, and the figure is then the whole span, which fails the row."""
    end = time[-1]
    if end - release < SETTLE_SPAN + SETTLE_DWELL - 1e-9:
        raise MeasureError(f"the run ends {1e6 * (end - release):.0f} us after release, "
                           f"short of {1e6 * (SETTLE_SPAN + SETTLE_DWELL):.0f} us")
    final = average(time, vload, end - SETTLE_DWELL, end)
    filtered = smooth(time, vload, SMOOTHING)
    valid = time >= release + SMOOTHING
    outside = valid & (np.abs(filtered - final) > SETTLE_BAND * final)
    if not np.any(outside):
        return 0.0, final
    last = float(time[np.nonzero(outside)[0][-1]])
    if last >= end - SETTLE_DWELL:
        return end - release, final
    return last - release, final


# comparator decisions

def decisions(time, clk, strobe, cmp, chop, live, held, vctl, release, gain):
    """Count the climber's decisions and those that disagree with the held difference.

    The comparator decides at each rising strobe. The controller reads cmp and chop at the
    next rising clock, where rising = cmp xor chop means live above held. gain refers
    live minus held to the load voltage. Differences below DECISION_THRESHOLD are not judged."""
    half = 0.5 * vctl
    strobes = rising_edges(time, strobe - half, 0.0)
    clocks = rising_edges(time, clk - half, 0.0)
    strobes = strobes[strobes > release]
    count = wrong = judged = 0
    for at in strobes:
        later = clocks[clocks > at + 1e-9]
        if len(later) == 0:
            break
        read = later[0] - 1e-9
        difference = float(np.interp(at, time, live - held)) / gain
        level = float(np.interp(read, time, half))
        rising = (float(np.interp(read, time, cmp)) > level) != (float(np.interp(read, time, chop)) > level)
        count += 1
        if abs(difference) > DECISION_THRESHOLD:
            judged += 1
            wrong += rising != (difference > 0)
    return count, judged, wrong


# figures

def supply_figures(table, window):
    time = column(table, "time")
    start, stop = window
    vpv = column(table, "v(pv)")
    ipv = column(table, "i(vpv)")
    vload = column(table, "v(vload)")
    iload = column(table, "i(vloadmeter)")
    return {
        "vload_v": average(time, vload, start, stop),
        "pv_v": average(time, vpv, start, stop),
        "pv_uw": 1e6 * average(time, vpv * ipv, start, stop),
        "load_uw": 1e6 * average(time, vload * iload, start, stop),
        "current_ratio": average(time, ipv, start, stop) / average(time, iload, start, stop),
        "vloc_v": average(time, column(table, "v(vloc)"), start, stop),
    }


def reset_figures(table):
    time = column(table, "time")
    rst_n = column(table, "v(xdut.rst_n)")
    vloc = column(table, "v(vloc)")
    release = release_time(time, rst_n, vloc)
    if release is None:
        raise MeasureError("rst_n is never released")
    return release, {
        "release_us": 1e6 * release,
        "vloc_min_v": minimum_after(time, vloc, release),
        "rst_falls": reset_falls(time, rst_n, vloc, release),
    }


def decision_figures(table, release, window):
    time = column(table, "time")
    live = column(table, "v(xdut.xsampler.live)")
    held = column(table, "v(xdut.xsampler.held)")
    vload = column(table, "v(vload)")
    gain = average(time, live, *window) / average(time, vload, *window)
    if not 0.05 < gain < 1.0:
        raise MeasureError(f"the sampler's gain reads {gain:.3f}")
    count, judged, wrong = decisions(time, column(table, "v(xdut.clk)"), column(table, "v(xdut.strobe)"),
                                     column(table, "v(xdut.cmp)"), column(table, "v(xdut.chop)"),
                                     live, held, column(table, "v(vloc)"), release, gain)
    if count == 0:
        raise MeasureError("the comparator was never strobed after release")
    return {"decisions": count, "decisions_judged": judged, "wrong_decisions": wrong}


def system_figures(table):
    time = column(table, "time")
    release, figures = reset_figures(table)
    window = (time[-1] - SETTLE_DWELL, time[-1])
    figures.update(supply_figures(table, window))
    figures["efficiency_pct"] = 100 * figures["load_uw"] / figures["pv_uw"]
    figures["efficiency_bound_pct"] = 100 * figures["vload_v"] / (3 * figures["pv_v"])
    settle, _ = settling_time(time, column(table, "v(vload)"), release)
    figures["settle_us"] = 1e6 * settle
    figures["vctrl_v"] = average(time, column(table, "v(vctrl)"), *window)
    clocks = logic_rises(table, "v(xdut.clk)")
    clocks = clocks[clocks > window[0]]
    if len(clocks) < 2:
        raise MeasureError("the main clock has stopped")
    figures["clock_mhz"] = 1e-6 * (len(clocks) - 1) / (clocks[-1] - clocks[0])
    vctl_uw = 1e6 * average(time, column(table, "v(vloc)") * column(table, "i(vctlmeter)"), *window)
    drive = column(table, "@r.xdut.xstage.xcore.xrhi.rbody[i]")
    figures["vctl_uw"] = vctl_uw
    figures["drive_from_vload_uw"] = 1e6 * average(time, np.abs(column(table, "v(vload)") * drive), *window)
    figures.update(decision_figures(table, release, window))
    return figures


def reset_releases(time, rst_n, vloc):
    high = reset_high(rst_n, vloc)
    return int(np.sum(~high[:-1] & high[1:]))


def coldstart_figures(table):
    time = column(table, "time")
    vloc = column(table, "v(vloc)")
    ups = rising_edges(time, vloc, 1.0)
    if len(ups) == 0:
        raise MeasureError(f"vloc never reaches 1.0 V (highest {np.max(vloc):.3f} V)")
    figures = {"vloc_up_us": 1e6 * ups[0]}
    window = (time[-1] - 20e-6, time[-1])
    figures["vloc_end_v"] = average(time, vloc, *window)
    figures["rst_releases"] = reset_releases(time, column(table, "v(xdut.rst_n)"), vloc)
    release, reset = reset_figures(table)
    figures.update(reset)
    supply = supply_figures(table, window)
    figures["vload_end_v"] = supply["vload_v"]
    figures["pv_end_v"] = supply["pv_v"]
    figures["current_ratio"] = supply["current_ratio"]
    figures.update(decision_figures(table, release, window))
    return figures


def lowlight_figures(table, tdim):
    """The supplies after the light falls to 20%, and the share of main cycles that the stage skips."""
    time = column(table, "time")
    release, figures = reset_figures(table)
    if time[-1] < tdim + 2 * SETTLE_DWELL:
        raise MeasureError("the run ends too soon after the light falls")
    vloc = column(table, "v(vloc)")
    figures["vloc_dim_min_v"] = minimum_after(time, vloc, tdim)
    window = (time[-1] - SETTLE_DWELL / 2, time[-1])
    supply = supply_figures(table, window)
    figures.update({f"{name.removesuffix('_v')}_dim_v": value for name, value in supply.items()
                    if name in ("vload_v", "pv_v", "vloc_v")})
    clocks = logic_rises(table, "v(xdut.clk)")
    clocks = clocks[clocks > window[0]]
    if len(clocks) < 2:
        raise MeasureError("the main clock has stopped after the light fell")
    skip_n = np.interp(clocks, time, column(table, "v(xdut.skip_n)")) > 0.5 * np.interp(clocks, time, vloc)
    figures["skipped_pct"] = 100 * float(np.mean(~skip_n))
    figures.update(decision_figures(table, release, window))
    return figures


def log_parameters(path, names):
    """Bench parameters that a deck echoes as name = value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(errors="replace"), re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} does not give {' '.join(missing)}")
    return {name: float(found[name]) for name in names}


def reversals(values, threshold):
    """Changes of direction in a sequence, ignoring moves smaller than threshold."""
    direction = 0
    count = 0
    for step in np.diff(values):
        if abs(step) < threshold:
            continue
        now = 1 if step > 0 else -1
        if direction and now != direction:
            count += 1
        direction = now
    return count


def tracking_figures(table, tsweep, tpoint, trelease):
    time = column(table, "time")
    vload = column(table, "v(vload)")
    release, figures = reset_figures(table)
    if release > tsweep:
        raise MeasureError(f"rst_n is released at {1e6 * release:.1f} us, after the sweep starts")
    settle = min(10e-6, tpoint / 2)
    points = [average(time, vload, tsweep + (k + 1) * tpoint - settle, tsweep + (k + 1) * tpoint)
              for k in range(8)]
    best = max(points)
    window = (time[-1] - SETTLE_DWELL, time[-1])
    if window[0] < trelease + 300e-6:
        raise MeasureError("the climber runs for less than 400 us")
    supply = supply_figures(table, window)
    figures["best_v"] = best
    figures["settled_v"] = supply["vload_v"]
    figures["ratio_pct"] = 100 * supply["vload_v"] / best
    figures["sweep_end_pct"] = 100 * points[-1] / best
    figures["current_ratio"] = supply["current_ratio"]
    vctrl = column(table, "v(vctrl)")
    strobes = logic_rises(table, "v(xdut.strobe)")
    climb = np.interp(strobes[strobes > trelease], time, vctrl)
    if len(climb) < 2:
        raise MeasureError("the climber made no step after release")
    figures["climb_start_v"] = float(np.interp(trelease, time, vctrl))
    figures["climb_end_v"] = average(time, vctrl, *window)
    figures["climb_steps"] = len(climb)
    figures["climb_reversals"] = reversals(climb, 2e-3)
    figures.update(decision_figures(table, max(release, trelease), window))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# command testbench: whole IP, then the controller's transistors alone

def spiceinit(folder):
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def run_deck(deck_text, folder, name, minutes):
    folder = Path(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice is not on PATH")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=60 * minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses: ", text, re.M):
        raise MeasureError(f"ngspice failed on {deck}, see {name}.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def levels_above(body, folder, netlist_text):
    """The deck's includes put in place, less the subcircuits that the netlist defines.

    The levels above the listed blocks come in through the testbench, as signoff does for a plain
    deck, so the netlist's own cells (an extracted block among them) stand for their copies there."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}

    def without_defined(match):
        return "" if match[1].lower() in defined else match[0]

    def inlined(match):
        path = folder / match[1]
        if not path.is_file():
            raise MeasureError(f"the testbench includes {match[1]}, which is not found")
        text = re.sub(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", without_defined, path.read_text(),
                      flags=re.M | re.I | re.S)
        return f"* {match[1]}\n{text.strip()}\n"

    return re.sub(r"^\.include\s+(\S+)[ \t]*$", inlined, body, flags=re.M | re.I)


def bench_deck(path, parameters, netlist=None, options=""):
    """A testbench deck with the kit header, the cells and the corner's parameters put in."""
    text = Path(path).read_text().replace("$ROOT", str(Path.cwd()))
    title, _, body = text.partition("\n")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    body = levels_above(body, Path(path).parent, Path(netlist).read_text())
    if options.strip():
        # after the deck's own options, which it overrides
        if "\n.control" not in body:
            raise MeasureError(f"{path} has no .control section for the options")
        body = body.replace("\n.control", f"\n.option {options.strip()}\n.control", 1)
    return "\n".join(lines) + "\n" + body


def printed_figures(text):
    """name = value lines of an ngspice log, as .meas and echo print them."""
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def controller_power(folder, vctl, clock_hz, minutes):
    """Power of the controller's kit transistor cells alone at the given supply and clock."""
    deck = bench_deck(ROOT / "benches" / "ctrlpower.spice", {"vctl": f"{vctl:.4f}", "fclk": f"{clock_hz:.6g}"})
    run_deck(deck, folder, "ctrlpower", minutes)
    figures = printed_figures((Path(folder) / "ctrlpower.log").read_text(errors="replace"))
    if "ctrl_uw" not in figures:
        raise MeasureError("the controller power run printed no ctrl_uw")
    return figures["ctrl_uw"]


def limited_step(deck, limit):
    """The deck with its transient's largest time step set to limit."""
    deck, count = re.subn(r"^tran (\S+) (\S+) uic$", rf"tran \1 \2 0 {limit} uic", deck, flags=re.M)
    if count != 1:
        raise MeasureError("the deck has no single 'tran STEP STOP uic' line for a step limit")
    return deck


def whole_ip_run(name, parameters, minutes, options="", step_limit=""):
    """Run benches/NAME.spice in $SIGNOFF_DIR, with its vectors and CPU seconds per simulated us."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spiceinit(folder)
    deck = bench_deck(ROOT / "benches" / f"{name}.spice", parameters, options=options)
    if step_limit:
        deck = limited_step(deck, step_limit)
    cpu = run_deck(deck, folder, name, minutes)
    table = read_table(folder / TABLE)
    return folder, table, cpu / (1e6 * column(table, "time")[-1])


def system_command(minutes, options="", step_limit=""):
    sun = os.environ.get("SIGNOFF_SUN")
    if sun is None:
        raise MeasureError("SIGNOFF_SUN is not set")
    folder, table, cpu_s_per_us = whole_ip_run(
        "system", {"sun": sun, "vdd": os.environ.get("SIGNOFF_VDD", "1.2")}, minutes, options, step_limit)
    figures = system_figures(table)
    figures["cpu_s_per_us"] = cpu_s_per_us
    ctrl_uw = controller_power(folder, figures["vloc_v"], 1e6 * figures["clock_mhz"], minutes)
    figures["ctrl_uw"] = ctrl_uw
    figures["control_uw"] = figures["vctl_uw"] + figures["drive_from_vload_uw"] + ctrl_uw
    return figures


def lowlight_command(minutes):
    folder, table, cpu_s_per_us = whole_ip_run("lowlight", {"sun": os.environ.get("SIGNOFF_SUN", "1.0")}, minutes)
    figures = lowlight_figures(table, **log_parameters(folder / "lowlight.log", ["tdim"]))
    figures["cpu_s_per_us"] = cpu_s_per_us
    return figures


def tracking_from_folder(folder):
    timing = log_parameters(Path(folder) / "run.log", ["tsweep", "tpoint", "trelease"])
    return tracking_figures(read_table(Path(folder) / TABLE), **timing)


MEASURES = {
    "system": lambda folder: system_figures(read_table(Path(folder) / TABLE)),
    "coldstart": lambda folder: coldstart_figures(read_table(Path(folder) / TABLE)),
    "tracking": tracking_from_folder,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["system-run", "lowlight-run", *MEASURES])
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--minutes", type=float, default=25)
    parser.add_argument("--options", default="", help="simulator options added to the whole-IP deck")
    parser.add_argument("--step-limit", default="", help="largest time step of the system run, such as 5n")
    args = parser.parse_args(argv)
    try:
        if args.bench == "system-run":
            figures = system_command(args.minutes, args.options, args.step_limit)
        elif args.bench == "lowlight-run":
            figures = lowlight_command(args.minutes)
        else:
            figures = MEASURES[args.bench](args.folder or os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"wholeip: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
