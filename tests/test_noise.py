import math

import pytest

from measure import noise


def test_ktc_of_the_hold_node():
    variance = noise.ktc_variance(690e-15, 300.0)
    assert math.sqrt(variance) == pytest.approx(77.5e-6, rel=0.01)


def test_sampled_density_uses_the_nyquist_band():
    assert noise.sampled_density(4e-9, 2e9) == pytest.approx(math.sqrt(2e-18))
    assert noise.sampled_density(4e-9, 4e9) != pytest.approx(math.sqrt(2e-18))


def test_input_referred_sum():
    held = (3e-9) ** 2 * 2e9
    total = noise.input_referred(held, 2e9, 1.0, 8e-9, 2.0)
    assert total == pytest.approx(5e-9)
    swapped = noise.input_referred((4e-9) ** 2 * 2e9, 2e9, 0.5, 3e-9, 1.0)
    assert swapped == pytest.approx(math.hypot(8e-9, 3e-9))


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        noise.ktc_variance(0.0, 300.0)
    with pytest.raises(ValueError):
        noise.input_referred(1e-9, 2e9, 0.0, 1e-9, 1.0)
    with pytest.raises(ValueError):
        noise.input_referred(1e-9, 2e9, 1.0, -1e-9, 1.0)


def test_hold_sinc_at_a_quarter_of_the_rate():
    assert noise.hold_sinc(1e9, 4e9) == pytest.approx(0.9003, abs=1e-4)
    assert noise.hold_sinc(1e9, 2e9) == pytest.approx(2 / math.pi)
    with pytest.raises(ValueError):
        noise.hold_sinc(1e9, 0.0)
