import pytest

from wrdata import BenchDataError, value_at

TIMES = [0.0, 1.0, 2.0, 4.0]
VALUES = [0.0, 10.0, 20.0, 0.0]


def test_value_at_known_answers():
    assert value_at(TIMES, VALUES, 0.0) == 0.0
    assert value_at(TIMES, VALUES, 1.0) == 10.0
    assert value_at(TIMES, VALUES, 1.5) == pytest.approx(15.0)
    assert value_at(TIMES, VALUES, 3.0) == pytest.approx(10.0)
    assert value_at(TIMES, VALUES, 4.0) == 0.0


@pytest.mark.parametrize("moment", [-0.1, 4.1])
def test_value_outside_the_record_fails_at_either_end(moment):
    with pytest.raises(BenchDataError):
        value_at(TIMES, VALUES, moment)


def test_empty_record_fails():
    with pytest.raises(BenchDataError):
        value_at([], [], 0.0)
