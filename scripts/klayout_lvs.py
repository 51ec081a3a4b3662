import argparse
import os
import runpy
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "iadc.toml"
LAYOUT_SCRIPTS = ROOT / "layout"
DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")

SUBSTRATE = "sub"
TAPS = {"nmos": "ptap1", "pmos": "ntap1"}
METAL3_TEXT = (30, 25)


class LvsError(Exception):
    pass


# DRAWN CELLS

def drawn_cells(config):
    """Name and GDS of every [[cell]] of the configuration that has a layout key."""
    try:
        with open(config, "rb") as file:
            entries = tomllib.load(file).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LvsError(f"can't read {config}: {error}") from None
    return {entry["name"]: ROOT / entry["layout"] for entry in entries if "layout" in entry}


# DRAWING PLAN
# The cell's own script runs with a builder that records what each row places and writes its GDS
# to a scratch folder. The taps, dummies and net labels thus come from the plan, and a fault in
# the drawn wiring still shows in the comparison.

def load_builder():
    if str(LAYOUT_SCRIPTS) not in sys.path:
        sys.path.insert(0, str(LAYOUT_SCRIPTS))
    import builder

    return builder


def drawing_plan(script):
    builder = load_builder()

    plan = {"rows": []}

    class Recorder(builder.Builder):
        def mos_row(self, kind, units, y_base):
            plan["rows"].append({"kind": kind, "units": units, "taps": [], "wells": []})
            return super().mos_row(kind, units, y_base)

        def pcell(self, name, x, y, **params):
            if name in TAPS.values():
                plan["rows"][-1]["taps"].append((name, params))
            return super().pcell(name, x, y, **params)

        def box(self, layer, left, bottom, right, top):
            if layer == "NWell":
                plan["rows"][-1]["wells"].append((left, bottom, right, top))
            super().box(layer, left, bottom, right, top)

        def spines(self, ports):
            plan["tracks"] = [track for channel in self.channels for track in channel]
            super().spines(ports)

    draw, original = builder.draw, builder.Builder

    def recorded_draw(schematic, name, rows, *rest):
        plan.update(schematic=schematic, name=name, order=list(reversed(rows)))
        return draw(schematic, name, rows, *rest)

    builder.Builder, builder.draw = Recorder, recorded_draw
    try:
        with tempfile.TemporaryDirectory() as scratch:
            runpy.run_path(str(script), init_globals={"output": os.path.join(scratch, "plan.gds")},
                           run_name="__main__")
    finally:
        builder.Builder, builder.draw = original, draw
    if "schematic" not in plan:
        raise LvsError(f"{script} draws nothing through the row builder")
    return plan


def well_nets(rows):
    """Bulk net of each MOS row: the substrate for NMOS, one net for each joined NWell."""
    import klayout.db as db

    wells = []  # region and rows of each joined NWell
    for number, row in enumerate(rows):
        if row["kind"] != "pmos":
            continue
        joined = [db.Region([db.DBox(*box).to_itype(0.001) for box in row["wells"]]), [number]]
        for well in [well for well in wells if not well[0].interacting(joined[0]).is_empty()]:
            joined[0] += well[0]
            joined[1] += well[1]
            wells.remove(well)
        wells.append(joined)

    nets = [SUBSTRATE] * len(rows)
    for number, (_, members) in enumerate(sorted(wells, key=lambda well: min(well[1]))):
        for member in members:
            nets[member] = f"nwell{number + 1}"
    return nets


# REFERENCE NETLIST

def device_line(prefix, name, nets, model, params):
    values = " ".join(f"{key}={value}" for key, value in params.items())
    return f"{prefix}{name} {' '.join(nets)} {model} {values}".rstrip()


def reference_netlist(plan):
    """The schematic as the kit's deck reads it, with the taps and the shorted dummies of the drawing."""
    builder = load_builder()
    ports, devices = builder.read_schematic(plan["schematic"])
    mos_rows = [row for row in plan["order"] if row[0] != "cap"]
    if len(mos_rows) != len(plan["rows"]):
        raise LvsError(f"{len(mos_rows)} MOS rows in the plan but {len(plan['rows'])} drawn")
    wells = well_nets(plan["rows"])

    bulk_of, dummies, taps = {}, [], []
    for (kind, groups), row, well in zip(mos_rows, plan["rows"], wells):
        owners = []
        for group in groups:
            names, pattern = (group, "A") if isinstance(group, str) else group
            for name in names.split():
                bulk_of[name] = well
            owners += [names.replace(" ", "_") if letter == "D" else None for letter in pattern]
        if len(owners) != len(row["units"]):
            raise LvsError(f"a {kind} row of {len(owners)} units in the plan drew {len(row['units'])}")
        for owner, unit in zip(owners, row["units"]):
            if owner:
                nets = [builder.BULK[kind]] * 3 + [well]
                dummies.append(device_line("M", f"{owner}_D{len(dummies) + 1}", nets, unit["model"], unit["params"]))

        if [name for name, _ in row["taps"]] != [TAPS[kind]]:
            raise LvsError(f"a {kind} row is drawn with taps {[name for name, _ in row['taps']]}")
        tap, params = row["taps"][0]
        taps.append(device_line("R", f"TAP{len(taps) + 1}", [builder.BULK[kind], well], tap, params))

    lines = [f".subckt {plan['name']} {' '.join(ports)}"]
    for name, device in devices.items():
        model, nets = device["model"], list(device["nets"])
        if model.startswith("sg13_") and model.endswith("mos"):
            if name not in bulk_of:
                raise LvsError(f"{name} has no place in a MOS row")
            lines.append(device_line("M", name, nets[:3] + [bulk_of[name]], model, device["params"]))
        elif model == "cap_cmim":
            lines.append(device_line("C", name, nets, model, device["params"]))
        else:
            raise LvsError(f"{name}: no reference form for {model}")
    lines += dummies + taps + [f".ends {plan['name']}", ""]
    return "\n".join(lines)


# NET LABELS
# The deck's comparer sees nets through pairs of device terminals only, so the two halves of a
# chopper look alike to it and it can pair them the wrong way round, which leaves every switch of
# the chopper mismatched. Named nets settle this. The drawn cell labels its ports only, so the
# deck reads a copy with a label on the first track of each inner net of the plan.

def net_labels(plan):
    builder = load_builder()
    ports, devices = builder.read_schematic(plan["schematic"])
    nets = {net for device in devices.values() for net in device["nets"]} - set(ports)
    labels = {}
    for net, y, xs in plan.get("tracks", []):
        if net in nets and xs and net not in labels:
            labels[net] = (xs[0], y)
    return labels


def labelled_copy(gds, cell, labels, path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise LvsError(f"{gds} has no cell {cell}")
    shapes = layout.cell(cell).shapes(layout.layer(*METAL3_TEXT))
    for net, (x, y) in sorted(labels.items()):
        shapes.insert(db.DText(net, db.DTrans(x, y)))
    layout.write(str(path))


# RESULT

def mismatches(lvsdb):
    """Unmatched or mismatched nets, devices, pins and subcircuits of a comparison database."""
    import klayout.db as db

    if not Path(lvsdb).is_file():
        raise LvsError(f"{lvsdb} is missing")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise LvsError(f"can't read {lvsdb}: {error}") from None
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise LvsError(f"{lvsdb} holds no comparison")

    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    count = 0
    for circuit in xref.each_circuit_pair():
        items = 0
        for pairs in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair, xref.each_subcircuit_pair):
            items += sum(1 for pair in pairs(circuit) if pair.status() not in matched)
        if circuit.status() not in matched:
            items = max(items, 1)
        count += items
    return count


def verdict(log):
    """The deck's own word on the comparison: True for a match, False for a mismatch."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise LvsError(f"can't read {log}: {error.strerror}") from None
    if "Congratulations! Netlists match." in text:
        return True
    if "ERROR : Netlists don't match" in text:
        return False
    raise LvsError(f"{log} gives no verdict")


# RUN

def run_deck(cell, gds, reference, folder):
    """Runs the kit's deck in deep mode; returns its CPU seconds and peak memory in MB."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    deck = Path(os.environ["PDK_ROOT"]) / DECK
    gds, reference, folder = (Path(path).resolve() for path in (gds, reference, folder))
    command = [python, str(deck), f"--layout={gds}", f"--netlist={reference}", f"--run_dir={folder}",
               f"--topcell={cell}", "--run_mode=deep"]
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise LvsError(f"the deck ended with {process.returncode}, see {folder / 'deck.log'}")
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def check(cell, gds, folder):
    if not gds.is_file():
        raise LvsError(f"{gds} is missing, run make layout")
    script = LAYOUT_SCRIPTS / f"{cell}.py"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / f"{cell}.lvsdb", folder / f"{cell}.log"):
        stale.unlink(missing_ok=True)

    plan = drawing_plan(script)
    reference = folder / f"{cell}_reference.cir"
    reference.write_text(reference_netlist(plan))
    labelled = folder / f"{cell}.gds"
    labelled_copy(gds, cell, net_labels(plan), labelled)

    start = time.monotonic()
    cpu, memory = run_deck(cell, labelled, reference, folder)
    seconds = time.monotonic() - start

    count = mismatches(folder / f"{cell}.lvsdb")
    if (count == 0) != verdict(folder / f"{cell}.log"):
        raise LvsError(f"the database counts {count} mismatches but the deck's log says otherwise")
    print(f"{cell}: deck took {seconds:.1f} s, {cpu:.1f} CPU-s, peak {memory:.0f} MB")
    return count


def main(argv):
    parser = argparse.ArgumentParser(description="The kit's KLayout LVS on every drawn cell.")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with a layout)")
    parser.add_argument("--config", default=CONFIG, type=Path)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR or build/klayout_lvs)")
    arguments = parser.parse_args(argv[1:])
    out = arguments.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "klayout_lvs")

    try:
        cells = drawn_cells(arguments.config)
    except LvsError as error:
        print(f"klayout_lvs: {error}", file=sys.stderr)
        return 1
    unknown = sorted(set(arguments.cells) - set(cells))
    if unknown:
        print(f"klayout_lvs: {' '.join(unknown)} not drawn in {arguments.config}", file=sys.stderr)
        return 1
    if not cells:
        print(f"klayout_lvs: no drawn cell in {arguments.config}", file=sys.stderr)
        return 1

    failed = False
    for cell in arguments.cells or cells:
        try:
            count = check(cell, cells[cell], out / cell)
        except (LvsError, ValueError, KeyError, OSError, ImportError, RuntimeError) as error:
            print(f"klayout_lvs: {cell}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{cell}_mismatches = {count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
