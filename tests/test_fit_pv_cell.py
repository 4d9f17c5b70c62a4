import math
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import fit_pv_cell  # noqa: E402
from fit_pv_cell import Cell  # noqa: E402

TARGETS = {"isc": 5.9e-3, "voc": 0.652, "pmax": 1775e-6, "vmp": 0.403, "n": 1.5}
TIGHT = 1e-3


@pytest.fixture(scope="module")
def cell():
    return fit_pv_cell.fit()


def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def ideal_cell(**changes):
    # no series resistance, so the terminal current has a closed form
    return replace(Cell(iph=5e-3, i0=1e-10, rs=0.0, rsh=500.0, n=1.5), **changes)


# fitted cell at 25 C and 100% AM1

def test_fit_reproduces_the_cell_figures(cell):
    found = fit_pv_cell.figures(cell)
    assert found["isc"] == pytest.approx(5.9e-3, rel=TIGHT)
    assert found["voc"] == pytest.approx(0.652, rel=TIGHT)
    assert found["pmax"] == pytest.approx(1775e-6, rel=TIGHT)
    assert found["vmp"] == pytest.approx(0.403, rel=TIGHT)


def test_fitted_cell_is_physical(cell):
    assert cell.n == 1.5
    assert cell.iph >= 5.9e-3
    assert 0 < cell.i0 < 1e-6
    assert 0 < cell.rs < cell.rsh
    assert 0.3 < cell.eg < 3.0


def test_current_at_the_fitted_points(cell):
    assert fit_pv_cell.current(cell, 0.0)[0] == pytest.approx(5.9e-3, rel=TIGHT)
    assert fit_pv_cell.current(cell, 0.403)[0] == pytest.approx(1775e-6 / 0.403, rel=TIGHT)
    assert abs(fit_pv_cell.current(cell, 0.652)[0]) < 1e-3 * 5.9e-3


def test_maximum_power_is_a_maximum(cell):
    voltage = np.linspace(0.0, 0.652, 2001)
    power = voltage * fit_pv_cell.current(cell, voltage)
    assert power.max() <= 1775e-6 * (1 + 1e-6)
    assert voltage[np.argmax(power)] == pytest.approx(0.403, abs=1e-3)


@pytest.mark.parametrize("sun", [0.2, 0.5])
def test_short_circuit_current_scales_with_sun(cell, sun):
    found = fit_pv_cell.figures(cell, 25.0, sun)
    assert found["isc"] == pytest.approx(sun * 5.9e-3, rel=5e-3)
    assert found["voc"] < 0.652
    assert found["pmax"] < sun * 1775e-6 * 1.2


def test_photocurrent_is_linear_in_sun(cell):
    full = fit_pv_cell.at_temperature(cell, 25.0, 1.0)[0]
    fifth = fit_pv_cell.at_temperature(cell, 25.0, 0.2)[0]
    assert fifth == pytest.approx(full / 5, rel=1e-12)


def test_temperature_coefficients(cell):
    found = fit_pv_cell.coefficients(cell)
    assert found["voc"] == pytest.approx(-0.003, rel=0.02)
    assert found["isc"] == pytest.approx(0.001, rel=0.02)
    assert found["pmax"] == pytest.approx(-0.002, rel=0.02)


def test_figures_move_the_right_way_with_temperature(cell):
    cold, hot = fit_pv_cell.figures(cell, 0.0), fit_pv_cell.figures(cell, 70.0)
    assert hot["voc"] < 0.652 < cold["voc"]
    assert cold["isc"] < 5.9e-3 < hot["isc"]
    assert hot["pmax"] < 1775e-6 < cold["pmax"]
    assert (cold["voc"] - hot["voc"]) / (70 * 0.652) == pytest.approx(0.003, rel=0.02)


# model equations

def test_current_closed_form_without_series_resistance():
    model = ideal_cell()
    voltage = np.array([0.0, 0.2, 0.5, 0.6, 0.7])
    nvt = 1.5 * thermal_voltage(25.0)
    expected = 5e-3 - 1e-10 * np.expm1(voltage / nvt) - voltage / 500.0
    assert fit_pv_cell.current(model, voltage) == pytest.approx(expected, rel=1e-9, abs=1e-15)
    assert fit_pv_cell.current(model, 0.7)[0] < 0


def test_current_closed_form_with_series_resistance():
    # with no diode current the cell is a source of iph behind rsh, then rs
    model = Cell(iph=5e-3, i0=1e-30, rs=100.0, rsh=1000.0, n=1.5)
    voltage = np.array([0.0, 0.5, 1.0])
    expected = (5e-3 - voltage / 1000.0) / 1.1
    assert fit_pv_cell.current(model, voltage) == pytest.approx(expected, rel=1e-9)


def test_current_outside_the_solvable_range_fails(cell):
    with pytest.raises(ValueError, match="outside the solvable range"):
        fit_pv_cell.current(cell, -10.0)


def test_saturation_current_scaling():
    model = ideal_cell(eg=1.2)
    assert fit_pv_cell.saturation_current(model, 25.0) == pytest.approx(1e-10, rel=1e-12)
    ratio = 343.15 / 298.15
    expected = 1e-10 * ratio ** (3 / 1.5) * math.exp((ratio - 1) * 1.2 / (1.5 * thermal_voltage(70.0)))
    assert fit_pv_cell.saturation_current(model, 70.0) == pytest.approx(expected, rel=1e-9)
    assert fit_pv_cell.saturation_current(model, 0.0) < 1e-10


@pytest.mark.parametrize("temp, factor", [(35.0, 1.1), (15.0, 0.9)])
def test_temperature_terms_of_photocurrent_and_series_resistance(temp, factor):
    model = ideal_cell(rs=20.0, alpha=0.01, rs_tc=0.01)
    iph, _, rs, nvt = fit_pv_cell.at_temperature(model, temp, 0.5)
    assert iph == pytest.approx(0.5 * 5e-3 * factor, rel=1e-12)
    assert rs == pytest.approx(20.0 * factor, rel=1e-12)
    assert nvt == pytest.approx(1.5 * thermal_voltage(temp), rel=1e-12)


def test_figures_of_an_ideal_cell():
    model = ideal_cell()
    found = fit_pv_cell.figures(model)
    nvt = 1.5 * thermal_voltage(25.0)
    assert found["isc"] == pytest.approx(5e-3, rel=1e-9)
    assert 1e-10 * math.expm1(found["voc"] / nvt) + found["voc"] / 500.0 == pytest.approx(5e-3, rel=1e-9)
    voltage = np.linspace(0.0, found["voc"], 200001)
    power = voltage * (5e-3 - 1e-10 * np.expm1(voltage / nvt) - voltage / 500.0)
    assert found["pmax"] == pytest.approx(power.max(), rel=1e-6)
    assert found["vmp"] == pytest.approx(voltage[np.argmax(power)], abs=1e-4)


@pytest.mark.parametrize("alpha", [0.002, -0.002])
def test_current_coefficient_known_answer(alpha):
    found = fit_pv_cell.coefficients(ideal_cell(alpha=alpha))
    assert found["isc"] == pytest.approx(alpha, rel=1e-6)
    assert found["voc"] < 0


# targets

@pytest.mark.parametrize("change, message", [
    ({"isc": None}, "target isc"),
    ({"voc": 0.0}, "target voc"),
    ({"pmax": -1775e-6}, "target pmax"),
    ({"vmp": float("nan")}, "target vmp"),
    ({"n": float("inf")}, "target n"),
    ({"isc": "5.9e-3"}, "target isc"),
    ({"vmp": 0.652}, "below the open-circuit voltage"),
    ({"vmp": 0.7}, "below the open-circuit voltage"),
    ({"pmax": 5.9e-3 * 0.403}, "below the short-circuit current"),
    ({"pmax": 6e-3 * 0.403}, "below the short-circuit current"),
])
def test_impossible_targets_fail(change, message):
    targets = dict(TARGETS, **change)
    with pytest.raises(ValueError, match=message):
        fit_pv_cell.check_targets(targets)


def test_missing_target_fails():
    targets = dict(TARGETS)
    del targets["vmp"]
    with pytest.raises(ValueError, match="target vmp"):
        fit_pv_cell.check_targets(targets)


def test_cell_targets_pass_the_check():
    fit_pv_cell.check_targets(TARGETS)


@pytest.mark.parametrize("change", [
    {"pmax": 0.9 * 5.9e-3 * 0.652, "vmp": 0.95 * 0.652},
    {"pmax": 0.2 * 5.9e-3 * 0.652, "vmp": 0.5 * 0.652},
    {"n": 20.0},
])
def test_unreachable_targets_fail(change):
    with pytest.raises(ValueError, match="reference fit"):
        fit_pv_cell.fit_reference(dict(TARGETS, **change))


def test_unreachable_coefficients_fail(cell):
    reference = replace(cell, alpha=0.0, eg=1.11, rs_tc=0.0)
    with pytest.raises(ValueError, match="band gap"):
        fit_pv_cell.fit_temperature(reference, {"isc": 0.001, "voc": 0.003, "pmax": -0.002})


# netlist

def test_netlist_text(cell):
    text = fit_pv_cell.netlist(cell)
    lines = text.splitlines()
    assert lines[0] == "* generated by scripts/fit_pv_cell.py, do not edit"
    assert ".subckt pv_cell p n sun=1.0 rise=0 dim=1.0 dim_at=0" in lines
    assert lines[-1] == ".ends pv_cell"

    def number(pattern):
        return float(re.search(pattern, text, re.M).group(1))

    assert number(r"^bph n junction i = \{sun\*(\S+)\}") == pytest.approx(cell.iph, rel=1e-6)
    assert number(r"\*\(1 \+ (\S+)\*\(temper - 25\)\)") == pytest.approx(cell.alpha, rel=1e-6)
    assert number(r"^rshunt junction n (\S+)$") == pytest.approx(cell.rsh, rel=1e-6)
    assert number(r"^rseries junction p pv_series (\S+)$") == pytest.approx(cell.rs, rel=1e-6)
    assert number(r"is=(\S+)") == pytest.approx(cell.i0, rel=1e-6)
    assert number(r" n=(\S+)") == pytest.approx(cell.n, rel=1e-6)
    assert number(r"eg=(\S+)") == pytest.approx(cell.eg, abs=1e-6)
    assert number(r"tc1=(\S+)") == pytest.approx(cell.rs_tc, rel=1e-6)
    assert "dcell junction n pv_diode" in lines


def simulate(folder, cell, temp, sun, voltages):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "pv_cell.spice").write_text(fit_pv_cell.netlist(cell))
    control = []
    for index, voltage in enumerate(voltages):
        control += [f"alter vload dc = {voltage}", "op", f"echo \"point {index} $&vload#branch\""]
    deck = "\n".join([
        "pv_cell check", ".include pv_cell.spice", f".temp {temp}",
        "xcell p 0 pv_cell" + ("" if sun is None else f" sun={sun}"), "vload p 0 0", ".control", *control, "quit", ".endc", ".end", ""])
    (folder / "check.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^point (\d+) (\S+)$", result.stdout, re.M))
    assert len(found) == len(voltages), result.stdout + result.stderr
    return [float(found[str(index)]) for index in range(len(voltages))]


@pytest.mark.parametrize("temp, sun", [(25.0, 1.0), (70.0, 1.0), (0.0, 0.2), (27.0, None)])
def test_netlist_matches_the_model_in_ngspice(cell, tmp_path, temp, sun):
    voltages = [0.0, 0.3, 0.4, 0.5]
    simulated = simulate(tmp_path, cell, temp, sun, voltages)
    expected = fit_pv_cell.current(cell, voltages, temp, 1.0 if sun is None else sun)
    assert simulated == pytest.approx(list(expected), rel=2e-3)


def test_main_writes_the_netlist(cell, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(fit_pv_cell, "fit", lambda: cell)
    target = tmp_path / "pv_cell.spice"
    assert fit_pv_cell.main(["--out", str(target)]) == 0
    assert target.read_text() == fit_pv_cell.netlist(cell)
    assert "voc coefficient -0.300 %/K" in capsys.readouterr().out


def test_dimmed_light_in_ngspice(cell, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "pv_cell.spice").write_text(fit_pv_cell.netlist(cell))
    deck = "\n".join([
        "pv_cell dimmed", ".include pv_cell.spice", ".temp 25", "xcell p 0 pv_cell sun=1.0 dim=0.2 dim_at=2u",
        "vload p 0 0", ".control", "tran 0.1u 6u", "meas tran before find vload#branch at=1u",
        "meas tran after find vload#branch at=5u", "quit", ".endc", ".end", ""])
    (tmp_path / "dim.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "dim.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^(before|after)\s*=\s*(\S+)", result.stdout, re.M))
    assert float(found["before"]) == pytest.approx(5.9e-3, rel=2e-3)
    assert float(found["after"]) / float(found["before"]) == pytest.approx(0.2, rel=0.02)
