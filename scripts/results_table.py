"""Results table of the README, made from the values that a signoff run leaves in its spec folder."""

import csv
import sys
import tomllib

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")

# benches whose figure is not a circuit's, by the first part of a row's figure
SOURCES = {"model_inl": "model ({netlist} block benches)", "model_check": "model and {netlist}",
           "logic_bench": "RTL, Icarus", "logic_flow": "routed logic, stock flow"}


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f">= {spec['min']:g}"
    return f"<= {spec['max']:g}"


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise ValueError(f"{path}: not a table of row, where, value and netlist")
    for entry in rows:
        corner = entry["where"].split()[0]
        if corner not in CORNERS:
            raise ValueError(f"{path}: unknown corner in '{entry['where']}'")
        kind = "samples" if "sample" in entry["where"] else "inputs"
        values.setdefault(entry["row"], {}).setdefault(corner, []).append((float(entry["value"]), entry["netlist"], kind))
    return values


def cell(figures):
    numbers = [value for value, _, _ in figures]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} {figures[0][2]})"


def rows(specs, values):
    """Name, limit, a cell a corner and the source of each row."""
    result = []
    for spec in specs:
        figures = values.get(spec["name"], {})
        wanted = spec.get("corners", CORNERS)
        cells = [cell(figures[corner]) if corner in figures else ("no figure" if corner in wanted else "")
                 for corner in CORNERS]
        bench = spec.get("figure", "").split(".")[0]
        sources = sorted({SOURCES.get(bench, "{netlist}").format(netlist=netlist)
                          for each in figures.values() for _, netlist, _ in each}) or ["none"]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        result.append([f"{name} ({spec.get('unit', '')})", limit_text(spec), *cells, ", ".join(sources)])
    return result


def table(specs, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "| --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- |"]
    lines += ["| " + " | ".join(row) + " |" for row in rows(specs, values)]
    return "\n".join(lines)


def rst_table(specs, values):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    for row in rows(specs, values):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" if text else "     -" for text in row[1:]]
    return "\n".join(lines)


def main(argv):
    layout = table
    if len(argv) == 4 and argv[1] == "--rst":
        layout = rst_table
        argv = argv[:1] + argv[2:]
    if len(argv) != 3:
        print("usage: results_table.py [--rst] VALUES_CSV[,VALUES_CSV...] CONFIG[,CONFIG...]", file=sys.stderr)
        return 2
    specs = []
    for path in argv[2].split(","):
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    try:
        values = {}
        for path in argv[1].split(","):
            for row, corners in read_values(path).items():
                for corner, figures in corners.items():
                    values.setdefault(row, {}).setdefault(corner, []).extend(figures)
        print(layout(specs, values))
    except (ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
