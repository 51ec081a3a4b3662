"""Residual error and time constants of nodes that a switch pulls to vcm within its phase."""

import math
import os
import sys

from wrdata import BenchDataError, column, crossings, read_table, value_at

NODES = {"topp": "phi1e", "topn": "phi1e", "midp": "int_rst_b", "midn": "int_rst_b"}


def last_window(times, phase):
    """Last high stretch of a phase, from its rise through half the swing to its last point within 1% of its level.

    The window ends before the edges that end the phase, because charge injection and the clock
    generator's own edges kick the node then, which is not settling. A phase still high at the
    end of the run ends there.
    """
    half = 0.5 * max(phase)
    rises = crossings(times, phase, half, rising=True)
    if not rises:
        raise BenchDataError("the phase never rises")
    falls = [fall for fall in crossings(times, phase, half, rising=False) if fall > rises[-1]]
    fall = falls[0] if falls else times[-1]
    level = value_at(times, phase, 0.5 * (rises[-1] + fall))
    settled = [time for time, value in zip(times, phase) if rises[-1] <= time <= fall and abs(value - level) <= 0.01 * level]
    if not settled:
        raise BenchDataError("the phase never holds its level")
    return rises[-1], settled[-1]


def first_below(times, error, first, last, target):
    for index in range(first + 1, last + 1):
        if abs(error[index]) <= target:
            before, after = abs(error[index - 1]), abs(error[index])
            share = (before - target) / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise BenchDataError(f"the error never falls to {target:.3g} V within the phase")


def settling(times, phase, error):
    """Residual error at the end of the phase, its peak, the time from the peak to 1/e of it, and
    the time constant of the tail from 10% to 1% of the peak."""
    start, end = last_window(times, phase)
    inside = [index for index, time in enumerate(times) if start <= time <= end]
    if len(inside) < 3:
        raise BenchDataError("too few points in the phase")
    peak = max(inside, key=lambda index: abs(error[index]))
    size = abs(error[peak])
    tau = first_below(times, error, peak, inside[-1], size / math.e) - times[peak]
    tenth = first_below(times, error, peak, inside[-1], 0.1 * size)
    hundredth = first_below(times, error, peak, inside[-1], 0.01 * size)
    return value_at(times, error, end), error[peak], tau, (hundredth - tenth) / math.log(10)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vcm_nodes.txt")
    try:
        names, columns = read_table(path)
        times = columns[names[0]]
        results = {node: settling(times, column(columns, phase, path), column(columns, node, path)) for node, phase in NODES.items()}
    except BenchDataError as error:
        print(f"vcm_settling: {error}", file=sys.stderr)
        return 1
    for node, (residual, peak, tau, tail) in results.items():
        print(f"{node}_residual_mv = {1e3 * residual:.4g}")
        print(f"{node}_peak_mv = {1e3 * peak:.4g}")
        print(f"{node}_tau_us = {1e6 * tau:.4g}")
        print(f"{node}_tail_tau_us = {1e6 * tail:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
