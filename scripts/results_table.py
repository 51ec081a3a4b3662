"""Results table of the README, made from the values that a signoff run leaves in its spec folder."""

import csv
import sys
import tomllib

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")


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
        values.setdefault(entry["row"], {}).setdefault(corner, []).append((float(entry["value"]), entry["netlist"]))
    return values


def cell(figures):
    numbers = [value for value, _ in figures]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"


def table(specs, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "| --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- |"]
    for spec in specs:
        figures = values.get(spec["name"], {})
        wanted = spec.get("corners", CORNERS)
        cells = [cell(figures[corner]) if corner in figures else ("no figure" if corner in wanted else "")
                 for corner in CORNERS]
        sources = sorted({netlist for each in figures.values() for _, netlist in each}) or ["none"]
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        lines.append(f"| {name} ({spec.get('unit', '')}) | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {', '.join(sources)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: results_table.py VALUES_CSV CONFIG...", file=sys.stderr)
        return 2
    specs = []
    for path in argv[2].split(","):
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    try:
        print(table(specs, read_values(argv[1])))
    except (ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
