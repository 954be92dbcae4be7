#!/usr/bin/env python3
"""Power of the routed logic in OpenSTA, with the activity of the nyquist tone from an Icarus run."""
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
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
RESULTS = "results/sky130hd/arrimap_logic/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANNOTATED_LINE = re.compile(r"^Annotated (\d+) pin activities", re.MULTILINE)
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
    """Pins that the VCD annotated. The RTL's VCD names the ports and not the netlist's inner nets, so
    the timer carries the ports' activity through the netlist; a VCD that annotates nothing is an error."""
    matches = ANNOTATED_LINE.findall(text)
    if len(matches) != 1 or int(matches[0]) == 0:
        raise PowerError("the VCD annotated no pin of the netlist")
    return int(matches[0])


def rtl_sources():
    """RTL_SOURCES of rtl/Makefile.inc without the co-simulation wrapper."""
    text = (ROOT / "rtl/Makefile.inc").read_text().replace("\\\n", " ")
    match = re.search(r"^RTL_SOURCES\s*:?=\s*(.+)$", text, re.MULTILINE)
    if not match:
        raise PowerError("no RTL_SOURCES in rtl/Makefile.inc")
    return [ROOT / name for name in match.group(1).split() if not name.endswith("arrimap_cosim.sv")]


def run(command, work, log_name, env=None):
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    (work / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed with status {result.returncode}, see {work / log_name}")
    return result.stdout


def activity(work, par_file):
    slots, first_slot, record_start, record_stop = code_schedule(read_par(par_file))
    (work / "codes.hex").write_text("".join(f"{code:02x}\n" for code in slots))
    run(["iverilog", "-g2012", "-s", "power_tb", "-o", "power_tb.vvp", str(FLOW / "power_tb.sv"),
         *map(str, rtl_sources())], work, "iverilog.log")
    output = run(["vvp", "-n", "power_tb.vvp", "+codes=codes.hex", f"+slots={len(slots)}",
                  f"+first_slot={first_slot}", f"+record_start={record_start}",
                  f"+record_stop={record_stop}", "+vcd=tone.vcd"], work, "vvp.log")
    if "power_tb: done" not in output or not (work / "tone.vcd").is_file():
        raise PowerError(f"the Icarus run did not finish its record, see {work / 'vvp.log'}")
    return work / "tone.vcd"


def power(work, flow_dir, vcd):
    results = Path(flow_dir) / RESULTS
    lib_dir = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    files = {"POWER_LIB": lib_dir / TYPICAL_LIB, "POWER_NETLIST": results / "6_final.v",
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
        milliwatts, pins = power(work, Path(args.flow_dir).resolve(), activity(work, args.par))
    except (PowerError, OSError, ValueError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_vcd_pins = {pins}")
    print(f"logic_power_mw = {milliwatts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
