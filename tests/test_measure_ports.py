import math

import numpy as np
import pytest

from upmix.ports import impedance_from_phasors, reflection, return_loss_db, s22_db
from upmix.spectrum import measure_tones
from upmix.waveform import MeasurementError


def test_reflection_of_known_loads():
    assert reflection(50.0) == 0
    assert return_loss_db(reflection(50.0)) == -math.inf
    assert reflection(100.0) == pytest.approx(1 / 3)
    assert reflection(25.0) == pytest.approx(-1 / 3)
    assert return_loss_db(reflection(100.0)) == pytest.approx(-9.542, abs=1e-3)
    assert return_loss_db(reflection(50 + 50j)) == pytest.approx(20 * math.log10(50 / math.hypot(100, 50)), abs=1e-9)


def test_current_direction_matters():
    assert s22_db(1.0, 0.01) == pytest.approx(-9.542, abs=1e-3)
    assert s22_db(1.0, -0.01) == pytest.approx(9.542, abs=1e-3)


@pytest.mark.parametrize("voltage, current", [(1.0, 0.0), (math.nan, 0.01), (1.0, complex(math.inf, 0))])
def test_unusable_port_phasors_raise(voltage, current):
    with pytest.raises(MeasurementError):
        impedance_from_phasors(voltage, current)


def test_impedance_opposite_reference_raises():
    with pytest.raises(MeasurementError):
        reflection(-50.0)


def test_s22_from_measured_phasors():
    # 40 + j30 ohm: 5 mA into the port, voltage 50 mV leading by 36.87 degrees
    time = np.linspace(0.0, 20e-9, 80_001)
    frequency = 5.25e9
    current = 5e-3 * np.cos(2 * np.pi * frequency * time + 0.3)
    voltage = 0.25 * np.cos(2 * np.pi * frequency * time + 0.3 + math.atan2(30, 40))
    voltage_tone, current_tone = (measure_tones(time, wave, [frequency], 0.0, 20e-9)[0] for wave in (voltage, current))

    impedance = impedance_from_phasors(voltage_tone.phasor, current_tone.phasor)
    assert impedance == pytest.approx(40 + 30j, rel=1e-4)
    expected = 20 * math.log10(abs((40 + 30j - 50) / (40 + 30j + 50)))
    assert s22_db(voltage_tone.phasor, current_tone.phasor) == pytest.approx(expected, abs=0.01)
