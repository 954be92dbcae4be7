"""Settling, linearity and spectrum figures of the DAC from ngspice waveforms."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# INPUT FILES

def read_parameters(path):
    """Read the bench's 'name = value' file, every line of which must parse."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    return values


def read_waveform(path, columns):
    """Read a wrdata file (time, value pairs per vector) into time and the value columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(numbers) != 2 * columns or not all(map(math.isfinite, numbers)):
            raise MeasureError(f"{path}:{number}: expected {2 * columns} finite numbers, found {len(numbers)}")
        rows.append(numbers)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [table[:, 2 * column + 1] for column in range(columns)]


def value_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, values)


# STATIC LINEARITY

def endpoint_linearity(levels):
    """INL and DNL in LSB of the endpoint line through the first and last level."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3:
        raise MeasureError("linearity needs at least three codes")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb == 0 or not math.isfinite(lsb):
        raise MeasureError("the endpoints are equal, so the output does not move")
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    dnl = np.diff(levels) / lsb - 1
    return lsb, inl, dnl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


# SETTLING

def settling_error(early, static, lsb):
    """Error of each step at the settling instant against the static level of its code, in LSB."""
    early, static = np.asarray(early, dtype=float), np.asarray(static, dtype=float)
    if early.shape != static.shape:
        raise MeasureError("settled and static levels differ in count")
    return (early - static) / abs(lsb)


# SPECTRUM

def continuous_spectrum(time, values, start, period, count):
    """Fourier coefficients X_1 .. X_{N/2} of the waveform over the coherent record [start, start + N*period].

    The waveform is taken as ngspice gives it, straight lines between its points, and each line is
    integrated exactly, so the hold's sinc, the edges and the images folded into the band are all
    there, as a spectrum analyser sees the output. X_k = (1/T) * integral of v(t) exp(-j 2 pi k (t - start) / T).
    """
    length = period * count
    stop = start + length
    if count < 8:
        raise MeasureError("a record needs at least 8 samples")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the record runs outside the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    slopes = np.diff(levels) / np.diff(points)
    phase = (points - start) / length
    bins = np.arange(1, count // 2 + 1)
    spectrum = np.empty(bins.size, dtype=complex)
    for index, k in enumerate(bins):
        omega = 2 * math.pi * k / length
        turn = np.exp(-2j * math.pi * k * phase)
        # Over a whole record the end terms of the segments telescope to the jump from the last level
        # back to the first, and what is left is the sum of each slope times the change of the phasor.
        ends = 1j * (levels[-1] - levels[0]) / omega
        spectrum[index] = (ends + np.sum(slopes * np.diff(turn)) / omega ** 2) / length
    return spectrum


def sfdr_of_spectrum(spectrum, bin_index):
    """Fundamental over the largest other bin from 1 to N/2, in dB, and that bin.

    spectrum holds bins 1 to N/2 in order."""
    power = np.abs(np.asarray(spectrum)) ** 2
    if not 0 < bin_index <= power.size:
        raise MeasureError(f"bin {bin_index} is not inside a spectrum of {power.size} bins")
    fundamental = power[bin_index - 1]
    if not fundamental > 0:
        raise MeasureError("no fundamental")
    others = power.copy()
    others[bin_index - 1] = -1.0
    spur_index = int(np.argmax(others))
    spur = max(others[spur_index], fundamental * 1e-30)
    return 10 * math.log10(fundamental / spur), spur_index + 1


# BENCH POST STEPS

def ramp_part(data, timing):
    """The codes of one part of the ramp bench and the output sampled after each of their edges."""
    par = read_parameters(timing)
    for name in ("first_code", "codes", "first_edge", "period", "at", "static"):
        if name not in par:
            raise MeasureError(f"{timing} has no {name}")
    if par["static"] not in (0, 1) or par["codes"] < 1:
        raise MeasureError(f"{timing}: static must be 0 or 1 and codes at least 1")
    time, (positive, negative) = read_waveform(data, 2)
    count = int(par["codes"])
    instants = par["first_edge"] + par["period"] * np.arange(count) + par["at"]
    return bool(par["static"]), int(par["first_code"]) + np.arange(count), value_at(time, positive - negative, instants)


def ramp_figures(parts):
    """settle_lsb, inl_lsb and dnl_lsb from the ramp bench's parts, each a (waveform, timing) pair.

    The step parts give every code's value 8 ns after its edge, the static parts its static level.
    Together each kind must cover the codes from 0 up exactly once.
    """
    measured = {False: {}, True: {}}
    for data, timing in parts:
        static, codes, values = ramp_part(data, timing)
        for code, value in zip(codes, values):
            if code in measured[static]:
                raise MeasureError(f"{timing}: code {code} is measured twice")
            measured[static][code] = value
    for static, kind in ((False, "step"), (True, "static")):
        if sorted(measured[static]) != list(range(len(measured[static]))) or len(measured[static]) < 3:
            raise MeasureError(f"the {kind} parts do not cover the codes from 0 up without a gap")
    if len(measured[False]) != len(measured[True]):
        raise MeasureError("the step and static parts cover different codes")
    codes = range(len(measured[False]))
    early = np.array([measured[False][code] for code in codes])
    static = np.array([measured[True][code] for code in codes])
    lsb, inl, dnl = endpoint_linearity(static)
    error = settling_error(early, static, lsb)
    return {"settle_lsb": float(np.max(np.abs(error[1:]))), "settle_code": int(np.argmax(np.abs(error[1:])) + 1),
            "inl_lsb": float(np.max(np.abs(inl))), "dnl_lsb": worst(dnl), "lsb_mv": lsb * 1e3}


def tone_record(parts):
    """The record's spectrum, bins 1 to N/2, and its tone bin, from the (waveform, timing) pair of each
    part of a tone or nyquist run. Each part's measured samples are placed at their place in the record,
    and the parts must cover it once, from sample 0 up."""
    pieces, shape = [], None
    for data, timing in parts:
        par = read_parameters(timing)
        for key in ("first_edge", "period", "samples", "bin", "skip"):
            if key not in par:
                raise MeasureError(f"{timing} has no {key}")
        if shape is None:
            shape = (par["period"], int(par["samples"]), int(par["bin"]))
        elif shape != (par["period"], int(par["samples"]), int(par["bin"])):
            raise MeasureError(f"{timing} belongs to another record")
        first, count = int(par.get("first_sample", 0)), int(par.get("count", par["samples"]))
        time, (positive, negative) = read_waveform(data, 2)
        start = par["first_edge"] + par["skip"] * par["period"]
        stop = start + count * par["period"]
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"{data}: the record runs outside the simulated time")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        levels = np.interp(points, time, positive - negative)
        pieces.append((first, count, points - start + first * par["period"], levels))
    if not pieces:
        raise MeasureError("no part of the record was given")
    period, samples, bin_index = shape
    pieces.sort(key=lambda piece: piece[0])
    expected = 0
    for first, count, _, _ in pieces:
        if first != expected:
            raise MeasureError(f"the parts do not cover the record: sample {expected} is missing or measured twice")
        expected = first + count
    if expected != samples:
        raise MeasureError(f"the parts cover {expected} of the record's {samples} samples")
    # Each later part starts where the one before ends; its first point gives way to the earlier end
    time = np.concatenate([pieces[0][2]] + [piece[2][1:] for piece in pieces[1:]])
    values = np.concatenate([pieces[0][3]] + [piece[3][1:] for piece in pieces[1:]])
    return continuous_spectrum(time, values, 0.0, period, samples), bin_index


def tone_figures(parts):
    """sfdr_dbc and the largest spur's bin of the continuous output over the coherent record."""
    value, spur_bin = sfdr_of_spectrum(*tone_record(parts))
    return {"sfdr_dbc": value, "spur_bin": spur_bin}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["ramp", "tone"])
    parser.add_argument("files", nargs="+", metavar="data timing",
                        help="wrdata file with v(outp) and v(outn), then the stimulus timing file written by "
                             "scripts/stimulus.py, one such pair for each part of the run")
    args = parser.parse_args(argv)
    try:
        if len(args.files) % 2:
            raise MeasureError("give a waveform file and a timing file for each part")
        pairs = list(zip(args.files[::2], args.files[1::2]))
        figures = ramp_figures(pairs) if args.kind == "ramp" else tone_figures(pairs)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
