import math

import pytest

import settling
from wrdata import BenchDataError

TAU = 1e-6


def waveform(edges, stop, tau=TAU, step=-0.18):
    """phi2 pulses at the given (rise, fall) times and an exponential step of x1 after each rise."""
    times = [index * 20e-9 for index in range(int(stop / 20e-9) + 1)]
    phase, output = [], []
    for time in times:
        high = any(rise <= time and (fall is None or time < fall) for rise, fall in edges)
        phase.append(1.2 if high else 0.0)
        value = 0.0
        for rise, _ in edges:
            if time > rise:
                value += step * (1 - math.exp(-(time - rise) / tau))
        output.append(value)
    return times, phase, output


def test_known_settling_after_last_edge():
    # a normal phi2 first, then the stretched one that is measured
    times, phase, output = waveform([(10e-6, 35e-6), (60e-6, None)], 300e-6)
    seconds, step = settling.settling_time(times, phase, output)
    assert seconds == pytest.approx(TAU * math.log(1 / 5e-4), rel=0.01)
    assert step == pytest.approx(-0.18, rel=0.01)


def test_slow_tail_counts():
    times, phase, output = waveform([(50e-6, None)], 300e-6, tau=3e-6)
    seconds, _ = settling.settling_time(times, phase, output)
    assert seconds == pytest.approx(3e-6 * math.log(1 / 5e-4), rel=0.01)


def test_phase_that_falls_again_fails():
    times, phase, output = waveform([(50e-6, 290e-6)], 300e-6)
    with pytest.raises(BenchDataError):
        settling.settling_time(times, phase, output)


def test_short_phase_fails():
    times, phase, output = waveform([(50e-6, None)], 100e-6)
    with pytest.raises(BenchDataError):
        settling.settling_time(times, phase, output)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "step.txt").write_text(" time phi2 x1\n 0 0 0\n 1e-6 1.2 nan\n 2e-6 1.2 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main() == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling.main() == 1
