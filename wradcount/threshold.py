"""Threshold from a bisection on the injected charge."""

import math
import re

import numpy as np


def bisection_bracket(record) -> tuple[float, float]:
    """Highest charge that did not fire and lowest charge that fired."""
    record = list(record)
    if not record:
        raise ValueError("the bisection record is empty")

    quiet, fired = [], []
    for entry in record:
        try:
            charge, did_fire = entry
        except (TypeError, ValueError):
            raise ValueError(f"record entry {entry!r} is not a (charge, fired) pair") from None
        charge = float(charge)
        if not math.isfinite(charge) or charge < 0:
            raise ValueError(f"charge {charge} is not a finite, non-negative number of electrons")
        if not isinstance(did_fire, (bool, np.bool_)):
            raise ValueError(f"fired must be True or False, got {did_fire!r}")
        (fired if did_fire else quiet).append(charge)

    if not fired:
        raise ValueError(f"no charge fired, up to {max(quiet):g} e-")
    if not quiet:
        raise ValueError(f"every charge fired, down to {min(fired):g} e-")
    low, high = max(quiet), min(fired)
    if high <= low:
        raise ValueError(f"record is not monotonic: {high:g} e- fired but {low:g} e- did not")
    return low, high


def threshold_from_bisection(record) -> float:
    """Midpoint of the last bracket of a bisection record of (charge, fired) pairs."""
    low, high = bisection_bracket(record)
    return 0.5 * (low + high)


def bisection_record(text: str, label: str, steps: int) -> list[tuple[float, bool]]:
    """The (charge, fired) steps that a deck printed as 'LABEL CHARGE 0|1' lines, exactly steps of them."""
    pattern = re.compile(rf"^{re.escape(label)} (\S+) ([01])$")
    record = []
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                charge = float(match[1])
            except ValueError:
                raise ValueError(f"{label} step {line.strip()!r} holds no charge") from None
            record.append((charge, match[2] == "1"))
    if len(record) != steps:
        raise ValueError(f"expected {steps} '{label}' steps, found {len(record)}")
    return record
