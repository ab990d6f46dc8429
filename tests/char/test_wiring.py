"""Wiring resistance study tests"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "char" / "wiring.py"
CORNER = "tt_025C_3v30"

sys.path.insert(0, str(ROOT / "char"))
import wiring  # noqa: E402


def write(folder, cell="gbhv__inv_4", rise=0.2, fall=0.2, slews=(0.2,), loads=(0.08,), **extra):
    """One single-point result, delays and transitions in ns."""
    result = {"slews_ns": list(slews), "loads_pf": list(loads),
              "cell_rise": [[rise]], "cell_fall": [[fall]],
              "rise_transition": [[0.25]], "fall_transition": [[0.2]]}
    result.update(extra)
    path = folder / CORNER / cell / "result.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))
    return path


def run(tmp_path, *cells):
    result = subprocess.run([sys.executable, str(SCRIPT), "--reference", str(tmp_path / "c"),
                             "--rc", str(tmp_path / "rc"), *cells],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    return result


def figures(rise, fall):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": 250.0,
            "fall_transition": 200.0}


@pytest.mark.parametrize("rc_rise, met", [(210.0, True), (210.02, False)])
def test_target_edge(rc_rise, met):
    _, worst, verdict = wiring.compare(figures(200.0, 200.0), figures(rc_rise, 200.0))
    assert worst == "cell_rise"
    assert verdict is met


@pytest.mark.parametrize("reference, rc, worst", [
    (figures(200.0, 200.0), figures(212.0, 204.0), "cell_rise"),
    (figures(200.0, 200.0), figures(204.0, 212.0), "cell_fall"),
])
def test_worse_delay_in_either_order(reference, rc, worst):
    rows, picked, met = wiring.compare(reference, rc)
    assert picked == worst
    assert rows[worst][2] == pytest.approx(6.0)
    assert met is False


@pytest.mark.parametrize("rise, fall, verdict, last", [
    (0.2, 0.2104, "missed, cell_fall +5.20%", "0 of 1 cells meet the target; missed: gbhv__inv_4"),
    (0.2098, 0.201, "| met |", "1 of 1 cells meet the target"),
])
def test_table_gives_each_cell_its_verdict(tmp_path, rise, fall, verdict, last):
    write(tmp_path / "c", rise=0.2, fall=0.2)
    write(tmp_path / "rc", rise=rise, fall=fall)
    result = run(tmp_path, "gbhv__inv_4")
    assert result.returncode == 0
    assert verdict in result.stdout
    assert result.stdout.splitlines()[-1] == last


@pytest.mark.parametrize("damage, says", [
    ("missing", "cannot read"),
    ("not json", "cannot read"),
    ("two points", "holds 2 by 1 points"),
    ("nan", "gives cell_rise"),
    ("two values", "has no single cell_rise value"),
    ("no table", "garbled"),
    ("other load", "the reference at 0.2 ns, 0.08 pF but rc at 0.2 ns, 0.02 pF"),
])
def test_unreadable_result_fails(tmp_path, damage, says):
    write(tmp_path / "c")
    path = write(tmp_path / "rc")
    if damage == "missing":
        path.unlink()
    elif damage == "not json":
        path.write_text("{ cell_rise")
    elif damage == "two points":
        write(tmp_path / "rc", slews=(0.2, 0.5))
    elif damage == "nan":
        write(tmp_path / "rc", rise=float("nan"))
    elif damage == "two values":
        write(tmp_path / "rc", cell_rise=[[0.2, 0.21]])
    elif damage == "no table":
        data = json.loads(path.read_text())
        del data["fall_transition"]
        path.write_text(json.dumps(data))
    elif damage == "other load":
        write(tmp_path / "rc", loads=(0.02,))
    result = run(tmp_path, "gbhv__inv_4")
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL")
    assert says in result.stdout


def test_zero_delay_fails(tmp_path):
    write(tmp_path / "c")
    write(tmp_path / "rc", rise=0.0)
    result = run(tmp_path, "gbhv__inv_4")
    assert result.returncode == 1
    assert "gives cell_rise = 0.0" in result.stdout


def test_delay_just_above_zero_passes(tmp_path):
    # 0.5 ps on both sides
    write(tmp_path / "c", rise=0.0005, fall=0.0005)
    write(tmp_path / "rc", rise=0.0005, fall=0.0005)
    result = run(tmp_path, "gbhv__inv_4")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "1 of 1 cells meet the target"
