import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pytest

import third_stage


def loop_decisions(u):
    """The plan's loop equations with v[0] forced to +1, states in units of VREF."""
    x1 = x2 = 0.0
    decisions = []
    for k in range(third_stage.FRAME):
        v = 1 if k == 0 else (1 if x2 >= 0.0 else -1)
        decisions.append(v)
        x1, x2 = x1 + (u - v) / 6.0, x2 + 0.6 * x1 - 0.3 * v
    return decisions


def bits_line(vin, decisions):
    return f"bits {vin:.9f} " + "".join("1" if v > 0 else "0" for v in reversed(decisions))


def test_known_codes():
    # the plan's codes at +-0.4 V against VREF = 0.6 V
    assert third_stage.second_stage_code(loop_decisions(0.4 / 0.6)) == 3413
    assert third_stage.second_stage_code(loop_decisions(-0.4 / 0.6)) == 683
    # the third stage's error, the sum of x2 over the frame, reaches 2.57 codes over +-0.48 V
    for vin in (-0.45, -0.2, 0.1, 0.45):
        ideal = 2048 + 2048 * vin / 0.6
        assert abs(third_stage.third_stage_code(loop_decisions(vin / 0.6)) - ideal) <= 3.0


def test_first_decision_weights():
    # one +1 then all -1: S1 = 1, 0, -1, ... so the codes sit far below half scale
    decisions = [1] + [-1] * 127
    assert third_stage.second_stage_code(decisions) == 0
    assert third_stage.third_stage_code(decisions) == 0


def test_bit_order_is_cycle_127_first():
    decisions = loop_decisions(0.3)
    (vin, read), *_ = third_stage.read_bits([bits_line(0.18, decisions)] * 3)
    assert read == decisions and vin == pytest.approx(0.18)


def test_ramp_figures(capsys, tmp_path):
    lines = [bits_line(vin, loop_decisions(vin / 0.6)) for vin in (-0.48 + 0.03 * k for k in range(33))]
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join(lines) + "\n")
    assert third_stage.main(["third_stage.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_third_stage_pct"]) < float(printed["inl_two_stage_pct"]) < 0.05


@pytest.mark.parametrize("line", ["bits 0.1 0101", "bits 0.1 " + "2" * 128, "bits zero " + "1" * 128,
                                  "bits 0.1"])
def test_garbled_lines_fail(line):
    with pytest.raises(third_stage.BitsError):
        third_stage.read_bits([line] * 3)


def test_too_few_frames_fail(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text(bits_line(0.0, loop_decisions(0.0)) + "\n")
    assert third_stage.main(["third_stage.py", str(path)]) == 1
    assert third_stage.main(["third_stage.py", str(tmp_path / "missing.txt")]) == 1
