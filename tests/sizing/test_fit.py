# Fit search tests

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sizing"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import sizing  # noqa: E402
import standin  # noqa: E402
from sizing import SizingError  # noqa: E402

REFERENCE = np.array([0.625, 1.5, 0.52, 1.2, 0.625, 1.5, 0.52, 1.2])


def read_model(path=CASES / "fit_slopes.txt"):
    corners, offsets, slopes = [], [], []
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            corners.append(fields[0])
            offsets.append(float(fields[1]))
            slopes.append([float(f) for f in fields[2:]])
    return corners, np.array(offsets), np.array(slopes)


def linear_evaluate(corners, offsets, slopes, extra=lambda widths: 0.0):
    """Stand-in for the bench: the synthetic model plus an optional extra term."""
    def evaluate(runs):
        return {name: dict(zip(corners, sizing.predict(offsets, slopes, REFERENCE, widths)[0]
                               + extra(widths)))
                for name, widths in runs}
    return evaluate


def on_grid(widths):
    steps = np.asarray(widths) / sizing.GRID
    return np.allclose(steps, np.round(steps), atol=1e-6)


# linear fit

def test_fit_recovers_slopes_from_steps():
    corners, offsets, slopes = read_model()
    widths = np.vstack([REFERENCE] + [w for _, w in sizing.step_widths(REFERENCE)])
    dcd = sizing.predict(offsets, slopes, REFERENCE, widths)
    fitted_offsets, fitted_slopes = sizing.fit_linear(widths, dcd)
    assert fitted_offsets == pytest.approx(offsets, abs=1e-9)
    assert fitted_slopes == pytest.approx(slopes, abs=1e-6)


def test_fit_recovers_slopes_from_scattered_runs():
    corners, offsets, slopes = read_model()
    generator = np.random.default_rng(7)
    widths = REFERENCE + generator.uniform(-0.1, 0.1, size=(20, 8))
    widths[0] = REFERENCE
    dcd = sizing.predict(offsets, slopes, REFERENCE, widths)
    fitted_offsets, fitted_slopes = sizing.fit_linear(widths, dcd)
    assert fitted_offsets == pytest.approx(offsets, abs=1e-9)
    assert fitted_slopes == pytest.approx(slopes, abs=1e-6)


def test_fit_needs_a_run_per_slope():
    corners, offsets, slopes = read_model()
    widths = np.vstack([REFERENCE] + [w for _, w in sizing.step_widths(REFERENCE)][:7])
    with pytest.raises(SizingError, match="do not fix"):
        sizing.fit_linear(widths, sizing.predict(offsets, slopes, REFERENCE, widths))


@pytest.mark.parametrize("damage", ["nan", "short"])
def test_fit_rejects_garbled_values(damage):
    corners, offsets, slopes = read_model()
    widths = np.vstack([REFERENCE] + [w for _, w in sizing.step_widths(REFERENCE)])
    dcd = sizing.predict(offsets, slopes, REFERENCE, widths)
    if damage == "nan":
        dcd[3, 1] = np.nan
    else:
        dcd = dcd[:-1]
    with pytest.raises(SizingError, match="fit:"):
        sizing.fit_linear(widths, dcd)


@pytest.mark.parametrize("width, step", [(1.45, 0.05), (1.455, -0.05), (1.5, -0.05)])
def test_step_turns_back_at_the_limit(width, step):
    widths = REFERENCE.copy()
    widths[1] = width
    moved = dict(sizing.step_widths(widths))["clkbuf_8_first_pfet"]
    assert moved[1] == pytest.approx(width + step)
    assert np.array_equal(np.delete(moved, 1), np.delete(widths, 1))


# linear program

def test_simplex_finds_the_known_optimum():
    matrix = np.array([[1.0, 0.0], [0.0, 1.0], [1.0, 1.0]])
    solution = sizing.simplex_maximize(np.array([1.0, 2.0]), matrix, np.array([1.0, 2.0, 2.5]))
    assert solution == pytest.approx([0.5, 2.0])


def test_unbounded_program_fails():
    with pytest.raises(SizingError, match="unbounded"):
        sizing.simplex_maximize(np.array([1.0, 1.0]), np.array([[1.0, -1.0]]), np.array([1.0]))


# chosen widths

@pytest.mark.parametrize("scale", [1.0, 5.0, 40.0, -40.0])
def test_chosen_widths_stay_inside_the_limits_on_the_grid(scale):
    corners, offsets, slopes = read_model()
    widths, predicted = sizing.choose_widths(offsets * scale, slopes, REFERENCE)
    assert np.all(widths >= sizing.WIDTH_LOWER) and np.all(widths <= sizing.WIDTH_UPPER)
    assert on_grid(widths)
    assert predicted == pytest.approx(
        np.abs(sizing.predict(offsets * scale, slopes, REFERENCE, widths)).max())


@pytest.mark.parametrize("index, target, expected", [
    (0, 0.76, 0.75),
    (0, 0.41, 0.42),
    (1, 1.51, 1.5),
    (1, 0.41, 0.42),
    (0, 0.7474, 0.745),
    (5, 1.4976, 1.5),
])
def test_chosen_width_stops_at_the_limit(index, target, expected):
    slopes = np.zeros((1, 8))
    slopes[0, index] = 100.0
    offsets = np.array([100.0 * (REFERENCE[index] - target)])
    widths, predicted = sizing.choose_widths(offsets, slopes, REFERENCE)
    assert widths[index] == pytest.approx(expected)
    assert predicted == pytest.approx(100.0 * abs(expected - target))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_chosen_widths_balance_the_worst_corner(order):
    # two corners 14 ps apart with equal slopes settle at +7 and -7 ps
    offsets = np.array([10.0, -4.0])[order]
    slopes = np.zeros((2, 8))
    slopes[:, 2] = -600.0
    widths, predicted = sizing.choose_widths(offsets, slopes, REFERENCE)
    assert predicted == pytest.approx(7.0)
    assert widths[2] == pytest.approx(0.525)


def test_unreadable_slopes_fail():
    corners, offsets, slopes = read_model()
    slopes[2, 4] = np.inf
    with pytest.raises(SizingError, match="not a number"):
        sizing.choose_widths(offsets, slopes, REFERENCE)


# search

@pytest.mark.parametrize("values, worst", [
    ({"tt": 3.0, "ss": -5.0}, "ss"),
    ({"tt": -5.0, "ss": 3.0}, "tt"),
    ({"tt": -3.0, "ss": 5.0}, "ss"),
    ({"tt": 5.0, "ss": -3.0}, "tt"),
])
def test_search_records_the_worst_corner(values, worst):
    records, best = sizing.search(REFERENCE, lambda runs: {n: values for n, _ in runs},
                                  ["tt", "ss"], 1)
    assert records[0]["worst"] == worst
    assert records[0]["worst_dcd"] == pytest.approx(5.0)


def test_search_reaches_the_optimum_of_a_linear_bench():
    corners, offsets, slopes = read_model()
    records, best = sizing.search(REFERENCE, linear_evaluate(corners, offsets, slopes),
                                  corners, 40, move_limit=0.1)
    continuous = sizing.solve_minimax(offsets, slopes, REFERENCE, sizing.WIDTH_LOWER,
                                      sizing.WIDTH_UPPER)[1]
    assert records[0]["worst_dcd"] == pytest.approx(9.0)
    assert continuous - 1e-9 <= records[best]["worst_dcd"] <= continuous + 0.1
    assert records[best]["worst_dcd"] == pytest.approx(records[best]["predicted"])
    assert on_grid(records[best]["widths"])


@pytest.mark.parametrize("limit", [sizing.MOVE_LIMIT, 0.1])
def test_search_moves_each_width_at_most_the_move_limit(limit):
    corners, offsets, slopes = read_model()
    records, best = sizing.search(REFERENCE, linear_evaluate(corners, offsets * 20, slopes),
                                  corners, 3, move_limit=limit)
    assert len(records) == 4
    for before, after in zip(records, records[1:]):
        moves = np.abs(np.array(after["widths"]) - np.array(before["widths"]))
        assert moves.max() <= limit + 1e-9
        assert moves.max() == pytest.approx(limit)


def test_search_keeps_the_best_when_a_step_is_worse():
    corners, offsets, slopes = read_model()
    # add 50 ps wherever more than one width has left the start, so only the fit runs stay linear
    penalty = lambda widths: 50.0 if np.sum(~np.isclose(widths, REFERENCE)) > 1 else 0.0
    records, best = sizing.search(REFERENCE, linear_evaluate(corners, offsets, slopes, penalty),
                                  corners, 3)
    assert len(records) == 2
    assert best == 0
    assert records[1]["worst_dcd"] > records[0]["worst_dcd"]


def test_failed_corner_fails_the_search():
    corners, offsets, slopes = read_model()
    evaluate = linear_evaluate(corners, offsets, slopes)

    def failing(runs):
        if len(runs) > 1:
            raise SizingError("iteration_0_clkbuf_8_first_nfet at ss_100C_3v00: measure high_0 missing")
        return evaluate(runs)

    with pytest.raises(SizingError, match="ss_100C_3v00"):
        sizing.search(REFERENCE, failing, corners, 3)


@pytest.mark.parametrize("damage, message", [
    ("missing", "no result at ss_100C_3v00"),
    ("nan", "not a number"),
])
def test_missing_or_garbled_corner_fails_the_search(damage, message):
    corners, offsets, slopes = read_model()
    evaluate = linear_evaluate(corners, offsets, slopes)

    def damaged(runs):
        results = evaluate(runs)
        for values in results.values():
            if damage == "missing":
                del values["ss_100C_3v00"]
            else:
                values["ss_100C_3v00"] = float("nan")
        return results

    with pytest.raises(SizingError, match=message):
        sizing.search(REFERENCE, damaged, corners, 3)


def test_unreadable_dcd_is_caught_before_the_ranking():
    corners, offsets, slopes = read_model()
    evaluate = linear_evaluate(corners, offsets, slopes)

    def damaged(runs):
        results = evaluate(runs)
        results["iteration_0"]["sf_025C_3v30"] = float("nan")
        return results

    with pytest.raises(SizingError, match=r"^iteration_0: a DCD value is not a number$"):
        sizing.search(REFERENCE, damaged, corners, 3)


# whole runs with a stand-in for ngspice

def tree_output(high_ps):
    lines = ["No. of Data Rows : 3532", "input_high = 5.000000e-09"]
    for k in range(sizing.OUTPUTS):
        lines += [f"high_{k} = {5e-9 + high_ps * 1e-12:.6e}", f"delay_rise_{k} = 7.0e-10",
                  f"delay_fall_{k} = 6.9e-10", f"slew_rise_{k} = 1.0e-10",
                  f"slew_fall_{k} = 1.1e-10", f"stage_rise_leaf{k} = 2.4e-10",
                  f"stage_fall_leaf{k} = 2.4e-10"]
    # put the whole distortion in the root stage, so that the stage sums agree
    lines += ["delay_rise_trunk = 2.3e-10", f"delay_fall_trunk = {2.3e-10 + high_ps * 1e-12:.6e}"]
    for k in range(sizing.TILES):
        lines += [f"delay_rise_branch{k} = 4.6e-10", f"delay_fall_branch{k} = 4.6e-10",
                  f"stage_rise_branch{k} = 2.3e-10", f"stage_fall_branch{k} = 2.3e-10"]
    return "\n".join(lines + ["bench finished", ""])


def fake_fit_run(tmp_path, monkeypatch, failing_process):
    (tmp_path / "pass.out").write_text(tree_output(2.0))
    standin.install(sizing, tmp_path, monkeypatch,
                    f"if grep -q 'lib.spice {failing_process}$' deck.spice; then\n"
                    f"    cat '{CASES / 'failed_measure.out'}'\n"
                    f"else\n    cat '{tmp_path / 'pass.out'}'\nfi\n")
    return ["--fit", "ratio_2_4", "--jobs", "2", "--build", str(tmp_path / "build")]


def test_fit_run_with_a_failed_corner_fails(tmp_path, monkeypatch, capsys):
    arguments = fake_fit_run(tmp_path, monkeypatch, "ss")
    assert sizing.main(arguments) == 1
    error = capsys.readouterr().err
    assert "iteration_0 at ss_100C_3v00" in error
    assert "high_0" in error


def test_fit_run_writes_its_iterations(tmp_path, monkeypatch):
    arguments = fake_fit_run(tmp_path, monkeypatch, "nokit")
    assert sizing.main(arguments) == 0
    folder = tmp_path / "build" / "fit" / "ratio_2_4"
    result = json.loads((folder / "iterations.json").read_text())
    assert result["best"] == 0
    assert result["iterations"][0]["worst_dcd"] == pytest.approx(2.0)
    assert (folder / "iteration_0_clkbuf_16_output_pfet" / "ss_100C_3v00" / "ngspice.log").is_file()
    assert "Fit search from ratio_2_4" in (folder / "summary.txt").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["--fit", "nokit_sizing"], "unknown candidate nokit_sizing"),
    (["--fit", "ratio_2_4", "--only", "ratio_2_4"], "cannot be combined"),
    (["--fit", "ratio_2_4", "--iterations", "0"], "at least 1"),
    (["--fit", "ratio_2_4", "--move-limit", "0.004"], "at least the 5 nm grid"),
    (["--fit", "ratio_2_4", "--move-limit", "nan"], "at least the 5 nm grid"),
    (["--only", "ratio_2_4", "--shift"], "--shift needs --fit"),
    (["--fit", "ratio_2_4", "--shift", "--extracted"], "--shift needs --fit"),
    (["--extracted", "--currents"], "cannot be combined with --currents"),
])
def test_bad_fit_arguments_fail(tmp_path, monkeypatch, capsys, arguments, message):
    fake_fit_run(tmp_path, monkeypatch, "nokit")
    assert sizing.main(arguments + ["--build", str(tmp_path / "build")]) == 1
    assert message in capsys.readouterr().err


# the extracted-minus-schematic shift

def fake_shift_run(tmp_path, monkeypatch):
    """Stand-ins in which an extracted deck gives -6 ps of DCD and a schematic one +2 ps."""
    (tmp_path / "schematic.out").write_text(tree_output(2.0))
    (tmp_path / "extracted.out").write_text(tree_output(-6.0))
    standin.install(sizing, tmp_path, monkeypatch,
                    f"if grep -q '^.include .*/extracted/' deck.spice; then\n"
                    f"    cat '{tmp_path / 'extracted.out'}'\n"
                    f"else\n    cat '{tmp_path / 'schematic.out'}'\nfi\n")
    tools = tmp_path / "tools"
    generator = standin.tool(tools, "gridbuffer", "exit 0\n")
    monkeypatch.setattr(sizing, "GENERATOR", generator)
    standin.tool(tools, "signoff",
                 'while [ "$1" != "--to" ]; do shift; done\n'
                 'mkdir -p "$2" && touch "$2/gbhv__clkbuf_8.spice" "$2/gbhv__clkbuf_16.spice"\n')
    monkeypatch.setenv("PATH", f"{tools}:{sizing.os.environ['PATH']}")


def test_shift_is_extracted_minus_schematic(tmp_path, monkeypatch):
    fake_shift_run(tmp_path, monkeypatch)
    start = next(c for c in sizing.read_candidates(sizing.CANDIDATES) if c.name == "ratio_2_4")
    paths, stages = sizing.prepare_cells(start, tmp_path / "start")
    corners = sizing.read_corners()[:2]
    shift = sizing.measure_shift(start, paths, stages, corners, tmp_path / "shift", 1)
    assert shift == pytest.approx({c.name: -8.0 for c in corners})


def test_shifted_search_adds_the_shift(tmp_path, monkeypatch):
    fake_shift_run(tmp_path, monkeypatch)
    arguments = ["--fit", "ratio_2_4", "--shift", "--iterations", "1", "--jobs", "2",
                 "--corners", "tt_025C_3v30", "ss_100C_3v00", "--build", str(tmp_path / "build")]
    assert sizing.main(arguments) == 0
    result = json.loads((tmp_path / "build" / "fit" / "ratio_2_4_shifted" / "iterations.json")
                        .read_text())
    assert result["shift"] == pytest.approx({"tt_025C_3v30": -8.0, "ss_100C_3v00": -8.0})
    # every schematic run gave +2 ps, so the search saw the extracted figure
    assert result["iterations"][0]["dcd"]["tt_025C_3v30"] == pytest.approx(-6.0)


def test_extracted_search_runs_extracted_decks(tmp_path, monkeypatch):
    fake_shift_run(tmp_path, monkeypatch)
    arguments = ["--fit", "ratio_2_4", "--extracted", "--iterations", "1", "--jobs", "2",
                 "--corners", "tt_025C_3v30", "--build", str(tmp_path / "build")]
    assert sizing.main(arguments) == 0
    folder = tmp_path / "build" / "extracted" / "fit" / "ratio_2_4"
    result = json.loads((folder / "iterations.json").read_text())
    assert result["iterations"][0]["dcd"]["tt_025C_3v30"] == pytest.approx(-6.0)
    decks = list(folder.glob("*/tt_025C_3v30/deck.spice"))
    assert len(decks) == 9
    assert all("/extracted/gbhv__clkbuf_16.spice" in deck.read_text() for deck in decks)
