"""Plot the output spectrum of a tone record from the tone or nyquist bench."""

import argparse
import sys

import numpy as np

import dacmeasure as dm


def spectrum_dbc(samples, bin_index):
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 10 * np.log10(np.maximum(power, power[bin_index] * 1e-15) / power[bin_index])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("timing")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        par = dm.read_parameters(args.timing)
        time, (positive, negative) = dm.read_waveform(args.data, 2)
        start = par["first_edge"] + par["skip"] * par["period"]
        samples = dm.period_averages(time, positive - negative, start, par["period"], int(par["samples"]))
    except (dm.MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    bin_index = int(par["bin"])
    level = spectrum_dbc(samples, bin_index)
    frequency = np.arange(level.size) / (samples.size * par["period"]) / 1e6
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency[1:], -120, level[1:], linewidth=1.2)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(args.title or f"SFDR {dm.sfdr(samples, bin_index):.1f} dBc")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"sfdr_dbc = {dm.sfdr(samples, bin_index):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
