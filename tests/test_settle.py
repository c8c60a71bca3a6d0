import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from verta import settle

ROOT = Path(__file__).resolve().parent.parent
TIME = np.linspace(0, 100e-6, 20001)
RAMP_END = 10e-6
TAU = 2e-6
FINAL = 0.95
STEP = 0.15


def write(path, time, rail, header="time v(rail)"):
    lines = [f" {header}"] + [f" {t:.10e}  {v:.10e}" for t, v in zip(time, rail)]
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(sign):
    """RAIL that reaches FINAL +- STEP at the end of the ramp and then settles with time constant TAU."""
    after = np.clip(TIME - RAMP_END, 0, None)
    rail = FINAL + sign * STEP * np.exp(-after / TAU)
    return np.where(TIME < RAMP_END, (FINAL + sign * STEP) * TIME / RAMP_END, rail)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "verta.settle"], cwd=ROOT, env=environment, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return done.returncode, values, done.stderr


# 5 us after the ramp the error is STEP * exp(-2.5), taken against FINAL
EXPECTED_PCT = 100 * STEP * math.exp(-2.5) / FINAL


@pytest.mark.parametrize("sign", [1, -1])
def test_known_settling_from_above_and_below(tmp_path, sign):
    write(tmp_path / settle.WAVEFORM, TIME, settling(sign))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["settle_error_pct"] == pytest.approx(EXPECTED_PCT, rel=1e-3)
    assert values["rail_peak_v"] == pytest.approx(FINAL + STEP if sign > 0 else FINAL, rel=1e-3)


def test_peak_is_the_highest_point_wherever_it_lies():
    early = np.full_like(TIME, FINAL)
    early[TIME.searchsorted(3e-6)] = 1.10
    early[TIME.searchsorted(60e-6)] = 1.02
    late = np.full_like(TIME, FINAL)
    late[TIME.searchsorted(3e-6)] = 1.02
    late[TIME.searchsorted(60e-6)] = 1.10
    assert settle.figures(TIME, early)["rail_peak_v"] == pytest.approx(1.10)
    assert settle.figures(TIME, late)["rail_peak_v"] == pytest.approx(1.10)


def test_rail_that_never_rises_fails_both_rows(tmp_path):
    write(tmp_path / settle.WAVEFORM, TIME, np.full_like(TIME, 2e-3))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["settle_error_pct"] > 1
    assert values["rail_peak_v"] > 1.25


def test_rail_that_rises_past_its_range_fails(tmp_path):
    write(tmp_path / settle.WAVEFORM, TIME, np.where(TIME < RAMP_END, 1.5 * TIME / RAMP_END, 1.5))
    _, values, _ = run(tmp_path)
    assert values["settle_error_pct"] > 1
    assert values["rail_peak_v"] > 1.25


def test_missing_waveform_fails(tmp_path):
    code, values, error = run(tmp_path)
    assert code != 0
    assert not values
    assert "missing" in error


@pytest.mark.parametrize("damage", ["header", "text", "short", "nan", "backwards", "empty"])
def test_garbled_waveform_fails(tmp_path, damage):
    path = tmp_path / settle.WAVEFORM
    rail = settling(1)
    if damage == "header":
        write(path, TIME, rail, header="time v(vg)")
    elif damage == "text":
        write(path, TIME, rail)
        path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    elif damage == "short":
        keep = TIME <= 50e-6
        write(path, TIME[keep], rail[keep])
    elif damage == "nan":
        rail[5000] = np.nan
        write(path, TIME, rail)
    elif damage == "backwards":
        write(path, TIME[::-1], rail)
    else:
        path.write_text("")
    code, values, _ = run(tmp_path)
    assert code != 0
    assert not values
