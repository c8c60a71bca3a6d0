from dataclasses import dataclass

import numpy as np

CODES = 16


class TrimError(Exception):
    pass


@dataclass
class Choice:
    code: int
    ron: float
    target: float

    @property
    def at_limit(self):
        # the nearest code at either end may hide a die beyond the span
        return self.code in (0, CODES - 1)


def choose(rons, target):
    """The code whose replica Ron is nearest the target."""
    values = np.asarray(rons, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TrimError(f"expected {CODES} positive Ron values, got {list(rons)}")
    if not target > 0:
        raise TrimError(f"target Ron {target} is not positive")
    code = int(np.argmin(np.abs(values - target)))
    return Choice(code, float(values[code]), float(target))


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def table(rons, rails, choice):
    """Lines of the search, one a code, for printing."""
    lines = ["code  rail (V)  Ron (ohm)  against target"]
    for code, (ron, rail) in enumerate(zip(rons, rails)):
        mark = "  chosen" if code == choice.code else ""
        lines.append(f"{code:4d}  {rail:8.4f}  {ron:9.3f}  {100 * (ron / choice.target - 1):+7.2f} %{mark}")
    return lines
