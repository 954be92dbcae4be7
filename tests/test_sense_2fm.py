import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sense_2fm  # noqa: E402


def run(vi1=0.0, vi2=0.0, vq1=0.0, vq2=0.0, ip1=100, in1=100, ip2=100, in2=100,
        qp1=100, qn1=100, qp2=100, qn2=100, sat1=0, sat2=0, span=500.0):
    return {"vi1_mv": vi1, "vi2_mv": vi2, "vq1_mv": vq1, "vq2_mv": vq2, "ip1": ip1, "in1": in1,
            "ip2": ip2, "in2": in2, "qp1": qp1, "qn1": qn1, "qp2": qp2, "qn2": qn2,
            "sat1": sat1, "sat2": sat2, "ramp_span_mv": span}


# KNOWN ANSWERS

def test_chopped_differences():
    # The late turn-on adds 3 mV to Q in the first reading and takes it away in the chopped one,
    # on top of offsets of 2 mV (I) and -1 mV (Q) common to both runs
    unskewed = run(vi1=2.0, vi2=2.0, vq1=-1.0, vq2=-1.0, qp1=120, qn1=118, qp2=119, qn2=121)
    skewed = run(vi1=2.5, vi2=1.5, vq1=2.0, vq2=-4.0, qp1=122, qn1=116, qp2=117, qn2=123)
    result = sense_2fm.figures(unskewed, skewed)
    assert result["dq_2fm_mv"] == pytest.approx(3.0)
    assert result["di_2fm_mv"] == pytest.approx(0.5)
    assert result["code_dq_2fm"] == 8
    assert result["code_di_2fm"] == 0
    assert result["vq_2fm_idle_mv"] == pytest.approx(0.0)


def test_sign_follows_the_skewed_run():
    unskewed = run(vq1=1.0, vq2=1.0)
    skewed = run(vq1=-2.0, vq2=4.0, qp1=98, qn1=102, qp2=102, qn2=98)
    result = sense_2fm.figures(unskewed, skewed)
    assert result["dq_2fm_mv"] == pytest.approx(-3.0)
    assert result["code_dq_2fm"] == -8


def test_saturation_from_either_run():
    assert sense_2fm.figures(run(sat2=1), run())["saturated"] == 1
    assert sense_2fm.figures(run(), run(sat1=1))["saturated"] == 1
    assert sense_2fm.figures(run(), run())["saturated"] == 0


def test_expected_difference_is_half_the_skew_scale():
    # A 20 ps skew of both edges gives S * 20 ps; a 20 ps late turn-on alone gives half of that at 2fm
    assert sense_2fm.expected_dq_mv(20.0, scale=0.5) == pytest.approx(5.0)
    assert sense_2fm.expected_dq_mv(-10.0, scale=0.5) == pytest.approx(-2.5)


# CLKT SOURCE

def pulse_starts(line):
    values = re.findall(r"([\d.]+)n (0|\{vddd\})", line)
    starts = []
    for (time, level), (_, next_level) in zip(values, values[1:]):
        if level == "0" and next_level == "{vddd}":
            starts.append(float(time))
    return starts


@pytest.mark.parametrize("chop, phase", [(0, 0), (1, 10)])
def test_late_pulses_only_at_the_turn_on_phase(chop, phase):
    line = sense_2fm.clkt_source(sense_2fm.turn_on_phase_ns(chop), 20.0, t_stop_ns=400)
    starts = pulse_starts(line)
    assert len(starts) == 39
    for start in starts:
        nominal = round(start / 10) * 10
        late = start - nominal
        if nominal % 40 == phase:
            assert late == pytest.approx(0.02)
        else:
            assert late == pytest.approx(0.0)


def test_unskewed_source_has_the_clock_edges():
    starts = pulse_starts(sense_2fm.clkt_source(0, 0.0, t_stop_ns=100))
    assert starts == pytest.approx([10, 20, 30, 40, 50, 60, 70, 80, 90])


TB = """`timescale 1ns/1ps
module tb_turn_on;
  logic clk = 0, rst_n = 0, start = 0, lo_sync = 0, chop;
  logic [19:0] d;
  arrimap_logic dut (.clk, .rst_n, .code(8'd128), .calibrate(1'b0), .start, .cell_index(4'd0),
    .harmonic(1'b1), .chop, .lo_sync, .cmp(4'd0), .d, .sel(), .sense_en(), .ramp_rst(), .busy(),
    .done(), .saturated(), .error(), .count_ip(), .count_in(), .count_qp(), .count_qn(), .lo_sel(),
    .cal_busy(), .cal_done(), .cal_error());
  initial begin
    if (!$value$plusargs("chop=%d", chop)) $fatal(1);
    #5; forever begin clk = 1; #5 clk = 0; #5; end
  end
  initial begin #3; forever begin lo_sync = 1; #20 lo_sync = 0; #20; end end
  initial begin #40 rst_n = 1; #60 start = 1; #20 start = 0; #1500 $finish; end
  always @(posedge d[0]) if ($realtime > 120) $display("rise %0.3f", $realtime);
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("chop", [0, 1])
def test_rtl_turns_cell_0_on_at_that_phase(tmp_path, chop):
    # The bench's timing: logic clock at 5 ns + 10 ns k, sync rising at 3 ns + 40 ns k, start at 100 ns.
    # Cell 0's data rises at a logic edge and its latch passes it at the next CLK edge, 5 ns later.
    (tmp_path / "tb.sv").write_text(TB)
    makefile = (ROOT / "rtl/Makefile.inc").read_text().replace("\\\n", " ")
    sources = re.search(r"^RTL_SOURCES\s*:?=\s*(.+)$", makefile, re.MULTILINE).group(1).split()
    sources = [str(ROOT / name) for name in sources if not name.endswith("arrimap_cosim.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_turn_on", "-o", str(tmp_path / "tb.vvp"),
                    str(tmp_path / "tb.sv"), *sources], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), f"+chop={chop}"], check=True,
                            capture_output=True, text=True).stdout
    rises = [float(value) for value in re.findall(r"rise ([\d.]+)", output)]
    assert len(rises) >= 20
    for rise in rises:
        assert (rise + 5) % 40 == pytest.approx(sense_2fm.turn_on_phase_ns(chop))


# RECORD

def write_run(folder, corner, text):
    log = folder / "spec" / "sense_2fm" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


FIGURE_TEXT = ("di_2fm_mv = 0.41\ndq_2fm_mv = 5.2\ncode_di_2fm = 0\ncode_dq_2fm = 6\n"
               "expected_dq_2fm_mv = 5.68\nvq_2fm_idle_mv = -2.1\nsaturated = 0\n")


def test_record_lists_corners_not_run(tmp_path):
    write_run(tmp_path / "tt", "tt", FIGURE_TEXT)
    text = sense_2fm.record({"tt": tmp_path / "tt"})
    assert text.startswith("# Generated by 'make sense-2fm' (scripts/sense_2fm.py record)")
    row = next(line for line in text.splitlines() if line.strip().startswith("tt "))
    assert row.split()[1:4] == ["0.410", "5.200", "5.680"]
    assert any(line.split() == ["ss_cold", "not", "run"] for line in text.splitlines())
    assert any(line.split() == ["ff_hot", "not", "run"] for line in text.splitlines())


def test_record_fails_on_a_missing_figure(tmp_path):
    write_run(tmp_path / "tt", "tt", FIGURE_TEXT.replace("dq_2fm_mv = 5.2\n", ""))
    with pytest.raises(ValueError, match="dq_2fm_mv"):
        sense_2fm.record({"tt": tmp_path / "tt"})


def test_record_fails_on_a_garbled_figure(tmp_path):
    write_run(tmp_path / "tt", "tt", FIGURE_TEXT.replace("5.2", "nan"))
    with pytest.raises(ValueError):
        sense_2fm.record({"tt": tmp_path / "tt"})


def test_record_fails_on_a_missing_run(tmp_path):
    with pytest.raises(ValueError, match="no log"):
        sense_2fm.record({"tt": tmp_path / "tt"})
