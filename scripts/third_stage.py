"""INL of the model's ramp with a third CoI stage in the decimator, from the decisions of each frame."""

import sys

import inl

FRAME = 128
FEED = 3            # r = a2 / (a1 * c1)
HALF_SCALE = 2048


class BitsError(Exception):
    pass


def read_bits(lines):
    """(vin, decisions) from the 'bits' lines, decisions as +-1 from cycle 0 of the frame."""
    frames = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "bits":
            continue
        if len(fields) != 3 or len(fields[2]) != FRAME or set(fields[2]) - {"0", "1"}:
            raise BitsError(f"line {number}: expected 'bits <vin> <{FRAME} binary digits>'")
        try:
            vin = float(fields[1])
        except ValueError:
            raise BitsError(f"line {number}: cannot read {fields[1]!r}") from None
        # the bit string prints cycle 127 first
        frames.append((vin, [1 if digit == "1" else -1 for digit in reversed(fields[2])]))
    if len(frames) < 3:
        raise BitsError(f"{len(frames)} frames, a fit needs at least 3")
    return frames


def running_sums(decisions):
    """S1[n], the sum of the decisions before n, for n = 0 to FRAME."""
    sums = [0]
    for decision in decisions:
        sums.append(sums[-1] + decision)
    return sums


def second_stage_code(decisions):
    """The logic's own code: D = sum of S1[0..M-1] plus r S1[M], scaled by 129 / 512."""
    sums = running_sums(decisions)
    frame_d = sum(sums[:FRAME]) + FEED * sums[FRAME]
    return min(max(HALF_SCALE + (129 * frame_d + 256) // 512, 0), 4095)


def third_stage_code(decisions):
    """Code from the sum over n of (T[n] + r S1[n]), which is u (M + 1) M (M - 1) / 6 less the sum of x2."""
    sums = running_sums(decisions)
    total = 0
    nested = 0
    for n in range(1, FRAME + 1):
        nested += sums[n - 1]
        total += nested + FEED * sums[n]
    u = 6.0 * total / ((FRAME + 1) * FRAME * (FRAME - 1))
    return min(max(round(HALF_SCALE + HALF_SCALE * u), 0), 4095)


def main(argv):
    try:
        if len(argv) > 2:
            raise BitsError("usage: third_stage.py [RAMP_FILE], or the ramp on stdin")
        if len(argv) == 2:
            with open(argv[1]) as source:
                lines = source.readlines()
        else:
            lines = sys.stdin.readlines()
        frames = read_bits(lines)
        two = inl.linearity([(vin, second_stage_code(decisions)) for vin, decisions in frames])
        three = inl.linearity([(vin, third_stage_code(decisions)) for vin, decisions in frames])
    except (OSError, BitsError, inl.RampError) as error:
        print(f"third_stage: {error}", file=sys.stderr)
        return 1
    print(f"inl_two_stage_pct = {two['inl_pct']:.6g}")
    print(f"inl_third_stage_pct = {three['inl_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
