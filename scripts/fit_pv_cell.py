#!/usr/bin/env python3
"""Fit the single-diode model of the bench's amorphous-silicon cell.

The model is fitted at 25 C and 100% AM1 to the cell figures of the
specification, and its temperature terms to the thin-film coefficients that
the bench assumes. The result is written as the subcircuit pv_cell.
"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches/pv_cell.spice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_TEMP = 25.0
XTI = 3.0

# cell figures at 25 C, 100% AM1
TARGETS = {"isc": 5.9e-3, "voc": 0.652, "pmax": 1775e-6, "vmp": 0.403, "n": 1.5}

# assumed thin-film coefficients, per kelvin, as (x(70 C) - x(0 C)) / (70 K * x(25 C))
COEFFICIENTS = {"isc": 0.001, "voc": -0.003, "pmax": -0.002}
COLD, HOT = 0.0, 70.0


@dataclass(frozen=True)
class Cell:
    iph: float
    i0: float
    rs: float
    rsh: float
    n: float
    eg: float = 1.11
    alpha: float = 0.0
    rs_tc: float = 0.0


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def saturation_current(cell, temp):
    """Diode saturation current as ngspice's level 1 diode scales it."""
    ratio = (temp + KELVIN) / (REFERENCE_TEMP + KELVIN)
    nvt = cell.n * thermal_voltage(temp)
    return cell.i0 * ratio ** (XTI / cell.n) * np.exp((ratio - 1) * cell.eg / nvt)


def at_temperature(cell, temp, sun=1.0):
    """Photocurrent, saturation current, series resistance and n*Vt at one condition."""
    iph = sun * cell.iph * (1 + cell.alpha * (temp - REFERENCE_TEMP))
    rs = cell.rs * (1 + cell.rs_tc * (temp - REFERENCE_TEMP))
    return iph, saturation_current(cell, temp), rs, cell.n * thermal_voltage(temp)


def current(cell, voltage, temp=REFERENCE_TEMP, sun=1.0):
    """Terminal current (out of p) at each terminal voltage, by bisection on the implicit equation."""
    voltage = np.atleast_1d(np.asarray(voltage, dtype=float))
    iph, i0, rs, nvt = at_temperature(cell, temp, sun)

    def residual(i):
        junction = voltage + i * rs
        return iph - i0 * np.expm1(junction / nvt) - junction / cell.rsh - i

    low = np.full_like(voltage, -1.0)
    high = np.full_like(voltage, iph + 1e-3)
    if np.any(residual(low) < 0) or np.any(residual(high) > 0):
        raise ValueError("terminal voltage outside the solvable range")
    for _ in range(80):
        middle = 0.5 * (low + high)
        positive = residual(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return 0.5 * (low + high)


def figures(cell, temp=REFERENCE_TEMP, sun=1.0):
    """Isc, Voc, Pmax and Vmp of the modelled cell."""
    isc = float(current(cell, 0.0, temp, sun)[0])
    iph, i0, _, nvt = at_temperature(cell, temp, sun)
    voc = nvt * np.log1p(iph / i0)
    for _ in range(50):
        error = iph - i0 * np.expm1(voc / nvt) - voc / cell.rsh
        voc += error / (i0 / nvt * np.exp(voc / nvt) + 1 / cell.rsh)
    voc = float(voc)
    grid = np.linspace(0.0, voc, 401)
    power = grid * current(cell, grid, temp, sun)
    best = int(np.argmax(power))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        a = right - golden * (right - left)
        b = left + golden * (right - left)
        if a * current(cell, a, temp, sun)[0] > b * current(cell, b, temp, sun)[0]:
            right = b
        else:
            left = a
    vmp = 0.5 * (left + right)
    pmax = float(vmp * current(cell, vmp, temp, sun)[0])
    return {"isc": isc, "voc": voc, "pmax": pmax, "vmp": vmp}


def coefficients(cell):
    """Temperature coefficients per kelvin over 0 to 70 C, relative to 25 C."""
    cold, reference, hot = (figures(cell, t) for t in (COLD, REFERENCE_TEMP, HOT))
    return {key: (hot[key] - cold[key]) / ((HOT - COLD) * reference[key]) for key in COEFFICIENTS}


def newton(function, start, what, tolerance=1e-10, steps=100, max_step=0.5):
    x = np.array(start, dtype=float)
    for _ in range(steps):
        value = function(x)
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{what}: fit left the model's range")
        if np.max(np.abs(value)) < tolerance:
            return x
        jacobian = np.empty((len(value), len(x)))
        for k in range(len(x)):
            step = 1e-6 * max(abs(x[k]), 1e-3)
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (function(shifted) - value) / step
        try:
            delta = np.linalg.solve(jacobian, -value)
        except np.linalg.LinAlgError as error:
            raise ValueError(f"{what}: singular fit") from error
        scale = min(1.0, max_step / np.max(np.abs(delta)))
        while scale > 1e-4 and not np.max(np.abs(function(x + scale * delta))) < np.max(np.abs(value)):
            scale /= 2
        x = x + scale * delta
        if not np.all(np.isfinite(x)):
            raise ValueError(f"{what}: fit diverged")
    raise ValueError(f"{what}: fit did not converge")


def check_targets(targets):
    for key in ("isc", "voc", "pmax", "vmp", "n"):
        value = targets.get(key)
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise ValueError(f"target {key} missing or not a positive number: {value!r}")
    if targets["vmp"] >= targets["voc"]:
        raise ValueError("the maximum power voltage must lie below the open-circuit voltage")
    if targets["pmax"] / targets["vmp"] >= targets["isc"]:
        raise ValueError("the maximum power current must lie below the short-circuit current")
    if targets["pmax"] >= targets["isc"] * targets["voc"]:
        raise ValueError("a fill factor of 1 or more is not a diode")


def fit_reference(targets=TARGETS):
    """Iph, I0, Rs and Rsh at 25 C from Isc, Voc, Pmax at Vmp and n."""
    check_targets(targets)
    isc, voc, vmp, n = targets["isc"], targets["voc"], targets["vmp"], targets["n"]
    imp = targets["pmax"] / vmp
    nvt = n * thermal_voltage(REFERENCE_TEMP)

    def currents(rs, rsh):
        # isc and voc fix iph and i0 linearly once the resistances are given
        matrix = np.array([[1.0, -np.expm1(isc * rs / nvt)], [1.0, -np.expm1(voc / nvt)]])
        return np.linalg.solve(matrix, [isc + isc * rs / rsh, voc / rsh])

    def equations(x):
        rs, rsh = np.exp(x)
        iph, i0 = currents(rs, rsh)
        junction = vmp + imp * rs
        conductance = i0 / nvt * np.exp(junction / nvt) + 1 / rsh
        return np.array([
            (iph - i0 * np.expm1(junction / nvt) - junction / rsh - imp) / isc,
            conductance / (1 + conductance * rs) * vmp / imp - 1,
        ])

    rs, rsh = np.exp(newton(equations, np.log([10.0, 1000.0]), "reference fit"))
    iph, i0 = currents(rs, rsh)
    if not (i0 > 0 and iph > 0):
        raise ValueError(f"reference fit gave no physical cell: iph {iph:.4g}, i0 {i0:.4g}")
    if not (0 < rs < 1e3 and 0 < rsh < 1e7):
        raise ValueError(f"reference fit gave no physical cell: Rs {rs:.4g}, Rsh {rsh:.4g}")
    return Cell(iph=iph, i0=i0, rs=rs, rsh=rsh, n=n)


def fit_temperature(cell, wanted=COEFFICIENTS):
    """Photocurrent coefficient, band gap and series-resistance coefficient."""
    def equations(x):
        trial = replace(cell, alpha=x[0], eg=x[1], rs_tc=x[2])
        found = coefficients(trial)
        return np.array([(found[key] - wanted[key]) * 1e3 for key in ("isc", "voc", "pmax")])

    alpha, eg, rs_tc = newton(equations, [wanted["isc"], 1.1, 0.0], "temperature fit", tolerance=1e-6)
    if not 0.3 < eg < 3.0:
        raise ValueError(f"temperature fit gave an unphysical band gap of {eg:.3g} eV")
    return replace(cell, alpha=alpha, eg=eg, rs_tc=rs_tc)


def fit(targets=TARGETS, wanted=COEFFICIENTS):
    return fit_temperature(fit_reference(targets), wanted)


def netlist(cell):
    return "\n".join([
        "* generated by scripts/fit_pv_cell.py, do not edit",
        "* single-diode model of a 1 cm2 amorphous-silicon cell; sun = 1.0 is 100% AM1",
        "* the light ramps in linearly over rise seconds from time 0, or steps in where rise = 0, and",
        "* where dim is set it moves to dim times sun over 1 us from dim_at seconds",
        ".subckt pv_cell p n sun=1.0 rise=0 dim=1.0 dim_at=0",
        ".param onset={rise > 0 ? 0 : 1} span={rise > 0 ? rise : 1e-12}",
        f"bph n junction i = {{sun*{cell.iph:.6e}}}*(1 + {cell.alpha:.6e}*(temper - {REFERENCE_TEMP:g}))"
        "*min(1, (time + {onset})/{span})*(1 + ({dim} - 1)*min(1, max(0, (time - {dim_at})/1e-6)))",
        "dcell junction n pv_diode",
        f"rshunt junction n {cell.rsh:.6e}",
        f"rseries junction p pv_series {cell.rs:.6e}",
        f".model pv_diode d(is={cell.i0:.6e} n={cell.n:.6g} eg={cell.eg:.6f} xti={XTI:g} "
        f"tnom={REFERENCE_TEMP:g})",
        f".model pv_series r(tc1={cell.rs_tc:.6e} tnom={REFERENCE_TEMP:g})",
        ".ends pv_cell",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    cell = fit()
    print(f"iph {cell.iph * 1e3:.4f} mA, i0 {cell.i0:.4e} A, rs {cell.rs:.3f} ohm, rsh {cell.rsh:.2f} ohm, "
          f"n {cell.n:g}, eg {cell.eg:.4f} eV, alpha {cell.alpha:.4e} /K, rs_tc {cell.rs_tc:.4e} /K")
    for key, value in coefficients(cell).items():
        print(f"{key} coefficient {value * 100:+.3f} %/K")
    print("sun  temp_c  isc_ma  voc_v  pmax_uw  vmp_v")
    for sun in (0.2, 0.5, 1.0):
        for temp in (0.0, 25.0, 27.0, 70.0):
            f = figures(cell, temp, sun)
            print(f"{sun:3.1f}  {temp:6.1f}  {f['isc'] * 1e3:6.3f}  {f['voc']:.4f}  {f['pmax'] * 1e6:7.1f}  "
                  f"{f['vmp']:.4f}")
    args.out.write_text(netlist(cell))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
