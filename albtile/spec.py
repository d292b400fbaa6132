"""Specification reader."""

import tomllib
from pathlib import Path

LIMITS = Path("signoff/emitter.limits.toml")


class SpecError(ValueError):
    """A specification value is missing or cannot be read."""


def load(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"specification file {path} cannot be read: {error}") from None


def row(spec, name):
    """Return the [[spec]] row called name."""
    for entry in spec.get("spec", []):
        if entry.get("name") == name:
            return entry
    raise SpecError(f"specification row {name!r} is missing")


def bound(spec, name, side):
    """Return the min or max of a row as a float."""
    entry = row(spec, name)
    if side not in entry:
        raise SpecError(f"specification row {name!r} has no {side}")
    value = entry[side]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"specification row {name!r} has a {side} that is not a number: {value!r}")
    return float(value)


def corner(spec, name):
    for entry in spec.get("corner", []):
        if entry.get("name") == name:
            for key in ("process", "vdd", "temp"):
                if key not in entry:
                    raise SpecError(f"corner {name!r} has no {key}")
                if key != "process" and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))):
                    raise SpecError(f"corner {name!r} has a {key} that is not a number: {entry[key]!r}")
            return entry
    raise SpecError(f"corner {name!r} is missing")
