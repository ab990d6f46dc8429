"""Verilog writer runs"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "char" / "verilog"
WRITER = ROOT / "char" / "verilog.py"


def write(liberty, out):
    print(f"writing Verilog from {liberty.name}")
    return subprocess.run([sys.executable, str(WRITER), "--liberty", str(liberty), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


def test_output_without_a_function_fails(tmp_path):
    run = write(CASES / "no_function.lib", tmp_path / "verilog")
    assert run.returncode == 1, run.stdout + run.stderr
    assert "FAIL  gbhv__clkbuf_8: output X has no function" in run.stdout.splitlines()
    assert "Traceback" not in run.stderr, run.stderr
    assert not list(tmp_path.glob("**/*.v"))


def test_liberty_without_cells_fails(tmp_path):
    liberty = CASES / "no_cells.lib"
    run = write(liberty, tmp_path / "verilog")
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"FAIL  {liberty} has no cells" in run.stdout.splitlines()
    assert "Traceback" not in run.stderr, run.stderr
    assert not list(tmp_path.glob("**/*.v"))
