import math
import random
from pathlib import Path

import pytest

import model_params
from wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
ANALOG = Path(__file__).parents[1] / "analog"


# NETLISTS

def test_spice_numbers():
    assert model_params.spice_number("5.77u") == pytest.approx(5.77e-6)
    assert model_params.spice_number("30f") == pytest.approx(30e-15)
    assert model_params.spice_number("1e16") == pytest.approx(1e16)
    assert model_params.spice_number("2meg") == pytest.approx(2e6)
    assert model_params.spice_number("10k") == pytest.approx(1e4)
    assert model_params.spice_number("-0.5") == pytest.approx(-0.5)


@pytest.mark.parametrize("text", ["", "u5", "5.7.7u", "{w}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchDataError):
        model_params.spice_number(text)


def test_integrator_units_and_wire_loads():
    arrays, wire = model_params.integrator_layout("integrator1")
    assert arrays["cs1"] == ((pytest.approx(5.77e-6), pytest.approx(5.77e-6)), 5)
    assert arrays["ci1"][1] == 30
    assert wire == pytest.approx(15e-15)
    arrays, wire = model_params.integrator_layout("integrator2")
    assert [arrays[name][1] for name in ("cs2", "cd2", "ci2")] == [6, 3, 10]
    assert arrays["cs2"][0] == (pytest.approx(4.03e-6), pytest.approx(4.03e-6))
    assert wire == pytest.approx(6e-15)


def edited_integrator(tmp_path, edit):
    text = (ANALOG / "integrator1.sp").read_text()
    (tmp_path / "integrator1.sp").write_text(edit(text))
    return model_params.integrator_layout("integrator1", tmp_path)


def test_unit_count_change_shows(tmp_path):
    arrays, _ = edited_integrator(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(("XCSA5 ", "XCSB5 "))))
    assert arrays["cs1"][1] == 4
    arrays, _ = edited_integrator(tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("XCIB30 ")))
    assert arrays["ci1"][1] == 29.5


def test_unit_of_another_size_fails(tmp_path):
    with pytest.raises(BenchDataError):
        edited_integrator(tmp_path, lambda text: text.replace("XCIA3 vgn outp cap_cmim w=5.77u", "XCIA3 vgn outp cap_cmim w=6u"))


def test_lost_wire_load_fails(tmp_path):
    with pytest.raises(BenchDataError):
        edited_integrator(tmp_path, lambda text: "\n".join(
            line for line in text.splitlines() if not line.startswith(("cw_vgp ", "cw_tb "))))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchDataError):
        model_params.integrator_layout("integrator1", tmp_path)


# GAIN AND OFFSET

def gain_curve(output):
    return 4300.0 / (1.0 + (output / 0.35) ** 4)


def sweep_points(outputs, pole=84.0):
    """Complex gain at 10 Hz of a single-pole amplifier whose DC gain falls with the output."""
    return [(output, gain_curve(output) / (1.0 + 1j * 10.0 / pole)) for output in outputs]


OUTPUTS = [-0.5, -0.45, -0.4, -0.35, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5]


def test_known_gain_curve_in_any_order():
    points = sweep_points(OUTPUTS)
    random.Random(3).shuffle(points)
    rows = model_params.gain_table(points)
    assert [output for output, _ in rows] == OUTPUTS
    for output, gain in rows:
        assert gain == pytest.approx(gain_curve(output), rel=1e-9)


@pytest.mark.parametrize("outputs", [
    OUTPUTS[:4] + OUTPUTS[-4:],                       # eight points
    [0.3 * output / 0.5 for output in OUTPUTS],       # +-0.3 V only
    OUTPUTS[1:-2] + [0.2],                            # a repeated output, and +0.35 V at most
])
def test_short_or_narrow_sweep_fails(outputs):
    with pytest.raises(BenchDataError):
        model_params.gain_table(sweep_points(outputs))


def test_inverted_gain_fails():
    points = sweep_points(OUTPUTS)
    points[4] = (points[4][0], -points[4][1])
    with pytest.raises(BenchDataError):
        model_params.gain_table(points)


@pytest.mark.parametrize("descending", [False, True])
def test_known_offset_in_both_orders(descending):
    outputs = [-0.1, -0.05, 0.05, 0.1]
    inputs = [-20e-6 + output / 1000.0 for output in outputs]
    if descending:
        outputs, inputs = outputs[::-1], inputs[::-1]
    assert model_params.input_offset(outputs, inputs) == pytest.approx(-20e-6, rel=1e-9)


def test_sweep_that_misses_zero_fails():
    with pytest.raises(BenchDataError):
        model_params.input_offset([0.1, 0.2, 0.3], [1e-4, 2e-4, 3e-4])


def write_sweep(folder, shifts, garble=False):
    """An OTA bench's files: the DC sweep of the hold current and one AC gain file for each shift."""
    currents = [step * 0.025e-9 for step in range(-10, 11)]
    with open(folder / "sweep.txt", "w") as handle:
        handle.write(" i-sweep out in vref\n")
        for current in currents:
            output = -2e9 * current
            handle.write(f" {current:.10e} {output:.10e} {5e-6 + output / 900.0:.10e} 6.0e-01\n")
    for index, shift in enumerate(shifts):
        gain = gain_curve(-2e9 * shift) / (1.0 + 1j * 10.0 / 84.0)
        with open(folder / f"gain_{index}.txt", "w") as handle:
            handle.write(" frequency shift gain gain\n")
            handle.write(f" 1.0e+01 {shift:.10e} {gain.real:.10e} {gain.imag:.10e}\n")
            handle.write(f" 1.0e+02 {shift:.10e} {'nan' if garble else gain.real:} {gain.imag:.10e}\n")


SHIFTS = [step * 0.025e-9 for step in (-10, -8, -6, -4, -2, 0, 2, 4, 6, 8, 10)]


def test_sweep_files(tmp_path):
    write_sweep(tmp_path, SHIFTS)
    points, offset, reference = model_params.read_sweep(tmp_path)
    assert len(points) == len(SHIFTS)
    assert points[0][0] == pytest.approx(0.5)
    assert offset == pytest.approx(5e-6, rel=1e-6)
    assert reference == pytest.approx(0.6)
    rows = model_params.gain_table(points)
    assert rows[0][1] == pytest.approx(gain_curve(-0.5), rel=1e-6)


def test_garbled_sweep_file_fails(tmp_path):
    write_sweep(tmp_path, SHIFTS, garble=True)
    with pytest.raises(BenchDataError):
        model_params.read_sweep(tmp_path)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        model_params.read_sweep(tmp_path)


def test_capacitance_from_admittance():
    assert model_params.capacitance(complex(1e-12, 2 * math.pi * 1e3 * 55e-15), 1e3) == pytest.approx(55e-15)
    with pytest.raises(BenchDataError):
        model_params.capacitance(complex(1e-12, -1e-9), 1e3)


# SETTLING

STEP = 10e-9
START, END = 10e-6, 34.8e-6


def phases(phase_rise, early_rise, early_fall=END, phase_fall=END + 50e-9, stop=35e-6):
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    phase = [1.2 if phase_rise <= time < phase_fall else 0.0 for time in times]
    early = [1.2 if early_rise <= time < early_fall else 0.0 for time in times]
    return times, phase, early


@pytest.mark.parametrize("phase_rise, early_rise", [(9.98e-6, 10e-6), (10e-6, 9.98e-6)])
def test_integration_window_from_the_later_rise_in_both_orders(phase_rise, early_rise):
    times, phase, early = phases(phase_rise, early_rise)
    start, end = model_params.integration_window(times, phase, early)
    assert start == pytest.approx(10e-6, abs=STEP)
    assert end == pytest.approx(END, abs=STEP)


def test_window_without_phi2e_fall_fails():
    times, phase, early = phases(10e-6, 10e-6, early_fall=40e-6, phase_fall=40e-6)
    with pytest.raises(BenchDataError):
        model_params.integration_window(times, phase, early)


def step_response(final, slew, tau, kick=0.0, rise=50e-9):
    """Output in the window: a kick away from the final value over rise, then slewing and an exponential tail."""
    times = [START + index * STEP for index in range(int((END - START) / STEP) + 1)]
    sign = 1.0 if final < 0 else -1.0
    peak_error = abs(final) + kick
    output = []
    for time in times:
        elapsed = time - START
        if kick and elapsed < rise:
            output.append(sign * kick * elapsed / rise)
        else:
            remaining = model_params.step_model(elapsed - (rise if kick else 0.0), peak_error, slew, tau)
            output.append(final + sign * remaining)
    return times, output


@pytest.mark.parametrize("final", [-0.18, 0.18])
def test_known_slew_and_tau_after_a_kick(final):
    times, output = step_response(final, 1.4e5, 0.55e-6, kick=0.33)
    slew, tau = model_params.fit_step(times, output, START, END)
    assert slew == pytest.approx(1.4e5, rel=0.01)
    assert tau == pytest.approx(0.55e-6, rel=0.01)


def test_known_tau_without_slewing():
    times, output = step_response(-0.18, 1e7, 0.8e-6)
    slew, tau = model_params.fit_step(times, output, START, END)
    assert tau == pytest.approx(0.8e-6, rel=0.01)
    assert slew == pytest.approx(0.18 / 0.8e-6, rel=0.02)


def test_slow_tail_that_never_settles_fails():
    times, output = step_response(-0.18, 1e5, 4e-6)
    with pytest.raises(BenchDataError):
        model_params.fit_step(times, output, START, END)


def test_flat_output_fails():
    times = [START + index * STEP for index in range(2000)]
    with pytest.raises(BenchDataError):
        model_params.fit_step(times, [0.1] * len(times), START, times[-1])


# PARAMETER FILE

def test_parameter_file_round_trip():
    values = model_params.parse_parameters((CASES / "model_params_ss_hot.params").read_text())
    assert values["corner"] == "ss_hot"
    assert values["temp_c"] == 70
    assert len(values["gain1"]) >= 5
    assert model_params.parse_parameters(model_params.format_parameters(values)) == values


def edited(replace=None, drop=None, add=None):
    lines = (CASES / "model_params_ss_hot.params").read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    if add:
        lines.append(add)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text", [
    edited(drop="noise1 "),                           # missing name
    edited(add="cs3 1e-13"),                          # unknown name
    edited(replace=("cs1 ", "cs1 2.79e-13x")),        # garbled number
    edited(replace=("vref ", "vref nan")),            # not finite
    edited(add="vref 0.6"),                           # given twice
    edited(replace=("tau1 ", "tau1 1e-6 2e-6")),      # two values for a scalar
    edited(replace=("gain2 ", "gain2 0.1")),          # one value for a row
    edited(drop="gain2 ", add="gain2 0 1600"),        # one row
    edited(add="gain1 0.2 4000"),                     # rows out of order
    edited(replace=("corner ", "corner")),            # empty corner
    "",
])
def test_garbled_parameter_file_fails(text):
    with pytest.raises(BenchDataError):
        model_params.parse_parameters(text)


def test_writer_checks_its_values():
    values = model_params.parse_parameters((CASES / "model_params_ss_hot.params").read_text())
    del values["slew2"]
    with pytest.raises(BenchDataError):
        model_params.format_parameters(values)
    values = model_params.parse_parameters((CASES / "model_params_ss_hot.params").read_text())
    values["gain2"] = values["gain2"][::-1]
    with pytest.raises(BenchDataError):
        model_params.format_parameters(values)


# RUNS

def test_stopped_simulation_log_fails():
    with pytest.raises(BenchDataError):
        model_params.check_log((CASES / "model_settling_stopped.log").read_text(), "model_settling.log")
    model_params.check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 2\n", "model_ota1.log")


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n")
    with open(tmp_path / "run.log", "w") as log, pytest.raises(BenchDataError):
        model_params.run_deck(str(deck), log)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_params.main() == 1


def test_mismatch_sample_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert model_params.main() == 1
