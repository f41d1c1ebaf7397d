"""Input-referred noise of the sampled path from .noise results.

ngspice has no periodic noise analysis, so the held part is estimated: the
noise sampled on the hold node (kT/C and the buffer's noise integrated over the
track bandwidth) is white over the aggregate Nyquist band, and it is referred
to the input through the gain up to the hold node alone, because the hold sinc
shapes it exactly as it shapes the signal. Noise added after the hold (release
follower, transconductor, loads) misses the sinc, so it is referred through the
whole gain.
"""

import math

BOLTZMANN = 1.380649e-23


def ktc_variance(capacitance, kelvin):
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError("capacitance and temperature must be positive")
    return BOLTZMANN * kelvin / capacitance


def sampled_density(variance, nyquist):
    """Density of a sampled white sequence spread over its Nyquist band."""
    if variance < 0 or nyquist <= 0:
        raise ValueError("variance must not be negative and the band must be positive")
    return math.sqrt(variance / nyquist)


def input_referred(held_variance, nyquist, hold_gain, output_density, output_gain):
    """Total input-referred density in V/rtHz."""
    if hold_gain <= 0 or output_gain <= 0:
        raise ValueError("gains must be positive")
    if output_density < 0:
        raise ValueError("a noise density cannot be negative")
    held = sampled_density(held_variance, nyquist) / hold_gain
    after = output_density / output_gain
    return math.hypot(held, after)


def hold_sinc(frequency, sample_rate):
    """Gain of a zero-order hold at `frequency`."""
    if sample_rate <= 0:
        raise ValueError("the sample rate must be positive")
    x = math.pi * frequency / sample_rate
    return 1.0 if x == 0 else math.sin(x) / x
