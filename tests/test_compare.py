import pytest

from scripts import compare


def table(pairs):
    """A compare table of the splits: (fixed, trimmed) RMS errors in dB, in the order of compare.SPLITS."""
    found = {}
    for name, (fixed, trimmed) in zip(compare.SPLITS, pairs):
        found[(name, compare.SPLIT_TEMP, "fixed")] = {"rms_error_db": fixed}
        found[(name, compare.SPLIT_TEMP, "trimmed")] = {"rms_error_db": trimmed}
    return found


def test_a_split_is_missed_where_the_trimmed_rail_is_not_below():
    pairs = [(0.40, 0.30), (0.30, 0.40), (0.36, 0.50), (0.50, 0.36), (0.30, 0.30), (0.25, 0.20)]
    assert compare.split_misses(table(pairs)) == [compare.SPLITS[1], compare.SPLITS[2], compare.SPLITS[4]]


def test_every_split_below_is_no_miss():
    assert compare.split_misses(table([(0.5, 0.2)] * 6)) == []


def test_the_text_names_each_miss_and_counts_the_rest():
    text = compare.split_rows(table([(0.2, 0.5)] + [(0.5, 0.2)] * 5))
    assert "at 5 of the six splits" in text and compare.SPLITS[0] in text
    assert compare.SPLITS[1] not in text


def test_a_missing_split_fails():
    with pytest.raises(KeyError):
        compare.split_misses(table([(0.5, 0.2)] * 5))
