# Stand-in ngspice for the cross-check tests

# It draws the deck's input ramp and an output that crosses half supply STANDIN_RISE_NS and
# STANDIN_FALL_NS after it; STANDIN_MODE picks a fault (exit, error, no_done, no_waves,
# copy of the file STANDIN_WAVES, or unsettled, where the output ends at 10% of the supply).

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

SCALES = {"": 1.0, "n": 1e-9, "p": 1e-12}
OUTPUT_RAMP_NS = 0.3


def seconds(word):
    match = re.fullmatch(r"([-+0-9.e]+)([np]?)", word, re.I)
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def main():
    mode = os.environ.get("STANDIN_MODE", "")
    deck = Path(sys.argv[-1]).read_text()
    if mode == "exit":
        print("stand-in stops with a failure")
        return 1
    if mode == "error":
        print("Error: unknown subckt: x1 a out 0 0 vdd vdd gbhv__clkbuf_8")
        print("crosscheck done")
        return 0

    # read the deck
    vdd = float(re.search(r"^Vdd vdd 0 (\S+)", deck, re.M).group(1))
    words = re.search(r"^Va a 0 PWL\(([^)]*)\)", deck, re.M).group(1).split()
    points = [(seconds(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    stop = seconds(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    waves = re.search(r"^wrdata (\S+)", deck, re.M).group(1)

    # draw the waveforms
    times = np.arange(0, stop + 1e-12, 2e-12)
    source = np.interp(times, [p[0] for p in points], [p[1] for p in points])
    rise_in = points[1][0] + (points[2][0] - points[1][0]) / 2
    fall_in = points[3][0] + (points[4][0] - points[3][0]) / 2
    ramp = OUTPUT_RAMP_NS * 1e-9
    low = 0.1 * vdd if mode == "unsettled" else 0.0
    rise_out = rise_in + float(os.environ.get("STANDIN_RISE_NS", "0.5")) * 1e-9
    fall_out = fall_in + float(os.environ.get("STANDIN_FALL_NS", "0.5")) * 1e-9
    corners = [(0, 0), (rise_out - ramp / 2, 0), (rise_out + ramp / 2, vdd),
               (fall_out - ramp / 2, vdd), (fall_out + ramp / 2, low), (stop + 1, low)]
    output = np.interp(times, [c[0] for c in corners], [c[1] for c in corners])

    # write them as wrdata does
    if mode == "copy":
        shutil.copy(os.environ["STANDIN_WAVES"], waves)
    elif mode != "no_waves":
        with open(waves, "w") as out:
            out.write(" time            v(a)            v(out)          \n")
            for row in zip(times, source, output):
                out.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")
    if mode != "no_done":
        print("crosscheck done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
