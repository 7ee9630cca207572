import pytest

from copperband import MeasurementError
from copperband.tone import gain_db


def test_gain_of_a_known_tone():
    # 0.1 V peak into 50 ohm is 0.1 mW; 20 mV open-circuit behind 50 ohm makes 1 uW available
    assert gain_db(0.1, 0.02) == pytest.approx(20.0, abs=1e-9)


def test_gain_falls_with_a_larger_source():
    assert gain_db(0.1, 0.04) == pytest.approx(20.0 - 6.0206, abs=1e-4)


@pytest.mark.parametrize("output, source", [(0.0, 0.02), (0.1, 0.0), (-0.1, 0.02)])
def test_gain_of_a_missing_tone_raises(output, source):
    with pytest.raises(MeasurementError):
        gain_db(output, source)
