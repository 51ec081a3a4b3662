"""Phase gaps, early-phase lead, chop sequence and the forced first decision of the clock generator bench."""

import os
import sys

from wrdata import BenchDataError, column, crossings, read_table, value_at

SEQUENCE = (1, 0, 0, 1)     # chop state of cycles 0 to 3 after the reset phase, 1 = straight


def edges(times, values, level):
    return crossings(times, values, level, True), crossings(times, values, level, False)


def gaps(falls, rises):
    """Time from each fall of one phase to the next rise of the other."""
    found = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if later:
            found.append(later[0] - fall)
    return found


def leads(early_falls, late_falls):
    """Time by which each fall of a late phase follows the last fall of its early phase."""
    found = []
    for fall in late_falls:
        before = [early for early in early_falls if early <= fall]
        if not before:
            raise BenchDataError("a phase falls before its early phase ever does")
        found.append(fall - before[-1])
    return found


def figures(times, columns, path):
    signal = {name: column(columns, name, path) for name in ("phi1", "phi1e", "phi2", "phi2e", "chop", "int_rst", "bit_lo", "bit_hi")}
    level = 0.5 * max(signal["phi1"])
    phi1_up, phi1_down = edges(times, signal["phi1"], level)
    phi2_up, phi2_down = edges(times, signal["phi2"], level)
    _, phi1e_down = edges(times, signal["phi1e"], level)
    _, phi2e_down = edges(times, signal["phi2e"], level)
    all_gaps = gaps(phi1_down, phi2_up) + gaps(phi2_down, phi1_up)
    all_leads = leads(phi1e_down, phi1_down) + leads(phi2e_down, phi2_down)
    if len(all_gaps) < 4 or not all_leads:
        raise BenchDataError("too few phase edges")

    reset_up, reset_down = edges(times, signal["int_rst"], level)
    if not reset_down or not reset_up:
        raise BenchDataError("int_rst never pulses")
    release = reset_down[-1]
    phases2 = [(rise, next((fall for fall in phi2_down if fall > rise), None)) for rise in phi2_up if rise > release]
    phases2 = [(rise, fall) for rise, fall in phases2 if fall is not None]
    if len(phases2) < len(SEQUENCE):
        raise BenchDataError(f"only {len(phases2)} whole phi2 phases after the reset phase")
    states = [int(value_at(times, signal["chop"], 0.5 * (rise + fall)) > level) for rise, fall in phases2[:len(SEQUENCE)]]

    end_of_first = phases2[0][1]
    first_bit_errors = 0
    for name in ("bit_lo", "bit_hi"):
        window = [value for time, value in zip(times, signal[name]) if reset_up[-1] <= time <= end_of_first]
        if not window:
            raise BenchDataError("no samples in the first cycle")
        first_bit_errors += min(window) < level

    result = {
        "gap_min_ns": 1e9 * min(all_gaps),
        "gap_max_ns": 1e9 * max(all_gaps),
        "early_lead_min_ns": 1e9 * min(all_leads),
        "chop_errors": sum(state != want for state, want in zip(states, SEQUENCE)),
        "first_bit_errors": first_bit_errors,
    }
    for cycle, state in enumerate(states):
        result[f"chop_cycle{cycle}"] = 1 if state else -1
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phases.txt")
    try:
        names, columns = read_table(path)
        values = figures(columns[names[0]], columns, path)
    except BenchDataError as error:
        print(f"clock_timing: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
