"""Characterisation cross-check tests"""

import json
import math
import shlex
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "crosscheck"
sys.path.insert(0, str(ROOT / "char"))

import crosscheck  # noqa: E402
from crosscheck import CrossError, compare  # noqa: E402

KIT = ROOT / "tests" / "fixtures" / "crosscheck" / "kit"
STANDIN = f"{shlex.quote(sys.executable)} {shlex.quote(str(CASES / 'ngspice_standin.py'))}"
LIBERTY = Path("lib") / "gbhv__tt_025C_3v30.lib"
RESULT = Path("char") / "tt_025C_3v30" / "gbhv__inv_1" / "result.json"
FACTOR = crosscheck.HAND_FACTOR
BOUND = crosscheck.DELAY_BOUND_NS

# clkbuf_8 at 0.2 ns and 0.4 pF in the case Liberty
RISE, FALL = 0.687013, 0.737198

# hand values of the case inv_1, worked out from the case kit's numbers
EPSILON_0 = 8.8541878128e-12
COX_N, COX_P = 3.9 * EPSILON_0 / 1.16e-8, 3.9 * EPSILON_0 / 1.175e-8
HAND_INPUT_PF = (COX_N * 0.75e-6 * 0.5e-6 + COX_P * 1.5e-6 * 0.5e-6 + 2e-16) * 1e12
PSD = 0.0007408 / 7.3802e-4
JUNCTIONS = (8.31e-4 * 0.19875e-12 + 8.643094e-11 * 1.28e-6 + 5.47776e-11 * 0.75e-6
             + 7.408e-4 * 0.3975e-12 + 9.960545e-11 * PSD * 2.03e-6 + 1.47314e-10 * PSD * 1.5e-6)
OVERLAP = 2 * (2.754679e-10 * 0.75e-6 + 1.94171e-10 * 1.5e-6)
HAND_ENERGY_PJ = (JUNCTIONS + OVERLAP + 4e-16) * 3.3 ** 2 * 1e12


@pytest.fixture
def build(tmp_path):
    """A copy of the case build outputs that a test may change."""
    # The case tree is not named build, which .gitignore leaves out.
    target = tmp_path / "build"
    shutil.copytree(CASES / "outputs", target)
    return target


def run(build, *extra, ngspice=STANDIN, kit=KIT):
    return crosscheck.main(["--build", str(build), "--pdk-root", str(kit),
                            "--ngspice", ngspice, *extra])


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def standin(monkeypatch, rise=RISE, fall=FALL, mode=""):
    monkeypatch.setenv("STANDIN_RISE_NS", repr(rise))
    monkeypatch.setenv("STANDIN_FALL_NS", repr(fall))
    monkeypatch.setenv("STANDIN_MODE", mode)


# comparison bounds

@pytest.mark.parametrize("ratio, passed", [
    (FACTOR * 0.999, True),
    (FACTOR * 1.001, False),
    (1 / FACTOR / 0.999, True),
    (1 / FACTOR / 1.001, False),
])
def test_ratio_bound(ratio, passed):
    assert compare("case", 0.004 * ratio, 0.004, factor=FACTOR).passed is passed


@pytest.mark.parametrize("difference, passed", [
    (BOUND - 1e-4, True),
    (BOUND + 1e-4, False),
    (-BOUND + 1e-4, True),
    (-BOUND - 1e-4, False),
])
def test_difference_bound(difference, passed):
    assert compare("case", 0.7 + difference, 0.7, tolerance=BOUND).passed is passed


@pytest.mark.parametrize("ratio", [1.134, 1.028])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_two_fails(ratio, scale):
    # ratios that the real build gives for the input capacitance and the energy
    assert compare("case", ratio, 1.0, factor=FACTOR).passed
    assert not compare("case", ratio * scale, 1.0, factor=FACTOR).passed


@pytest.mark.parametrize("characterised, independent", [
    (0.0, 0.004), (-0.004, -0.004), (math.nan, 0.004), (0.004, 0.0), (0.004, math.inf),
])
def test_unusable_ratio_fails(characterised, independent):
    assert not compare("case", characterised, independent, factor=FACTOR).passed


def test_nan_difference_fails():
    assert not compare("case", math.nan, 0.7, tolerance=BOUND).passed


# kit and hand models

def test_hand_values_use_the_right_bins(build):
    kit = crosscheck.Kit(KIT, "tt")
    liberty = crosscheck.read_liberty(build)
    rows = crosscheck.input_capacitance(build, kit, liberty)
    assert [row.independent for row in rows] == pytest.approx([HAND_INPUT_PF] * 3, rel=1e-9)
    (row,) = crosscheck.internal_energy(build, kit, liberty)
    assert row.independent == pytest.approx(HAND_ENERGY_PJ, rel=1e-9)
    assert row.characterised == pytest.approx(0.028)


@pytest.mark.parametrize("width, card", [(0.42, "nhv_model.3"), (0.75, "nhv_model.2"),
                                         (0.999, "nhv_model.2")])
def test_bin_edges(width, card):
    # 0.42e-6 and 0.75e-6 are not exact in binary, and each edge belongs to the bin above it
    kit = crosscheck.Kit(KIT, "tt")
    device = crosscheck.Device("X1", "sky130_fd_pr__nfet_g5v0d10v5", "Y", "A", "VGND", "VNB",
                               width, 0.5, 0, 0, 0, 0, 1)
    assert kit.choose(device)[0] == card


def test_expressions():
    kit = crosscheck.Kit(KIT, "tt")
    assert kit.evaluate("{2u*3 + 2^3}", "case") == pytest.approx(8.000006)
    assert kit.evaluate("{1.0+corner_factor*2} + MC_PR_SWITCH*AGAUSS(1,2,3)".lower(), "case") == 3.0
    assert kit.parameter("sw_func_tox_hv_ratio") == pytest.approx(1.0)


@pytest.mark.parametrize("old, new, message", [
    ("+ sw_func_tox_hv_ratio = {sw_tox_hv/sw_tox_hv_nom}\n", "", "sw_func_tox_hv_ratio is not defined"),
    ("+ sw_tox_hv_mc = 0", "+ sw_tox_hv_mc = {sw_tox_hv}", "depends on itself"),
    ("+ sw_tox_hv_mc = 0", "+ sw_tox_hv_mc = {1/0}", "cannot evaluate"),
    ("+ sw_tox_hv_mc = 0", "+ sw_tox_hv_mc = {0 $ 1}", "cannot read"),
])
def test_bad_kit_parameter_fails(tmp_path, build, old, new, message):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    edit(kit / crosscheck.MODELS / "continuous" / "models_global.spice", old, new)
    with pytest.raises(CrossError, match=message):
        crosscheck.internal_energy(build, crosscheck.Kit(kit, "tt"), crosscheck.read_liberty(build))


@pytest.mark.parametrize("old, new, message", [
    ("lmin = 6E-7 lmax = 8E-7 wmin = 7.5E-7", "lmin = 5E-7 lmax = 8E-7 wmin = 7.5E-7", "2 model cards"),
    ("lmin = 5E-7 lmax = 6E-7 wmin = 1E-6", "lmin = 5E-7 lmax = 6E-7 wmin = 2E-6", "0 model cards"),
    ("epsrox = 3.9 toxe = 1.16E-8", "epsrox = 3.9", "has no toxe"),
])
def test_bad_model_card_fails(tmp_path, build, old, new, message):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    edit(kit / crosscheck.MODELS / "continuous" / "models_fet.spice", old, new)
    with pytest.raises(CrossError, match=message):
        crosscheck.input_capacitance(build, crosscheck.Kit(kit, "tt"), crosscheck.read_liberty(build))


def test_missing_kit_fails(tmp_path, build, monkeypatch, capsys):
    standin(monkeypatch)
    assert run(build, kit=tmp_path / "nokit") == 1
    output = capsys.readouterr().out
    assert "FAIL  inv_1 input capacitance: no kit model library" in output
    assert "FAIL  inv_1 internal energy: no kit model library" in output


def test_unset_pdk_root_fails(build, monkeypatch, capsys):
    standin(monkeypatch)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert crosscheck.main(["--build", str(build), "--ngspice", STANDIN]) == 1
    assert capsys.readouterr().out.count("PDK_ROOT is not set") == 3


def test_missing_included_file_fails(tmp_path):
    kit = tmp_path / "kit"
    shutil.copytree(KIT, kit)
    (kit / crosscheck.MODELS / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(CrossError, match="cannot read continuous/models_fet.spice"):
        crosscheck.Kit(kit, "tt")


def test_unknown_section_fails():
    with pytest.raises(CrossError, match="0 sections named ff"):
        crosscheck.Kit(KIT, "ff")


# crossings and delays

def test_crossings_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    found = crosscheck.crossings(times, np.array([0.0, 1.0, 3.0, 1.5, 0.0]), 2.0)
    assert found == [(1.5, 1), (pytest.approx(3 - 1 / 3), -1)]


def test_crossing_on_a_sample_counts_once():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert crosscheck.crossings(times, np.array([0.0, 2.0, 3.0, 2.0, 0.0]), 2.0) == [(1.0, 1), (3.0, -1)]


def test_glitch_fails():
    ramp, rise_start, fall_start, stop = crosscheck.edge_times(0.2)
    times = np.linspace(0, stop * 1e-9, 4001)
    source = np.interp(times * 1e9, [0, rise_start, rise_start + ramp, fall_start, fall_start + ramp],
                       [0, 0, 3.3, 3.3, 0])
    output = np.where((times > 1e-9) & (times < 1.2e-9), 3.3, 0.0) + \
        np.where((times > 2e-9) & (times < fall_start * 1e-9 + 0.5e-9), 3.3, 0.0)
    with pytest.raises(CrossError, match="the output crosses 1.65 V 4 times"):
        crosscheck.delays(times, source, output, 3.3, True, 0.2)


def test_delays_pass(build, monkeypatch, capsys):
    standin(monkeypatch)
    assert run(build) == 0
    output = capsys.readouterr().out
    assert sum(line.endswith("pass") for line in output.splitlines()) == 6
    assert "all 6 comparisons passed" in output
    deck = (build / "crosscheck" / "deck.spice").read_text()
    assert "Cload out 0 0.4p" in deck
    assert "0.1n 0 0.433333333n 3.3" in deck
    assert (build / "crosscheck" / ".spiceinit").read_text() == "set num_threads=1\n"


@pytest.mark.parametrize("rise, fall, passed", [
    (RISE + BOUND - 2e-4, FALL, True),
    (RISE + BOUND + 2e-4, FALL, False),
    (RISE, FALL - BOUND + 2e-4, True),
    (RISE, FALL - BOUND - 2e-4, False),
])
def test_delay_bound(build, monkeypatch, rise, fall, passed):
    standin(monkeypatch, rise, fall)
    liberty = crosscheck.read_liberty(build)
    rows = crosscheck.delay(build, liberty, str(KIT), STANDIN)
    assert all(row.passed for row in rows) is passed


def test_swapped_edges_fail(build, monkeypatch, capsys):
    standin(monkeypatch, rise=FALL, fall=RISE)
    assert run(build) == 1
    output = capsys.readouterr().out
    failed = [line.split()[1] for line in output.splitlines() if line.endswith("FAIL")]
    assert failed == ["cell_rise,", "cell_fall,"]


def test_swapped_tables_fail(build, monkeypatch):
    standin(monkeypatch)
    edit(build / LIBERTY, 'cell_rise ("clkbuf_8_delay")', 'cell_swap ("clkbuf_8_delay")')
    edit(build / LIBERTY, 'cell_fall ("clkbuf_8_delay")', 'cell_rise ("clkbuf_8_delay")')
    edit(build / LIBERTY, 'cell_swap ("clkbuf_8_delay")', 'cell_fall ("clkbuf_8_delay")')
    rows = crosscheck.delay(build, crosscheck.read_liberty(build), str(KIT), STANDIN)
    assert [row.passed for row in rows] == [False, False]


@pytest.mark.parametrize("gap, refused", [(2 * BOUND - 1e-4, True), (-2 * BOUND + 1e-4, True),
                                          (2 * BOUND + 1e-4, False), (-2 * BOUND - 1e-4, False)])
def test_close_edges_are_refused(build, monkeypatch, gap, refused):
    fall = RISE + gap
    standin(monkeypatch, RISE, fall)
    edit(build / LIBERTY, '"0.174144, 0.737198, 1.287813"', f'"0.174144, {fall:.6f}, 1.287813"')
    liberty = crosscheck.read_liberty(build)
    if refused:
        with pytest.raises(CrossError, match="a swapped edge would pass"):
            crosscheck.delay(build, liberty, str(KIT), STANDIN)
        assert not (build / "crosscheck").exists()
    else:
        assert all(row.passed for row in crosscheck.delay(build, liberty, str(KIT), STANDIN))


# missing and garbled inputs

@pytest.mark.parametrize("mode, message", [
    ("exit", "ngspice exited with 1"),
    ("error", "ngspice reported: Error: unknown subckt"),
    ("no_done", "stopped before the end of the deck"),
    ("no_waves", "no waveforms"),
    ("unsettled", "not settled"),
])
def test_ngspice_faults_fail(build, monkeypatch, capsys, mode, message):
    standin(monkeypatch, mode=mode)
    assert run(build) == 1
    output = capsys.readouterr().out
    assert "FAIL  clkbuf_8 delay: gbhv__clkbuf_8: " in output and message in output


def test_missing_ngspice_fails(build, capsys):
    assert run(build, ngspice="nongspice-here") == 1
    assert "nongspice-here is not on PATH" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("short_row.txt", "cannot read line 3"),
    ("not_a_number.txt", "cannot read line 3"),
    ("no_header.txt", "not the header"),
    ("wrong_vector.txt", "not the header"),
    ("time_backwards.txt", "time does not rise"),
    ("not_finite.txt", "not finite"),
    ("header_only.txt", "0 samples"),
    ("empty.txt", "not the header"),
])
def test_garbled_waves_fail(build, monkeypatch, capsys, case, message):
    with pytest.raises(CrossError, match=message):
        crosscheck.read_waves(CASES / "waves" / case)
    standin(monkeypatch, mode="copy")
    monkeypatch.setenv("STANDIN_WAVES", str(CASES / "waves" / case))
    assert run(build) == 1
    assert message in capsys.readouterr().out


def test_missing_result_fails(build, monkeypatch, capsys):
    standin(monkeypatch)
    (build / RESULT).unlink()
    assert run(build) == 1
    output = capsys.readouterr().out
    assert "FAIL  inv_1 input capacitance: gbhv__inv_1: no readable result" in output
    assert "all" not in output.splitlines()[-1]


@pytest.mark.parametrize("text, message", [
    ('{"cell": "gbhv__inv_1", "corner": ', "no readable result"),
    ('{"cell": "gbhv__inv_4", "corner": "tt_025C_3v30"}', "is not the result of gbhv__inv_1"),
    ('{"cell": "gbhv__inv_1", "corner": "tt_025C_3v30", "input": "A", '
     '"rise_capacitance_pf": "lots", "fall_capacitance_pf": 0.00385}', "no readable rise_capacitance_pf"),
    ('{"cell": "gbhv__inv_1", "corner": "tt_025C_3v30", "input": "A", '
     '"rise_capacitance_pf": 0.0039}', "no readable fall_capacitance_pf"),
])
def test_garbled_result_fails(build, monkeypatch, capsys, text, message):
    standin(monkeypatch)
    (build / RESULT).write_text(text)
    assert run(build) == 1
    assert message in capsys.readouterr().out


@pytest.mark.parametrize("key, scale", [("rise_capacitance_pf", 2.0), ("rise_capacitance_pf", 0.5),
                                        ("fall_capacitance_pf", 2.0), ("fall_capacitance_pf", 0.5)])
def test_capacitance_off_by_two_fails(build, monkeypatch, capsys, key, scale):
    standin(monkeypatch)
    result = json.loads((build / RESULT).read_text())
    result[key] *= scale
    (build / RESULT).write_text(json.dumps(result))
    assert run(build) == 1
    failed = [line for line in capsys.readouterr().out.splitlines() if line.endswith("FAIL")]
    assert len(failed) == 1 and key.replace("_pf", "") in failed[0]


@pytest.mark.parametrize("old, new", [
    ('values ("0.038000, 0.041000', 'values ("0.066000, 0.041000'),
    ('values ("0.038000, 0.041000', 'values ("0.024000, 0.041000'),
    ('capacitance : 0.003900;\n            rise', 'capacitance : 0.007800;\n            rise'),
    ('capacitance : 0.003900;\n            rise', 'capacitance : 0.001950;\n            rise'),
])
def test_liberty_off_by_two_fails(build, monkeypatch, old, new):
    standin(monkeypatch)
    edit(build / LIBERTY, old, new)
    assert run(build) == 1


@pytest.mark.parametrize("cell, figures", [
    ("gbhv__inv_1", ["inv_1 input capacitance", "inv_1 internal energy"]),
    ("gbhv__clkbuf_8", ["clkbuf_8 delay"]),
])
def test_liberty_without_cell_fails(build, monkeypatch, capsys, cell, figures):
    standin(monkeypatch)
    edit(build / LIBERTY, f'cell ("{cell}")', 'cell ("gbhv__other")')
    assert run(build) == 1
    output = capsys.readouterr().out
    for figure in figures:
        assert f"FAIL  {figure}: {cell} in the Liberty: " in output
        assert f"0 groups cell {cell}" in output


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 3.3;", "nom_voltage : high;", "no readable nom_voltage"),
    ('"0.174144, 0.737198, 1.287813"', '"0.174144, 0.737198"', "is not 3 by 3"),
    ("    cell (", "    cell {", "expected"),
])
def test_garbled_liberty_fails(build, monkeypatch, capsys, old, new, message):
    standin(monkeypatch)
    text = (build / LIBERTY).read_text()
    (build / LIBERTY).write_text(text.replace(old, new, 1))
    assert run(build) == 1
    assert message in capsys.readouterr().out


def test_missing_liberty_fails(build, monkeypatch, capsys):
    standin(monkeypatch)
    (build / LIBERTY).unlink()
    assert run(build) == 1
    assert capsys.readouterr().out.count("no Liberty") == 3


@pytest.mark.parametrize("cell", ["gbhv__inv_1", "gbhv__clkbuf_8"])
def test_missing_netlist_fails(build, monkeypatch, capsys, cell):
    standin(monkeypatch)
    (build / "extracted" / f"{cell}.spice").unlink()
    assert run(build) == 1
    assert f"{cell}: no extracted netlist" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("w=0.75 l=0.5", "w=0.75q l=0.5", "gbhv__inv_1: X1 w: '0.75q' is not a number"),
    ("Cw2 VPWR Y 2e-16", "Cw2 VPWR Y two", "gbhv__inv_1: Cw2: 'two' is not a number"),
    ("Cw2 VPWR Y 2e-16", "Cw2 mid Y 2e-16", "wiring from Y to MID is outside the hand model"),
    ("sky130_fd_pr__nfet_g5v0d10v5 ad", "sky130_fd_pr__nfet_01v8 ad", "not a g5v0d10v5 device"),
    (".subckt gbhv__inv_1", ".subckt gbhv__inv_2", "has no subcircuit gbhv__inv_1"),
])
def test_garbled_netlist_fails(build, monkeypatch, capsys, old, new, message):
    standin(monkeypatch)
    edit(build / "extracted" / "gbhv__inv_1.spice", old, new)
    assert run(build) == 1
    assert message in capsys.readouterr().out
