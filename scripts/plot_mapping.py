"""Plot the mapping bench's SFDR over seeds and one die's 40 MHz spectrum in natural and mapped order."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model_run import FIGURES, ModelError, run_text


def seed_sfdrs(figures, seeds):
    """SFDR of every seed in natural, static-mismatch and dynamic-mismatch order."""
    try:
        return {order: np.array([figures[f"{order}_{seed}"] for seed in range(seeds)])
                for order in ("natural", "static", "mapped")}
    except KeyError as name:
        raise ModelError(f"the model listed no {name}") from None


def spectrum_dbc(figures, order, bins, fundamental):
    try:
        spectrum = np.array([complex(figures[f"{order}_re_{k}"], figures[f"{order}_im_{k}"]) for k in range(1, bins + 1)])
    except KeyError as name:
        raise ModelError(f"the model listed no {name}") from None
    power = np.abs(spectrum) ** 2
    return 10 * np.log10(np.maximum(power, power[fundamental - 1] * 1e-15) / power[fundamental - 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="mapping.par that the mapping bench wrote in its run folder")
    parser.add_argument("distribution_png")
    parser.add_argument("spectrum_png")
    parser.add_argument("--label", default="", help="the run, for the titles")
    args = parser.parse_args(argv)
    try:
        path = Path(args.parameters)
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
        text = path.read_text()
        values = {name.strip(): value.strip() for name, _, value in
                  (line.partition("=") for line in text.splitlines() if "=" in line)}
        seeds, samples, fundamental = (int(float(values[name])) for name in ("seeds", "samples", "bin"))
        first = run_text("mapping", text + "listing = 1\n", FIGURES["mapping"])
        sfdrs = seed_sfdrs(first, seeds)
        median_seed = int(np.argsort(sfdrs["natural"])[seeds // 2])
        second = run_text("mapping", text + f"listed_seed = {median_seed}\n", FIGURES["mapping"])
        natural = spectrum_dbc(second, "natural", samples // 2, fundamental)
        mapped = spectrum_dbc(second, "mapped", samples // 2, fundamental)
    except (ModelError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    for order, label in (("natural", "natural order"), ("static", "static-mismatch mapping"),
                         ("mapped", "dynamic-mismatch mapping")):
        ordered = np.sort(sfdrs[order])
        axes.step(ordered, np.arange(1, seeds + 1) / seeds, where="post",
                  label=f"{label}, median {np.median(ordered):.1f} dBc")
    axes.set_xlabel("SFDR at 39.9 MHz (dBc)")
    axes.set_ylabel("Fraction of dice")
    axes.set_title(f"{seeds} dice, model {args.label}".strip())
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.distribution_png)

    frequency = np.arange(1, samples // 2 + 1) / (samples * float(values["period_s"])) / 1e6
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency, -130, natural, linewidth=0.8, color="tab:gray",
                label=f"natural order, {sfdrs['natural'][median_seed]:.1f} dBc")
    axes.plot(frequency, mapped, ".", markersize=2.5, color="tab:blue",
              label=f"dynamic-mismatch mapping, {sfdrs['mapped'][median_seed]:.1f} dBc")
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(f"Median die of natural order, model {args.label}".strip())
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.spectrum_png)
    print(f"median_seed = {median_seed}")
    for order in ("natural", "static", "mapped"):
        print(f"{order}_median_dbc = {np.median(sfdrs[order]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
