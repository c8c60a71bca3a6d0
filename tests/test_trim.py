import numpy as np
import pytest

from verta import trim

# replica Ron falling with the code, as the rail rises
RONS = np.linspace(150.0, 90.0, trim.CODES)


def test_target_between_codes_picks_the_nearest():
    # codes 5 and 6 give 130 and 126 ohm
    assert trim.choose(RONS, 128.9).code == 5
    assert trim.choose(RONS, 127.1).code == 6
    choice = trim.choose(RONS, 127.1)
    assert choice.ron == pytest.approx(126.0) and not choice.at_limit


def test_nearest_when_ron_rises_with_the_code():
    assert trim.choose(RONS[::-1], 128.9).code == 10


def test_target_beyond_code_zero_is_at_its_limit():
    choice = trim.choose(RONS, 170.0)
    assert choice.code == 0 and choice.at_limit


def test_target_beyond_code_fifteen_is_at_its_limit():
    choice = trim.choose(RONS, 70.0)
    assert choice.code == 15 and choice.at_limit


def test_wrong_count_fails():
    with pytest.raises(trim.TrimError):
        trim.choose(RONS[:15], 110.0)


@pytest.mark.parametrize("bad", [np.nan, -5.0, 0.0])
def test_bad_value_fails(bad):
    rons = RONS.copy()
    rons[3] = bad
    with pytest.raises(trim.TrimError):
        trim.choose(rons, 110.0)


def test_code_bits():
    assert trim.bits(9, 4) == [1, 0, 0, 1]
    assert trim.bits(21, 5) == [1, 0, 1, 0, 1]
