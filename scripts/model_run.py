#!/usr/bin/env python3
"""Run the real-number model (build/model/arrimap_model) in one mode and return its figures."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "arrimap_model"
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
FINISH_LINE = re.compile(r"^- \S+: Verilog \$finish$")
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")

FIGURES = {
    "tone": ("model_sfdr_dbc", "model_spur_bin"),
    "mapping": ("natural_sfdr_dbc", "static_sfdr_dbc", "mapped_sfdr_dbc", "gain_db", "static_gain_db",
                "saturated_pct", "natural_sfdr_p10_dbc", "static_sfdr_p10_dbc", "mapped_sfdr_p10_dbc", "seeds"),
    "sensor": ("model_skew_ps", "model_amp_pct", "model_dq_counts", "model_di_counts"),
    "record": (),
    "reading": ("ip", "in", "qp", "qn"),
    "sort": tuple(f"rank_{index}" for index in range(15)),
}


class ModelError(Exception):
    pass


def parameter_text(parameters):
    lines = []
    for name, value in parameters.items():
        if not NAME.match(name):
            raise ModelError(f"bad parameter name '{name}'")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} must be a finite number, not {value!r}")
        lines.append(f"{name} = {value!r}" if isinstance(value, int) else f"{name} = {value:.17g}")
    return "\n".join(lines) + "\n"


def read_figures(text, expected=()):
    """Figures printed by the model; an unparsed line, a repeated or missing figure raises ModelError."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or FINISH_LINE.match(line.strip()):
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ModelError(f"unparsed model output line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"unparsed value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ModelError(f"figure is not finite in '{line.strip()}'")
        if match.group(1) in figures:
            raise ModelError(f"figure {match.group(1)} printed twice")
        figures[match.group(1)] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures


def run_model(mode, parameters, binary=BINARY, folder=None):
    """Write the parameter file, run the model in mode, and return {figure: value}."""
    if mode not in FIGURES:
        raise ModelError(f"unknown mode '{mode}'")
    expected = FIGURES[mode]
    if mode == "record":
        expected = [f"{part}_{index}" for index in range(1, int(parameters.get("samples", 0)) // 2 + 1)
                    for part in ("re", "im")]
    return run_text(mode, parameter_text(parameters), expected, binary, folder)


def run_text(mode, text, expected, binary=BINARY, folder=None):
    """Run the model on a parameter file's text as written."""
    if not Path(binary).is_file():
        raise ModelError(f"{binary} is missing: run make")
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        path = Path(scratch) / f"{mode}.par"
        path.write_text(text)
        result = subprocess.run([str(binary), "+verilator+quiet", f"+mode={mode}", f"+parameters={path}"],
                                capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model exited with {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return read_figures(result.stdout, expected)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(FIGURES))
    parser.add_argument("parameters", nargs="+", help="name=value")
    args = parser.parse_args(argv)
    parameters = {}
    try:
        for item in args.parameters:
            name, _, value = item.partition("=")
            parameters[name.strip()] = float(value)
        figures = run_model(args.mode, parameters)
    except (ValueError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
