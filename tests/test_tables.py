import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import tables  # noqa: E402

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt"]
LENGTHS = [0.15, 0.5, 1.0, 2.0]
RON_DEVICES = ["nfet_01v8_lvt", "nfet_01v8", "pfet_01v8"]
SUPPLIES = [round(0.4 + 0.1 * k, 2) for k in range(12)]
CAP_LENGTHS = [4.0, 8.0, 10.0]
CAP_GATE = [round(0.05 * k, 2) for k in range(31)]


# measures

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 2020
tplh0               =  6.931090e-10 targ=  1.698109e-09 trig=  1.005000e-09
tphl0               =  6.864070e-10 targ=  6.701407e-09 trig=  6.015000e-09
tplh1               =  -2.5E-11 targ=  1.0e-09 trig=  1.025e-09
 meas tran tphl1 trig v(a) val=0.25 rise=1 targ v(b) val=0.25 fall=1 failed!
tplh10              =  4e-11
   tplh2 = 5e-11
moscap 0 0.05 1E-12
moscap 2 1.5 -3.25e-13
moscap 1 0.1
"""


def test_parse_measures_rising():
    assert tables.parse_measures(LOG, "tplh") == {"tplh0": 6.931090e-10, "tplh1": -2.5e-11, "tplh10": 4e-11}


def test_parse_measures_falling_skips_failed():
    assert tables.parse_measures(LOG, "tphl") == {"tphl0": 6.864070e-10}


def test_parse_measures_empty_log():
    assert tables.parse_measures("", "tplh") == {}


def test_parse_moscap():
    assert tables.parse_moscap(LOG) == {(0, 0.05): 1e-12, (2, 1.5): -3.25e-13}


def test_parse_moscap_keys_match_the_gate_steps():
    log = "".join(f"moscap 1 {gate} 1e-12\n" for gate in CAP_GATE)
    found = tables.parse_moscap(log)
    assert all((1, gate) in found for gate in tables.CAP_GATE)


# dc data

def test_read_dc():
    found = tables.read_dc(CASES / "tables_dc.txt")
    assert list(found) == ["v-sweep", "@m.xr0.msky130_fd_pr__nfet_01v8_lvt[id]", "@m.xr2.msky130_fd_pr__pfet_01v8[id]"]
    assert found["v-sweep"] == [0.5, 1.0, 1.5]
    assert found["@m.xr0.msky130_fd_pr__nfet_01v8_lvt[id]"] == [1e-4, 2.5e-4, 4e-4]
    assert found["@m.xr2.msky130_fd_pr__pfet_01v8[id]"] == [-2e-5, -5e-5, -1e-4]


@pytest.mark.parametrize("text", ["", " v-sweep v(a)\n", " v-sweep v(a)\n\n"])
def test_read_dc_without_points_fails(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError, match="no points"):
        tables.read_dc(path)


def test_read_dc_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_dc(tmp_path / "dc.txt")


@pytest.mark.parametrize("text", [
    " v-sweep v(a)\n 0.0 1.0\n 0.1 nan?\n",
    " v-sweep v(a)\n 0.0 1.0\n 0.1\n",
])
def test_read_dc_garbled_fails(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises((ValueError, IndexError, RuntimeError)):
        tables.read_dc(path)


def test_read_dc_extra_column_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(a)\n 0.0 1.0 2.0\n 0.1 1.1 2.1\n")
    with pytest.raises((ValueError, IndexError, RuntimeError)):
        tables.read_dc(path)


# model bins

def subckt(device, bins, kind="nmos"):
    lines = [f".subckt  sky130_fd_pr__{device}  d g s b  mult=1",
             f"Msky130_fd_pr__{device} d g s b model_{device} l = {{l}} w = {{w}}"]
    for index, (lmin, lmax, wmin, wmax) in enumerate(bins):
        lines += [f".model model_{device}.{index} {kind}",
                  f"+ level = 54 lmin = {lmin * 1e-6:.4E} lmax = {lmax * 1e-6:.4E} wmin = {wmin * 1e-6:.4E}",
                  f"+ wmax = {wmax * 1e-6:.4E} version = 4.5 lwmin = 9 xl = 0"]
    lines.append(f".ends sky130_fd_pr__{device}")
    return "\n".join(lines) + "\n"


LVT_BINS = [(0.15, 0.5, 0.42, 1.0), (0.5, 20.0, 1.0, 7.0)]
PLAIN_BINS = [(0.15, 1.0, 0.36, 5.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_model_bins_in_um(order):
    parts = [subckt("nfet_01v8_lvt", LVT_BINS), subckt("nfet_01v8", PLAIN_BINS)][::order]
    text = "* models\n" + "".join(parts)
    assert tables.model_bins("nfet_01v8", text) == [pytest.approx(PLAIN_BINS[0], rel=1e-9)]
    found = tables.model_bins("nfet_01v8_lvt", text)
    assert len(found) == 2
    for bin_found, bin_wanted in zip(found, LVT_BINS):
        assert bin_found == pytest.approx(bin_wanted, rel=1e-9)


def test_model_bins_pmos():
    found = tables.model_bins("pfet_01v8", subckt("pfet_01v8", PLAIN_BINS, "pmos"))
    assert found == [pytest.approx(PLAIN_BINS[0], rel=1e-9)]


def test_model_bins_unknown_device_fails():
    with pytest.raises(ValueError, match="no subcircuit sky130_fd_pr__nfet_01v8_lvt"):
        tables.model_bins("nfet_01v8_lvt", subckt("nfet_01v8", PLAIN_BINS))


def test_model_bins_without_models_fails():
    with pytest.raises(ValueError, match="no model bins"):
        tables.model_bins("nfet_01v8", subckt("nfet_01v8", []))


def test_model_bins_missing_limit_fails():
    text = subckt("nfet_01v8", PLAIN_BINS).replace("wmax =", "wmaxx =")
    with pytest.raises(ValueError, match="bin without wmax"):
        tables.model_bins("nfet_01v8", text)


BINS = [(0.15, 1.0, 0.42, 7.0)]


@pytest.mark.parametrize("width, length, inside", [
    (4.0, 0.5, True),
    (0.42, 0.15, True),
    (7.0, 1.0, True),
    (0.41, 0.5, False),
    (7.01, 0.5, False),
    (4.0, 0.14, False),
    (4.0, 1.01, False),
    (0.5, 4.0, False),
])
def test_in_bin(width, length, inside):
    assert tables.in_bin(BINS, width, length) is inside


def test_in_bin_any_of_several():
    bins = [(0.15, 1.0, 0.42, 7.0), (1.0, 20.0, 1.0, 100.0)]
    assert tables.in_bin(bins, 50.0, 10.0)
    assert tables.in_bin(bins, 0.5, 0.5)
    assert not tables.in_bin(bins, 0.5, 10.0)
    assert not tables.in_bin([], 1.0, 1.0)


CAP_BINS = [(0.15, 20.0, 0.42, 10.0), (0.15, 2.0, 1.0, 100.0)]
COMMON_BINS = [(0.15, 2.0, 0.42, 10.0)]


def models_file(folder, cap_bins):
    text = "".join(subckt(device, COMMON_BINS, "pmos" if device.startswith("p") else "nmos")
                   for device in ["nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"])
    text += subckt("nfet_01v8_lvt", cap_bins)
    path = folder / "models_fet.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_check_geometries_largest_cap_device(tmp_path, monkeypatch, order):
    monkeypatch.setattr(tables, "MODELS", models_file(tmp_path, CAP_BINS[::order]))
    assert tables.check_geometries() == pytest.approx((100.0, 20.0), rel=1e-9)


def test_check_geometries_outside_every_bin_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "MODELS", models_file(tmp_path, COMMON_BINS))
    with pytest.raises(ValueError, match="nfet_01v8_lvt w=10.0 l=4.0 lies outside every model bin"):
        tables.check_geometries()


# corner tables

def gmid_name(i, j, device, quantity):
    return f"@m.xg{i}{j}.msky130_fd_pr__{device}[{quantity}]"


def write_dc(folder, gate, changes=None):
    columns = {"v-sweep": gate}
    for i, device in enumerate(DEVICES):
        sign = -1 if device.startswith("p") else 1
        for j, _ in enumerate(LENGTHS):
            columns[gmid_name(i, j, device, "id")] = [sign * 4e-6 * (n + 1) for n in range(len(gate))]
            columns[gmid_name(i, j, device, "gm")] = [4e-5] * len(gate)
            columns[gmid_name(i, j, device, "gds")] = [4e-7] * len(gate)
            columns[gmid_name(i, j, device, "cgg")] = [1e-15] * len(gate)
            columns[gmid_name(i, j, device, "cgso")] = [0.25e-15] * len(gate)
            columns[gmid_name(i, j, device, "cgdo")] = [0.75e-15] * len(gate)
    for i, device in enumerate(RON_DEVICES):
        sign = -1 if device.startswith("p") else 1
        columns[f"@m.xr{i}.msky130_fd_pr__{device}[id]"] = [sign * 5e-4 * (n + 1) for n in range(len(gate))]
    columns.update(changes or {})
    names = list(columns)
    rows = [" " + " ".join(names)]
    for n in range(len(gate)):
        rows.append(" " + " ".join(f"{columns[name][n]:.7e}" for name in names))
    (folder / "dc.txt").write_text("\n".join(rows) + "\n")


def delay_log(skip=None, rising=1e-11, falling=2e-11):
    lines = []
    for k in range(len(SUPPLIES)):
        if k != skip:
            lines.append(f"tplh{k}               =  {rising * (k + 1):.6e} targ=  1e-06 trig=  1e-06")
            lines.append(f"tphl{k}               =  {falling * (k + 1):.6e} targ=  1e-06 trig=  1e-06")
    return "\n".join(lines) + "\n"


def moscap_log(skip=None):
    lines = []
    for gate in CAP_GATE:
        for k in range(len(CAP_LENGTHS)):
            if (k, gate) != skip:
                lines.append(f"moscap {k} {gate} {-1e-13 * (k + 1):.6E}")
    return "\n".join(lines) + "\n"


GATE = [0.45, 0.5, 0.55]


def test_corner_tables_conversions(tmp_path):
    write_dc(tmp_path, GATE)
    gmid, ron, delays, capacitance = tables.corner_tables("tt", tmp_path, delay_log())

    assert len(gmid) == len(DEVICES) * len(LENGTHS) * len(GATE)
    ft = 4e-5 / (2 * math.pi * 2e-15) / 1e9
    for row in gmid:
        n = GATE.index(row[3])
        assert row[1] == "tt"
        assert row[4:] == pytest.approx((10.0 / (n + 1), 1.0 * (n + 1), 100.0, ft), rel=1e-6)
    assert [row[0] for row in gmid[::len(GATE) * len(LENGTHS)]] == DEVICES
    assert [row[2] for row in gmid[:len(GATE) * len(LENGTHS):len(GATE)]] == LENGTHS

    assert [(row[0], row[2]) for row in ron] == [(device, vgs) for device in RON_DEVICES for vgs in (0.5, 0.55)]
    for row in ron:
        n = GATE.index(row[2])
        assert row[3] == pytest.approx(0.05 / (5e-4 * (n + 1)) * 10.0, rel=1e-6)

    assert len(delays) == len(SUPPLIES)
    for k, row in enumerate(delays):
        assert row[:2] == ("tt", SUPPLIES[k])
        assert row[2:] == pytest.approx((10.0 * (k + 1), 20.0 * (k + 1), 15.0 * (k + 1)), rel=1e-6)
    assert capacitance == []


def test_corner_tables_moscap(tmp_path):
    write_dc(tmp_path, GATE)
    log = delay_log() + moscap_log()
    capacitance = tables.corner_tables("ss", tmp_path, log)[3]
    assert len(capacitance) == len(CAP_LENGTHS) * len(CAP_GATE)
    for row in capacitance:
        k = CAP_LENGTHS.index(row[0])
        assert row[2] == pytest.approx(1e-13 * (k + 1) / (10.0 * row[0]) * 1e15, rel=1e-6)
    assert [row[1] for row in capacitance[:len(CAP_GATE)]] == CAP_GATE


@pytest.mark.parametrize("log, message", [
    (delay_log(skip=3), "delay at 0.7 V was not measured"),
    (delay_log(rising=-1e-11), "nonpositive inverter delay"),
    (delay_log(falling=0.0), "nonpositive inverter delay"),
    ("", "not measured"),
])
def test_corner_tables_bad_delays_fail(tmp_path, log, message):
    write_dc(tmp_path, GATE)
    with pytest.raises(RuntimeError, match=message):
        tables.corner_tables("tt", tmp_path, log)


def test_corner_tables_missing_moscap_point_fails(tmp_path):
    write_dc(tmp_path, GATE)
    with pytest.raises(RuntimeError, match="moscap l=8.0 at 0.35 V was not measured"):
        tables.corner_tables("ss", tmp_path, delay_log() + moscap_log(skip=(1, 0.35)))


@pytest.mark.parametrize("quantity, value", [("id", 0.0), ("gds", 0.0), ("gds", -1e-7), ("cgg", -1e-15)])
def test_corner_tables_nonpositive_device_values_fail(tmp_path, quantity, value):
    write_dc(tmp_path, GATE, {gmid_name(1, 2, "nfet_01v8_lvt", quantity): [1e-6, value, 1e-6]})
    with pytest.raises(RuntimeError, match="nfet_01v8_lvt l=1.0 vgs=0.5"):
        tables.corner_tables("tt", tmp_path, delay_log())


def test_corner_tables_missing_column_fails(tmp_path):
    write_dc(tmp_path, GATE)
    path = tmp_path / "dc.txt"
    path.write_text(path.read_text().replace("@m.xr1.msky130_fd_pr__nfet_01v8[id]", "@m.xr1.nokit[id]"))
    with pytest.raises(KeyError):
        tables.corner_tables("tt", tmp_path, delay_log())


# decks

def test_deck_corners():
    typical, slow = tables.deck("tt"), tables.deck("ss")
    assert typical.splitlines()[0] == "sizing tables, corner tt"
    assert f".lib {tables.LIBRARY} tt" in typical.splitlines()
    assert ".temp 27.0" in typical.splitlines()
    assert ".temp 0.0" in slow.splitlines()
    assert "moscap" not in typical
    assert slow.count('echo "moscap') == len(CAP_LENGTHS) * len(CAP_GATE)
    assert typical.count("meas tran tplh") == typical.count("meas tran tphl") == len(SUPPLIES)


def test_deck_bias_signs():
    lines = tables.deck("tt").splitlines()
    assert "vdn dn 0 0.6" in lines
    assert "vdp dp 0 -0.6" in lines
    assert "egn gn 0 g 0 -1" in lines
    assert any(line.startswith("xg20 dp gn 0 0 sky130_fd_pr__pfet_01v8 ") for line in lines)
    assert any(line.startswith("xg00 dn g 0 0 sky130_fd_pr__nfet_01v8 ") for line in lines)
    assert any(line.startswith("xr2 rp gn 0 0 sky130_fd_pr__pfet_01v8 ") for line in lines)


def test_junctions():
    assert tables.junctions(4.0) == "ad=1.16 as=1.16 pd=8.58 ps=8.58"


@pytest.mark.parametrize("vdd, width", [(0.4, 2e-3), (0.5, 2e-4), (0.7, 2e-6), (1.5, 20e-9)])
def test_inverter_window(vdd, width):
    assert tables.inverter_window(vdd) == pytest.approx(width, rel=1e-9)
