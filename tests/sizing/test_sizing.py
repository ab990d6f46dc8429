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
    return stage_values({}) | values


def stage_values(high_ps, root=(230.0, 228.0), branch=(235.0, 231.0), leaf=(235.0, 237.5)):
    """Stage delays (rise, fall in ps) and output high times that agree with them.

    Every output's high time is the input's plus the stage sum, plus high_ps[output] on top.
    """
    values = {"input_high": 5e-9, "delay_rise_trunk": root[0] * 1e-12,
              "delay_fall_trunk": root[1] * 1e-12}
    for k in range(sizing.TILES):
        values[f"stage_rise_branch{k}"] = branch[0] * 1e-12
        values[f"stage_fall_branch{k}"] = branch[1] * 1e-12
    total = (root[1] - root[0]) + (branch[1] - branch[0]) + (leaf[1] - leaf[0])
    for k in range(sizing.OUTPUTS):
        values[f"stage_rise_leaf{k}"] = leaf[0] * 1e-12
        values[f"stage_fall_leaf{k}"] = leaf[1] * 1e-12
        values[f"high_{k}"] = 5e-9 + (total + high_ps.get(k, 0.0)) * 1e-12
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


# stage-by-stage sum

def test_stage_sum_takes_falling_minus_rising():
    parts = sizing.stage_sum(stage_values({}), 6)
    assert parts == pytest.approx({"root": -2.0, "branch": -4.0, "leaf": 2.5})


def test_stage_sum_takes_the_output_tile():
    values = stage_values({})
    values["stage_fall_branch1"] = 239e-12
    assert sizing.stage_sum(values, 3)["branch"] == pytest.approx(-4.0)
    assert sizing.stage_sum(values, 4)["branch"] == pytest.approx(4.0)


@pytest.mark.parametrize("offset", [0.99, -0.99])
def test_stage_sum_within_tolerance_passes(offset):
    sizing.check_stage_sums(stage_values({9: offset}), "case at sf")


@pytest.mark.parametrize("offset", [1.01, -1.01])
def test_stage_sum_past_tolerance_fails(offset):
    with pytest.raises(SizingError, match="case at sf: output 9 has a DCD"):
        sizing.check_stage_sums(stage_values({9: offset}), "case at sf")


def test_swapped_stage_edges_fail():
    # the high times of one sizing against stage delays read with rise and fall swapped
    values = stage_values({})
    swapped = stage_values({}, root=(228.0, 230.0), branch=(231.0, 235.0), leaf=(237.5, 235.0))
    for name in values:
        if name.startswith(("stage_", "delay_")):
            values[name] = swapped[name]
    with pytest.raises(SizingError, match="more than 1 ps apart"):
        sizing.check_stage_sums(values, "case at sf")


def test_stage_sum_needs_every_measure():
    values = stage_values({})
    del values["stage_rise_leaf13"]
    with pytest.raises(SizingError, match="no stage_rise_leaf13"):
        sizing.stage_sum(values, 13)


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
    ("no_pfet_length.spice", "unreadable device line: XMP1"),
    ("no_pfet_length_first.spice", "unreadable device line: XMP1"),
    ("second_pfet.spice", "gate A has a second sky130_fd_pr__pfet_g5v0d10v5 line: XMP9"),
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


def test_template_edited_during_a_sweep_is_not_read_again(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    corner = sizing.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
    template = tmp_path / "bench.spice"
    template.write_text("first deck at $vdd V\n")
    assert sizing.render(template, corner) == "first deck at 3.3 V\n"
    template.write_text("edited deck\n")
    assert sizing.render(template, corner) == "first deck at 3.3 V\n"


def test_device_currents_use_the_default_widths(tmp_path, monkeypatch):
    # keep each deck, and give sf and fs their skew by the run folder's corner name
    decks = tmp_path / "decks"
    decks.mkdir()
    skewed = {process: (nfet, pfet) for process, nfet, pfet in standin.SKEWED}
    script = (f'cp deck.spice "$(mktemp -p \'{decks}\')"\n'
              'case "$(basename "$PWD")" in\n'
              + "".join(f"  {process}_*) nfet={nfet} pfet={pfet} ;;\n"
                        for process, (nfet, pfet) in skewed.items() if process != "tt")
              + f"  *) nfet={skewed['tt'][0]} pfet={skewed['tt'][1]} ;;\n"
              'esac\n'
              'for name in full half; do\n'
              '  echo "nfet_$name = $nfet"\n'
              '  echo "pfet_$name = $pfet"\n'
              'done\n'
              'echo "bench finished"\n')
    measure_currents = sizing.measure_currents
    standin.install(sizing, tmp_path, monkeypatch, script)
    monkeypatch.setattr(sizing, "measure_currents", measure_currents)
    assert sizing.main(["--currents", "--jobs", "1", "--build", str(tmp_path / "build")]) == 0

    # check the device lines of every deck
    recorded = list(decks.iterdir())
    print(f"stand-in saw {len(recorded)} device-current decks")
    assert len(recorded) == len(sizing.read_corners())
    for path in recorded:
        devices = [line.split() for line in path.read_text().splitlines()
                   if line[:1] in ("X", "x", "M", "m")]
        nfets = [fields for fields in devices if sizing.NFET in fields]
        pfets = [fields for fields in devices if sizing.PFET in fields]
        assert nfets and all("w=0.75" in fields for fields in nfets), path.read_text()
        assert pfets and all("w=1.5" in fields for fields in pfets), path.read_text()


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


# extracted path

def fake_tools(tmp_path, monkeypatch, extract_script):
    """A stand-in generator, and a stand-in signoff that runs extract_script."""
    tools = tmp_path / "tools"
    generator = standin.tool(tools, "gridbuffer", 'echo "$@" >> "$(dirname "$0")/chain_calls"\n')
    monkeypatch.setattr(sizing, "GENERATOR", generator)
    standin.tool(tools, "signoff", extract_script)
    monkeypatch.setenv("PATH", f"{tools}:{sizing.os.environ['PATH']}")
    return tools


# write an empty netlist for each cell into the folder after --to
WRITE_NETLISTS = ('while [ "$1" != "--to" ]; do shift; done\n'
                  'mkdir -p "$2" && touch "$2/gbhv__clkbuf_8.spice" "$2/gbhv__clkbuf_16.spice"\n')


def extracted_candidate(tmp_path):
    candidate = sizing.read_candidates(sizing.CANDIDATES)[0]
    paths, stages = sizing.prepare_cells(candidate, tmp_path / "run")
    return candidate, paths, stages


def test_extraction_draws_each_cell_with_its_widths(tmp_path, monkeypatch):
    tools = fake_tools(tmp_path, monkeypatch, WRITE_NETLISTS)
    candidate, paths, stages = extracted_candidate(tmp_path)
    netlists = sizing.extract_cells(candidate, paths, stages, tmp_path / "run")
    assert netlists["gbhv__clkbuf_16"] == tmp_path / "run" / "extracted" / "gbhv__clkbuf_16.spice"
    calls = (tools / "chain_calls").read_text().splitlines()
    assert calls[0].endswith("gbhv__clkbuf_8 X 2:750:1500 8:750:1500")
    assert calls[1].endswith("gbhv__clkbuf_16 X 4:750:1500 16:750:1500")


def test_failed_extraction_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, "echo 'FAIL  gbhv__clkbuf_8: no match'\nexit 1\n")
    candidate, paths, stages = extracted_candidate(tmp_path)
    with pytest.raises(SizingError, match="first_sizing extraction: extract exited with 1"):
        sizing.extract_cells(candidate, paths, stages, tmp_path / "run")


def test_extraction_without_netlists_fails(tmp_path, monkeypatch):
    fake_tools(tmp_path, monkeypatch, "exit 0\n")
    candidate, paths, stages = extracted_candidate(tmp_path)
    with pytest.raises(SizingError, match="signoff extract wrote no"):
        sizing.extract_cells(candidate, paths, stages, tmp_path / "run")


def test_extraction_without_generator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "GENERATOR", tmp_path / "nokit" / "gridbuffer")
    candidate, paths, stages = extracted_candidate(tmp_path)
    with pytest.raises(SizingError, match="run make generator"):
        sizing.extract_cells(candidate, paths, stages, tmp_path / "run")


def test_committed_sizing_without_make_extract_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "EXTRACTED", tmp_path / "nokit")
    chosen = next(c for c in sizing.read_candidates(sizing.CANDIDATES) if c.from_cells)
    with pytest.raises(SizingError, match="run make extract"):
        sizing.extract_cells(chosen, {}, {}, tmp_path / "run")


def test_extracted_run_uses_the_extracted_netlists(tmp_path, monkeypatch):
    standin.install(sizing, tmp_path, monkeypatch,
                    "grep '^.include' deck.spice\necho 'Error: stand-in stops here'\n")
    fake_tools(tmp_path, monkeypatch, WRITE_NETLISTS)
    arguments = ["--extracted", "--only", "first_sizing", "--corners", "tt_025C_3v30",
                 "--jobs", "1", "--build", str(tmp_path / "build")]
    assert sizing.main(arguments) == 1
    run = tmp_path / "build" / "extracted" / "first_sizing"
    log = (run / "tt_025C_3v30" / "ngspice.log").read_text()
    assert f".include {run / 'extracted' / 'gbhv__clkbuf_8.spice'}" in log
    assert f".include {run / 'extracted' / 'gbhv__clkbuf_16.spice'}" in log
