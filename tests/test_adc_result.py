import pytest

import adc_result
from wrdata import BenchDataError, printed_values


def values(plus, minus):
    return {"code_plus": plus, "code_minus": minus, "vin_plus": 0.4, "vin_minus": -0.4, "vref": 0.6}


def test_known_codes():
    result = adc_result.figures(values(3413, 683))
    assert result["code_error_lsb"] == pytest.approx(1 / 3, abs=1e-3)
    assert result["gain_error_pct"] == pytest.approx(100 * (2730 / (8192 * 0.4 / 0.6 * 0.5) - 1), abs=1e-4)


@pytest.mark.parametrize("plus, minus, error", [(3423, 683, 9.667), (3413, 673, 9.667)])
def test_worse_code_in_both_orders(plus, minus, error):
    assert adc_result.figures(values(plus, minus))["code_error_lsb"] == pytest.approx(error, abs=1e-3)


def test_gain_sign():
    # a 1% wider span reads as +1%, and swapping the inputs cannot pass for a gain
    assert adc_result.figures(values(3440, 655))["gain_error_pct"] == pytest.approx(100 * (2785 / 2730.667 - 1), abs=1e-3)
    with pytest.raises(BenchDataError):
        adc_result.figures(values(683, 3413) | {"vin_plus": -0.4, "vin_minus": 0.4})


def test_not_a_code_fails():
    with pytest.raises(BenchDataError):
        adc_result.figures(values(3413.5, 683))
    with pytest.raises(BenchDataError):
        adc_result.figures(values(5000, 683))


def test_missing_and_garbled_log_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code_plus = 3413\ncode_minus = 683\nvin_plus = 0.4\nvref = 0.6\n")
    with pytest.raises(BenchDataError):
        printed_values(log, ("code_plus", "code_minus", "vin_plus", "vin_minus", "vref"))
    log.write_text("code_plus = 3413\ncode_minus = abc\nvin_plus = 0.4\nvin_minus = -0.4\nvref = 0.6\n")
    with pytest.raises(BenchDataError):
        printed_values(log, ("code_plus", "code_minus", "vin_plus", "vin_minus", "vref"))
    with pytest.raises(BenchDataError):
        printed_values(tmp_path / "absent.log", ("code_plus",))
