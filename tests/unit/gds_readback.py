#!/usr/bin/env python3
# GDS read-back test
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

DBU = 0.001
CELLS = ["gbhv__inv_1", "gbhv__inv_4", "gbhv__clkbuf_8", "gbhv__clkbuf_16", "gbhv__tap_2",
         "gbhv__fill_1", "gbhv__abut_array"]
SCHEMATICS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "cells")
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "boundary": (235, 4)}
LABELS = {"gbhv__inv_1": {("A", 67, 5), ("Y", 67, 5), ("VGND", 68, 5), ("VPWR", 68, 5),
                          ("VPB", 64, 5), ("VNB", 64, 59)},
          "gbhv__tap_2": {("VGND", 68, 5), ("VPWR", 68, 5)},
          "gbhv__fill_1": {("VGND", 68, 5), ("VPWR", 68, 5), ("VPB", 64, 5), ("VNB", 64, 59)}}
failures = []


def check(condition, message):
    print(("pass " if condition else "FAIL ") + message)
    if not condition:
        failures.append(message)


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def schematic_fingers(name):
    """Fingers in a hand-written schematic: m of each device, through its subcircuits."""
    total = 0
    with open(os.path.join(SCHEMATICS, name + ".spice")) as netlist:
        for line in netlist:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            model = [word for word in words if "=" not in word][-1]
            if model.startswith("sky130_fd_pr__"):
                found = re.search(r"\bm=(\d+)", line)
                total += int(found.group(1)) if found else 1
            else:
                total += schematic_fingers(model)
    return total


def area_um2(reg):
    return reg.area() * DBU * DBU


def main():
    generator = sys.argv[1]
    with tempfile.TemporaryDirectory() as out:
        print("running", os.path.basename(generator), "cells")
        subprocess.run([generator, "cells", out], check=True, stdout=subprocess.DEVNULL)
        layouts = {}
        for name in CELLS:
            layout = db.Layout()
            layout.read(os.path.join(out, "gds", name + ".gds"))
            layouts[name] = layout
            check(abs(layout.dbu - DBU) < 1e-12, f"{name}: database unit 1 nm")
            check(layout.cell(name) is not None and layout.top_cell().name == name,
                  f"{name}: one top cell of that name")

    # labels sit on the kit's label layers
    for name, expected in LABELS.items():
        layout = layouts[name]
        cell = layout.cell(name)
        found = set()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.add((shape.text_string, info.layer, info.datatype))
        check(found == expected, f"{name}: labels {sorted(found)}")

    # inverter gates: 0.75 x 0.5 and 1.5 x 0.5 um
    layout = layouts["gbhv__inv_1"]
    cell = layout.cell("gbhv__inv_1")
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    check(gates.count() == 2 and abs(area_um2(gates) - 1.125) < 1e-9,
          f"gbhv__inv_1: two gates of 1.125 um2 in all, read {gates.count()} of {area_um2(gates):.4f}")
    outline = region(layout, cell, "boundary").bbox()
    check(outline.width() == 1440 and outline.height() == 4070,
          f"gbhv__inv_1: boundary 1.44 x 4.07 um, read {outline.width() * DBU} x {outline.height() * DBU}")

    # every gate of a cell is a finger of its schematic, counted by m
    for name in ["gbhv__inv_1", "gbhv__inv_4", "gbhv__clkbuf_8", "gbhv__clkbuf_16",
                 "gbhv__abut_array"]:
        layout = layouts[name]
        cell = layout.cell(name)
        gates = region(layout, cell, "poly") & region(layout, cell, "diff")
        expected = schematic_fingers(name)
        check(gates.count() == expected,
              f"{name}: {expected} gates as in the schematic, read {gates.count()}")

    # array: placed boundaries tile it
    layout = layouts["gbhv__abut_array"]
    cell = layout.cell("gbhv__abut_array")
    boundaries = region(layout, cell, "boundary")
    box = boundaries.bbox()
    check(boundaries.count() == 1 and boundaries.area() == box.width() * box.height(),
          f"gbhv__abut_array: cell boundaries tile a {box.width() * DBU:.2f} x {box.height() * DBU:.2f} um rectangle")
    check(region(layout, cell, "tap").count() == 50, "gbhv__abut_array: 25 taps of two diffusions")

    if failures:
        print(f"{len(failures)} read-back checks failed")
        return 1
    print("all read-back checks passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
