#!/usr/bin/env python3
import re
import sys

from log_values import finite_value, pooled_sigma

EDGE_LINE = re.compile(r"^(rise|fall)_(\d+)_(\d+)\s*=\s*(\S*)")
DIFFERENTIAL_LINE = re.compile(r"^diff_(rise|fall)_(\d+)_(\d+)\s*=\s*(\S*)")
ARRAYS = 2
CELLS = 16


def parse_delays(log_text, pattern=EDGE_LINE):
    """Return {edge: {array: {cell: delay in seconds}}} from the lines that the bench echoes."""
    delays = {"rise": {}, "fall": {}}
    for line in log_text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        value = finite_value(match.group(4), line, "delay")
        if not 0 < value < 10e-9:
            raise ValueError(f"delay out of its 10 ns window in '{line.strip()}'")
        cells = delays[match.group(1)].setdefault(int(match.group(2)), {})
        if int(match.group(3)) in cells:
            raise ValueError(f"edge printed twice in '{line.strip()}'")
        cells[int(match.group(3))] = value
    return delays


def figures(log_text, arrays_expected=ARRAYS, cells_expected=CELLS, pattern=EDGE_LINE):
    """Timing figures in ps, refusing a log that lacks any edge."""
    delays = parse_delays(log_text, pattern)
    expected = {array: set(range(cells_expected)) for array in range(arrays_expected)}
    for edge, arrays in delays.items():
        if {array: set(cells) for array, cells in arrays.items()} != expected:
            count = sum(len(cells) for cells in arrays.values())
            raise ValueError(f"expected {arrays_expected * cells_expected} {edge} edges, read {count}")
    result = {"cells": arrays_expected * cells_expected}
    for edge, arrays in delays.items():
        values = [value for cells in arrays.values() for value in cells.values()]
        result[f"delay_{edge}_ps"] = 1e12 * sum(values) / len(values)
        result[f"sigma_{edge}_ps"] = 1e12 * pooled_sigma(arrays)
    result["sigma_t_ps"] = max(result["sigma_rise_ps"], result["sigma_fall_ps"])
    return result


def differential_figures(log_text, arrays_expected=ARRAYS, cells_expected=CELLS):
    """Delays and spreads in ps from the crossings of OUTP minus OUTN, the model's delays."""
    result = figures(log_text, arrays_expected, cells_expected, DIFFERENTIAL_LINE)
    return {"delay_diff_rise_ps": result["delay_rise_ps"], "delay_diff_fall_ps": result["delay_fall_ps"],
            "sigma_diff_rise_ps": result["sigma_rise_ps"], "sigma_diff_fall_ps": result["sigma_fall_ps"]}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: array_timing.py RUN_LOG")
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        result = figures(text)
        result.update(differential_figures(text))
    except (OSError, ValueError) as error:
        sys.exit(f"array_timing: {error}")
    print(f"cells = {result['cells']}")
    for name in ("delay_rise_ps", "delay_fall_ps", "sigma_rise_ps", "sigma_fall_ps", "sigma_t_ps",
                 "delay_diff_rise_ps", "delay_diff_fall_ps", "sigma_diff_rise_ps", "sigma_diff_fall_ps"):
        print(f"{name} = {result[name]:.3f}")


if __name__ == "__main__":
    main(sys.argv)
