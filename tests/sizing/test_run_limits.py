# Count limits and stepped operating points of the sizing and mismatch runners

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import mismatch  # noqa: E402
import sizing  # noqa: E402
import standin  # noqa: E402
from sizing import SizingError  # noqa: E402

NAMES = ["input_high", "high_0", "delay_rise_0", "delay_fall_0", "slew_rise_0", "slew_fall_0"]
BUDGET_LINES = (f"1 : condition met: stop  after {sizing.TIME_POINTS}\n"
                "doAnalyses: pause requested\ntran simulation interrupted\n")
RC_DECK = """rc ladder for the time-point budget
V1 a 0 PULSE(0 1 0.1n 0.1n 0.1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
stop after {budget}
tran 1p 10n 0 10p
meas tran delay_rise TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1
echo bench finished
.endc
.end
"""


def with_lines(case, lines, before="input_high"):
    """A saved bench log with lines put in front of the named measure."""
    text = (CASES / "sizing" / case).read_text()
    head, tail = text.split(before, 1)
    return head + lines + before + tail


# time-point budget

def test_budget_met_fails_the_run():
    with pytest.raises(SizingError, match=f"ran past its limit of {sizing.TIME_POINTS} time points"):
        sizing.parse_measures(with_lines("pass.out", BUDGET_LINES), NAMES, "case at tt")


@pytest.mark.parametrize("budget, fails", [(200, True), (5000, False)])
def test_real_ngspice_budget(budget, fails, tmp_path):
    """ngspice 45 itself, on a deck that needs about 1000 time points."""
    log = sizing.run_ngspice(tmp_path / "run", RC_DECK.format(budget=budget), "rc ladder")
    if fails:
        with pytest.raises(SizingError, match="ran past its limit"):
            sizing.parse_measures(log, ["delay_rise"], "rc ladder")
    else:
        assert sizing.parse_measures(log, ["delay_rise"], "rc ladder")["delay_rise"] > 0


def test_error_that_interrupts_is_not_read_as_the_budget():
    with pytest.raises(SizingError, match="ngspice reported") as error:
        sizing.parse_measures((CASES / "sizing" / "model_error.out").read_text(), NAMES, "case at tt")
    assert "time points" not in str(error.value)


def test_tree_deck_bounds_the_run_by_count():
    corner = sizing.read_corners()[0]
    deck = sizing.render(sizing.TREE_DECK, corner, clkbuf_8="a.spice", clkbuf_16="b.spice")
    control = deck.split(".control", 1)[1]
    assert f"stop after {sizing.TIME_POINTS}\nrun\n" in control
    assert ".option klu pivrel=0.1 trtol=0.003" in deck
    assert ".tran 5p 8n 0 200p" in deck


def test_tree_deck_measures_the_first_period():
    corner = sizing.read_corners()[0]
    deck = sizing.render(sizing.TREE_DECK, corner, clkbuf_8="a.spice", clkbuf_16="b.spice")
    measures = [line for line in deck.splitlines() if line.strip().startswith("meas ")]
    assert len(measures) == 1 + 5 + 2 + 2 + 4 * 2, measures
    for line in measures:
        assert "RISE=2" not in line and "FALL=2" not in line, line
        assert "RISE=1" in line or "FALL=1" in line, line


# stepped operating points

@pytest.mark.parametrize("lines, kinds", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
     "Note: Starting source stepping\nNote: Source stepping completed\n",
     ["dynamic gmin", "true gmin", "source"]),
    ("Note: Starting source stepping\nNote: Source stepping completed\n", ["source"]),
    ("Note: Dynamic gmin stepping completed\n", []),
])
def test_stepping_kinds(lines, kinds):
    assert sizing.stepped(with_lines("pass.out", lines)) == kinds


def test_stepping_of_a_real_run():
    """The first lines that ngspice 45 printed for the extracted path with KLU's default pivot
    threshold, whose operating point fell back to source stepping."""
    text = (CASES / "sizing" / "stepped_op.out").read_text()
    assert sizing.stepped(text) == ["dynamic gmin", "true gmin", "source"]


def test_stepped_run_is_reported(tmp_path, monkeypatch, capsys):
    log = tmp_path / "stepped.out"
    log.write_text(with_lines("pass.out", "Note: Starting source stepping\n"
                                          "Note: Source stepping completed\n"))
    standin.install(sizing, tmp_path, monkeypatch, f"cat '{log}'\n")
    text = sizing.run_ngspice(tmp_path / "run", "* deck\n.end\n", "case at tt")
    assert sizing.parse_measures(text, NAMES, "case at tt")["high_0"] == pytest.approx(4.9967e-9)
    assert "note: case at tt: an operating point needed source stepping" in capsys.readouterr().out


def test_plain_run_reports_nothing(tmp_path, monkeypatch, capsys):
    standin.install(sizing, tmp_path, monkeypatch, f"cat '{CASES / 'sizing' / 'pass.out'}'\n")
    sizing.run_ngspice(tmp_path / "run", "* deck\n.end\n", "case at tt")
    assert "note:" not in capsys.readouterr().out


def test_stepped_mismatch_sample_is_reported(tmp_path, monkeypatch, capsys):
    logs = tmp_path / "logs"
    logs.mkdir()
    for sample in (1, 2, 3):
        text = (CASES / "mismatch" / f"sample_{sample}.out").read_text()
        if sample == 2:
            text = "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + text
        (logs / f"sample_{sample}.out").write_text(text)
    script = (f"sample=$(($(sed -n 's/^\\.option seed=//p' deck.spice) - {mismatch.SEED_BASE}))\n"
              f"cat '{logs}/sample_'$sample.out\n")
    standin.install(sizing, tmp_path, monkeypatch, script)
    library = Path(os.environ["PDK_ROOT"]) / sizing.LIBRARY
    library.write_text(".lib tt_mm\n.endl tt_mm\n")
    assert mismatch.main(["--netlists", str(CASES / "mismatch" / "netlists"), "--samples", "3",
                          "--jobs", "1", "--build", str(tmp_path / "build")]) == 0
    notes = [line for line in capsys.readouterr().out.splitlines() if line.startswith("note:")]
    assert notes == [f"note: sample_02 (seed {mismatch.SEED_BASE + 2}): an operating point "
                     "needed true gmin stepping"]
