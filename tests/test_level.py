import math

import pytest

from tester import level


def test_source_amplitude_known_answer():
    # 0.5 |0.5|^2 / 50 = 2.5 mW per volt squared, so +10 dBm needs 2 V
    assert level.source_amplitude(10.0, 0.5) == pytest.approx(2.0, rel=1e-9)
    assert level.source_amplitude(4.0, 0.5) == pytest.approx(2.0 * 10 ** (-6 / 20), rel=1e-9)
    assert level.source_amplitude(10.0, 0.5j, complex(50, 50)) == pytest.approx(2.0 * math.sqrt(2), rel=1e-9)


def test_source_amplitude_refuses_no_power():
    with pytest.raises(level.LevelError):
        level.source_amplitude(10.0, 0.0)
    with pytest.raises(level.LevelError):
        level.source_amplitude(10.0, 0.5, complex(0, 50))


def test_prewarp():
    frequency = 2.45e9
    assert level.prewarped(frequency, 1e-15) == pytest.approx(frequency, rel=1e-6)
    # at 32 steps a cycle the trapezoidal rule shifts the drive down by about 0.3 %
    step = 1 / frequency / 32
    warped = level.prewarped(frequency, step)
    assert warped < frequency
    assert math.tan(math.pi * warped * step) == pytest.approx(math.pi * frequency * step, rel=1e-12)
