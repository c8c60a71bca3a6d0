from pathlib import Path

import numpy as np
import pytest

from benches import cosim
from test_atten_bench import run_bench as run_atten_bench, stand_in
from test_switching import PROBE

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cosim.py"


def run_bench(tmp_path, environment, arguments=()):
    return run_atten_bench(tmp_path, environment, arguments, BENCH)


def test_nominal_steps():
    assert cosim.expected_step_db(5) == -5.0
    assert cosim.expected_step_db(6) == -10.5


def test_carrier_before_le_and_over_the_final_span_only():
    edge, stop = 670e-9, 970e-9
    before, *final = cosim.carrier_windows(edge, stop)
    assert before == (pytest.approx(edge - 1.5e-9), edge)
    # the switching bench's tail bursts, every 25 ns, that start inside the last 50 ns
    assert [round(start * 1e9, 3) for start, _ in final] == [922.0, 947.0]
    assert all(stop - 50e-9 <= start < end <= stop for start, end in final)


@pytest.mark.parametrize("bits, state, step", [(5, 21, -5.0), (6, 42, -10.5)])
def test_stand_in_loads_the_frame_and_steps_by_its_pads(tmp_path, bits, state, step):
    # the stand-in pads are exact, so the output steps by the nominal attenuation of the loaded state
    done, values = run_bench(tmp_path, stand_in(tmp_path, edit=PROBE), ["--bits", str(bits)])
    assert done.returncode == 0, done.stderr
    assert values["att_code"] == state
    assert values["step_db"] == pytest.approx(step, abs=0.02)
    assert abs(values["step_error_db"]) < 0.02
    assert values["op_fallbacks"] == 0


def test_runs_in_a_folder_with_capitals(tmp_path):
    # ngspice lowercases the deck, so an image named by its whole path is not found from such a folder
    folder = tmp_path / "Clone"
    folder.mkdir()
    done, values = run_bench(folder, stand_in(folder, edit=PROBE))
    assert done.returncode == 0, done.stderr
    assert values["att_code"] == 21


def test_six_bits_missing_top_fails(tmp_path):
    environment = stand_in(tmp_path)
    (tmp_path / "circuits" / "verta_top6.sp").unlink()
    done, values = run_bench(tmp_path, environment, ["--bits", "6"])
    assert done.returncode != 0
    assert "att_code" not in values
    assert "verta_top6.sp is missing" in done.stderr


def test_other_widths_are_refused(tmp_path):
    done, values = run_bench(tmp_path, stand_in(tmp_path), ["--bits", "7"])
    assert done.returncode == 2 and not values


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "RTL", tmp_path / "none.sv")
    with pytest.raises(cosim.BenchError, match="missing"):
        cosim.compile_logic(tmp_path, 6)


def test_garbled_rtl_fails(tmp_path, monkeypatch):
    broken = tmp_path / "verta_ctrl.sv"
    broken.write_text(cosim.RTL.read_text().replace("endmodule", ""))
    monkeypatch.setattr(cosim, "RTL", broken)
    with pytest.raises(cosim.BenchError, match="iverilog failed"):
        cosim.compile_logic(tmp_path, 6)


def test_deck_without_the_sixth_source_fails():
    deck = "".join(f"vatt{bit} att{bit}_logic 0 dc {{vddd}}\n" for bit in range(5))
    assert cosim.without_att_sources(deck) == "\n"
    with pytest.raises(cosim.BenchError, match="6 ATT sources"):
        cosim.without_att_sources(deck, 6)


@pytest.mark.parametrize("damage", ["missing", "no_att5", "nan"])
def test_missing_or_garbled_waveform_fails(tmp_path, damage):
    names = cosim.saved(6)
    time = np.linspace(0, 1e-9, 50)
    rows = [" ".join(["time", *names])]
    rows += [" ".join(f"{value:.6e}" for value in [moment] + [0.5] * len(names)) for moment in time]
    path = tmp_path / cosim.WAVEFORM
    if damage == "no_att5":
        rows = [" ".join(row.split()[:-1]) for row in rows]
    elif damage == "nan":
        rows[10] = rows[10].rsplit(" ", 1)[0] + " nan"
    if damage != "missing":
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(cosim.BenchError):
        cosim.measure(path, [(0.0, 1e-9)], 1.2, 6)
