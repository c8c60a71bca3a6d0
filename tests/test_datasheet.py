import pytest

from scripts import datasheet

VALUES = """row,where,value,unit,netlist
rms_atten_error,tt temp=27 sample=1,0.21,dB,extracted
rms_atten_error,slow temp=-45 sample=3,0.53,dB,extracted
return_loss,tt temp=27 sample=1,12.5,dB,extracted
return_loss,slow temp=-45 sample=3,10.7,dB,extracted
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read_by_row(tmp_path):
    values = datasheet.read_values(write(tmp_path, VALUES))
    assert values["rms_atten_error"] == [("tt temp=27 sample=1", 0.21, "extracted"),
                                         ("slow temp=-45 sample=3", 0.53, "extracted")]


def test_worst_of_a_maximum_in_both_orders():
    row = {"name": "rms_atten_error", "max": 0.8}
    entries = [("a", 0.21, "x"), ("b", 0.53, "x")]
    for order in (entries, entries[::-1]):
        where, value, _, margin = datasheet.worst(row, order)
        assert (where, value) == ("b", 0.53)
        assert margin == pytest.approx(0.27)


def test_worst_of_a_minimum_in_both_orders():
    row = {"name": "return_loss", "min": 10}
    entries = [("a", 12.5, "x"), ("b", 10.7, "x")]
    for order in (entries, entries[::-1]):
        where, value, _, margin = datasheet.worst(row, order)
        assert (where, value) == ("b", 10.7)
        assert margin == pytest.approx(0.7)


def test_a_missed_row_has_a_negative_margin():
    _, _, _, margin = datasheet.worst({"name": "stretch", "max": 0.5}, [("a", 0.53, "x")])
    assert margin == pytest.approx(-0.03)


def test_missing_garbled_or_empty_values_fail(tmp_path):
    with pytest.raises(datasheet.SheetError, match="missing"):
        datasheet.read_values(tmp_path / "absent.csv")
    with pytest.raises(datasheet.SheetError, match="value"):
        datasheet.read_values(write(tmp_path, VALUES.replace("0.53", "n/a")))
    with pytest.raises(datasheet.SheetError, match="columns"):
        datasheet.read_values(write(tmp_path, "name,value\nx,1\n"))
    with pytest.raises(datasheet.SheetError, match="no values"):
        datasheet.read_values(write(tmp_path, "row,where,value,unit,netlist\n"))
    with pytest.raises(datasheet.SheetError, match="no limit"):
        datasheet.worst({"name": "free"}, [("a", 1.0, "x")])


def test_run_figures_need_a_run_and_figures(tmp_path):
    with pytest.raises(datasheet.SheetError, match="no run"):
        datasheet.run_figures(tmp_path, "atten")
    log = tmp_path / "spec" / "atten" / "tt_temp_27" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("rms_error_db = 0.2\nunpowered_atten_db = 9.5\n")
    found = datasheet.run_figures(tmp_path, "atten")
    assert found["tt_temp_27"]["unpowered_atten_db"] == 9.5
    log.write_text("ngspice failed\n")
    with pytest.raises(datasheet.SheetError, match="no figures"):
        datasheet.run_figures(tmp_path, "atten")


def test_corner_figures_by_corner():
    found = {"slow": {"switching_time_ns": 86.9}, "tt": {"switching_time_ns": 81.8}, "fast": {"switching_time_ns": 72.7}}
    picked = datasheet.corner_figures(found, ("tt", "slow", "fast"))
    assert list(picked) == ["tt", "slow", "fast"]
    assert [figures["switching_time_ns"] for figures in picked.values()] == [81.8, 86.9, 72.7]
    with pytest.raises(datasheet.SheetError, match="no run at fast"):
        datasheet.corner_figures({"tt": {}, "slow": {}}, ("tt", "slow", "fast"))


def test_bench_without_corners_runs_once():
    assert datasheet.corner_figures({"flow": {"hold_slack_ns": 0.154}}, (None,)) == {None: {"hold_slack_ns": 0.154}}
    with pytest.raises(datasheet.SheetError, match="expected one run"):
        datasheet.corner_figures({"a": {}, "b": {}}, (None,))


def test_readme_table_goes_between_its_markers(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text(f"# top\n{datasheet.README_START}\nold table\n{datasheet.README_END}\nrest\n")
    monkeypatch.setattr(datasheet, "README", readme)
    monkeypatch.setattr(datasheet, "binding_table", lambda config, values: [f"| {values} |"])
    values = {name: name[:3] + name[-1] for name in datasheet.CONFIGS}
    datasheet.write_readme("the run of commit abc", values)
    text = readme.read_text()
    assert "old table" not in text and text.startswith("# top\n") and text.endswith(f"{datasheet.README_END}\nrest\n")
    assert "| vera |\n| atte |\n" in text and "the run of commit abc" in text
    assert "| verta6 | ver6 |\n| gen_npn | genn |\n| gen_pair | genr |\n| gen_mirror | genr |\n| replica | repa |\n" in text
    readme.write_text("# top\nno markers\n")
    with pytest.raises(datasheet.SheetError, match="lacks"):
        datasheet.write_readme("run", values)


def test_own_rows_stand_where_no_limits_are_locked(tmp_path):
    config = tmp_path / "own.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "npn.x"\nmax = 2\n\n'
                      '[[spec]]\nname = "b"\nfigure = "npn.y"\nmax = 1\nstretch = true\n')
    lines = datasheet.binding_table(config, {"a": [("tt", 1.5, "layout"), ("slow", 0.5, "layout")]})
    assert lines == ["| a | at most 2 | 1.5 | +0.5 | extracted cell |"]


def test_drawn_checks_read_the_report(tmp_path):
    report = tmp_path / "report.json"
    with pytest.raises(datasheet.SheetError, match="missing"):
        datasheet.drawn_checks(tmp_path)
    report.write_text('{"checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"}, "spec": {"status": "pass"}}}')
    assert datasheet.drawn_checks(tmp_path) == {"drc": "pass", "lvs": "fail"}
    report.write_text('{"checks": {"drc": {"status": "pass"}}}')
    with pytest.raises(datasheet.SheetError, match="status"):
        datasheet.drawn_checks(tmp_path)
    report.write_text("not json")
    with pytest.raises(datasheet.SheetError, match="status"):
        datasheet.drawn_checks(tmp_path)


LINEARITY = """# Linearity

| Corner | VDDA (V) | Input P1dB (dBm) | State 31 within 0.1 dB to (dBm) | ngspice CPU (s) |
|---|---|---|---|---|
| tt | 3.3 | +14.5 | +3.5 | 277 |
| slow | 3.0 | +15.5 | +1.6 | 273 |
| fast | 3.6 | +13.3 | +4.5 | 279 |

The lowest input P1dB is +13.3 dBm.

| State | Each tone (dBm) |
|---|---|
| 0 | 0 |
"""


def test_linearity_record_reads_each_corner(tmp_path):
    path = tmp_path / "linearity.md"
    path.write_text(LINEARITY)
    assert datasheet.linearity_record(path) == {"tt": (14.5, 3.5), "slow": (15.5, 1.6), "fast": (13.3, 4.5)}


def test_lowest_linearity_figure_in_both_orders():
    swept = {"tt": (14.5, 3.5), "slow": (15.5, 1.6), "fast": (13.3, 4.5)}
    assert datasheet.lowest(swept, 0) == ("fast", 13.3)
    assert datasheet.lowest(swept, 1) == ("slow", 1.6)
    reverse = dict(reversed(list(swept.items())))
    assert datasheet.lowest(reverse, 0) == ("fast", 13.3)
    assert datasheet.lowest(reverse, 1) == ("slow", 1.6)


@pytest.mark.parametrize("text", ["", LINEARITY.replace("Input P1dB", "P1dB"), LINEARITY.replace("+1.6", "n/a"),
                                  LINEARITY.split("| tt")[0]])
def test_missing_or_garbled_linearity_record_fails(tmp_path, text):
    path = tmp_path / "linearity.md"
    path.write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.linearity_record(path)


def test_absent_linearity_record_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="make linearity"):
        datasheet.linearity_record(tmp_path / "linearity.md")
