"""SPICE number tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "char"))
import spice  # noqa: E402


@pytest.mark.parametrize("word, value", [
    ("0.75", 0.75), ("1meg", 1e6), ("1MEG", 1e6), ("3m", 3e-3), ("2mil", 50.8e-6),
    ("-1.5e-3u", -1.5e-9), (".5f", 0.5e-15), ("7.146e-17", 7.146e-17),
])
def test_numbers_read(word, value):
    print(f"reading {word}")
    assert spice.number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["0.75q", "1.5um", "", "w", "1.2.3", "nan", "--1"])
def test_garbled_numbers_are_refused(word):
    print(f"refusing {word!r}")
    assert spice.number(word) is None
