"""Committed Verilog models in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[2]
MODELS = ROOT / "verilog"
TYPICAL = ROOT / "lib" / "gbhv__tt_025C_3v30.lib"
CASES = ROOT / "tests" / "cases" / "char" / "verilog"
VALUES = ("0", "1", "x", "z")

sys.path.insert(0, str(ROOT / "char"))
import characterise  # noqa: E402
import liberty  # noqa: E402


class BenchError(Exception):
    """A model that the bench cannot compile, run or read."""


def library_cells():
    return {cell.name(): cell for cell in liberty.parse(TYPICAL.read_text()).find("cell")}


def ports(text):
    """Module name, inputs and outputs of one model."""
    module = re.search(r"^module\s+(\w+)\s*\(", text, re.M)
    if not module:
        raise BenchError("no module header")
    inputs = re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)\s*;", text, re.M)
    return module.group(1), inputs, outputs


def icarus():
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise BenchError("Icarus Verilog (iverilog) is not on PATH")
    return iverilog


def drive(model, module, pin, output, folder):
    """The output of one model for each of the four values on its input, after 5 ns each."""
    steps = "\n".join(f"    {pin} = 1'b{value}; #5 $display(\"{pin}=%b {output}=%b\", {pin}, {output});"
                      for value in VALUES)
    bench = folder / "bench.v"
    bench.write_text("`timescale 1ns / 1ps\n"
                     "module bench;\n"
                     f"  reg {pin};\n"
                     f"  wire {output};\n"
                     f"  {module} dut (.{pin}({pin}), .{output}({output}));\n"
                     "  initial begin\n"
                     f"{steps}\n"
                     "    $finish;\n"
                     "  end\n"
                     "endmodule\n")

    print(f"simulating {model.name} with {pin} = {', '.join(VALUES)}")
    compiled = subprocess.run([icarus(), "-g2012", "-gspecify", "-o", str(folder / "bench.vvp"),
                               str(bench), str(model)], capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {model.name}: {compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True,
                         timeout=60)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {model.name}: {run.stdout}{run.stderr}")

    pattern = re.compile(rf"^{pin}=([01xz]) {output}=([01xz])$")
    found = [pattern.match(line) for line in run.stdout.splitlines()]
    seen = {match.group(1): match.group(2) for match in found if match}
    if list(seen) != list(VALUES):
        raise BenchError(f"vvp printed {sorted(seen)} for {model.name}, not the four values: {run.stdout}")
    return seen


def wrong(seen, arc):
    """Input values whose output differs from the cell's function, or is not x for x and z."""
    want = {"0": "1" if arc.inverting else "0", "1": "0" if arc.inverting else "1", "x": "x", "z": "x"}
    return [f"{arc.input}={value} gives {seen[value]}, not {want[value]}"
            for value in VALUES if seen[value] != want[value]]


def model_names():
    return sorted(path.stem for path in MODELS.glob("*.v"))


def test_every_liberty_cell_has_a_model():
    models = model_names()
    assert models, f"no models in {MODELS}"
    assert models == sorted(library_cells())


@pytest.mark.parametrize("name", model_names())
def test_model_output_for_0_1_x_and_z(name, tmp_path):
    model = MODELS / f"{name}.v"
    module, inputs, outputs = ports(model.read_text())
    assert module == name

    # compile the supply-only cells alone
    if not inputs and not outputs:
        print(f"compiling {model.name}, which has supply ports only")
        compiled = subprocess.run([icarus(), "-g2012", "-gspecify", "-o", str(tmp_path / "model.vvp"),
                                   str(model)], capture_output=True, text=True, timeout=60)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr
        return

    assert len(inputs) == 1 and len(outputs) == 1, f"{name}: no bench for inputs {inputs} and outputs {outputs}"
    function = library_cells()[name].one("pin", outputs[0]).attributes["function"].strip('"')
    arc = characterise.arc_of(SimpleNamespace(name=name, function={outputs[0]: function}))
    assert (arc.input, arc.output) == (inputs[0], outputs[0])
    seen = drive(model, module, arc.input, arc.output, tmp_path)
    assert wrong(seen, arc) == []


# cases written here

def test_ports_are_read():
    module, inputs, outputs = ports((CASES / "assign_buffer.v").read_text())
    assert (module, inputs, outputs) == ("gbhv__clkbuf_8", ["A"], ["X"])


def test_model_without_a_module_fails():
    with pytest.raises(BenchError, match="no module header"):
        ports("// empty\n")


def test_pass_through_buffer_is_caught(tmp_path):
    model = CASES / "assign_buffer.v"
    seen = drive(model, "gbhv__clkbuf_8", "A", "X", tmp_path)
    assert seen == {"0": "0", "1": "1", "x": "x", "z": "z"}
    assert wrong(seen, characterise.Arc("A", "X", False)) == ["A=z gives z, not x"]


@pytest.mark.parametrize("seen, faults", [
    ({"0": "1", "1": "0", "x": "x", "z": "x"}, []),
    ({"0": "0", "1": "0", "x": "x", "z": "x"}, ["A=0 gives 0, not 1"]),
    ({"0": "1", "1": "0", "x": "1", "z": "0"}, ["A=x gives 1, not x", "A=z gives 0, not x"]),
])
def test_inverter_values_are_judged(seen, faults):
    assert wrong(seen, characterise.Arc("A", "Y", True)) == faults


def test_garbled_model_fails(tmp_path):
    text = (CASES / "assign_buffer.v").read_text()
    garbled = tmp_path / "garbled_buffer.v"
    garbled.write_text(text.replace("assign X = A;", "assign X = A"))
    with pytest.raises(BenchError, match="iverilog failed on garbled_buffer.v"):
        drive(garbled, "gbhv__clkbuf_8", "A", "X", tmp_path)
