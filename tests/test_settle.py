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
VDD = 3.3


def supply(time, ramp=RAMP_END):
    return VDD * np.clip(time / ramp, 0, 1)


def write(path, time, rail, vdda=None, header="time v(rail) v(vdda)"):
    vdda = supply(time) if vdda is None else vdda
    lines = [f" {header}"] + [f" {t:.10e}  {v:.10e}  {s:.10e}" for t, v, s in zip(time, rail, vdda)]
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(sign):
    """RAIL that reaches FINAL +- STEP at the end of the ramp and then settles with time constant TAU."""
    after = np.clip(TIME - RAMP_END, 0, None)
    rail = FINAL + sign * STEP * np.exp(-after / TAU)
    return np.where(TIME < RAMP_END, (FINAL + sign * STEP) * TIME / RAMP_END, rail)


def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "verta.settle", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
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
    assert settle.figures(TIME, early, supply(TIME))["rail_peak_v"] == pytest.approx(1.10)
    assert settle.figures(TIME, late, supply(TIME))["rail_peak_v"] == pytest.approx(1.10)


def late_start(time, begin, rise=1e-6):
    """RAIL at 0 V until begin, then a linear rise to FINAL over rise."""
    return FINAL * np.clip((time - begin) / rise, 0, 1)


# RAIL reaches 0.7 V at 7 us + 0.7 / 0.95 us, where the 10 us ramp to 3.3 V stands at 2.5532 V
EXPECTED_START_V = VDD * (7e-6 + 0.7 / FINAL * 1e-6) / RAMP_END


def test_known_start(tmp_path):
    write(tmp_path / settle.WAVEFORM, TIME, late_start(TIME, 7e-6))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["start_vdda_v"] == pytest.approx(EXPECTED_START_V, abs=2e-3)
    assert values["settle_error_pct"] < 1e-6


def test_start_on_a_slow_ramp(tmp_path):
    time = np.linspace(0, 1.1e-3, 22001)
    vdda = supply(time, 1e-3)
    write(tmp_path / settle.WAVEFORM, time, late_start(time, 0.7e-3, 0.1e-3), vdda)
    code, values, _ = run(tmp_path, "--ramp", "1e-3")
    assert code == 0
    assert values["start_vdda_v"] == pytest.approx(VDD * (0.7 + 0.1 * 0.7 / FINAL), abs=2e-3)
    assert values["settle_error_pct"] < 1e-6


def test_start_is_the_first_entry_into_the_range():
    early = late_start(TIME, 2e-6) * (TIME < 4e-6) + late_start(TIME, 8e-6)
    below = 0.6 * late_start(TIME, 2e-6) * (TIME < 4e-6) + late_start(TIME, 8e-6)
    assert settle.start_vdda(early, supply(TIME)) == pytest.approx(VDD * (2e-6 + 0.7 / FINAL * 1e-6) / RAMP_END,
                                                                   abs=2e-3)
    assert settle.start_vdda(below, supply(TIME)) == pytest.approx(VDD * (8e-6 + 0.7 / FINAL * 1e-6) / RAMP_END,
                                                                   abs=2e-3)


def test_start_from_above_the_range():
    rail = np.array([0.0, 1.5, 1.0, 1.0])
    assert settle.start_vdda(rail, np.array([0.0, 1.0, 2.0, 3.0])) == pytest.approx(1.6)


def test_rail_that_never_rises_fails_both_rows(tmp_path):
    write(tmp_path / settle.WAVEFORM, TIME, np.full_like(TIME, 2e-3))
    code, values, _ = run(tmp_path)
    assert code == 0
    assert values["settle_error_pct"] > 1
    assert values["rail_peak_v"] > 1.25
    assert values["start_vdda_v"] > 3.6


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


@pytest.mark.parametrize("damage", ["header", "column", "text", "short", "nan", "backwards", "empty"])
def test_garbled_waveform_fails(tmp_path, damage):
    path = tmp_path / settle.WAVEFORM
    rail = settling(1)
    if damage == "header":
        write(path, TIME, rail, header="time v(vg) v(vdda)")
    elif damage == "column":
        path.write_text("\n".join([" time v(rail)"] + [f" {t:.10e}  {v:.10e}" for t, v in zip(TIME, rail)]) + "\n")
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


@pytest.mark.parametrize("ramp", ["fast", "-1e-5", "0"])
def test_bad_ramp_fails(tmp_path, ramp):
    write(tmp_path / settle.WAVEFORM, TIME, settling(1))
    code, values, _ = run(tmp_path, "--ramp", ramp)
    assert code != 0
    assert not values


def test_slow_ramp_waveform_too_short_fails(tmp_path):
    write(tmp_path / settle.WAVEFORM, TIME, settling(1))
    code, values, error = run(tmp_path, "--ramp", "1e-3")
    assert code != 0
    assert not values
    assert "covers" in error
