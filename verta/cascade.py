import math

import numpy as np
from scipy.optimize import differential_evolution, minimize

from verta import kit, metrics, rf

FREQUENCIES = np.linspace(25e9, 32e9, 15)
SWEEP = "sp lin 15 25G 32G"
Z0_DIFFERENTIAL = 100.0
INDUCTOR_Q = 15.0
Q_FREQUENCY = 28.5e9


class CascadeError(Exception):
    pass


def cell_deck(includes, cell, attenuating, rail, vddd, data):
    """One cell behind its driver, gates on a fixed rail, between four 50 ohm ports."""
    lines = ["* verta cell s-parameters", *(f".include {path}" for path in includes), "",
             f"xcell p1 p2 p3 p4 gser gsh 0 {cell}", "xdrv att gser gsh rail 0 att_drv",
             f"vrail rail 0 dc {rail:.6f}", f"vatt att 0 dc {vddd if attenuating else 0:g}"]
    lines += [f"vport{number} p{number} 0 dc 0 ac 1 portnum {number} z0 50" for number in range(1, 5)]
    lines += ["", ".control", "set wr_vecnames", "set wr_singlescale", SWEEP,
              f"wrdata {data} " + " ".join(rf.SPICE_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_networks(includes, cell, rail, vddd, folder):
    """Sdd of a cell in its reference and attenuation states."""
    found = {}
    for attenuating in (False, True):
        run = folder / f"{cell}_{'att' if attenuating else 'ref'}"
        try:
            kit.run(cell_deck(includes, cell, attenuating, rail, vddd, "cell.data"), run)
            found[attenuating] = rf.read_sdd(run / "cell.data", FREQUENCIES)
        except (kit.KitError, OSError, rf.ReductionError) as error:
            raise CascadeError(f"{cell}: {error}") from None
    return found


def abcd(sdd):
    """ABCD matrices of a differential 2-port's Sdd, shape (..., 2, 2), referred to 100 ohm."""
    s = np.asarray(sdd, dtype=complex)
    if s.ndim < 2 or s.shape[-2:] != (2, 2) or not np.all(np.isfinite(s)):
        raise CascadeError(f"expected finite 2-ports, got shape {s.shape}")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(s21 == 0):
        raise CascadeError("a 2-port passes nothing")
    z0 = Z0_DIFFERENTIAL
    return np.stack([
        np.stack([((1 + s11) * (1 - s22) + s12 * s21), z0 * ((1 + s11) * (1 + s22) - s12 * s21)], -1),
        np.stack([((1 - s11) * (1 - s22) - s12 * s21) / z0, ((1 - s11) * (1 + s22) + s12 * s21)], -1),
    ], -2) / (2 * s21[..., None, None])


def scattering(matrix):
    """Sdd of ABCD matrices, referred to 100 ohm."""
    z0 = Z0_DIFFERENTIAL
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    total = a + b / z0 + c * z0 + d
    return np.stack([np.stack([a + b / z0 - c * z0 - d, 2 * (a * d - b * c)], -1),
                     np.stack([2 * np.ones_like(a), -a + b / z0 - c * z0 + d], -1)], -2) / total[..., None, None]


def inductor_pair(henries, frequencies=FREQUENCIES):
    """ABCD of a series inductor of Q = 15 at 28.5 GHz in each half, as ind_q15 models it, in differential mode."""
    if not henries >= 0:
        raise CascadeError(f"inductance {henries} is negative")
    omega = 2 * math.pi * np.asarray(frequencies)
    matrix = np.zeros((len(omega), 2, 2), dtype=complex)
    matrix[:, 0, 0] = matrix[:, 1, 1] = 1
    matrix[:, 0, 1] = 2 * (1j * omega * henries + henries * 2 * math.pi * Q_FREQUENCY / INDUCTOR_Q)
    return matrix


def states(cells, inductors, networks, bits):
    """Sdd of every state, shape (states, frequencies, 2, 2).

    cells are (name, bit) in signal order, with an inductor pair before each cell and one after the last, and
    networks gives each cell's Sdd in its reference (False) and attenuation (True) state.
    """
    if len(inductors) != len(cells) + 1:
        raise CascadeError(f"{len(cells)} cells need {len(cells) + 1} inductor pairs, got {len(inductors)}")
    if any(not 0 <= bit < bits for _, bit in cells):
        raise CascadeError(f"a cell's bit lies outside the {bits} bits")
    codes = np.arange(2 ** bits)
    total = inductor_pair(inductors[0])[None]
    for (name, bit), henries in zip(cells, inductors[1:]):
        try:
            pair = abcd(np.stack([networks[name][False], networks[name][True]]))
        except KeyError:
            raise CascadeError(f"no network of {name} in both states") from None
        chosen = pair[(codes >> bit) & 1]
        total = total @ chosen @ inductor_pair(henries)[None]
    return scattering(total)


def figures(sdd):
    """RMS attenuation and phase errors, least return loss and reference-state loss at the highest frequency."""
    sdd21 = sdd[:, :, 1, 0]
    return {"rms_error_db": metrics.rms_error(sdd21)[0], "rms_phase_deg": metrics.rms_phase(sdd21)[0],
            "return_loss_db": metrics.return_loss_db(sdd), "ref_il_32g_db": float(metrics.loss_db(sdd21[0, -1]))}


# tuning aims: the stretch rows, 12 dB of return loss and 9 dB of reference loss at the slow corner, 85 C
AIMS = {"rms_error_db": 0.5, "rms_phase_deg": 3.0}
RETURN_LOSS_AIM = 12.0
LOSS_AIM = 9.0
LOSS_POINT = ("slow", 85.0)
SOFT_MAX = 8


def cost(points, cells, henries, bits):
    """A soft maximum over the points of each figure against its aim, and the reference loss beyond its aim."""
    if np.any(np.asarray(henries) < 0):
        return 1e3
    ratios, penalty = [], 0.0
    for point, networks in points.items():
        found = figures(states(cells, henries, networks, bits))
        ratios += [found[name] / aim for name, aim in AIMS.items()]
        ratios.append(RETURN_LOSS_AIM / found["return_loss_db"])
        if point == LOSS_POINT:
            penalty = 2 * max(0.0, found["ref_il_32g_db"] - LOSS_AIM)
    return float(np.sum(np.asarray(ratios) ** SOFT_MAX) ** (1 / SOFT_MAX)) + penalty


def tune(points, cells, bits, bounds=(20e-12, 400e-12), seed=1):
    """Series inductors, in henries, that minimise the cost: a seeded differential evolution, then Nelder-Mead.

    The lower bound stands for the least wire between two cells.
    """
    scale = 1e-12
    low, high = bounds[0] / scale, bounds[1] / scale

    def objective(picohenries):
        values = np.asarray(picohenries)
        if np.any(values < low) or np.any(values > high):
            return 1e3
        return cost(points, cells, values * scale, bits)

    found = differential_evolution(objective, [(low, high)] * (len(cells) + 1), seed=seed, maxiter=100, popsize=12,
                                   tol=1e-6, polish=False)
    polished = minimize(objective, found.x, method="Nelder-Mead", options={"maxiter": 3000, "xatol": 0.2,
                                                                             "fatol": 1e-5})
    return np.round(polished.x) * scale
