import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_parts as sp  # noqa: E402

DECK = """RC testbench
.include ../cells/arrimap.spice
.include ../cells/arrimap_latch.spice
.include common/supply.inc
vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)
rin in out 1k
cout out 0 1p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrimap_cosim.vvp"]
.tran 0.1n {t_stop}
.control
run
wrdata rc.dat v(out)
.endc
.end
"""


def test_part_deck_orders_header_cells_and_stimulus(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt arrimap_latch D CLK G GB VDDD VSS\n.ends\n")
    text = sp.part_deck(DECK, tmp_path / "benches", "/h/header.spice", netlist, tmp_path / "part.inc")
    lines = text.splitlines()
    assert lines[:3] == ["RC testbench", ".include /h/header.spice", f".include {netlist}"]
    assert lines[-2:] == [f".include {(tmp_path / 'part.inc').resolve()}", ".end"]
    assert "arrimap_latch.spice" not in text
    assert f".include {(tmp_path / 'cells' / 'arrimap.spice').resolve()}" in lines
    assert f".include {(tmp_path / 'benches' / 'common' / 'supply.inc').resolve()}" in lines
    assert 'sim_args=["./cosim.vvp"]' in text


def test_include_naming_the_logic_image_is_copied_in(tmp_path):
    (tmp_path / "common").mkdir()
    (tmp_path / "common" / "logic.inc").write_text(
        '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrimap_cosim.vvp"]\n')
    (tmp_path / "cells.spice").write_text("")
    text = sp.part_deck("title\n.include common/logic.inc\n", tmp_path, "h", tmp_path / "cells.spice", "s")
    assert 'sim_args=["./cosim.vvp"]' in text
    assert "logic.inc" not in text and "$ROOT" not in text


def test_empty_deck_fails(tmp_path):
    with pytest.raises(sp.PartError):
        sp.part_deck("", tmp_path, "h", tmp_path / "n", "s")


def test_missing_environment_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / "part.inc").write_text(".param t_stop=2n\n")
    assert sp.main([str(tmp_path / "deck.sp"), str(tmp_path / "part.inc")]) == 1


def test_missing_stimulus_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DECK)
    with pytest.raises(sp.PartError, match="no such stimulus"):
        sp.run_parts(tmp_path / "deck.sp", [tmp_path / "nothing.inc"], tmp_path / "work", "h", "n")


def write_case(folder, deck):
    (folder / "benches" / "common").mkdir(parents=True)
    (folder / "benches" / "deck.sp").write_text(deck)
    (folder / "benches" / "common" / "supply.inc").write_text("* no supply needed\n")
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    (folder / "cells.spice").write_text(".subckt arrimap_latch D CLK G GB VDDD VSS\n.ends\n")
    for name, stop in (("short", "5n"), ("long", "8n")):
        (folder / f"{name}.inc").write_text(f".param t_stop={stop}\n")
    return [folder / "short.inc", folder / "long.inc"]


def test_every_part_runs_in_its_own_folder(tmp_path):
    deck = DECK.replace('.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrimap_cosim.vvp"]\n', "")
    deck = deck.replace(".include ../cells/arrimap.spice\n", "")
    stimuli = write_case(tmp_path, deck)
    sp.run_parts(tmp_path / "benches" / "deck.sp", stimuli, tmp_path / "work", tmp_path / "header.spice",
                 tmp_path / "cells.spice")
    for name in ("short", "long"):
        assert (tmp_path / "work" / name / "rc.dat").is_file()
    short = (tmp_path / "work" / "short" / "rc.dat").read_text().split()
    long = (tmp_path / "work" / "long" / "rc.dat").read_text().split()
    assert float(short[-2]) == pytest.approx(5e-9) and float(long[-2]) == pytest.approx(8e-9)


def test_a_failing_part_fails_the_run(tmp_path):
    deck = DECK.replace('.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/arrimap_cosim.vvp"]\n', "")
    deck = deck.replace("wrdata rc.dat v(out)", "wrdata rc.dat v(nowhere)")
    stimuli = write_case(tmp_path, deck)
    with pytest.raises(sp.PartError, match="short"):
        sp.run_parts(tmp_path / "benches" / "deck.sp", stimuli, tmp_path / "work", tmp_path / "header.spice",
                     tmp_path / "cells.spice")


def stand_in_case(tmp_path, parts):
    """A stand-in simulator that marks itself running, waits and notes how many runs are marked, and
    a deck with `parts` stimuli."""
    marks = tmp_path / "marks"
    marks.mkdir()
    simulator = tmp_path / "simulator"
    simulator.write_text(f"#!/bin/sh\ntouch {marks}/$$\nsleep 1\nls {marks} | wc -l >> {tmp_path}/counts\n"
                         f"rm -f {marks}/$$\n")
    simulator.chmod(0o755)
    deck, netlist = tmp_path / "deck.sp", tmp_path / "cells.spice"
    deck.write_text("title\n.end\n")
    netlist.write_text("")
    stimuli = []
    for index in range(parts):
        stimulus = tmp_path / f"part{index}.inc"
        stimulus.write_text("* part\n")
        stimuli.append(stimulus)
    return deck, netlist, stimuli, str(simulator)


def test_lanes_bound_the_runs_at_once(tmp_path):
    # Each stand-in run marks itself with a file of its own, so no two runs race on one file
    deck, netlist, stimuli, simulator = stand_in_case(tmp_path, 3)

    def counts():
        values = [int(line) for line in (tmp_path / "counts").read_text().split()]
        (tmp_path / "counts").unlink()
        return values

    sp.run_parts(deck, stimuli, tmp_path / "one", "h", netlist, simulator=simulator, lanes=1)
    assert counts() == [1, 1, 1]
    sp.run_parts(deck, stimuli, tmp_path / "all", "h", netlist, simulator=simulator)
    assert max(counts()) == 3


def test_machine_slots_bound_the_runs_of_every_bench(tmp_path, monkeypatch):
    deck, netlist, stimuli, simulator = stand_in_case(tmp_path, 4)
    monkeypatch.setenv(sp.SLOTS, f"{tmp_path / 'slots'}:2")
    sp.run_parts(deck, stimuli, tmp_path / "two", "h", netlist, simulator=simulator)
    counts = [int(line) for line in (tmp_path / "counts").read_text().split()]
    assert len(counts) == 4 and max(counts) == 2
    (tmp_path / "counts").unlink()
    # Another bench holds one of the two slots, so this one runs its parts one at a time
    held = sp.Slots(f"{tmp_path / 'slots'}:2").take()
    assert held is not None
    sp.run_parts(deck, stimuli, tmp_path / "one", "h", netlist, simulator=simulator)
    counts = [int(line) for line in (tmp_path / "counts").read_text().split()]
    assert counts == [1, 1, 1, 1]
    held.close()


def test_slots_are_given_back_after_a_run(tmp_path, monkeypatch):
    deck, netlist, stimuli, simulator = stand_in_case(tmp_path, 1)
    monkeypatch.setenv(sp.SLOTS, f"{tmp_path / 'slots'}:1")
    sp.run_parts(deck, stimuli, tmp_path / "work", "h", netlist, simulator=simulator)
    taken = sp.Slots(f"{tmp_path / 'slots'}:1").take()
    assert taken is not None
    taken.close()


@pytest.mark.parametrize("value", ["nowhere", "slots:0", "slots:two", ":4", "slots:"])
def test_garbled_slot_setting_fails(tmp_path, monkeypatch, value):
    deck, netlist, stimuli, simulator = stand_in_case(tmp_path, 1)
    monkeypatch.setenv(sp.SLOTS, value)
    with pytest.raises(sp.PartError, match=sp.SLOTS):
        sp.run_parts(deck, stimuli, tmp_path / "work", "h", netlist, simulator=simulator)
    assert not (tmp_path / "counts").exists()


def test_a_waiting_bench_of_higher_priority_goes_first(tmp_path):
    slots = sp.Slots(f"{tmp_path / 'slots'}:2")
    # A live bench (this test's own process) waits at priority 2
    (tmp_path / "slots" / "waiting" / f"2-{os.getpid()}-1").touch()
    assert slots.take(sp.PRIORITY_BLOCK) is None
    assert slots.take(sp.PRIORITY_RAMP) is None
    taken = slots.take(sp.PRIORITY_LONG)
    assert taken is not None
    taken.close()


def test_a_lower_priority_waiter_does_not_hold_up_a_higher_one(tmp_path):
    slots = sp.Slots(f"{tmp_path / 'slots'}:1")
    (tmp_path / "slots" / "waiting" / f"0-{os.getpid()}-1").touch()
    taken = slots.take(sp.PRIORITY_RAMP)
    assert taken is not None
    taken.close()


def test_the_mark_of_a_bench_that_died_is_removed(tmp_path):
    child = subprocess.Popen(["true"])
    child.wait()
    slots = sp.Slots(f"{tmp_path / 'slots'}:1")
    mark = tmp_path / "slots" / "waiting" / f"2-{child.pid}-1"
    mark.touch()
    taken = slots.take(sp.PRIORITY_BLOCK)
    assert taken is not None and not mark.exists()
    taken.close()


def test_unknown_file_among_the_marks_fails(tmp_path):
    slots = sp.Slots(f"{tmp_path / 'slots'}:1")
    (tmp_path / "slots" / "waiting" / "notes.txt").touch()
    with pytest.raises(sp.PartError, match="unknown file"):
        slots.take()


def test_a_bench_that_waited_leaves_no_mark(tmp_path, monkeypatch):
    deck, netlist, stimuli, simulator = stand_in_case(tmp_path, 3)
    monkeypatch.setenv(sp.SLOTS, f"{tmp_path / 'slots'}:1")
    sp.run_parts(deck, stimuli, tmp_path / "work", "h", netlist, simulator=simulator, priority=sp.PRIORITY_LONG)
    assert [int(line) for line in (tmp_path / "counts").read_text().split()] == [1, 1, 1]
    assert list((tmp_path / "slots" / "waiting").iterdir()) == []


def test_a_bench_that_has_its_slot_leaves_no_mark_while_it_runs(tmp_path, monkeypatch):
    # A bench that waited once for a slot, and then waits only for its own lane, must not hold back
    # benches of a lower priority while its parts run
    deck, netlist, stimuli, _ = stand_in_case(tmp_path, 2)
    lister = tmp_path / "lister"
    lister.write_text(f"#!/bin/sh\nls {tmp_path}/slots/waiting >> {tmp_path}/seen\necho run >> {tmp_path}/seen\n"
                      "sleep 0.2\n")
    lister.chmod(0o755)
    monkeypatch.setenv(sp.SLOTS, f"{tmp_path / 'slots'}:1")
    held = sp.Slots(f"{tmp_path / 'slots'}:1").take()
    release = threading.Timer(1.0, held.close)
    release.start()
    sp.run_parts(deck, stimuli, tmp_path / "work", "h", netlist, simulator=str(lister), lanes=1,
                 priority=sp.PRIORITY_RAMP)
    release.join()
    assert (tmp_path / "seen").read_text().split() == ["run", "run"]
