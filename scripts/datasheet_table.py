"""Write the datasheet's specification table from a sign-off run's values.csv and the configuration's rows."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# Where each bench's figures come from
SOURCES = {
    "mapping": "model, with the extracted array's mismatch runs",
    "sensor_model": "model, with the chain run",
    "tone": "extracted array and model",
    "logic": "RTL and model, Verilator",
    "reset": "RTL, Icarus",
    "rtl": "RTL, Icarus",
    "flow": "routed logic, OpenROAD",
    "tia": "schematic, the array as 1 pF on each MEAS node",
    "kick": "schematic",
}
TRANSISTORS = "extracted array, other blocks schematic"
# Figures whose source differs from their bench's
FIGURES = {
    "mapping.sigma_amp_pct": "extracted array with the kit's mismatch models",
    "mapping.sigma_t_ps": "extracted array with the kit's mismatch models",
    "mapping.sigma_room_pct": "extracted array and sensor with the kit's mismatch models",
    "nyquist.agree_db": "extracted array and model",
    "nyquist.power_mw": "extracted array, other blocks schematic, and the routed logic in OpenSTA (make flow)",
}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += rows_of(Path(include))
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """{row: {where: [values in the order printed]}} from values.csv; a row without a number fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: cannot read the value in {record}") from None
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(value)
    if not values:
        raise TableError(f"{path}: no rows")
    return values


def bounds(row):
    """The row's (min, max), either of them None; a row with neither fails."""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise TableError(f"row {row['name']} has no bound")
    return low, high


def limit_text(row):
    low, high = bounds(row)
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def worst(row, values):
    """The value with the least room to the row's bounds; a bench may print a figure in several states."""
    low, high = bounds(row)

    def room(value):
        return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))
    return min(values, key=room)


def cell(row, found, corner):
    """The worst figure at a corner, or at each of its samples in order, to four significant digits."""
    plain = [values for where, values in found.items() if where == corner]
    sampled = sorted((where, values) for where, values in found.items() if where.startswith(f"{corner} sample"))
    figures = [worst(row, values) for values in plain + [values for _, values in sampled]]
    return ", ".join(f"{value:.4g}" for value in figures)


def single(values, name, where):
    """The one figure of a row at a place; none or several fail."""
    found = values.get(name, {}).get(where, [])
    if len(found) != 1:
        raise TableError(f"the run has {len(found)} values of {name} at {where}, not one")
    return found[0]


def table(rows, values):
    lines = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Source |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], {})
        cells = [cell(row, found, corner) for corner in CORNERS]
        if not any(cells):
            cells[0] = "not measured"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {FIGURES.get(row['figure'], SOURCES.get(bench, TRANSISTORS))} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the sign-off configuration, for its rows and limits")
    parser.add_argument("values", help="values.csv of a signoff run of that configuration")
    args = parser.parse_args(argv)
    try:
        text = table(rows_of(args.config), read_values(args.values))
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
