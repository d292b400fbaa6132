"""SPICE numbers."""

import math
import re

# As in SPICE, m is milli and meg is mega
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def parse_value(text, unit=""):
    """A number with an optional SPICE scale suffix and unit: 1.5e-9, 1.5n and 1.5ns are the same time."""
    body = str(text).strip()
    if unit and body.lower().endswith(unit.lower()):
        body = body[: -len(unit)]
    match = NUMBER.fullmatch(body)
    if match is None:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not a finite number")
    return value
