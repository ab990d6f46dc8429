"""Extracted-netlist check tests"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "char" / "netcheck.py"
CASES = ROOT / "tests" / "cases" / "netcheck"

sys.path.insert(0, str(ROOT / "char"))
import netcheck  # noqa: E402


def run(*cells):
    return subprocess.run([sys.executable, str(SCRIPT), "--manifests", str(CASES / "manifest"),
                           "--netlists", str(CASES / "extracted"), *cells],
                          capture_output=True, text=True, timeout=60)


def faults(result, cell):
    prefix = f"FAIL  {cell}: "
    return [line[len(prefix):] for line in result.stdout.splitlines() if line.startswith(prefix)]


def masked(lines):
    """Faults with the netlist's own device names taken out, which follow the order of its lines."""
    return sorted(re.sub(r"\bX\d+\b", "X", line) for line in lines)


PASSING = [
    "nc_inverter",
    "nc_length_0500",
    "nc_diode_scaled",
    "nc_diode_pj",
    "nc_diode_area_0099",
    "nc_diode_perimeter_0099",
    "nc_diode_pair_12",
    "nc_diode_pair_21",
    "nc_fingers_4",
    "nc_fingers_m4",
    "nc_rc_inverter",
    "nc_continued",
    "nc_upper_case",
    "nc_no_devices",
    "nc_array",
    "nc_end_card",
    "nc_res_macro",
    "nc_res_wiring",
    "nc_res_size_inside",
    "nc_res_m2",
]

# diodes found exactly 1% over the drawn area or perimeter
DIODE_LIMIT = {"nc_diode_area_0100": "area", "nc_diode_perimeter_0100": "perimeter"}

FAILING = {
    # drawn length and device kind
    "nc_length_0495": ["MN1", "l=0.495), l under 0.5 um", "X1", "has l=0.495 um, under 0.5 um"],
    "nc_length_0495_drawn_0500": ["X1", "has l=0.495 um, under 0.5 um", "MN1 (sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5) is drawn"],
    "nc_length_04999": ["has l=0.4999 um, under 0.5 um"],
    "nc_thin_pfet": ["X0 (sky130_fd_pr__pfet_01v8 w=1.5 l=0.5) is not a g5v0d10v5 device", "MP1"],
    "nc_thin_manifest": ["manifest lists MN1 (sky130_fd_pr__nfet_01v8", "X1 (sky130_fd_pr__nfet_01v8"],

    # diode area and perimeter
    "nc_diode_unscaled": ["diode D1", "X2", "area=4.347e-13", "perimeter=2.64e-06", "area=0.4347 um2", "perimeter=2.64 um"],
    "nc_diode_picometre": ["diode D1", "X2", "area=4.347e+11", "perimeter=2.64e+06", "area=0.4347 um2", "perimeter=2.64 um"],
    "nc_diode_area_0101": ["diode D1", "area=1.0101", "area=1 um2"],
    "nc_diode_perimeter_0101": ["diode D1", "perimeter=3.9596", "perimeter=4 um"],
    "nc_diode_missing": ["diode D1", "missing from the netlist"],
    "nc_diode_extra": ["diode X2", "not in the manifest"],
    "nc_manifest_diode_width": ["manifest D1 (sky130_fd_pr__diode_pw2nd_11v0) has w_um, which its kind does not take"],

    # split transistors
    "nc_split_width": ["MN1", "split across its width", "nfet_01v8 w=0.25 l=0.5 on Y A VGND VNB", "nfet_g5v0d10v5 w=0.5 l=0.5 on Y A VGND VNB"],
    "nc_split_width_reversed": ["MN1", "split across its width", "nfet_01v8 w=0.25 l=0.5 on VGND A Y VNB", "nfet_g5v0d10v5 w=0.5"],
    "nc_split_rc": ["MN1", "split across its width", "nfet_01v8 w=0.25 l=0.5 on Y A VGND VNB", "nfet_g5v0d10v5 w=0.5 l=0.5 on Y A VGND VNB"],
    "nc_split_rc_underscore": ["I1/MN1", "split across its width", "w=0.25 l=0.5 on Y mid_ VGND VGND", "w=0.5 l=0.5 on Y mid_ VGND VGND"],
    "nc_split_length": ["MN1", "split along its length", "l=0.25 on Y A Y VNB", "l=0.25 on VGND A VGND VNB"],
    "nc_fingers_split": ["MN1", "split across its width", "X8 (sky130_fd_pr__nfet_01v8 w=0.25"],
    "nc_not_split": ["MN1", "it is missing from the netlist", "X1", "X2"],

    # fingers and multipliers
    "nc_fingers_3": ["MN1", "1 of its 4 fingers is missing"],
    "nc_fingers_m3": ["MN1", "1 of its 4 fingers is missing"],
    "nc_fingers_m5": ["X1", "m=5", "1 of its 5 units"],
    "nc_fingers_m_fraction": ["X1 has m=3.5"],
    "nc_no_devices_extra": ["X0 (sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5) is extracted, but not in the manifest"],

    # missing, empty and garbled netlists
    "nc_missing_netlist": ["no netlist", "nc_missing_netlist.spice"],
    "nc_empty_netlist": ["nc_empty_netlist.spice is empty"],
    "nc_blank_netlist": ["no .subckt nc_blank_netlist"],
    "nc_other_subckt": ["no .subckt nc_other_subckt"],
    "nc_no_ends": ["without .ends"],
    "nc_garbled_value": ["line 4", "w=0.7.5, which is not a number"],
    "nc_garbled_parameter": ["line 4", "cannot read the parameters of X1"],
    "nc_no_length": ["line 4", "X1 has no l"],
    "nc_no_model": ["line 4", "X1"],
    "nc_source": ["V1 is no transistor"],
    "nc_duplicate_name": ["second element named X0"],
    "nc_include": ["line 5", "unexpected card inside .subckt nc_include: '.include extra.spice'"],
    "nc_outside_subckt": ["line 7 lies outside every .subckt", "'X2 Y A VGND VNB sky130_fd_pr__nfet_01v8"],
    "nc_three_terminals": ["line 5", "transistor X2 has 3 terminals, not 4"],

    # missing and garbled manifests
    "nc_missing_manifest": ["no manifest", "nc_missing_manifest.json"],
    "nc_manifest_not_json": ["is not JSON"],
    "nc_manifest_list": ["not a JSON object"],
    "nc_manifest_no_devices": ["lacks devices"],
    "nc_manifest_no_fingers": ["MN1", "lacks fingers"],
    "nc_manifest_zero_fingers": ["MN1", "not a positive number"],
    "nc_manifest_text_width": ["MN1", "not a positive number"],
    "nc_manifest_wrong_cell": ["is for cell 'gbhv__inv_1'"],

    # kit resistors
    "nc_res_missing": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but it is missing from the netlist"],
    "nc_res_extra": ["resistor R6 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is extracted, but not in the manifest"],
    "nc_res_width_0500011": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but the netlist has"
                             " R5 (sky130_fd_pr__res_generic_m3 w=0.500011 l=0.6) in its place"],
    "nc_res_width_0499989": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but the netlist has"
                             " R5 (sky130_fd_pr__res_generic_m3 w=0.499989 l=0.6) in its place"],
    "nc_res_length_0600011": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but the netlist has"
                              " R5 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.600011) in its place"],
    "nc_res_length_0599989": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but the netlist has"
                              " R5 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.599989) in its place"],
    "nc_res_swapped": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but the netlist has"
                       " R5 (sky130_fd_pr__res_generic_m3 w=0.6 l=0.5) in its place"],
    "nc_res_kind": ["resistor R4 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn, but it is missing",
                    "resistor R5 (sky130_fd_pr__res_generic_m2 w=0.5 l=0.6) is extracted, but not in the manifest"],
    "nc_res_no_length": ["line 8", "resistor R5 has no l"],
    "nc_res_garbled_width": ["line 8", "R5 has w=0.5.0, which is not a number"],
    "nc_res_zero_width": ["line 8", "resistor R5 has w=0 l=0.6"],
    "nc_res_other_model": ["line 8", "R5 is neither wiring with a value nor a kit resistor", "nokit__res_generic_m3"],
    "nc_res_three_terminals": ["line 8", "resistor R5 has 3 terminals, not 2"],
    "nc_res_x_line": ["line 8", "the model of X5, sky130_fd_pr__res_generic_m3, is neither a transistor nor a diode"],
    "nc_manifest_res_no_length": ["manifest R1 (sky130_fd_pr__res_generic_m3) lacks l_um"],
    "nc_manifest_res_fingers": ["manifest R1 (sky130_fd_pr__res_generic_m3) has fingers, which its kind does not take"],
    "nc_manifest_res_area": ["manifest R1 (sky130_fd_pr__res_generic_m3) has area_um2, which its kind does not take"],
    "nc_manifest_res_zero_length": ["manifest R1 (sky130_fd_pr__res_generic_m3) has a value that is not a positive number"],
    "nc_manifest_res_nokit": ["manifest R1 is nokit__res_generic_m3, neither a transistor, a diode nor a kit resistor"],
}

SWAPPED = ["nc_swap_np", "nc_swap_pn", "nc_swap_manifest_pn_np", "nc_swap_manifest_pn_pn"]

RESISTOR_PAIRS = ["nc_res_pair_12", "nc_res_pair_21"]

# a wiring line whose value is a bare word that is no number
UNREAD_VALUES = ["nc_garbled_capacitor", "nc_res_garbled_value", "nc_res_bare_model"]


@pytest.mark.parametrize("cell", PASSING)
def test_passes(cell):
    result = run(cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS  {cell}: " in result.stdout
    assert not faults(result, cell)


@pytest.mark.parametrize("cell", sorted(FAILING))
def test_fails(cell):
    result = run(cell)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"PASS  {cell}" not in result.stdout
    text = "\n".join(faults(result, cell))
    for words in FAILING[cell]:
        assert words in text, f"{words!r} not in:\n{result.stdout}"


@pytest.mark.parametrize("cell", sorted(DIODE_LIMIT))
def test_diode_on_the_tolerance_passes(cell):
    measure = DIODE_LIMIT[cell]
    drawn, _ = netcheck.read_manifest(CASES / "manifest" / f"{cell}.json", cell)
    _, elements, _, _ = netcheck.read_netlist(CASES / "extracted" / f"{cell}.spice", cell)
    wanted = getattr(next(device for device in drawn if not device.fingers), measure)
    found = getattr(next(element for element in elements if isinstance(element, netcheck.Diode)), measure)

    # check that float rounding leaves the case exactly on the limit
    assert abs(found - wanted) == netcheck.DIODE_TOLERANCE * abs(wanted), (found, wanted)

    result = run(cell)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS  {cell}: 2 transistor units and 1 diode match the manifest" in result.stdout.splitlines()


def test_split_names_only_split():
    assert not any("split" in line for line in faults(run("nc_not_split"), "nc_not_split"))


@pytest.mark.parametrize("cell", SWAPPED)
def test_swapped_widths_fail(cell):
    result = run(cell)
    assert result.returncode == 1
    text = "\n".join(faults(result, cell))
    for words in ("MN1 (sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5)", "MP1 (sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5)",
                  "(sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5)", "(sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5)"):
        assert words in text, f"{words!r} not in:\n{result.stdout}"


def test_swapped_widths_in_every_order_give_the_same_faults():
    found = {cell: masked(faults(run(cell), cell)) for cell in SWAPPED}
    assert len({tuple(lines) for lines in found.values()}) == 1, found


def test_split_pieces_in_both_orders_give_the_same_fault():
    first, second = (faults(run(cell), cell) for cell in ("nc_split_width", "nc_split_width_reversed"))
    assert len(first) == len(second) == 2
    assert [re.sub(r" on [\w ]+\)", ")", line) for line in masked(first)] == \
        [re.sub(r" on [\w ]+\)", ")", line) for line in masked(second)]


def test_every_cell_must_pass():
    result = run("nc_inverter", "nc_length_0495", "nc_fingers_4")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("netcheck: 3 cells")
    assert lines[-1] == "netcheck: 2 of 3 cells pass, 1 fail (2 faults)"


def test_all_passing_exits_zero():
    result = run(*PASSING)
    assert result.returncode == 0, result.stdout
    assert result.stdout.splitlines()[-1].startswith(f"netcheck: {len(PASSING)} of {len(PASSING)} cells pass, 0 fail")


def test_every_case_is_listed():
    listed = {*PASSING, *DIODE_LIMIT, *FAILING, *SWAPPED, *RESISTOR_PAIRS, "nc_split_five", "nc_hierarchical",
              *UNREAD_VALUES}
    found = {path.stem for folder in ("manifest", "extracted") for path in (CASES / folder).iterdir()}
    assert found == listed


def test_no_cell_named_is_an_error():
    assert run().returncode != 0


@pytest.mark.xfail(strict=True, reason="a finger split into more than four pieces is reported as missing, with the pieces as extra, not as split")
def test_split_into_five_pieces_is_named_split():
    assert any("split across its width" in line for line in faults(run("nc_split_five"), "nc_split_five"))


def test_split_into_five_pieces_fails():
    assert run("nc_split_five").returncode == 1


@pytest.mark.xfail(strict=True, reason="only flat netlists are read, as signoff extract writes them; an instance of a subcircuit fails")
def test_hierarchical_netlist_passes():
    assert run("nc_hierarchical").returncode == 0


def test_resistors_in_the_summary():
    result = run("nc_res_macro", "nc_res_wiring")
    assert result.returncode == 0, result.stdout
    lines = result.stdout.splitlines()
    assert "PASS  nc_res_macro: 6 transistor units, 0 diodes and 4 resistors match the manifest" in lines
    assert "PASS  nc_res_wiring: 2 transistor units, 0 diodes and 1 resistor match the manifest" in lines


def test_plain_resistor_lines_are_wiring():
    _, elements, wiring, netlist_faults = netcheck.read_netlist(CASES / "extracted" / "nc_res_wiring.spice", "nc_res_wiring")
    assert not netlist_faults
    assert [element.name for element in elements if isinstance(element, netcheck.Resistor)] == ["R2"]
    assert {"R3", "Rw0", "Rw5", "Rfloat0"} <= {wire.name for wire in wiring if wire.resistor}
    assert all(wire.value is not None for wire in wiring)


@pytest.mark.parametrize("cell", ["nc_res_missing", "nc_res_extra", "nc_res_width_0500011", "nc_res_width_0499989",
                                  "nc_res_length_0600011", "nc_res_length_0599989", "nc_res_swapped"])
def test_one_resistor_gives_one_fault(cell):
    assert len(faults(run(cell), cell)) == 1


def test_resistor_sizes_straddle_the_tolerance():
    def largest(cell, measure, drawn):
        _, elements, _, _ = netcheck.read_netlist(CASES / "extracted" / f"{cell}.spice", cell)
        return max(abs(getattr(element, measure) - drawn) for element in elements if isinstance(element, netcheck.Resistor))

    # check that float rounding leaves each case on its own side of the limit
    tolerance = netcheck.SIZE_TOLERANCE_UM
    assert largest("nc_res_size_inside", "width", 0.5) < tolerance
    assert largest("nc_res_size_inside", "length", 0.6) < tolerance
    for cell, measure, drawn in (("nc_res_width_0500011", "width", 0.5), ("nc_res_width_0499989", "width", 0.5),
                                 ("nc_res_length_0600011", "length", 0.6), ("nc_res_length_0599989", "length", 0.6)):
        assert largest(cell, measure, drawn) > tolerance, cell


@pytest.mark.parametrize("cell", RESISTOR_PAIRS)
def test_leftover_resistors_pair_by_size_in_either_order(cell):
    result = run(cell)
    assert result.returncode == 1
    found = sorted(re.sub(r"the netlist has R\d+ ", "the netlist has R ", line) for line in faults(result, cell))
    assert found == [
        "resistor R1 (sky130_fd_pr__res_generic_m3 w=0.5 l=0.6) is drawn,"
        " but the netlist has R (sky130_fd_pr__res_generic_m3 w=0.5 l=0.7) in its place",
        "resistor R2 (sky130_fd_pr__res_generic_m3 w=0.8 l=0.6) is drawn,"
        " but the netlist has R (sky130_fd_pr__res_generic_m3 w=0.8 l=0.7) in its place",
    ]


def test_model_line_with_parameters_is_a_device():
    words = "R5 VPWR vpwrq nokit__res_generic_m3 w=0.5 l=0.6".split()
    assert netcheck.model_line(words)
    assert netcheck.model_line("R5 VPWR vpwrq SKY130_FD_PR__RES_GENERIC_M3".split())
    assert not netcheck.model_line("Rw0 A A__t1 ohms".split())


@pytest.mark.xfail(strict=True, reason="a wiring line with a bare word for its value is kept as wiring with no value, "
                                       "as gate_rc expects, so netcheck passes it")
@pytest.mark.parametrize("cell", UNREAD_VALUES)
def test_unreadable_wiring_value_fails(cell):
    assert run(cell).returncode == 1
