"""Figures that ngspice prints as 'name = number'."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*failed", re.I)
ERRORS = re.compile(r"^\s*(error|fatal)\b|doAnalyses: |timestep too small|singular matrix", re.I | re.M)


class SimulationError(Exception):
    pass


def values(text):
    """{name: last value}; a measure that failed, or an error in the log, raises."""
    if match := ERRORS.search(text):
        line = text[match.start():].splitlines()[0]
        raise SimulationError(f"the simulator reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        if failed := FAILED.match(line):
            raise SimulationError(f"measure {failed[1]} failed")
        if match := VALUE.match(line):
            number = float(match[2])
            if math.isnan(number):
                raise SimulationError(f"{match[1]} is not a number")
            found[match[1].lower()] = number
    return found


def require(found, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no value printed for " + ", ".join(missing))
    return [found[name] for name in names]
