"""Sensor-model testbench: the chain run of one corner, and a +20 ps and a +1% cell through the model."""
import sys

import spice_parts
from log_values import printed
from mapping_bench import CHAIN, BenchError, run_decks
from model_run import ModelError, run_model


def main():
    folder, header, netlist = spice_parts.signoff_run()
    try:
        chain = printed(run_decks(["chain"], folder, header, netlist)["chain"], CHAIN)
        if not chain["q_gain_mv_ua"] > 0:
            raise ValueError(f"chain gain {chain['q_gain_mv_ua']} mV/uA is not positive")
        figures = run_model("sensor", {"gain_v_per_a": chain["q_gain_mv_ua"] * 1e3,
                                       "rotation_deg": chain["rotation_deg"]}, folder=folder)
    except (BenchError, ValueError, ModelError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"chain_q_gain_mv_ua = {chain['q_gain_mv_ua']:.6g}")
    print(f"chain_rotation_deg = {chain['rotation_deg']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
