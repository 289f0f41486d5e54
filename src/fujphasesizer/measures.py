"""ngspice measure reader."""

import math
import re
from pathlib import Path

# Lines that meas, print and echo write
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)(?:\s+(?:at|from)\s*=.*)?\s*$")
FAILED_LINE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!\s*$", re.IGNORECASE)


class MeasureError(ValueError):
    """A measure that is missing or cannot be read."""


def read_log(path):
    """Text of a simulation log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: simulation log not found")
    return path.read_text(errors="replace")


def parse_measures(text):
    """Printed words by lower-case name, with None for a measure that failed."""
    words = {}
    for line in text.splitlines():
        failed = FAILED_LINE.match(line)
        if failed:
            words[failed[1].lower()] = None
            continue
        match = VALUE_LINE.match(line)
        if match:
            words[match[1].lower()] = match[2]
    return words


def number(word, name, source):
    """A printed word as a finite number."""
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{source}: measure {name} reads {word!r}, which is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{source}: measure {name} reads {word!r}")
    return value


def require(words, name, source):
    """A measure that must have a value."""
    if name not in words:
        raise MeasureError(f"{source}: measure {name} is missing")
    if words[name] is None:
        raise MeasureError(f"{source}: measure {name} failed")
    return number(words[name], name, source)


def optional(words, name, source):
    """A measure that may have failed (None), but must be present."""
    if name not in words:
        raise MeasureError(f"{source}: measure {name} is missing")
    return None if words[name] is None else number(words[name], name, source)
