"""Tone testbench: the whole DAC converting a coherent tone on transistors, the cell-delay block run and
the model with that run's figures, side by side. Printed as name = value for signoff."""

import argparse
import sys
from pathlib import Path

import dacmeasure
import logic_power
import spice_parts
from log_values import printed
from model_run import ModelError, run_model

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# Each tone's record and the halves that simulate it side by side, so that a whole-DAC tone does not
# hold up the end of a run as one long process
TONES = {"tone": ("tone", ["tone_lower", "tone_upper"]), "nyquist": ("nyquist", ["nyquist_lower", "nyquist_upper"])}
DELAY_DECK = BENCHES / "cell_delay.sp"
LONG_DOUBLINGS = 5                  # 320 ns against 10 ns of off or on time in the cell-delay testbench


class BenchError(Exception):
    pass


# RESULTS

def printed_values(text, names):
    """The named figures that a run printed; a name missing, unparsed or not finite raises BenchError."""
    try:
        return printed(text, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


def cell_timing(text):
    """Model inputs from the cell-delay run: mean rise and fall delays, their growth per doubling of the
    off time (turn-on) and of the on time (turn-off), the LSB current and the output pole.

    The delays are the centroids of the differential output step, which carry the same charge as the
    step itself, so the model's edge train holds each edge's charge where the transistors put it."""
    names = ["rise_short_centroid_s", "fall_short_centroid_s", "fall_short_b_centroid_s",
             "rise_long_centroid_s", "fall_long_centroid_s", "rise_short_step_s", "rise_short_a", "rise_short_s",
             "fall_short_s"]
    values = printed_values(text, names)
    if not 0 < values["rise_short_step_s"] < 5e-9 or not values["rise_short_a"] > 0:
        raise BenchError("the cell-delay run gave no step")
    fall = (values["fall_short_centroid_s"] + values["fall_short_b_centroid_s"]) / 2
    return {
        "rise_delay_s": values["rise_short_centroid_s"],
        "fall_delay_s": fall,
        "dwell_s": (values["rise_long_centroid_s"] - values["rise_short_centroid_s"]) / LONG_DOUBLINGS,
        "dwell_off_s": (values["fall_long_centroid_s"] - fall) / LONG_DOUBLINGS,
        # The differential step of one unary cell is twice its current, and a unary cell is 16 LSB
        "lsb_current_a": values["rise_short_a"] / 32,
        # A single pole with the step's 10 to 90% time
        "pole_hz": 0.35 / values["rise_short_step_s"],
        "crossing_rise_s": values["rise_short_s"],
        "crossing_fall_s": values["fall_short_s"],
    }


def record_power(parts):
    """Mean power over the record from each part's (mean power over its samples, sample count)."""
    total = sum(count for _, count in parts)
    if not parts or total <= 0:
        raise BenchError("no samples to average the power over")
    return sum(power * count for power, count in parts) / total


def figures(spectrum_figures, timing, model, power=None):
    """The bench's figures; power, where given, is (transistor power, routed logic power) in mW, and
    power_mw is their sum."""
    result = {"sfdr_dbc": spectrum_figures["sfdr_dbc"], "spur_bin": spectrum_figures["spur_bin"]}
    if power is not None:
        transistors, logic = power
        result.update({"transistor_power_mw": transistors, "logic_power_mw": logic,
                       "power_mw": transistors + logic})
    result.update({
        "rise_delay_ps": timing["rise_delay_s"] * 1e12,
        "fall_delay_ps": timing["fall_delay_s"] * 1e12,
        "crossing_rise_ps": timing["crossing_rise_s"] * 1e12,
        "crossing_fall_ps": timing["crossing_fall_s"] * 1e12,
        "dwell_ps": timing["dwell_s"] * 1e12,
        "dwell_off_ps": timing["dwell_off_s"] * 1e12,
        "pole_mhz": timing["pole_hz"] / 1e6,
        "lsb_ua": timing["lsb_current_a"] * 1e6,
        "model_sfdr_dbc": model["model_sfdr_dbc"],
        "model_spur_bin": model["model_spur_bin"],
        "agree_db": abs(spectrum_figures["sfdr_dbc"] - model["model_sfdr_dbc"]),
    })
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tone", choices=sorted(TONES))
    args = parser.parse_args(argv)
    folder, header, netlist = spice_parts.signoff_run()

    name, parts = TONES[args.tone]
    stimuli = BENCHES / "stim"
    try:
        # The routed logic's power record is checked before the simulations, so that a stale one
        # stops the bench at once instead of after them
        logic = logic_power.read_record() if args.tone == "nyquist" else None
        jobs = [(BENCHES / f"{name}.sp", stimuli / f"{part}.inc", part) for part in parts]
        spice_parts.run_decks(jobs + [(DELAY_DECK, None, "cell_delay")], folder, header, netlist,
                              priority=spice_parts.PRIORITY_LONG)
        spectrum_figures = dacmeasure.tone_figures([(folder / part / f"{name}.dat", stimuli / f"{part}.par")
                                                    for part in parts])
        power = None
        if args.tone == "nyquist":
            # The supplies, loads, IREF and clock sources from ngspice, and the routed logic from make flow
            power = (record_power([(printed_values((folder / part / "run.log").read_text(errors="replace"),
                                                   ["power_mw"])["power_mw"],
                                    dacmeasure.read_parameters(stimuli / f"{part}.par")["count"]) for part in parts]),
                     logic)
        timing = cell_timing((folder / "cell_delay" / "run.log").read_text(errors="replace"))
        record = dacmeasure.read_parameters(stimuli / f"{name}.par")
        model = run_model("tone", {
            "samples": int(record["samples"]), "bin": int(record["bin"]), "period_s": record["period"],
            "lsb_current_a": timing["lsb_current_a"], "pole_hz": timing["pole_hz"],
            "rise_delay_s": timing["rise_delay_s"], "fall_delay_s": timing["fall_delay_s"],
            "dwell_s": timing["dwell_s"], "dwell_off_s": timing["dwell_off_s"]})
    except (spice_parts.PartError, dacmeasure.MeasureError, BenchError, ModelError, logic_power.PowerError) as error:
        sys.exit(f"error: {error}")

    for key, value in figures(spectrum_figures, timing, model, power).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
