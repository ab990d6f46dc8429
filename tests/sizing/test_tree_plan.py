# Tree plan estimate tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = ROOT / "build" / "gen" / "gridbuffer"
sys.path.insert(0, str(ROOT / "benches"))

import tree_plan  # noqa: E402
from tree_plan import PlanError  # noqa: E402

import liberty  # noqa: E402  (on the path through tree_plan)


def table(kind, base, per_transition, per_load):
    """A 2 by 2 table that is linear in transition and load, so every point can be worked by hand."""
    def value(transition, load):
        return f"{base + per_transition * transition + per_load * load:.6f}"
    return (f'                {kind} ("linear") {{\n'
            '                    index_1 ("0, 1");\n'
            '                    index_2 ("0, 0.5");\n'
            f'                    values ("{value(0, 0)}, {value(0, 0.5)}", \\\n'
            f'                        "{value(1, 0)}, {value(1, 0.5)}");\n'
            '                }\n')


def cell(name, capacitance, rise_edge, fall_edge, skip=()):
    tables = {"cell_rise": (0.1, 0.1, 1), "cell_fall": (0.2, 0.1, 1),
              "rise_transition": rise_edge, "fall_transition": fall_edge}
    return (f'    cell ("{name}") {{\n'
            '        pin ("A") {\n'
            '            direction : "input";\n'
            f'            capacitance : {capacitance};\n'
            '        }\n'
            '        pin ("X") {\n'
            '            direction : "output";\n'
            '            timing () {\n'
            '                related_pin : "A";\n'
            + "".join(table(kind, *line) for kind, line in tables.items() if kind not in skip)
            + '            }\n'
            '        }\n'
            '    }\n')


def library(rise_edge=(0.1, 0.1, 0.5), fall_edge=(0.2, 0.1, 0.5), skip=(), names=None):
    names = names or ("gbhv__clkbuf_8", "gbhv__clkbuf_16")
    text = ('library ("linear") {\n'
            + cell(names[0], 0.01, rise_edge, fall_edge, skip)
            + cell(names[1], 0.02, rise_edge, fall_edge, skip) + "}\n")
    return liberty.parse(text)


def plan_16():
    """The 16-output tree: a root, four pairs of clkbuf_8 and four clkbuf_16 on each pair."""
    drivers = [{"name": "root", "cell": "gbhv__clkbuf_8", "copies": 1, "source": -1}]
    drivers += [{"name": f"branch_{k}", "cell": "gbhv__clkbuf_8", "copies": 2, "source": 0}
                for k in range(4)]
    drivers += [{"name": f"final_{k}", "cell": "gbhv__clkbuf_16", "copies": 1, "source": 1 + k // 4}
                for k in range(16)]
    return drivers, list(range(5, 21))


# worked by hand

def test_linear_library_gives_the_hand_figures():
    # root, 0.08 pF: rise 0.2, fall 0.3, edges out 0.16 and 0.26
    # pair, 0.04 pF each: rise 0.156, fall 0.266, edges out 0.136 and 0.246
    # final, 0.1 pF: rise 0.2136, fall 0.3246, edges out 0.1636 and 0.2746
    figures = tree_plan.estimate(*plan_16(), library())
    assert figures["stages"] == pytest.approx([0.25, 0.211, 0.2691])
    assert figures["insertion"] == pytest.approx(0.7301)
    assert figures["edge"] == pytest.approx(0.2746)
    assert figures["stop"] == pytest.approx(5.67 + 0.7301 + 0.2746 / 0.6 + 1)
    assert figures["devices"] == 984
    assert figures["seconds"] == pytest.approx(53 * figures["stop"] / 8)
    assert figures["minutes"] == pytest.approx(35 * figures["seconds"] / 2 / 60)


# the slower edge comes out at 0.2746 ns and the faster at 0.1636 ns, whichever is which
@pytest.mark.parametrize("rise_edge, fall_edge, edge", [
    ((0.2, 0.1, 0.5), (0.1, 0.1, 0.5), 0.2746),
    ((0.1, 0.1, 0.5), (0.2, 0.1, 0.5), 0.2746),
])
def test_slowest_edge_in_either_order(rise_edge, fall_edge, edge):
    assert tree_plan.estimate(*plan_16(), library(rise_edge, fall_edge))["edge"] == pytest.approx(edge)


def test_levels_are_named():
    assert tree_plan.levels(plan_16()[0]) == "1 clkbuf_8, 4 clkbuf_8 pairs, 16 clkbuf_16"


# what cannot be used

@pytest.mark.parametrize("top, says", [
    (library(names=("gbhv__clkbuf_8", "gbhv__other")), "gbhv__clkbuf_16"),
    (library(skip=("fall_transition",)), "fall_transition"),
])
def test_unusable_library_fails(top, says):
    with pytest.raises(PlanError, match=says):
        tree_plan.estimate(*plan_16(), top)


def test_load_past_the_table_fails():
    drivers, finals = plan_16()
    drivers[0]["copies"] = 1
    for driver in drivers[5:]:
        driver["source"] = 0
    with pytest.raises(PlanError, match="root cell_rise: point .* lies outside the table"):
        tree_plan.estimate(drivers + [dict(drivers[5]) for _ in range(40)], finals, library())


@pytest.mark.parametrize("text, says", [
    ("{", "garbled"),
    ('{"drivers": [{"name": "root", "cell": "c", "copies": 1, "source": -1}]}', "garbled"),
    ('{"drivers": [{"name": "root", "cell": "c", "copies": 1, "source": 3}], "finals": [0]}',
     "fed from outside"),
    ('{"drivers": [{"name": "root", "cell": "c", "copies": 0, "source": -1}], "finals": [0]}',
     "has 0 cells"),
    ('{"drivers": [{"name": "root", "cell": "c", "copies": 1, "source": -1}], "finals": [1]}',
     "finals are not drivers"),
])
def test_garbled_plan_fails(text, says):
    with pytest.raises(PlanError, match=says):
        tree_plan.read_plan(text)


def test_cell_without_a_device_count_fails():
    drivers, finals = plan_16()
    top = library(names=("gbhv__clkbuf_8", "gbhv__other"))
    for driver in drivers[5:]:
        driver["cell"] = "gbhv__other"
    with pytest.raises(PlanError, match="no device count for gbhv__other"):
        tree_plan.estimate(drivers, finals, top)


# whole runs with the generator and the committed Liberty

def test_committed_library_prints_every_size(capsys):
    assert tree_plan.main(["--generator", str(GENERATOR),
                           "--liberty", str(ROOT / "lib" / "gbhv__ss_100C_3v00.lib")]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()
            if line.split()[:1] in (["16"], ["64"], ["128"])]
    assert [row[0] for row in rows] == ["16", "64", "128"]
    assert [int(row[-3]) for row in rows] == [984, 3960, 7896]


def test_plan_the_generator_refuses_fails(capsys):
    assert tree_plan.main(["--generator", str(GENERATOR), "--liberty",
                           str(ROOT / "lib" / "gbhv__ss_100C_3v00.lib"), "12"]) == 1
    assert "FAIL  gridbuffer plan 12 exited with 1" in capsys.readouterr().out


def test_generator_plan_matches_the_hand_plan():
    result = subprocess.run([str(GENERATOR), "plan", "16"], capture_output=True, text=True,
                            check=True)
    drivers, finals = tree_plan.read_plan(result.stdout)
    hand, hand_finals = plan_16()
    assert [(d["cell"], d["copies"], d["source"]) for d in drivers] == \
        [(d["cell"], d["copies"], d["source"]) for d in hand]
    assert finals == hand_finals
