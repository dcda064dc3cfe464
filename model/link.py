"""Bit error ratio of the received data from the noise, the residual offset and the averaging RC."""

import math

from scipy import special

UNIT_INTERVAL = 4e-9


def q_factor(bit_error_ratio):
    """Q such that half of erfc(Q / sqrt 2) is the bit error ratio."""
    return math.sqrt(2) * special.erfcinv(2 * bit_error_ratio)


def sensitivity(noise_rms, offset, bit_error_ratio):
    """Peak-to-peak input current whose half-swing beats the offset by Q sigma."""
    return 2 * (q_factor(bit_error_ratio) * noise_rms + abs(offset))


def longest_run(amplitude_pp, noise_rms, offset, time_constant, bit_error_ratio):
    """Identical bits the averaging RC tolerates before the last one falls below Q sigma.

    The reference starts mid-way between the levels and creeps towards the repeated
    level, so the half-swing left after a time t is (I_pp / 2) exp(-t / tau).
    """
    needed = q_factor(bit_error_ratio) * noise_rms + abs(offset)
    if amplitude_pp / 2 <= needed:
        return 0
    return int(time_constant * math.log(amplitude_pp / 2 / needed) / UNIT_INTERVAL)
