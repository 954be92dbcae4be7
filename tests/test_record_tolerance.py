import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "record_tolerance.py"


def run(tmp_path, first, second):
    (tmp_path / "a.log").write_text(first)
    (tmp_path / "b.log").write_text(second)
    return subprocess.run([sys.executable, SCRIPT, tmp_path / "a.log", tmp_path / "b.log"], capture_output=True, text=True)


def test_known_change_with_sign(tmp_path):
    done = run(tmp_path, "ramp tt: settle_lsb=0.30, inl_lsb=0.10, dnl_lsb=-0.05\n",
               "noise\nramp tt: settle_lsb=0.25, inl_lsb=0.12, dnl_lsb=-0.05\n")
    assert done.returncode == 0
    rows = {line.split()[0]: line.split() for line in done.stdout.splitlines() if line[:1].isalpha()}
    assert float(rows["settle_lsb"][3]) == -0.05
    assert float(rows["inl_lsb"][3]) == 0.02


def test_missing_figure_fails(tmp_path):
    done = run(tmp_path, "ramp tt: settle_lsb=0.30, inl_lsb=0.10\n", "ramp tt: settle_lsb=0.3, inl_lsb=0.1, dnl_lsb=0.1\n")
    assert done.returncode != 0
    assert "dnl_lsb" in done.stderr


def test_garbled_value_fails(tmp_path):
    done = run(tmp_path, "ramp tt: settle_lsb=abc, inl_lsb=0.10, dnl_lsb=0.1\n", "ramp tt: settle_lsb=0.3, inl_lsb=0.1, dnl_lsb=0.1\n")
    assert done.returncode != 0
