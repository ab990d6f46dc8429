"""SPICE numbers"""

import re

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# SPICE would ignore letters after the scale factor (1.5q), but a netlist that has them is
# taken as garbled
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


def number(word):
    """The value of a SPICE number, or None when the word is not one."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
