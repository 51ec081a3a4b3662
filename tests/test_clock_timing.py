import pytest

import clock_timing
from wrdata import BenchDataError

PERIOD = 50e-6
STEP = 10e-9


def square(times, windows):
    return [1.2 if any(start <= time < stop for start, stop in windows) else 0.0 for time in times]


def bench(gap_after_phi1=100e-9, gap_after_phi2=300e-9, lead=40e-9, chop=(1, 0, 0, 1, 1, 0), drop=None):
    """Phases of eight cycles whose third phi1 is the reset phase; clk falls at k * PERIOD."""
    times = [index * STEP for index in range(int(8 * PERIOD / STEP))]
    phi1 = [(k * PERIOD + gap_after_phi2, k * PERIOD + PERIOD / 2) for k in range(8)]
    phi2 = [(k * PERIOD + PERIOD / 2 + gap_after_phi1, (k + 1) * PERIOD) for k in range(8)]
    early1 = [(start, stop - lead) for start, stop in phi1]
    early2 = [(start, stop - lead) for start, stop in phi2]
    reset = [phi1[2]]
    # chop changes at each phi1 start; cycle k after the reset is cycle k + 2 here
    chop_windows = [(k * PERIOD, (k + 1) * PERIOD) for k in range(8) if k < 2 or chop[k - 2]]
    bits = [(0.0, 8 * PERIOD)]
    columns = {"phi1": square(times, phi1), "phi1e": square(times, early1), "phi2": square(times, phi2),
               "phi2e": square(times, early2), "chop": square(times, chop_windows), "int_rst": square(times, reset),
               "bit_lo": square(times, bits if drop is None else [(0.0, drop), (drop + 1e-6, 8 * PERIOD)]),
               "bit_hi": square(times, bits)}
    return times, columns


def test_known_bench():
    times, columns = bench()
    values = clock_timing.figures(times, columns, "bench")
    assert values["gap_min_ns"] == pytest.approx(100, abs=2 * STEP * 1e9)
    assert values["gap_max_ns"] == pytest.approx(300, abs=2 * STEP * 1e9)
    assert values["early_lead_min_ns"] == pytest.approx(40, abs=2 * STEP * 1e9)
    assert values["chop_errors"] == 0
    assert [values[f"chop_cycle{k}"] for k in range(4)] == [1, -1, -1, 1]
    assert values["first_bit_errors"] == 0


@pytest.mark.parametrize("after_phi1, after_phi2", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_gaps_in_both_orders(after_phi1, after_phi2):
    times, columns = bench(after_phi1, after_phi2)
    values = clock_timing.figures(times, columns, "bench")
    assert values["gap_min_ns"] == pytest.approx(100, abs=12)
    assert values["gap_max_ns"] == pytest.approx(300, abs=12)


def test_late_counter_is_caught():
    # a counter that starts one cycle late gives - - + +
    times, columns = bench(chop=(0, 0, 1, 1, 0, 0))
    assert clock_timing.figures(times, columns, "bench")["chop_errors"] == 2


def test_lost_first_decision_is_caught():
    # the comparator fires in the reset phase and drops bit until the next phase
    times, columns = bench(drop=2 * PERIOD + PERIOD / 4)
    assert clock_timing.figures(times, columns, "bench")["first_bit_errors"] == 1


def test_missing_vector_fails():
    times, columns = bench()
    del columns["phi2e"]
    with pytest.raises(BenchDataError):
        clock_timing.figures(times, columns, "bench")


def test_too_short_run_fails():
    times, columns = bench()
    cut = int(3.2 * PERIOD / STEP)
    with pytest.raises(BenchDataError):
        clock_timing.figures(times[:cut], {name: values[:cut] for name, values in columns.items()}, "bench")
