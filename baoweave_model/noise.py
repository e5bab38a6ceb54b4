"""Noise factor of the receiver from its RF-side and baseband terms.

RF-side noise, the source's included, reaches the output through every harmonic of the 25 %
four-phase mixer, so it is folded by pi^2/8. Baseband noise enters after the mixer and is referred
to the input through the mixer's conversion of sqrt(2)/pi on each of the two summing nodes.
"""

import math

FOLDING = math.pi ** 2 / 8
CONVERSION = math.sqrt(2) / math.pi


def rf_factor(rf_noise, source_noise):
    """RF-side noise factor, 1 + (devices ahead of the mixer) / (source), both at the output."""
    return 1 + rf_noise / source_noise


def baseband_factor(baseband_noise, source_noise):
    """Baseband devices against the source at the output of a frozen-phase run."""
    return baseband_noise / (2 * CONVERSION ** 2 * source_noise)


def noise_factor(rf, baseband):
    return FOLDING * rf + baseband


def noise_figure_db(rf, baseband):
    return 10 * math.log10(noise_factor(rf, baseband))
