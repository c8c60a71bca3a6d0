import numpy as np

STATES = 32
STATE_COUNTS = (32, 64)
STEP_DB = 0.5


class MetricError(Exception):
    pass


def _transmission(sdd21):
    values = np.asarray(sdd21, dtype=complex)
    if values.ndim != 2 or values.shape[0] not in STATE_COUNTS or values.shape[1] < 1:
        counts = " or ".join(map(str, STATE_COUNTS))
        raise MetricError(f"expected Sdd21 of {counts} states by frequency, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise MetricError("Sdd21 holds a zero or non-finite value")
    return values


def loss_db(sdd):
    return -20 * np.log10(np.abs(sdd))


def state_errors(sdd21):
    """Attenuation error of every state but the reference against it, in dB, by frequency."""
    loss = loss_db(_transmission(sdd21))
    steps = STEP_DB * np.arange(1, len(loss))[:, None]
    return loss[1:] - loss[0] - steps


def phase_errors(sdd21):
    """Insertion phase of every state but the reference against it, in degrees within +-180."""
    values = _transmission(sdd21)
    return np.angle(values[1:] / values[0], deg=True)


def worst(values):
    """The largest value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MetricError("no finite values to take the worst of")
    index = int(np.argmax(values))
    return float(values[index]), index


def rms_error(sdd21):
    """RMS attenuation error over the states but the reference at the worst frequency, and that frequency's index."""
    return worst(np.sqrt(np.mean(state_errors(sdd21) ** 2, axis=0)))


def rms_phase(sdd21):
    """RMS phase error over the states but the reference at the worst frequency, and that frequency's index."""
    return worst(np.sqrt(np.mean(phase_errors(sdd21) ** 2, axis=0)))


def return_loss_db(sdd):
    """Least differential return loss at either port, over every state and frequency, from Sdd of shape (..., 2, 2)."""
    values = np.asarray(sdd, dtype=complex)
    if values.ndim < 3 or values.shape[-2:] != (2, 2) or not np.all(np.isfinite(values)):
        raise MetricError(f"expected finite Sdd 2-ports, got shape {values.shape}")
    reflections = np.stack([values[..., 0, 0], values[..., 1, 1]])
    return float(np.min(-20 * np.log10(np.maximum(np.abs(reflections), 1e-15))))


def worst_state_errors(sdd21):
    """Each state's error at its own worst frequency (largest magnitude, sign kept), and that frequency's index."""
    errors = state_errors(sdd21)
    index = np.argmax(np.abs(errors), axis=1)
    return errors[np.arange(len(errors)), index], index
