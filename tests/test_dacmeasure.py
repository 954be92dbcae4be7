import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dacmeasure as dm  # noqa: E402


# LINEARITY

def test_endpoint_inl_of_a_known_bow():
    codes = np.arange(256)
    levels = 0.5e-3 * (codes + 0.3 * np.sin(math.pi * codes / 255))
    lsb, inl, dnl = dm.endpoint_linearity(levels)
    assert lsb == pytest.approx(0.5e-3, rel=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0.3, abs=1e-3)
    assert inl[128] > 0


def test_dnl_sign_and_size():
    levels = np.arange(16, dtype=float)
    levels[8:] += 0.5
    levels[12:] -= 0.5
    lsb, inl, dnl = dm.endpoint_linearity(levels)
    assert lsb == pytest.approx(1.0)
    assert dnl[7] == pytest.approx(0.5)
    assert dnl[11] == pytest.approx(-0.5)


def test_worst_keeps_sign_in_both_orders():
    assert dm.worst([0.2, -0.5, 0.1]) == -0.5
    assert dm.worst([-0.2, 0.5, 0.1]) == 0.5


def test_flat_output_fails():
    with pytest.raises(dm.MeasureError):
        dm.endpoint_linearity(np.ones(10))


# SETTLING

def write_ramp(folder, tau_of_code, codes=16, period=10e-9, hold_period=40e-9, lsb=1e-3):
    """A ramp whose step into code k settles exponentially with tau_of_code(k), then a long-hold pass."""
    first, hold_start = 20e-9, 20e-9 + codes * period + 20e-9
    time = np.arange(0, hold_start + codes * hold_period + 10e-9, 20e-12)
    output = np.zeros_like(time)
    for code in range(1, codes):
        start, end = first + code * period, first + (code + 1) * period
        inside = (time >= start) & (time < end)
        output[inside] = lsb * (code - np.exp(-(time[inside] - start) / tau_of_code(code)))
    output[time >= first + codes * period] = lsb * (codes - 1)
    for code in range(codes):
        inside = (time >= hold_start + code * hold_period) & (time < hold_start + (code + 1) * hold_period)
        output[inside] = lsb * code
    columns = np.column_stack([time, output / 2 + 1.7, time, -output / 2 + 1.7])
    np.savetxt(folder / "ramp.dat", columns)
    write_part(folder / "step.par", 0, codes, first, period, 8e-9, 0)
    write_part(folder / "hold.par", 0, codes, hold_start, hold_period, hold_period - 10e-9, 1)
    return [(folder / "ramp.dat", folder / "step.par"), (folder / "ramp.dat", folder / "hold.par")]


def write_part(path, first_code, codes, first_edge, period, at, static):
    path.write_text(f"first_code = {first_code}\ncodes = {codes}\nfirst_edge = {first_edge}\nperiod = {period}\n"
                    f"at = {at}\nstatic = {static}\n")


def test_settling_known_answer(tmp_path):
    figures = dm.ramp_figures(write_ramp(tmp_path, lambda code: 2e-9))
    assert figures["settle_lsb"] == pytest.approx(math.exp(-4), rel=0.02)
    assert figures["inl_lsb"] < 1e-6
    assert figures["lsb_mv"] == pytest.approx(1.0, rel=1e-6)


def test_settling_picks_the_slow_step_in_both_orders(tmp_path):
    first = dm.ramp_figures(write_ramp(tmp_path, lambda code: 4e-9 if code == 3 else 1e-9))
    second = dm.ramp_figures(write_ramp(tmp_path, lambda code: 4e-9 if code == 12 else 1e-9))
    assert first["settle_lsb"] == pytest.approx(math.exp(-2), rel=0.02)
    assert second["settle_lsb"] == pytest.approx(math.exp(-2), rel=0.02)
    assert (first["settle_code"], second["settle_code"]) == (3, 12)


def test_settling_is_judged_against_the_static_level():
    early = np.array([1.0, 2.0, 3.8])
    static = np.array([1.0, 2.0, 3.0])
    assert dm.settling_error(early, static, 1.0)[2] == pytest.approx(0.8)
    assert dm.settling_error(early, static, 2.0)[2] == pytest.approx(0.4)


# SPECTRUM

PERIOD, COUNT = 10e-9, 256


def smooth_record(function, step=0.05e-9):
    """A waveform sampled finely enough that straight lines follow it, over a little more than a record."""
    time = np.arange(-PERIOD, (COUNT + 1) * PERIOD, step)
    return time, function(time / (COUNT * PERIOD))


def continuous_sfdr(function, fundamental):
    time, values = smooth_record(function)
    return dm.sfdr_of_spectrum(dm.continuous_spectrum(time, values, 0.0, PERIOD, COUNT), fundamental)


def test_sfdr_of_a_known_spur():
    tone = lambda x: np.sin(2 * math.pi * 13 * x)
    one = continuous_sfdr(lambda x: tone(x) + 1e-3 * np.sin(2 * math.pi * 39 * x), 13)
    two = continuous_sfdr(lambda x: tone(x) + 2e-3 * np.cos(2 * math.pi * 39 * x), 13)
    assert one == (pytest.approx(60, abs=0.01), 39)
    assert two == (pytest.approx(53.98, abs=0.01), 39)


def test_sfdr_picks_the_larger_spur_in_both_orders():
    tone = lambda x: np.sin(2 * math.pi * 103 * x)
    one = continuous_sfdr(lambda x: tone(x) + 1e-3 * np.sin(2 * math.pi * 50 * x) + 1e-2 * np.sin(2 * math.pi * 77 * x), 103)
    two = continuous_sfdr(lambda x: tone(x) + 1e-2 * np.sin(2 * math.pi * 50 * x) + 1e-3 * np.sin(2 * math.pi * 77 * x), 103)
    assert one == (pytest.approx(40, abs=0.01), 77)
    assert two == (pytest.approx(40, abs=0.01), 50)


def test_sfdr_rejects_a_bin_outside_the_record():
    with pytest.raises(dm.MeasureError):
        dm.sfdr_of_spectrum(np.ones(128), 200)


def held_tone(delay, edge):
    """The 8-bit 40 MHz tone of the nyquist bench held for each sample, with straight edges of `edge`
    seconds starting `delay` after each sample instant, and the codes of the record."""
    n = np.arange(COUNT)
    codes = np.clip(np.floor(127.5 + 127.5 * np.sin(2 * math.pi * 103 * n / COUNT) + 0.5), 0, 255)
    time, values = [], []
    for sample in range(-1, COUNT + 1):
        start = sample * PERIOD + delay
        time += [start, start + edge]
        values += [codes[(sample - 1) % COUNT], codes[sample % COUNT]]
    return np.array(time), 1e-5 * np.array(values), codes


def test_sfdr_of_a_held_tone_with_edges_and_a_delay():
    # The spectrum of the held record is the codes' DFT times the hold's sinc and the edge's sinc; the
    # delay turns only the phase.
    delay, edge = 0.45e-9, 0.1e-9
    time, values, codes = held_tone(delay, edge)
    measured, spur = dm.sfdr_of_spectrum(dm.continuous_spectrum(time, values, 0.0, PERIOD, COUNT), 103)
    k = np.arange(1, COUNT // 2 + 1)
    expected = np.abs(np.fft.fft(codes)[k]) * np.abs(np.sinc(k / COUNT) * np.sinc(k * edge / (COUNT * PERIOD)))
    power = expected ** 2
    others = np.delete(power, 102)
    assert measured == pytest.approx(10 * math.log10(power[102] / others.max()), abs=0.01)
    assert spur == int(k[np.argmax(np.where(k == 103, 0, power))])

    # Means over each clock period drop the hold's sinc and read the same record about 2 dB high.
    fine = np.linspace(0, COUNT * PERIOD, COUNT * 400 + 1)
    level = np.interp(fine, time, values)
    averages = level[:-1].reshape(COUNT, 400).mean(axis=1)
    spectrum = np.fft.rfft(averages)[1:COUNT // 2 + 1]
    assert dm.sfdr_of_spectrum(spectrum, 103)[0] - measured > 1.0


def test_a_delay_moves_no_sfdr():
    early = held_tone(0.1e-9, 0.1e-9)
    late = held_tone(0.6e-9, 0.1e-9)
    first = dm.sfdr_of_spectrum(dm.continuous_spectrum(early[0], early[1], 0.0, PERIOD, COUNT), 103)
    second = dm.sfdr_of_spectrum(dm.continuous_spectrum(late[0], late[1], 0.0, PERIOD, COUNT), 103)
    assert first[0] == pytest.approx(second[0], abs=1e-6)
    assert first[1] == second[1]


def write_tone_part(folder, name, delay, edge, first, count, lead=16):
    """One part of the held tone as a run of its own: `lead` samples before its first measured one."""
    time, values, codes = held_tone(delay, edge)
    shift = (first - lead) * PERIOD
    keep = (time >= shift - PERIOD) & (time <= shift + (lead + count + 1) * PERIOD)
    local = time[keep] - shift + 100e-9
    local = np.concatenate([[0.0], local])
    levels = np.concatenate([[values[keep][0]], values[keep]])
    np.savetxt(folder / f"{name}.dat", np.column_stack([local, levels / 2 + 1.7, local, -levels / 2 + 1.7]))
    (folder / f"{name}.par").write_text(f"first_edge = 100e-9\nperiod = {PERIOD}\nsamples = {COUNT}\nbin = 103\n"
                                        f"skip = {lead}\nfirst_sample = {first}\ncount = {count}\n")
    return folder / f"{name}.dat", folder / f"{name}.par"


def test_a_record_in_two_parts_reads_as_one(tmp_path):
    whole = dm.tone_figures([write_tone_part(tmp_path, "whole", 0.45e-9, 0.1e-9, 0, COUNT)])
    lower = write_tone_part(tmp_path, "lower", 0.45e-9, 0.1e-9, 0, COUNT // 2)
    upper = write_tone_part(tmp_path, "upper", 0.45e-9, 0.1e-9, COUNT // 2, COUNT // 2)
    for parts in ([lower, upper], [upper, lower]):
        split = dm.tone_figures(parts)
        assert split["sfdr_dbc"] == pytest.approx(whole["sfdr_dbc"], abs=1e-6)
        assert split["spur_bin"] == whole["spur_bin"]


def test_parts_that_miss_or_repeat_samples_fail(tmp_path):
    lower = write_tone_part(tmp_path, "lower", 0.45e-9, 0.1e-9, 0, COUNT // 2)
    upper = write_tone_part(tmp_path, "upper", 0.45e-9, 0.1e-9, COUNT // 2, COUNT // 2)
    with pytest.raises(dm.MeasureError):
        dm.tone_figures([lower])
    with pytest.raises(dm.MeasureError):
        dm.tone_figures([lower, lower, upper])
    other = tmp_path / "other.par"
    other.write_text(upper[1].read_text().replace("bin = 103", "bin = 13"))
    with pytest.raises(dm.MeasureError):
        dm.tone_figures([lower, (upper[0], other)])


def test_record_outside_the_run_fails():
    time, values, codes = held_tone(0.45e-9, 0.1e-9)
    with pytest.raises(dm.MeasureError):
        dm.continuous_spectrum(time, values, 5 * PERIOD, PERIOD, COUNT)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    parts = [(tmp_path / "ramp.dat", tmp_path / "step.par"), (tmp_path / "ramp.dat", tmp_path / "hold.par")]
    with pytest.raises(dm.MeasureError):
        dm.ramp_figures(parts)
    assert dm.main(["ramp"] + [str(name) for pair in parts for name in pair]) == 1


def test_odd_file_list_fails(tmp_path):
    parts = write_ramp(tmp_path, lambda code: 1e-9)
    assert dm.main(["ramp", str(parts[0][0]), str(parts[0][1]), str(parts[1][0])]) == 1


def test_garbled_waveform_fails(tmp_path):
    parts = write_ramp(tmp_path, lambda code: 1e-9)
    with open(tmp_path / "ramp.dat", "a") as handle:
        handle.write("1e-6 nan 1e-6\n")
    with pytest.raises(dm.MeasureError):
        dm.ramp_figures(parts)


def test_garbled_parameters_fail(tmp_path):
    parts = write_ramp(tmp_path, lambda code: 1e-9)
    (tmp_path / "step.par").write_text("first_code = 0\nperiod 1e-8\n")
    with pytest.raises(dm.MeasureError):
        dm.ramp_figures(parts)


# RAMP PARTS

def test_parts_split_in_two_give_the_same_figures(tmp_path):
    whole = dm.ramp_figures(write_ramp(tmp_path, lambda code: 4e-9 if code == 9 else 1e-9))
    first, hold_start = 20e-9, 20e-9 + 16 * 10e-9 + 20e-9
    write_part(tmp_path / "step_low.par", 0, 8, first, 10e-9, 8e-9, 0)
    write_part(tmp_path / "step_high.par", 8, 8, first + 8 * 10e-9, 10e-9, 8e-9, 0)
    write_part(tmp_path / "hold_low.par", 0, 8, hold_start, 40e-9, 30e-9, 1)
    write_part(tmp_path / "hold_high.par", 8, 8, hold_start + 8 * 40e-9, 40e-9, 30e-9, 1)
    data = tmp_path / "ramp.dat"
    split = dm.ramp_figures([(data, tmp_path / name) for name in
                             ("hold_high.par", "step_low.par", "hold_low.par", "step_high.par")])
    assert split == pytest.approx(whole)
    assert split["settle_code"] == 9


def test_code_measured_twice_fails(tmp_path):
    parts = write_ramp(tmp_path, lambda code: 1e-9)
    with pytest.raises(dm.MeasureError, match="twice"):
        dm.ramp_figures(parts + [parts[0]])


def test_gap_in_the_codes_fails(tmp_path):
    parts = write_ramp(tmp_path, lambda code: 1e-9)
    write_part(tmp_path / "step.par", 1, 15, 30e-9, 10e-9, 8e-9, 0)
    with pytest.raises(dm.MeasureError, match="gap"):
        dm.ramp_figures(parts)


def test_static_part_missing_fails(tmp_path):
    parts = write_ramp(tmp_path, lambda code: 1e-9)
    with pytest.raises(dm.MeasureError):
        dm.ramp_figures(parts[:1])


def test_tone_cli_prints_the_figure(tmp_path, capsys):
    period, count, fundamental = 10e-9, 256, 13
    time = np.arange(0, (count + 4) * period, 0.5e-9)
    sample = np.floor(time / period)
    values = 1e-3 * np.sin(2 * math.pi * fundamental * sample / count)
    np.savetxt(tmp_path / "tone.dat", np.column_stack([time, values, time, -values]))
    (tmp_path / "tone.par").write_text(f"first_edge = 0\nperiod = {period}\nsamples = {count}\nbin = {fundamental}\nskip = 1\n")
    assert dm.main(["tone", str(tmp_path / "tone.dat"), str(tmp_path / "tone.par")]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("sfdr_dbc = ")
    assert float(printed.splitlines()[0].split("=")[1]) > 100
    assert 1 <= int(printed.splitlines()[1].split("= ")[1]) <= 128
