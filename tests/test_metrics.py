import numpy as np
import pytest

from verta import metrics

FREQUENCIES = 3


def transmission(errors_db, reference_loss_db=2.0, phases_deg=None, states=metrics.STATES):
    """Sdd21 of 32 or 64 states whose attenuation errors against the 0.5 dB steps are known."""
    errors = np.zeros((states, FREQUENCIES))
    errors[1:] = np.broadcast_to(np.asarray(errors_db, dtype=float).reshape(states - 1, -1), (states - 1, FREQUENCIES))
    loss = reference_loss_db + metrics.STEP_DB * np.arange(states)[:, None] + errors
    phases = np.zeros_like(loss) if phases_deg is None else np.asarray(phases_deg, dtype=float)
    return 10 ** (-loss / 20) * np.exp(1j * np.radians(phases))


def test_exact_steps_have_no_error():
    value, _ = metrics.rms_error(transmission(np.zeros(31)))
    assert value == pytest.approx(0, abs=1e-9)


def test_one_state_off_by_a_known_amount():
    errors = np.zeros(31)
    errors[0] = 0.62
    value, _ = metrics.rms_error(transmission(errors))
    assert value == pytest.approx(0.62 / np.sqrt(31), abs=1e-6)


def test_hand_computed_rms():
    # states 1 to 16 high by 0.3 dB and 17 to 31 low by 0.2 dB: sqrt((16 * 0.09 + 15 * 0.04) / 31)
    errors = np.array([0.3] * 16 + [-0.2] * 15)
    value, _ = metrics.rms_error(transmission(errors))
    assert value == pytest.approx(np.sqrt((16 * 0.09 + 15 * 0.04) / 31), abs=1e-6)
    assert value == pytest.approx(0.256536, abs=1e-5)


def test_error_sign_follows_extra_loss():
    errors = np.zeros(31)
    errors[9] = 0.4
    found = metrics.state_errors(transmission(errors))
    assert found[9, 0] == pytest.approx(0.4, abs=1e-9)
    assert found[8, 0] == pytest.approx(0, abs=1e-9)


def test_reference_loss_cancels():
    errors = np.linspace(-0.2, 0.2, 31)
    low, _ = metrics.rms_error(transmission(errors, reference_loss_db=1.0))
    high, _ = metrics.rms_error(transmission(errors, reference_loss_db=6.0))
    assert low == pytest.approx(high, abs=1e-9)


@pytest.mark.parametrize("order", [[0.1, 0.2, 0.4], [0.4, 0.2, 0.1]])
def test_worst_frequency_in_both_orders(order):
    errors = np.tile(np.array(order), (31, 1))
    value, index = metrics.rms_error(transmission(errors))
    assert index == int(np.argmax(order))
    assert value == pytest.approx(0.4, abs=1e-6)


def test_phase_rms_and_wrap():
    phases = np.zeros((metrics.STATES, FREQUENCIES))
    phases[0] = 179.0
    phases[1:] = -179.0
    value, _ = metrics.rms_phase(transmission(np.zeros(31), phases_deg=phases))
    assert value == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("order", [[1.0, 3.0, 6.0], [6.0, 3.0, 1.0]])
def test_phase_worst_frequency_in_both_orders(order):
    phases = np.zeros((metrics.STATES, FREQUENCIES))
    phases[1] = order
    value, index = metrics.rms_phase(transmission(np.zeros(31), phases_deg=phases))
    assert index == int(np.argmax(order))
    assert value == pytest.approx(6.0 / np.sqrt(31), abs=1e-6)


@pytest.mark.parametrize("port", [0, 1])
def test_return_loss_takes_the_worse_port(port):
    sdd = np.zeros((metrics.STATES, FREQUENCIES, 2, 2), dtype=complex)
    sdd[..., 0, 0] = sdd[..., 1, 1] = 0.01
    sdd[7, 2, port, port] = 0.25
    assert metrics.return_loss_db(sdd) == pytest.approx(20 * np.log10(4), abs=1e-6)


def test_worst_state_errors_keep_sign_and_frequency():
    errors = np.zeros((31, FREQUENCIES))
    errors[4] = [0.1, -0.3, 0.2]
    errors[5] = [0.25, 0.0, -0.1]
    found, index = metrics.worst_state_errors(transmission(errors))
    assert found[4] == pytest.approx(-0.3, abs=1e-9) and index[4] == 1
    assert found[5] == pytest.approx(0.25, abs=1e-9) and index[5] == 0


def test_too_few_states_fail():
    with pytest.raises(metrics.MetricError):
        metrics.rms_error(transmission(np.zeros(31))[:31])


def test_non_finite_values_fail():
    sdd21 = transmission(np.zeros(31))
    sdd21[3, 1] = np.nan
    with pytest.raises(metrics.MetricError):
        metrics.rms_error(sdd21)
    sdd21[3, 1] = 0
    with pytest.raises(metrics.MetricError):
        metrics.rms_phase(sdd21)


def test_64_states_take_their_steps_from_the_data():
    exact, _ = metrics.rms_error(transmission(np.zeros(63), states=64))
    assert exact == pytest.approx(0, abs=1e-9)
    # the 16 dB bit made 16.4 dB puts 0.4 dB on the 32 states that use it: 0.4 * sqrt(32 / 63)
    errors = np.zeros(63)
    errors[31:] = 0.4
    value, _ = metrics.rms_error(transmission(errors, states=64))
    assert value == pytest.approx(0.4 * np.sqrt(32 / 63), abs=1e-6)
    assert value == pytest.approx(0.285079, abs=1e-5)


def test_64_states_step_of_the_last_state():
    errors = np.zeros(63)
    errors[62] = -0.25
    found = metrics.state_errors(transmission(errors, states=64))
    assert found.shape == (63, FREQUENCIES)
    assert found[62, 0] == pytest.approx(-0.25, abs=1e-9)
    assert found[61, 0] == pytest.approx(0, abs=1e-9)


def test_64_states_phase():
    phases = np.zeros((64, FREQUENCIES))
    phases[32:] = 3.0
    value, _ = metrics.rms_phase(transmission(np.zeros(63), phases_deg=phases, states=64))
    assert value == pytest.approx(3.0 * np.sqrt(32 / 63), abs=1e-6)


@pytest.mark.parametrize("count", [1, 16, 31, 33, 48, 63, 65, 128])
def test_other_state_counts_fail(count):
    sdd21 = np.full((count, FREQUENCIES), 0.5, dtype=complex)
    with pytest.raises(metrics.MetricError):
        metrics.rms_error(sdd21)
    with pytest.raises(metrics.MetricError):
        metrics.rms_phase(sdd21)
