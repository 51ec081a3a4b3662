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


PERIOD = 50e-6


def frames(fires_per_frame=(127, 127), step=1e-6):
    """Two frames of 128 cycles after a 40-cycle hold; the comparator clock rises at each cycle start."""
    times = [index * step for index in range(int(300 * PERIOD / step))]
    fire_times = []
    start = 40 * PERIOD
    for count in fires_per_frame:
        fire_times += [start + (k + 1) * PERIOD for k in range(count)]
        start += 128 * PERIOD
    cmp_clk = [1.2 if any(fire <= time < fire + 10e-6 for fire in fire_times) else 0.0 for time in times]
    ends = [40 * PERIOD + 128 * PERIOD + 2e-6, 40 * PERIOD + 256 * PERIOD + 2e-6]
    valid = [1.2 if any(end <= time < end + PERIOD for end in ends) else 0.0 for time in times]
    return times, cmp_clk, valid


def test_decisions_known_answer():
    assert adc_result.decisions(*frames(), 0.6) == [128, 128]


@pytest.mark.parametrize("fires, counts", [((126, 127), [127, 128]), ((127, 125), [128, 126])])
def test_missing_decisions_in_either_frame(fires, counts):
    assert adc_result.decisions(*frames(fires), 0.6) == counts


def test_one_valid_pulse_fails():
    times, cmp_clk, valid = frames()
    cut = len(times) * 2 // 3
    with pytest.raises(BenchDataError):
        adc_result.decisions(times[:cut], cmp_clk[:cut], valid[:cut], 0.6)


def chop_wave(times, flipped=()):
    """Chop state of each cycle, + - - + from the cycle that the first comparator clock ends."""
    first_fire = 40 * PERIOD + PERIOD
    states = []
    for time in times:
        cycle = round((time - first_fire) // PERIOD) + 1
        sign = adc_result.CHOP_SEQUENCE[cycle % 4] != (cycle in flipped)
        states.append(1.2 if sign else 0.0)
    return states


def test_chop_sequence_known_answer():
    times, cmp_clk, valid = frames()
    windows = adc_result.frame_windows(times, valid, 0.6)
    assert adc_result.chop_errors(times, cmp_clk, chop_wave(times), windows, 0.6) == [0, 0]


@pytest.mark.parametrize("flipped, counts", [((5,), [1, 0]), ((128 + 100,), [0, 1])])
def test_chop_error_in_either_frame(flipped, counts):
    times, cmp_clk, valid = frames()
    windows = adc_result.frame_windows(times, valid, 0.6)
    assert adc_result.chop_errors(times, cmp_clk, chop_wave(times, flipped), windows, 0.6) == counts


def test_chop_sequence_started_late_counts_every_cycle():
    times, cmp_clk, valid = frames()
    windows = adc_result.frame_windows(times, valid, 0.6)
    shifted = chop_wave([time + PERIOD for time in times])
    assert adc_result.chop_errors(times, cmp_clk, shifted, windows, 0.6) == [64, 64]


def test_chop_reading_outside_the_record_fails():
    # the record starts 2 us before the first comparator clock, which is read 5 us before it
    times, cmp_clk, valid = frames()
    first = next(index for index, time in enumerate(times) if time >= 41 * PERIOD - 2e-6)
    times, cmp_clk = times[first:], cmp_clk[first:]
    with pytest.raises(BenchDataError):
        adc_result.chop_errors(times, cmp_clk, chop_wave(times), [(times[0], times[-1])], 0.6)
