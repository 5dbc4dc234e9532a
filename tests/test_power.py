import numpy as np
import pytest

from twirlq.power import PowerError, average_power


def test_constant_current_known_answer():
    time = np.linspace(0, 1e-6, 11)
    # ngspice's branch current is negative while the source delivers
    assert average_power(time, 1.2, np.full(11, -50e-6), 0, 1e-6) == pytest.approx(60e-6)


def test_sign_of_a_sinking_source():
    time = np.linspace(0, 1e-6, 11)
    assert average_power(time, 3.3, np.full(11, 10e-6), 0, 1e-6) == pytest.approx(-33e-6)


def test_window_of_a_step():
    time = np.array([0, 0.5e-6, 0.5e-6, 1e-6])
    current = np.array([0, 0, -100e-6, -100e-6])
    assert average_power(time, 1.0, current, 0.25e-6, 1e-6) == pytest.approx(66.667e-6, rel=1e-4)
    assert average_power(time, 1.0, current, 0, 0.4e-6) == pytest.approx(0.0)


def test_bad_windows():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(PowerError):
        average_power(time, 1.2, np.zeros(11), 0.5e-6, 0.5e-6)
    with pytest.raises(PowerError):
        average_power(time, 1.2, np.zeros(11), 0, 2e-6)
    with pytest.raises(PowerError):
        average_power(time, 1.2, np.zeros(10), 0, 1e-6)
