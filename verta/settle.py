import argparse
import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM = "rail_startup.txt"
HEADER = ["time", "v(rail)", "v(vdda)"]
RAMP_S = 10e-6
SETTLE_AFTER_S = 5e-6
FINAL_AFTER_S = 90e-6
RAIL_RANGE_V = (0.7, 1.2)

# A rail that never reached its range gets figures that fail every row, so a generator resting at zero current
# cannot pass.
FAILED_ERROR_PCT = 100.0
FAILED_PEAK_V = 10.0
FAILED_START_V = 10.0


class WaveformError(Exception):
    pass


def read(path, ramp=RAMP_S):
    """Time, RAIL and VDDA from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != HEADER:
        raise WaveformError(f"{path} does not start with the columns {' '.join(HEADER)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a row that is not {len(HEADER)} numbers") from error
    if data.ndim != 2 or data.shape[1] != len(HEADER) or len(data) < 2 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} has missing or non-finite values")
    time, rail, vdda = data.T
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path} has time running backwards")
    final_time = ramp + FINAL_AFTER_S
    if time[0] > 0 or time[-1] < final_time * (1 - 1e-6):
        raise WaveformError(f"{path} covers {time[0]:g} to {time[-1]:g} s, not 0 to {final_time:g} s")
    return time, rail, vdda


def start_vdda(rail, vdda):
    """VDDA where RAIL first enters its range, interpolated between samples; None if it never does."""
    low, high = RAIL_RANGE_V
    inside = np.flatnonzero((rail >= low) & (rail <= high))
    if not len(inside):
        return None
    index = inside[0]
    if index == 0:
        return float(vdda[0])
    edge = low if rail[index - 1] < low else high
    share = (edge - rail[index - 1]) / (rail[index] - rail[index - 1])
    return float(vdda[index - 1] + share * (vdda[index] - vdda[index - 1]))


def figures(time, rail, vdda, ramp=RAMP_S):
    """settle_error_pct (RAIL 5 us after the ramp against RAIL 90 us after it), rail_peak_v and start_vdda_v."""
    final = float(np.interp(ramp + FINAL_AFTER_S, time, rail))
    start = start_vdda(rail, vdda)
    if not RAIL_RANGE_V[0] <= final <= RAIL_RANGE_V[1] or start is None:
        return {"settle_error_pct": FAILED_ERROR_PCT, "rail_peak_v": FAILED_PEAK_V, "start_vdda_v": FAILED_START_V}
    settle = float(np.interp(ramp + SETTLE_AFTER_S, time, rail))
    return {"settle_error_pct": 100 * abs(settle - final) / final, "rail_peak_v": float(rail.max()),
            "start_vdda_v": start}


def seconds(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of seconds") from None
    if not 0 < value <= 0.1:
        raise argparse.ArgumentTypeError(f"a ramp of {value:g} s is outside 0 to 0.1 s")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settle", description="Start-up figures from the startup bench's waveform.")
    parser.add_argument("--ramp", type=seconds, default=RAMP_S, help="length of the VDDA ramp in seconds")
    options = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        found = figures(*read(Path(folder) / WAVEFORM, options.ramp), options.ramp)
    except WaveformError as error:
        sys.exit(f"settle: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
