import pytest

from scripts import crossings

OUTPUT = """loop slow_passives_fast temp=85.0: rail_settled_v=0.92744, phase_margin_deg=73.536
startup slow_passives_fast temp=85.0: rail_settled_v=0.92744, settle_error_pct=2.1449e-08, start_vdda_v=1.6983
atten slow_passives_fast temp=85.0: the command of bench atten exited with 1: atten: ngspice: Error at 'destroy all'
row phase_margin, met on the schematic: 73.5361 deg (at least 55) at slow_passives_fast temp=85.0
row startup_supply, missed on the schematic: 2.88192 V (at most 2.7) at slow_passives_fast temp=85.0
row rms_phase_error_stretch_nominal, missed on the schematic: 3.1 deg (at most 3) at slow_passives_fast temp=85.0
Not a sign-off. Schematic of gen_banba, gen_opamp; runs in build/crossings/x/spec
"""


def test_figures_failures_and_rows_are_read():
    figures, failures, rows = crossings.parse(OUTPUT, ("loop", "startup", "atten", "idle"))
    assert figures["loop"] == {"rail_settled_v": 0.92744, "phase_margin_deg": 73.536}
    assert figures["startup"]["start_vdda_v"] == 1.6983
    assert "exited with 1" in failures["atten"]
    assert "printed no figures" in failures["idle"]
    assert rows["startup_supply"][0] == "missed on the schematic"


def test_misses_leave_out_met_and_stretch_rows():
    figures, failures, rows = crossings.parse(OUTPUT, ("loop", "startup", "atten"))
    found = crossings.outcomes({"figures": figures, "failures": failures, "rows": rows},
                               {"rms_phase_error_stretch_nominal"})
    assert [name for name, _ in found] == ["bench atten", "startup_supply"]
    assert found[1][1] == "missed on the schematic: 2.88192 V (at most 2.7)"


def test_garbled_figure_is_a_failure():
    figures, failures, _ = crossings.parse("rail fast temp=85.0: rail_max_v=1.1x, collector_max_v=0.57\n", ("rail",))
    assert "rail" not in figures and "rail" in failures


def test_slow_deck_changes_the_ramp_and_keeps_the_rest():
    deck = crossings.slow_deck()
    assert "pwl(0 0 1m {vdd})" in deck and "tran 100n 1.09m" in deck and "at=1.09m" in deck
    assert "pwl(0 0 10u" not in deck and "tran 10n 100u" not in deck
    assert "wrdata rail_startup.txt v(rail) v(vdda)" in deck


def test_slow_deck_refuses_a_bench_it_does_not_know(monkeypatch):
    monkeypatch.setattr(crossings, "SLOW_EDITS", crossings.SLOW_EDITS + (("tran 1n 2u", "tran 1n 3u"),))
    with pytest.raises(crossings.CrossingError):
        crossings.slow_deck()


def test_netlist_names_extracted_cells(tmp_path):
    run = tmp_path / "atten" / "tt_temp_27"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench atten\n* att_bt05, extracted by Magic\n.subckt att_bt05 A\n"
                                     ".ends\n* gen_banba\n.subckt gen_banba A\n.ends\n* replica\n")
    assert crossings.netlist(tmp_path / "atten") == "1 of 3 cells extracted"
    (run / "cells.spice").write_text("* The cells of bench loop\n* gen_banba\n* gen_opamp\n")
    assert crossings.netlist(tmp_path / "atten") == "schematic"
    assert crossings.netlist(tmp_path / "loop") == "unknown"
