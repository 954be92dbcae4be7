#!/usr/bin/env python3
"""Power of the routed logic in OpenSTA, with the activity of the nyquist tone from a gate-level Icarus run."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stimulus import CODE_LEAD, tone_codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
RESULTS = "results/sky130hd/arrimap_logic/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANNOTATED_LINE = re.compile(r"^vcd\s+(\d+)$", re.MULTILINE)
UNANNOTATED_LINE = re.compile(r"^unannotated\s+(\d+)$", re.MULTILINE)
LEAST_ANNOTATED = 0.5
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\b", re.MULTILINE)


class PowerError(Exception):
    pass


def read_par(path):
    """The name = value lines of a stimulus timing file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        if not separator:
            raise PowerError(f"{path}: unparsed line: {line}")
        values[name.strip()] = float(value)
    for name in ("first_edge", "period", "samples", "bin", "skip"):
        if name not in values:
            raise PowerError(f"{path}: no {name}")
    return values


def code_schedule(par):
    """The tone's codes slot by slot, the first slot's time and the record window (ns)."""
    samples, skip = int(par["samples"]), int(par["skip"])
    codes = tone_codes(samples, int(par["bin"]))
    slots = [codes[n % samples] for n in range(skip + samples + 1)]
    first_slot = (par["first_edge"] - par["period"] + CODE_LEAD) * 1e9
    record_start = (par["first_edge"] + skip * par["period"]) * 1e9
    record_stop = record_start + samples * par["period"] * 1e9
    return slots, first_slot, record_start, record_stop


def parse_power(text):
    """Total power (mW) from report_power; its three parts must add up to the total."""
    matches = TOTAL_LINE.findall(text)
    if len(matches) != 1:
        raise PowerError(f"expected one Total line in the power report, found {len(matches)}")
    internal, switching, leakage, total = (float(value) for value in matches[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise PowerError(f"power report does not add up: {matches[0]}")
    return total * 1e3


def parse_annotation(text):
    """Pins that the VCD annotated, out of all. The VCD comes from the synthesized netlist, so the
    buffers, clock tree and hold cells that the flow added later take the timer's propagated activity.
    A VCD that annotates under half of the pins names another netlist, and is an error."""
    annotated = ANNOTATED_LINE.findall(text)
    unannotated = UNANNOTATED_LINE.findall(text)
    if len(annotated) != 1 or len(unannotated) != 1:
        raise PowerError("no activity annotation report")
    pins = int(annotated[0])
    total = pins + int(unannotated[0])
    if total == 0 or pins < LEAST_ANNOTATED * total:
        raise PowerError(f"the VCD annotated only {pins} of {total} pins")
    return pins, total


def run(command, work, log_name, env=None):
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed with status {result.returncode}, see {work / log_name}")
    return result.stdout


def activity(work, flow_dir, par_file):
    """VCD of the synthesized netlist on the kit's functional cell models, zero delay, over the record."""
    slots, first_slot, record_start, record_stop = code_schedule(read_par(par_file))
    (work / "codes.hex").write_text("".join(f"{code:02x}\n" for code in slots))
    sources = [FLOW / "power_tb.sv", Path(flow_dir) / RESULTS / "1_2_yosys.v",
               *(KIT / "verilog" / name for name in CELL_MODELS)]
    for path in sources:
        if not path.is_file():
            raise PowerError(f"no file {path}")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-s", "power_tb", "-o", "power_tb.vvp",
         *map(str, sources)], work, "iverilog.log")
    output = run(["vvp", "-n", "power_tb.vvp", "+codes=codes.hex", f"+slots={len(slots)}",
                  f"+first_slot={first_slot}", f"+record_start={record_start}",
                  f"+record_stop={record_stop}", "+vcd=tone.vcd"], work, "vvp.log")
    if "power_tb: done" not in output or not (work / "tone.vcd").is_file():
        raise PowerError(f"the Icarus run did not finish its record, see {work / 'vvp.log'}")
    return work / "tone.vcd"


def power(work, flow_dir, vcd):
    results = Path(flow_dir) / RESULTS
    files = {"POWER_LIB": KIT / "lib" / TYPICAL_LIB, "POWER_NETLIST": results / "6_final.v",
             "POWER_SPEF": results / "6_final.spef", "POWER_SDC": FLOW / "arrimap_logic.sdc", "POWER_VCD": vcd}
    for name, path in files.items():
        if not Path(path).is_file():
            raise PowerError(f"{name}: no file {path}")
    env = dict(os.environ, TMPDIR="/tmp", **{name: str(path) for name, path in files.items()})
    output = run(["sta", "-no_splash", "-exit", str(FLOW / "power.tcl")], work, "sta.log", env)
    return parse_power(output), parse_annotation(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flow_dir", help="run folder of scripts/flow_bench.py")
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--par", default=str(ROOT / "benches/stim/nyquist.par"), help="tone timing file")
    args = parser.parse_args()
    if not args.out:
        print("logic_power: no work folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2

    work = Path(args.out).resolve() / "logic_power"
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_dir = Path(args.flow_dir).resolve()
        milliwatts, (pins, total) = power(work, flow_dir, activity(work, flow_dir, args.par))
    except (PowerError, OSError, ValueError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_vcd_pins = {pins}")
    print(f"logic_pins = {total}")
    print(f"logic_power_mw = {milliwatts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
