import cmath
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_run  # noqa: E402
from stimulus import tone_codes  # noqa: E402

LSB = 2e-3 / 255
RECORD = {"period_s": 10e-9, "lsb_current_a": LSB, "pole_hz": 1.59e9, "rise_delay_s": 0.0,
          "fall_delay_s": 0.0, "dwell_s": 0.0, "dwell_off_s": 0.0}
SENSOR = {"lsb_current_a": LSB, "gain_v_per_a": 45.0e3, "rotation_deg": 0.0, "ramp_v_per_count": 0.534 / 256,
          "vcm_above_vrst_v": 0.2175, "output_cm_v": 0.0, "tia_offset_sigma_v": 0.0,
          "comparator_offset_sigma_v": 0.0, "noise_v": 0.0}


def spectrum(codes, **changes):
    parameters = dict(RECORD, samples=len(codes), **changes)
    parameters.update({f"code_{index}": code for index, code in enumerate(codes)})
    figures = model_run.run_model("record", parameters)
    return [complex(figures[f"re_{bin}"], figures[f"im_{bin}"]) for bin in range(1, len(codes) // 2 + 1)]


def tone(samples, bin, **changes):
    return model_run.run_model("tone", dict(RECORD, samples=samples, bin=bin, **changes))


def reading(**changes):
    parameters = dict(SENSOR, amplitude=0.0, rise_s=0.0, fall_s=0.0, harmonic=0, chop=0)
    parameters.update(changes)
    counts = model_run.run_model("reading", parameters)
    return counts["ip"] - counts["in"], counts["qp"] - counts["qn"]


def chopped(**changes):
    plain = reading(chop=0, **changes)
    swapped = reading(chop=1, **changes)
    return plain[0] - swapped[0], plain[1] - swapped[1]


# EDGE-TRAIN SPECTRUM

def pulse_coefficient(bin, samples, on_samples, current, rise, fall, pole_hz=RECORD["pole_hz"]):
    record = samples * RECORD["period_s"]
    omega = 2 * math.pi * bin / record
    edges = 2 * current * (cmath.exp(-1j * omega * rise) - cmath.exp(-1j * omega * (on_samples * 10e-9 + fall)))
    return edges / (1j * omega) / (1 + 1j * bin / record / pole_hz)


@pytest.mark.parametrize("rise, fall", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_single_cell_pulse_matches_its_fourier_series(rise, fall):
    samples, on_samples = 64, 20
    result = spectrum([16] * on_samples + [0] * (samples - on_samples), rise_delay_s=rise, fall_delay_s=fall)
    for bin in (1, 2, 3, 7, 16, 32):
        expected = pulse_coefficient(bin, samples, on_samples, 16 * LSB, rise, fall)
        assert abs(result[bin - 1] - expected) < 1e-7 * abs(pulse_coefficient(1, samples, on_samples, 16 * LSB, 0, 0))


def test_given_cell_errors_scale_and_shift_its_edges():
    samples, on_samples = 64, 20
    codes = [16] * on_samples + [0] * (samples - on_samples)
    result = spectrum(codes, amplitude_0=0.1, rise_error_0_s=50e-12, fall_error_0_s=-30e-12, amplitude_1=0.5)
    for bin in (1, 9):
        expected = pulse_coefficient(bin, samples, on_samples, 1.1 * 16 * LSB, 50e-12, -30e-12)
        assert abs(result[bin - 1] - expected) < 1e-7 * abs(expected)
    with pytest.raises(model_run.ModelError):
        spectrum(codes, amplitude_19=0.1)


def test_binary_cell_carries_its_own_weight():
    samples, on_samples = 32, 8
    result = spectrum([4] * on_samples + [0] * (samples - on_samples))
    expected = pulse_coefficient(3, samples, on_samples, 4 * LSB, 0, 0)
    assert abs(result[2] - expected) < 1e-7 * abs(expected)


def test_dwell_delays_the_turn_on_by_the_log_of_the_off_time():
    samples, on_samples, dwell = 64, 20, 13.4e-12
    result = spectrum([16] * on_samples + [0] * (samples - on_samples), dwell_s=dwell)
    # 44 samples off before the edge at sample 0
    rise = dwell * math.log2(44 * 10e-9 / 10e-9)
    for bin in (1, 5, 31):
        expected = pulse_coefficient(bin, samples, on_samples, 16 * LSB, rise, 0.0)
        assert abs(result[bin - 1] - expected) < 1e-7 * abs(expected) + 1e-15


def test_dwell_delays_the_turn_off_by_the_log_of_the_on_time():
    samples, on_samples, dwell = 64, 20, 6.4e-12
    result = spectrum([16] * on_samples + [0] * (samples - on_samples), dwell_off_s=dwell)
    # 20 samples on before the edge at sample 20, and the turn-on keeps its delay
    fall = dwell * math.log2(on_samples * 10e-9 / 10e-9)
    for bin in (1, 5, 31):
        expected = pulse_coefficient(bin, samples, on_samples, 16 * LSB, 0.0, fall)
        assert abs(result[bin - 1] - expected) < 1e-7 * abs(expected) + 1e-15


def nrz_sfdr(samples, bin):
    codes = numpy.array(tone_codes(samples, bin), dtype=float)
    power = numpy.abs(numpy.fft.fft(codes)[1:samples // 2 + 1]) ** 2
    bins = numpy.arange(1, samples // 2 + 1)
    power = power * numpy.sinc(bins / samples) ** 2
    fundamental = power[bin - 1]
    others = power.copy()
    others[bin - 1] = 0
    return 10 * math.log10(fundamental / others.max()), int(bins[others.argmax()])


@pytest.mark.parametrize("samples, bin", [(256, 13), (1024, 409)])
def test_ideal_tone_is_the_codes_dft_times_the_hold_sinc(samples, bin):
    expected, spur = nrz_sfdr(samples, bin)
    figures = tone(samples, bin, pole_hz=1e15)
    assert figures["model_sfdr_dbc"] == pytest.approx(expected, abs=1e-3)
    assert figures["model_spur_bin"] == spur


def test_a_delay_of_the_whole_output_changes_no_sfdr():
    early = tone(1024, 409, rise_delay_s=0.0, fall_delay_s=0.0)
    late = tone(1024, 409, rise_delay_s=640e-12, fall_delay_s=640e-12)
    assert late["model_sfdr_dbc"] == pytest.approx(early["model_sfdr_dbc"], abs=1e-6)
    assert late["model_spur_bin"] == early["model_spur_bin"]


def turn_on_amounts(codes):
    """LSB of cell current turned on at each sample, around the record."""
    def cells_on(code):
        return [code >> 4 > slot for slot in range(15)] + [(code >> bit) & 1 == 1 for bit in range(4)]

    weights = [16] * 15 + [1, 2, 4, 8]
    amounts = []
    for index, code in enumerate(codes):
        before, after = cells_on(codes[index - 1]), cells_on(code)
        amounts.append(sum(weight for weight, old, new in zip(weights, before, after) if new and not old))
    return numpy.array(amounts, dtype=float)


@pytest.mark.parametrize("difference", [2e-9, -2e-9])
def test_rise_fall_difference_gives_the_predicted_second_harmonic(difference):
    # Delaying every turn-on by d against every turn-off adds, to first order, d times the turned-on
    # current at each sample (binary carries included) at the second harmonic, against the
    # fundamental of the code steps divided by j*w.
    samples, bin = 1024, 31
    codes = tone_codes(samples, bin)
    turns = numpy.exp(-2j * numpy.pi * numpy.arange(samples) / samples)
    steps = numpy.array(codes, dtype=float) - numpy.roll(numpy.array(codes, dtype=float), 1)
    omega = 2 * math.pi * bin / (samples * 10e-9)
    fundamental = abs(numpy.sum(steps * turns ** bin)) / omega
    second = abs(numpy.sum(turn_on_amounts(codes) * turns ** (2 * bin))) * abs(difference)
    predicted = 20 * math.log10(fundamental / second)
    figures = tone(samples, bin, rise_delay_s=600e-12 + max(difference, 0), fall_delay_s=600e-12 - min(difference, 0))
    assert figures["model_spur_bin"] == 2 * bin
    assert figures["model_sfdr_dbc"] == pytest.approx(predicted, abs=0.1)
    # for a sine the turn-on part is a half-wave rectified cosine, whose second harmonic alone gives
    # 2/(3*pi)*w*d, 2.6 dB under what the carries add here
    assert figures["model_sfdr_dbc"] < -20 * math.log10(2 / (3 * math.pi) * omega * abs(difference))


# SENSOR

def test_amplitude_error_reads_positive_on_i_at_fm():
    in_phase, quadrature = chopped(amplitude=0.01)
    # I_u*a/4 through 45 mV/uA times pi/sqrt(2) is 31.4 mV; the chopped difference doubles it
    assert in_phase == pytest.approx(2 * 31.4e-3 / (0.534 / 256), abs=2)
    assert abs(quadrature) <= 1
    assert chopped(amplitude=-0.01)[0] == pytest.approx(-in_phase, abs=1)


def test_delay_reads_positive_on_q_at_fm():
    in_phase, quadrature = chopped(rise_s=20e-12, fall_s=20e-12)
    # 4*Rf*I_u*fm*delay = 12.55 mV for 20 ps at the ideal gain
    assert quadrature == pytest.approx(2 * 12.55e-3 / (0.534 / 256), abs=2)
    assert abs(in_phase) <= 1
    assert chopped(rise_s=-20e-12, fall_s=-20e-12)[1] == pytest.approx(-quadrature, abs=1)


def test_later_rise_than_fall_reads_positive_on_q_at_2fm():
    in_phase, quadrature = chopped(rise_s=40e-12, fall_s=0.0, harmonic=1)
    assert quadrature == pytest.approx(2 * 12.55e-3 / (0.534 / 256), abs=2)
    assert abs(in_phase) <= 1
    assert chopped(rise_s=0.0, fall_s=40e-12, harmonic=1)[1] == pytest.approx(-quadrature, abs=1)
    # an equal delay of both edges leaves 2fm empty
    assert max(map(abs, chopped(rise_s=20e-12, fall_s=20e-12, harmonic=1))) <= 1


def test_chop_flips_the_signal_and_keeps_the_offset():
    plain = reading(rise_s=20e-12, fall_s=20e-12, output_cm_v=0.02)
    swapped = reading(rise_s=20e-12, fall_s=20e-12, output_cm_v=0.02, chop=1)
    assert plain[1] > 0 > swapped[1]


def test_counts_saturate_at_the_window_edges():
    counts = model_run.run_model("reading", dict(SENSOR, amplitude=0.3, rise_s=0.0, fall_s=0.0, harmonic=0, chop=0))
    assert counts["ip"] == 255 and counts["in"] == 0


def test_sensor_estimates_at_the_typical_gain():
    typical = {"gain_v_per_a": 40.765e3, "rotation_deg": 7.08}
    figures = model_run.run_model("sensor", typical)
    assert 18 < figures["model_skew_ps"] < 22
    assert 0.9 < figures["model_amp_pct"] < 1.1
    halved = model_run.run_model("sensor", dict(typical, gain_v_per_a=40.765e3 / 2))
    assert 8 < halved["model_skew_ps"] < 12
    assert 0.4 < halved["model_amp_pct"] < 0.6


# SORT

def sort(vectors):
    parameters = {f"v_{cell}_{dimension}": vectors.get(cell, (0, 0, 0, 0))[dimension]
                  for cell in range(15) for dimension in range(4)}
    figures = model_run.run_model("sort", parameters)
    return [int(figures[f"rank_{cell}"]) for cell in range(15)]


def ranks_of(order):
    rank = [None] * 15
    for position, cell in enumerate(order):
        rank[cell] = position
    return rank


def test_sort_of_a_linear_amplitude_spread():
    expected = ranks_of([0, 14, 7, 6, 8, 5, 9, 4, 10, 3, 11, 2, 12, 1, 13])
    assert sort({cell: (cell, 0, 0, 0) for cell in range(15)}) == expected
    assert sort({cell: (14 - cell, 0, 0, 0) for cell in range(15)}) == expected


@pytest.mark.parametrize("large, small", [(3, 11), (11, 3)])
def test_sort_starts_with_the_largest_and_then_cancels_it(large, small):
    order = [large, small] + [cell for cell in range(15) if cell not in (large, small)]
    assert sort({large: (10, 0, 0, 0), small: (-4, 0, 0, 0)}) == ranks_of(order)


def test_sort_uses_every_dimension():
    order = [5, 0, 1, 2, 3, 4, 6, 9, 7, 8, 10, 11, 12, 13, 14]
    assert sort({5: (0, 0, 0, 9), 9: (0, 7, 0, 0)}) == ranks_of(order)


# PARAMETER FILES

TONE_TEXT = "".join(f"{name} = {value}\n" for name, value in dict(RECORD, samples=256, bin=13).items())


def test_tone_text_runs():
    figures = model_run.run_text("tone", TONE_TEXT, model_run.FIGURES["tone"])
    assert figures["model_spur_bin"] > 0


@pytest.mark.parametrize("text", [
    TONE_TEXT.replace("bin = 13\n", ""),
    TONE_TEXT + "margin = 3\n",
    TONE_TEXT.replace("bin = 13", "bin = 13x"),
    TONE_TEXT.replace("bin = 13", "bin 13"),
    TONE_TEXT.replace("bin = 13", "bin = 1.2.3"),
    TONE_TEXT.replace("bin = 13", "bin = "),
    TONE_TEXT.replace("bin = 13", "bin = 13.5"),
    TONE_TEXT + "bin = 13\n",
])
def test_garbled_or_missing_parameters_fail(text):
    with pytest.raises(model_run.ModelError):
        model_run.run_text("tone", text, model_run.FIGURES["tone"])


@pytest.mark.parametrize("output", ["model_sfdr_dbc = 61.1\n", "model_sfdr_dbc = 61.1\nmodel_spur_bin = 99\nnoise\n",
                                    "model_sfdr_dbc = nan\nmodel_spur_bin = 99\n",
                                    "model_sfdr_dbc = 61.1\nmodel_sfdr_dbc = 61.1\nmodel_spur_bin = 99\n"])
def test_garbled_model_output_fails(output):
    with pytest.raises(model_run.ModelError):
        model_run.read_figures(output, model_run.FIGURES["tone"])


def test_parameters_must_be_finite_numbers():
    with pytest.raises(model_run.ModelError):
        model_run.parameter_text({"bin": float("nan")})
    with pytest.raises(model_run.ModelError):
        model_run.parameter_text({"bin": "13"})
