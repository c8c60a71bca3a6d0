import math
import numbers
from dataclasses import dataclass

import numpy as np

CODES = 16


class TrimError(Exception):
    pass


@dataclass
class Choice:
    code: int
    ratio: float
    target: float

    @property
    def at_limit(self):
        # the nearest code at either end may hide a die beyond the span
        return self.code in (0, CODES - 1)


def ratio(force, sense):
    """Replica Ron over the reference resistor, from the voltages at REP_F and REP_S.

    The reference sits between REP_F and the switch drain and REP_S reads the drain, so the forced current
    cancels and only the two voltages are needed.
    """
    for value in (force, sense):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"REP_F {force!r} and REP_S {sense!r} must be numbers")
    if not (math.isfinite(force) and math.isfinite(sense)) or not 0 < sense < force:
        raise TrimError(f"REP_S {sense} V must lie between 0 V and REP_F {force} V")
    return sense / (force - sense)


def choose(ratios, target):
    """The code whose ratio of replica Ron to reference is nearest the target."""
    values = np.asarray(ratios, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError(f"expected {CODES} positive ratios, got {list(ratios)}")
    if not target > 0:
        raise TrimError(f"target ratio {target} is not positive")
    code = int(np.argmin(np.abs(values - target)))
    return Choice(code, float(values[code]), float(target))


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def table(ratios, rails, choice):
    """Lines of the search, one a code, for printing."""
    lines = ["code  rail (V)  Ron/Rref  against target"]
    for code, (value, rail) in enumerate(zip(ratios, rails)):
        mark = "  chosen" if code == choice.code else ""
        lines.append(f"{code:4d}  {rail:8.4f}  {value:8.4f}  {100 * (value / choice.target - 1):+7.2f} %{mark}")
    return lines
