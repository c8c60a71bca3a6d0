from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

CARRIER_HZ = 28.5e9
BAND_DB = 0.1
SAMPLES_PER_PERIOD = 32

# the stretch that gives the final value must itself be flat to a quarter of the band, or the run was too short
FLAT_DB = BAND_DB / 4


class EnvelopeError(Exception):
    pass


@dataclass
class Envelope:
    time: np.ndarray
    amplitude: np.ndarray
    valid: np.ndarray


def read(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise EnvelopeError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    header = ["time", *names]
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in header]:
        raise EnvelopeError(f"{path} does not start with the columns {' '.join(header)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise EnvelopeError(f"{path} holds a row that is not {len(header)} numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise EnvelopeError(f"{path} has missing or non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise EnvelopeError(f"{path} has time that does not rise")
    return {name: data[:, column] for column, name in enumerate(header)}


def amplitude(time, signal, frequency=CARRIER_HZ, windows=None, guard=0.0, periods=1, per_period=SAMPLES_PER_PERIOD):
    """Carrier amplitude against time, from a sliding DFT over whole periods on a uniform cubic-spline resampling.

    Each amplitude is stamped at the middle of its window. Where the carrier is gated, windows lists the
    (start, stop) times of full drive, and a sample is valid only when its DFT window lies inside one of them, guard
    after its start.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise EnvelopeError("time and signal differ in length")
    period = 1 / frequency
    step = period / per_period
    length = periods * per_period
    count = int((time[-1] - time[0]) / step) + 1
    if count < 2 * length:
        raise EnvelopeError(f"the run covers {time[-1] - time[0]:g} s, less than twice the {periods} period window")
    grid = time[0] + step * np.arange(count)
    # a spline, because linear interpolation loses a few percent of a carrier sampled ten times a period, and the
    # loss follows the solver's step
    mixed = CubicSpline(time, signal)(grid) * np.exp(-2j * np.pi * frequency * grid)
    sums = np.cumsum(np.concatenate(([0], mixed)))
    values = 2 / length * np.abs(sums[length:] - sums[:-length])
    middle = grid[:len(values)] + (length - 1) * step / 2

    valid = np.ones(len(values), dtype=bool)
    if windows is not None:
        valid[:] = False
        half = periods * period / 2
        for start, stop in windows:
            valid |= (middle - half >= start + guard) & (middle + half <= stop)
    return Envelope(middle, values, valid)


def level(envelope, start, stop, flat_db=FLAT_DB):
    """Mean amplitude over start to stop, which must hold valid samples and be flat to flat_db."""
    inside = envelope.valid & (envelope.time >= start) & (envelope.time <= stop)
    if not np.any(inside):
        raise EnvelopeError(f"no carrier between {start:g} and {stop:g} s")
    values = envelope.amplitude[inside]
    mean = float(values.mean())
    if not mean > 0:
        raise EnvelopeError(f"no carrier amplitude between {start:g} and {stop:g} s")
    spread = 20 * np.log10(values.max() / values.min()) if values.min() > 0 else np.inf
    if spread > flat_db:
        raise EnvelopeError(f"the amplitude moves by {spread:.3f} dB between {start:g} and {stop:g} s, "
                            f"more than {flat_db:g} dB, so it has not settled")
    return mean


def final(envelope, span):
    """Mean amplitude over the last span of the run, which must be flat."""
    if not np.any(envelope.valid):
        raise EnvelopeError("the run holds no carrier")
    end = envelope.time[envelope.valid][-1]
    return level(envelope, end - span, end)


def settling(envelope, edge, final_span, band_db=BAND_DB):
    """Time from edge to the last moment the amplitude lies outside band_db of its final value.

    The final value is the mean over the last final_span of the run. A crossing that falls in a gap of a gated
    carrier is interpolated in dB between the samples on either side.
    """
    time, values, valid = envelope.time, envelope.amplitude, envelope.valid
    end = time[valid][-1] if np.any(valid) else None
    if end is None or not time[0] <= edge < end - final_span:
        raise EnvelopeError(f"the edge at {edge:g} s is not followed by {final_span:g} s of carrier")
    settled = final(envelope, final_span)

    after = np.flatnonzero(valid & (time >= edge))
    error = np.abs(20 * np.log10(np.maximum(values[after], 1e-300) / settled))
    outside = np.flatnonzero(error > band_db)
    if not len(outside):
        return 0.0
    # the last stretch is flat to well within the band, so an inside sample always follows
    last = outside[-1]
    share = (error[last] - band_db) / (error[last] - error[last + 1])
    crossing = time[after[last]] + share * (time[after[last + 1]] - time[after[last]])
    return float(crossing - edge)


def step_db(before, after):
    """Attenuation after a step less that before it, from the settled amplitudes."""
    return float(20 * np.log10(before / after))
