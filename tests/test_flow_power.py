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
