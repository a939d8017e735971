import numpy as np
import pytest

from upmix import measure, model, records

PERIOD = model.PERIOD


def test_phasor_recovers_a_known_modulation():
    frequency = 35e6
    nominal = np.arange(400) * PERIOD + 0.2e-9
    # 2 ps cos(wt - 0.7) is the real part of 2 ps exp(-0.7j) exp(jwt)
    times = nominal + 2e-12 * np.cos(2 * np.pi * frequency * nominal - 0.7)
    phasor = measure.phasor(times, frequency)
    assert abs(phasor) == pytest.approx(2e-12, rel=0.02)
    assert np.angle(phasor) == pytest.approx(-0.7, abs=0.02)


def test_stretch_widens_the_pulse_at_its_end():
    samples = 1250
    gate = np.full(samples, 1.2)
    gate[100:200] = 0.0
    wider = records.stretch(gate, 10)
    low = wider < 0.6
    assert low.sum() == 110
    assert np.flatnonzero(low)[0] == 100


def test_stretch_needs_one_pulse():
    gate = np.full(1250, 1.2)
    gate[100:200] = gate[600:700] = 0.0
    with pytest.raises(model.ModelError, match="exactly one pulse"):
        records.stretch(gate, 10)
