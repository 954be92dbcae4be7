"""Merge the parallel unit transistors of an extracted netlist into one instance each, for simulation."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SIZE_KEYS = ("w", "l", "nf")
AREA_KEYS = ("ad", "as", "pd", "ps")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 1.25588k or 0.45, in plain units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, terminals, model, parameters) of a kit transistor instance, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "=" in "".join(words[1:6]) or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"cannot read '{word}' in: {line}")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise MergeError(f"already multiplied: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist with every group of parallel, equal transistors as one instance with m = mult = N,
    and the numbers of transistors before and after.

    A group shares its gate, bulk, model and size, and its drain and source in either order. m sets
    the current and the junctions, whose areas are the group's mean, and mult divides the kit's
    threshold mismatch by sqrt(N), as N separate units would. Every other line is kept as it is.
    """
    output, groups = [], {}
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        try:
            size = tuple(spice_number(parameters.get(key, "1")) for key in SIZE_KEYS)
        except ValueError:
            raise MergeError(f"cannot read the size of {name}") from None
        key = (model, gate, bulk, frozenset((drain, source)), size)
        if key not in groups:
            groups[key] = [name, (drain, gate, source, bulk), model, parameters, []]
            output.append(key)
        groups[key][4].append(parameters)
    lines = []
    for entry in output:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        name, terminals, model, parameters, members = groups[entry]
        count = len(members)
        merged = dict(parameters)
        for key in AREA_KEYS:
            if key in parameters:
                try:
                    merged[key] = f"{sum(spice_number(member[key]) for member in members) / count:.6g}"
                except (KeyError, ValueError):
                    raise MergeError(f"{name}: the group of {count} has no readable {key} on every member") from None
        words = [name, *terminals, model] + [f"{key}={value}" for key, value in merged.items()]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(words))
    before = sum(len(group[4]) for group in groups.values())
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist from the layout extraction")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        source = Path(args.extracted)
        if not source.is_file():
            raise MergeError(f"{source}: no such file")
        text = source.read_text()
        if not re.search(r"^\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
            raise MergeError(f"{source}: no subcircuit in it")
        merged, before, after = merge(text)
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text(merged)
    print(f"{args.merged}: {before} transistors merged into {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
