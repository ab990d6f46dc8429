# Sizing runner tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "sizing"
sys.path.insert(0, str(ROOT / "benches" / "sizing"))

import sizing  # noqa: E402
import standin  # noqa: E402
from sizing import SizingError, Stage  # noqa: E402

NAMES = ["input_high", "high_0", "delay_rise_0", "delay_fall_0", "slew_rise_0", "slew_fall_0"]


def parse(case, names=NAMES):
    return sizing.parse_measures((CASES / case).read_text(), names, "case at tt")


# measure parsing

def test_complete_output_reads():
    values = parse("pass.out")
    assert values["input_high"] == pytest.approx(5e-9)
    assert values["high_0"] == pytest.approx(4.9967e-9)
    assert values["slew_fall_0"] == pytest.approx(1.07328e-10)


@pytest.mark.parametrize("case, message", [
    ("failed_measure.out", "high_0"),
    ("garbled.out", "garbled value for high_0"),
    ("not_a_number.out", "high_0 is not a number"),
    ("truncated.out", "stopped before the end"),
    ("repeated.out", "high_0 printed twice"),
    ("model_error.out", "ngspice reported"),
])
def test_bad_output_fails(case, message):
    with pytest.raises(SizingError, match=message) as error:
        parse(case)
    assert "case at tt" in str(error.value)


def test_missing_measure_fails():
    with pytest.raises(SizingError, match="measure high_1 missing"):
        parse("pass.out", NAMES + ["high_1"])


# worst values

@pytest.mark.parametrize("dcd, worst", [
    ({"tt": 8.0, "ss": -9.0, "ff": 1.0}, "ss"),
    ({"tt": -9.0, "ss": 8.0, "ff": 1.0}, "tt"),
    ({"tt": 1.0, "ss": 8.0, "ff": -9.0}, "ff"),
    ({"tt": 1.0, "ss": -9.0, "ff": 8.0}, "ss"),
    ({"tt": -4.0, "ss": 4.0}, "tt"),
])
def test_worst_corner(dcd, worst):
    assert sizing.worst_corner(dcd) == worst


def test_worst_corner_rejects_missing_values():
    with pytest.raises(SizingError):
        sizing.worst_corner({})
    with pytest.raises(SizingError):
        sizing.worst_corner({"tt": 1.0, "ss": float("nan")})


def tree_values(high_ps):
    values = {"input_high": 5e-9}
    for k in range(sizing.OUTPUTS):
        values[f"high_{k}"] = 5e-9
        values[f"delay_rise_{k}"] = 700e-12
        values[f"delay_fall_{k}"] = 690e-12
        values[f"slew_rise_{k}"] = 100e-12
        values[f"slew_fall_{k}"] = 110e-12
    for k, high in high_ps.items():
        values[f"high_{k}"] = 5e-9 + high * 1e-12
    return values


@pytest.mark.parametrize("high_ps, dcd", [
    ({3: 2.0, 11: -3.0}, -3.0),
    ({3: -3.0, 11: 2.0}, -3.0),
    ({3: 3.0, 11: -2.0}, 3.0),
    ({3: -2.0, 11: 3.0}, 3.0),
])
def test_worst_output_keeps_its_sign(high_ps, dcd):
    assert sizing.summarize_tree(tree_values(high_ps))["dcd"] == pytest.approx(dcd, abs=1e-6)


def test_slowest_transition_and_mean_delay():
    values = tree_values({})
    values["slew_rise_5"] = 130e-12
    values["slew_fall_9"] = 140e-12
    values["delay_rise_2"] = 716e-12
    figures = sizing.summarize_tree(values)
    assert figures["slew_rise"] == pytest.approx(130.0)
    assert figures["slew_fall"] == pytest.approx(140.0)
    assert figures["delay_rise"] == pytest.approx(701.0)
    assert figures["delay_fall"] == pytest.approx(690.0)


# layout limits

def clkbuf_8(first_fingers=4, nfet=0.42, pfet=1.5, output_fingers=8):
    return [Stage(first_fingers, nfet, pfet), Stage(output_fingers, 0.42, 1.15)]


@pytest.mark.parametrize("stages", [
    clkbuf_8(),
    clkbuf_8(nfet=0.75),
    clkbuf_8(pfet=0.42),
    clkbuf_8(nfet=0.745),
    clkbuf_8(first_fingers=1),
])
def test_layout_limits_pass(stages):
    sizing.check_layout("gbhv__clkbuf_8", stages)


@pytest.mark.parametrize("stages, message", [
    (clkbuf_8(nfet=0.755), "outside"),
    (clkbuf_8(pfet=1.505), "outside"),
    (clkbuf_8(nfet=0.415), "outside"),
    (clkbuf_8(pfet=0.415), "outside"),
    (clkbuf_8(nfet=0.7475), "grid"),
    (clkbuf_8(first_fingers=5), "at most 4"),
    (clkbuf_8(first_fingers=0), "fingers"),
    (clkbuf_8(output_fingers=7), "expected 8"),
])
def test_layout_limits_fail(stages, message):
    with pytest.raises(SizingError, match=message):
        sizing.check_layout("gbhv__clkbuf_8", stages)


def test_clkbuf_16_output_needs_16_fingers():
    stages = [Stage(8, 0.75, 1.325), Stage(15, 0.42, 1.08)]
    with pytest.raises(SizingError, match="expected 16"):
        sizing.check_layout("gbhv__clkbuf_16", stages)


# schematics and candidate table

def test_committed_schematics_meet_the_limits():
    for name, path in (("gbhv__clkbuf_8", sizing.CELL_CLKBUF_8),
                       ("gbhv__clkbuf_16", sizing.CELL_CLKBUF_16)):
        stages = sizing.read_cell(path, name)
        sizing.check_layout(name, stages)
        assert stages[1].fingers == sizing.OUTPUT_FINGERS[name]


def test_generated_schematic_reads_back(tmp_path):
    stages = [Stage(3, 0.6, 1.45), Stage(8, 0.5, 1.2)]
    path = tmp_path / "gbhv__clkbuf_8.spice"
    path.write_text(sizing.cell_text("gbhv__clkbuf_8", stages))
    assert sizing.read_cell(path, "gbhv__clkbuf_8") == stages


@pytest.mark.parametrize("case, message", [
    ("unequal_fingers.spice", "unequal"),
    ("wrong_ports.spice", "ports"),
    ("short_length.spice", "l=0.45"),
    ("three_stages.spice", "expected two stages"),
])
def test_bad_schematic_fails(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_cell(CASES / case, "gbhv__clkbuf_8")


def test_committed_candidate_table_reads():
    candidates = sizing.read_candidates(sizing.CANDIDATES)
    assert candidates[0].name == "first_sizing"
    assert any(c.from_cells for c in candidates)


def test_candidate_sizes_come_from_their_own_columns():
    candidates = sizing.read_candidates(CASES / "distinct_widths.txt")
    assert candidates[0].stages == {
        "gbhv__clkbuf_8": [Stage(3, 0.45, 1.4), Stage(8, 0.5, 1.2)],
        "gbhv__clkbuf_16": [Stage(5, 0.55, 1.3), Stage(16, 0.6, 1.1)],
    }
    assert candidates[1].from_cells and candidates[1].stages is None


@pytest.mark.parametrize("case, message", [
    ("garbled_candidates.txt", ":3: expected"),
    ("unreadable_candidates.txt", ":3:"),
])
def test_bad_candidate_table_fails(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_candidates(CASES / case)


# skewed corners

def currents(process, nfet, pfet):
    corner = sizing.Corner(f"{process}_025C_3v30", process, 3.3, 25.0)
    return corner, {"nfet_full": nfet, "pfet_full": pfet, "nfet_half": nfet, "pfet_half": pfet}


def test_skewed_corners_match_the_kit():
    table = dict([currents("tt", 261e-6, 236e-6), currents("sf", 281e-6, 217e-6),
                  currents("fs", 243e-6, 255e-6)])
    assert "fast nFET" in sizing.check_skew_corners(table)


def test_swapped_skewed_corners_fail():
    table = dict([currents("tt", 261e-6, 236e-6), currents("sf", 243e-6, 255e-6),
                  currents("fs", 281e-6, 217e-6)])
    with pytest.raises(SizingError, match="sf"):
        sizing.check_skew_corners(table)


def test_skewed_corners_need_tt_sf_and_fs():
    table = dict([currents("tt", 261e-6, 236e-6), currents("sf", 281e-6, 217e-6)])
    with pytest.raises(SizingError, match="cannot be checked"):
        sizing.check_skew_corners(table)


# missing tools

def test_missing_kit_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "nokit"))
    assert sizing.main(["--currents"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_missing_ngspice_fails(monkeypatch, capsys):
    monkeypatch.setattr(sizing.shutil, "which", lambda name: None)
    assert sizing.main(["--currents"]) == 1
    assert "ngspice" in capsys.readouterr().err


# whole runs with a stand-in for ngspice

def fake_run(tmp_path, monkeypatch, output_case):
    standin.install(sizing, tmp_path, monkeypatch, f"cat '{CASES / output_case}'\n")
    return ["--only", "first_sizing", "--corners", "ss_100C_3v00", "--jobs", "1",
            "--build", str(tmp_path / "build")]


def test_failed_measure_fails_the_run(tmp_path, monkeypatch, capsys):
    arguments = fake_run(tmp_path, monkeypatch, "failed_measure.out")
    assert sizing.main(arguments) == 1
    error = capsys.readouterr().err
    assert "first_sizing at ss_100C_3v00" in error
    assert "high_0" in error


def test_incomplete_output_fails_the_run(tmp_path, monkeypatch, capsys):
    arguments = fake_run(tmp_path, monkeypatch, "pass.out")
    assert sizing.main(arguments) == 1
    assert "first_sizing at ss_100C_3v00: measure high_1 missing" in capsys.readouterr().err


def test_missing_cell_file_fails_the_run(tmp_path, monkeypatch, capsys):
    standin.install(sizing, tmp_path, monkeypatch, "exit 1\n")
    missing = tmp_path / "gbhv__clkbuf_16.spice"
    monkeypatch.setattr(sizing, "CELL_CLKBUF_16", missing)
    arguments = ["--only", "chosen", "--corners", "ss_100C_3v00", "--jobs", "1",
                 "--build", str(tmp_path / "build")]
    assert sizing.main(arguments) == 1
    error = capsys.readouterr().err
    assert f"sizing: FAILED: chosen: {missing} is missing" in error.splitlines()
    assert "Traceback" not in error


def test_garbled_template_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    corner = sizing.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
    with pytest.raises(SizingError, match="cannot fill in"):
        sizing.render(CASES / "garbled_template.spice", corner)


def test_relative_build_folder_reaches_the_schematics(tmp_path, monkeypatch):
    # a stand-in that fails the way ngspice does on an include it cannot open
    script = ('for file in $(sed -n "s/^\\.include //p" deck.spice); do\n'
              '  [ -f "$file" ] || { echo "Error: Could not find include file $file"; exit 1; }\n'
              'done\n'
              'echo "$(grep -c "^\\.include " deck.spice) includes found"\n'
              'exit 1\n')
    standin.install(sizing, tmp_path, monkeypatch, script)
    monkeypatch.chdir(tmp_path)
    arguments = ["--only", "first_sizing", "--corners", "tt_025C_3v30", "--jobs", "1",
                 "--build", "relative/build"]
    assert sizing.main(arguments) == 1
    log = (tmp_path / "relative" / "build" / "first_sizing" / "tt_025C_3v30" / "ngspice.log").read_text()
    assert "2 includes found" in log, log
