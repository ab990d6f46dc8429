# Sizing runner ngspice settings

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
KIT_INIT = "sky130A/libs.tech/ngspice/spinit"
KIT = os.environ.get("PDK_ROOT")

sys.path.insert(0, str(ROOT / "benches" / "sizing"))
import sizing  # noqa: E402
import standin  # noqa: E402

# the kit's own settings and one thread
EXPECTED = {"ngbehavior": "hsa", "ng_nomodcheck": "", "num_threads": "1"}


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


@pytest.fixture
def seen(tmp_path, monkeypatch):
    """The settings that a stand-in ngspice finds in the folder it is started in."""
    standin.install(sizing, tmp_path, monkeypatch, "exec cat .spiceinit\n")

    print("running the sizing runner's ngspice step with a stand-in")
    log = sizing.run_ngspice(tmp_path / "run", "* empty deck\n.end\n", "stand-in run")
    return read_settings(log, "the run folder's .spiceinit")


@pytest.mark.parametrize("name", EXPECTED)
def test_run_folder_sets(seen, name):
    assert name in seen, f"{name} is not set, settings found: {seen}"
    assert seen[name] == EXPECTED[name]


def test_every_kit_setting_is_made(seen):
    assert KIT, "PDK_ROOT is not set, so the kit's settings cannot be read"
    path = Path(KIT) / KIT_INIT
    assert path.is_file(), f"the kit has no {path}"
    kit = read_settings(path.read_text(), path)
    assert kit, f"{path} sets nothing"
    print(f"kit settings: {kit}")
    for name, value in kit.items():
        assert seen.get(name) == value, f"the kit sets {name}={value}, the run has {seen.get(name)}"
