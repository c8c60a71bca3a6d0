import math

import numpy as np
import pytest

from verta import trim

# replica Ron over its reference falling with the code, as the rail rises
RATIOS = np.linspace(2.0, 1.25, trim.CODES)


def test_ratio_of_a_known_divider():
    # 1 mA through 40 ohm of reference and 54 ohm of switch
    assert trim.ratio(0.094, 0.054) == pytest.approx(54 / 40, rel=1e-12)


@pytest.mark.parametrize("force, sense, expected", [(0.3, 0.1, 0.5), (0.3, 0.2, 2.0)])
def test_ratio_in_both_orders(force, sense, expected):
    # switch below and above the reference: the reciprocal or the sense over the force would give 2, 0.5, 1/3 or 2/3
    assert trim.ratio(force, sense) == pytest.approx(expected, rel=1e-12)


def test_ratio_does_not_depend_on_the_current():
    assert trim.ratio(0.0047, 0.0027) == pytest.approx(trim.ratio(0.094, 0.054), rel=1e-12)


@pytest.mark.parametrize("force, sense", [
    (0.1, 0.3),
    (0.1, 0.1),
    (0.1, 0.0),
    (0.1, -0.02),
    (-0.1, -0.05),
    (math.nan, 0.05),
    (0.1, math.inf),
    (None, 0.05),
    (0.1, None),
    ("0.1", 0.05),
    (0.1, "5.0e-0x"),
    (True, 0.05),
])
def test_missing_swapped_or_garbled_voltages_fail(force, sense):
    with pytest.raises(trim.TrimError):
        trim.ratio(force, sense)


def test_target_between_codes_picks_the_nearest():
    # codes 5 and 6 give 1.75 and 1.70
    assert trim.choose(RATIOS, 1.74).code == 5
    assert trim.choose(RATIOS, 1.71).code == 6
    choice = trim.choose(RATIOS, 1.71)
    assert choice.ratio == pytest.approx(1.70) and choice.target == 1.71 and not choice.at_limit


def test_nearest_when_the_ratio_rises_with_the_code():
    assert trim.choose(RATIOS[::-1], 1.74).code == 10


def test_target_beyond_code_zero_is_at_its_limit():
    choice = trim.choose(RATIOS, 2.3)
    assert choice.code == 0 and choice.at_limit


def test_target_beyond_code_fifteen_is_at_its_limit():
    choice = trim.choose(RATIOS, 1.0)
    assert choice.code == 15 and choice.at_limit


def test_wrong_count_fails():
    with pytest.raises(trim.TrimError):
        trim.choose(RATIOS[:15], 1.5)


@pytest.mark.parametrize("bad", [np.nan, -0.5, 0.0])
def test_bad_value_fails(bad):
    ratios = RATIOS.copy()
    ratios[3] = bad
    with pytest.raises(trim.TrimError):
        trim.choose(ratios, 1.5)


@pytest.mark.parametrize("target", [0.0, -1.5, np.nan])
def test_bad_target_fails(target):
    with pytest.raises(trim.TrimError):
        trim.choose(RATIOS, target)


def test_code_bits():
    assert trim.bits(9, 4) == [1, 0, 0, 1]
    assert trim.bits(21, 5) == [1, 0, 1, 0, 1]
