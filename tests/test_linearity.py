import math
from pathlib import Path

import numpy as np
import pytest

from benches import linearity as bench
from verta import linearity
from test_atten_bench import run_bench as run_atten_bench, stand_in
from test_switching import PROBE

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "linearity.py"
TONE = 28e9
PERIOD = 1 / TONE


def solver_times(stop, per_period=12, seed=1):
    """Time points as a solver gives them, never evenly spaced."""
    steps = PERIOD / per_period * np.random.default_rng(seed).uniform(0.6, 1.4, int(stop / PERIOD * per_period * 1.2))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write(path, time, columns, names=None):
    names = names or ["time", *columns]
    rows = [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_sine_of_known_amplitude_and_phase():
    time = solver_times(20 * PERIOD)
    found = linearity.phasor(time, 0.7 * np.cos(2 * np.pi * TONE * time + 0.4), TONE, 5 * PERIOD, 9 * PERIOD)
    # the spline of twelve uneven points a period loses a few parts in 1e4
    assert abs(found) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.4, abs=1e-3)
    # a sine lags the cosine by a quarter period
    found = linearity.phasor(time, 0.3 * np.sin(2 * np.pi * TONE * time), TONE, 2 * PERIOD, 6 * PERIOD)
    assert found == pytest.approx(-0.3j, abs=3e-4)


def test_other_tones_drop_out_over_whole_periods_of_both():
    spacing = 0.2e9
    # 27.9 and 28.1 GHz, both whole in 10 ns
    time = solver_times(3 / spacing, per_period=16)
    low, high = TONE - spacing / 2, TONE + spacing / 2
    signal = 0.5 * np.sin(2 * np.pi * low * time) + 0.02 * np.sin(2 * np.pi * high * time) + 0.1
    assert abs(linearity.phasor(time, signal, high, 0.5 / spacing, 2.5 / spacing)) == pytest.approx(0.02, rel=1e-2)
    assert abs(linearity.phasor(time, signal, low, 0.5 / spacing, 2.5 / spacing)) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(0.0, 3.5 * PERIOD), (15 * PERIOD, 25 * PERIOD), (-PERIOD, PERIOD)],
                         ids=["part period", "past the end", "before the start"])
def test_window_off_whole_periods_or_the_run_fails(start, stop):
    time = solver_times(20 * PERIOD)
    with pytest.raises(linearity.LinearityError):
        linearity.phasor(time, np.sin(2 * np.pi * TONE * time), TONE, start, stop)


def test_available_power_of_the_differential_source():
    # 10 mW from two 50 ohm sides of 1.414 V open-circuit, in opposite phase
    assert linearity.source_volts(10) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert linearity.available_dbm(math.sqrt(2)) == pytest.approx(10, abs=1e-9)
    # a matched through line delivers the available power: each output side V / 2, differential V
    volts = linearity.source_volts(-3)
    assert linearity.output_dbm(volts) == pytest.approx(-3, abs=1e-9)
    assert linearity.gain_db(volts, volts) == 0
    assert linearity.gain_db(volts / 2, volts) == pytest.approx(-6.0206, abs=1e-4)


def cubic(volts, third, size=1.0):
    """Output of y = x - third x^3 for a carrier of amplitude volts, over whole periods."""
    time = solver_times(9 * PERIOD, per_period=20)
    drive = volts * np.sin(2 * np.pi * TONE * time)
    return abs(linearity.phasor(time, size * (drive - third * drive ** 3), TONE, 2 * PERIOD, 8 * PERIOD))


def test_compression_of_a_cubic_has_its_hand_value():
    third = 0.1
    inputs = [-10.0, 0.0, 5.0, 10.0]
    gains = [linearity.gain_db(cubic(linearity.source_volts(dbm), third), linearity.source_volts(dbm))
             for dbm in inputs]
    changes = linearity.gain_change(gains, gains[0])
    expected = [-20 * math.log10((1 - 0.75 * third * linearity.source_volts(dbm) ** 2)
                                 / (1 - 0.75 * third * linearity.source_volts(-10) ** 2)) for dbm in inputs]
    assert changes == pytest.approx(expected, abs=1e-4)
    assert changes[-1] > 0.5


def test_attenuation_change_in_both_directions():
    # the end state 15 dB below the reference at small signal, then 14.7 dB and 15.4 dB
    assert linearity.atten_change([-20.0, -19.9, -20.2], [-5.0, -5.2, -4.8], -20.0, -5.0) == pytest.approx(
        [0.0, 0.3, 0.4], abs=1e-12)
    with pytest.raises(linearity.LinearityError):
        linearity.atten_change([-20.0, -19.9], [-5.0], -20.0, -5.0)


def test_first_crossing_interpolates_and_may_not_come():
    assert linearity.first_crossing([0, 5, 10, 15], [0.0, 0.2, 0.6, 1.4], 1.0) == pytest.approx(12.5)
    assert linearity.first_crossing([0, 5, 10], [0.0, 0.2, 0.6], 1.0) is None
    # the first crossing, not a later one
    assert linearity.first_crossing([0, 5, 10, 15], [0.0, 2.0, 0.5, 3.0], 1.0) == pytest.approx(2.5)


@pytest.mark.parametrize("inputs, values", [([0, 5], [1.2, 2.0]), ([5, 0], [0.0, 2.0]), ([0], [0.0]),
                                            ([0, 5], [0.0, math.nan])],
                         ids=["past at first", "falling inputs", "one input", "not finite"])
def test_first_crossing_refuses_what_it_cannot_read(inputs, values):
    with pytest.raises(linearity.LinearityError):
        linearity.first_crossing(inputs, values, 1.0)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]], ids=["worst first", "worst last"])
def test_worst_in_both_orders(values):
    assert linearity.worst(values) == (1, 1.0)
    assert linearity.worst(values, lowest=False) == (values.index(3.0), 3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.worst([])
    with pytest.raises(linearity.LinearityError):
        linearity.worst([1.0, math.nan])


@pytest.mark.parametrize("products", [(-40.0, -38.0), (-38.0, -40.0)], ids=["upper larger", "lower larger"])
def test_iip3_from_the_larger_product_in_both_orders(products):
    assert linearity.iip3_dbm(-5.0, -10.0, products) == pytest.approx(9.0)


def test_iip3_of_a_cubic_has_its_hand_value():
    # two tones of amplitude a give third-order products of 3/4 third a^3, so the intercept is sqrt(4 / (3 third))
    third, spacing = 0.1, 0.2e9
    low, high = TONE - spacing / 2, TONE + spacing / 2
    volts = linearity.source_volts(-20)
    time = solver_times(3 / spacing, per_period=16)
    drive = volts * (np.sin(2 * np.pi * low * time) + np.sin(2 * np.pi * high * time))
    output = drive - third * drive ** 3
    window = 0.5 / spacing, 2.5 / spacing
    fundamental = linearity.output_dbm(abs(linearity.phasor(time, output, low, *window)))
    products = [linearity.output_dbm(abs(linearity.phasor(time, output, frequency, *window)))
                for frequency in (2 * low - high, 2 * high - low)]
    expected = linearity.available_dbm(math.sqrt(4 / (3 * third)))
    assert linearity.iip3_dbm(-20, fundamental, products) == pytest.approx(expected, abs=0.02)


def test_product_above_the_tone_fails():
    with pytest.raises(linearity.LinearityError):
        linearity.iip3_dbm(0.0, -30.0, (-20.0, -40.0))


@pytest.mark.parametrize("earlier, later", [(1.0, 1.0003), (1.0003, 1.0)], ids=["rising", "falling"])
def test_settled_within_the_tolerance(earlier, later):
    assert linearity.settled(earlier, later, 0.005) == later


@pytest.mark.parametrize("earlier, later", [(1.0, 1.002), (1.002, 1.0), (0.0, 1.0)],
                         ids=["rising", "falling", "no amplitude"])
def test_unsettled_step_fails(earlier, later):
    with pytest.raises(linearity.LinearityError):
        linearity.settled(earlier, later, 0.005)


def test_read_gives_the_columns(tmp_path):
    time = solver_times(4 * PERIOD)
    path = write(tmp_path / "wave.data", time, {"vout": np.sin(2 * np.pi * TONE * time), "v(rail)": 0 * time + 0.95})
    wave = linearity.read(path, ["vout", "v(rail)"])
    assert np.allclose(wave["v(rail)"], 0.95)


def test_missing_file_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="missing"):
        linearity.read(tmp_path / "none.data", ["vout"])


@pytest.mark.parametrize("text", [" time vout\n 0 1\n 1e-12 nan\n", " time vout\n 0 1\n 1e-12 garbage\n",
                                  " time other\n 0 1\n 1e-12 2\n", ""],
                         ids=["not finite", "not a number", "wrong column", "empty"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.data"
    path.write_text(text)
    with pytest.raises(linearity.LinearityError):
        linearity.read(path, ["vout"])


def test_staircase_windows_are_whole_periods_inside_each_step():
    staircase = bench.Staircase((-10, 0, 12))
    for number in range(3):
        (check_start, check_stop), (start, stop) = staircase.windows(number)
        assert check_stop == start and stop == pytest.approx(staircase.start(number + 1))
        assert (stop - start) * bench.CARRIER_HZ == pytest.approx(bench.WINDOW_PERIODS)
        assert check_start >= staircase.start(number) + staircase.ramp + bench.wait_for(staircase.powers[number]) - 1e-15
    assert staircase.stop() > staircase.start(3)


def test_stand_in_is_linear(tmp_path):
    done, values = run_atten_bench(tmp_path, stand_in(tmp_path, edit=PROBE), (), BENCH)
    assert done.returncode == 0, done.stderr
    # exact resistive pads: no loss in the reference state, 15.5 dB in state 31, and nothing that compresses
    assert values["ref_gain_small_db"] == pytest.approx(0, abs=0.02)
    assert values["end_atten_small_db"] == pytest.approx(15.5, abs=0.02)
    for name in ("ref_gain_change_10dbm_db", "ref_gain_change_15dbm_db", "end_atten_change_0dbm_db",
                 "end_atten_change_5dbm_db"):
        assert abs(values[name]) < 0.005, name
    assert "ref_input_p1db_dbm" not in values
    assert values["op_fallbacks"] == 0


def test_missing_top_fails(tmp_path):
    environment = stand_in(tmp_path)
    (tmp_path / "circuits" / "verta_top.sp").unlink()
    done, values = run_atten_bench(tmp_path, environment, (), BENCH)
    assert done.returncode != 0 and not values
    assert "verta_top.sp is missing" in done.stderr


def test_record_names_the_corners_run_with_other_solver_settings():
    from scripts import linearity as sweeps
    kept = [sweeps.Sweep("tt", p1db=13.8, end_limit=5.2), sweeps.Sweep("fast", p1db=13.1, end_limit=6.1)]
    kept[1].tran = "klu method=trap reltol=1e-4"
    text = sweeps.worst_text(kept, 63, 16)
    assert "The lowest input P1dB is +13.1 dBm, at fast." in text
    assert f"fast ran again with `{kept[1].tran}` in place of the bench's `{bench.TRAN_OPTIONS}`" in text
    assert "tt ran again" not in text and "tt and" not in text
