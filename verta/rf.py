import numpy as np
import skrf

PORTS = 4
# ngspice port k is skrf port k-1: RFIN_P, RFIN_N, RFOUT_P, RFOUT_N
SPICE_VECTORS = [f"s_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]


class ReductionError(Exception):
    pass


def read_wrdata(path):
    """A 4-port network from an ngspice wrdata file of the vectors SPICE_VECTORS, with wr_vecnames set."""
    lines = [line.split() for line in open(path) if line.strip()]
    if not lines:
        raise ReductionError(f"{path} is empty")
    names, rows = lines[0], lines[1:]
    expected = ["frequency"] + [name for name in SPICE_VECTORS for _ in (0, 1)]
    if [name.lower() for name in names] != expected:
        raise ReductionError(f"{path} does not hold the 16 S-parameters in order")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ReductionError(f"{path} holds a value that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(expected) or len(data) < 1 or not np.all(np.isfinite(data)):
        raise ReductionError(f"{path} has missing or non-finite values")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    s = values.reshape(len(data), PORTS, PORTS)
    return skrf.Network(frequency=skrf.Frequency.from_f(data[:, 0], unit="hz"), s=s, z0=50)


def differential(network):
    """Differential-mode 2-port (Sdd) of a 4-port ordered RFIN_P, RFIN_N, RFOUT_P, RFOUT_N."""
    if network.nports != PORTS:
        raise ReductionError(f"a {network.nports}-port is not the attenuator's 4-port")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed.s[:, :2, :2]


def read_network(path, frequencies=None):
    """The 4-port of a wrdata file, checked against the frequencies that the analysis asked for."""
    network = read_wrdata(path)
    if frequencies is not None:
        found = network.frequency.f
        if len(found) != len(frequencies) or not np.allclose(found, frequencies, rtol=1e-9):
            raise ReductionError(f"{path} holds {len(found)} frequencies, not the {len(frequencies)} asked for")
    return network


def read_sdd(path, frequencies=None):
    """Sdd of a wrdata file, checked against the frequencies that the analysis asked for."""
    return differential(read_network(path, frequencies))
