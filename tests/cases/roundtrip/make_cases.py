#!/usr/bin/env python3
# Round-trip test cases
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = "gbhv__inv_1"
NOTE = "# Written by tests/cases/roundtrip/make_cases.py from {source}{change}. Do not edit."

# name: (change, edits as (old text, new text), each applied exactly once)
CASES = {
    "met1_moved": ("one metal1 rectangle moved 5 nm to the right",
                   [("<< metal1 >>\nrect 0 831 288 862\n", "<< metal1 >>\nrect 1 831 289 862\n")]),
    "label_wrong_net": ("port label A moved onto the output net",
                        [("rlabel locali s 31 310 161 350 4 A", "rlabel locali s 205 500 257 540 4 A")]),
    "port_order": ("port numbers of A and Y swapped",
                   [("4 A\nport 0 nsew", "4 A\nport 1 nsew"), ("4 Y\nport 1 nsew", "4 Y\nport 0 nsew")]),
    "port_direction": ("input A declared as an output",
                       [("4 A\nport 0 nsew", "4 A\nport 0 nsew signal output")]),
    "mcon_missing": ("every mcon (viali) removed",
                     [("<< viali >>\n" + "".join(f"rect {x} {y} {x + 34} {y + 34}\n"
                                                 for y in (797, -17) for x in (31, 127, 223)), "")]),
    "met2_extra": ("one metal2 rectangle added",
                   [("<< labels >>", "<< metal2 >>\nrect 0 300 288 400\n<< labels >>")]),
    "gates_as_poly": ("both gates drawn as plain poly",
                      [("<< mvnmos >>", "<< poly >>"), ("<< mvpmos >>", "<< poly >>")]),
    "bbox_wrong": ("abutment box one site too wide",
                   [("string FIXED_BBOX 0 0 288 814", "string FIXED_BBOX 0 0 384 814")]),
    "garbled": ("a gate rectangle with three coordinates",
                [("rect 94 107 194 257\n", "rect 94 107 194\n")]),
    "nokit": ("technology nokit", [("tech sky130A", "tech nokit")]),
}

# two inverters, the second one mirrored, with the rails as ports
PAIR = """magic
{note}
tech sky130A
magscale 1 2
timestamp {timestamp}
use {cell}  inverter_0
timestamp {timestamp}
transform 1 0 0 0 1 0
box -38 -48 326 874
use {cell}  inverter_1
timestamp {timestamp}
transform -1 0 576 0 1 0
box -38 -48 326 874
<< labels >>
rlabel metal1 s 0 -48 576 48 4 VGND
port 0 nsew
rlabel metal1 s 0 766 576 862 4 VPWR
port 1 nsew
<< end >>
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print("wrote", path.relative_to(HERE))


def magic_baseline(gds, folder):
    """Let Magic turn the inverter's GDS into a .mag"""
    script = folder / "baseline.tcl"
    script.write_text(f"crashbackups stop\ndrc off\ngds read {{{gds}}}\nload {CELL}\n"
                      "writeall force\nquit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                   cwd=folder, check=True, timeout=120, stdin=subprocess.DEVNULL,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return (folder / f"{CELL}.mag").read_text()


def main():
    parser = argparse.ArgumentParser(description="write the round-trip test cases")
    parser.add_argument("gds", nargs="?", default="build/gds/gbhv__inv_1.gds")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        text = magic_baseline(Path(args.gds).resolve(), Path(folder))
    lines = text.splitlines()
    note = NOTE.format(source=Path(args.gds).name, change="")
    if lines[0] != "magic":
        sys.exit(f"Magic wrote an unexpected first line: {lines[0]!r}")
    baseline = "\n".join([lines[0], note] + lines[1:]) + "\n"
    timestamp = next(line.split()[1] for line in lines if line.startswith("timestamp "))

    # good cells
    write(HERE / "good" / f"{CELL}.mag", baseline)
    write(HERE / "good" / "inv_pair.mag", PAIR.format(note=note, cell=CELL, timestamp=timestamp))

    # one change each
    for name, (change, edits) in CASES.items():
        case = baseline.replace(note, NOTE.format(source=Path(args.gds).name, change=", " + change))
        for old, new in edits:
            if case.count(old) != 1:
                sys.exit(f"{name}: {old!r} occurs {case.count(old)} times in the baseline")
            case = case.replace(old, new)
        write(HERE / name / f"{CELL}.mag", case)

    # header only
    header = [line for line in baseline.splitlines()
              if line.split()[0] in ("magic", "#", "tech", "magscale", "timestamp")]
    write(HERE / "header_only" / f"{CELL}.mag", "\n".join(header + ["<< end >>"]) + "\n")


if __name__ == "__main__":
    main()
