"""Numbers read from ngspice run logs, and the spread of cells about their own array's mean."""

import math
import re

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def finite_value(text, line, what="value"):
    """The number in text, read from a log line; one that does not parse or is not finite raises ValueError."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"cannot read the {what} in '{line.strip()}'") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite in '{line.strip()}'")
    return value


def printed(text, names):
    """The named figures that a run printed as name = value; a name missing, unparsed or not finite
    raises ValueError."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = finite_value(match.group(2), line)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    return found


def pooled_sigma(arrays):
    """Pooled sigma of each cell's deviation from its own array's mean, in the input's unit.

    arrays is {array: {cell: value}}. Each array's mean takes one degree of freedom."""
    deviations = []
    for cells in arrays.values():
        if len(cells) < 2:
            raise ValueError("an array has fewer than two cells")
        mean = sum(cells.values()) / len(cells)
        deviations += [value - mean for value in cells.values()]
    return math.sqrt(sum(d * d for d in deviations) / (len(deviations) - len(arrays)))
