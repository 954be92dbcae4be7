import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sense_bench  # noqa: E402


def run(vq1=0.0, vq2=0.0, qp1=100, qn1=100, qp2=100, qn2=100, span=400.0, sat1=0, sat2=0):
    return {"vq1_mv": vq1, "vq2_mv": vq2, "vi1_mv": 0.0, "vi2_mv": 0.0, "qp1": qp1, "qn1": qn1,
            "ip1": 100, "in1": 100, "sat1": sat1, "qp2": qp2, "qn2": qn2, "ip2": 100, "in2": 100,
            "sat2": sat2, "ramp_span_mv": span}


def log(values):
    return "\n".join(["Circuit: sense", "run simulation interrupted"]
                     + [f"{name} = {value}" for name, value in values.items()])


# KNOWN ANSWERS

def test_skew_difference_and_chopped_counts():
    # A skew that adds 7.4 mV (4 counts) in the first reading and takes it away in the chopped one
    unskewed = run(vq1=-1.0, vq2=3.0, qp1=120, qn1=118, qp2=119, qn2=121)
    skewed = run(vq1=6.4, vq2=-4.4, qp1=122, qn1=116, qp2=117, qn2=123)
    result = sense_bench.figures(unskewed, skewed, scale=0.37)
    assert result["dvq_mv"] == pytest.approx(7.4)
    assert result["skew_ps"] == pytest.approx(20.0)
    assert result["dvq_chopped_mv"] == pytest.approx(7.4)
    assert result["code_dq"] == 8
    assert result["vq_chop_offset_mv"] == pytest.approx(1.0)


def test_negative_skew_reads_negative():
    unskewed = run(vq1=0.0, qp1=120, qn1=120, qp2=120, qn2=120)
    skewed = run(vq1=-7.4, vq2=7.4, qp1=118, qn1=122, qp2=122, qn2=118)
    result = sense_bench.figures(unskewed, skewed, scale=0.37)
    assert result["skew_ps"] == pytest.approx(-20.0)
    assert result["code_dq"] == -8


def test_scale_follows_the_chain_gain():
    assert sense_bench.S_MV_PER_PS == pytest.approx(0.6275 * 40.765 / 45.0)


# WORST OF TWO, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(392.0, 410.0), (410.0, 392.0)])
def test_ramp_span_is_the_smaller(first, second):
    result = sense_bench.figures(run(span=first), run(span=second))
    assert result["ramp_span_mv"] == 392.0


@pytest.mark.parametrize("flags", [(1, 0, 0, 0), (0, 0, 0, 1)])
def test_any_saturated_reading_is_flagged(flags):
    result = sense_bench.figures(run(sat1=flags[0], sat2=flags[1]), run(sat1=flags[2], sat2=flags[3]))
    assert result["saturated"] == 1


# RUN LOGS

def test_read_values_from_a_log():
    values = run(vq1=2.5, qp1=131)
    assert sense_bench.read_values(log(values)) == values


@pytest.mark.parametrize("text", [
    "",
    log({name: value for name, value in run().items() if name != "qn2"}),
    log(run()).replace("qp1 = 100", "qp1 = n/a"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        sense_bench.read_values(text)


# ONE SKEW FROM TWO RUNS

def reading(vq, qp, qn, span, sat=0):
    return {"vq_mv": vq, "vi_mv": 0.5, "qp": qp, "qn": qn, "ip": 90, "in": 91, "sat": sat, "ramp_span_mv": span}


@pytest.mark.parametrize("spans", [(400.0, 392.0), (392.0, 400.0)])
def test_pair_puts_chop_low_first_and_keeps_the_smaller_span(spans):
    values = sense_bench.pair(reading(6.4, 122, 116, spans[0]), reading(-4.4, 117, 123, spans[1], sat=1))
    assert (values["vq1_mv"], values["vq2_mv"]) == (6.4, -4.4)
    assert (values["qp1"], values["qn1"], values["qp2"], values["qn2"]) == (122, 116, 117, 123)
    assert (values["sat1"], values["sat2"]) == (0, 1)
    assert values["ramp_span_mv"] == 392.0
    assert sorted(values) == sorted(sense_bench.VALUES)


def test_reading_missing_from_a_run_fails():
    text = "\n".join(f"{name} = 1" for name in sense_bench.READINGS if name != "qn")
    with pytest.raises(ValueError):
        sense_bench.read_values(text, sense_bench.READINGS)
