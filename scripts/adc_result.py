"""Code error and gain error of the whole converter from the two conversions that its bench prints."""

import os
import sys

from wrdata import BenchDataError, column, crossings, printed_values, read_table, value_at

HALF_SCALE = 2048
FRAME = 128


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


def decisions(times, cmp_clk, valid, level):
    """Decisions in each of the two frames that end at the first two valid pulses.

    The comparator fires once a cycle except in the reset phase, whose decision is forced,
    so a full frame counts its comparator clocks plus one.
    """
    fires = crossings(times, cmp_clk, level, rising=True)
    return [1 + sum(start < fire <= stop for fire in fires) for start, stop in frame_windows(times, valid, level)]


def frame_windows(times, valid, level):
    """The two frames that end at the first two valid pulses, each as long as the second."""
    ends = crossings(times, valid, level, rising=True)
    if len(ends) < 2:
        raise BenchDataError(f"{len(ends)} valid pulses, two frames need two")
    length = ends[1] - ends[0]
    windows = [(ends[0] - length, ends[0]), (ends[0], ends[1])]
    if windows[0][0] < times[0]:
        raise BenchDataError("the first frame starts before the record")
    return windows


CHOP_SEQUENCE = (True, False, False, True)


def chop_errors(times, cmp_clk, chop, windows, level, lead=5e-6):
    """Cycles in each frame whose chop state differs from + - - + repeated from cycle 0.

    Each comparator clock ends a cycle, so the chop state is read a little before it, in the
    cycle's integrating phase. The first clock of a frame ends its cycle 0.
    """
    fires = crossings(times, cmp_clk, level, rising=True)
    counts = []
    for start, stop in windows:
        inside = [fire for fire in fires if start < fire <= stop]
        if not inside:
            raise BenchDataError("a frame without comparator clocks")
        states = [value_at(times, chop, fire - lead) > level for fire in inside]
        counts.append(sum(state != CHOP_SEQUENCE[index % 4] for index, state in enumerate(states)))
    return counts


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    waves = os.path.join(folder, "waves.txt")
    try:
        values = figures(printed_values(path, ("code_plus", "code_minus", "vin_plus", "vin_minus", "vref")))
        names, columns = read_table(waves)
        valid = column(columns, "valid_out", waves)
        times, cmp_clk, level = columns[names[0]], column(columns, "cmp_clk", waves), 0.5 * max(valid)
        counts = decisions(times, cmp_clk, valid, level)
        chop = chop_errors(times, cmp_clk, column(columns, "chop", waves), frame_windows(times, valid, level), level)
    except BenchDataError as error:
        print(f"adc_result: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"decisions_frame1 = {counts[0]}")
    print(f"decisions_frame2 = {counts[1]}")
    print(f"decision_errors = {abs(counts[0] - FRAME) + abs(counts[1] - FRAME)}")
    print(f"chop_errors = {chop[0] + chop[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
