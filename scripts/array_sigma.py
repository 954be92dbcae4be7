#!/usr/bin/env python3
import re
import sys

from log_values import finite_value, pooled_sigma

CELL_LINE = re.compile(r"^cell_(\d+)_(\d+)\s*=\s*(\S*)")
ARRAYS = 4
CELLS = 16


def parse_currents(log_text):
    """Return {array: {cell: current}} from the lines that the bench echoes."""
    arrays = {}
    for line in log_text.splitlines():
        match = CELL_LINE.match(line.strip())
        if not match:
            continue
        value = finite_value(match.group(3), line, "current")
        cells = arrays.setdefault(int(match.group(1)), {})
        if int(match.group(2)) in cells:
            raise ValueError(f"cell printed twice in '{line.strip()}'")
        cells[int(match.group(2))] = value
    return arrays


def sigma_pct(arrays):
    """Pooled sigma of each cell's deviation from its own array's mean, in percent, and the cell count."""
    relative = {}
    for array, cells in arrays.items():
        if len(cells) < 2:
            raise ValueError("an array has fewer than two cells")
        mean = sum(cells.values()) / len(cells)
        if not mean > 0:
            raise ValueError("cell currents must be positive")
        relative[array] = {cell: current / mean for cell, current in cells.items()}
    return 100 * pooled_sigma(relative), sum(len(cells) for cells in arrays.values())


def sigma_from_log(log_text, arrays_expected=ARRAYS, cells_expected=CELLS):
    """sigma(I)/I in percent and the cell count, refusing a log that lacks any cell."""
    arrays = parse_currents(log_text)
    expected = {array: set(range(cells_expected)) for array in range(arrays_expected)}
    found = {array: set(cells) for array, cells in arrays.items()}
    if found != expected:
        count = sum(len(cells) for cells in arrays.values())
        raise ValueError(f"expected {arrays_expected * cells_expected} unary cells in {arrays_expected} arrays, read {count}")
    return sigma_pct(arrays)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: array_sigma.py RUN_LOG")
    try:
        with open(argv[1]) as handle:
            sigma, cells = sigma_from_log(handle.read())
    except (OSError, ValueError) as error:
        sys.exit(f"array_sigma: {error}")
    print(f"cells = {cells}")
    print(f"sigma_amp_pct = {sigma:.4f}")


if __name__ == "__main__":
    main(sys.argv)
