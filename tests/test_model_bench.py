import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pytest

import model_bench


def test_printed_code():
    assert model_bench.printed_code("VCD info\ncode = 2731\n", "model") == 2731
    assert model_bench.printed_code("b11 = 1\ncode = 4095\nNote: done\n", "deck") == 4095


@pytest.mark.parametrize("text", ["", "code = \n", "code = 12.5\n", "code = 4096\n", "code = -1\n",
                                  "code = 10\ncode = 11\n", "code = x\n"])
def test_missing_or_garbled_code_fails(text):
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.printed_code(text, "deck")


def test_conversion_deck_holds_corner_and_input():
    deck = model_bench.conversion_deck(-0.45, "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[0].startswith("* ")
    assert deck[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param vin_dc=-0.450000"]
    assert not any("$ROOT" in line for line in deck)
    assert any(line.startswith("tran ") for line in deck)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["model_bench.py", "inl"]) == 1
    assert model_bench.main(["model_bench.py", "other"]) == 1


def test_collect_run_folders(tmp_path):
    for name, text in (("tt_vin_-0.45", "code_model = 513\ncode_diff_lsb = 2\n"), ("ss_cold_vin_0.0", "code_diff_lsb = 0\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    rows = model_bench.collect([tmp_path / "tt_vin_-0.45", tmp_path / "ss_cold_vin_0.0"]).splitlines()
    assert rows == ["row,where,value,unit,netlist", "model_agreement,tt vin=-0.45,2,LSB,schematic",
                    "model_agreement,ss_cold vin=0,0,LSB,schematic"]


@pytest.mark.parametrize("name, text", [("tt_vin_0.2", "code_model = 2730\n"), ("ff_hot_vin_0.2", "code_diff_lsb = 0\n"),
                                        ("tt_vin_0.2", "code_diff_lsb = 1\ncode_diff_lsb = 2\n")])
def test_collect_garbled_folder_fails(tmp_path, name, text):
    (tmp_path / name).mkdir()
    (tmp_path / name / "command.log").write_text(text)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.collect([tmp_path / name])
