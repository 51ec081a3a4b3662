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


def test_model_rows_name_their_source(tmp_path, capsys):
    model = tmp_path / "model.csv"
    model.write_text("row,where,value,unit,netlist\n"
                     "model_agreement,tt vin=-0.45,1,LSB,schematic\nmodel_agreement,tt vin=0.45,3,LSB,schematic\n"
                     "inl,ss_hot,0.0369,% FS,schematic\n")
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "model_agreement"\nfigure = "model_check.code_diff_lsb"\nmax = 4\n'
                      'unit = "LSB"\ncorners = ["tt"]\n'
                      '[[spec]]\nname = "inl"\nfigure = "model_inl.inl_pct"\nmax = 0.05\nunit = "% FS"\n'
                      'corners = ["ss_hot"]\n'
                      '[[spec]]\nname = "supply_current"\nfigure = "adc.supply_current_ua"\nmax = 1.5\n'
                      'unit = "uA"\ncorners = ["tt"]\n')
    assert results_table.main(["results_table.py", f"{model},{CASES / 'values.csv'}", str(config)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| model_agreement (LSB) | <= 4 | 1 to 3 (2 inputs) |  |  |  | model and schematic |"
    assert lines[3] == "| inl (% FS) | <= 0.05 |  | 0.0369 |  |  | model (schematic block benches) |"
    assert lines[4] == "| supply_current (uA) | <= 1.5 | 0.4977 |  |  |  | schematic |"


def test_rst_table(capsys):
    config = Path(__file__).resolve().parents[1] / "signoff" / "iadc.limits.toml"
    assert results_table.main(["results_table.py", "--rst", str(CASES / "values.csv"), str(config)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
    row = lines.index("   * - supply_current (uA)")
    assert lines[row + 1:row + 7] == ["     - <= 1.5", "     - 0.4977", "     -", "     -", "     -", "     - schematic"]
