"""Plot the output spectrum of a tone record from the tone or nyquist bench."""

import argparse
import sys

import numpy as np

import dacmeasure as dm


def spectrum_dbc(spectrum, bin_index):
    """Bins 1 to N/2 in dB against the fundamental."""
    power = np.abs(spectrum) ** 2
    fundamental = power[bin_index - 1]
    return 10 * np.log10(np.maximum(power, fundamental * 1e-15) / fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("files", nargs="+", metavar="data timing",
                        help="waveform and timing file of each part of the run")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        if len(args.files) % 2:
            raise dm.MeasureError("give a waveform file and a timing file for each part")
        pairs = list(zip(args.files[::2], args.files[1::2]))
        par = dm.read_parameters(pairs[0][1])
        spectrum, bin_index = dm.tone_record(pairs)
        value, spur_bin = dm.sfdr_of_spectrum(spectrum, bin_index)
    except dm.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    level = spectrum_dbc(spectrum, bin_index)
    frequency = np.arange(1, level.size + 1) / (2 * level.size * par["period"]) / 1e6
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.vlines(frequency, -120, level, linewidth=1.2)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBc)")
    axes.set_title(args.title or f"SFDR {value:.1f} dBc, continuous output over the record")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"sfdr_dbc = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
