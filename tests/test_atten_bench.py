import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import atten, core
from verta import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STAND_IN = CASES / "standin"
BENCH = ROOT / "benches" / "atten.py"


def stand_in(tmp_path, temp=27.0, edit=None):
    """A project folder with the stand-in top, and the environment that signoff would give the bench."""
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    for name in (*atten.GENERATOR_PARENTS, "atten_core", "verta_top", "atten_core6", "verta_top6"):
        text = (STAND_IN / f"{name}.sp").read_text()
        if edit and name in edit:
            text = text.replace(*edit[name])
        (circuits / f"{name}.sp").write_text(text)
    (tmp_path / "header.spice").write_text(kit.header("tt", temp=temp))
    shutil.copy(STAND_IN / "cells.sp", tmp_path / "cells.spice")
    (tmp_path / "run").mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment | {
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": f"{temp:g}",
        "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "",
    }


def run_bench(tmp_path, environment, arguments=(), bench=BENCH):
    done = subprocess.run([sys.executable, str(bench), *arguments], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=600)
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return done, values


def with_fake_ngspice(tmp_path, environment, mode):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'fake_ngspice.py'} \"$@\"\n")
    (folder / "ngspice").chmod(0o755)
    return environment | {"PATH": f"{folder}:{environment['PATH']}", "FAKE_NGSPICE": mode}


def test_exact_pads_give_no_error(tmp_path):
    done, values = run_bench(tmp_path, stand_in(tmp_path))
    assert done.returncode == 0, done.stderr
    assert values["rms_error_db"] < 0.01
    assert values["rms_phase_deg"] < 0.1
    assert values["return_loss_db"] > 40
    assert values["ref_il_32g_db"] < 0.01
    # the stand-in rail is 0.82 V plus 14 mV a code through 10 ohm into 100 kohm and 10 kohm,
    # and its replica 27.2 ohm·V over (RAIL - 0.45 V) behind a 40 ohm reference
    load = 1 / (1 / 1e5 + 1 / 1e4)
    rails = (0.82 + 0.014 * np.arange(16)) * load / (load + 10)
    rons = 27.2 / (rails - 0.45)
    expected = int(np.argmin(np.abs(rons / 40 - atten.TARGET_RATIO)))
    assert 0 < expected < 15
    assert values["trim_code"] == expected and values["trim_at_limit"] == 0
    assert values["replica_ratio"] == pytest.approx(rons[expected] / 40, rel=1e-4)
    assert values["replica_target_ratio"] == atten.TARGET_RATIO
    assert values["replica_ron_ohm"] == pytest.approx(rons[expected], rel=1e-4)
    assert values["reference_ohm"] == pytest.approx(40, rel=1e-4)
    assert values["rail_v"] == pytest.approx(rails[expected], abs=1e-4)
    assert values["unpowered_atten_db"] == pytest.approx(15.5, abs=0.01)
    assert values["op_fallbacks"] == 0 and values["unpowered_fallbacks"] == 0


def test_known_error_in_one_bit(tmp_path):
    # the 8 dB pad made 8.5 dB puts 0.5 dB on the 16 states that use it: 0.5 * sqrt(16 / 31)
    environment = stand_in(tmp_path, edit={"atten_core": ("standin_pad db = 8\n", "standin_pad db = 8.5\n")})
    done, values = run_bench(tmp_path, environment)
    assert done.returncode == 0, done.stderr
    assert values["rms_error_db"] == pytest.approx(0.5 * (16 / 31) ** 0.5, abs=0.002)


def test_six_bits_exact_pads_give_no_error(tmp_path):
    done, values = run_bench(tmp_path, stand_in(tmp_path), ["--bits", "6"])
    assert done.returncode == 0, done.stderr
    assert values["rms_error_db"] < 0.01
    assert values["rms_phase_deg"] < 0.1
    assert values["return_loss_db"] > 40
    assert values["ref_il_32g_db"] < 0.01
    assert values["op_fallbacks"] == 0
    # the stand-in pads hold their state without a rail, so the unpowered state reads the top state's 31.5 dB
    assert values["unpowered_atten_db"] == pytest.approx(31.5, abs=0.01)
    assert values["unpowered_fallbacks"] == 0
    assert len(list((tmp_path / "run").glob("state*.data"))) == 64


def test_six_bits_known_error_in_the_16db_bit(tmp_path):
    # the 16 dB pad made 16.4 dB puts 0.4 dB on the 32 states that use it: 0.4 * sqrt(32 / 63)
    environment = stand_in(tmp_path, edit={"atten_core6": ("standin_pad db = 16\n", "standin_pad db = 16.4\n")})
    done, values = run_bench(tmp_path, environment, ["--bits", "6"])
    assert done.returncode == 0, done.stderr
    assert values["rms_error_db"] == pytest.approx(0.4 * (32 / 63) ** 0.5, abs=0.002)


def test_six_bits_missing_top_fails(tmp_path):
    environment = stand_in(tmp_path)
    (tmp_path / "circuits" / "verta_top6.sp").unlink()
    done, _ = run_bench(tmp_path, environment, ["--bits", "6"])
    assert done.returncode != 0 and "verta_top6.sp" in done.stderr


@pytest.mark.parametrize("width", ["7", "4", "six", ""])
def test_other_widths_fail(tmp_path, width):
    done, values = run_bench(tmp_path, stand_in(tmp_path), ["--bits", width])
    assert done.returncode == 2 and not values
    assert "--bits" in done.stderr


def test_temperature_change_acts(tmp_path):
    done, values = run_bench(tmp_path, stand_in(tmp_path, temp=85.0))
    assert done.returncode == 0, done.stderr
    assert values["rsil_ratio"] == pytest.approx(1 + 3100e-6 * 58 + 0.3e-6 * 58 ** 2, rel=1e-3)
    assert values["rsil_ratio"] == pytest.approx(values["rsil_ratio_kit"], rel=1e-3)
    # heating in one step, and no supply sweep at 3.3 V
    deck = (tmp_path / "run" / "deck.log").read_text()
    assert "dc temp 27 85 58" in deck and "dc vvdda" not in deck


def test_cold_point_at_its_own_supply(tmp_path):
    # both moves of the carry, the supply at 27 C and then cooling in steps
    environment = stand_in(tmp_path, temp=-45.0) | {"SIGNOFF_VDD": "3.0"}
    done, values = run_bench(tmp_path, environment)
    assert done.returncode == 0, done.stderr
    assert values["rsil_ratio"] == pytest.approx(1 - 3100e-6 * 72 + 0.3e-6 * 72 ** 2, rel=1e-3)
    assert values["op_fallbacks"] == 0
    deck = (tmp_path / "run" / "deck.log").read_text()
    assert "dc vvdda 3.3 3 -0.05" in deck and "dc temp 27 -45 -6" in deck


def test_target_beyond_the_span_is_at_its_limit(tmp_path):
    environment = stand_in(tmp_path, edit={"rail_gen": ("(0.82 + 0.014", "(0.62 + 0.014")})
    done, values = run_bench(tmp_path, environment)
    assert done.returncode == 0, done.stderr
    assert values["trim_code"] == 15 and values["trim_at_limit"] == 1


def test_rail_out_of_range_fails(tmp_path):
    environment = stand_in(tmp_path, edit={"rail_gen": ("(0.82 + 0.014", "(0.32 + 0.014")})
    done, _ = run_bench(tmp_path, environment)
    assert done.returncode != 0
    assert "RAIL" in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_missing_parent_fails(tmp_path):
    environment = stand_in(tmp_path)
    (tmp_path / "circuits" / "verta_top.sp").unlink()
    done, _ = run_bench(tmp_path, environment)
    assert done.returncode != 0 and "verta_top.sp" in done.stderr


def test_ngspice_error_fails(tmp_path):
    environment = stand_in(tmp_path, edit={"verta_top": ("atten_core\n", "atten_kernel\n")})
    done, _ = run_bench(tmp_path, environment)
    assert done.returncode != 0


def test_outside_signoff_fails(tmp_path):
    environment = stand_in(tmp_path)
    del environment["SIGNOFF_HEADER"]
    done, _ = run_bench(tmp_path, environment)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_fake_ngspice_without_damage_passes(tmp_path):
    # the control for the damaged outputs below: the fake itself reduces
    done, values = run_bench(tmp_path, with_fake_ngspice(tmp_path, stand_in(tmp_path), ""))
    assert done.returncode == 0, done.stderr
    # the fake's ratio, 1.5 at every code, stays above the target, so the search climbs to the top code
    assert values["trim_code"] == 15


# codes 8, 12, 14 and 15 of the search, one operating point at 27 C and 3.3 V and 32 states; the unpowered state apart
@pytest.mark.parametrize("mode, count, unpowered", [("gmin", 4 + 1 + 32, 1), ("gmin_sp", 32, 1), ("gmin_op", 4 + 1, 0)])
def test_fallbacks_are_counted(tmp_path, mode, count, unpowered):
    done, values = run_bench(tmp_path, with_fake_ngspice(tmp_path, stand_in(tmp_path), mode))
    assert done.returncode == 0, done.stderr
    assert values["op_fallbacks"] == count and values["unpowered_fallbacks"] == unpowered


@pytest.mark.parametrize("mode, count", [("gmin", 4 + 1 + 64), ("gmin_sp", 64)])
def test_six_bits_fallbacks_are_counted(tmp_path, mode, count):
    done, values = run_bench(tmp_path, with_fake_ngspice(tmp_path, stand_in(tmp_path), mode), ["--bits", "6"])
    assert done.returncode == 0, done.stderr
    assert values["op_fallbacks"] == count


@pytest.mark.parametrize("mode", ["exit", "silent", "word", "error", "empty", "garbled", "short", "nofile"])
def test_missing_or_garbled_output_fails(tmp_path, mode):
    done, values = run_bench(tmp_path, with_fake_ngspice(tmp_path, stand_in(tmp_path), mode))
    assert done.returncode != 0
    assert "rms_error_db" not in values
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("script, arguments", [
    ("sim.py", ["--corner", "xx", "--state", "3"]),
    ("sim.py", ["--corner", "ss", "--temp", "90", "--state", "3"]),
    ("sim.py", ["--corner", "ff", "--temp", "-46", "--state", "3"]),
    ("sim.py", ["--corner", "tt", "--state", "32"]),
    ("sim.py", ["--corner", "tt", "--state", "-1"]),
    ("sim.py", ["--corner", "tt", "--state", "63"]),
    ("sim.py", ["--corner", "tt", "--state", "64", "--bits", "6"]),
    ("sim.py", ["--corner", "tt", "--state", "3", "--bits", "7"]),
    ("sweep.py", ["--bits", "4"]),
    ("touchstone.py", ["--corner", "tt", "--bits", "six"]),
    ("trim.py", ["--corner", "nokit"]),
])
def test_scripts_refuse_bad_arguments(tmp_path, script, arguments):
    outputs = [ROOT / "build" / "sim", ROOT / "build" / "trim", ROOT / "build" / "sweep", ROOT / "build" / "touchstone"]

    def listing():
        return sorted(path for folder in outputs if folder.exists() for path in folder.rglob("*"))

    before = listing()
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert any(text in done.stderr for text in ("0 to 31", "0 to 63", "-45 to 85", "tt, slow, fast", "5 or 6 bits"))
    assert listing() == before


@pytest.mark.parametrize("corner, process", [("tt", "tt"), ("slow", "ss"), ("fast", "ff")])
def test_mirror_guesses_follow_the_mos_corner(tmp_path, corner, process):
    header = tmp_path / "header.spice"
    header.write_text(kit.header(corner).replace(f"mos_{process}", f"mos_{process}_mismatch"))
    guesses = dict(atten.trim_guesses(header))
    assert [guesses[node] for node in atten.MIRROR_NODES] == list(atten.MIRROR_GUESSES[process])
    assert guesses["rail"] == dict(atten.TRIM_GUESSES)["rail"]


def test_mirror_guesses_without_a_mos_corner_are_typical(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    guesses = dict(atten.trim_guesses(header))
    assert [guesses[node] for node in atten.MIRROR_NODES] == list(atten.MIRROR_GUESSES["tt"])


def test_every_latch_output_starts_at_the_trim_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    guesses = dict(atten.trim_guesses(header))
    latches = [f"xtop.xgen.xdac.{side}{bit}" for bit in range(atten.TRIM_BITS) for side in "hs"]
    assert [guesses[node] for node in latches] == [atten.TRIM_VDD] * 2 * atten.TRIM_BITS


def test_every_code_unit_drain_starts_at_the_trim_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    guesses = dict(atten.trim_guesses(header))
    drains = [f"xtop.xgen.xdac.d{bit}" for bit in range(atten.TRIM_BITS)]
    assert [guesses[node] for node in drains] == [atten.TRIM_VDD] * atten.TRIM_BITS


def test_every_guessed_node_is_in_the_generator(tmp_path):
    # ngspice passes over a nodeset on a node that does not exist, so a renamed node would lose its guess unseen
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "circuits" / f"{name}.sp").read_text() + "\n" for name in core.SCHEMATIC_CELLS))
    point = atten.Point(header, cells, tmp_path, 3.3, 1.2, 27.0, ROOT / "circuits")
    assert {node for node, _ in atten.trim_guesses(header)} <= set(atten.generator_nodes(point))


@pytest.mark.parametrize("lines", [["mos_sf"], ["mos_ss", "mos_ff"], ["mos_ff", "mos_ss"]])
def test_unknown_or_mixed_mos_corner_fails(tmp_path, lines):
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib /kit/cornerMOShv.lib {line}\n" for line in lines))
    with pytest.raises(atten.BenchError, match="no starting guesses"):
        atten.trim_guesses(header)
