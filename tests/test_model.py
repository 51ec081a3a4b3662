import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests/cases/model_plan.params"
IMAGE = ROOT / "build/model/run_model.vvp"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def image():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True)
    return IMAGE


def run(image, *arguments):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, cwd=ROOT)


def code(image, vin, seed=1, params=PLAN):
    result = run(image, f"+params={params}", f"+seed={seed}", f"+vin={vin}")
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"(?m)^code = (\d+)$", result.stdout)
    assert len(found) == 1, result.stdout
    return int(found[0])


def tolerance(path):
    """Four times the rms noise at the decimator output in whole codes, as the logic bench takes it."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0] in ("temp_c", "cs1", "noise1", "vref"):
            values[fields[0]] = float(fields[1])
    per_cycle = math.sqrt(4 * BOLTZMANN * (values["temp_c"] + 273.15) / values["cs1"] + values["noise1"] ** 2)
    weights = range(128)
    factor = math.sqrt(sum(k * k for k in weights)) / sum(weights)
    return math.ceil(4 * per_cycle * factor / (values["vref"] / 2048))


def test_nominal_codes_at_plus_and_minus_0_4_v(image):
    limit = tolerance(PLAN)
    assert limit == 1
    assert abs(code(image, 0.4) - 3413) <= limit
    assert abs(code(image, -0.4) - 683) <= limit


def test_one_seed_gives_one_code(image):
    assert code(image, 0.0007, seed=7) == code(image, 0.0007, seed=7)


def test_noise_is_drawn(image):
    # near zero the noise moves the code between seeds
    assert len({code(image, 0.0007, seed=seed) for seed in range(1, 13)}) > 1


@pytest.mark.parametrize("change, reason", [
    (lambda text: re.sub(r"(?m)^noise1 .*$", "", text), "noise1 is missing"),
    (lambda text: text + "noise2 1e-6\n", "unknown name 'noise2'"),
    (lambda text: re.sub(r"(?m)^cs1 .*$", "cs1 250f", text), "'250f' is not a number"),
    (lambda text: text + "vref 0.6\n", "vref is given twice"),
    (lambda text: re.sub(r"(?m)^ci1 .*$", "ci1 1.5e-12 2", text), "ci1 takes one value"),
    (lambda text: re.sub(r"(?m)^gain2 0.6 .*$", "", text), "each needs 5"),
    (lambda text: re.sub(r"(?m)^gain1 0.6 .*$", "gain1 0.2 3162.3", text), "not in ascending output"),
    (lambda text: re.sub(r"(?m)^gain1 0 .*$", "gain1 0", text), "gain1 takes an output and a gain"),
    (lambda text: "", "corner is missing"),
])
def test_garbled_parameters_stop_the_model(image, tmp_path, change, reason):
    params = tmp_path / "garbled.params"
    params.write_text(change(PLAN.read_text()))
    result = run(image, f"+params={params}", "+seed=1", "+vin=0.4")
    assert result.returncode != 0
    assert reason in result.stdout + result.stderr
    assert "code =" not in result.stdout


@pytest.mark.parametrize("arguments", [
    ["+seed=1", "+vin=0.4"],
    [f"+params={PLAN}", "+vin=0.4"],
    [f"+params={PLAN}", "+seed=1"],
    [f"+params={PLAN}", "+seed=1", "+vin=0.4V"],
    [f"+params={PLAN}", "+seed=1", "+ramp=8"],
    [f"+params={PLAN}", "+seed=1", "+ramp=1.5", "+span=0.48"],
    [f"+params={ROOT / 'tests/cases/none.params'}", "+seed=1", "+vin=0.4"],
])
def test_missing_or_garbled_arguments_stop_the_run(image, arguments):
    result = run(image, *arguments)
    assert result.returncode != 0
    assert "code =" not in result.stdout and "ramp " not in result.stdout
