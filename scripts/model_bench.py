"""Command benches of the modulator model: its INL over a DC ramp, and its code against the transistors' at one DC input."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "run_model.vvp")
COSIM = os.path.join(ROOT, "build", "logic", "iadc_cosim.vvp")
CONVERSION_DECK = os.path.join(ROOT, "benches", "adc_dc.sp")

RAMP_STEPS = 1024
RAMP_SPAN_V = 0.48
SEED = 1
CODES = 4096


class ModelBenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelBenchError(f"{name} is not set")
    return value


def run(command, log_path, cwd):
    """Runs one step, keeps its output in a log of the run folder and returns that output."""
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        log.write(result.stdout)
    if result.returncode != 0:
        raise ModelBenchError(f"{os.path.basename(command[0])} ended with {result.returncode}, see {log_path}")
    if re.search(r"VVP ERROR|FATAL|Segmentation", result.stdout):
        raise ModelBenchError(f"{os.path.basename(command[0])} reported an error, see {log_path}")
    return result.stdout


def printed_code(text, what):
    """The one 'code = N' line of a run's output, as a 12-bit code."""
    found = re.findall(r"(?m)^code = (\S+)\s*$", text)
    if len(found) != 1:
        raise ModelBenchError(f"{what} printed {len(found)} 'code = N' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelBenchError(f"{what} printed code = {found[0]}") from None
    if value != int(value) or not 0 <= value < CODES:
        raise ModelBenchError(f"{what} printed code = {found[0]}, not a 12-bit code")
    return int(value)


def parameters(folder):
    """The block benches at this corner, through the parameter script; returns the file it writes."""
    run([sys.executable, os.path.join(ROOT, "scripts", "model_params.py")], os.path.join(folder, "params.out"), ROOT)
    path = os.path.join(folder, "model.params")
    if not os.path.isfile(path):
        raise ModelBenchError("the parameter script wrote no model.params")
    return path


def model_code(folder, params, vin):
    text = run(["vvp", "-n", MODEL, f"+params={params}", f"+seed={SEED}", f"+vin={vin:.6f}"],
               os.path.join(folder, "model.log"), folder)
    return printed_code(text, "the model")


def conversion_deck(vin, header, netlist):
    """The transistor conversion deck at one DC input, with the corner's header and the cells."""
    with open(CONVERSION_DECK) as source:
        title, body = source.read().split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param vin_dc={vin:.6f}", body])


def transistor_code(folder, vin, header, netlist):
    deck = os.path.join(folder, "adc_dc.sp")
    with open(deck, "w") as target:
        target.write(conversion_deck(vin, header, netlist))
    text = run(["ngspice", "-b", deck], os.path.join(folder, "adc_dc.log"), folder)
    if re.search(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted", text):
        raise ModelBenchError("the transistor conversion stopped, see adc_dc.log")
    return printed_code(text, "the transistor conversion")


def inl(folder):
    params = parameters(folder)
    ramp = run(["vvp", "-n", MODEL, f"+params={params}", f"+seed={SEED}", f"+ramp={RAMP_STEPS}",
                f"+span={RAMP_SPAN_V}", "+bits"], os.path.join(folder, "ramp.txt"), folder)

    # the product's decimator, then the same decisions through a third CoI stage
    for script in ("inl.py", "third_stage.py"):
        figures = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)], input=ramp,
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        if figures.returncode != 0:
            raise ModelBenchError(figures.stderr.strip())
        print(figures.stdout, end="")


def check(folder):
    vin = float(environment("SIGNOFF_VIN"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    params = parameters(folder)
    model = model_code(folder, params, vin)
    transistors = transistor_code(folder, vin, header, netlist)
    print(f"code_model = {model}")
    print(f"code_transistors = {transistors}")
    print(f"code_diff_lsb = {abs(model - transistors)}")


def collect(folders):
    """The model agreement figures of make model_check run folders, as rows of signoff's values table."""
    rows = ["row,where,value,unit,netlist"]
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        match = re.fullmatch(r"(tt|ss_hot|ss_cold)_vin_(-?\d+(?:\.\d+)?)", name)
        if not match:
            raise ModelBenchError(f"{folder}: not a model_check run folder")
        with open(os.path.join(folder, "command.log")) as source:
            found = re.findall(r"(?m)^code_diff_lsb = (\d+)$", source.read())
        if len(found) != 1:
            raise ModelBenchError(f"{folder}: no code_diff_lsb")
        rows.append(f"model_agreement,{match.group(1)} vin={float(match.group(2)):g},{found[0]},LSB,schematic")
    return "\n".join(rows)


def main(argv):
    try:
        if len(argv) > 2 and argv[1] == "collect":
            print(collect(argv[2:]))
            return 0
        if len(argv) != 2 or argv[1] not in ("inl", "check"):
            raise ModelBenchError("usage: model_bench.py inl|check, or collect RUN_FOLDER...")
        folder = environment("SIGNOFF_DIR")
        {"inl": inl, "check": check}[argv[1]](folder)
    except (OSError, ValueError, ModelBenchError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
