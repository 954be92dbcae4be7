import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import tone_bench as tb  # noqa: E402

DELAY_LOG = """
fall_short_s = 5.4386e-10
fall_short_centroid_s = 6.1e-10
fall_short_step_s = 3.9e-10
fall_short_a = 2.5e-4
rise_short_s = 5.85e-10
rise_short_centroid_s = 5.98e-10
rise_short_step_s = 4.375e-10
rise_short_a = 2.56e-4
fall_short_b_s = 5.44e-10
fall_short_b_centroid_s = 6.2e-10
fall_short_b_step_s = 3.9e-10
fall_short_b_a = 2.5e-4
rise_long_s = 6.27e-10
rise_long_centroid_s = 6.48e-10
rise_long_step_s = 4.9e-10
rise_long_a = 2.5e-4
fall_long_s = 5.78e-10
fall_long_centroid_s = 6.6e-10
fall_long_step_s = 4.6e-10
fall_long_a = 2.5e-4
"""


def test_cell_timing_known_answer():
    timing = tb.cell_timing(DELAY_LOG)
    assert timing["rise_delay_s"] == pytest.approx(5.98e-10)
    assert timing["fall_delay_s"] == pytest.approx(6.15e-10)
    # 50 ps more after 32 times the off time is 10 ps per doubling, and 45 ps after 32 times the on time
    assert timing["dwell_s"] == pytest.approx(10e-12)
    assert timing["dwell_off_s"] == pytest.approx(9e-12)
    assert timing["lsb_current_a"] == pytest.approx(8e-6)
    assert timing["pole_hz"] == pytest.approx(800e6)


def test_cell_timing_needs_every_figure():
    with pytest.raises(tb.BenchError):
        tb.cell_timing(DELAY_LOG.replace("rise_long_centroid_s", "rise_long_other_s"))


def test_cell_timing_refuses_a_garbled_value():
    with pytest.raises(tb.BenchError):
        tb.cell_timing(DELAY_LOG.replace("= 2.56e-4", "= nan"))


def test_agreement_is_the_distance_in_both_orders():
    timing = tb.cell_timing(DELAY_LOG)
    low = tb.figures({"sfdr_dbc": 55.0, "spur_bin": 23}, timing, {"model_sfdr_dbc": 57.5, "model_spur_bin": 50})
    high = tb.figures({"sfdr_dbc": 57.5, "spur_bin": 23}, timing, {"model_sfdr_dbc": 55.0, "model_spur_bin": 50})
    assert low["agree_db"] == pytest.approx(2.5)
    assert high["agree_db"] == pytest.approx(2.5)
    assert "power_mw" not in low
    powered = tb.figures({"sfdr_dbc": 55.0, "spur_bin": 23}, timing, {"model_sfdr_dbc": 55.0, "model_spur_bin": 23},
                         power=(4.5, 1.5))
    assert powered["power_mw"] == pytest.approx(6.0)
    assert powered["transistor_power_mw"] == 4.5 and powered["logic_power_mw"] == 1.5


def test_record_power_weights_each_part_by_its_samples():
    assert tb.record_power([(4.0, 128), (6.0, 128)]) == pytest.approx(5.0)
    assert tb.record_power([(6.0, 192), (4.0, 64)]) == pytest.approx(5.5)
    assert tb.record_power([(4.0, 64), (6.0, 192)]) == pytest.approx(5.5)
    with pytest.raises(tb.BenchError):
        tb.record_power([])
