#!/usr/bin/env python3
# Tree plan estimates at the slow corner

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import interpolation  # noqa: E402
import liberty  # noqa: E402

SIZES = (16, 64, 128)
INPUT_TRANSITION_NS = 0.2
OUTPUT_LOAD_PF = 0.1
FIRST_FALLING_CROSSING_NS = 5.67
SPARE_NS = 1.0
TRANSITION_SHARE = 0.6
BENCH_RUNS = 35
CORES = 2
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EXTRACTED_DEVICES = {"gbhv__clkbuf_8": 24, "gbhv__clkbuf_16": 48}

# One run of the 25-cell extracted path bench (984 kit devices, stop at 8 ns) with
# `.option klu pivrel=0.1 trtol=0.003`, from `benches/sizing/sizing.py --extracted --only chosen
# --corners tt_025C_3v30 --jobs 1` at commit d5d2ab1, one thread beside one other run
PATH_BENCH_SECONDS = 53.0
PATH_BENCH_DEVICES = 984
PATH_BENCH_STOP_NS = 8.0


class PlanError(Exception):
    """A plan or a Liberty that the estimate cannot use."""


def read_plan(text):
    """Drivers and finals of the generator's plan, each driver's source inside the plan."""
    try:
        plan = json.loads(text)
        drivers, finals = plan["drivers"], plan["finals"]
        for driver in drivers:
            driver["copies"], driver["source"] = int(driver["copies"]), int(driver["source"])
            str(driver["name"]), str(driver["cell"])
        finals = [int(final) for final in finals]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlanError(f"the plan is garbled: {error!r}") from None
    for driver in drivers:
        if not (driver["source"] == -1 or 0 <= driver["source"] < len(drivers)):
            raise PlanError(f"driver {driver['name']} is fed from outside the plan")
        if driver["copies"] < 1:
            raise PlanError(f"driver {driver['name']} has {driver['copies']} cells")
    if not finals or not all(0 <= final < len(drivers) for final in finals):
        raise PlanError("the plan's finals are not drivers of the plan")
    return drivers, finals


def read_cell(top, name):
    """Input pin capacitance and the four timing tables of a one-input cell."""
    try:
        cell = top.one("cell", name)
        pins = cell.find("pin")
        inputs = [pin for pin in pins if pin.attributes.get("direction") == "input"]
        outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            raise PlanError(f"{name} has {len(inputs)} inputs and {len(outputs)} outputs, not one")
        if "capacitance" not in inputs[0].attributes:
            raise PlanError(f"{name} has no input capacitance")
        capacitance = liberty.numbers(inputs[0].attributes["capacitance"])
        if len(capacitance) != 1:
            raise PlanError(f"{name}: its input capacitance is not one number")
        timing = outputs[0].one("timing")
        tables = {kind: liberty.read_table(timing.one(kind)) for kind in TABLES}
    except liberty.LibertyError as error:
        raise PlanError(f"{name}: {error}") from None
    return capacitance[0], tables


def at(tables, kind, transition, load, name):
    try:
        return float(interpolation.bilinear(*tables[kind], transition, load))
    except interpolation.InterpolationError as error:
        raise PlanError(f"{name} {kind}: {error}") from None


def path_to(drivers, finals, output):
    path = []
    driver = finals[output]
    while driver != -1:
        if len(path) >= len(drivers):
            raise PlanError(f"output {output} loops at driver {drivers[driver]['name']}")
        path.insert(0, driver)
        driver = drivers[driver]["source"]
    return path


def estimate(drivers, finals, top):
    """Insertion along output 0's path at its loads, rise and fall edges carried apart."""
    cells = {}

    def cell(name):
        if name not in cells:
            cells[name] = read_cell(top, name)
        return cells[name]

    rise = fall = INPUT_TRANSITION_NS
    stages = []
    for index in path_to(drivers, finals, 0):
        driver = drivers[index]
        _, tables = cell(driver["cell"])

        # sum the load and split it between the driver's copies
        load = sum(other["copies"] * cell(other["cell"])[0] for other in drivers
                   if other["source"] == index)
        if index in finals:
            load += OUTPUT_LOAD_PF
        load /= driver["copies"]

        name = driver["name"]
        stages.append((at(tables, "cell_rise", rise, load, name)
                       + at(tables, "cell_fall", fall, load, name)) / 2)
        rise, fall = (at(tables, "rise_transition", rise, load, name),
                      at(tables, "fall_transition", fall, load, name))

    # scale the path bench's run by devices and stop time
    edge = max(rise, fall)
    insertion = sum(stages)
    stop = FIRST_FALLING_CROSSING_NS + insertion + edge / TRANSITION_SHARE + SPARE_NS
    try:
        devices = sum(driver["copies"] * EXTRACTED_DEVICES[driver["cell"]] for driver in drivers)
    except KeyError as error:
        raise PlanError(f"no device count for {error.args[0]}") from None
    seconds = PATH_BENCH_SECONDS * devices / PATH_BENCH_DEVICES * stop / PATH_BENCH_STOP_NS
    return {"stages": stages, "insertion": insertion, "edge": edge, "stop": stop,
            "devices": devices, "seconds": seconds, "minutes": BENCH_RUNS * seconds / CORES / 60}


def levels(drivers):
    """Drivers at each stage from CLK, as text."""
    counts = {}
    for index, driver in enumerate(drivers):
        depth = len(path_to(drivers, [index], 0))
        key = (depth, driver["cell"].split("__", 1)[-1], driver["copies"])
        counts[key] = counts.get(key, 0) + 1
    return ", ".join(f"{count} {cell}" + (" pairs" if copies == 2 else "")
                     for (_, cell, copies), count in sorted(counts.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print each tree plan's estimates at ss.")
    parser.add_argument("--generator", required=True, help="the gridbuffer program")
    parser.add_argument("--liberty", required=True, help="the slow corner's Liberty")
    parser.add_argument("sizes", nargs="*", type=int, default=list(SIZES))
    args = parser.parse_args(argv)

    try:
        try:
            top = liberty.parse(Path(args.liberty).read_text())
        except (OSError, liberty.LibertyError) as error:
            raise PlanError(f"{args.liberty}: {error}") from None
        rows = []
        for size in args.sizes:
            print(f"planning {size} outputs", flush=True)
            result = subprocess.run([args.generator, "plan", str(size)], capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
            if result.returncode != 0:
                raise PlanError(f"gridbuffer plan {size} exited with {result.returncode}: "
                                f"{result.stderr.strip()}")
            drivers, finals = read_plan(result.stdout)
            if len(finals) != size:
                raise PlanError(f"the plan of {size} outputs has {len(finals)} finals")
            rows.append((size, levels(drivers), estimate(drivers, finals, top)))
    except PlanError as error:
        print(f"FAIL  {error}")
        return 1

    print(f"Tree plans from {args.liberty}. Stage delay is the mean of cell_rise and cell_fall "
          f"along output 0's path, from {INPUT_TRANSITION_NS:g} ns input edges, finals at "
          f"{OUTPUT_LOAD_PF:g} pF. Trunk wire capacitance is not included.")
    print(f"Stop is {FIRST_FALLING_CROSSING_NS:g} ns + insertion + slowest edge / "
          f"{TRANSITION_SHARE:g} + {SPARE_NS:g} ns. A run costs {PATH_BENCH_SECONDS:g} s x devices / "
          f"{PATH_BENCH_DEVICES} x stop / {PATH_BENCH_STOP_NS:g} ns, and CI minutes are "
          f"{BENCH_RUNS} runs on {CORES} cores.")
    print(f"{'outputs':>7}  {'drivers per stage':<62}{'insertion':>10}  {'stage delays (ps)':<20}"
          f"{'edge':>7}{'stop':>8}{'devices':>9}{'run (s)':>9}{'CI min':>8}")
    for size, text, figures in rows:
        stages = " ".join(f"{delay * 1000:.0f}" for delay in figures["stages"])
        print(f"{size:>7}  {text:<62}{figures['insertion']:>7.3f} ns  {stages:<20}"
              f"{figures['edge']:>7.3f}{figures['stop']:>8.2f}{figures['devices']:>9}"
              f"{figures['seconds']:>9.1f}{figures['minutes']:>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
