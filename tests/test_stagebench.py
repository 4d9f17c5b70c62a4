import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import stagebench  # noqa: E402
from wholeip import MeasureError  # noqa: E402


def test_reuse_held_open_in_the_copy():
    cells = (ROOT / "cells" / "power_stage.spice").read_text()
    assert "xgre1 nrskip gre vdrv vss power_stage_inv" in cells
    copy = stagebench.without_reuse(cells)
    assert "xgre1 nrskip" not in copy
    assert copy.count(stagebench.REUSE_HELD_OPEN) == 1
    assert len(copy.splitlines()) == len(cells.splitlines())


def test_missing_or_doubled_driver_fails():
    with pytest.raises(MeasureError):
        stagebench.without_reuse("xgre2 nrskip gre vdrv vss power_stage_inv\n")
    with pytest.raises(MeasureError):
        stagebench.without_reuse("xgre1 nrskip gre vdrv vss power_stage_inv\n" * 2)


def test_any_driver_input_is_held_open():
    copy = stagebench.without_reuse("xgre1 naskip gre vdrv vss power_stage_inv wn=1 wp=2\n")
    assert copy == stagebench.REUSE_HELD_OPEN + " wn=1 wp=2\n"
