# Mismatch runner tests

import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "mismatch"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import mismatch  # noqa: E402
import sizing  # noqa: E402
import standin  # noqa: E402
from sizing import SizingError  # noqa: E402

# figures of the three case logs, from the offsets that make_cases.py writes into them
EXPECTED = {
    1: {"dcd": -3.0, "skew": 4.0, "branch_skew": 3.0, "insertion": 700.0},
    2: {"dcd": 5.0, "skew": 6.0, "branch_skew": 1.0, "insertion": 710.0},
    3: {"dcd": 1.0, "skew": 1.5, "branch_skew": 2.0, "insertion": 690.0},
}

# a set with round statistics
ROUND = {
    1: {"dcd": -3.0, "skew": 4.0, "branch_skew": 3.0, "insertion": 695.0},
    2: {"dcd": 5.0, "skew": 6.0, "branch_skew": 1.0, "insertion": 705.0},
    3: {"dcd": 1.0, "skew": 2.0, "branch_skew": 2.0, "insertion": 685.0},
}


def parse(case):
    return sizing.parse_measures((CASES / case).read_text(), sizing.tree_measure_names(),
                                 "sample_01 (seed 1001)")


def figures(**values):
    return {figure: values.get(figure, 0.0) for figure in mismatch.FIGURES}


# figures of one sample

@pytest.mark.parametrize("sample", sorted(EXPECTED))
def test_sample_figures(sample):
    found = mismatch.sample_figures(parse(f"sample_{sample}.out"))
    for figure, value in EXPECTED[sample].items():
        assert found[figure] == pytest.approx(value, abs=1e-6), figure


def test_skew_takes_the_larger_edge():
    # sample 1 spreads more on the rising edge, sample 2 on the falling edge
    first = mismatch.sample_figures(parse("sample_1.out"))
    second = mismatch.sample_figures(parse("sample_2.out"))
    assert (first["skew_rise"], first["skew_fall"]) == pytest.approx((4.0, 2.0))
    assert (second["skew_rise"], second["skew_fall"]) == pytest.approx((4.0, 6.0))


def test_branch_skew_takes_the_larger_edge():
    first = mismatch.sample_figures(parse("sample_1.out"))
    third = mismatch.sample_figures(parse("sample_3.out"))
    assert (first["branch_skew_rise"], first["branch_skew_fall"]) == pytest.approx((3.0, 1.0))
    assert (third["branch_skew_rise"], third["branch_skew_fall"]) == pytest.approx((0.0, 2.0))


def test_branch_skew_ignores_the_trunk():
    values = parse("sample_3.out")
    values["delay_rise_trunk"] = 1e-9
    assert mismatch.sample_figures(values)["branch_skew"] == pytest.approx(2.0)


# bad logs

@pytest.mark.parametrize("case, message", [
    ("repeated.out", "delay_rise_branch1 printed twice"),
    ("missing.out", "measure delay_fall_branch2 missing"),
    ("garbled.out", "garbled value for delay_rise_branch1"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(SizingError, match=message) as error:
        parse(case)
    assert "sample_01 (seed 1001)" in str(error.value)


# statistics over samples

def test_mean_and_sample_sigma():
    samples = {n: figures(**ROUND[n]) for n in ROUND}
    table = mismatch.statistics(samples)
    for figure, mean, sigma in (("dcd", 1.0, 4.0), ("skew", 4.0, 2.0),
                                ("branch_skew", 2.0, 1.0), ("insertion", 695.0, 10.0)):
        assert table[figure]["mean"] == pytest.approx(mean), figure
        assert table[figure]["sigma"] == pytest.approx(sigma), figure


def test_worst_samples():
    table = mismatch.statistics({n: figures(**ROUND[n]) for n in ROUND})
    assert (table["dcd"]["worst_sample"], table["dcd"]["worst"]) == (2, 5.0)
    assert (table["skew"]["worst_sample"], table["skew"]["worst"]) == (2, 6.0)
    assert (table["branch_skew"]["worst_sample"], table["branch_skew"]["worst"]) == (1, 3.0)


@pytest.mark.parametrize("dcd, worst", [
    ([3.0, -5.0], (2, -5.0)),
    ([-5.0, 3.0], (1, -5.0)),
    ([5.0, -3.0], (1, 5.0)),
    ([-3.0, 5.0], (2, 5.0)),
    ([-4.0, 4.0], (1, -4.0)),
    ([4.0, -4.0], (1, 4.0)),
])
def test_worst_dcd_keeps_its_sign(dcd, worst):
    samples = {n: figures(dcd=value) for n, value in enumerate(dcd, 1)}
    assert mismatch.largest(samples, "dcd", magnitude=True) == worst


@pytest.mark.parametrize("skew, worst", [
    ([2.0, 6.0], (2, 6.0)),
    ([6.0, 2.0], (1, 6.0)),
    ([6.0, 6.0], (1, 6.0)),
])
def test_largest_skew(skew, worst):
    samples = {n: figures(skew=value) for n, value in enumerate(skew, 1)}
    assert mismatch.largest(samples, "skew") == worst


def test_statistics_need_two_samples():
    mismatch.statistics({1: figures(dcd=1.0), 2: figures(dcd=2.0)})
    with pytest.raises(SizingError, match="needs two"):
        mismatch.statistics({1: figures(dcd=1.0)})


def test_unreadable_figure_fails():
    with pytest.raises(SizingError, match="not a number"):
        mismatch.largest({1: figures(skew=1.0), 2: figures(skew=float("nan"))}, "skew")


# draws

def test_identical_samples_fail():
    samples = {1: figures(dcd=-3.0, skew=4.0), 2: figures(dcd=5.0), 3: figures(dcd=-3.0, skew=4.0)}
    with pytest.raises(SizingError, match="samples 1 and 3 give identical figures"):
        mismatch.check_distinct(samples)


def test_samples_differing_in_one_figure_pass():
    mismatch.check_distinct({1: figures(dcd=-3.0, skew=4.0), 2: figures(dcd=-3.0, skew=4.001)})


def test_repeat_that_differs_fails():
    first = parse("sample_1.out")
    mismatch.check_repeat(first, dict(first), 1)
    second = dict(first, delay_fall_7=first["delay_fall_7"] * (1 + 1e-6))
    with pytest.raises(SizingError, match="differs in delay_fall_7"):
        mismatch.check_repeat(first, second, 1)
    shorter = {name: value for name, value in first.items() if name != "high_3"}
    with pytest.raises(SizingError, match="not repeatable"):
        mismatch.check_repeat(first, shorter, 1)


def test_seed_goes_under_the_title(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    paths = mismatch.find_netlists(CASES / "netlists")
    deck = mismatch.tree_deck(mismatch.typical_corner(), paths)
    deck = mismatch.seeded(deck, 7).splitlines()
    assert deck[0].startswith("gbhv__clkfan_16")
    assert deck[1] == f".option seed={mismatch.SEED_BASE + 7}"
    assert any(line.startswith(".lib ") and line.endswith(" tt_mm") for line in deck)
    assert f".include {paths['gbhv__clkbuf_16']}" in deck


# inputs

def test_missing_netlist_fails():
    with pytest.raises(SizingError, match="gbhv__clkbuf_16.spice is missing"):
        mismatch.find_netlists(CASES / "one_netlist")


def test_wrong_ports_fail():
    with pytest.raises(SizingError, match="no subcircuit gbhv__clkbuf_8 with ports"):
        mismatch.find_netlists(CASES / "wrong_ports")


# whole runs with a stand-in for ngspice

def install(tmp_path, monkeypatch, script):
    standin.install(sizing, tmp_path, monkeypatch, script)
    library = Path(os.environ["PDK_ROOT"]) / sizing.LIBRARY
    library.write_text(".lib tt_mm\n.endl tt_mm\n")


def by_seed(repeat_case=None, logs=CASES):
    """Stand-in script that prints the case log of the sample named by the deck's seed."""
    script = (f"sample=$(($(sed -n 's/^\\.option seed=//p' deck.spice) - {mismatch.SEED_BASE}))\n"
              f"log='{logs}/sample_'$sample.out\n")
    if repeat_case:
        script += f"case $(basename \"$PWD\") in repeat_*) log='{CASES / repeat_case}' ;; esac\n"
    return script + 'cat "$log"\n'


def run(tmp_path, samples=3, jobs=1, netlists=CASES / "netlists"):
    return mismatch.main(["--netlists", str(netlists), "--samples", str(samples),
                          "--jobs", str(jobs), "--build", str(tmp_path / "build")])


def test_whole_run(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    assert run(tmp_path, jobs=2) == 0
    output = capsys.readouterr().out
    assert "sample 1 repeats exactly" in output
    results = json.loads((tmp_path / "build" / "results.json").read_text())
    assert results["statistics"]["dcd"] == {"mean": pytest.approx(1.0), "sigma": pytest.approx(4.0),
                                            "worst_sample": 2, "worst": pytest.approx(5.0)}
    assert results["statistics"]["skew"]["worst"] == pytest.approx(6.0)
    assert results["statistics"]["insertion"]["sigma"] == pytest.approx(10.0)
    assert results["samples"]["1"]["dcd"] == pytest.approx(-3.0)
    deck = (tmp_path / "build" / "repeat_01" / "deck.spice").read_text()
    assert f".option seed={mismatch.SEED_BASE + 1}" in deck
    first, third = ((tmp_path / "build" / f"sample_{n:02d}" / "deck.spice").read_text().splitlines()
                    for n in (1, 3))
    assert first[1] != third[1] and first[2:] == third[2:]


def shifted_logs(folder, count):
    """Logs of sample 1 with every output delay later by the sample number, in ps."""
    folder.mkdir()
    lines = (CASES / "sample_1.out").read_text().splitlines()
    for sample in range(1, count + 1):
        text = []
        for line in lines:
            match = re.match(r"(delay_(?:rise|fall)_\d+)\s*=\s*(\S+)$", line)
            if match:
                line = f"{match[1]:<20}=  {float(match[2]) + sample * 1e-12:.6e}"
            text.append(line)
        (folder / f"sample_{sample}.out").write_text("\n".join(text) + "\n")


def test_default_is_thirty_samples(tmp_path, monkeypatch):
    # one log more than needed, so a larger default fails on the count, not on a missing log
    shifted_logs(tmp_path / "logs", 31)
    seen = tmp_path / "seeds"
    install(tmp_path, monkeypatch, f"sed -n 's/^\\.option seed=//p' deck.spice >> '{seen}'\n"
            + by_seed(logs=tmp_path / "logs"))
    assert mismatch.main(["--netlists", str(CASES / "netlists"), "--jobs", "2",
                          "--build", str(tmp_path / "build")]) == 0

    # count the runs and the reported samples
    seeds = sorted(int(line) for line in seen.read_text().split())
    print(f"stand-in saw {len(seeds)} runs")
    assert seeds == sorted([mismatch.seed(1)] + [mismatch.seed(n) for n in range(1, 31)])
    results = json.loads((tmp_path / "build" / "results.json").read_text())
    assert sorted(results["samples"], key=int) == [str(n) for n in range(1, 31)]


def test_two_samples_are_enough(tmp_path, monkeypatch):
    install(tmp_path, monkeypatch, by_seed())
    assert run(tmp_path, samples=2) == 0


def test_one_sample_fails(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    assert run(tmp_path, samples=1) == 1
    assert "--samples must be at least 2" in capsys.readouterr().err


def test_no_jobs_fails(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    assert run(tmp_path, jobs=0) == 1
    assert "--jobs must be at least 1" in capsys.readouterr().err


def test_ignored_seed_fails_the_run(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, f"cat '{CASES / 'sample_1.out'}'\n")
    assert run(tmp_path) == 1
    assert "give identical figures" in capsys.readouterr().err


def test_unrepeatable_draw_fails_the_run(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed(repeat_case="sample_2.out"))
    assert run(tmp_path) == 1
    assert "the draw is not repeatable" in capsys.readouterr().err


def test_bad_sample_fails_the_run(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed(repeat_case="garbled.out"))
    assert run(tmp_path) == 1
    error = capsys.readouterr().err
    assert "repeat_01 (seed 1001): garbled value for delay_rise_branch1" in error
    assert "Traceback" not in error


def test_ngspice_error_fails_the_run(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, "echo 'Error: unknown subckt: xleaf3'\nexit 1\n")
    assert run(tmp_path) == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_missing_netlist_fails_the_run(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    assert run(tmp_path, netlists=CASES / "one_netlist") == 1
    assert "gbhv__clkbuf_16.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    monkeypatch.setattr(sizing.shutil, "which", lambda name: None)
    assert run(tmp_path) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run(tmp_path) == 1
    assert "PDK_ROOT must point to a kit" in capsys.readouterr().err


def test_kit_without_mismatch_section_fails(tmp_path, monkeypatch, capsys):
    install(tmp_path, monkeypatch, by_seed())
    (Path(os.environ["PDK_ROOT"]) / sizing.LIBRARY).write_text(".lib tt\n.endl tt\n")
    assert run(tmp_path) == 1
    assert "has no tt_mm section" in capsys.readouterr().err
