import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from benches.atten import Point
from verta import model

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELLS = (CASES / "model_cells.sp").read_text()
CORE = (CASES / "model_core.sp").read_text()
TOP = (CASES / "model_top.sp").read_text()
GATE_RESISTOR = "rppd w=0.5u l=19u b=0"
AT_28G5 = 7


def branch(farads_um=1e-24, siemens_um=0.0):
    return model.Branch(siemens_um, farads_um)


def parameters(ron_ohm_um=1000.0, coff_ff_um=0.2):
    """A switch that is Ron alone when on and Coff alone when off, its other branches negligible."""
    on = model.SwitchState(branch(0.0, 1 / ron_ohm_um), branch(), branch(), branch())
    off = model.SwitchState(branch(coff_ff_um * 1e-15), branch(), branch(), branch())
    return model.Parameters(model.SwitchParameters(on, off), {GATE_RESISTOR: (1e4, 0.0)}, {}, 27.0)


def section(name, text=CELLS, bit=0):
    ports, lines = model.subcircuits(text)[name]
    return model.Section("cell", name, bit, cell=model.cell(name, ports, lines))


def transmission(name, values, state, text=CELLS):
    return model.predict([section(name, text)], values, states=[state])[state][:, 1, 0]


# known answers

def test_wire_load_moves_a_through_by_the_hand_value():
    # 39 fF at the middle of each half of a matched through: Sdd21 = 1/(1 + jωC·Z0/2), and at 28.5 GHz
    # ωC·Z0/2 = 0.174594, so -0.130409 dB and -9.9037 degrees
    loaded = CELLS.replace("r2n midn OUTN 1e-6\n", "r2n midn OUTN 1e-6\ncw1 midp VSS 39f\ncw2 VSS midn 39f\n")
    bare = transmission("att_through", parameters(), 0)
    moved = transmission("att_through", parameters(), 0, loaded) / bare
    assert abs(bare[AT_28G5]) == pytest.approx(1, abs=1e-6)
    assert 20 * np.log10(abs(moved[AT_28G5])) == pytest.approx(-0.130409, abs=1e-5)
    assert np.degrees(np.angle(moved[AT_28G5])) == pytest.approx(-9.9037, abs=1e-3)
    omega = 2 * np.pi * model.FREQUENCIES
    assert moved == pytest.approx(1 / (1 + 1j * omega * 39e-15 * model.Z0 / 2), rel=1e-6)


@pytest.mark.parametrize("ron_ohm_um, expected", [(1000.0, 100 / 110), (2000.0, 100 / 120)])
def test_series_switch_on_is_its_ron(ron_ohm_um, expected):
    # 100 um in each half: Ron·W / 100 um in series with 50 ohm each side
    values = transmission("att_series", parameters(ron_ohm_um=ron_ohm_um), 0)
    assert values[AT_28G5] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("coff_ff_um, magnitude, degrees", [(0.2, 0.337170, 70.2954), (0.4, 0.582313, 54.3866)])
def test_series_switch_off_is_its_coff(coff_ff_um, magnitude, degrees):
    # 100 um: 20 fF (279.22 ohm at 28.5 GHz) or 40 fF (139.61 ohm) in series with 100 ohm
    values = transmission("att_series", parameters(coff_ff_um=coff_ff_um), 1)
    assert abs(values[AT_28G5]) == pytest.approx(magnitude, abs=1e-5)
    assert np.degrees(np.angle(values[AT_28G5])) == pytest.approx(degrees, abs=1e-3)


def test_swapped_ron_and_coff_fail():
    values = parameters()
    values.switch = model.SwitchParameters(values.switch.off, values.switch.on)
    with pytest.raises(model.ModelError, match="no positive conductance"):
        transmission("att_series", values, 0)


def test_inductor_has_q_of_15_at_28g5():
    network = model.inductor_network(200e-12, model.FREQUENCIES)
    # a series impedance between 50 ohm ports: Z = 2·Z0·(1 - S21) / S21
    s21 = network.s[:, 2, 0]
    impedance = 2 * model.Z0 * (1 - s21) / s21
    assert impedance[AT_28G5].imag / impedance[AT_28G5].real == pytest.approx(15, rel=1e-9)
    assert impedance.imag == pytest.approx(2 * np.pi * model.FREQUENCIES * 200e-12, rel=1e-9)
    assert network.s[:, 3, 1] == pytest.approx(s21)


@pytest.mark.parametrize("temp, expected", [(16.85, 6.0), (27.0, 10 * math.log10(1 + (10 ** 0.6 - 1) * 300.15 / 290))])
def test_noise_figure_of_a_matched_pad(temp, expected):
    # a matched 6 dB pad has NF = 6 dB at 290 K, and more when hotter
    sdd = np.array([[0, 10 ** (-6 / 20)], [10 ** (-6 / 20), 0]], dtype=complex)
    assert model.noise_figure_db(sdd, temp) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("lossy", [5, 20])
def test_worst_noise_figure_is_found_in_either_order(lossy):
    # matched pads of 0.5 dB a state, one of them 20 dB: the worst state is that one, wherever it sits
    loss = 2 + 0.5 * np.arange(32)
    loss[lossy] = 20 + 0.5 * lossy
    sdd = {state: np.tile(np.array([[0, 10 ** (-loss[state] / 20)], [10 ** (-loss[state] / 20), 0]], dtype=complex),
                          (len(model.FREQUENCIES), 1, 1)) for state in range(32)}
    values = model.figures(sdd, 16.85)
    assert values["model_nf_worst_state"] == lossy
    assert values["model_nf_worst_db"] == pytest.approx(loss[lossy], abs=1e-9)
    assert values["model_nf_reference_db"] == pytest.approx(2.0, abs=1e-9)


def test_noise_figure_refuses_gain():
    with pytest.raises(model.ModelError, match="not passive"):
        model.noise_figure_db(np.array([[0, 1.1], [1.1, 0]], dtype=complex), 27.0)


# reading the netlist

def test_switch_fingers_are_grouped_by_their_nets():
    cell = section("att_series").cell
    widths = sorted((device.a, device.b, device.width_um, device.fingers, device.control) for device in cell.switches)
    assert widths == [("inn", "outn", pytest.approx(100.0), 1, "series"), ("inp", "outp", pytest.approx(100.0), 2, "series")]
    shunt = section("att_through").cell.switches
    assert [(device.width_um, device.control, device.gate_resistor) for device in shunt] == [(2.0, "shunt", GATE_RESISTOR)]


def test_chain_follows_the_top():
    sections = model.chain(CELLS, CORE, TOP)
    found = [(part.kind, part.name, part.bit, part.henries) for part in sections]
    assert found == [("inductor", None, None, pytest.approx(100e-12)), ("cell", "att_series", 1, None),
                     ("inductor", None, None, pytest.approx(200e-12)), ("cell", "att_through", 0, None),
                     ("inductor", None, None, pytest.approx(50e-12))]


def test_states_set_each_cell_by_its_bit():
    sections = model.chain(CELLS, CORE, TOP)
    result = model.predict(sections, parameters(), states=[0, 1, 2, 3])
    through = {state: abs(sdd[AT_28G5, 1, 0]) for state, sdd in result.items()}
    # ATT1 drives the series switch and ATT0 the through, so only states 2 and 3 open the switch
    assert through[1] == pytest.approx(through[0], abs=1e-12)
    assert through[3] == pytest.approx(through[2], abs=1e-12)
    assert through[2] < 0.6 * through[0]


@pytest.mark.parametrize("text, core, top, message", [
    (CELLS.replace("r1p INP midp 1e-6", "r1p INP midp 1.2.3"), CORE, TOP, "not a number"),
    (CELLS.replace(".ends att_series", ""), CORE, TOP, "no .ends"),
    (CELLS.replace("att_through", "att_gone"), CORE, TOP, "does not hold"),
    (CELLS, CORE.replace("xd0 ATT0", "xd0 RAIL"), TOP, "not fed from an ATT pin"),
    (CELLS, CORE, TOP.replace("xl1n a1n b0n", "xl1n a1n b9n"), "breaks"),
    (CELLS, CORE, TOP.replace("l=200p\nxl1n", "l=210p\nxl1n"), "differ between the halves"),
    (CELLS.replace("xrgp gp GSER", "xrgp gp VSS"), CORE, TOP, "no gate resistor"),
    (CELLS.replace("cap_cmim", "cap_x").replace("r1p INP midp 1e-6", "x9 INP midp nmos_x w=1u"), CORE, TOP,
     "knows no device"),
    ("", CORE, TOP, "does not hold"),
])
def test_garbled_netlist_fails(text, core, top, message):
    with pytest.raises(model.ModelError, match=message):
        model.chain(text, core, top)


@pytest.mark.parametrize("edit", ["nan", "missing", "ron"])
def test_garbled_parameters_fail(edit):
    values = parameters()
    if edit == "nan":
        values.switch.off.junction.farads_um = float("nan")
    elif edit == "missing":
        values.resistors = {}
    else:
        values.switch.on.channel.siemens_um = -1e-3
    with pytest.raises(model.ModelError):
        model.predict(model.chain(CELLS, CORE, TOP), values, states=[0])


def test_mismatch_of_a_switch_follows_its_fingers():
    sections = [section("att_series")]
    generator = np.random.default_rng(1)
    draws = [model.mismatch_factors(sections, 0.02, {GATE_RESISTOR: 0.0}, generator) for _ in range(4000)]
    positions = {device.fingers: index for index, device in enumerate(sections[0].cell.switches)}
    spread = {fingers: np.std([draw[(0, "switch", index)] for draw in draws])
              for fingers, index in positions.items()}
    assert spread[1] == pytest.approx(0.02, rel=0.05)
    assert spread[2] == pytest.approx(0.02 / math.sqrt(2), rel=0.05)
    assert {draw[(0, "resistor", "xrgp")] for draw in draws} == {1.0}
    with pytest.raises(model.ModelError, match="no mismatch sigma"):
        model.mismatch_factors(sections, 0.02, {}, generator)


# the bench's block run, read back from a file written as ngspice would

def block_point(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    (tmp_path / "run").mkdir()
    return Point(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 3.3, 1.2, 27.0, ROOT / "circuits")


def pi_currents(channel, gate, junction, gate_bulk, drive):
    """Currents into a symmetric switch pi at drain, gate and source, with 1 V at the driven terminal."""
    y = np.array([[channel + gate + junction, -gate, -channel],
                  [-gate, 2 * gate + gate_bulk, -gate],
                  [-channel, -gate, channel + gate + junction]])
    return dict(zip("dgs", y[:, "dgs".index(drive)]))


def write_blocks(path, probes, currents):
    values, names = [bench.BLOCK_FREQUENCY], ["frequency"]
    for probe, ends in probes.items():
        for end in ends:
            # ngspice gives the current from the positive node through the source
            values += [-currents[probe][end].real, -currents[probe][end].imag]
            names += [f"i(v{probe}_{end})"] * 2
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.12e}" for value in values) + "\n")


def test_block_run_reads_back_known_elements(tmp_path):
    point = block_point(tmp_path)
    sections = [section("att_series"), section("att_through")]
    _, probes = bench.block_deck(point, sections, 0.95)
    omega = 2 * np.pi * bench.BLOCK_FREQUENCY
    width = bench.UNIT_FINGERS * 50.0
    on = (width / 1000.0 + 1j * omega * 1e-17 * width, 1j * omega * 0.7e-15 * width, 1j * omega * 0.25e-15 * width,
          1j * omega * 0.01e-15 * width)
    off = (1j * omega * 0.02e-15 * width, 1j * omega * 0.48e-15 * width, 1j * omega * 0.22e-15 * width,
           1j * omega * 0.06e-15 * width)
    currents = {f"{state}_{drive}": pi_currents(*elements, drive[0])
                for state, elements in (("on", on), ("off", off)) for drive in ("drain", "gate")}
    currents["coff"] = {"d": 1j * omega * 0.3e-15 * width, "s": -1j * omega * 0.2e-15 * width}
    currents["resistor0"] = {"d": 1 / 1e4 + 1j * omega * 1e-15, "s": -1 / 1e4}
    write_blocks(tmp_path / "blocks.data", probes, currents)

    values, coff_ff_um = bench.reduce_blocks(bench.read_currents(tmp_path / "blocks.data", probes), sections, 27.0)
    assert values.switch.ron_ohm_um == pytest.approx(1000.0, rel=1e-9)
    assert values.switch.on.gate.farads_um == pytest.approx(0.7e-15, rel=1e-9)
    assert values.switch.on.junction.farads_um == pytest.approx(0.25e-15, rel=1e-9)
    assert values.switch.off.channel.farads_um == pytest.approx(0.02e-15, rel=1e-9)
    assert values.switch.off.gate.farads_um == pytest.approx(0.48e-15, rel=1e-9)
    assert values.switch.off.junction.farads_um == pytest.approx(0.22e-15, rel=1e-9)
    assert values.switch.off.gate_bulk.farads_um == pytest.approx(0.06e-15, rel=1e-9)
    assert coff_ff_um == pytest.approx(0.2, rel=1e-9)
    assert values.resistors[GATE_RESISTOR] == pytest.approx((1e4, 1e-15), rel=1e-9)


def test_block_run_with_a_short_or_garbled_file_fails(tmp_path):
    point = block_point(tmp_path)
    sections = [section("att_series"), section("att_through")]
    _, probes = bench.block_deck(point, sections, 0.95)
    path = tmp_path / "blocks.data"
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_currents(path, probes)
    path.write_text("frequency i(x) i(x)\n2.85e10 1 0\n")
    with pytest.raises(bench.BenchError, match="does not hold"):
        bench.read_currents(path, probes)
    count = sum(len(ends) for ends in probes.values())
    path.write_text("names\n2.85e10 " + " ".join(["1e-3", "nan"] * count) + "\n")
    with pytest.raises(bench.BenchError, match="non-finite"):
        bench.read_currents(path, probes)


# the resistor noise check in front of the rail noise

@pytest.mark.parametrize("density, passes", [(1.273891e-08, True), (1.273891e-08 / math.sqrt(2), False), (0.0, False)])
def test_rail_noise_needs_resistors_that_make_4ktr(tmp_path, monkeypatch, density, passes):
    # 9790 ohm at 27 C: sqrt(4kTR) = 12.73891 nV/sqrt(Hz)
    point = block_point(tmp_path)
    log = (f"v(check) = {9790 * bench.NOISE_CHECK_CURRENT:.10e}\nv(rail) = 9.5e-01\n"
           f"onoise_spectrum = {density:.10e}\nonoise_total = 3.0e-04\n")
    monkeypatch.setattr(bench.kit, "run", lambda deck, folder: log)
    start = {"rail": 0.95, "xtop.xgen.va": 0.65}
    if passes:
        assert bench.rail_noise(point, 8, start) == pytest.approx((3.0e-4, 1.0, 0.95, 0), rel=1e-5)
    else:
        with pytest.raises(bench.BenchError, match="4kTR"):
            bench.rail_noise(point, 8, start)


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr and not done.stdout


RF_MIM = """.subckt att_mim INP INN OUTP OUTN GSER GSH VSS
r1p INP OUTP 10
r1n INN OUTN 10
xc1p INP OUTP VSS cap_rfcmim w=8.86u l=8.86u wfeed=7.66u
xc1n INN OUTN cap_cmim w=2u l=2u
xm1 INP gs INN VSS sg13_lv_nmos w=2u l=0.13u
xrg gs GSH VSS rppd w=0.5u l=19u b=0
.ends att_mim
"""


def test_rf_mim_keeps_its_feed_and_drops_its_substrate_pin():
    cell = section("att_mim", RF_MIM).cell
    assert sorted(cell.mims) == [("cap_cmim w=2u l=2u", "inn", "outn"),
                                 ("cap_rfcmim w=8.86u l=8.86u wfeed=7.66u", "inp", "outp")]


@pytest.mark.parametrize("old, new, message", [
    ("OUTP VSS cap_rfcmim", "OUTP INN cap_rfcmim", "two nodes and ground"),
    ("OUTP VSS cap_rfcmim", "OUTP cap_rfcmim", "two nodes and ground"),
    (" wfeed=7.66u", "", "no wfeed="),
])
def test_garbled_rf_mim_fails(old, new, message):
    with pytest.raises(model.ModelError, match=message):
        section("att_mim", RF_MIM.replace(old, new))
