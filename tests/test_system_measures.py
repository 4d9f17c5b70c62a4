import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/system.spice"
SIGNALS = ROOT / "tests/cases/system_signals.spice"
PROBE = "@r.xdut.xstage.xrhi.rbody[i]"


def control_block(bench_text):
    start = bench_text.index(".control")
    end = bench_text.index(".endc") + len(".endc")
    block = bench_text[start:end]
    # the synthetic signals have no stage, so the gate-drive probe reads 0
    return block.replace(PROBE, "0").replace(" uic", "")


def run(signals, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "deck.spice"
    deck.write_text(signals + "\n" + control_block(BENCH.read_text()) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def test_known_answers(tmp_path):
    figures = run(SIGNALS.read_text(), tmp_path)
    assert figures["vload_v"] == pytest.approx(1.35, abs=1e-4)
    # 1.01 * 1.35 is crossed at 89.2 us on the falling ramp, plus the 1 us filter
    assert figures["settle_us"] == pytest.approx(90.2 - 28.05, abs=0.3)
    assert figures["release_us"] == pytest.approx(28.05, abs=0.05)
    assert figures["rst_falls"] == 1
    assert figures["vloc_min_v"] == pytest.approx(0.8, abs=1e-3)
    # 1.2 V into 12 kohm, 0.5 V into 1 kohm, 1.35 V into 1.5 kohm
    assert figures["control_uw"] == pytest.approx(120, rel=1e-3)
    assert figures["pv_uw"] == pytest.approx(250, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(100 * 1.35**2 / 1.5e3 / 250e-6, rel=1e-3)


def test_settling_from_below(tmp_path):
    signals = SIGNALS.read_text().replace(
        "pwl(0 0 40u 1.30 60u 1.40 100u 1.35 160u 1.35)",
        "pwl(0 0 40u 1.20 100u 1.30 120u 1.35 160u 1.35)")
    figures = run(signals, tmp_path)
    # 0.99 * 1.35 is crossed at 114.6 us on the last ramp, plus the filter
    assert figures["settle_us"] == pytest.approx(115.6 - 28.05, abs=0.3)


def test_no_reset_fall(tmp_path):
    signals = SIGNALS.read_text().replace(
        "pwl(0 0 28u 0 28.1u 1.2 70.5u 1.2 70.6u 0 75u 0 75.1u 1.2 160u 1.2)",
        "pwl(0 0 28u 0 28.1u 1.2 160u 1.2)")
    figures = run(signals, tmp_path)
    assert figures["rst_falls"] == 0


def test_reset_never_released(tmp_path):
    signals = SIGNALS.read_text().replace(
        "pwl(0 0 28u 0 28.1u 1.2 70.5u 1.2 70.6u 0 75u 0 75.1u 1.2 160u 1.2)", "0")
    figures = run(signals, tmp_path)
    assert "settle_us" not in figures
    assert "release_us" not in figures
