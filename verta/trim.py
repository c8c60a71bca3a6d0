import math
import numbers
from dataclasses import dataclass

BITS = 4
CODES = 2 ** BITS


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


def search(measure, target):
    """Successive approximation from the top bit, as a tester trims: the highest code whose ratio is still at or
    above the target, then the nearer of it and the code above. measure gives a code's ratio, which must not rise with
    the code; returns the choice and the ratios measured, by code."""
    if not target > 0:
        raise TrimError(f"target ratio {target} is not positive")
    ratios = {}

    def ratio_at(code):
        if code not in ratios:
            value = measure(code)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
                    or value <= 0:
                raise TrimError(f"code {code} gave a ratio of {value!r}")
            ratios[code] = float(value)
        return ratios[code]

    code = 0
    for bit in reversed(range(BITS)):
        if ratio_at(code | 1 << bit) >= target:
            code |= 1 << bit
    nearest = [code, *([code + 1] if code + 1 < CODES else [])]
    for candidate in nearest:
        ratio_at(candidate)
    measured = sorted(ratios)
    if any(ratios[high] > ratios[low] for low, high in zip(measured, measured[1:])):
        raise TrimError("the ratio rises with the code: "
                        + ", ".join(f"{index} {ratios[index]:.4g}" for index in measured))
    code = min(nearest, key=lambda candidate: abs(ratios[candidate] - target))
    return Choice(code, ratios[code], float(target)), ratios


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def table(ratios, rails, choice):
    """Lines of the search, one a measured code, for printing."""
    lines = ["code  rail (V)  Ron/Rref  against target"]
    for code in sorted(ratios):
        mark = "  chosen" if code == choice.code else ""
        off = 100 * (ratios[code] / choice.target - 1)
        lines.append(f"{code:4d}  {rails[code]:8.4f}  {ratios[code]:8.4f}  {off:+7.2f} %{mark}")
    return lines
