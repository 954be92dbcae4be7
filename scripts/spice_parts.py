"""Run one testbench deck as several ngspice processes side by side, one for each stimulus part."""

import argparse
import fcntl
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COSIM = "$ROOT/build/rtl/arrimap_cosim.vvp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FAILURE = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small|no such vector|unable to open",
                     re.IGNORECASE | re.MULTILINE)


class PartError(Exception):
    pass


# MACHINE-WIDE BOUND
# signoff runs up to eight benches side by side and a whole-DAC bench runs up to four ngspice processes,
# so over twenty shared the eight cores in CI. Crowding costs CPU time: a 250 ns slice of the sense
# testbench took 143 s alone, 146 to 154 s each as eight copies at once and 177 s each as sixteen.
# Where ARRIMAP_SPICE_SLOTS is FOLDER:N (make check sets N to the core count), every run first takes
# one of N lock files in FOLDER and holds it until it ends, across all benches at once. The lock is the
# kernel's, so a bench that is stopped gives its slots back.
#
# The longest runs go first: a bench that waits leaves a mark with its priority in FOLDER/waiting, and
# no run takes a slot while a live bench of a higher priority waits. Without that, the last sense runs
# of a CI run took their slots after an hour, behind block runs of a few minutes, and ended the run.
SLOTS = "ARRIMAP_SPICE_SLOTS"
# Priorities: a sense run and a half of a tone's record take 16 to 35 CPU minutes, a ramp part about 13,
# a block run of the mapping or sensor_model bench 1 to 7
PRIORITY_LONG, PRIORITY_RAMP, PRIORITY_BLOCK = 2, 1, 0


class Slots:
    """N lock files in one folder; take() gives an open, locked file, or None while all are held or a
    bench of a higher priority waits."""

    def __init__(self, value):
        folder, _, count = value.rpartition(":")
        if not folder or not count.isdigit() or int(count) < 1:
            raise PartError(f"{SLOTS} must be FOLDER:N with N at least 1, not '{value}'")
        self.folder, self.count = Path(folder), int(count)
        self.waiting = self.folder / "waiting"
        try:
            self.waiting.mkdir(parents=True, exist_ok=True)
        except OSError as error:
            raise PartError(f"{SLOTS}: cannot make {folder}: {error}") from error
        self.mark = None

    def wait(self, priority):
        """Leave this bench's mark while it waits for a slot."""
        if self.mark is None:
            self.mark = self.waiting / f"{priority}-{os.getpid()}-{id(self)}"
            self.mark.touch()

    def done_waiting(self):
        if self.mark is not None:
            self.mark.unlink(missing_ok=True)
            self.mark = None

    def outranked(self, priority):
        """Whether a live bench of a higher priority waits; marks of benches that died are removed."""
        for mark in self.waiting.iterdir():
            fields = mark.name.split("-")
            if len(fields) != 3 or not fields[0].isdigit() or not fields[1].isdigit():
                raise PartError(f"{SLOTS}: unknown file {mark}")
            if int(fields[0]) <= priority or mark == self.mark:
                continue
            try:
                os.kill(int(fields[1]), 0)
            except ProcessLookupError:
                mark.unlink(missing_ok=True)
                continue
            except PermissionError:
                pass
            return True
        return False

    def take(self, priority=PRIORITY_BLOCK):
        if self.outranked(priority):
            return None
        for index in range(self.count):
            handle = open(self.folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None


def machine_slots():
    """The machine-wide slots that the environment names, or None where it names none."""
    value = os.environ.get(SLOTS, "")
    return Slots(value) if value else None


def part_deck(deck_text, deck_folder, header, netlist, stimulus):
    """The deck of one part: the sign-off header and cells, the testbench, and the part's stimulus.

    The testbench's includes of cells that the sign-off netlist holds are dropped, and its other
    includes (the levels above the cells among them) are made absolute. ngspice lower-cases the
    d_cosim path and expands no $ROOT, so the logic image is reached through a link in the run folder,
    and an include that names it is copied into the deck with the link's path.
    """
    lines = deck_text.splitlines()
    if not lines:
        raise PartError("the testbench deck is empty")
    cells = set(SUBCKT.findall(Path(netlist).read_text()))
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match and Path(match.group(1)).stem.lower() in cells:
            continue
        if match:
            path = (Path(deck_folder) / match.group(1)).resolve()
            text = path.read_text() if path.is_file() else ""
            if COSIM in text:
                body.extend(text.replace(COSIM, "./cosim.vvp").splitlines())
                continue
            line = f".include {path}"
        body.append(line.replace(COSIM, "./cosim.vvp"))
    # The part comes last, so that its parameters take the place of the testbench's defaults
    if stimulus is not None:
        part = f".include {Path(stimulus).resolve()}"
        ends = [number for number, line in enumerate(body) if line.strip().lower() == ".end"]
        if ends:
            body.insert(ends[-1], part)
        else:
            body.append(part)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def signoff_run():
    """The run folder, model header and cell netlist that signoff gives a command bench; stops the
    script with an error where one is missing."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as name:
        sys.exit(f"error: {name} not set: run this as a sign-off command bench")


def run_parts(deck, stimuli, work, header, netlist, simulator="ngspice", lanes=None, priority=PRIORITY_BLOCK):
    """Run every part in its own folder under work, at most `lanes` at once; fail if any part fails."""
    run_decks([(deck, stimulus, Path(stimulus).stem) for stimulus in stimuli], work, header, netlist, simulator,
              lanes, priority)


def run_decks(jobs, work, header, netlist, simulator="ngspice", lanes=None, priority=PRIORITY_BLOCK):
    """Run each (deck, stimulus or None, folder name) job in work/NAME, at most `lanes` at once (all by
    default) and, where the environment names machine-wide slots, each in a slot of the given priority;
    fail if any fails, and stop the others at the first failure, since none can save the bench."""
    for deck, stimulus, name in jobs:
        if not Path(deck).is_file():
            raise PartError(f"{deck}: no such file")
        if stimulus is not None and not Path(stimulus).is_file():
            raise PartError(f"no such stimulus: {stimulus}")
    slots = machine_slots()
    try:
        run_jobs(jobs, work, header, netlist, simulator, lanes, slots, priority)
    finally:
        if slots:
            slots.done_waiting()


def run_jobs(jobs, work, header, netlist, simulator, lanes, slots, priority):
    waiting = list(jobs)
    running = []
    failed = []
    while waiting or running:
        while waiting and not failed and (lanes is None or len(running) < lanes):
            slot = slots.take(priority) if slots else None
            if slots and slot is None:
                slots.wait(priority)
                break
            if slots:
                # The mark stands only while the bench waits for a slot, not while it waits for a lane
                slots.done_waiting()
            deck, stimulus, name = waiting.pop(0)
            deck = Path(deck)
            folder = Path(work) / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(part_deck(deck.read_text(), deck.parent, header, netlist, stimulus))
            link = folder / "cosim.vvp"
            if not link.exists():
                link.symlink_to(ROOT / "build" / "rtl" / "arrimap_cosim.vvp")
            log = open(folder / "run.log", "w")
            running.append((folder, log, subprocess.Popen([simulator, "-b", "run.sp"], cwd=folder, stdout=log,
                                                          stderr=subprocess.STDOUT), slot))
        if slots and (failed or not waiting):
            slots.done_waiting()
        if not running and (failed or not waiting):
            break
        finished = next((entry for entry in running if entry[2].poll() is not None), None)
        if finished is None:
            time.sleep(0.5)
            continue
        running.remove(finished)
        folder, log, process, slot = finished
        log.close()
        if slot is not None:
            slot.close()
        text = (folder / "run.log").read_text(errors="replace")
        found = FAILURE.search(text)
        if process.returncode != 0 or found:
            reason = f"exit code {process.returncode}" if process.returncode != 0 else f"'{found.group(0).strip()}' in its log"
            failed.append(f"{folder.name} ({reason}, {folder / 'run.log'})")
            for entry in running:
                entry[2].terminate()
    if failed:
        raise PartError("failed parts: " + "; ".join(failed))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the testbench deck, without its stimulus")
    parser.add_argument("stimuli", nargs="+", help="one stimulus include for each part")
    parser.add_argument("--lanes", type=int, help="parts run at once (all by default)")
    parser.add_argument("--priority", type=int, default=PRIORITY_BLOCK, choices=range(3),
                        help="priority for machine-wide slots: 2 long runs, 1 ramp parts, 0 block runs")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        unset = [name for name in names if not os.environ.get(name)]
        if unset:
            raise PartError(f"{', '.join(unset)} not set: run this as a sign-off command bench")
        if args.lanes is not None and args.lanes < 1:
            raise PartError("--lanes must be at least 1")
        run_parts(args.deck, args.stimuli, os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                  os.environ["SIGNOFF_NETLIST"], lanes=args.lanes, priority=args.priority)
    except PartError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
