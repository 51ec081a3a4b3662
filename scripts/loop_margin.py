"""DC gain and the worse phase margin of an amplifier in its two phase configurations."""

import cmath
import math
import os
import sys

from wrdata import BenchDataError, complex_columns

PHASES = ("phi1", "phi2")
SIDES = ("plus", "minus")


def unwrapped_phase_deg(values):
    phases, offset, last = [], 0.0, None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            while phase + offset - last > 180.0:
                offset -= 360.0
            while phase + offset - last < -180.0:
                offset += 360.0
        last = phase + offset
        phases.append(last)
    return phases


def margin(frequencies, loop):
    """Phase margin and unity-gain frequency of a return ratio that is positive in its mid band.

    Gate leakage of the summing nodes makes the loop gain of a switched-capacitor stage fall
    again towards DC, so the reference is the peak of |T| rather than the lowest frequency.
    """
    magnitudes = [abs(value) for value in loop]
    phases = unwrapped_phase_deg(loop)
    peak = max(range(len(loop)), key=lambda index: magnitudes[index])
    if magnitudes[peak] <= 1.0:
        raise BenchDataError("loop gain never exceeds one")
    offset = 360.0 * round(phases[peak] / 360.0)
    phases = [phase - offset for phase in phases]
    if abs(phases[peak]) > 30.0:
        raise BenchDataError(f"loop gain peaks at {phases[peak]:.1f} deg, not near 0: feedback sign or break")
    for index in range(peak + 1, len(loop)):
        if magnitudes[index] <= 1.0 < magnitudes[index - 1]:
            share = math.log(magnitudes[index - 1]) / (math.log(magnitudes[index - 1]) - math.log(magnitudes[index]))
            crossing = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180.0 + phase, crossing
    raise BenchDataError("loop gain never falls to one")


def figures(folder):
    result = {}
    gains, margins = [], []
    for phase in PHASES:
        path = os.path.join(folder, f"loop_{phase}.txt")
        frequencies, vectors = complex_columns(path, ("loop", "gain"))
        phase_margin, crossing = margin(frequencies, vectors["loop"])
        gain_db = 20.0 * math.log10(abs(vectors["gain"][0]))
        result[f"phase_margin_{phase}_deg"] = phase_margin
        result[f"unity_gain_{phase}_khz"] = crossing / 1e3
        result[f"dc_gain_{phase}_db"] = gain_db
        gains.append(gain_db)
        margins.append(phase_margin)
    result["dc_gain_db"] = min(gains)
    result["phase_margin_deg"] = min(margins)
    return result


def swing_figures(folder):
    """Low-frequency gain with the outputs held apart, in each phase and each sign of the swing."""
    result = {}
    for phase in PHASES:
        for side in SIDES:
            path = os.path.join(folder, f"swing_{phase}_{side}.txt")
            _, vectors = complex_columns(path, ("gain",))
            result[f"gain_swing_{phase}_{side}_db"] = 20.0 * math.log10(abs(vectors["gain"][0]))
    result["gain_swing_db"] = min(result.values())
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
        if "--swing" in sys.argv[1:]:
            values.update(swing_figures(folder))
    except BenchDataError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
