"""Known answers of the tree bench"""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "tree.sp"

sys.path.insert(0, str(ROOT / "char"))
from characterise import run_ngspice  # noqa: E402

OUTPUTS = 16
INSERTION_PS = 700.0
RAMP_PS = 333.333
TOLERANCE_PS = 0.1
FIGURES = ("skew_ps", "skew_rise_ps", "skew_fall_ps", "dcd_ps", "dcd_signed_ps", "insertion_ps",
           "insertion_rise_ps", "insertion_fall_ps", "slew_ps", "spare_ps")

# CLK's 50% crossings in the deck, in ps, and its default stop time
CLK_RISE_PS = 500.0 + RAMP_PS / 2
CLK_FALL_PS = 500.0 + RAMP_PS + 4666.667 + RAMP_PS / 2
STOP_PS = 8500.0


def stand_in(changes):
    """The macro as ideal sources: each output a copy of CLK delayed by INSERTION_PS, with its
    50% rising and falling crossings moved by changes[k] = (rise ps, fall ps, rise ramp ps,
    fall ramp ps)."""
    ports = " ".join(f"o{k}" for k in range(OUTPUTS))
    lines = [f".subckt gbhv__clkfan_16 CLK {ports} VPWR VGND"]
    for k in range(OUTPUTS):
        rise, fall, rise_ramp, fall_ramp = changes.get(k, (0.0, 0.0, RAMP_PS, RAMP_PS))
        start = CLK_RISE_PS + INSERTION_PS + rise - rise_ramp / 2
        width = CLK_FALL_PS + INSERTION_PS + fall - fall_ramp / 2 - start - rise_ramp
        lines.append(f"V{k} o{k} VGND PULSE(0 {{vdd}} {start:.4f}p {rise_ramp:.4f}p "
                     f"{fall_ramp:.4f}p {width:.4f}p 10n)")
    lines.append(".ends gbhv__clkfan_16")
    return "\n".join(lines)


def stuck(output):
    """A stand-in whose one output never leaves 0 V."""
    text = stand_in({})
    return re.sub(rf"(?m)^V{output} o{output} VGND .*$", f"V{output} o{output} VGND 0", text)


def run_bench(tmp_path, subcircuit, parameters=""):
    text = DECK.read_text()
    assert text.rstrip().endswith(".end"), f"{DECK} does not end in .end"
    body = text.rstrip()[:-len(".end")]
    deck = body + parameters + "\n" + subcircuit + "\n.end\n"
    print(f"running the tree bench on a stand-in in {tmp_path}", flush=True)
    log = run_ngspice(tmp_path, deck, "tree bench stand-in")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return log, figures


def check(figures, expected):
    for name, value in expected.items():
        assert name in figures, f"the bench printed no {name}"
        assert math.isfinite(figures[name]), f"{name} is {figures[name]}"
        assert abs(figures[name] - value) <= TOLERANCE_PS, f"{name} is {figures[name]:.4f}, not {value}"


def mean_of(moves):
    """Mean delay when the listed edges move by these ps."""
    return INSERTION_PS + sum(moves) / (2 * OUTPUTS)


# cases: changes by output, and the figures they must give
KNOWN = {
    # output 5 stays high 7 ps longer, output 11 arrives 12 ps late on both edges
    "known": ({5: (0, 7, RAMP_PS, RAMP_PS), 11: (12, 12, RAMP_PS, RAMP_PS)},
              {"skew_ps": 12, "skew_rise_ps": 12, "skew_fall_ps": 12, "dcd_ps": 7, "dcd_signed_ps": 7,
               "insertion_ps": mean_of([7, 12, 12]), "insertion_rise_ps": INSERTION_PS + 12 / 16,
               "insertion_fall_ps": INSERTION_PS + 19 / 16, "slew_ps": 200,
               "spare_ps": STOP_PS - (CLK_FALL_PS + INSERTION_PS + 12 + 0.3 * RAMP_PS)}),
    # the same with the 7 ps on the rising edge: the high time is 7 ps shorter
    "swapped": ({5: (7, 0, RAMP_PS, RAMP_PS), 11: (12, 12, RAMP_PS, RAMP_PS)},
                {"skew_ps": 12, "skew_rise_ps": 12, "skew_fall_ps": 12, "dcd_ps": 7, "dcd_signed_ps": -7,
                 "insertion_ps": mean_of([7, 12, 12])}),
    # the late and long outputs first and last in the other order
    "reversed": ({15: (0, 7, RAMP_PS, RAMP_PS), 0: (12, 12, RAMP_PS, RAMP_PS)},
                 {"skew_ps": 12, "dcd_ps": 7, "dcd_signed_ps": 7, "insertion_ps": mean_of([7, 12, 12])}),
    # one output early and another late: the spread spans both
    "early_and_late": ({3: (-9, -9, RAMP_PS, RAMP_PS), 8: (4, 4, RAMP_PS, RAMP_PS)},
                       {"skew_ps": 13, "skew_rise_ps": 13, "skew_fall_ps": 13, "dcd_ps": 0,
                        "insertion_ps": mean_of([-9, -9, 4, 4])}),
    "late_and_early": ({3: (4, 4, RAMP_PS, RAMP_PS), 8: (-9, -9, RAMP_PS, RAMP_PS)},
                       {"skew_ps": 13, "skew_rise_ps": 13, "skew_fall_ps": 13, "dcd_ps": 0,
                        "insertion_ps": mean_of([-9, -9, 4, 4])}),
    # the larger distortion is the negative one, after and before the positive one
    "negative_last": ({2: (0, 5, RAMP_PS, RAMP_PS), 9: (8, 0, RAMP_PS, RAMP_PS)},
                      {"dcd_ps": 8, "dcd_signed_ps": -8, "skew_rise_ps": 8, "skew_fall_ps": 5, "skew_ps": 8}),
    "negative_first": ({2: (8, 0, RAMP_PS, RAMP_PS), 9: (0, 5, RAMP_PS, RAMP_PS)},
                       {"dcd_ps": 8, "dcd_signed_ps": -8, "skew_rise_ps": 8, "skew_fall_ps": 5, "skew_ps": 8}),
    # one edge of one output late: the skew of that edge alone, and the sign of the distortion
    "rise_late": ({6: (6, 0, RAMP_PS, RAMP_PS)},
                  {"skew_rise_ps": 6, "skew_fall_ps": 0, "skew_ps": 6, "dcd_signed_ps": -6}),
    "fall_late": ({6: (0, 6, RAMP_PS, RAMP_PS)},
                  {"skew_rise_ps": 0, "skew_fall_ps": 6, "skew_ps": 6, "dcd_signed_ps": 6}),
    # the slowest transition on a rising and on a falling edge, in both orders
    "slow_rise_first": ({4: (0, 0, 500, RAMP_PS), 12: (0, 0, RAMP_PS, 450)},
                        {"slew_ps": 300, "skew_ps": 0, "insertion_ps": INSERTION_PS}),
    "slow_fall_first": ({4: (0, 0, RAMP_PS, 500), 12: (0, 0, 450, RAMP_PS)},
                        {"slew_ps": 300, "skew_ps": 0, "insertion_ps": INSERTION_PS}),
}


@pytest.mark.parametrize("case", KNOWN)
def test_known_answers(tmp_path, case):
    changes, expected = KNOWN[case]
    _, figures = run_bench(tmp_path, stand_in(changes))
    check(figures, expected)


def test_second_period_gives_the_same(tmp_path):
    changes, expected = KNOWN["known"]
    _, figures = run_bench(tmp_path, stand_in(changes), "\n.param period=2")
    check(figures, expected)


def test_every_figure_is_printed(tmp_path):
    _, figures = run_bench(tmp_path, stand_in({}))
    missing = [name for name in FIGURES if name not in figures]
    assert not missing, f"the bench printed no {', '.join(missing)}"


def test_stuck_output_fails_its_measures(tmp_path):
    log, _ = run_bench(tmp_path, stuck(7))
    failed = re.findall(r"(?im)^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed)", log)
    names = {first or second for first, second in failed}
    assert "rise7" in names, f"the measure rise7 did not fail on a stuck output:\n{log[-2000:]}"
