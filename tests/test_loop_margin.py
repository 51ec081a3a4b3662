import cmath
import math

import pytest

import loop_margin
from wrdata import BenchDataError


def two_pole(frequency, gain, first, second, sign=1.0, leak=0.0):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second)) * (s / (s + leak))


def write_loop(path, loop_poles, gain_db, sign=1.0, leak=0.0):
    frequencies = [0.1 * 10 ** (step / 20) for step in range(181)]
    with open(path, "w") as handle:
        handle.write(" frequency loop loop gain gain\n")
        for frequency in frequencies:
            loop = two_pole(frequency, *loop_poles, sign=sign, leak=leak)
            gain = 10 ** (gain_db / 20) / (1 + 1j * frequency / 10.0)
            handle.write(f" {frequency:.8e} {loop.real:.8e} {loop.imag:.8e} {gain.real:.8e} {gain.imag:.8e}\n")


# second pole at the crossover: 180 - 90 - 45 degrees
KNOWN = (1e4, 1.0, 1e4 / math.sqrt(2))


def test_known_margin(tmp_path):
    write_loop(tmp_path / "loop_phi1.txt", KNOWN, 72.0)
    write_loop(tmp_path / "loop_phi2.txt", KNOWN, 72.0)
    values = loop_margin.figures(tmp_path)
    assert values["phase_margin_deg"] == pytest.approx(45.0, abs=0.3)
    assert values["unity_gain_phi1_khz"] == pytest.approx(7.07, rel=0.02)
    assert values["dc_gain_db"] == pytest.approx(72.0, abs=0.05)


@pytest.mark.parametrize("worse", ["phi1", "phi2"])
def test_worse_phase_and_gain_in_both_orders(tmp_path, worse):
    better = "phi2" if worse == "phi1" else "phi1"
    write_loop(tmp_path / f"loop_{worse}.txt", KNOWN, 61.0)
    write_loop(tmp_path / f"loop_{better}.txt", (1e4, 1.0, 1e6), 75.0)
    values = loop_margin.figures(tmp_path)
    assert values["phase_margin_deg"] == pytest.approx(45.0, abs=0.3)
    assert values[f"phase_margin_{better}_deg"] > 85.0
    assert values["dc_gain_db"] == pytest.approx(61.0, abs=0.05)


def test_leaky_summing_node_keeps_margin(tmp_path):
    # a leak zero at 2 Hz turns the loop phase to +90 deg at DC
    write_loop(tmp_path / "loop_phi1.txt", (1e4, 30.0, 1e4 * 30.0 / math.sqrt(2)), 66.0, leak=2.0)
    write_loop(tmp_path / "loop_phi2.txt", KNOWN, 66.0)
    values = loop_margin.figures(tmp_path)
    assert values["phase_margin_phi1_deg"] == pytest.approx(45.0, abs=0.5)
    assert values["unity_gain_phi1_khz"] == pytest.approx(212, rel=0.02)


def test_inverted_loop_fails(tmp_path):
    write_loop(tmp_path / "loop_phi1.txt", KNOWN, 70.0, sign=-1.0)
    write_loop(tmp_path / "loop_phi2.txt", KNOWN, 70.0)
    with pytest.raises(BenchDataError):
        loop_margin.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    write_loop(tmp_path / "loop_phi1.txt", KNOWN, 70.0)
    with pytest.raises(BenchDataError):
        loop_margin.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_loop(tmp_path / "loop_phi1.txt", KNOWN, 70.0)
    write_loop(tmp_path / "loop_phi2.txt", KNOWN, 70.0)
    text = (tmp_path / "loop_phi2.txt").read_text().replace("e+", "x+", 3)
    (tmp_path / "loop_phi2.txt").write_text(text)
    with pytest.raises(BenchDataError):
        loop_margin.figures(tmp_path)


def test_missing_vector_fails(tmp_path):
    write_loop(tmp_path / "loop_phi1.txt", KNOWN, 70.0)
    write_loop(tmp_path / "loop_phi2.txt", KNOWN, 70.0)
    text = (tmp_path / "loop_phi2.txt").read_text().replace("gain gain", "other other", 1)
    (tmp_path / "loop_phi2.txt").write_text(text)
    with pytest.raises(BenchDataError):
        loop_margin.figures(tmp_path)


def write_gain(path, gain_db):
    with open(path, "w") as handle:
        handle.write(" frequency gain gain\n")
        for step in range(21):
            frequency = 10 * 10 ** (step / 10)
            gain = 10 ** (gain_db / 20) / (1 + 1j * frequency / 1e3)
            handle.write(f" {frequency:.8e} {gain.real:.8e} {gain.imag:.8e}\n")


@pytest.mark.parametrize("worst", ["swing_phi1_plus", "swing_phi2_minus"])
def test_swing_gain_takes_the_worst_case(tmp_path, worst):
    for phase in ("phi1", "phi2"):
        for side in ("plus", "minus"):
            name = f"swing_{phase}_{side}"
            write_gain(tmp_path / f"{name}.txt", 58.0 if name == worst else 66.0)
    values = loop_margin.swing_figures(tmp_path)
    assert values["gain_swing_db"] == pytest.approx(58.0, abs=0.01)
    assert values[f"gain_{worst}_db"] == pytest.approx(58.0, abs=0.01)


def test_swing_missing_case_fails(tmp_path):
    for side in ("plus", "minus"):
        write_gain(tmp_path / f"swing_phi1_{side}.txt", 66.0)
    write_gain(tmp_path / "swing_phi2_plus.txt", 66.0)
    with pytest.raises(BenchDataError):
        loop_margin.swing_figures(tmp_path)


def test_swing_garbled_file_fails(tmp_path):
    for phase in ("phi1", "phi2"):
        for side in ("plus", "minus"):
            write_gain(tmp_path / f"swing_{phase}_{side}.txt", 66.0)
    text = (tmp_path / "swing_phi2_plus.txt").read_text().replace("e+", "x+", 2)
    (tmp_path / "swing_phi2_plus.txt").write_text(text)
    with pytest.raises(BenchDataError):
        loop_margin.swing_figures(tmp_path)
