import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_power  # noqa: E402
import stimulus  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.10e-04   1.50e-05   1.00e-09   2.25e-04  45.0%
Combinational          1.00e-04   7.50e-05   1.00e-09   1.75e-04  35.0%
Clock                  5.00e-05   5.00e-05   0.00e+00   1.00e-04  20.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  3.60e-04   1.40e-04   2.00e-09   5.00e-04 100.0%
                          72.0%      28.0%       0.0%
"""


# POWER REPORT

def test_total_in_milliwatts():
    assert logic_power.parse_power(REPORT) == pytest.approx(0.5, rel=1e-4)


def test_total_that_does_not_add_up_fails():
    with pytest.raises(logic_power.PowerError, match="add up"):
        logic_power.parse_power(REPORT.replace("5.00e-04 100.0%", "1.00e-03 100.0%"))


def test_missing_total_fails():
    with pytest.raises(logic_power.PowerError, match="found 0"):
        logic_power.parse_power(REPORT.replace("Total ", "Sum "))


def test_garbled_total_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_power(REPORT.replace("Total                  3.60e-04", "Total                  -nan"))


# TONE SCHEDULE

def test_schedule_follows_the_nyquist_timing(tmp_path):
    par = tmp_path / "tone.par"
    par.write_text("first_edge = 1e-07\nperiod = 1e-08\nsamples = 256\nbin = 103\nskip = 16\n")
    slots, first_slot, record_start, record_stop = logic_power.code_schedule(logic_power.read_par(par))
    codes = stimulus.tone_codes(256, 103)
    assert len(slots) == 16 + 256 + 1
    assert slots[:256] == codes
    assert slots[256:] == codes[:17]
    assert first_slot == pytest.approx(91.0)
    assert record_start == pytest.approx(260.0)
    assert record_stop == pytest.approx(2820.0)


def test_par_without_bin_fails(tmp_path):
    par = tmp_path / "tone.par"
    par.write_text("first_edge = 1e-07\nperiod = 1e-08\nsamples = 256\nskip = 16\n")
    with pytest.raises(logic_power.PowerError, match="no bin"):
        logic_power.read_par(par)


def test_garbled_par_fails(tmp_path):
    par = tmp_path / "tone.par"
    par.write_text("first_edge 1e-07\n")
    with pytest.raises(logic_power.PowerError, match="unparsed"):
        logic_power.read_par(par)


# VCD ANNOTATION

def test_annotated_pins_read():
    text = "Annotated 19103 pin activities.\nvcd         19103\nunannotated  1670\n"
    assert logic_power.parse_annotation(text) == (19103, 20773)


def test_annotation_of_under_half_the_pins_fails():
    text = "Annotated 105 pin activities.\nvcd           105\nunannotated 20668\n"
    with pytest.raises(logic_power.PowerError, match="only 105 of 20773"):
        logic_power.parse_annotation(text)


@pytest.mark.parametrize("text", ["Annotated 0 pin activities.\nvcd 0\nunannotated 0\n", "",
                                  "vcd 12\n", "vcd twelve\nunannotated 3\n"])
def test_missing_or_empty_annotation_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_annotation(text)


def flow_tree(root):
    """A stand-in project with the files that the record's digest covers."""
    (root / "rtl").mkdir()
    (root / "flow").mkdir()
    (root / "benches" / "stim").mkdir(parents=True)
    (root / "scripts").mkdir()
    (root / "rtl" / "arrimap_sorter.sv").write_text("module arrimap_sorter; endmodule\n")
    (root / "rtl" / "arrimap_cosim.sv").write_text("module arrimap_cosim; endmodule\n")
    (root / "flow" / "config.mk").write_text("export CORE_UTILIZATION = 50\n")
    (root / "benches" / "stim" / "nyquist.par").write_text("bin = 103\n")
    (root / "scripts" / "logic_power.py").write_text("# power\n")


def test_record_gives_back_its_power(tmp_path):
    flow_tree(tmp_path)
    logic_power.write_record(tmp_path / "record.txt", 1.7652, tmp_path)
    assert logic_power.read_record(tmp_path / "record.txt", tmp_path) == pytest.approx(1.7652)


@pytest.mark.parametrize("changed", ["rtl/arrimap_sorter.sv", "flow/config.mk", "benches/stim/nyquist.par",
                                     "scripts/logic_power.py"])
def test_record_of_other_files_is_refused(tmp_path, changed):
    flow_tree(tmp_path)
    logic_power.write_record(tmp_path / "record.txt", 1.7652, tmp_path)
    with open(tmp_path / changed, "a") as handle:
        handle.write("// changed\n")
    with pytest.raises(logic_power.PowerError, match="make flow"):
        logic_power.read_record(tmp_path / "record.txt", tmp_path)


def test_record_leaves_the_cosim_wrapper_out(tmp_path):
    # The wrapper is not synthesized, so a change to it keeps the record
    flow_tree(tmp_path)
    logic_power.write_record(tmp_path / "record.txt", 2.5, tmp_path)
    (tmp_path / "rtl" / "arrimap_cosim.sv").write_text("module arrimap_cosim; wire w; endmodule\n")
    assert logic_power.read_record(tmp_path / "record.txt", tmp_path) == pytest.approx(2.5)


def test_missing_record_fails(tmp_path):
    flow_tree(tmp_path)
    with pytest.raises(logic_power.PowerError, match="no logic power record"):
        logic_power.read_record(tmp_path / "record.txt", tmp_path)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("logic_power_mw = 1.7652", "logic_power_mw = lots"),
    lambda text: text.replace("logic_power_mw = 1.7652\n", ""),
    lambda text: text.replace("logic_power_mw = 1.7652", "logic_power_mw = -1.7652"),
    lambda text: text + "logic_power_mw = 1.7652\n",
    lambda text: text + "a line of nothing\n",
])
def test_garbled_record_fails(tmp_path, edit):
    flow_tree(tmp_path)
    logic_power.write_record(tmp_path / "record.txt", 1.7652, tmp_path)
    path = tmp_path / "record.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(logic_power.PowerError):
        logic_power.read_record(path, tmp_path)
