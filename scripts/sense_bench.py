"""Sense testbench: four runs of benches/sense.sp, unskewed and skewed, each with chop low and high.

Each run is one measurement of unary cell 0 against the reference, from the idle state, in an
ngspice process of its own. The figures combine the runs and are printed as name = value for signoff.
"""
import sys
from pathlib import Path

import spice_parts
from log_values import printed

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense.sp"

# Skew scale: the ideal 4*Rf*I_u*fm = 0.6275 mV/ps times the chain bench's Q conversion gain at tt
# against its ideal 45.0 mV/uA (chain, extracted array, tt, TIA sensing its outputs: 40.765 mV/uA).
S_MV_PER_PS = 0.6275 * 40.765 / 45.0
SKEW_PS = 20.0

RUNS = {"unskewed": 0.0, "skewed": SKEW_PS}
READINGS = ("vq_mv", "vi_mv", "qp", "qn", "ip", "in", "sat", "ramp_span_mv")
VALUES = ("vq1_mv", "vq2_mv", "vi1_mv", "vi2_mv", "qp1", "qn1", "ip1", "in1", "sat1",
          "qp2", "qn2", "ip2", "in2", "sat2", "ramp_span_mv")


# RESULTS

def read_values(text, names=VALUES):
    """Figures printed by one run; a name missing, unparsed or not finite raises ValueError."""
    return printed(text, names)


def pair(plain, chopped):
    """One skew's readings with chop low (suffix 1) and high (suffix 2)."""
    values = {f"{name[:-3]}{index}_mv" if name.endswith("_mv") else f"{name}{index}": reading[name]
              for index, reading in ((1, plain), (2, chopped)) for name in READINGS if name != "ramp_span_mv"}
    values["ramp_span_mv"] = min(plain["ramp_span_mv"], chopped["ramp_span_mv"])
    return values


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
    folder, header, netlist = spice_parts.signoff_run()

    parts = {}
    for name, skew in RUNS.items():
        for chop in (0, 1):
            stimulus = folder / f"{name}_chop{chop}.inc"
            stimulus.write_text(f".param clkt_skew={skew * 1e-12:.6g} chop_level={chop}\n")
            parts[name, chop] = stimulus
    try:
        spice_parts.run_parts(DECK, list(parts.values()), folder, header, netlist,
                              priority=spice_parts.PRIORITY_LONG)
    except spice_parts.PartError as error:
        sys.exit(f"error: {error}")

    results = {}
    for name in RUNS:
        readings = [read_values((folder / parts[name, chop].stem / "run.log").read_text(errors="replace"),
                                READINGS) for chop in (0, 1)]
        results[name] = pair(*readings)
        for key in VALUES:
            print(f"{name}_{key} = {results[name][key]:.6g}")

    for key, value in figures(results["unskewed"], results["skewed"]).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
