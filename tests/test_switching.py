import math
from pathlib import Path

import numpy as np
import pytest

from benches import switching
from verta import envelope
from test_atten_bench import run_bench as run_atten_bench, stand_in

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "switching.py"
# The stand-in is resistive, so nothing makes the solver follow the carrier. A capacitor on a copy of the output
# does, without loading it.
PROBE = {"verta_top6": (".ends verta_top6", "eprobe probe VSS RFOUT_P RFOUT_N 1000\nrprobe probe probe_c 1\n"
                                            "cprobe probe_c VSS 1p\n.ends verta_top6"),
         "verta_top": (".ends verta_top\n", "eprobe probe VSS RFOUT_P RFOUT_N 1000\nrprobe probe probe_c 1\n"
                                            "cprobe probe_c VSS 1p\n.ends verta_top\n")}
# 1 pF on ATT5 behind the bench's 1 kohm: the 16 dB pad crosses its 0.6 V threshold ln 2 ns after the others
SLOW_ATT5 = PROBE | {"atten_core6": ("rrail RAIL VSS 10k\n", "catt5 ATT5 VSS 1p\nrrail RAIL VSS 10k\n")}


def run_bench(tmp_path, environment, arguments=()):
    return run_atten_bench(tmp_path, environment, arguments, BENCH)


def test_six_bits_stand_in_steps_by_its_pads(tmp_path):
    done, values = run_bench(tmp_path, stand_in(tmp_path, edit=PROBE), ["--bits", "6"])
    assert done.returncode == 0, done.stderr
    assert values["step_db"] == pytest.approx(-31.5, abs=0.05)
    assert values["carry_step_db"] == pytest.approx(-0.5, abs=0.02)
    assert abs(values["return_db"]) < 0.02
    assert values["carry_excursion_db"] < 0.1
    assert values["switching_time_ns"] < 0.2
    assert values["op_fallbacks"] == 0


def test_six_bits_slow_16db_bit_passes_state_63_and_state_0(tmp_path):
    # 32 to 31 holds state 63 while ATT5 falls, and 31 to 32 state 0 while it rises: 15.5 dB beyond either end
    done, values = run_bench(tmp_path, stand_in(tmp_path, edit=SLOW_ATT5), ["--bits", "6"])
    assert done.returncode == 0, done.stderr
    # the stand-in's switches jump, and the envelope's spline rings by about 0.2 dB across a jump
    assert values["carry_excursion_db"] == pytest.approx(15.5, abs=0.3)
    assert values["carry_ns"] == pytest.approx(math.log(2), abs=0.1)
    assert values["carry_back_ns"] == pytest.approx(math.log(2), abs=0.1)
    assert values["carry_step_db"] == pytest.approx(-0.5, abs=0.02)


def test_six_bits_missing_top_fails(tmp_path):
    environment = stand_in(tmp_path)
    (tmp_path / "circuits" / "atten_core6.sp").unlink()
    done, values = run_bench(tmp_path, environment, ["--bits", "6"])
    assert done.returncode != 0 and not values
    assert "atten_core6.sp is missing" in done.stderr


def test_other_widths_are_refused(tmp_path):
    done, values = run_bench(tmp_path, stand_in(tmp_path), ["--bits", "4"])
    assert done.returncode == 2 and not values


def flat_envelope(levels_db, spacing=10e-12):
    time = spacing * np.arange(len(levels_db))
    return envelope.Envelope(time, 10 ** (np.asarray(levels_db) / 20), np.ones(len(levels_db), dtype=bool))


# end states at -16 and -6 dB, 10 ps a sample, a hold of 0.3 ns
LOW, HIGH, HOLD = 10 ** (-16 / 20), 10 ** (-6 / 20), 0.3e-9


@pytest.mark.parametrize("peak, expected", [(-3.0, 3.0), (-18.0, 2.0), (-6.5, 0.0)], ids=["above", "below", "inside"])
def test_excursion_beyond_both_end_states(peak, expected):
    segment = flat_envelope([-16.0] * 10 + [peak] + [-6.0] * 30)
    assert switching.excursion(segment, 0.0, HOLD, LOW, HIGH) == pytest.approx(expected, abs=1e-9)


def test_excursion_ignores_what_comes_before_the_edge():
    segment = flat_envelope([10.0] * 5 + [-6.0] * 40)
    assert switching.excursion(segment, 5e-11, HOLD, LOW, HIGH) == 0.0


@pytest.mark.parametrize("levels", [[-16.0] * 25 + [-1.0] * 20, [-16.0] * 10 + [-3.0] + [-6.0] * 30 + [2.0] * 5],
                         ids=["rising_at_the_end", "further_in_a_burst"])
def test_excursion_past_the_continuous_carrier_fails(levels):
    with pytest.raises(switching.BenchError, match="has not passed its peak"):
        switching.excursion(flat_envelope(levels), 0.0, HOLD, LOW, HIGH)


def test_excursion_without_carrier_fails():
    segment = flat_envelope([-6.0] * 5)
    segment.valid[:] = False
    with pytest.raises(switching.BenchError, match="no carrier"):
        switching.excursion(segment, 0.0, HOLD, 0.5, 1.0)


def test_six_bit_figures_take_the_worst_of_four_steps():
    record = switching.atten.Record(choice=switching.atten.trim.Choice(8, 1.35, 1.355), bits=6)
    steps = [switching.Step(63, 0, settle=80e-9, dip=0.15, level_before=1.0, level_after=10.0, excursion=0.01),
             switching.Step(0, 63, settle=40e-9, dip=0.02, level_before=10.0, level_after=1.0, excursion=0.02),
             switching.Step(32, 31, settle=95e-9, dip=0.09, level_before=1.0, level_after=2.0, excursion=4.0),
             switching.Step(31, 32, settle=20e-9, dip=0.18, level_before=2.0, level_after=1.0, excursion=7.0)]
    values = switching.figures(switching.Result(record, 0.95, steps, 10.0))
    assert values["switching_time_ns"] == pytest.approx(95)
    assert values["carry_ns"] == pytest.approx(95) and values["carry_back_ns"] == pytest.approx(20)
    assert values["rail_dip_mv"] == pytest.approx(180)
    assert values["carry_excursion_db"] == 7.0
    assert values["carry_step_db"] == pytest.approx(-20 * math.log10(2))
    assert values["step_db"] == pytest.approx(-20)
