# Round-trip test checks
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CASES = ROOT / "tests" / "cases" / "roundtrip"
CELL = "gbhv__inv_1"
sys.path.insert(0, str(HERE))
import roundtrip  # noqa: E402


def magic(folder, script):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    (folder / "script.tcl").write_text("crashbackups stop\ndrc off\n" + script + "quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "script.tcl"],
                   cwd=folder, check=True, timeout=120, stdin=subprocess.DEVNULL,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


@pytest.fixture(scope="session")
def reference(tmp_path_factory):
    """GDS that Magic writes from the good cases, standing in for the generator's"""
    folder = tmp_path_factory.mktemp("reference")
    for path in (CASES / "good").glob("*.mag"):
        shutil.copy(path, folder)
    print("writing the reference GDS from", CASES / "good")
    magic(folder, f"load {CELL}\ngds write {CELL}.gds\nload inv_pair\ngds write inv_pair.gds\n")
    for cell in (CELL, "inv_pair"):
        assert (folder / f"{cell}.gds").stat().st_size > 0
    return folder


def make_build(tmp_path, reference, case, cells=(CELL,), gds=(CELL,)):
    """A build folder with a case's .mag files and the reference GDS"""
    build = tmp_path / "build"
    (build / "mag").mkdir(parents=True)
    (build / "gds").mkdir()
    for cell in cells:
        shutil.copy(CASES / case / f"{cell}.mag", build / "mag")
    for cell in gds:
        shutil.copy(reference / f"{cell}.gds", build / "gds")
    return build


def run(build, *cells, env=None, cwd=None):
    process = subprocess.run([sys.executable, str(HERE / "roundtrip.py"), "--build", str(build), *cells],
                             capture_output=True, text=True, timeout=600, env=env, cwd=cwd)
    print(process.stdout, process.stderr)
    return process.returncode, process.stdout


def failures(output):
    return [line for line in output.splitlines() if line.startswith("  FAIL ")]


def fake_tools(tmp_path, **scripts):
    """A folder of stand-in tools, with real ones linked in by name"""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, body in scripts.items():
        path = folder / name
        if body is None:
            path.symlink_to(shutil.which(name))
        else:
            path.write_text("#!/bin/sh\n" + body + "\n")
            path.chmod(0o755)
    return folder


# cells that must pass

def test_good_inverter_passes(tmp_path, reference):
    build = make_build(tmp_path, reference, "good")
    code, output = run(build, CELL)
    assert code == 0 and failures(output) == []
    assert "1 of 1 cells pass" in output
    assert "equal" in output.split("time  result")[1]
    assert roundtrip.NOT_COMPARED in output


def test_relative_build_folder_passes(tmp_path, reference):
    make_build(tmp_path, reference, "good")
    code, output = run("build", CELL, cwd=tmp_path)
    assert code == 0 and failures(output) == []
    assert (tmp_path / "build" / "roundtrip" / CELL / "magic.gds").is_file()


def test_all_cells_found_when_none_named(tmp_path, reference):
    build = make_build(tmp_path, reference, "good")
    code, output = run(build)
    assert code == 0 and f"{CELL}: passes" in output


def test_hierarchical_pair_passes(tmp_path, reference):
    build = make_build(tmp_path, reference, "good", cells=("inv_pair", CELL), gds=("inv_pair",))
    code, output = run(build, "inv_pair")
    assert code == 0 and failures(output) == []


def test_built_cells_pass_as_magic_writes_them(tmp_path):
    built = ROOT / "build" / "gds"
    names = ["gbhv__inv_1", "gbhv__tap_2", "gbhv__fill_1", "gbhv__abut_array"]
    if not all((built / f"{name}.gds").is_file() for name in names):
        pytest.fail(f"{built} lacks a cell; run make cells first")
    build = tmp_path / "build"
    shutil.copytree(built, build / "gds")
    (build / "mag").mkdir()
    magic(build / "mag", f"gds read {{{built / 'gbhv__abut_array.gds'}}}\n"
          + "".join(f"load {name}\n" for name in names) + "writeall force\n")
    code, output = run(build, *names)
    assert code == 0 and "4 of 4 cells pass" in output


# geometry

def test_met1_moved_5nm_fails_on_met1_only(tmp_path, reference):
    build = make_build(tmp_path, reference, "met1_moved")
    code, output = run(build, CELL)
    assert code == 1
    assert [line.split()[1] for line in failures(output) if ": XOR" in line] == ["met1:"]


def test_missing_mcon_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "mcon_missing")
    code, output = run(build, CELL)
    assert code == 1 and "mcon: shapes only in the generator's GDS" in output


def test_extra_met2_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "met2_extra")
    code, output = run(build, CELL)
    assert code == 1 and "met2: shapes only in Magic's GDS" in output


def test_header_only_mag_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "header_only")
    code, output = run(build, CELL)
    assert code == 1 and "Magic's GDS has no shapes on any compared layer" in output


# netlists

def test_port_label_on_wrong_net_fails_in_netgen(tmp_path, reference):
    build = make_build(tmp_path, reference, "label_wrong_net")
    code, output = run(build, CELL)
    assert code == 1
    assert not [line for line in failures(output) if ": XOR" in line]
    assert any(line.startswith("  FAIL netgen:") for line in failures(output))


def test_swapped_port_order_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "port_order")
    code, output = run(build, CELL)
    assert code == 1 and "port order differs: .mag Y A" in output


def test_gates_drawn_as_poly_fail_without_devices(tmp_path, reference):
    build = make_build(tmp_path, reference, "gates_as_poly")
    code, output = run(build, CELL)
    assert code == 1 and ".mag netlist has no devices" in output


@pytest.mark.xfail(strict=True, reason="port use and direction reach neither the GDS nor the "
                   "extracted netlist, so the round trip cannot see them")
def test_wrong_port_direction_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "port_direction")
    code, output = run(build, CELL)
    assert code == 1


@pytest.mark.xfail(strict=True, reason="the FIXED_BBOX property is drawn as the boundary, "
                   "which the round trip leaves out")
def test_wrong_abutment_box_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "bbox_wrong")
    code, output = run(build, CELL)
    assert code == 1


# missing and garbled inputs

def test_missing_mag_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good", cells=())
    code, output = run(build, CELL)
    assert code == 1 and f"{CELL}.mag is missing" in output


def test_no_cells_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good", cells=(), gds=())
    code, output = run(build)
    assert code == 1 and "no cells named" in output


def test_empty_mag_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good", cells=())
    (build / "mag" / f"{CELL}.mag").write_text("")
    code, output = run(build, CELL)
    assert code == 1 and f"{CELL}.mag is empty" in output
    assert "Magic's GDS has no shapes" in output


def test_garbled_line_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "garbled")
    code, output = run(build, CELL)
    assert code == 1 and "line not understood: 'rect 94 107 194'" in output


def test_wrong_technology_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "nokit")
    code, output = run(build, CELL)
    assert code == 1 and 'has technology "nokit"' in output


def test_pair_without_its_leaf_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good", cells=("inv_pair",), gds=("inv_pair",))
    code, output = run(build, "inv_pair")
    assert code == 1 and f"{CELL}.mag is missing" in output
    assert "magic said:" in output


def test_missing_generator_gds_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good", gds=())
    code, output = run(build, CELL)
    assert code == 1 and f"gds/{CELL}.gds is missing" in output


# tools

def test_magic_missing_from_path_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good")
    tools = fake_tools(tmp_path, netgen=None)
    code, output = run(build, CELL, env={**os.environ, "PATH": str(tools)})
    assert code == 1 and "magic is not on PATH" in output


def test_netgen_missing_from_path_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good")
    tools = fake_tools(tmp_path, magic=None)
    code, output = run(build, CELL, env={**os.environ, "PATH": str(tools)})
    assert code == 1 and "netgen is not on PATH" in output


def test_magic_without_pdk_root_fails(tmp_path, reference):
    build = make_build(tmp_path, reference, "good")
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    code, output = run(build, CELL, env=env)
    assert code == 1 and "PDK_ROOT is not set" in output


def test_magic_time_out_fails(tmp_path, reference, monkeypatch, capsys):
    build = make_build(tmp_path, reference, "good")
    tools = fake_tools(tmp_path, magic="sleep 30")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(roundtrip, "MAGIC_TIMEOUT", 1)
    assert roundtrip.main(["--build", str(build), CELL]) == 1
    assert "magic timed out after 1 s" in capsys.readouterr().out


def test_magic_crash_fails(tmp_path, reference, monkeypatch, capsys):
    build = make_build(tmp_path, reference, "good")
    tools = fake_tools(tmp_path, magic="kill -SEGV $$")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    assert roundtrip.main(["--build", str(build), CELL]) == 1
    output = capsys.readouterr().out
    assert "magic crashed with signal 11" in output or "magic exited with code 139" in output


def test_magic_that_does_nothing_fails(tmp_path, reference, monkeypatch, capsys):
    build = make_build(tmp_path, reference, "good")
    tools = fake_tools(tmp_path, magic="exit 0")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    assert roundtrip.main(["--build", str(build), CELL]) == 1
    output = capsys.readouterr().out
    assert "magic never ran the script" in output and "Magic wrote no GDS" in output


def test_netgen_time_out_fails(tmp_path, reference, monkeypatch, capsys):
    build = make_build(tmp_path, reference, "good")
    tools = fake_tools(tmp_path, netgen="sleep 30")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(roundtrip, "NETGEN_TIMEOUT", 1)
    assert roundtrip.main(["--build", str(build), CELL]) == 1
    assert "netgen timed out after 1 s" in capsys.readouterr().out


# report readers

MATCH = "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"


@pytest.mark.parametrize("text, deviceless, problem", [
    (MATCH, False, None),
    ("", False, "netgen wrote no report"),
    ("Cell pin lists are equivalent.\n", False, "netgen gave no final result"),
    ("Final result: Netlists do not match.\n", False, "netgen: Netlists do not match."),
    (MATCH + "Property errors were found.\n", False, "netgen: Property errors were found"),
    ("Final result: Top level cell failed pin matching.\n", False,
     "netgen: Top level cell failed pin matching."),
    ("(no matching pin)                          |VGND\n" + MATCH, False, "netgen: (no matching pin)"),
    ("Final result: Verify:  cell x has no elements and/or nodes.  Not checked.\n", True, None),
    ("Final result: Verify:  cell x has no elements and/or nodes.  Not checked.\n", False,
     "netgen: Verify:  cell x has no elements and/or nodes.  Not checked."),
])
def test_netgen_report(text, deviceless, problem):
    problems = roundtrip.netgen_problems(text, deviceless)
    if problem is None:
        assert problems == []
    else:
        assert problem in problems


@pytest.mark.parametrize("text, problem", [
    (".subckt flat A Y\nX0 Y A VGND VNB nfet\n.ends\n", None),
    ("* nothing\n", "holds 0 subcircuits"),
    (".subckt flat A\n.ends\n.subckt flat B\n.ends\n", "holds 2 subcircuits"),
    (".subckt other A\n.ends\n", "holds 1 subcircuits, not exactly one named flat"),
    ("", "is missing or empty"),
])
def test_netlist_reader(tmp_path, text, problem):
    path = tmp_path / "flat.spice"
    path.write_text(text)
    netlist, found = roundtrip.read_netlist(path)
    if problem is None:
        assert found is None and netlist == (["A", "Y"], 1)
    else:
        assert netlist is None and problem in found


def test_netlist_continuation_lines(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(".subckt flat A Y\n+ VGND VPWR\nX0 Y A VGND VNB nfet\n+ w=1\n.ends\n")
    assert roundtrip.read_netlist(path) == ((["A", "Y", "VGND", "VPWR"], 1), None)


@pytest.mark.parametrize("mag_ports, gds_ports, problem", [
    (["A", "Y"], ["A", "Y"], None),
    (["A"], ["A", "Y"], "only in .mag [], only in generator GDS ['Y']"),
    (["A", "Y"], ["A"], "only in .mag ['Y'], only in generator GDS []"),
    (["Y", "A"], ["A", "Y"], "port order differs"),
    ([], ["A"], "no ports"),
    (["A"], [], "no ports"),
])
def test_port_check(mag_ports, gds_ports, problem):
    problems = roundtrip.port_problems(mag_ports, gds_ports)
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


@pytest.mark.parametrize("layer, problems, notes", [("HVI", 0, 1), ("MET1", 1, 0), ("LICON", 1, 0)])
def test_magic_feedback(tmp_path, layer, problems, notes):
    path = tmp_path / "feedback.txt"
    path.write_text(f'box 0 0 1 1\nfeedback add "CIF error in cell top, layer {layer}: '
                    'parent and child disagree on CIF" pale\n')
    found = roundtrip.feedback_problems(path)
    assert (len(found[0]), len(found[1])) == (problems, notes)


def test_magic_feedback_missing(tmp_path):
    assert roundtrip.feedback_problems(tmp_path / "feedback.txt")[0] != []


def test_lint_accepts_the_writer_format(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 1\n<< metal1 >>\nrect 0 0 10 10\n"
                    "<< labels >>\nrlabel metal1 s 0 0 10 10 0 VGND\nport 0 nsew ground bidirectional abutment\n"
                    "<< properties >>\nstring FIXED_BBOX 0 0 10 10\n<< end >>\n")
    assert roundtrip.lint_mag(path) == []


@pytest.mark.parametrize("line, problem", [
    ("rect 10 0 10 10", "rectangle without area"),
    ("rect 0 0 10", "line not understood"),
    ("rectangle 0 0 10 10", "line not understood"),
    ("", "line not understood"),
])
def test_lint_rejects_bad_lines(tmp_path, line, problem):
    path = tmp_path / "cell.mag"
    path.write_text(f"magic\ntech sky130A\n<< metal1 >>\n{line}\n<< end >>\n")
    assert any(problem in found for found in roundtrip.lint_mag(path))


def test_lint_needs_header_and_end(tmp_path):
    path = tmp_path / "cell.mag"
    path.write_text("<< metal1 >>\nrect 0 0 10 10\n")
    problems = " ".join(roundtrip.lint_mag(path))
    assert "first line" in problems and "last line" in problems and "no tech line" in problems
