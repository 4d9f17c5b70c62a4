import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import stagebench  # noqa: E402
from wholeip import MeasureError  # noqa: E402


def test_reuse_held_open_in_the_copy():
    cells = (ROOT / "cells" / "power_stage.spice").read_text()
    copy = stagebench.without_reuse(cells)
    assert stagebench.REUSE_DRIVER not in copy
    assert copy.count(stagebench.REUSE_HELD_OPEN) == 1
    assert len(copy.splitlines()) == len(cells.splitlines())


def test_missing_or_doubled_driver_fails():
    with pytest.raises(MeasureError):
        stagebench.without_reuse("xgre1 other gre vdrv vss power_stage_inv\n")
    with pytest.raises(MeasureError):
        stagebench.without_reuse((stagebench.REUSE_DRIVER + "\n") * 2)
