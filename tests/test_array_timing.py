import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import array_timing  # noqa: E402


def log_of(rise_ps, fall_ps, arrays=2):
    lines = []
    for array in range(arrays):
        for cell in range(16):
            lines.append(f"rise_{array}_{cell} = {rise_ps[array][cell] * 1e-12:.6e}")
            lines.append(f"fall_{array}_{cell} = {fall_ps[array][cell] * 1e-12:.6e}")
    return "\n".join(lines)


def spread(mean, step):
    return [mean + (step if cell % 2 else -step) for cell in range(16)]


def test_known_spread_and_means():
    result = array_timing.figures(log_of([spread(550, 4)] * 2, [spread(400, 1)] * 2))
    assert result["cells"] == 32
    assert result["delay_rise_ps"] == pytest.approx(550)
    assert result["delay_fall_ps"] == pytest.approx(400)
    assert result["sigma_rise_ps"] == pytest.approx(4 * math.sqrt(32 / 30), rel=1e-4)
    assert result["sigma_t_ps"] == pytest.approx(result["sigma_rise_ps"])


def test_worst_edge_taken_in_either_order():
    wide_rise = array_timing.figures(log_of([spread(550, 6)] * 2, [spread(400, 2)] * 2))
    wide_fall = array_timing.figures(log_of([spread(550, 2)] * 2, [spread(400, 6)] * 2))
    assert wide_rise["sigma_t_ps"] == pytest.approx(wide_fall["sigma_t_ps"], rel=1e-4)
    assert wide_fall["sigma_t_ps"] == pytest.approx(6 * math.sqrt(32 / 30), rel=1e-4)


def test_array_means_are_removed():
    result = array_timing.figures(log_of([spread(550, 3), spread(590, 3)], [spread(400, 3), spread(380, 3)]))
    assert result["sigma_rise_ps"] == pytest.approx(3 * math.sqrt(32 / 30), rel=1e-4)


def test_missing_edge_fails():
    text = log_of([spread(550, 3)] * 2, [spread(400, 3)] * 2)
    with pytest.raises(ValueError):
        array_timing.figures("\n".join(line for line in text.splitlines() if not line.startswith("fall_1_7 ")))


def test_garbled_or_failed_delay_fails():
    text = log_of([spread(550, 3)] * 2, [spread(400, 3)] * 2)
    with pytest.raises(ValueError):
        array_timing.figures(text.replace("rise_0_4 = ", "rise_0_4 = x", 1))
    with pytest.raises(ValueError):
        array_timing.figures(text.replace("rise_0_4 = ", "rise_0_4 = -", 1))


def test_command_fails_on_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no figures\n")
    done = subprocess.run([sys.executable, SCRIPTS / "array_timing.py", log], capture_output=True, text=True)
    assert done.returncode != 0
