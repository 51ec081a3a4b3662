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
