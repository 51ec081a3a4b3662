"""Datasheet plots from the run folders of a sign-off run and of make model_check."""

import argparse
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import inl
from loop_margin import unwrapped_phase_deg
from wrdata import BenchDataError, column, complex_columns, read_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
MODEL_CORNERS = ("tt", "ss_hot", "ss_cold")
VREF = 0.6
LSB_V = 1.2 / 4096
FRAME_START = 1700e-6     # the converter bench's first frame, with the reset phase before it
FRAME_END = 8100e-6


def figure(width=6.4, height=3.6):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path, source):
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def model_inl(signoff, out, run):
    path = os.path.join(signoff, "spec", "model_inl", "ss_hot", "ramp.txt")
    with open(path) as source:
        points = inl.read_ramp(source.readlines())
    slope, intercept = inl.best_fit(points)
    fig, axes = figure()
    axes.plot([vin for vin, _ in points], [code - (slope * vin + intercept) for vin, code in points], lw=0.8)
    worst = inl.linearity(points)["inl_lsb"]
    for level in (worst, -worst):
        axes.axhline(level, color="C3", lw=0.6, ls="--")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code - best-fit line (LSB)")
    axes.set_title(f"Model INL at ss_hot, 1024-step ramp: {100 * worst / 4096:.4f}% FS")
    save(fig, os.path.join(out, "model_inl.png"), f"model, parameters from block benches at ss_hot; {run}")


def model_check(folder, out, run):
    rows = []
    runs = os.path.join(folder, "spec", "model_check")
    for name in sorted(os.listdir(runs)):
        match = re.fullmatch(r"(\w+?)_vin_(-?[\d.]+)", name)
        if not match:
            continue
        with open(os.path.join(runs, name, "command.log")) as source:
            text = source.read()
        codes = dict(re.findall(r"(?m)^(code_model|code_transistors) = (\d+)$", text))
        if len(codes) != 2:
            raise BenchDataError(f"{name}: no model and transistor codes")
        rows.append((match.group(1), float(match.group(2)), int(codes["code_model"]), int(codes["code_transistors"])))
    if not rows:
        raise BenchDataError(f"{runs}: no model_check runs")
    fig, axes = figure()
    for index, corner in enumerate(MODEL_CORNERS):
        points = sorted(row[1:] for row in rows if row[0] == corner)
        if not points:
            raise BenchDataError(f"{runs}: no runs at {corner}")
        shift = 0.008 * (index - 1)
        ideal = [2048 + 2048 * vin / VREF for vin, _, _ in points]
        axes.plot([vin + shift for vin, _, _ in points], [m - i for (_, m, _), i in zip(points, ideal)], "o",
                  mfc="none", color=f"C{index}", label=f"model, {corner}")
        axes.plot([vin + shift for vin, _, _ in points], [t - i for (_, _, t), i in zip(points, ideal)], "x",
                  color=f"C{index}", label=f"transistors, {corner}")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code - ideal code (LSB)")
    axes.set_title("Code against input, model and transistor converter")
    axes.legend(fontsize=7, ncol=3)
    save(fig, os.path.join(out, "model_check.png"), f"model and schematic converter (first OTA extracted); {run}")


def ota1_loop(signoff, out, run):
    fig, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for index, corner in enumerate(CORNERS):
        for phase, style in (("phi1", "--"), ("phi2", "-")):
            path = os.path.join(signoff, "spec", "ota1_ac", corner, f"loop_{phase}.txt")
            frequencies, vectors = complex_columns(path, ["loop"])
            loop = vectors["loop"]
            gain_axes.semilogx(frequencies, [20 * math.log10(abs(value)) for value in loop], style,
                               color=f"C{index}", lw=0.9, label=f"{corner} {phase}")
            phase_axes.semilogx(frequencies, unwrapped_phase_deg(loop), style, color=f"C{index}", lw=0.9)
    gain_axes.axhline(0, color="0.5", lw=0.5)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_title("First OTA loop gain in the integrator, both phases")
    gain_axes.legend(fontsize=7, ncol=2)
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    save(fig, os.path.join(out, "ota1_loop.png"), f"first OTA extracted (C only), chopper static; {run}")


def adc_frame(signoff, out, run):
    path = os.path.join(signoff, "spec", "adc", "tt", "waves.txt")
    names, columns = read_table(path)
    times = columns[names[0]]
    x1, x2 = column(columns, "x1", path), column(columns, "x2", path)
    inside = [i for i, time in enumerate(times) if FRAME_START <= time <= FRAME_END]
    if not inside:
        raise BenchDataError(f"{path}: nothing in the first frame")
    fig, axes = figure()
    axes.plot([1e3 * times[i] for i in inside], [x1[i] for i in inside], lw=0.5, label="x1")
    axes.plot([1e3 * times[i] for i in inside], [x2[i] for i in inside], lw=0.5, label="x2")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential output (V)")
    axes.set_title("Integrator outputs over the first frame at +0.4 V, tt")
    axes.legend(fontsize=7)
    save(fig, os.path.join(out, "adc_frame.png"), f"schematic converter (both OTAs and the comparator extracted); {run}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", required=True, help="out folder of signoff run signoff/iadc.toml")
    parser.add_argument("--signoff-run", required=True, help="words that name that run in the plots")
    parser.add_argument("--model-check", required=True, help="out folder of make model_check")
    parser.add_argument("--model-check-run", required=True, help="words that name that run in the plots")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv[1:])
    try:
        model_inl(arguments.signoff, arguments.out, arguments.signoff_run)
        ota1_loop(arguments.signoff, arguments.out, arguments.signoff_run)
        adc_frame(arguments.signoff, arguments.out, arguments.signoff_run)
        model_check(arguments.model_check, arguments.out, arguments.model_check_run)
    except (OSError, BenchDataError, inl.RampError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
