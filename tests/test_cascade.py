import math

import numpy as np
import pytest

from verta import cascade

COUNT = len(cascade.FREQUENCIES)


def pad(db, reflection=0.0):
    """Sdd of a symmetric pad with a known loss and reflection at every frequency."""
    sdd = np.zeros((COUNT, 2, 2), dtype=complex)
    sdd[:, 0, 1] = sdd[:, 1, 0] = 10 ** (-db / 20)
    sdd[:, 0, 0] = sdd[:, 1, 1] = reflection
    return sdd


def through():
    return {False: pad(0.0), True: pad(0.0)}


def test_abcd_round_trip():
    sdd = pad(3.0, reflection=0.2 - 0.1j)
    sdd[:, 0, 1] *= np.exp(0.3j)
    sdd[:, 1, 0] *= np.exp(0.3j)
    assert np.allclose(cascade.scattering(cascade.abcd(sdd)), sdd, atol=1e-12)


def test_matched_pads_add_in_db():
    total = cascade.scattering(cascade.abcd(pad(6.0)) @ cascade.abcd(pad(10.0)))
    assert np.allclose(-20 * np.log10(np.abs(total[:, 1, 0])), 16.0, atol=1e-9)
    assert np.allclose(np.abs(total[:, 0, 0]), 0, atol=1e-12)


def test_inductor_pair_known_answer():
    # 200 pH a half at 32 GHz: 2 * (2.39 + j 40.2) ohm in series in a 100 ohm system
    henries = 200e-12
    series = 2 * (1j * 2 * math.pi * 32e9 * henries + henries * 2 * math.pi * 28.5e9 / 15)
    expected = 2 / (2 + series / 100)
    found = cascade.scattering(cascade.inductor_pair(henries))[-1, 1, 0]
    assert found == pytest.approx(expected, rel=1e-12)
    assert abs(found) == pytest.approx(0.9091, abs=1e-3)


def test_states_pick_each_cell_by_its_bit():
    networks = {"half": {False: pad(0.0), True: pad(0.5)}, "one": {False: pad(0.0), True: pad(1.0)},
                "two": {False: pad(0.0), True: pad(2.0)}}
    cells = [("two", 2), ("half", 0), ("one", 1)]
    sdd = cascade.states(cells, [0.0] * 4, networks, 3)
    loss = -20 * np.log10(np.abs(sdd[:, 0, 1, 0]))
    assert np.allclose(loss, 0.5 * np.arange(8), atol=1e-9)


def test_two_cells_on_one_bit_add():
    networks = {"eight": {False: pad(0.0), True: pad(8.0)}, "half": {False: pad(0.0), True: pad(0.5)}}
    sdd = cascade.states([("half", 0), ("eight", 1), ("eight", 1)], [0.0] * 4, networks, 2)
    loss = -20 * np.log10(np.abs(sdd[:, 0, 1, 0]))
    assert np.allclose(loss, [0, 0.5, 16, 16.5], atol=1e-9)


def test_figures_of_exact_steps():
    networks = {f"bit{bit}": {False: pad(0.0), True: pad(0.5 * 2 ** bit)} for bit in range(6)}
    sdd = cascade.states([(f"bit{bit}", bit) for bit in range(6)], [0.0] * 7, networks, 6)
    found = cascade.figures(sdd)
    assert found["rms_error_db"] == pytest.approx(0, abs=1e-9)
    assert found["rms_phase_deg"] == pytest.approx(0, abs=1e-9)
    assert found["ref_il_32g_db"] == pytest.approx(0, abs=1e-9)


def test_figures_of_a_long_16db_bit():
    networks = {f"bit{bit}": {False: pad(0.0), True: pad(0.5 * 2 ** bit)} for bit in range(5)}
    networks["bit5"] = {False: pad(1.0), True: pad(17.4)}
    sdd = cascade.states([(f"bit{bit}", bit) for bit in range(6)], [0.0] * 7, networks, 6)
    found = cascade.figures(sdd)
    assert found["rms_error_db"] == pytest.approx(0.4 * math.sqrt(32 / 63), abs=1e-6)
    assert found["ref_il_32g_db"] == pytest.approx(1.0, abs=1e-9)


def test_wrong_inductor_count_fails():
    with pytest.raises(cascade.CascadeError):
        cascade.states([("a", 0)], [0.0], {"a": through()}, 1)


def test_bit_outside_the_width_fails():
    with pytest.raises(cascade.CascadeError):
        cascade.states([("a", 5)], [0.0, 0.0], {"a": through()}, 5)


def test_missing_network_fails():
    with pytest.raises(cascade.CascadeError):
        cascade.states([("a", 0)], [0.0, 0.0], {"b": through()}, 1)


@pytest.mark.parametrize("bad", [np.full((COUNT, 2, 2), np.nan), np.zeros((COUNT, 2, 2)), np.zeros((COUNT, 3))])
def test_garbled_network_fails(bad):
    with pytest.raises(cascade.CascadeError):
        cascade.states([("a", 0)], [0.0, 0.0], {"a": {False: bad, True: bad}}, 1)


def test_negative_inductance_fails():
    with pytest.raises(cascade.CascadeError):
        cascade.inductor_pair(-1e-12)
