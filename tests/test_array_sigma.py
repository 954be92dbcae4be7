import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import array_sigma  # noqa: E402


def log_of(errors_by_array, mean=125e-6):
    return "\n".join(f"cell_{array}_{cell} = {mean * (1 + error):.9e}"
                     for array, errors in enumerate(errors_by_array) for cell, error in enumerate(errors))


def alternating(size, step):
    return [step if cell % 2 else -step for cell in range(size)]


def test_known_sigma():
    sigma, cells = array_sigma.sigma_from_log(log_of([alternating(16, 0.01)] * 4))
    assert cells == 64
    assert sigma == pytest.approx(100 * 0.01 * math.sqrt(64 / 60), rel=1e-6)


def test_double_spread_doubles_sigma():
    small, _ = array_sigma.sigma_from_log(log_of([alternating(16, 0.01)] * 4))
    large, _ = array_sigma.sigma_from_log(log_of([alternating(16, 0.02)] * 4))
    assert large == pytest.approx(2 * small, rel=1e-6)


def test_array_offsets_are_removed():
    shifted = [[error + offset for error in alternating(16, 0.01)] for offset in (-0.05, 0, 0.02, 0.1)]
    sigma, _ = array_sigma.sigma_from_log(log_of(shifted))
    assert sigma == pytest.approx(100 * 0.01 * math.sqrt(64 / 60), rel=0.02)


def test_one_array_spread_counts_in_either_place():
    quiet = [0.0] * 16
    first = array_sigma.sigma_from_log(log_of([alternating(16, 0.02), quiet, quiet, quiet]))[0]
    last = array_sigma.sigma_from_log(log_of([quiet, quiet, quiet, alternating(16, 0.02)]))[0]
    assert first == pytest.approx(last, rel=1e-9)
    assert first == pytest.approx(100 * 0.02 * math.sqrt(16 / 60), rel=1e-6)


def test_missing_cell_fails():
    text = log_of([alternating(16, 0.01)] * 4).split("\n")
    with pytest.raises(ValueError):
        array_sigma.sigma_from_log("\n".join(text[1:]))


def test_repeated_cell_fails():
    text = log_of([alternating(16, 0.01)] * 4)
    with pytest.raises(ValueError):
        array_sigma.sigma_from_log(text + "\ncell_1_3 = 1.25e-4")


def test_garbled_current_fails():
    text = log_of([alternating(16, 0.01)] * 4).replace("cell_2_5 = ", "cell_2_5 = x", 1)
    with pytest.raises(ValueError):
        array_sigma.sigma_from_log(text)


def test_command_prints_figure_and_fails_without_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ngspice noise\n" + log_of([alternating(16, 0.01)] * 4) + "\n")
    done = subprocess.run([sys.executable, SCRIPTS / "array_sigma.py", log], capture_output=True, text=True)
    assert done.returncode == 0
    assert "sigma_amp_pct = 1.0328" in done.stdout
    done = subprocess.run([sys.executable, SCRIPTS / "array_sigma.py", tmp_path / "none.log"], capture_output=True, text=True)
    assert done.returncode != 0
