#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "array_sigma.sp")
CELL_LINE = re.compile(r"^cell_(\d+)_(\d+)\s*=\s*(\S+)")


def expand(deck_text, pdk_root):
    text = deck_text.replace("$PDK_ROOT", pdk_root)
    return text.replace("../cells/", os.path.join(ROOT, "cells") + "/")


def parse_currents(log_text):
    """Return {array: {cell: current}} from the ngspice print lines."""
    arrays = {}
    for line in log_text.splitlines():
        match = CELL_LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise ValueError(f"cannot read the current in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise ValueError(f"current is not finite in '{line.strip()}'")
            arrays.setdefault(int(match.group(1)), {})[int(match.group(2))] = value
    return arrays


def sigma_pct(arrays):
    """Pooled sigma of each cell's deviation from its own array's mean, in percent."""
    errors = []
    for cells in arrays.values():
        if len(cells) < 2:
            raise ValueError("an array has fewer than two cells")
        mean = sum(cells.values()) / len(cells)
        if not mean > 0:
            raise ValueError("cell currents must be positive")
        errors += [current / mean - 1 for current in cells.values()]
    groups = len(arrays)
    variance = sum(e * e for e in errors) / (len(errors) - groups)
    return 100 * math.sqrt(variance), len(errors)


def sigma_from_log(log_text, arrays_expected=4, cells_expected=16):
    """sigma(I)/I in percent and the cell count, refusing a log that lacks any cell."""
    arrays = parse_currents(log_text)
    count = sum(len(cells) for cells in arrays.values())
    if len(arrays) != arrays_expected or count != arrays_expected * cells_expected:
        raise ValueError(f"expected {arrays_expected * cells_expected} unary cells in {arrays_expected} arrays, read {count}")
    return sigma_pct(arrays)


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("array_sigma: PDK_ROOT is not set")
    with open(DECK) as handle:
        deck = expand(handle.read(), pdk_root)
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "array_sigma.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        sys.stderr.write(log[-3000:])
        sys.exit("array_sigma: ngspice failed")
    try:
        sigma, cells = sigma_from_log(log)
    except ValueError as error:
        sys.exit(f"array_sigma: {error}")
    print(f"cells = {cells}")
    print(f"sigma_amp_pct = {sigma:.3f}")


if __name__ == "__main__":
    main()
