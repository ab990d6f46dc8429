"""ngspice settings of the project's runs"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KIT_INIT = "sky130A/libs.tech/ngspice/spinit"
KIT = os.environ.get("PDK_ROOT")

sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "benches" / "sizing"))
import characterise  # noqa: E402
import sizing  # noqa: E402

# the kit's own settings and one thread; the characteriser also fixes its seed
EXPECTED = {
    "characterise": {"ngbehavior": "hsa", "ng_nomodcheck": "", "num_threads": "1", "rndseed": "1"},
    "sizing": {"ngbehavior": "hsa", "ng_nomodcheck": "", "num_threads": "1"},
}
RUNNERS = [(runner, name) for runner, names in EXPECTED.items() for name in names]


def read_settings(text, source):
    """Names and values of the set commands of an ngspice init file."""
    settings = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 2 or words[0] != "set":
            pytest.fail(f"{source} line {number} is not a plain set command: {line!r}")
        name, _, value = words[1].partition("=")
        settings[name] = value
    return settings


def seen(runner, tmp_path, monkeypatch):
    """The settings that a stand-in ngspice finds in the folder the runner starts it in."""
    tools = tmp_path / "bin"
    tools.mkdir()
    standin = tools / "ngspice"
    standin.write_text("#!/bin/sh\nexec cat .spiceinit\n")
    standin.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    print(f"running the {runner} ngspice step with a stand-in")
    module = {"characterise": characterise, "sizing": sizing}[runner]
    log = module.run_ngspice(tmp_path / "run", "* empty deck\n.end\n", "stand-in run")
    return read_settings(log, "the run folder's .spiceinit")


@pytest.mark.parametrize("runner, name", RUNNERS)
def test_run_folder_sets(runner, name, tmp_path, monkeypatch):
    settings = seen(runner, tmp_path, monkeypatch)
    assert name in settings, f"{name} is not set, settings found: {settings}"
    assert settings[name] == EXPECTED[runner][name]


@pytest.mark.parametrize("runner", EXPECTED)
def test_every_kit_setting_is_made(runner, tmp_path, monkeypatch):
    assert KIT, "PDK_ROOT is not set, so the kit's settings cannot be read"
    path = Path(KIT) / KIT_INIT
    assert path.is_file(), f"the kit has no {path}"
    kit = read_settings(path.read_text(), path)
    assert kit, f"{path} sets nothing"
    print(f"kit settings: {kit}")
    settings = seen(runner, tmp_path, monkeypatch)
    for name, value in kit.items():
        assert settings.get(name) == value, f"the kit sets {name}={value}, the run has {settings.get(name)}"
