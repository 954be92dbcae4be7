"""Compare the ramp figures of two 'signoff sim' logs, run at reltol 1e-4 and 1e-5."""

import re
import sys

FIGURES = ("settle_lsb", "inl_lsb", "dnl_lsb")


def figures(text, where):
    found = {}
    for line in text.splitlines():
        if line.startswith("ramp tt:"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                try:
                    found[name] = float(value.rstrip(","))
                except ValueError:
                    raise SystemExit(f"error: {where}: cannot read {name}={value}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"error: {where}: no {', '.join(missing)} on a 'ramp tt:' line")
    return found


def main(paths):
    if len(paths) != 2:
        raise SystemExit("usage: record_tolerance.py LOG_1E-4 LOG_1E-5")
    coarse, fine = (figures(open(path).read(), path) for path in paths)
    lines = ["Ramp bench at tt, schematic, run by 'make tolerance'", "",
             f"{'figure':<12}{'reltol 1e-4':>14}{'reltol 1e-5':>14}{'change':>12}"]
    for name in FIGURES:
        lines.append(f"{name:<12}{coarse[name]:>14.6f}{fine[name]:>14.6f}{fine[name] - coarse[name]:>+12.1e}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
