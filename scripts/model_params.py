"""Block benches at one corner and the parameter file of the modulator model that they give."""

import cmath
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

from wrdata import BenchDataError, column, complex_columns, crossings, printed_values, read_table, value_at

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SCALARS = ("corner", "temp_c", "vref", "cs1", "ci1", "cp1", "cs2", "cd2", "ci2", "cp2", "t_int",
           "tau1", "slew1", "tau2", "slew2", "vos1", "vos2", "vos_cmp", "noise1")
TABLES = ("gain1", "gain2")
LEAST_ROWS = 5

LEAST_SWEEP_POINTS = 9
LEAST_SWEEP_SPAN = 0.40     # differential output, each sign

# Capacitor arrays of the integrator netlists, by the nodes of each half.
ARRAYS = {
    "integrator1": {"cs1": (("ta", "ba"), ("tb", "bb")), "ci1": (("vgn", "outp"), ("vgp", "outn"))},
    "integrator2": {"cs2": (("topp", "bsp"), ("topn", "bsn")), "cd2": (("topp", "bdp"), ("topn", "bdn")),
                    "ci2": (("sump", "outn"), ("sumn", "outp"))},
}

# Nodes joined to each amplifier input in phi2: the summing node and the sampling top plate.
SUMMING = {
    "integrator1": (("vgn", "ta"), ("vgp", "tb")),
    "integrator2": (("sump", "topn"), ("sumn", "topp")),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

TAIL_TOP = 0.05      # of the largest error after the edge
TAIL_BOTTOM = 1e-3


# SPICE NETLISTS

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchDataError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(path, name):
    """Element lines of one subcircuit, continuations joined and comments dropped."""
    try:
        text = open(path).read()
    except OSError as error:
        raise BenchDataError(f"{path}: {error.strerror}") from None
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    inside, body = False, []
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif words[0] == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise BenchDataError(f"{path}: no subcircuit {name}")


def instance_parameters(words):
    return {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def capacitor_units(lines, path):
    """(w, l) of every cap_cmim instance, by its two nodes."""
    units = {}
    for words in lines:
        if words[0].startswith("x") and "cap_cmim" in words:
            parameters = instance_parameters(words)
            if "w" not in parameters or "l" not in parameters:
                raise BenchDataError(f"{path}: {words[0]} has no w or l")
            size = (spice_number(parameters["w"]), spice_number(parameters["l"]))
            units.setdefault((words[1], words[2]), []).append(size)
    return units


def wire_loads(lines, nodes, path):
    """Sum of the plain capacitors from any of the nodes to vss."""
    total = 0.0
    for words in lines:
        if words[0].startswith("c") and len(words) >= 4 and "vss" in words[1:3]:
            other = words[2] if words[1] == "vss" else words[1]
            if other in nodes:
                total += spice_number(words[3])
    if total <= 0.0:
        raise BenchDataError(f"{path}: no wire load on {', '.join(nodes)}")
    return total


def integrator_layout(block, folder=os.path.join(ROOT, "analog")):
    """Unit size and mean unit count of each array, and the mean wire load at the summing nodes."""
    path = os.path.join(folder, f"{block}.sp")
    lines = subcircuit_lines(path, f"{block}_network")
    units = capacitor_units(lines, path)
    arrays = {}
    for name, halves in ARRAYS[block].items():
        sizes = [units.get(half, []) for half in halves]
        if not all(sizes):
            raise BenchDataError(f"{path}: no {name} units between {' and '.join(' '.join(half) for half in halves)}")
        if len(set(sizes[0] + sizes[1])) != 1:
            raise BenchDataError(f"{path}: the {name} units differ in size")
        # Two halves of unequal count act on the differential signal with their mean.
        arrays[name] = (sizes[0][0], 0.5 * (len(sizes[0]) + len(sizes[1])))
    wire = 0.5 * sum(wire_loads(lines, nodes, path) for nodes in SUMMING[block])
    return arrays, wire


# MEASUREMENTS

def gain_table(points):
    """Rows (differential output, DC gain) of an OTA sweep from (output, complex gain) points.

    The real part of the inverse gain removes the dominant pole's roll-off at the sweep frequency.
    """
    if len(points) < LEAST_SWEEP_POINTS:
        raise BenchDataError(f"{len(points)} sweep points, at least {LEAST_SWEEP_POINTS} wanted")
    points = sorted(points, key=lambda point: point[0])
    outputs = [output for output, _ in points]
    if outputs[0] > -LEAST_SWEEP_SPAN or outputs[-1] < LEAST_SWEEP_SPAN:
        raise BenchDataError(f"the sweep spans {outputs[0]:.3f} to {outputs[-1]:.3f} V, not +-{LEAST_SWEEP_SPAN} V")
    if any(later - earlier < 1e-3 for earlier, later in zip(outputs, outputs[1:])):
        raise BenchDataError("two sweep points hold the same output")
    rows = []
    for output, gain in points:
        if gain == 0 or not cmath.isfinite(gain):
            raise BenchDataError(f"no gain at {output:.3f} V")
        inverse = (1.0 / gain).real
        if inverse <= 0.0:
            raise BenchDataError(f"gain of the wrong sign at {output:.3f} V")
        rows.append((output, 1.0 / inverse))
    return rows


def input_offset(outputs, inputs):
    """DC differential input at zero differential output, interpolated between the two points around it."""
    pairs = sorted(zip(outputs, inputs))
    for (out_low, in_low), (out_high, in_high) in zip(pairs, pairs[1:]):
        if out_low <= 0.0 <= out_high and out_high > out_low:
            return in_low + (in_high - in_low) * (0.0 - out_low) / (out_high - out_low)
    raise BenchDataError("the DC sweep does not cross zero output")


def read_sweep(folder):
    """Gain points, input offset and reference of an OTA bench.

    sweep.txt holds the DC sweep of the hold current, and gain_0.txt, gain_1.txt and on the AC
    gain at some of its currents, whose DC output is read from the sweep.
    """
    path = os.path.join(folder, "sweep.txt")
    names, columns = read_table(path)
    currents = columns[names[0]]
    outputs, inputs = column(columns, "out", path), column(columns, "in", path)
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise BenchDataError(f"{path}: the hold current does not rise")
    points = []
    while os.path.exists(os.path.join(folder, f"gain_{len(points)}.txt")):
        gain_path = os.path.join(folder, f"gain_{len(points)}.txt")
        _, gain_columns = read_table(gain_path)
        _, vectors = complex_columns(gain_path, ("gain",))
        current = column(gain_columns, "shift", gain_path)[0]
        points.append((value_at(currents, outputs, current), vectors["gain"][0]))
    reference = column(columns, "vref", path)
    return points, input_offset(outputs, inputs), reference[0]


def capacitance(admittance, frequency):
    value = admittance.imag / (2.0 * math.pi * frequency)
    if not value > 0.0:
        raise BenchDataError(f"admittance {admittance:.4g} S at {frequency:.4g} Hz is not a capacitor")
    return value


def integration_window(times, phase, early):
    """The last whole integrating phase, from the later rise of phi2 and phi2e to the fall of phi2e.

    The early phase opens the top-plate switches, which ends the charge transfer.
    """
    level = 0.5 * max(phase)
    falls = crossings(times, early, level, rising=False)
    if not falls:
        raise BenchDataError("phi2e never falls")
    end = falls[-1]
    phase_rises = [rise for rise in crossings(times, phase, level, rising=True) if rise < end]
    early_rises = [rise for rise in crossings(times, early, level, rising=True) if rise < end]
    if not phase_rises or not early_rises:
        raise BenchDataError("no whole phi2 in the record")
    return max(phase_rises[-1], early_rises[-1]), end


def step_model(elapsed, size, slew, tau):
    """Error left after a step of size, slewing at slew until slew * tau is left, then exponential."""
    if slew * tau >= size:
        return size * math.exp(-elapsed / tau)
    knee = (size - slew * tau) / slew
    if elapsed <= knee:
        return size - slew * elapsed
    return slew * tau * math.exp(-(elapsed - knee) / tau)


def fit_step(times, output, start, end):
    """Slew rate and time constant of a step response within [start, end].

    The settled value is the output at the end of the window. The fit starts at the largest error,
    which comes after the kick that the phase edge couples to the output. The time constant comes
    from a log-linear fit of the tail, and the slew rate from a least-squares fit of the slewing
    and exponential shape with that time constant. With no slewing part the slew rate comes out
    as the initial slope of the exponential.
    """
    inside = [index for index, moment in enumerate(times) if start <= moment <= end]
    if len(inside) < 20:
        raise BenchDataError("too few points in the integrating phase")
    final = value_at(times, output, end)
    error = [output[index] - final for index in inside]
    moments = [times[index] for index in inside]
    peak = max(range(len(error)), key=lambda index: abs(error[index]))
    size = abs(error[peak])
    if size == 0.0:
        raise BenchDataError("no step")
    sign = 1.0 if error[peak] > 0 else -1.0

    # TAIL
    tail = [(moments[index], math.log(sign * error[index])) for index in range(peak, len(error))
            if TAIL_BOTTOM * size <= sign * error[index] <= TAIL_TOP * size]
    first_below = next((index for index in range(peak, len(error)) if sign * error[index] < TAIL_BOTTOM * size), None)
    # The end of the phase stands for the settled value only if the tail is gone long before it.
    if first_below is None or moments[first_below] > start + 0.5 * (end - start):
        raise BenchDataError(f"the step does not settle to {TAIL_BOTTOM:.0e} of its size within half the phase")
    tail = [(moment, value) for moment, value in tail if moment < moments[first_below]]
    if len(tail) < 5:
        raise BenchDataError("too few points in the exponential tail")
    slope = least_squares_slope(tail)
    if slope >= 0.0:
        raise BenchDataError("the tail does not decay")
    tau = -1.0 / slope

    # SLEWING
    last = first_below
    span = moments[last] - moments[peak]
    samples = [(moments[index] - moments[peak], sign * error[index],
                0.5 * (moments[min(index + 1, last)] - moments[max(index - 1, peak)]))
               for index in range(peak, last + 1)]

    def misfit(slew):
        return sum(weight * (step_model(elapsed, size, slew, tau) - value) ** 2 for elapsed, value, weight in samples)

    lowest, highest = size / span, size / tau
    if lowest >= highest:
        raise BenchDataError("the step is slower than its own tail")
    grid = [lowest * (highest / lowest) ** (step / 100) for step in range(101)]
    best = min(range(len(grid)), key=lambda index: misfit(grid[index]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    return 0.5 * (low + high), tau


def least_squares_slope(points):
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0.0:
        raise BenchDataError("the fit points share one time")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


# PARAMETER FILE

def check_parameters(values):
    names = set(values)
    unknown = names - set(SCALARS) - set(TABLES)
    missing = set(SCALARS) - names | set(TABLES) - names
    if unknown:
        raise BenchDataError(f"unknown parameter {', '.join(sorted(unknown))}")
    if missing:
        raise BenchDataError(f"missing parameter {', '.join(sorted(missing))}")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", str(values["corner"])):
        raise BenchDataError(f"corner {values['corner']!r} is not one word")
    for name in SCALARS[1:]:
        if not isinstance(values[name], (int, float)) or not math.isfinite(values[name]):
            raise BenchDataError(f"{name} = {values[name]!r} is not a finite number")
    for name in TABLES:
        rows = values[name]
        if len(rows) < LEAST_ROWS:
            raise BenchDataError(f"{name} has {len(rows)} rows, at least {LEAST_ROWS} wanted")
        for row in rows:
            if len(row) != 2 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in row):
                raise BenchDataError(f"{name} row {row!r} is not two finite numbers")
        if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
            raise BenchDataError(f"{name} rows are not in ascending output")


def format_parameters(values, notes=()):
    check_parameters(values)
    lines = [f"# {note}" for note in notes]
    for name in SCALARS:
        value = values[name]
        lines.append(f"{name} {value}" if name == "corner" else f"{name} {value:.6g}")
    for name in TABLES:
        lines.extend(f"{name} {output:.6g} {gain:.6g}" for output, gain in values[name])
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    values = {name: [] for name in TABLES}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name, fields = words[0], words[1:]
        if name in TABLES:
            if len(fields) != 2:
                raise BenchDataError(f"line {number}: {name} wants two values")
            values[name].append(tuple(parse_number(field, number) for field in fields))
        elif name in SCALARS:
            if name in values:
                raise BenchDataError(f"line {number}: {name} given twice")
            if len(fields) != 1:
                raise BenchDataError(f"line {number}: {name} wants one value")
            values[name] = fields[0] if name == "corner" else parse_number(fields[0], number)
        else:
            raise BenchDataError(f"line {number}: unknown parameter {name}")
    for name in TABLES:
        if not values[name]:
            del values[name]
    check_parameters(values)
    return values


def parse_number(text, number):
    try:
        value = float(text)
    except ValueError:
        raise BenchDataError(f"line {number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchDataError(f"line {number}: {text} is not finite")
    return value


# DECKS

def build_deck(name, folder, header, netlist, parameters=None):
    """Copy of a template deck with the corner's header and cells after its title line."""
    template = os.path.join(ROOT, "benches", f"{name}.sp")
    try:
        lines = open(template).read().splitlines()
    except OSError as error:
        raise BenchDataError(f"{template}: {error.strerror}") from None
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(ROOT, words[1])}"
        body.append(line)
    added = [f".include {header}", f".include {netlist}"]
    added += [f".param {key}={value:.6g}" for key, value in (parameters or {}).items()]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0]] + added + body) + "\n")
    return path


FAILURES = re.compile(r"(?im)^.*\b(error|timestep too small|simulation\(s\) aborted|no such vector|singular matrix)\b.*$")


def check_log(text, path):
    found = FAILURES.search(text)
    if found:
        raise BenchDataError(f"{path}: {found.group(0).strip()}")


def run_deck(path, log):
    folder = os.path.dirname(path)
    name = os.path.splitext(os.path.basename(path))[0]
    output = os.path.join(folder, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(output, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchDataError(f"ngspice: {error.strerror}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log.write(f"{name}: exit {result.returncode}, {seconds:.1f} CPU-s\n")
    text = open(output).read()
    if result.returncode != 0:
        raise BenchDataError(f"{output}: ngspice ended with exit status {result.returncode}")
    check_log(text, output)
    return output


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchDataError(f"{name} is not set; the script runs as a command bench of signoff")
    return value


def measure(folder, header, netlist, log):
    layouts = {block: integrator_layout(block) for block in ARRAYS}
    arrays = {name: array for block in layouts for name, array in layouts[block][0].items()}
    folders = {}
    for name in ("model_caps", "model_ota1", "model_ota2", "model_noise", "model_settling"):
        folders[name] = os.path.join(folder, name)
        shutil.rmtree(folders[name], ignore_errors=True)
        os.makedirs(folders[name])
    sizes = {}
    for name, ((width, length), _) in arrays.items():
        sizes[f"{name}_w"], sizes[f"{name}_l"] = width, length
    for name in folders:
        deck = build_deck(name, folders[name], header, netlist, sizes if name == "model_caps" else None)
        run_deck(deck, log)

    values = {}

    # CAPACITORS
    frequency, units = complex_columns(os.path.join(folders["model_caps"], "units.txt"), tuple(arrays))
    for name, (_, count) in arrays.items():
        unit = capacitance(units[name][0], frequency[0])
        values[name] = unit * count
        log.write(f"{name}: {count:g} units of {1e15 * unit:.3f} fF\n")

    # AMPLIFIERS
    for stage, block in ((1, "integrator1"), (2, "integrator2")):
        bench = folders[f"model_ota{stage}"]
        points, offset, reference = read_sweep(bench)
        rows = gain_table(points)
        frequency, input_vectors = complex_columns(os.path.join(bench, "input.txt"), ("admittance",))
        input_capacitance = capacitance(input_vectors["admittance"][0], frequency[0])
        wire = layouts[block][1]
        values[f"gain{stage}"] = rows
        values[f"vos{stage}"] = offset
        values[f"cp{stage}"] = wire + input_capacitance
        if stage == 1:
            values["vref"] = reference
        log.write(f"cp{stage}: {1e15 * wire:.2f} fF of wire and {1e15 * input_capacitance:.2f} fF of amplifier input\n")
    # The comparator schematic is symmetric device for device and a corner run has no mismatch,
    # so its offset is 0. main refuses a mismatch sample for that reason.
    values["vos_cmp"] = 0.0

    # NOISE
    # The noise bench's summing-node noise per cycle, without its kT/C part and CoI weight.
    values["noise1"] = printed_values(os.path.join(folders["model_noise"], "model_noise.log"), ("noise1",))["noise1"]

    # SETTLING
    path = os.path.join(folders["model_settling"], "steps.txt")
    names, columns = read_table(path)
    times = columns[names[0]]
    start, end = integration_window(times, column(columns, "phi2", path), column(columns, "phi2e", path))
    values["t_int"] = end - start
    values["slew1"], values["tau1"] = fit_step(times, column(columns, "x1", path), start, end)
    values["slew2"], values["tau2"] = fit_step(times, column(columns, "x2", path), start, end)
    return values


NOTES = (
    "vos1, vos2: v(inp) - v(inn) at the amplifier pins with the differential output at zero",
    "vos_cmp: 0, because the comparator schematic is symmetric and the corner has no mismatch",
    "gain1, gain2: differential output in V, DC gain in V/V, integrating phase",
)


def main():
    started = time.time()
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        temperature = float(environment("SIGNOFF_TEMP"))
        if os.environ.get("SIGNOFF_SEED", ""):
            raise BenchDataError("a mismatch sample would give the comparator an offset, which the script takes as 0")
        with open(os.path.join(folder, "model_params.log"), "w") as log:
            values = measure(folder, header, netlist, log)
            values["corner"] = corner
            values["temp_c"] = temperature
            text = format_parameters(values, NOTES)
            parse_parameters(text)
            with open(os.path.join(folder, "model.params"), "w") as handle:
                handle.write(text)
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            log.write(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s, wall {time.time() - started:.1f} s\n")
            log.write(text)
    except (BenchDataError, ValueError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
