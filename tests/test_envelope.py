import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import switching
from verta import envelope

CASES = Path(__file__).parent / "cases"
FREQUENCY = envelope.CARRIER_HZ
EDGE = 2e-9
TAU = 5e-9
FINAL = 0.01
RATIO = 4.0
SPAN = 10e-9
BAND = 10 ** (envelope.BAND_DB / 20)


def solver_times(stop, per_period=10, seed=1):
    """Time points as a solver gives them: about per_period a carrier period, never evenly spaced."""
    step = 1 / FREQUENCY / per_period
    steps = step * np.random.default_rng(seed).uniform(0.6, 1.4, int(stop / step * 1.1) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def carrier(time, size):
    return size * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def exponential(time, start, end, tau=TAU, edge=EDGE):
    return end + (start - end) * np.exp(-np.clip(time - edge, 0, None) / tau)


def hand_settling(start, end, tau=TAU):
    """Time for start + (end - start) * (1 - exp(-t / tau)) to come within the band of end."""
    ratio = start / end
    if ratio > 1:
        return tau * math.log((ratio - 1) / (BAND - 1))
    return tau * math.log((1 - ratio) / (1 - 1 / BAND))


def write(path, time, columns, header=None):
    names = header or ["time", *columns]
    rows = [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("start,end", [(RATIO * FINAL, FINAL), (FINAL / RATIO, FINAL)], ids=["down", "up"])
def test_exponential_step_settles_at_the_hand_value(start, end):
    time = solver_times(EDGE + 14 * TAU)
    signal = carrier(time, exponential(time, start, end))
    found = envelope.settling(envelope.amplitude(time, signal), EDGE, SPAN)
    assert found == pytest.approx(hand_settling(start, end), rel=0.02)


def test_settling_counts_from_the_edge_given():
    time = solver_times(EDGE + 14 * TAU)
    carried = envelope.amplitude(time, carrier(time, exponential(time, RATIO * FINAL, FINAL)))
    assert envelope.settling(carried, EDGE - 1e-9, SPAN) - envelope.settling(carried, EDGE, SPAN) == \
        pytest.approx(1e-9, rel=1e-6)


def test_amplitude_is_the_fundamental_alone():
    time = solver_times(3e-9)
    signal = 0.2 + carrier(time, 0.05) + 0.005 * np.sin(4 * np.pi * FREQUENCY * time)
    carried = envelope.amplitude(time, signal)
    assert np.allclose(carried.amplitude, 0.05, rtol=2e-3)


def test_the_last_excursion_counts():
    time = solver_times(EDGE + 14 * TAU)
    size = exponential(time, RATIO * FINAL, FINAL)
    size[(time > 40e-9) & (time < 41e-9)] *= 10 ** (-0.3 / 20)
    found = envelope.settling(envelope.amplitude(time, carrier(time, size)), EDGE, SPAN)
    assert 41e-9 - EDGE < found < 41.2e-9 - EDGE


def test_a_step_inside_the_band_settles_at_once():
    time = solver_times(EDGE + 30e-9)
    size = exponential(time, FINAL * 10 ** (0.05 / 20), FINAL)
    assert envelope.settling(envelope.amplitude(time, carrier(time, size)), EDGE, SPAN) == 0.0


def test_a_run_too_short_to_settle_fails():
    time = solver_times(EDGE + 4 * TAU)
    signal = carrier(time, exponential(time, RATIO * FINAL, FINAL))
    with pytest.raises(envelope.EnvelopeError, match="has not settled"):
        envelope.settling(envelope.amplitude(time, signal), EDGE, SPAN)


def test_an_edge_without_a_final_stretch_fails():
    time = solver_times(EDGE + 14 * TAU)
    carried = envelope.amplitude(time, carrier(time, FINAL))
    with pytest.raises(envelope.EnvelopeError, match="not followed"):
        envelope.settling(carried, time[-1] - SPAN / 2, SPAN)


def test_bursts_interpolate_across_the_gaps():
    tau = 20e-9
    stop = EDGE + 12 * tau
    windows = [(EDGE - 1e-9, EDGE + 3e-9)]
    windows += [(start, start + 0.4e-9) for start in np.arange(EDGE + 8e-9, stop - 0.4e-9, 5e-9)]
    time = solver_times(stop)
    ramp = 0.1e-9
    gate = np.zeros_like(time)
    for start, end in windows:
        gate = np.maximum(gate, np.clip(np.minimum(time - start + ramp, end + ramp - time) / ramp, 0, 1))
    signal = gate * carrier(time, exponential(time, RATIO * FINAL, FINAL, tau))
    carried = envelope.amplitude(time, signal, windows=windows, guard=0.1e-9, periods=2)
    assert carried.valid.sum() < len(carried.valid) / 2
    found = envelope.settling(carried, EDGE, 4 * SPAN)
    assert found == pytest.approx(hand_settling(RATIO * FINAL, FINAL, tau), rel=0.02)


def test_step_db_is_attenuation_after_less_before():
    assert envelope.step_db(2.0, 1.0) == pytest.approx(20 * math.log10(2))
    assert envelope.step_db(1.0, 2.0) == pytest.approx(-20 * math.log10(2))


def test_a_real_ngspice_waveform_settles_at_the_hand_value(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the waveform known answer can't run")
    shutil.copy(CASES / "envelope_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "envelope_step.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    wave = envelope.read(tmp_path / "envelope_step.data", ["v(out)"])
    carried = envelope.amplitude(wave["time"], wave["v(out)"])
    assert envelope.settling(carried, 1e-9, 5e-9) == pytest.approx(hand_settling(4, 1, 2e-9), rel=0.02)
    assert envelope.final(carried, 5e-9) == pytest.approx(0.0125, rel=1e-3)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(envelope.EnvelopeError, match="missing"):
        envelope.read(tmp_path / "none.data", ["vout"])


@pytest.mark.parametrize("damage", ["word", "short_row", "header", "backwards", "nan", "empty"])
def test_a_garbled_file_fails(tmp_path, damage):
    time = solver_times(1e-9)
    path = write(tmp_path / "wave.data", time, {"vout": carrier(time, FINAL)})
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "short_row":
        lines[5] = lines[5].split()[0]
    elif damage == "header":
        lines[0] = " time v(out)"
    elif damage == "backwards":
        lines[5], lines[6] = lines[6], lines[5]
    elif damage == "nan":
        lines[5] = f" {lines[5].split()[0]} nan"
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(envelope.EnvelopeError):
        envelope.read(path, ["vout"])


@pytest.mark.parametrize("swap", [False, True])
def test_the_bench_reports_the_worse_step_in_either_order(swap):
    settles, dips = [30e-9, 80e-9], [0.12, 0.02]
    if swap:
        settles, dips = settles[::-1], dips[::-1]
    steps = [switching.Step(31, 0, settle=settles[0], dip=dips[0], level_before=1.0, level_after=5.0),
             switching.Step(0, 31, settle=settles[1], dip=dips[1], level_before=5.0, level_after=1.0)]
    record = switching.atten.Record(choice=switching.atten.trim.Choice(8, 1.35, 1.355))
    values = switching.figures(switching.Result(record, 0.95, steps, 10.0))
    assert values["switching_time_ns"] == pytest.approx(80)
    assert values["switching_down_ns"] == pytest.approx(settles[0] * 1e9)
    assert values["rail_dip_mv"] == pytest.approx(120)
    assert values["step_db"] == pytest.approx(-20 * math.log10(5))
