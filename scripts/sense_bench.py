"""Sense testbench: unskewed and skewed runs of benches/sense.sp as two ngspice processes.

Each run is a chopped pair of measurements of unary cell 0 against the reference. The figures
combine the two runs and are printed as name = value for signoff.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense.sp"

# Skew scale: the ideal 4*Rf*I_u*fm = 0.6275 mV/ps times the chain bench's Q conversion gain at tt
# against its ideal 45.0 mV/uA (chain, schematic, tt, 2026-12-20: 26.64 mV/uA).
S_MV_PER_PS = 0.6275 * 26.64 / 45.0
SKEW_PS = 20.0

RUNS = {"unskewed": 0.0, "skewed": SKEW_PS}
VALUES = ("vq1_mv", "vq2_mv", "vi1_mv", "vi2_mv", "qp1", "qn1", "ip1", "in1", "sat1",
          "qp2", "qn2", "ip2", "in2", "sat2", "ramp_span_mv")
LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", re.I)


# DECKS

def deck_text(template, header, netlist, skew_ps):
    """Bench includes are copied in, because ngspice does not expand $ROOT in an included file."""
    lines = template.splitlines()
    body = []
    for line in lines[1:]:
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if found:
            path = (DECK.parent / found.group(1)).resolve()
            if path.parent == DECK.parent / "common":
                body.extend(path.read_text().replace("$ROOT", str(ROOT)).splitlines())
                continue
            line = f".include {path}"
        body.append(line.replace("$ROOT", str(ROOT)))
    skew = f".param clkt_skew={skew_ps * 1e-12:.6g}"
    end = body.index(".end")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body[:end]
                     + [skew, ".end", ""])


# RESULTS

def read_values(text):
    """Figures printed by one run; a name missing or unparsed raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1).lower() in VALUES:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in VALUES if name not in found]
    if missing:
        raise ValueError(f"missing from the run: {', '.join(missing)}")
    return found


def figures(unskewed, skewed, scale=S_MV_PER_PS):
    """Combine the two runs. code_dq is the chopped difference of the quadrature counts."""
    def chopped_counts(run):
        return (run["qp1"] - run["qn1"]) - (run["qp2"] - run["qn2"])

    dvq = skewed["vq1_mv"] - unskewed["vq1_mv"]
    dvq_chopped = ((skewed["vq1_mv"] - skewed["vq2_mv"]) - (unskewed["vq1_mv"] - unskewed["vq2_mv"])) / 2
    return {
        "dvq_mv": dvq,
        "dvq_chopped_mv": dvq_chopped,
        "skew_ps": dvq / scale,
        "code_dq": chopped_counts(skewed) - chopped_counts(unskewed),
        "ramp_span_mv": min(unskewed["ramp_span_mv"], skewed["ramp_span_mv"]),
        "vq_idle_mv": unskewed["vq1_mv"],
        "vq_chop_offset_mv": (unskewed["vq1_mv"] + unskewed["vq2_mv"]) / 2,
        "saturated": max(run[flag] for run in (unskewed, skewed) for flag in ("sat1", "sat2")),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    template = DECK.read_text()

    # ngspice reads .spiceinit from its working folder before parsing the deck
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\nset xtrtol=7\n")

    processes = {}
    for name, skew in RUNS.items():
        deck = folder / f"sense_{name}.sp"
        deck.write_text(deck_text(template, header, netlist, skew))
        log = open(folder / f"sense_{name}.log", "w")
        processes[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                            stderr=subprocess.STDOUT), log)

    # Both runs finish before either is judged, so that each log is complete
    for process, log in processes.values():
        process.wait()
        log.close()

    results = {}
    for name in processes:
        text = (folder / f"sense_{name}.log").read_text(errors="replace")
        if re.search(r"^\s*Error", text, re.M):
            sys.exit(f"sense {name}: ngspice reported an error, see sense_{name}.log")
        results[name] = read_values(text)
        for key in VALUES:
            print(f"{name}_{key} = {results[name][key]:.6g}")

    for key, value in figures(results["unskewed"], results["skewed"]).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
