import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import stagebench  # noqa: E402
from wholeip import MeasureError  # noqa: E402

CORE = "xcore pv vss vload vdrv pa pr pb skip_n vbn vref vload_high c1ba c2ba\n+ power_stage_core\n"


def test_reuse_phase_tied_low_in_the_copy():
    cells = (ROOT / "cells" / "power_stage.spice").read_text()
    copy = stagebench.without_reuse(cells)
    assert "xcore pv vss vload vdrv pa vss pb skip_n" in copy
    assert len(copy.splitlines()) == len(cells.splitlines())


def test_reuse_phase_drives_only_the_reuse_switches():
    cells = (ROOT / "cells" / "power_stage.spice").read_text()
    core = re.search(r"^\.subckt power_stage_core .*?^\.ends", cells, re.M | re.S).group(0)
    users = [line for line in core.splitlines()[2:] if re.search(r"(?<!\S)pr(?!\S)", line)]
    assert users == ["xskipr pr skip_n nrskip vdrv vss power_stage_nand"]


def test_missing_or_doubled_core_fails():
    with pytest.raises(MeasureError):
        stagebench.without_reuse(CORE.replace("xcore", "xstage"))
    with pytest.raises(MeasureError):
        stagebench.without_reuse(CORE * 2)


def test_extracted_core_is_held_open_the_same_way():
    copy = stagebench.without_reuse(CORE)
    assert copy.startswith("xcore pv vss vload vdrv pa vss pb skip_n")
