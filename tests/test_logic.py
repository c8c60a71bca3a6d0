import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
CLEAN = "summary checks=1986 failures=0 unknown_outputs=0\n"


def test_clean_summary():
    figures = logic.parse_summary("tb/verta_ctrl_tb.sv:274: $finish called\n" + CLEAN)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] == 1986


def test_failures_and_unknowns_read_apart():
    text = ("fail: 5-bit mode, 7-bit frame, ERR\nfail: 6-bit mode, parallel code 35, first, ATT\n"
            "summary checks=40 failures=2 unknown_outputs=5\n")
    figures = logic.parse_summary(text)
    assert (figures["failures"], figures["unknown_outputs"], figures["checks"]) == (2, 5, 40)
    assert figures["failed"] == ["fail: 5-bit mode, 7-bit frame, ERR", "fail: 6-bit mode, parallel code 35, first, ATT"]


@pytest.mark.parametrize("text", [
    "",
    "fail: watchdog at 1000000000 ns\n",
    "summary checks=40 failures=two unknown_outputs=0\n",
    "summary checks=40 failures=0\n",
    "summary checks=40 failures=0 unknown_outputs=0 extra\n",
    "summary checks=0 failures=0 unknown_outputs=0\n",
    CLEAN + CLEAN,
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text)


def test_failure_count_must_match_the_listed_failures():
    with pytest.raises(logic.BenchError, match="lists 1"):
        logic.parse_summary("fail: 9-bit frame, ERR\nsummary checks=40 failures=0 unknown_outputs=0\n")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; logic a initial a = 1; endmodule\n")
    with pytest.raises(logic.BenchError, match="compilation"):
        logic.run(tmp_path, sources=[source])


def test_simulation_without_summary_fails(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text("module quiet; initial begin #5; $finish; end endmodule\n")
    with pytest.raises(logic.BenchError, match="summary"):
        logic.run(tmp_path, sources=[source])


def test_command_exits_nonzero_on_a_compile_error(tmp_path):
    for folder in ("benches", "tb", "rtl"):
        (tmp_path / folder).mkdir()
    (tmp_path / "benches" / "logic.py").write_text((ROOT / "benches" / "logic.py").read_text())
    (tmp_path / "tb" / "verta_ctrl_tb.sv").write_text((ROOT / "tb" / "verta_ctrl_tb.sv").read_text())
    (tmp_path / "rtl" / "verta_ctrl.sv").write_text("module verta_ctrl (input logic SCLK\n")
    result = subprocess.run([sys.executable, "benches/logic.py", "run"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
