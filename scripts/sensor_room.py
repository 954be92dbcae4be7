#!/usr/bin/env python3
import math
import re
import sys

from log_values import finite_value

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)")
I_UNIT = 16 * 2e-3 / 255            # unary cell current (A)
RAMP_SPAN = 0.440                   # ramp rise over 256 counts held by the ramp_window row (V)
BISECTION_RANGE_MV = 128            # the bench searches each comparator offset within this
SIDES = ("ip", "in", "qp", "qn")
NEEDED = ["vrst_v", "rf_ohm"] + [f"side_{side}_v" for side in SIDES] + [f"cmp_{side}_mv" for side in SIDES]


def read_values(log_text):
    values = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        values[match.group(1)] = finite_value(match.group(2), line)
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise ValueError("the run printed no " + ", ".join(missing))
    return values


def volts_per_sigma(rf_ohm):
    """Swing per side of a 3 sigma cell-to-reference error at the ideal gain, per unit of sigma(I)/I.

    The difference of two cells has sigma*sqrt(2), its square-wave fundamental is 2/pi of it, and the
    ideal mixer and TIA give 2*Rf*sqrt(2)/pi differential, half of it per side."""
    return 3 * math.sqrt(2) * I_UNIT * (2 / math.pi) * rf_ohm * math.sqrt(2) / math.pi


def room(values):
    """Figures for the window: each side's trip level, its room to the nearer window edge, and the
    largest sigma(I)/I in percent whose 3 sigma error still fits on every side."""
    if not values["rf_ohm"] > 0:
        raise ValueError("Rf must be positive")
    bottom = values["vrst_v"]
    top = bottom + RAMP_SPAN
    result = {}
    for side in SIDES:
        offset = values[f"cmp_{side}_mv"]
        if abs(offset) >= BISECTION_RANGE_MV - 0.2:
            raise ValueError(f"comparator {side} offset {offset:.2f} mV sits at the edge of the search")
        trip = values[f"side_{side}_v"] + offset / 1e3
        result[f"room_{side}_mv"] = 1e3 * min(trip - bottom, top - trip)
    least = min(result[f"room_{side}_mv"] for side in SIDES)
    result["room_mv"] = least
    result["sigma_room_pct"] = 100 * (least / 1e3) / volts_per_sigma(values["rf_ohm"])
    return result


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: sensor_room.py RUN_LOG")
    try:
        with open(argv[1]) as handle:
            result = room(read_values(handle.read()))
    except (OSError, ValueError) as error:
        sys.exit(f"sensor_room: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
