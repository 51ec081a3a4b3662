import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pytest

import results_table

CASES = Path(__file__).resolve().parent / "cases"
SPECS = [{"name": "supply_current", "max": 1.5, "unit": "uA", "corners": ["tt"]},
         {"name": "conversion", "max": 12, "unit": "LSB"},
         {"name": "int1_residual_offset", "min": -300, "max": 300, "unit": "uV"}]


def test_known_table():
    lines = results_table.table(SPECS, results_table.read_values(CASES / "values.csv")).splitlines()
    assert lines[2] == "| supply_current (uA) | <= 1.5 | 0.4977 |  |  |  | schematic |"
    assert lines[3] == "| conversion (LSB) | <= 12 | 1.333 | no figure | no figure | 1.333 | schematic |"
    assert lines[4].startswith("| int1_residual_offset (uV) | -300 to 300 | -66.38 to 95.41 (2 samples) | no figure")


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\nconversion,tt,1.0\n")
    with pytest.raises(ValueError):
        results_table.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\nconversion,nocorner,1.0,LSB,schematic\n")
    with pytest.raises(ValueError):
        results_table.read_values(bad)
    bad.write_text("row,where,value,unit,netlist\nconversion,tt,abc,LSB,schematic\n")
    with pytest.raises(ValueError):
        results_table.read_values(bad)
