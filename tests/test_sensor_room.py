import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import sensor_room  # noqa: E402


def values(**changes):
    base = {"vcm_v": 0.6, "vrst_v": 0.38, "rf_ohm": 5e4, "side_ip_v": 0.6, "side_in_v": 0.6,
            "side_qp_v": 0.6, "side_qn_v": 0.6, "cmp_ip_mv": 0.0, "cmp_in_mv": 0.0,
            "cmp_qp_mv": 0.0, "cmp_qn_mv": 0.0}
    base.update(changes)
    return base


def log_of(table):
    return "\n".join(f"{name} = {value:.9g}" for name, value in table.items())


def test_ideal_gain_matches_hand_figure():
    # 1.3% gives 99 mV per side at Rf = 50 kOhm
    assert 0.013 * sensor_room.volts_per_sigma(5e4) == pytest.approx(0.0992, abs=2e-4)


def test_centred_window_gives_known_sigma():
    result = sensor_room.room(values())
    assert result["room_mv"] == pytest.approx(220, abs=1e-6)
    assert result["sigma_room_pct"] == pytest.approx(1.3 * 220 / 99.18, rel=2e-3)


def test_offset_direction_and_worst_side():
    high = sensor_room.room(values(side_qp_v=0.63))
    low = sensor_room.room(values(side_qp_v=0.57))
    assert high["room_qp_mv"] == pytest.approx(190, abs=1e-6)
    assert low["room_qp_mv"] == pytest.approx(190, abs=1e-6)
    assert high["room_mv"] == pytest.approx(190, abs=1e-6)
    comparator = sensor_room.room(values(side_in_v=0.61, cmp_in_mv=-25))
    assert comparator["room_in_mv"] == pytest.approx(205, abs=1e-6)
    first = sensor_room.room(values(side_ip_v=0.64, side_qn_v=0.62))
    second = sensor_room.room(values(side_ip_v=0.62, side_qn_v=0.64))
    assert first["room_mv"] == pytest.approx(second["room_mv"]) == pytest.approx(180, abs=1e-6)


def test_larger_rf_leaves_less_sigma():
    assert sensor_room.room(values(rf_ohm=1e5))["sigma_room_pct"] == pytest.approx(
        sensor_room.room(values())["sigma_room_pct"] / 2, rel=1e-9)


def test_comparator_at_search_edge_fails():
    with pytest.raises(ValueError):
        sensor_room.room(values(cmp_qn_mv=127.9))


def test_missing_or_garbled_value_fails():
    table = values()
    del table["cmp_qp_mv"]
    with pytest.raises(ValueError):
        sensor_room.read_values(log_of(table))
    with pytest.raises(ValueError):
        sensor_room.read_values(log_of(values()).replace("rf_ohm = ", "rf_ohm = nan", 1))


def test_command_prints_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_of(values()) + "\n")
    done = subprocess.run([sys.executable, SCRIPTS / "sensor_room.py", log], capture_output=True, text=True)
    assert done.returncode == 0
    assert "sigma_room_pct = 2.88" in done.stdout
