"""Interpolation study tests"""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import interpolation  # noqa: E402

SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.04]


def plane(slew, load):
    return 0.05 + 0.5 * slew + 3.0 * load


def result(slews, loads, shape=plane, **changes):
    table = [[shape(s, c) for c in loads] for s in slews]
    data = {"cell": "gbhv__inv_1", "slews_ns": slews, "loads_pf": loads}
    for name in interpolation.TABLES:
        data[name] = [row[:] for row in table]
    for name, (i, j, value) in changes.items():
        data[name][i][j] = value
    return data


def test_plane_is_exact():
    print("checking a plane interpolates without error")
    grid = result(SLEWS, LOADS)
    between = result([0.15, 0.3], [0.015, 0.03])
    relative, error, _ = interpolation.worst(grid, between, "cell_rise")
    assert relative == pytest.approx(0, abs=1e-12)
    assert error == pytest.approx(0, abs=1e-12)


def kinked(slew, load):
    """Piecewise linear in each index, with the slope changing at the middle grid point."""
    return (0.05 + float(np.interp(slew, SLEWS, [0.1, 0.3, 0.4]))
            + float(np.interp(load, LOADS, [0.0, 0.1, 0.14])))


def test_first_interval_is_interpolated_not_extrapolated():
    print("checking a point in the first interval of both indices uses that interval")
    grid = result(SLEWS, LOADS, shape=kinked)
    assert interpolation.bilinear(SLEWS, LOADS, grid["cell_rise"], 0.15, 0.015) == \
        pytest.approx(kinked(0.15, 0.015), abs=1e-12)
    relative, error, where = interpolation.worst(grid, result([0.15], [0.015], shape=kinked),
                                                 "cell_rise", "absolute")
    assert where == (0.15, 0.015)
    assert error == pytest.approx(0, abs=1e-12)
    assert relative == pytest.approx(0, abs=1e-12)


def test_point_outside_the_table_fails():
    print("checking a point past the last index fails")
    grid = result(SLEWS, LOADS)
    with pytest.raises(interpolation.InterpolationError, match="outside"):
        interpolation.worst(grid, result([0.5], [0.02]), "cell_fall")


@pytest.mark.parametrize("order", [(1.01, 1.02), (1.02, 1.01)])
def test_worst_picks_the_larger_error_in_either_order(order):
    print(f"checking the larger of two errors is kept, simulated values {order}")
    grid = result(SLEWS, LOADS)
    exact = plane(0.15, 0.015)
    between = result([0.15, 0.3], [0.015], shape=lambda s, c: plane(s, c))
    between["cell_rise"][0][0] = exact * order[0]
    between["cell_rise"][1][0] = plane(0.3, 0.015) * order[1]
    relative, _, where = interpolation.worst(grid, between, "cell_rise")
    expected = 1 - 1 / max(order)
    assert relative == pytest.approx(expected, rel=1e-6)
    assert where == ((0.15, 0.015) if order[0] > order[1] else (0.3, 0.015))


@pytest.mark.parametrize("order", [(1.01, 1.002), (1.002, 1.01)])
def test_absolute_ranking_in_either_order(order):
    print(f"checking the larger absolute error is kept, factors {order}")
    grid = result(SLEWS, LOADS)
    between = result([0.15, 0.3], [0.015])
    small, large = plane(0.15, 0.015), plane(0.3, 0.015)
    between["cell_fall"][0][0] = small * order[0]
    between["cell_fall"][1][0] = large * order[1]
    _, error, where = interpolation.worst(grid, between, "cell_fall", "absolute")
    errors = {(0.15, 0.015): small - small * order[0], (0.3, 0.015): large - large * order[1]}
    expected = max(errors, key=lambda point: abs(errors[point]))
    assert where == expected
    assert error == pytest.approx(errors[expected])


def test_unknown_ranking_fails():
    print("checking an unknown ranking fails")
    with pytest.raises(interpolation.InterpolationError, match="cannot rank"):
        interpolation.worst(result(SLEWS, LOADS), result([0.15], [0.015]), "cell_rise", "largest")


def test_table_that_does_not_fit_its_indices_fails():
    print("checking a garbled table shape fails")
    grid = result(SLEWS, LOADS)
    between = result([0.15, 0.3], [0.015, 0.03])
    between["fall_transition"] = [[0.1]]
    with pytest.raises(interpolation.InterpolationError, match="does not fit"):
        interpolation.worst(grid, between, "fall_transition")


def test_missing_result_fails(tmp_path, capsys):
    print("checking a missing result file fails the run")
    folder = tmp_path / "grid" / "tt_025C_3v30" / "gbhv__inv_1"
    folder.mkdir(parents=True)
    (folder / "result.json").write_text(json.dumps(result(SLEWS, LOADS)))
    code = interpolation.main(["--grid", str(tmp_path / "grid"), "--between", str(tmp_path / "none"),
                               "--corner", "tt_025C_3v30", "gbhv__inv_1"])
    assert code == 1
    assert "FAIL  gbhv__inv_1 at tt_025C_3v30" in capsys.readouterr().out


# damaged grid results

def damage_table(data, folder):
    del data["cell_fall"]
    (folder / "result.json").write_text(json.dumps(data))


def damage_value(data, folder):
    data["rise_transition"][1][2] = "n/a"
    (folder / "result.json").write_text(json.dumps(data))


def damage_file(data, folder):
    (folder / "result.json").write_text(json.dumps(data)[:200])


@pytest.mark.parametrize("damage, message", [
    (damage_table, r"FAIL  gbhv__inv_1: cell_fall: 'cell_fall'$"),
    (damage_value, r"FAIL  gbhv__inv_1: rise_transition: could not convert string to float: 'n/a'$"),
    (damage_file, r"FAIL  gbhv__inv_1 at tt_025C_3v30: .* line 1 column \d+"),
], ids=["missing_table", "word_in_table", "cut_file"])
def test_unreadable_table_fails_the_run(tmp_path, damage, message):
    print(f"checking {damage.__name__} ends the run with a plain error")
    for run, slews, loads in (("grid", SLEWS, LOADS), ("between", [0.15, 0.3], [0.015, 0.03])):
        folder = tmp_path / run / "tt_025C_3v30" / "gbhv__inv_1"
        folder.mkdir(parents=True)
        (folder / "result.json").write_text(json.dumps(result(slews, loads)))
    damage(result(SLEWS, LOADS), tmp_path / "grid" / "tt_025C_3v30" / "gbhv__inv_1")
    run = subprocess.run([sys.executable, str(ROOT / "char" / "interpolation.py"),
                          "--grid", str(tmp_path / "grid"), "--between", str(tmp_path / "between"),
                          "--corner", "tt_025C_3v30", "gbhv__inv_1"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1, run.stdout + run.stderr
    assert re.search(message, run.stdout, re.M), run.stdout
    assert "Traceback" not in run.stderr, run.stderr
