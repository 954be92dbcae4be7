import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import array_timing  # noqa: E402
import mapping_bench  # noqa: E402


# DIFFERENTIAL CROSSINGS

def timing_log(rise_ps, fall_ps, diff_rise_ps, diff_fall_ps):
    lines = []
    for array in range(2):
        for cell in range(16):
            sign = 1 if cell % 2 else -1
            lines.append(f"rise_{array}_{cell} = {(rise_ps + sign * 4) * 1e-12:.6e}")
            lines.append(f"fall_{array}_{cell} = {(fall_ps + sign * 2) * 1e-12:.6e}")
            lines.append(f"diff_rise_{array}_{cell} = {(diff_rise_ps + sign * 3) * 1e-12:.6e}")
            lines.append(f"diff_fall_{array}_{cell} = {(diff_fall_ps + sign * 1) * 1e-12:.6e}")
    return "\n".join(lines)


def test_differential_crossings_are_read_apart_from_outp():
    text = timing_log(607, 455, 540, 530)
    single = array_timing.figures(text)
    differential = array_timing.differential_figures(text)
    assert single["delay_rise_ps"] == pytest.approx(607)
    assert single["delay_fall_ps"] == pytest.approx(455)
    assert single["sigma_t_ps"] == pytest.approx(4 * math.sqrt(32 / 30), rel=1e-4)
    assert differential["delay_diff_rise_ps"] == pytest.approx(540)
    assert differential["delay_diff_fall_ps"] == pytest.approx(530)
    assert differential["sigma_diff_rise_ps"] == pytest.approx(3 * math.sqrt(32 / 30), rel=1e-4)
    assert differential["sigma_diff_fall_ps"] == pytest.approx(1 * math.sqrt(32 / 30), rel=1e-4)


def test_missing_or_failed_differential_crossing_fails():
    text = timing_log(607, 455, 540, 530)
    with pytest.raises(ValueError):
        array_timing.differential_figures("\n".join(line for line in text.splitlines()
                                                    if not line.startswith("diff_fall_1_3 ")))
    # a failed meas leaves -1 s, so the delay is negative
    failed = text.replace("diff_rise_0_5 = ", "diff_rise_0_5 = -1.00000004e+00 #", 1)
    with pytest.raises(ValueError):
        array_timing.differential_figures(failed)


def test_timing_command_prints_both_sets(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(timing_log(607, 455, 540, 530))
    done = subprocess.run([sys.executable, SCRIPTS / "array_timing.py", log], capture_output=True, text=True)
    assert done.returncode == 0
    assert "sigma_t_ps = " in done.stdout and "delay_diff_rise_ps = 540.000" in done.stdout
    log.write_text(timing_log(607, 455, 540, 530).replace("diff_", "other_"))
    assert subprocess.run([sys.executable, SCRIPTS / "array_timing.py", log], capture_output=True).returncode != 0


# BLOCK FIGURES TO MODEL PARAMETERS

def sigma_log(step=0.01):
    lines = []
    for array in range(4):
        for cell in range(16):
            lines.append(f"cell_{array}_{cell} = {125.5e-6 * (1 + (step if cell % 2 else -step)):.9e}")
    return "\n".join(lines)


LOGS = {
    "array_sigma": sigma_log(),
    "array_timing": timing_log(607, 455, 540, 530),
    "chain": "q_gain_mv_ua = 4.076500e+01\ni_gain_mv_ua = 5.06e+00\nrotation_deg = 7.08\n",
    "kick": "mv_per_count = 2.086\nvcm_above_vrst_mv = 217.5\n",
    "sensor_offsets": "rf_ohm = 50000\ntia_i_offset_mv = -17.3\ntia_q_offset_mv = -33.5\n"
                      "cmp_ip_mv = 3.4\ncmp_in_mv = 11.6\ncmp_qp_mv = -0.1\ncmp_qn_mv = 6.8\n"
                      "vrst_v = 0.383\nside_ip_v = 0.60\nside_in_v = 0.61\nside_qp_v = 0.59\nside_qn_v = 0.62\n",
    "tia": "out_cm_mv = 4.0\nnoise_in_na = 5.3\n",
    "cell_delay": "rise_short_s = 5.85e-10\nrise_short_centroid_s = 5.98e-10\nrise_short_step_s = 4.375e-10\n"
                  "rise_short_a = 2.5e-4\nfall_short_s = 5.44e-10\nfall_short_centroid_s = 6.1e-10\n"
                  "fall_short_b_centroid_s = 6.2e-10\nrise_long_centroid_s = 6.48e-10\n"
                  "fall_long_centroid_s = 6.6e-10\n",
}


def test_model_parameters_from_known_block_figures():
    parameters, blocks = mapping_bench.model_parameters(LOGS)
    assert parameters["lsb_current_a"] == pytest.approx(125.5e-6 / 16)
    assert parameters["sigma_amp"] == pytest.approx(0.01 * math.sqrt(64 / 60), rel=1e-3)
    # the mean delays are the cell-delay run's centroids, not the timing run's crossings
    assert parameters["rise_delay_s"] == pytest.approx(598e-12)
    assert parameters["fall_delay_s"] == pytest.approx(615e-12)
    assert parameters["pole_hz"] == pytest.approx(800e6)
    assert parameters["sigma_rise_s"] == pytest.approx(3e-12 * math.sqrt(32 / 30), rel=1e-4)
    assert parameters["sigma_fall_s"] == pytest.approx(1e-12 * math.sqrt(32 / 30), rel=1e-4)
    assert parameters["gain_v_per_a"] == pytest.approx(40765)
    assert parameters["ramp_v_per_count"] == pytest.approx(2.086e-3)
    assert parameters["vcm_above_vrst_v"] == pytest.approx(0.2175)
    assert parameters["tia_offset_sigma_v"] == pytest.approx(math.sqrt((17.3 ** 2 + 33.5 ** 2) / 2) * 1e-3)
    assert parameters["comparator_offset_sigma_v"] == pytest.approx(
        math.sqrt((3.4 ** 2 + 11.6 ** 2 + 0.1 ** 2 + 6.8 ** 2) / 4) * 1e-3)
    assert parameters["noise_v"] == pytest.approx(5.3e-9 * 50000)
    assert parameters["dwell_s"] == pytest.approx(10e-12)
    assert parameters["dwell_off_s"] == pytest.approx(9e-12)
    assert blocks["sigma_amp_pct"] == pytest.approx(100 * parameters["sigma_amp"])
    assert blocks["sigma_t_ps"] == pytest.approx(4 * math.sqrt(32 / 30), rel=1e-4)
    # the nearest trip level is VQN's, 0.62 V + 6.8 mV, 196.2 mV below the window's top at 0.823 V
    assert blocks["room_mv"] == pytest.approx(196.2, abs=0.01)


@pytest.mark.parametrize("name, text", [
    ("chain", "q_gain_mv_ua = 4.076500e+01\n"),
    ("chain", "q_gain_mv_ua = -4.0\ni_gain_mv_ua = 1\nrotation_deg = 7.08\n"),
    ("kick", "mv_per_count = x\nvcm_above_vrst_mv = 217.5\n"),
    ("tia", "out_cm_mv = 4.0\n"),
    ("array_sigma", sigma_log().rsplit("\n", 1)[0]),
    ("cell_delay", "rise_short_s = 5.85e-10\n"),
    ("sensor_offsets", "rf_ohm = 50000\n"),
])
def test_missing_or_garbled_block_figure_fails(name, text):
    with pytest.raises(ValueError):
        mapping_bench.model_parameters(dict(LOGS, **{name: text}))


def test_mapping_model_runs_on_block_figures():
    parameters, _ = mapping_bench.model_parameters(LOGS)
    figures = mapping_bench.run_model("mapping", dict(parameters, seeds=20))
    assert figures["gain_db"] == pytest.approx(figures["mapped_sfdr_dbc"] - figures["natural_sfdr_dbc"])
    assert figures["saturated_pct"] == 0


# RUNNER

def test_mismatch_is_read_from_the_header():
    assert mapping_bench.has_mismatch("* tt sample 1\n.param MC_MM_SWITCH=1\n")
    assert not mapping_bench.has_mismatch("* tt\n.param MC_MM_SWITCH=0\n")
    assert not mapping_bench.has_mismatch("* tt\n")


def test_failing_simulator_fails_the_bench(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt arrimap_tia a b\n.ends\n")
    with pytest.raises(mapping_bench.BenchError):
        mapping_bench.run_decks(["tia", "chain"], tmp_path, header, netlist, simulator="false")
    with pytest.raises(mapping_bench.BenchError):
        mapping_bench.run_decks(["no_such_deck"], tmp_path, header, netlist, simulator="true")


@pytest.mark.parametrize("script", ["mapping_bench.py", "sensor_model_bench.py"])
def test_benches_refuse_to_run_outside_signoff(script):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPTS / script], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
