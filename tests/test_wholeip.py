import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import wholeip  # noqa: E402
from wholeip import MeasureError  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# vectors

def test_average_of_ramp_on_uneven_grid():
    time = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    assert wholeip.average(time, time, 0.0, 1.0) == pytest.approx(0.5)
    assert wholeip.average(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)


def test_average_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        wholeip.average(time, time, 0.5, 1.5)


def test_rising_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert list(wholeip.rising_edges(time, values, 0.5)) == pytest.approx([0.5, 3.0])


def test_read_table_round_trip(tmp_path):
    path = write_table(tmp_path / "t.txt", {"time": np.array([0, 1e-6, 2e-6]), "v(pv)": np.array([0.1, 0.2, 0.3])})
    table = wholeip.read_table(path)
    assert table["v(pv)"][2] == pytest.approx(0.3)


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time v(pv)\n0 0.1\n1e-6 0.2\n2e-6 garbage\n")
    with pytest.raises(MeasureError):
        wholeip.read_table(path)
    path.write_text("time v(pv)\n0 0.1\n1e-6\n2e-6 0.3\n")
    with pytest.raises(MeasureError):
        wholeip.read_table(path)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        wholeip.read_table(tmp_path / "none.txt")
    path = write_table(tmp_path / "t.txt", {"time": np.array([0, 1e-6, 2e-6]), "v(pv)": np.array([0.1, 0.2, 0.3])})
    with pytest.raises(MeasureError):
        wholeip.column(wholeip.read_table(path), "v(vload)")


# supervision

def reset_waveforms():
    time = np.linspace(0, 200e-6, 20001)
    vloc = np.interp(time, [0, 30e-6, 70e-6, 71e-6, 72e-6, 200e-6], [0, 1.2, 1.2, 0.8, 1.2, 1.2])
    rst_n = np.interp(time, [0, 28e-6, 28.1e-6, 70.5e-6, 70.6e-6, 75e-6, 75.1e-6, 200e-6],
                      [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    return time, rst_n, vloc


def test_release_falls_and_minimum():
    time, rst_n, vloc = reset_waveforms()
    release = wholeip.release_time(time, rst_n, vloc)
    assert release == pytest.approx(28.05e-6, abs=0.02e-6)
    assert wholeip.reset_falls(time, rst_n, vloc, release) == 1
    assert wholeip.minimum_after(time, vloc, release) == pytest.approx(0.8, abs=1e-3)


def test_never_released():
    time, _, vloc = reset_waveforms()
    assert wholeip.release_time(time, np.zeros_like(time), vloc) is None


# settling

def settle_case(shape):
    time = np.linspace(0, 560e-6, 56001)
    return time, np.interp(time, *zip(*shape))


def test_settling_from_above():
    # 1.01 * 1.35 is crossed on the falling ramp at 89.2 us
    time, vload = settle_case([(0, 0), (40e-6, 1.30), (60e-6, 1.40), (100e-6, 1.35), (560e-6, 1.35)])
    settle, final = wholeip.settling_time(time, vload, 28e-6)
    assert final == pytest.approx(1.35)
    assert settle == pytest.approx(89.2e-6 + 1e-6 - 28e-6, abs=0.3e-6)


def test_settling_from_below():
    # 0.99 * 1.35 is crossed on the last ramp at 114.6 us
    time, vload = settle_case([(0, 0), (40e-6, 1.20), (100e-6, 1.30), (120e-6, 1.35), (560e-6, 1.35)])
    settle, _ = wholeip.settling_time(time, vload, 28e-6)
    assert settle == pytest.approx(114.6e-6 - 28e-6, abs=1.2e-6)


def test_still_moving_fails_the_row():
    # a load voltage still climbing at the end leaves the band inside the dwell
    time, vload = settle_case([(0, 0), (40e-6, 1.20), (560e-6, 1.40)])
    settle, _ = wholeip.settling_time(time, vload, 28e-6)
    assert settle > 400e-6


def test_short_run_fails():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError):
        wholeip.settling_time(time, np.full_like(time, 1.3), 28e-6)


# comparator decisions

def decision_case(live_minus_held, cmp_levels, chop_levels):
    """One strobe every 10 us, a clock every 1 us; cmp and chop set per strobe."""
    time = np.arange(0, 60e-6, 5e-9)
    vctl = np.full_like(time, 1.2)
    clk = 1.2 * ((time % 1e-6) < 0.5e-6)
    strobe = np.zeros_like(time)
    cmp = np.zeros_like(time)
    chop = np.zeros_like(time)
    live = np.full_like(time, 0.3)
    held = np.full_like(time, 0.3)
    for index, (difference, level, chopped) in enumerate(zip(live_minus_held, cmp_levels, chop_levels)):
        start = (index + 1) * 10e-6
        window = (time >= start) & (time < start + 10e-6)
        strobe[(time >= start + 0.1e-6) & (time < start + 0.6e-6)] = 1.2
        cmp[window] = 1.2 * level
        chop[window] = 1.2 * chopped
        live[window] = 0.3 + difference / 4
    return time, clk, strobe, cmp, chop, live, held, vctl


def test_decisions_right_and_wrong_in_both_chop_states():
    # live above held by 2 mV (vload-referred): rising; cmp = 1 with chop = 0, cmp = 0 with chop = 1
    case = decision_case([2e-3, 2e-3, -2e-3, -2e-3, 2e-3], [1, 0, 0, 0, 0], [0, 1, 0, 1, 0])
    count, judged, wrong = wholeip.decisions(*case, release=5e-6, gain=0.25)
    assert (count, judged) == (5, 5)
    # the fourth (falling read as rising through chop) and fifth (rising read as falling) are wrong
    assert wrong == 2


def test_small_differences_are_not_judged():
    case = decision_case([0.5e-3, -0.5e-3, 3e-3], [0, 1, 1], [0, 0, 0])
    count, judged, wrong = wholeip.decisions(*case, release=5e-6, gain=0.25)
    assert (count, judged, wrong) == (3, 1, 0)


def test_gain_scales_the_threshold():
    # 2 mV vload-referred at gain 0.25 reads as 0.5 mV at gain 1
    case = decision_case([2e-3], [0], [0])
    assert wholeip.decisions(*case, release=5e-6, gain=0.25)[2] == 1
    assert wholeip.decisions(*case, release=5e-6, gain=1.0)[1] == 0


def test_decisions_before_release_are_ignored():
    case = decision_case([2e-3, 2e-3], [0, 1], [0, 0])
    assert wholeip.decisions(*case, release=15e-6, gain=0.25) == (1, 1, 0)


# supply figures

def test_current_ratio_and_efficiency(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    table = {
        "time": time,
        "v(pv)": np.full_like(time, 0.5),
        "i(vpv)": np.full_like(time, 3.3e-3),
        "v(vload)": np.full_like(time, 1.35),
        "i(vloadmeter)": np.full_like(time, 0.9e-3),
        "v(vloc)": np.full_like(time, 1.3),
    }
    figures = wholeip.supply_figures(table, (50e-6, 100e-6))
    assert figures["current_ratio"] == pytest.approx(3.3 / 0.9)
    assert figures["pv_uw"] == pytest.approx(1650)
    assert figures["load_uw"] == pytest.approx(1215)


def test_command_needs_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SUN", "1.0")
    assert wholeip.main(["system-run"]) == 1


# climb summary and logs

def test_reversals_ignore_small_moves():
    path = [0.25, 0.275, 0.30, 0.3005, 0.275, 0.30, 0.30, 0.325]
    assert wholeip.reversals(path, 2e-3) == 2
    assert wholeip.reversals(path[::-1], 2e-3) == 2
    assert wholeip.reversals([0.3, 0.3, 0.3], 2e-3) == 0


def test_log_parameters(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ntsweep = 5.0e-05\ntpoint = 2e-05\n")
    assert wholeip.log_parameters(log, ["tsweep", "tpoint"]) == {"tsweep": 5e-5, "tpoint": 2e-5}
    with pytest.raises(MeasureError):
        wholeip.log_parameters(log, ["trelease"])
    with pytest.raises(MeasureError):
        wholeip.log_parameters(tmp_path / "none.log", ["tsweep"])


def test_printed_figures_reads_meas_and_echo():
    text = "vload_v             =  1.358700e+00\nratio = 3.2\nnote = text\n  pv_v = 0.5 at= 1e-6\nbound_pct=  9.0e+01\n"
    assert wholeip.printed_figures(text) == {"vload_v": 1.3587, "ratio": 3.2, "pv_v": 0.5, "bound_pct": 90.0}


def test_coldstart_without_local_supply_fails():
    time = np.linspace(0, 200e-6, 2001)
    table = {"time": time, "v(vloc)": np.full_like(time, 0.82)}
    with pytest.raises(MeasureError, match="never reaches"):
        wholeip.coldstart_figures(table)


def tracking_case(final):
    """A sweep whose best point is 1.40 V and whose last point is 1.25 V, then a climb to final."""
    time = np.linspace(0, 630e-6, 63001)
    levels = [1.30, 1.36, 1.40, 1.39, 1.37, 1.34, 1.30, 1.25]
    vload = np.full_like(time, 1.2)
    for index, level in enumerate(levels):
        vload[(time >= 50e-6 + index * 20e-6) & (time < 70e-6 + index * 20e-6)] = level
    vload[time >= 210e-6] = np.interp(time[time >= 210e-6], [210e-6, 400e-6, 630e-6], [1.25, final, final])
    vloc = np.full_like(time, 1.3)
    rst_n = np.where(time > 30e-6, 1.3, 0.0)
    clk = 1.3 * ((time % 1e-6) < 0.5e-6)
    strobe = 1.3 * ((time % 16e-6) > 14e-6) * ((time % 16e-6) < 14.5e-6)
    vctrl = np.interp(time, [0, 210e-6, 400e-6, 630e-6], [0.85, 0.25, 0.55, 0.55])
    return {
        "time": time, "v(vload)": vload, "v(vloc)": vloc, "v(xdut.rst_n)": rst_n, "v(pv)": vload / 2.7,
        "i(vpv)": 3.2 * vload / 1.5e3, "i(vloadmeter)": vload / 1.5e3, "v(vctrl)": vctrl,
        "v(xdut.clk)": clk, "v(xdut.strobe)": strobe, "v(xdut.cmp)": np.zeros_like(time),
        "v(xdut.chop)": np.zeros_like(time), "v(xdut.xsampler.live)": vload / 4,
        "v(xdut.xsampler.held)": vload / 4,
    }


def test_tracking_ratio_known_answer():
    figures = wholeip.tracking_figures(tracking_case(1.372), 50e-6, 20e-6, 210e-6)
    assert figures["best_v"] == pytest.approx(1.40, abs=1e-3)
    assert figures["ratio_pct"] == pytest.approx(98.0, abs=0.02)
    assert figures["sweep_end_pct"] == pytest.approx(100 * 1.25 / 1.40, abs=0.01)
    assert figures["current_ratio"] == pytest.approx(3.2)
    assert figures["climb_start_v"] == pytest.approx(0.25)


def test_tracking_that_stays_low_fails_the_row():
    figures = wholeip.tracking_figures(tracking_case(1.25), 50e-6, 20e-6, 210e-6)
    assert figures["ratio_pct"] < 97


def test_tracking_released_after_the_sweep_starts_fails():
    case = tracking_case(1.372)
    case["v(xdut.rst_n)"] = np.where(case["time"] > 60e-6, 1.3, 0.0)
    with pytest.raises(MeasureError, match="after the sweep starts"):
        wholeip.tracking_figures(case, 50e-6, 20e-6, 210e-6)


def test_bench_deck_puts_in_header_cells_parameters_and_options(monkeypatch, tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title line\n.option reltol=2e-3\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\nr1 a 0 1\n"
                    ".control\ntran 1n 1u\n.endc\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt leaf a\n.ends leaf\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = wholeip.bench_deck(deck, {"sun": "0.5"}, options="reltol=1e-4")
    lines = text.splitlines()
    assert lines[:5] == ["title line", ".include /h/header.spice", f".include {cells}", ".param sun=0.5",
                         ".option reltol=2e-3"]
    # the added options come after the deck's own, so they take effect
    assert lines.index(".option reltol=1e-4") == lines.index(".control") - 1
    assert f'sim_args=["{Path.cwd()}/x.vvp"]' in text
    assert ".option reltol=1e-4" not in wholeip.bench_deck(deck, {"sun": "0.5"})


def test_levels_above_come_in_without_the_listed_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "upper.spice").write_text(
        "* upper\n.subckt upper a\nxleaf a leaf\n.ends upper\n\n.subckt LEAF a\nr1 a 0 1\n.ends leaf\n")
    (tmp_path / "benches").mkdir()
    body = "\n.include ../cells/upper.spice\nxdut n upper\n"
    text = wholeip.levels_above(body, tmp_path / "benches", ".subckt leaf a\nr1 a 0 2\n.ends leaf\n")
    assert ".subckt upper a" in text and "xleaf a leaf" in text
    assert "LEAF" not in text and "r1 a 0 1" not in text
    assert ".include" not in text


def test_missing_level_above_fails(tmp_path):
    with pytest.raises(wholeip.MeasureError, match="not found"):
        wholeip.levels_above(".include ../cells/none.spice\n", tmp_path, "")


def test_step_limit_goes_into_the_single_tran_line():
    deck = "title\n.control\ntran 10n 600u uic\n.endc\n"
    assert "tran 10n 600u 0 5n uic" in wholeip.limited_step(deck, "5n")
    with pytest.raises(wholeip.MeasureError):
        wholeip.limited_step(deck.replace("uic", ""), "5n")


def test_lowlight_run_ending_soon_after_the_dim_fails():
    time, rst_n, vloc = reset_waveforms()
    table = {"time": time, "v(xdut.rst_n)": rst_n, "v(vloc)": vloc}
    with pytest.raises(MeasureError, match="too soon"):
        wholeip.lowlight_figures(table, tdim=100e-6)
