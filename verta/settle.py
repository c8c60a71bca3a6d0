import os
import sys
from pathlib import Path

import numpy as np

WAVEFORM = "rail_startup.txt"
HEADER = ["time", "v(rail)"]
SETTLE_TIME_S = 15e-6
FINAL_TIME_S = 100e-6
RAIL_RANGE_V = (0.7, 1.2)

# A rail that never reached its range gets figures that fail both rows, so a generator resting at zero current cannot pass.
FAILED_ERROR_PCT = 100.0
FAILED_PEAK_V = 10.0


class WaveformError(Exception):
    pass


def read(path):
    """Time and RAIL from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != HEADER:
        raise WaveformError(f"{path} does not start with the columns {' '.join(HEADER)}")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path} holds a row that is not two numbers") from error
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} has missing or non-finite values")
    time, rail = data.T
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path} has time running backwards")
    if time[0] > 0 or time[-1] < FINAL_TIME_S * (1 - 1e-6):
        raise WaveformError(f"{path} covers {time[0]:g} to {time[-1]:g} s, not 0 to {FINAL_TIME_S:g} s")
    return time, rail


def figures(time, rail):
    """settle_error_pct (RAIL at 15 us against RAIL at 100 us) and rail_peak_v."""
    final = float(np.interp(FINAL_TIME_S, time, rail))
    if not RAIL_RANGE_V[0] <= final <= RAIL_RANGE_V[1]:
        return {"settle_error_pct": FAILED_ERROR_PCT, "rail_peak_v": FAILED_PEAK_V}
    settle = float(np.interp(SETTLE_TIME_S, time, rail))
    return {"settle_error_pct": 100 * abs(settle - final) / final, "rail_peak_v": float(rail.max())}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        found = figures(*read(Path(folder) / WAVEFORM))
    except WaveformError as error:
        sys.exit(f"settle: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
