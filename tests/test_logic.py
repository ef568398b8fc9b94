# ------------------------------------------------------------------------------
# test_logic.py  logic benches and the d_cosim wrapper
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SMOKE = ROOT / "tests/logic/cosim_smoke.sp"
FAULTS = ("logic_inverted_decision.patch", "logic_no_restart.patch")
LIBRARY = "build/logic/uvov_ctrl_cosim.so"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def figures(text, names):
    """Return the named figures printed in text, or raise if one is missing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("figures not printed: " + ", ".join(missing))
    return found


def run(command, cwd=ROOT, timeout=600):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                          timeout=timeout)


def build_library():
    result = run(["make", "logic-lib"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / LIBRARY).is_file()


def run_smoke(deck_text, tmp_path):
    # The deck names the library relative to the project root, so the copy
    # is run from there.
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(deck_text)
    return run(["ngspice", "-b", str(deck)])


SMOKE_FIGURES = ("reset_code", "ready_cycles", "final_code", "final_cal", "final_hold")

# ------------------------------------------------------------------------------
# d_cosim smoke test
# ------------------------------------------------------------------------------

# Edge code 128 is above every code, so det stays 0 and the search ends at
# code 118, the highest it reaches. Edge code 0 keeps det high, and the
# search ends at code 15, the lowest.
@pytest.mark.parametrize("edge, expected", [(44, 43), (128, 118), (0, 15)])
def test_cosim_smoke(edge, expected, tmp_path):
    build_library()
    text = SMOKE.read_text()
    assert ".param edge = 44" in text
    result = run_smoke(text.replace(".param edge = 44", f".param edge = {edge}"), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failed to load" not in result.stdout + result.stderr
    found = figures(result.stdout, SMOKE_FIGURES)
    assert found["reset_code"] == 64
    assert found["ready_cycles"] == 24
    assert found["final_code"] == expected
    assert found["final_cal"] == 0
    assert found["final_hold"] == 0


def test_cosim_smoke_missing_library(tmp_path):
    text = SMOKE.read_text()
    assert LIBRARY in text
    result = run_smoke(text.replace(LIBRARY, "build/logic/missing.so"), tmp_path)
    assert result.returncode != 0
    with pytest.raises(ValueError):
        figures(result.stdout, SMOKE_FIGURES)

# ------------------------------------------------------------------------------
# Logic bench and reset test
# ------------------------------------------------------------------------------


def test_logic_bench():
    result = run(["make", "logic"])
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout, ("checks", "errors"))
    assert found["checks"] >= 128
    assert found["errors"] == 0


def test_reset():
    result = run(["make", "reset"])
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout, ("checks", "unknown_outputs"))
    assert found["checks"] > 0
    assert found["unknown_outputs"] == 0


def test_logic_bench_missing_source(tmp_path):
    result = run(["make", "logic", f"BUILD={tmp_path}", "LOGIC_TB=tb/missing.sv"])
    assert result.returncode != 0
    with pytest.raises(ValueError):
        figures(result.stdout, ("checks", "errors"))


def test_garbled_output_rejected():
    with pytest.raises(ValueError):
        figures("checks = 3864\nerrors: none\n", ("checks", "errors"))

# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_found(fault, tmp_path):
    tree = tmp_path / "tree"
    tree.mkdir()
    shutil.copy(ROOT / "Makefile", tree)
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    shutil.copytree(ROOT / "tb", tree / "tb")
    with (ROOT / "tests/faults" / fault).open() as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=tree, stdin=patch,
                                 capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run(["make", "logic"], cwd=tree)
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout, ("checks", "errors"))
    assert found["checks"] >= 128
    assert found["errors"] > 0
