import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from verta import rf

CASES = Path(__file__).parent / "cases"
FREQUENCIES = np.linspace(25e9, 32e9, 15)
SERIES = 50 / 3
SHUNT_ACROSS = 400 / 3


def network(elements, ports, z0=50.0):
    """S-parameters of a resistor network by nodal analysis; node 0 is ground."""
    nodes = sorted({node for a, b, _ in elements for node in (a, b) if node} | set(ports))
    index = {node: position for position, node in enumerate(nodes)}
    admittance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in elements:
        for node, other in ((a, b), (b, a)):
            if node:
                admittance[index[node], index[node]] += 1 / ohms
                if other:
                    admittance[index[node], index[other]] -= 1 / ohms
    outer = [index[node] for node in ports]
    inner = [position for position in range(len(nodes)) if position not in outer]
    reduced = admittance[np.ix_(outer, outer)]
    if inner:
        reduced = reduced - admittance[np.ix_(outer, inner)] @ np.linalg.solve(
            admittance[np.ix_(inner, inner)], admittance[np.ix_(inner, outer)])
    unit = np.eye(len(ports))
    s = (unit - z0 * reduced) @ np.linalg.inv(unit + z0 * reduced)
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"),
                        s=np.repeat(s[None], len(FREQUENCIES), axis=0), z0=z0)


# each half a 6.02 dB T pad in the differential mode; the common mode sees only the series arms
PAD = [("in_p", "mid_p", SERIES), ("mid_p", "out_p", SERIES), ("in_n", "mid_n", SERIES), ("mid_n", "out_n", SERIES),
       ("mid_p", "mid_n", SHUNT_ACROSS)]


def write_wrdata(path, net, names=None):
    names = names or rf.SPICE_VECTORS
    columns = [net.frequency.f]
    for name in names:
        row, column = (int(part) - 1 for part in name.split("_")[1:])
        columns += [net.s[:, row, column].real, net.s[:, row, column].imag]
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    body = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.array(columns).T)
    Path(path).write_text(header + "\n" + body + "\n")


def test_matched_pad_reduces_to_its_attenuation():
    sdd = rf.differential(network(PAD, ["in_p", "in_n", "out_p", "out_n"]))
    loss = -20 * np.log10(np.abs(sdd[:, 1, 0]))
    assert np.allclose(loss, 20 * np.log10(2), atol=0.01)
    assert np.allclose(np.angle(sdd[:, 1, 0], deg=True), 0, atol=0.1)
    assert np.all(np.abs(sdd[:, 0, 0]) < 1e-6) and np.all(np.abs(sdd[:, 1, 1]) < 1e-6)


def test_common_mode_differs_from_the_differential_mode():
    # the pad's common mode passes 0.75, so a reduction that took the sum of the halves would read 2.5 dB
    mixed = network(PAD, ["in_p", "in_n", "out_p", "out_n"])
    mixed.se2gmm(p=2)
    assert np.allclose(np.abs(mixed.s[:, 3, 2]), 0.75, atol=1e-6)
    assert np.allclose(rf.differential(network(PAD, ["in_p", "in_n", "out_p", "out_n"]))[:, 1, 0], 0.5, atol=1e-6)


def test_swapped_output_pair_flips_the_sign():
    sdd = rf.differential(network(PAD, ["in_p", "in_n", "out_n", "out_p"]))
    assert np.allclose(sdd[:, 1, 0], -0.5, atol=1e-6)


def test_ports_in_another_order_do_not_pass():
    sdd = rf.differential(network(PAD, ["in_p", "out_p", "in_n", "out_n"]))
    assert np.all(np.abs(np.abs(sdd[:, 1, 0]) - 0.5) > 0.05)


def test_wrdata_round_trip(tmp_path):
    write_wrdata(tmp_path / "pad.data", network(PAD, ["in_p", "in_n", "out_p", "out_n"]))
    sdd = rf.read_sdd(tmp_path / "pad.data", FREQUENCIES)
    assert np.allclose(sdd[:, 1, 0], 0.5, atol=1e-6)


def test_ngspice_pad_deck(tmp_path):
    shutil.copy(CASES / "pad_6db.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "pad_6db.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    sdd = rf.read_sdd(tmp_path / "pad.data", FREQUENCIES)
    assert np.allclose(-20 * np.log10(np.abs(sdd[:, 1, 0])), 20 * np.log10(2), atol=0.01)
    assert np.allclose(np.angle(sdd[:, 1, 0], deg=True), 0, atol=0.1)


def test_missing_file_fails(tmp_path):
    with pytest.raises((OSError, rf.ReductionError)):
        rf.read_sdd(tmp_path / "absent.data", FREQUENCIES)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.data").write_text("")
    with pytest.raises(rf.ReductionError):
        rf.read_sdd(tmp_path / "empty.data", FREQUENCIES)


def test_header_only_fails(tmp_path):
    write_wrdata(tmp_path / "pad.data", network(PAD, ["in_p", "in_n", "out_p", "out_n"]))
    header = (tmp_path / "pad.data").read_text().split("\n")[0]
    (tmp_path / "pad.data").write_text(header + "\n")
    with pytest.raises(rf.ReductionError):
        rf.read_sdd(tmp_path / "pad.data", FREQUENCIES)


def test_vectors_out_of_order_fail(tmp_path):
    names = list(rf.SPICE_VECTORS)
    names[1], names[4] = names[4], names[1]
    write_wrdata(tmp_path / "pad.data", network(PAD, ["in_p", "in_n", "out_p", "out_n"]), names)
    with pytest.raises(rf.ReductionError):
        rf.read_sdd(tmp_path / "pad.data", FREQUENCIES)


@pytest.mark.parametrize("damage", ["word", "short", "nan"])
def test_garbled_values_fail(tmp_path, damage):
    write_wrdata(tmp_path / "pad.data", network(PAD, ["in_p", "in_n", "out_p", "out_n"]))
    lines = (tmp_path / "pad.data").read_text().split("\n")
    words = lines[3].split()
    if damage == "word":
        words[5] = "0.5j"
    elif damage == "short":
        words = words[:-3]
    else:
        words[7] = "nan"
    lines[3] = " ".join(words)
    (tmp_path / "pad.data").write_text("\n".join(lines))
    with pytest.raises(rf.ReductionError):
        rf.read_sdd(tmp_path / "pad.data", FREQUENCIES)


def test_wrong_frequencies_fail(tmp_path):
    write_wrdata(tmp_path / "pad.data", network(PAD, ["in_p", "in_n", "out_p", "out_n"]))
    with pytest.raises(rf.ReductionError):
        rf.read_sdd(tmp_path / "pad.data", FREQUENCIES[:-1])
    with pytest.raises(rf.ReductionError):
        rf.read_sdd(tmp_path / "pad.data", FREQUENCIES * 1.01)


def test_two_port_is_refused():
    with pytest.raises(rf.ReductionError):
        rf.differential(network([("a", "b", 10.0)], ["a", "b"]))
