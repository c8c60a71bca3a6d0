import math
import subprocess
import sys
from pathlib import Path

import pytest

from scripts import mismatch

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist"


def write(path, entries):
    lines = [HEADER] + [f"{row},{where},{value},dB,schematic" for row, where, value in entries]
    path.write_text("\n".join(lines) + "\n")
    return path


def sampled(row, values, corner="slow", temp="27.0"):
    return [(row, f"{corner} temp={temp} sample {number}", value) for number, value in enumerate(values, 1)]


def test_known_mean_and_sigma(tmp_path):
    # 1, 2, 3, 4: mean 2.5, sample standard deviation sqrt(5 / 3)
    table = mismatch.read(write(tmp_path / "values.csv", sampled("rms_atten_error", [1, 2, 3, 4])))
    found = mismatch.reduce(mismatch.samples(table, "rms_atten_error", 4, "slow", 27), "max")
    assert found["mean"] == pytest.approx(2.5)
    assert found["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert found["worst"] == 4 and found["worst_sample"] == 4 and found["count"] == 4


@pytest.mark.parametrize("values", [[0.2, 0.7, 0.4], [0.7, 0.4, 0.2]])
def test_worst_of_a_max_row_is_the_highest_in_either_order(values):
    found = mismatch.reduce(dict(enumerate(values, 1)), "max")
    assert found["worst"] == 0.7 and found["worst_sample"] == values.index(0.7) + 1


@pytest.mark.parametrize("values", [[13.0, 11.5, 12.0], [11.5, 13.0, 12.0]])
def test_worst_of_a_min_row_is_the_lowest_in_either_order(values):
    found = mismatch.reduce(dict(enumerate(values, 1)), "min")
    assert found["worst"] == 11.5 and found["worst_sample"] == values.index(11.5) + 1


def test_worst_order_does_not_follow_the_file():
    assert mismatch.reduce({1: 3.0, 2: 1.0}, "max")["worst_sample"] == 1
    assert mismatch.reduce({1: 1.0, 2: 3.0}, "max")["worst_sample"] == 2
    assert mismatch.reduce({1: 3.0, 2: 1.0}, "min")["worst_sample"] == 2
    assert mismatch.reduce({1: 1.0, 2: 3.0}, "min")["worst_sample"] == 1


def test_codes_at_either_end_are_counted():
    assert mismatch.at_limit({1: 0.0, 2: 15.0, 3: 1.0, 4: 14.0, 5: 8.0}) == 2


def test_sense_follows_the_row():
    assert mismatch.sense_of({"name": "a", "max": 0.8}) == "max"
    assert mismatch.sense_of({"name": "b", "min": 10}) == "min"
    with pytest.raises(mismatch.ReductionError):
        mismatch.sense_of({"name": "c", "min": 0, "max": 1})


def test_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.ReductionError, match="missing"):
        mismatch.read(tmp_path / "values.csv")


@pytest.mark.parametrize("damage", ["columns", "empty", "text", "nan", "short", "twice", "corner", "nominal", "absent"])
def test_garbled_input_fails(tmp_path, damage):
    entries = sampled("return_loss", [12.0, 13.0, 14.0])
    path = tmp_path / "values.csv"
    if damage == "columns":
        path.write_text("row,value\nreturn_loss,12\n")
    elif damage == "empty":
        path.write_text("")
    elif damage == "text":
        write(path, entries[:2] + [("return_loss", entries[2][1], "fourteen")])
    elif damage == "nan":
        write(path, entries[:2] + [("return_loss", entries[2][1], "nan")])
    elif damage == "short":
        write(path, entries[:2])
    elif damage == "twice":
        write(path, entries + [entries[0]])
    elif damage == "corner":
        write(path, entries[:2] + sampled("return_loss", [0, 0, 14.0], corner="fast")[2:])
    elif damage == "nominal":
        write(path, entries + [("return_loss", "slow temp=27.0", 12.5)])
    else:
        write(path, sampled("rms_atten_error", [0.1, 0.2, 0.3]))
    with pytest.raises(mismatch.ReductionError):
        mismatch.samples(mismatch.read(path), "return_loss", 3, "slow", 27)


def test_one_sample_is_no_spread():
    with pytest.raises(mismatch.ReductionError):
        mismatch.reduce({1: 0.5}, "max")


@pytest.mark.parametrize("count", ["1", "ten", "-3"])
def test_bad_sample_count_is_refused_before_any_run(count):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "mismatch.py"), "--samples", count], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "mismatch.md" not in done.stdout


def test_six_bit_record_reads_its_own_configuration():
    width = mismatch.WIDTHS[6]
    rows = mismatch.limits(width)
    assert rows["rms_atten_error"]["figure"] == "atten6.rms_error_db"
    assert "phase_margin" not in rows
    assert 'figure = "atten6.trim_code"' in mismatch.configuration(width)
    assert all(bench == "atten6" for bench, *_ in width.runs)
    assert mismatch.limits(mismatch.WIDTHS[5])["phase_margin"]["figure"] == "loop.phase_margin_deg"


def test_unknown_width_is_refused_before_any_run():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "mismatch.py"), "--bits", "7"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "mismatch" not in done.stdout
