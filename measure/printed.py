"""Figures that a deck printed"""
import re

from measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_printed(path, names):
    """The last value printed under each name as 'name = number' in a log."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{match.group(1)} has no number: {match.group(2)!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} printed no {', '.join(missing)}")
    return found
