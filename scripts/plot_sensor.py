"""Plot the sensor's transfer, skew in and Q difference out, from a sign-off run's values.csv.

The lines are the sensor model at each corner (its +20 ps estimate times the skew scale, linear in the
skew), and the points the transistor sense runs of the same corners at +20 ps."""

import argparse
import sys

import numpy as np

from datasheet_table import CORNERS, TableError, read_values, single
from sense_bench import S_MV_PER_PS, SKEW_PS


def transfer(values):
    """{corner: (model Q in mV per ps, transistor Q difference in mV at +20 ps)}."""
    result = {}
    for corner in CORNERS:
        model = single(values, "sensor_model_skew", corner)
        measured = single(values, "sensor_difference", corner)
        result[corner] = (model * S_MV_PER_PS / SKEW_PS, measured)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a signoff run of signoff/arrimap.toml")
    parser.add_argument("png")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)
    try:
        lines = transfer(read_values(args.values))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    skew = np.linspace(-40, 40, 81)
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (slope, measured) in lines.items():
        drawn = axes.plot(skew, slope * skew, linewidth=1, label=f"{corner}, model")
        axes.plot([SKEW_PS], [measured], "o", color=drawn[0].get_color(), label=f"{corner}, transistors")
        print(f"{corner}_model_mv_per_ps = {slope:.6g}")
        print(f"{corner}_transistor_mv = {measured:.6g}")
    axes.set_xlabel("Skew of the cell under test (ps)")
    axes.set_ylabel("TIA Q difference (mV)")
    axes.set_title(f"Sensor transfer at 25 MHz {args.label}".strip())
    axes.legend(loc="upper left", fontsize=8, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
