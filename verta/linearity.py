import math

import numpy as np
from scipy.interpolate import CubicSpline

from verta import envelope

PORT_OHMS = 50.0
SAMPLES_PER_PERIOD = 32
# a window must hold whole periods of its tone to this share of a period
WHOLE_PERIODS = 1e-6


class LinearityError(Exception):
    pass


def source_volts(dbm, ohms=PORT_OHMS):
    """Open-circuit amplitude of each side's source for an available power of the differential source.

    Each side is a sine of amplitude V behind ohms, the two in opposite phase: a differential source of 2 V behind
    2 ohms, which makes V^2 / (4 ohms) available, the sum of the two sides' V^2 / (8 ohms).
    """
    return math.sqrt(4 * ohms * 1e-3 * 10 ** (dbm / 10))


def available_dbm(volts, ohms=PORT_OHMS):
    if not volts > 0:
        raise LinearityError(f"a source amplitude of {volts:g} V makes no power")
    return 10 * math.log10(volts ** 2 / (4 * ohms) / 1e-3)


def output_dbm(amplitude, ohms=2 * PORT_OHMS):
    """Power of a differential output amplitude into the differential load."""
    if not amplitude > 0:
        raise LinearityError(f"an output amplitude of {amplitude:g} V makes no power")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def gain_db(amplitude, volts):
    """Differential output amplitude over one side's open-circuit amplitude, which is the transducer gain into
    twice the port impedance and equals |Sdd21| at small signal."""
    if not amplitude > 0 or not volts > 0:
        raise LinearityError(f"no gain from an output of {amplitude:g} V and a source of {volts:g} V")
    return 20 * math.log10(amplitude / volts)


def phasor(time, signal, frequency, start, stop, per_period=SAMPLES_PER_PERIOD):
    """Complex amplitude c of the tone at frequency from start to stop, so that the tone is Re(c exp(j w t)).

    The window must hold whole periods of the tone, and of every other tone in the signal, for the others to drop
    out. The signal is resampled evenly on a cubic spline of the solver's points.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 4:
        raise LinearityError("time and signal differ in length or hold too few points")
    if not time[0] <= start < stop <= time[-1]:
        raise LinearityError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIODS * max(1.0, periods):
        raise LinearityError(f"the window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    count = round(periods) * per_period
    grid = start + (stop - start) * np.arange(count) / count
    inside = np.searchsorted(time, start) - 2, np.searchsorted(time, stop) + 2
    near = slice(max(inside[0], 0), min(inside[1], len(time)))
    values = CubicSpline(time[near], signal[near])(grid)
    return complex(2 / count * np.sum(values * np.exp(-2j * np.pi * frequency * grid)))


def read(path, names):
    """Columns of an ngspice wrdata file, time first, by name."""
    try:
        return envelope.read(path, names)
    except envelope.EnvelopeError as error:
        raise LinearityError(str(error)) from None


def settled(earlier, later, tolerance_db):
    """The later window's amplitude, when it lies within tolerance_db of the earlier one's."""
    if not earlier > 0 or not later > 0:
        raise LinearityError("a window holds no output amplitude")
    moved = abs(20 * math.log10(later / earlier))
    if moved > tolerance_db:
        raise LinearityError(f"the output moves by {moved:.4f} dB between two windows of one step, more than "
                             f"{tolerance_db:g} dB, so it has not settled")
    return later


def gain_change(gains, small):
    """Gain at each input less the small-signal gain, in dB with compression positive."""
    return [small - gain for gain in gains]


def atten_change(end_gains, ref_gains, end_small, ref_small):
    """Magnitude of the change of the end state's attenuation, its gain under the reference state's at the same
    input, against its small-signal attenuation."""
    if len(end_gains) != len(ref_gains):
        raise LinearityError("the end and reference states were not measured at the same inputs")
    small = ref_small - end_small
    return [abs(ref - end - small) for end, ref in zip(end_gains, ref_gains)]


def first_crossing(inputs, values, limit):
    """Input at which values first rise past limit, linear between the measured inputs; None if they never do.

    The first input must lie below the limit, as a small-signal point does.
    """
    if len(inputs) != len(values) or len(inputs) < 2:
        raise LinearityError("a crossing needs two or more inputs, each with its value")
    if any(after <= before for before, after in zip(inputs, inputs[1:])):
        raise LinearityError("the inputs do not rise")
    if not all(map(math.isfinite, values)):
        raise LinearityError("a value is not finite")
    if values[0] >= limit:
        raise LinearityError(f"the value is {values[0]:.3g} at the lowest input, already past {limit:g}")
    for number in range(1, len(values)):
        if values[number] >= limit:
            low, high = values[number - 1], values[number]
            share = (limit - low) / (high - low)
            return inputs[number - 1] + share * (inputs[number] - inputs[number - 1])
    return None


def iip3_dbm(input_dbm, fundamental_dbm, products_dbm):
    """Input third-order intercept of one tone's available power, from the larger of the two third-order products,
    which lie one tone spacing outside the two tones."""
    if not products_dbm:
        raise LinearityError("no third-order product")
    worst = max(products_dbm)
    if not worst < fundamental_dbm:
        raise LinearityError(f"the third-order product at {worst:.1f} dBm is not below the tone at "
                             f"{fundamental_dbm:.1f} dBm")
    return input_dbm + (fundamental_dbm - worst) / 2


def worst(values, lowest=True):
    """Index and value of the worst of values: the lowest, or with lowest False the highest."""
    if not values:
        raise LinearityError("nothing to pick a worst from")
    if not all(map(math.isfinite, values)):
        raise LinearityError("a value is not finite")
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return index, values[index]
