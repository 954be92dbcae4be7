"""Plot the mid-scale carry's settling and the INL and DNL from the ramp bench's four parts."""

import argparse
import sys
from pathlib import Path

import numpy as np

import dacmeasure as dm

PARTS = ("ramp_lower", "ramp_upper", "hold_lower", "hold_upper")
CARRY = 128


def carry_step(folder, lsb, static_levels):
    """Time from the carry's clock edge (ns) and the output's error from code 128's static level (LSB)."""
    par = dm.read_parameters(Path("benches/stim/ramp_upper.par"))
    time, (positive, negative) = dm.read_waveform(folder / "ramp_upper" / "ramp.dat", 2)
    edge = par["first_edge"] + (CARRY - int(par["first_code"])) * par["period"]
    window = (time >= edge - 1e-9) & (time <= edge + par["period"])
    error = ((positive - negative)[window] - static_levels[CARRY]) / lsb
    return (time[window] - edge) * 1e9, error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the ramp bench's run folder, holding one folder per part")
    parser.add_argument("settling_png")
    parser.add_argument("linearity_png")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        pairs = [(folder / part / "ramp.dat", Path("benches/stim") / f"{part}.par") for part in PARTS]
        figures = dm.ramp_figures(pairs)
        statics = {}
        for data, timing in pairs[2:]:
            _, codes, values = dm.ramp_part(data, timing)
            statics.update(zip(codes, values))
        static_levels = np.array([statics[code] for code in range(len(statics))])
        lsb, inl, dnl = dm.endpoint_linearity(static_levels)
        time, error = carry_step(folder, lsb, static_levels)
    except dm.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(time, error, linewidth=1.2)
    axes.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="within 0.5 LSB")
    axes.axvline(8, color="tab:red", linewidth=1, label="8 ns")
    axes.set_ylim(-3, 3)
    axes.set_xlabel("Time after the clock edge (ns)")
    axes.set_ylabel("Error from code 128's level (LSB)")
    axes.set_title(f"Mid-scale carry 127 to 128, worst step {figures['settle_lsb']:.3f} LSB")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.settling_png)

    figure, (top, bottom) = plot.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    top.plot(inl, linewidth=1)
    top.set_ylabel("INL (LSB)")
    top.set_title(f"Endpoint INL {figures['inl_lsb']:.3f} LSB, DNL {figures['dnl_lsb']:.3f} LSB")
    bottom.plot(np.arange(1, dnl.size + 1), dnl, linewidth=1)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("Code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.linearity_png)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
