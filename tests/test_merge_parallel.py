import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_parallel as mp  # noqa: E402

NETLIST = """* extracted
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.45 l=0.7
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.5 ps=5 w=0.45 l=0.7
X2 A G B VSS sky130_fd_pr__nfet_01v8
+ ad=0.3 pd=3 as=1.0k ps=4 w=0.45 l=0.7
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.9 l=0.7
X4 A B G VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.45 l=0.7
C0 A VSS 1.5f
.ends
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_instance_with_mult():
    text, before, after = mp.merge(NETLIST)
    merged = instances(text)
    assert (before, after) == (5, 3)
    first = merged[0]
    assert first[:6] == ["X0", "A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "m=3" in first and "mult=3" in first
    assert "ad=0.2" in first and "pd=2" in first
    assert "as=333.6" in first          # mean of 0.3, 0.5 and 1000 keeps the total junction
    assert "C0 A VSS 1.5f" in text and text.rstrip().endswith(".ends")


def test_other_size_or_gate_is_kept_apart():
    merged = instances(mp.merge(NETLIST)[0])
    assert [words[0] for words in merged] == ["X0", "X3", "X4"]
    assert not any(word.startswith("m=") for words in merged[1:] for word in words)


def test_spice_suffixes():
    assert mp.spice_number("1.25588k") == pytest.approx(1255.88)
    assert mp.spice_number("2meg") == pytest.approx(2e6)
    assert mp.spice_number("3f") == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        mp.spice_number("1.2x")


def test_already_multiplied_device_fails():
    with pytest.raises(mp.MergeError):
        mp.merge(NETLIST.replace("w=0.9 l=0.7", "w=0.9 l=0.7 m=2"))


def test_garbled_parameter_fails():
    with pytest.raises(mp.MergeError):
        mp.merge(NETLIST.replace("ad=0.1 pd=1 as=0.1 ps=1 w=0.9", "ad=0.1 pd=1 as ps=1 w=0.9"))


def test_missing_or_empty_input_fails(tmp_path):
    assert mp.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert mp.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    (tmp_path / "in.spice").write_text(NETLIST)
    assert mp.main([str(tmp_path / "in.spice"), str(tmp_path / "out" / "merged.spice")]) == 0
    assert "5 transistors merged into 3 instances" in capsys.readouterr().out
    assert len(instances((tmp_path / "out" / "merged.spice").read_text())) == 3
