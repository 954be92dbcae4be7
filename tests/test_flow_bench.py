import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_bench  # noqa: E402


def slack_output(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join(["OpenROAD 26Q2", "[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef",
                      f"slack slow setup {slow_setup}", f"slack slow hold {slow_hold}",
                      f"slack fast setup {fast_setup}", f"slack fast hold {fast_hold}"])


# SLACK

def test_worst_slack_over_both_corners():
    setup, hold, corners = flow_bench.parse_slack(slack_output(1.82, 0.215, 5.96, 0.119))
    assert setup == pytest.approx(1.82)
    assert hold == pytest.approx(0.119)
    assert corners["fast", "setup"] == pytest.approx(5.96)


def test_worst_picked_from_either_corner():
    setup, hold, _ = flow_bench.parse_slack(slack_output(4.0, 0.05, 2.0, 0.3))
    assert (setup, hold) == (pytest.approx(2.0), pytest.approx(0.05))
    setup, hold, _ = flow_bench.parse_slack(slack_output(2.0, 0.3, 4.0, 0.05))
    assert (setup, hold) == (pytest.approx(2.0), pytest.approx(0.05))


def test_negative_slack_keeps_its_sign():
    setup, hold, _ = flow_bench.parse_slack(slack_output(-0.35, 0.1, 3.0, -0.02))
    assert setup == pytest.approx(-0.35)
    assert hold == pytest.approx(-0.02)


def test_missing_corner_fails():
    text = "slack slow setup 1.0\nslack slow hold 0.1\nslack fast setup 2.0\n"
    with pytest.raises(flow_bench.FlowError, match="fast hold"):
        flow_bench.parse_slack(text)


def test_garbled_slack_fails():
    with pytest.raises(flow_bench.FlowError, match="unparsed"):
        flow_bench.parse_slack(slack_output(1.0, "INF?", 2.0, 0.1))


def test_empty_output_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_slack("")


# ROUTING MARKERS

def test_markers_counted(tmp_path):
    marker = ("  violation type: Short\n    srcs: net12 net40\n"
              "    bbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1\n")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(marker * 3)
    assert flow_bench.count_markers(report) == 3


def test_clean_report_reads_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_bench.count_markers(report) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="no routing DRC report"):
        flow_bench.count_markers(tmp_path / "5_route_drc.rpt")
