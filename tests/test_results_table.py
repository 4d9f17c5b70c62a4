import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402

CONFIG = """\
[[spec]]
name = "vout"
figure = "system.vload_v"
min = 1.1
unit = "V"

[[spec]]
name = "band"
figure = "frontend.top_v"
min = 0.8
max = 0.9

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 4
samples = 30
statistic = "3sigma"
corners = ["tt"]

[[spec]]
name = "model"
figure = "model.agreement_pct"
max = 5
"""

VALUES = """\
row,where,value,unit,netlist
vout,tt sun=1.0,1.34,V,schematic
vout,ss_cold sun=1.0,1.05,V,schematic
band,tt vdd=1.0,0.82,V,schematic
band,tt vdd=1.5,0.87,V,schematic
offset,"tt, 3sigma of 30 samples",-3.8,mV,schematic
offset,"tt, 3sigma of 30 samples",3.6,mV,schematic
"""


def test_table_gives_worst_values_ranges_and_misses(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    lines = results_table.table(tmp_path / "config.toml", tmp_path / "values.csv").splitlines()
    assert lines[2] == "| vout (system.vload_v) | >= 1.1 V | 1.34 | 1.05, not met |  | extracted stage |"
    assert lines[3] == "| band (frontend.top_v) | >= 0.8, <= 0.9 | 0.82 to 0.87 (2 runs) |  |  | schematic |"
    assert "-3.8 to 3.6 (mean and 3sigma of 30 samples)" in lines[4]
    assert lines[5].endswith("|  |  |  | not run |")


def test_missing_values_file_fails(tmp_path):
    assert results_table.main(["--values", str(tmp_path / "none.csv")]) == 1
