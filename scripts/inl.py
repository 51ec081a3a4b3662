"""INL, gain and offset of a DC ramp of codes, before and after the host's two-point calibration."""

import sys

FULL_SCALE_V = 1.2
CODES = 4096
HALF_SCALE = 2048
CALIBRATION_V = 0.4
CALIBRATION_REACH_V = 0.01     # farthest a ramp step may sit from +-0.4 V


class RampError(Exception):
    pass


def read_ramp(lines):
    """(vin, code) pairs from the lines that start with 'ramp'; other lines are the simulator's."""
    points = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "ramp":
            continue
        if len(fields) != 3:
            raise RampError(f"line {number}: expected 'ramp <vin> <code>', got {line.strip()!r}")
        try:
            vin = float(fields[1])
            code = int(fields[2])
        except ValueError:
            raise RampError(f"line {number}: cannot read {line.strip()!r}") from None
        if not 0 <= code < CODES:
            raise RampError(f"line {number}: {code} is not a 12-bit code")
        points.append((vin, code))
    if len(points) < 3:
        raise RampError(f"{len(points)} ramp steps, a fit needs at least 3")
    if len({vin for vin, _ in points}) != len(points):
        raise RampError("two ramp steps share one input")
    return points


def best_fit(points):
    """Least-squares line of code against vin, as (slope, intercept)."""
    count = len(points)
    mean_v = sum(vin for vin, _ in points) / count
    mean_c = sum(code for _, code in points) / count
    spread = sum((vin - mean_v) ** 2 for vin, _ in points)
    slope = sum((vin - mean_v) * (code - mean_c) for vin, code in points) / spread
    return slope, mean_c - slope * mean_v


def linearity(points):
    slope, intercept = best_fit(points)
    worst = max(abs(code - (slope * vin + intercept)) for vin, code in points)
    ideal_slope = CODES / FULL_SCALE_V
    return {"inl_lsb": worst, "inl_pct": 100.0 * worst / CODES,
            "gain_error_pct": 100.0 * (slope / ideal_slope - 1.0), "offset_lsb": intercept - HALF_SCALE}


def ideal_code(vin):
    return HALF_SCALE + CODES * vin / FULL_SCALE_V


def calibrated(points):
    """Codes after the host's two-point calibration, unrounded."""
    # calibration codes: the ramp steps nearest to -0.4 V and +0.4 V, each at its own input
    low = min(points, key=lambda point: abs(point[0] + CALIBRATION_V))
    high = min(points, key=lambda point: abs(point[0] - CALIBRATION_V))
    for vin, target in ((low[0], -CALIBRATION_V), (high[0], CALIBRATION_V)):
        if abs(vin - target) > CALIBRATION_REACH_V:
            raise RampError(f"no ramp step within {1e3 * CALIBRATION_REACH_V:g} mV of {target:+g} V")
    if high[1] == low[1]:
        raise RampError("the calibration steps give one code")
    scale = (ideal_code(high[0]) - ideal_code(low[0])) / (high[1] - low[1])
    return [(vin, ideal_code(low[0]) + (code - low[1]) * scale) for vin, code in points]


def figures(points):
    result = linearity(points)
    corrected = linearity(calibrated(points))
    result.update({"cal_inl_pct": corrected["inl_pct"], "cal_gain_error_pct": corrected["gain_error_pct"],
                   "cal_offset_lsb": corrected["offset_lsb"]})
    return result


def main(argv):
    try:
        if len(argv) > 2:
            raise RampError("usage: inl.py [RAMP_FILE], or the ramp on stdin")
        if len(argv) == 2:
            with open(argv[1]) as source:
                lines = source.readlines()
        else:
            lines = sys.stdin.readlines()
        result = figures(read_ramp(lines))
    except (OSError, RampError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for name in ("inl_pct", "inl_lsb", "gain_error_pct", "offset_lsb", "cal_inl_pct", "cal_gain_error_pct",
                 "cal_offset_lsb"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
