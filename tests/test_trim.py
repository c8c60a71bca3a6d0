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


class Die:
    """A die's ratios, measured on demand, with the codes asked for in order."""

    def __init__(self, ratios):
        self.ratios = ratios
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        return self.ratios[code]


def search(ratios, target):
    die = Die(ratios)
    choice, measured = trim.search(die, target)
    return choice, measured, die.asked


def test_target_between_codes_picks_the_nearest():
    # codes 5 and 6 give 1.75 and 1.70
    assert search(RATIOS, 1.74)[0].code == 5
    assert search(RATIOS, 1.71)[0].code == 6
    choice = search(RATIOS, 1.71)[0]
    assert choice.ratio == pytest.approx(1.70) and choice.target == 1.71 and not choice.at_limit


@pytest.mark.parametrize("target", np.linspace(0.9, 2.4, 61))
def test_search_agrees_with_every_code_measured(target):
    assert search(RATIOS, target)[0].code == int(np.argmin(np.abs(RATIOS - target)))


def test_successive_approximation_from_the_top_bit():
    # 1.74 lies between codes 5 and 6: 8 too low, 4 high, 6 too low, 5 high, then 6 is known
    choice, measured, asked = search(RATIOS, 1.74)
    assert asked == [8, 4, 6, 5]
    assert sorted(measured) == [4, 5, 6, 8] and measured[6] == pytest.approx(1.70)


def test_each_code_is_measured_once():
    for target in np.linspace(0.9, 2.4, 31):
        asked = search(RATIOS, target)[2]
        assert len(asked) == len(set(asked)) <= trim.BITS + 2


def test_unequal_neighbours_in_both_orders():
    # the same gaps to the target on either side of it, mirrored
    ratios = np.linspace(2.0, 1.25, trim.CODES)
    assert search(ratios, ratios[7] - 0.01)[0].code == 7
    assert search(ratios, ratios[8] + 0.01)[0].code == 8


def test_a_ratio_that_rises_with_the_code_fails():
    with pytest.raises(trim.TrimError, match="rises"):
        search(RATIOS[::-1], 1.74)


def test_a_small_rise_between_measured_codes_fails():
    ratios = RATIOS.copy()
    ratios[4] = ratios[8] - 1e-6
    with pytest.raises(trim.TrimError, match="rises"):
        search(ratios, 1.74)


def test_switch_off_at_the_low_codes_is_flat_and_passes():
    # the low codes leave the replica's gate below threshold, where the ratio stops moving
    ratios = np.minimum(RATIOS, 1.8)
    assert search(ratios, 1.6)[0].code == int(np.argmin(np.abs(RATIOS - 1.6)))


def test_target_beyond_code_zero_is_at_its_limit():
    choice = search(RATIOS, 2.3)[0]
    assert choice.code == 0 and choice.at_limit


def test_target_beyond_code_fifteen_is_at_its_limit():
    choice = search(RATIOS, 1.0)[0]
    assert choice.code == 15 and choice.at_limit


@pytest.mark.parametrize("bad", [np.nan, -0.5, 0.0, None, "1.5", True])
@pytest.mark.parametrize("code", [8, 5])
def test_bad_value_fails(bad, code):
    ratios = list(RATIOS)
    ratios[code] = bad
    with pytest.raises(trim.TrimError):
        search(ratios, 1.74)


@pytest.mark.parametrize("target", [0.0, -1.5, np.nan])
def test_bad_target_fails(target):
    with pytest.raises(trim.TrimError):
        search(RATIOS, target)


def test_table_lists_the_measured_codes():
    choice, measured, _ = search(RATIOS, 1.74)
    lines = trim.table(measured, {code: 0.9 for code in measured}, choice)
    assert [line.split()[0] for line in lines[1:]] == ["4", "5", "6", "8"]
    assert lines[2].endswith("chosen") and "+0.57 %" in lines[2]


def test_code_bits():
    assert trim.bits(9, 4) == [1, 0, 0, 1]
    assert trim.bits(21, 5) == [1, 0, 1, 0, 1]
