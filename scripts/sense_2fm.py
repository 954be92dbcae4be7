#!/usr/bin/env python3
"""Sense testbench at 2fm: unequal rise and fall skews on cell 0 against the unskewed run, each chopped.

As a sign-off command bench it runs benches/sense_2fm.sp four times and prints the figures. With
'record' it writes the recorded runs of the make target from their run folders.
"""
import argparse
import os
import sys
from pathlib import Path

import spice_parts
from record_crossed import read_figures
from sense_bench import READINGS, S_MV_PER_PS, read_values

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense_2fm.sp"

PERIOD_NS = 10
DRIVE_PERIOD_NS = 40
EDGE_NS = 0.1
HIGH_NS = 4.9
T_STOP_NS = 4000
TURN_ON_DELAY_PS = 20.0
RUNS = {"unskewed": 0.0, "skewed": TURN_ON_DELAY_PS}
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = ("di_2fm_mv", "dq_2fm_mv", "code_di_2fm", "code_dq_2fm", "expected_dq_2fm_mv", "vq_2fm_idle_mv",
           "saturated")


# STIMULUS

def turn_on_phase_ns(chop):
    """Time of the CLK edges where cell 0 turns on at 2fm, modulo the 40 ns drive period.

    The drive is locked to the 25 MHz sync edge with a fixed latency, and a chopped reading at 2fm
    moves it by one clock.
    """
    return PERIOD_NS if chop else 0


def clkt_source(phase_ns, late_ps, t_stop_ns=T_STOP_NS):
    """Cell 0's latch clock: the edges of CLK, with every pulse that starts at phase_ns (mod 40 ns) late_ps later."""
    points = ["0n 0"]
    for edge in range(PERIOD_NS, t_stop_ns, PERIOD_NS):
        start = edge + (late_ps * 1e-3 if edge % DRIVE_PERIOD_NS == phase_ns else 0.0)
        points += [f"{start:.4f}n 0", f"{start + EDGE_NS:.4f}n {{vddd}}",
                   f"{start + EDGE_NS + HIGH_NS:.4f}n {{vddd}}", f"{start + 2 * EDGE_NS + HIGH_NS:.4f}n 0"]
    rows = [" ".join(points[first:first + 8]) for first in range(0, len(points), 8)]
    return "vclkt clkt_src 0 pwl(" + "\n+ ".join(rows) + ")"


def part_text(chop, late_ps):
    return f".param chop_level={chop}\n{clkt_source(turn_on_phase_ns(chop), late_ps)}\n"


# FIGURES

def expected_dq_mv(late_ps=TURN_ON_DELAY_PS, scale=S_MV_PER_PS):
    """Q difference that a late turn-on should give at 2fm.

    Shortening a 0-to-I_u pulse of half the drive period by dt changes its second harmonic by
    (I_u/pi)*sin(2*pi*fm*dt), about 2*I_u*fm*dt. A skew of both edges moves the fundamental by
    4*I_u*fm*dt, which the sense bench's scale S converts, so the 2fm difference is S*dt/2 at the same
    conversion gain.
    """
    return scale * late_ps / 2


def figures(unskewed, skewed, late_ps=TURN_ON_DELAY_PS):
    """Chopped differences, skewed minus unskewed. Each run holds chop low (suffix 1) and high (2)."""
    def chopped_mv(run, axis):
        return (run[f"v{axis}1_mv"] - run[f"v{axis}2_mv"]) / 2

    def chopped_counts(run, axis):
        return (run[f"{axis}p1"] - run[f"{axis}n1"]) - (run[f"{axis}p2"] - run[f"{axis}n2"])

    return {
        "di_2fm_mv": chopped_mv(skewed, "i") - chopped_mv(unskewed, "i"),
        "dq_2fm_mv": chopped_mv(skewed, "q") - chopped_mv(unskewed, "q"),
        "code_di_2fm": chopped_counts(skewed, "i") - chopped_counts(unskewed, "i"),
        "code_dq_2fm": chopped_counts(skewed, "q") - chopped_counts(unskewed, "q"),
        "expected_dq_2fm_mv": expected_dq_mv(late_ps),
        "vi_2fm_idle_mv": chopped_mv(unskewed, "i"),
        "vq_2fm_idle_mv": chopped_mv(unskewed, "q"),
        "ramp_span_mv": min(unskewed["ramp_span_mv"], skewed["ramp_span_mv"]),
        "saturated": max(run[flag] for run in (unskewed, skewed) for flag in ("sat1", "sat2")),
    }


def combine(plain, chopped):
    values = {}
    for index, reading in ((1, plain), (2, chopped)):
        for name in READINGS:
            if name == "ramp_span_mv":
                continue
            key = f"{name[:-3]}{index}_mv" if name.endswith("_mv") else f"{name}{index}"
            values[key] = reading[name]
    values["ramp_span_mv"] = min(plain["ramp_span_mv"], chopped["ramp_span_mv"])
    return values


# BENCH

def bench():
    folder, header, netlist = spice_parts.signoff_run()
    parallel = int(os.environ.get("SENSE_2FM_PARALLEL", "4"))
    if parallel < 1:
        sys.exit("error: SENSE_2FM_PARALLEL must be at least 1")

    parts = {}
    for name, late in RUNS.items():
        for chop in (0, 1):
            stimulus = folder / f"{name}_chop{chop}.inc"
            stimulus.write_text(part_text(chop, late))
            parts[name, chop] = stimulus
    stimuli = list(parts.values())
    try:
        spice_parts.run_parts(DECK, stimuli, folder, header, netlist, lanes=parallel,
                              priority=spice_parts.PRIORITY_LONG)
    except spice_parts.PartError as error:
        sys.exit(f"error: {error}")

    results = {}
    for name in RUNS:
        try:
            readings = [read_values((folder / parts[name, chop].stem / "run.log").read_text(errors="replace"),
                                    READINGS) for chop in (0, 1)]
        except ValueError as error:
            sys.exit(f"error: {name}: {error}")
        results[name] = combine(*readings)
        for key, value in results[name].items():
            print(f"{name}_{key} = {value:.6g}")
    for key, value in figures(results["unskewed"], results["skewed"]).items():
        print(f"{key} = {value:.6g}")


# RECORD

def corner_figures(run_folder, corner):
    """Figures of one corner's run of the make target."""
    folder = Path(run_folder) / "spec" / "sense_2fm" / corner
    log = folder / "command.log"
    if not log.is_file():
        raise ValueError(f"no log of the {corner} run ({log})")
    found = read_figures(log.read_text(errors="replace"))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{corner}: missing {', '.join(missing)}")
    return {name: values[-1] for name, values in found.items()}


def record(runs):
    """The recorded table, from {corner: run folder}."""
    lines = ["# Generated by 'make sense-2fm' (scripts/sense_2fm.py record) from the runs of the sense_2fm bench.",
             "",
             "Sense testbench at 2fm on the extracted array, the other blocks on their schematics and the",
             "logic in d_cosim: LO at 50 MHz (4-phase, 25% each), drive at 25 MHz, cell 0 turning on",
             f"{TURN_ON_DELAY_PS:g} ps late and off on time, against the unskewed run. Differences are skewed",
             "minus unskewed, each reading chopped (drive moved by one clock). The expected Q difference is",
             f"S * dt / 2 with S = {S_MV_PER_PS:.4f} mV/ps, the sense bench's skew scale. The unskewed Q is",
             "the chopped 2fm reading of the cell and the reference as drawn.",
             "",
             f"  {'corner':<10}{'di_2fm (mV)':<14}{'dq_2fm (mV)':<14}{'expected dq (mV)':<19}"
             f"{'counts dI':<11}{'counts dQ':<11}{'unskewed Q (mV)':<17}saturated"]
    for corner in CORNERS:
        values = corner_figures(runs[corner], corner) if corner in runs else None
        if values is None:
            lines.append(f"  {corner:<10}not run")
            continue
        lines.append(f"  {corner:<10}{values['di_2fm_mv']:<14.3f}{values['dq_2fm_mv']:<14.3f}"
                     f"{values['expected_dq_2fm_mv']:<19.3f}{values['code_di_2fm']:<11.0f}"
                     f"{values['code_dq_2fm']:<11.0f}{values['vq_2fm_idle_mv']:<17.3f}{values['saturated']:.0f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    recorder = commands.add_parser("record", help="write the recorded table from the runs")
    recorder.add_argument("runs", nargs="+", help="CORNER=FOLDER, the --out folder of each corner's run")
    args = parser.parse_args(argv)
    if args.command != "record":
        bench()
        return 0

    runs = {}
    for item in args.runs:
        corner, separator, folder = item.partition("=")
        if not separator or corner not in CORNERS:
            print(f"error: expected CORNER=FOLDER with a corner of {', '.join(CORNERS)}: {item}", file=sys.stderr)
            return 2
        runs[corner] = folder
    try:
        sys.stdout.write(record(runs))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
