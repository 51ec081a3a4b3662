"""Settling time of integrator 1 after the phi2 edge, against its value at the end of a stretched phi2."""

import os
import sys

from wrdata import BenchDataError, column, crossings, read_table

ACCURACY = 5e-4         # of the full feedback step
LEAST_SPAN = 200e-6     # a stretched phi2 is ten normal ones


def settling_time(times, phase, output):
    level = 0.5 * max(phase)
    edges = crossings(times, phase, level, rising=True)
    if not edges:
        raise BenchDataError("phi2 never rises")
    edge = edges[-1]
    if crossings(times, phase, level, rising=False) and crossings(times, phase, level, rising=False)[-1] > edge:
        raise BenchDataError("phi2 falls again before the run ends, so there is no settled value")
    if times[-1] - edge < LEAST_SPAN:
        raise BenchDataError(f"only {1e6 * (times[-1] - edge):.1f} us after the phi2 edge")
    start = next(index for index, time in enumerate(times) if time >= edge)
    initial = output[start - 1] + (output[start] - output[start - 1]) * (edge - times[start - 1]) / (times[start] - times[start - 1])
    final = output[-1]
    band = ACCURACY * abs(final - initial)
    if band == 0.0:
        raise BenchDataError("no step")
    error = [abs(value - final) - band for value in output]
    outside = [index for index in range(start, len(times)) if error[index] > 0.0]
    if not outside:
        return 0.0, final - initial
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    last_out = times[last] + share * (times[last + 1] - times[last])
    return last_out - edge, final - initial


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.txt")
    try:
        names, columns = read_table(path)
        times = columns[names[0]]
        seconds, step = settling_time(times, column(columns, "phi2", path), column(columns, "x1", path))
    except BenchDataError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"settling_us = {1e6 * seconds:.4g}")
    print(f"step_mv = {1e3 * step:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
