"""Code error and gain error of the whole converter from the two conversions that its bench prints."""

import os
import sys

from wrdata import BenchDataError, printed_values

HALF_SCALE = 2048


def ideal_code(vin, vref):
    return HALF_SCALE + HALF_SCALE * vin / vref


def figures(values):
    vref = values["vref"]
    if vref <= 0.0:
        raise BenchDataError("reference is not positive")
    for name in ("code_plus", "code_minus"):
        code = values[name]
        if code != int(code) or not 0 <= code <= 4095:
            raise BenchDataError(f"{name} = {code} is not a 12-bit code")
    errors = [values["code_plus"] - ideal_code(values["vin_plus"], vref),
              values["code_minus"] - ideal_code(values["vin_minus"], vref)]
    span = ideal_code(values["vin_plus"], vref) - ideal_code(values["vin_minus"], vref)
    if span <= 0.0:
        raise BenchDataError("the two inputs give no span")
    gain = (values["code_plus"] - values["code_minus"]) / span - 1.0
    return {"code_error_lsb": max(abs(error) for error in errors), "gain_error_pct": 100.0 * gain,
            "offset_lsb": 0.5 * (errors[0] + errors[1])}


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        values = figures(printed_values(path, ("code_plus", "code_minus", "vin_plus", "vin_minus", "vref")))
    except BenchDataError as error:
        print(f"adc_result: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
