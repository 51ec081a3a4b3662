import math
import shutil
from pathlib import Path

import pytest

import vcm_settling
from wrdata import BenchDataError

STEP = 10e-9
CASES = Path(__file__).parent / "cases"


def run(windows, kicks, taus, stop):
    """A phase high in each window and an error that jumps by its kick at each start and then decays with its tau."""
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    phase, error = [], []
    for time in times:
        phase.append(1.2 if any(start <= time < end for start, end in windows) else 0.0)
        value = 0.0
        for (start, end), kick, tau in zip(windows, kicks, taus):
            if start <= time:
                value = kick * math.exp(-(time - start) / tau)
        error.append(value)
    return times, phase, error


def test_known_tau_and_residual():
    times, phase, error = run([(10e-6, 35e-6)], [0.2], [2e-6], 40e-6)
    residual, peak, tau, tail = vcm_settling.settling(times, phase, error)
    assert tau == pytest.approx(2e-6, rel=0.02)
    assert tail == pytest.approx(2e-6, rel=0.02)
    assert peak == pytest.approx(0.2, rel=0.01)
    assert residual == pytest.approx(0.2 * math.exp(-25e-6 / 2e-6), rel=0.05)


def test_last_window_counts_and_sign_kept():
    times, phase, error = run([(10e-6, 35e-6), (60e-6, 85e-6)], [0.2, -0.1], [1e-6, 4e-6], 90e-6)
    residual, peak, tau, _ = vcm_settling.settling(times, phase, error)
    assert tau == pytest.approx(4e-6, rel=0.02)
    assert peak == pytest.approx(-0.1, rel=0.01)
    assert residual < 0.0


def test_window_open_at_the_end_runs_to_the_end():
    times, phase, error = run([(10e-6, 1.0)], [0.05], [3e-6], 30e-6)
    residual, _, tau, _ = vcm_settling.settling(times, phase, error)
    assert tau == pytest.approx(3e-6, rel=0.02)
    assert residual == pytest.approx(0.05 * math.exp(-20e-6 / 3e-6), rel=0.05)


def test_slow_start_and_fast_tail():
    # a switch that is current-limited at first: a linear ramp down to half the kick, then a 1 us tail
    times = [index * STEP for index in range(int(40e-6 / STEP) + 1)]
    phase = [1.2 if 10e-6 <= time < 35e-6 else 0.0 for time in times]
    error = []
    for time in times:
        elapsed = time - 10e-6
        if elapsed < 0:
            error.append(0.0)
        elif elapsed < 2e-6:
            error.append(0.2 - 0.05 * elapsed / 1e-6)
        else:
            error.append(0.1 * math.exp(-(elapsed - 2e-6) / 1e-6))
    _, peak, tau, tail = vcm_settling.settling(times, phase, error)
    assert peak == pytest.approx(0.2)
    assert tau == pytest.approx(2e-6 + 1e-6 * math.log(0.1 / (0.2 / math.e)), rel=0.02)
    assert tail == pytest.approx(1e-6, rel=0.02)


def test_error_that_never_settles_fails():
    times, phase, error = run([(10e-6, 35e-6)], [0.2], [100e-6], 40e-6)
    with pytest.raises(BenchDataError):
        vcm_settling.settling(times, phase, error)


def test_garbled_file_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "vcm_nodes_garbled.txt", tmp_path / "vcm_nodes.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcm_settling.main() == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcm_settling.main() == 1
