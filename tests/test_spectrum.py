import numpy as np
import pytest

from cacus.spectrum import harmonic_db
from cacus.waves import WaveError


def tone(third, periods=2, frequency=1000.0):
    time = np.linspace(0, periods / frequency, 20001)
    phase = 2 * np.pi * frequency * time
    return time, np.sin(phase) + third * np.sin(3 * phase) + 0.3


def test_known_third_harmonic():
    time, value = tone(0.001)
    assert harmonic_db(time, value, 1000.0, 3) == pytest.approx(-60.0, abs=0.05)


def test_twice_the_harmonic_is_six_db_more():
    time, value = tone(0.002)
    assert harmonic_db(time, value, 1000.0, 3) == pytest.approx(-53.98, abs=0.05)


def test_sign_of_the_harmonic_does_not_matter():
    time, value = tone(-0.001)
    assert harmonic_db(time, value, 1000.0, 3) == pytest.approx(-60.0, abs=0.05)


def test_other_harmonic_is_absent():
    time, value = tone(0.001)
    assert harmonic_db(time, value, 1000.0, 5) < -100


def test_run_shorter_than_a_period_fails():
    time, value = tone(0.001, periods=0.5)
    with pytest.raises(WaveError):
        harmonic_db(time, value, 1000.0, 3)
