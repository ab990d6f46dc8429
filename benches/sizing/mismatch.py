#!/usr/bin/env python3
# Clock tree mismatch samples

import argparse
import dataclasses
import hashlib
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

import sizing
from sizing import SizingError

PORTS = ["A", "X", "VGND", "VNB", "VPB", "VPWR"]
PROCESS = "tt_mm"
BRANCHES = [f"branch{k}" for k in range(sizing.TILES)]

# Sample i runs with seed SEED_BASE + i, so every sample can be rerun on its own.
SEED_BASE = 1000
REPEATED_SAMPLE = 1
FIGURES = ("dcd", "skew", "branch_skew", "insertion")
HEADINGS = {"dcd": "DCD", "skew": "output skew", "branch_skew": "branch skew",
            "insertion": "insertion"}


def seed(sample):
    return SEED_BASE + sample


def check_tools():
    sizing.check_tools()
    library = Path(os.environ["PDK_ROOT"]) / sizing.LIBRARY
    if not re.search(rf"^\.lib\s+{PROCESS}\s*$", library.read_text(), re.MULTILINE | re.IGNORECASE):
        raise SizingError(f"{library} has no {PROCESS} section")


def find_netlists(folder):
    """Paths of the two buffer netlists in folder, each with the expected subcircuit."""
    paths = {}
    for cell in sizing.CELLS:
        path = (Path(folder) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise SizingError(f"{path} is missing")
        ports = None
        for line in path.read_text().splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
                ports = fields[2:]
        if ports != PORTS:
            raise SizingError(f"{path}: no subcircuit {cell} with ports {' '.join(PORTS)}")
        paths[cell] = path
    return paths


def typical_corner():
    typical = [c for c in sizing.read_corners() if c.process == "tt"]
    if not typical:
        raise SizingError(f"{sizing.SPEC}: no tt corner")
    return dataclasses.replace(typical[0], process=PROCESS)


def tree_deck(corner, paths):
    return sizing.render(sizing.TREE_DECK, corner, clkbuf_8=paths["gbhv__clkbuf_8"],
                         clkbuf_16=paths["gbhv__clkbuf_16"])


def seeded(deck, sample):
    """The deck with the sample's seed under its title line."""
    title, rest = deck.split("\n", 1)
    return f"{title}\n.option seed={seed(sample)}\n{rest}"


def sample_figures(values):
    """Figures of one sample in ps."""
    def spread(names):
        return float(np.ptp(np.array([values[n] for n in names]) * 1e12))

    tree = sizing.summarize_tree(values)
    outputs = range(sizing.OUTPUTS)
    figures = {
        "dcd": tree["dcd"],
        "skew_rise": spread([f"delay_rise_{k}" for k in outputs]),
        "skew_fall": spread([f"delay_fall_{k}" for k in outputs]),
        "branch_skew_rise": spread([f"delay_rise_{net}" for net in BRANCHES]),
        "branch_skew_fall": spread([f"delay_fall_{net}" for net in BRANCHES]),
        "delay_rise": tree["delay_rise"],
        "delay_fall": tree["delay_fall"],
    }
    figures["skew"] = max(figures["skew_rise"], figures["skew_fall"])
    figures["branch_skew"] = max(figures["branch_skew_rise"], figures["branch_skew_fall"])
    figures["insertion"] = (tree["delay_rise"] + tree["delay_fall"]) / 2
    return figures


def largest(samples, figure, magnitude=False):
    """(sample, value) with the largest value, or |value|; the first listed wins a tie."""
    if not samples:
        raise SizingError("no samples")
    numbers = list(samples)
    values = np.array([samples[n][figure] for n in numbers], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SizingError(f"a {figure} value is not a number")
    index = int(np.argmax(np.abs(values) if magnitude else values))
    return numbers[index], float(values[index])


def statistics(samples):
    """Mean, sample standard deviation (ddof=1) and worst sample of each figure."""
    if len(samples) < 2:
        raise SizingError(f"{len(samples)} sample(s): a standard deviation needs two")
    table = {}
    for figure in FIGURES:
        values = np.array([s[figure] for s in samples.values()], dtype=float)
        worst, value = largest(samples, figure, magnitude=figure == "dcd")
        table[figure] = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
                         "worst_sample": worst, "worst": value}
    return table


def check_distinct(samples):
    """Fail if two samples give the same figures, which means the seed did not change the draw."""
    seen = {}
    for number, figures in samples.items():
        key = tuple(figures[f] for f in FIGURES)
        if key in seen:
            raise SizingError(f"samples {seen[key]} and {number} give identical figures; "
                              f"the seed does not change the mismatch draw")
        seen[key] = number


def check_repeat(first, second, sample):
    """Fail if two runs with the same seed measured anything differently."""
    differing = sorted(n for n in first if first[n] != second.get(n))
    if differing or set(first) != set(second):
        name = differing[0] if differing else "the measure names"
        raise SizingError(f"sample {sample} run twice with seed {seed(sample)} differs in "
                          f"{name}; the draw is not repeatable")


def run_sample(deck, sample, folder):
    label = f"{folder.name} (seed {seed(sample)})"
    start = time.monotonic()
    log = sizing.run_ngspice(folder, seeded(deck, sample), label)
    values = sizing.parse_measures(log, sizing.tree_measure_names(), label)
    sizing.check_stage_sums(values, label)
    return values, time.monotonic() - start


def format_table(samples, table):
    columns = "".join(f"{HEADINGS[f]:>16}" for f in FIGURES)
    lines = [f"  {'sample':<8}{'seed':>6}{columns}{'seconds':>10}"]
    for number, figures in samples.items():
        lines.append(f"  {number:<8}{seed(number):>6}"
                     + "".join(f"{figures[f]:16.2f}" for f in FIGURES)
                     + f"{figures['seconds']:10.0f}")
    lines.append("")
    for row in ("mean", "sigma"):
        lines.append(f"  {row:<14}" + "".join(f"{table[f][row]:16.2f}" for f in FIGURES))
    lines.append(f"  {'worst':<14}" + "".join(f"{table[f]['worst']:16.2f}" for f in FIGURES))
    lines.append(f"  {'worst sample':<14}" + "".join(f"{table[f]['worst_sample']:16}"
                                                     for f in FIGURES))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run mismatch samples of the gbhv__clkfan_16 "
                                                 "tree at the typical corner.")
    parser.add_argument("--netlists", type=Path, required=True,
                        help="folder with gbhv__clkbuf_8.spice and gbhv__clkbuf_16.spice")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    parser.add_argument("--build", type=Path, default=sizing.ROOT / "build" / "sizing" / "mismatch",
                        help="run folders")
    args = parser.parse_args(argv)
    build = args.build.resolve()

    start = time.monotonic()
    try:
        # check the tools and inputs
        if args.samples < 2:
            raise SizingError("--samples must be at least 2")
        if args.jobs < 1:
            raise SizingError("--jobs must be at least 1")
        check_tools()
        paths = find_netlists(args.netlists)
        corner = typical_corner()
        build.mkdir(parents=True, exist_ok=True)

        deck = tree_deck(corner, paths)

        # run every sample and sample 1 a second time with the same seed
        print(f"== {args.samples} mismatch samples at {corner.name} with {PROCESS}, seeds "
              f"{seed(1)} to {seed(args.samples)}, sample {REPEATED_SAMPLE} twice, "
              f"{args.jobs} at a time", flush=True)
        for cell, path in paths.items():
            print(f"  {cell}: {path}", flush=True)
        tasks = [(("sample", f"{n:02d}"),
                  lambda n=n: run_sample(deck, n, build / f"sample_{n:02d}"))
                 for n in range(1, args.samples + 1)]
        tasks.insert(1, (("repeat", f"{REPEATED_SAMPLE:02d}"),
                         lambda: run_sample(deck, REPEATED_SAMPLE,
                                            build / f"repeat_{REPEATED_SAMPLE:02d}")))
        results = sizing.run_pool(tasks, args.jobs)

        # check the draws
        check_repeat(results[("sample", f"{REPEATED_SAMPLE:02d}")][0],
                     results[("repeat", f"{REPEATED_SAMPLE:02d}")][0], REPEATED_SAMPLE)
        samples = {}
        for number in range(1, args.samples + 1):
            values, seconds = results[("sample", f"{number:02d}")]
            samples[number] = dict(sample_figures(values), seconds=seconds)
        check_distinct(samples)
        print(f"  sample {REPEATED_SAMPLE} repeats exactly, and no two samples are identical",
              flush=True)

        # report
        table = statistics(samples)
        seconds = [s["seconds"] for s in samples.values()]
        text = (f"\nMismatch at {corner.name} ({PROCESS}), {args.samples} samples, figures in ps, "
                f"sigma with ddof=1\n" + format_table(samples, table)
                + f"\n  {np.mean(seconds):.0f} s per sample on one thread, "
                  f"{args.jobs} at a time\n")
        print(text, end="")
        command = " ".join([Path(sys.argv[0]).name] + (argv or sys.argv[1:]))
        (build / "summary.txt").write_text(f"$ {command}\n{text}")
        with open(build / "results.json", "w") as out:
            json.dump({"corner": corner.name, "process": PROCESS, "seed_base": SEED_BASE,
                       "netlists": {c: {"path": str(p),
                                        "sha256": hashlib.sha256(p.read_bytes()).hexdigest()}
                                    for c, p in paths.items()},
                       "repeated_sample": REPEATED_SAMPLE, "samples": samples,
                       "statistics": table}, out, indent=1)
    except SizingError as error:
        print(f"mismatch: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"== mismatch took {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
