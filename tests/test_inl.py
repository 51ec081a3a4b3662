import pytest

import inl

LSB_V = 1.2 / 4096


def ramp_lines(points):
    return [f"ramp {vin:.12f} {code}\n" for vin, code in points]


def exact_ramp(steps, step_codes):
    """Codes exactly on the ideal line, step_codes apart, centred on 2048."""
    middle = steps // 2
    return [((index - middle) * step_codes * LSB_V, 2048 + (index - middle) * step_codes) for index in range(steps)]


def bumped(points, index, amount):
    points = list(points)
    vin, code = points[index]
    points[index] = (vin, code + amount)
    return points


def run(tmp_path, lines):
    path = tmp_path / "ramp.txt"
    path.write_text("".join(lines))
    return inl.main(["inl.py", str(path)])


def test_bumped_end_code_against_the_best_fit_line():
    # 11 steps of 273 codes reach +-0.3999 V; the last code is 4 codes high. Its leverage in the
    # fit is 1/11 + 25/110, so it stands 4 * (1 - 0.31818) = 2.7273 codes off the best-fit line.
    # A line through the end points would give 3.6 codes, at the step before the last.
    points = bumped(exact_ramp(11, 273), 10, 4)
    result = inl.figures(inl.read_ramp(ramp_lines(points)))
    assert result["inl_lsb"] == pytest.approx(4 * (1 - 1 / 11 - 25 / 110), abs=1e-6)
    assert result["inl_pct"] == pytest.approx(100 * result["inl_lsb"] / 4096, rel=1e-9)


def test_known_gain_and_offset_before_and_after_calibration():
    # 1% too steep and 5 codes high, exactly on a line, so no INL
    slope = 1.01 * 4096 / 1.2
    points = [(200 * index / slope, 2053 + 200 * index) for index in range(-7, 8)]
    result = inl.figures(inl.read_ramp(ramp_lines(points)))
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["offset_lsb"] == pytest.approx(5.0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["cal_gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["cal_offset_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["cal_inl_pct"] == pytest.approx(0.0, abs=1e-6)


def test_negative_gain_error():
    slope = 0.995 * 4096 / 1.2
    points = [(50 * index / slope, 2048 + 50 * index) for index in range(-28, 29)]
    result = inl.figures(inl.read_ramp(ramp_lines(points)))
    assert result["gain_error_pct"] == pytest.approx(-0.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3, -2), (-2, 3), (-3, 2), (2, -3)])
def test_worst_of_two_unequal_deviations_in_both_orders(first, second):
    # two bumps near the middle of a 1024-step ramp barely move the fit
    points = bumped(bumped(exact_ramp(1024, 3), 500, first), 520, second)
    result = inl.figures(inl.read_ramp(ramp_lines(points)))
    assert result["inl_lsb"] == pytest.approx(3.0, abs=0.01)


def test_calibration_steps_nearest_to_0_4_v():
    # The ramp runs past +-0.4 V, and its steps at +-1365 codes are the nearest. The step at
    # +0.4 V reads 10 codes high, so the calibration scales every code by 2730 / 2740, while
    # the one high code barely moves the uncalibrated fit.
    points = exact_ramp(1024, 3)
    high = min(range(1024), key=lambda index: abs(points[index][0] - 0.4))
    assert points[high][1] == 2048 + 1365
    points = bumped(points, high, 10)
    result = inl.figures(inl.read_ramp(ramp_lines(points)))
    assert result["cal_gain_error_pct"] == pytest.approx(100 * (2730 / 2740 - 1), rel=0.01)
    assert abs(result["gain_error_pct"]) < 0.01


def test_simulator_lines_are_skipped(tmp_path, capsys):
    lines = ["VCD info: nothing\n"] + ramp_lines(exact_ramp(11, 273)) + ["run_model.sv:58: $finish called\n"]
    assert run(tmp_path, lines) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == sorted(["inl_pct", "inl_lsb", "gain_error_pct", "offset_lsb", "cal_inl_pct",
                                      "cal_gain_error_pct", "cal_offset_lsb"])
    assert float(printed["inl_lsb"]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("lines", [
    [],
    ["ramp 0.1 abc\n"] + ramp_lines(exact_ramp(11, 273)),
    ["ramp 0.1\n"] + ramp_lines(exact_ramp(11, 273)),
    ["ramp 0.1 5000\n"] + ramp_lines(exact_ramp(11, 273)),
    ramp_lines(exact_ramp(11, 100)),
    ramp_lines(exact_ramp(11, 273)) + ramp_lines(exact_ramp(11, 273))[:1],
])
def test_garbled_empty_or_short_input_fails(tmp_path, lines):
    assert run(tmp_path, lines) == 1


def test_missing_file_fails(tmp_path):
    assert inl.main(["inl.py", str(tmp_path / "none.txt")]) == 1
