"""Mapping testbench: block runs of one corner and mismatch sample, then the model over 200 seeds."""
import math
import re
import sys
from pathlib import Path

import array_sigma
import array_timing
import sensor_room
import spice_parts
from log_values import printed
from model_run import ModelError, parameter_text, run_model
from tone_bench import BenchError as TimingError, cell_timing

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# One ngspice process at a time: CI runs six of these benches beside the long whole-DAC runs, and the
# timing run alone holds about 1.5 GB
LANES = 1

# The timing run last: it holds about 1.3 GB, and CI's first hour also carries the ramp and sense runs
DECKS = ("chain", "kick", "sensor_offsets", "cell_delay", "array_sigma", "tia", "array_timing")

RECORD = {"seeds": 200, "samples": 1024, "bin": 409, "period_s": 10e-9, "base_seed": 1}
MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# BLOCK RUNS

def run_decks(names, folder, header, netlist, lanes=LANES, simulator="ngspice"):
    """Run each deck as written in its own folder; return {name: log text}."""
    jobs = [(BENCHES / f"{name}.sp", None, name) for name in names]
    try:
        spice_parts.run_decks(jobs, folder, header, netlist, simulator, lanes)
    except spice_parts.PartError as error:
        raise BenchError(str(error)) from None
    return {name: (Path(folder) / name / "run.log").read_text(errors="replace") for name in names}


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def has_mismatch(header_text):
    """True when the sign-off header switches the kit's mismatch models on."""
    found = MISMATCH.search(header_text)
    return bool(found) and found.group(1) == "1"


# MODEL PARAMETERS

def sensor_parameters(chain, kick, offsets, tia):
    """The model's sensor from the chain, kick, sensor_offsets and tia runs of one corner and sample."""
    if not chain["q_gain_mv_ua"] > 0:
        raise ValueError(f"chain gain {chain['q_gain_mv_ua']} mV/uA is not positive")
    if not kick["mv_per_count"] > 0 or not kick["vcm_above_vrst_mv"] > 0:
        raise ValueError("the kick run gives no ramp slope or window")
    return {
        "gain_v_per_a": chain["q_gain_mv_ua"] * 1e3,
        "rotation_deg": chain["rotation_deg"],
        "ramp_v_per_count": kick["mv_per_count"] * 1e-3,
        "vcm_above_vrst_v": kick["vcm_above_vrst_mv"] * 1e-3,
        "output_cm_v": tia["out_cm_mv"] * 1e-3,
        # the rms of one die's offsets stands for their sigma over dice
        "tia_offset_sigma_v": rms([offsets["tia_i_offset_mv"], offsets["tia_q_offset_mv"]]) * 1e-3,
        "comparator_offset_sigma_v": rms([offsets[f"cmp_{side}_mv"] for side in ("ip", "in", "qp", "qn")]) * 1e-3,
        # .noise estimate at the TIA input, through this sample's Rf, on each output
        "noise_v": tia["noise_in_na"] * 1e-9 * offsets["rf_ohm"],
    }


CHAIN = ("q_gain_mv_ua", "i_gain_mv_ua", "rotation_deg")
KICK = ("mv_per_count", "vcm_above_vrst_mv")
OFFSETS = ("rf_ohm", "tia_i_offset_mv", "tia_q_offset_mv", "cmp_ip_mv", "cmp_in_mv", "cmp_qp_mv", "cmp_qn_mv")
TIA = ("out_cm_mv", "noise_in_na")


def model_parameters(logs):
    """Parameters of the mapping mode, and the block figures to print beside them.

    The mean delays, their growth with the off and on time and the output pole come from the
    cell-delay run (centroids of the differential step), the spreads from the timing run's
    differential crossings."""
    sigma_pct, cells = array_sigma.sigma_from_log(logs["array_sigma"])
    currents = array_sigma.parse_currents(logs["array_sigma"])
    unary = [current for array in currents.values() for current in array.values()]
    lsb_current = sum(unary) / len(unary) / 16
    timing = array_timing.figures(logs["array_timing"])
    differential = array_timing.differential_figures(logs["array_timing"])
    try:
        edges = cell_timing(logs["cell_delay"])
    except TimingError as error:
        raise ValueError(str(error)) from None
    chain = printed(logs["chain"], CHAIN)
    sensor = sensor_parameters(chain, printed(logs["kick"], KICK), printed(logs["sensor_offsets"], OFFSETS),
                               printed(logs["tia"], TIA))
    room = sensor_room.room(sensor_room.read_values(logs["sensor_offsets"]))
    parameters = dict(RECORD, lsb_current_a=lsb_current, pole_hz=edges["pole_hz"],
                      rise_delay_s=edges["rise_delay_s"], fall_delay_s=edges["fall_delay_s"],
                      dwell_s=edges["dwell_s"], dwell_off_s=edges["dwell_off_s"], sigma_amp=sigma_pct / 100,
                      sigma_rise_s=differential["sigma_diff_rise_ps"] * 1e-12,
                      sigma_fall_s=differential["sigma_diff_fall_ps"] * 1e-12, **sensor)
    blocks = {"sigma_amp_pct": sigma_pct, "sigma_t_ps": timing["sigma_t_ps"], "cells_amp": cells,
              "cells_t": timing["cells"], "lsb_current_ua": lsb_current * 1e6,
              "sigma_room_pct": room["sigma_room_pct"], "room_mv": room["room_mv"]}
    blocks.update(differential)
    blocks.update({"chain_q_gain_mv_ua": chain["q_gain_mv_ua"], "chain_rotation_deg": chain["rotation_deg"],
                   "rise_delay_ps": edges["rise_delay_s"] * 1e12, "fall_delay_ps": edges["fall_delay_s"] * 1e12})
    return parameters, blocks


def main():
    folder, header, netlist = spice_parts.signoff_run()
    # Without a mismatch sample the sigmas would be the systematic spread alone, so the run stops
    # before spending its block runs.
    try:
        if not has_mismatch(Path(header).read_text()):
            raise BenchError("this run has no mismatch sample, and the model's sigmas must come from one")
        logs = run_decks(DECKS, folder, header, netlist)
        parameters, blocks = model_parameters(logs)
        # kept for scripts/plot_mapping.py, which lists every seed and one die's spectra
        (folder / "mapping.par").write_text(parameter_text(parameters))
        figures = run_model("mapping", parameters, folder=folder)
    except (BenchError, ValueError, ModelError, OSError) as error:
        sys.exit(f"error: {error}")

    for name, value in blocks.items():
        print(f"{name} = {value:.6g}")
    for name in ("ramp_v_per_count", "gain_v_per_a", "rotation_deg", "tia_offset_sigma_v",
                 "comparator_offset_sigma_v", "noise_v", "dwell_s", "dwell_off_s", "pole_hz"):
        print(f"model_{name} = {parameters[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
