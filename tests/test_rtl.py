import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def tools():
    missing = [name for name in ("iverilog", "vvp") if shutil.which(name) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is needed for the RTL checks: {', '.join(missing)} not found")


def run_bench(sources, top, workdir):
    tools()
    image = workdir / f"{top}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCHES), "-s", top, "-o", str(image)] + [str(s) for s in sources],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def summary(output):
    counts = [SUMMARY.match(line.strip()) for line in output.splitlines()]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise ValueError(f"expected one summary line, found {len(counts)}")
    return int(counts[0].group(1)), int(counts[0].group(2))


# SUMMARY PARSER

@pytest.mark.parametrize("text, expected", [
    ("FAIL x\n12 passed, 0 failed\n", (12, 0)),
    ("3 passed, 2 failed\n", (3, 2)),
])
def test_summary_reads_counts(text, expected):
    assert summary(text) == expected


@pytest.mark.parametrize("text", [
    "",
    "all good\n",
    "12 passed\n",
    "1 passed, 0 failed\n1 passed, 0 failed\n",
])
def test_summary_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        summary(text)


# SELF-CHECKING BENCHES

@pytest.mark.parametrize("bench, sources", [
    ("tb_decoder", ["arrimap_decoder.sv"]),
    ("tb_sense", ["arrimap_sense.sv"]),
    ("tb_sorter", ["arrimap_sorter.sv"]),
])
def test_bench(bench, sources, tmp_path):
    output = run_bench([BENCHES / f"{bench}.sv"] + [RTL / s for s in sources], bench, tmp_path)
    passed, failed = summary(output)
    assert failed == 0, output
    assert passed > 0, output


# RESET

def test_reset_leaves_no_unknown_output(tmp_path):
    modules = ("decoder", "sense", "control", "sorter", "logic", "cosim")
    sources = [BENCHES / "tb_reset.sv"] + [RTL / f"arrimap_{name}.sv" for name in modules]
    output = run_bench(sources, "tb_reset", tmp_path)
    found = re.search(r"^unknowns = (\d+)$", output, re.M)
    assert found, output
    assert int(found.group(1)) == 0, output
