#!/usr/bin/env python3
"""Stock OpenROAD flow on the logic, and its routed slack and routing violations."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
SLACK_LINE = re.compile(r"^slack (slow|fast) (setup|hold) (\S+)$")
MARKER_LINE = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def parse_slack(text):
    """Worst setup and hold slack (ns) over both corners from the output of flow/slack.tcl."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1), match.group(2)] = float(match.group(3))
            except ValueError:
                raise FlowError(f"unparsed slack line: {line.strip()}")
    missing = [f"{corner} {check}" for corner in ("slow", "fast") for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    setup = min(found["slow", "setup"], found["fast", "setup"])
    hold = min(found["slow", "hold"], found["fast", "hold"])
    return setup, hold, found


def count_markers(report):
    """Detailed-routing DRC markers in the router's report; an absent report is an error."""
    path = Path(report)
    if not path.is_file():
        raise FlowError(f"no routing DRC report at {path}")
    return len(MARKER_LINE.findall(path.read_text()))


def design_paths(work):
    base = Path(work)
    return {
        "results": base / "results/sky130hd/arrimap_logic/base",
        "reports": base / "reports/sky130hd/arrimap_logic/base",
        "logs": base / "logs/sky130hd/arrimap_logic/base",
    }


def run_flow(work, cores):
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), WORK_HOME=str(work))
    # A make above this script would pass its flags (-n among them) down to the flow's make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow failed with status {status}, see {work / 'flow.log'}")


def measure_slack(work):
    paths = design_paths(work)
    files = {"FLOW_ODB": paths["results"] / "6_final.odb", "FLOW_SPEF": paths["results"] / "6_final.spef",
             "FLOW_SDC": FLOW / "arrimap_logic.sdc",
             "FLOW_SLOW_LIB": LIB_DIR / SLOW_LIB, "FLOW_FAST_LIB": LIB_DIR / FAST_LIB}
    for name, path in files.items():
        if not path.is_file():
            raise FlowError(f"{name}: no file {path}")
    env = dict(os.environ, TMPDIR="/tmp", **{name: str(path) for name, path in files.items()})
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "slack.tcl")],
                            cwd=work, env=env, capture_output=True, text=True)
    (work / "slack.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"slack session failed with status {result.returncode}, see {work / 'slack.log'}")
    return parse_slack(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=os.cpu_count(), help="most cores for the flow")
    args = parser.parse_args()
    if not args.out:
        print("flow_bench: no run folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    if "FLOW_HOME" not in os.environ or not LIB_DIR.is_dir():
        print("flow_bench: FLOW_HOME or the sky130_fd_sc_hd Liberty folder is missing", file=sys.stderr)
        return 2

    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work, max(1, min(args.cores, os.cpu_count())))
        setup, hold, corners = measure_slack(work)
        markers = count_markers(design_paths(work)["reports"] / "5_route_drc.rpt")
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(corners.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {markers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
