"""Bit error ratio of the received data from the noise, the residual offset, the eye and the averaging RC."""

import math

import numpy
from scipy import special

from lumen import prbs
from model.receiver import MIDBAND_HZ

UNIT_INTERVAL = prbs.UNIT_INTERVAL
SAMPLES_PER_BIT = 128


def q_factor(bit_error_ratio):
    """Q such that half of erfc(Q / sqrt 2) is the bit error ratio."""
    return math.sqrt(2) * special.erfcinv(2 * bit_error_ratio)


def sensitivity(noise_rms, offset, bit_error_ratio, eye=1.0):
    """Peak-to-peak input current whose inner eye, eye I_pp, beats the offset by Q sigma on each side."""
    if not eye > 0:
        raise ValueError(f"the eye is closed (eye factor {eye:g})")
    return 2 * (q_factor(bit_error_ratio) * noise_rms + abs(offset)) / eye


def pattern_current(bits, samples_per_bit, edge=prbs.EDGE, unit_interval=UNIT_INTERVAL):
    """One period of a repeating 0/1 pattern, sampled from the first launch on.

    Each edge is a straight ramp from the launch of its bit, as the photodiode sources are.
    """
    levels = numpy.asarray(bits, dtype=float)
    slot = numpy.arange(len(levels) * samples_per_bit) // samples_per_bit
    into_bit = (numpy.arange(len(slot)) % samples_per_bit) * unit_interval / samples_per_bit
    ramp = numpy.clip(into_bit / edge, 0.0, 1.0) if edge > 0 else numpy.ones(len(slot))
    before = numpy.roll(levels, 1)[slot]
    return before + (levels[slot] - before) * ramp


def eye_factor(transimpedance, bits=None, edge=prbs.EDGE, samples_per_bit=SAMPLES_PER_BIT,
               reference_hz=MIDBAND_HZ):
    """Inner eye of a repeating pattern at the best sampling instant, over I_pp |Z(reference_hz)|.

    transimpedance maps an array of frequencies (Hz) to complex ohms. The response is the
    periodic steady state, so the averaging RC's wander for this pattern is part of it.
    Every instant over one period is tried, each bit read that long after its own launch.
    A chain that inverts at the reference frequency is read with ones low.
    """
    bits = prbs.prbs7(prbs.PERIOD_BITS) if bits is None else numpy.asarray(bits)
    if bits.ndim != 1 or not numpy.all((bits == 0) | (bits == 1)):
        raise ValueError("the pattern must be a row of 0 and 1")
    ones = bits.astype(bool)
    if ones.all() or not ones.any():
        raise ValueError("the pattern needs both ones and zeros")
    if samples_per_bit < 2 or edge < 0 or edge > UNIT_INTERVAL:
        raise ValueError(f"bad grid or edge: {samples_per_bit} samples per bit, {edge:g} s edge")

    current = pattern_current(bits, samples_per_bit, edge)
    frequency = numpy.fft.rfftfreq(len(current), UNIT_INTERVAL / samples_per_bit)
    response = numpy.asarray(transimpedance(frequency), dtype=complex)
    reference = complex(numpy.asarray(transimpedance(numpy.array([reference_hz])), dtype=complex)[0])
    if response.shape != frequency.shape or not numpy.all(numpy.isfinite(response)):
        raise ValueError("the transimpedance must be finite at every harmonic of the pattern")
    if not (math.isfinite(abs(reference)) and reference.real != 0):
        raise ValueError(f"no usable transimpedance at {reference_hz:g} Hz: {reference}")

    output = numpy.fft.irfft(numpy.fft.rfft(current) * response, len(current))
    output *= math.copysign(1.0, reference.real)
    by_bit = output.reshape(len(bits), samples_per_bit)

    # a delay of k bits plus a phase reads bit n at row n + k of the same column
    best = -math.inf
    for delay in range(len(bits)):
        late = numpy.roll(ones, delay)
        inner = by_bit[late].min(axis=0) - by_bit[~late].max(axis=0)
        best = max(best, float(inner.max()))
    return best / abs(reference)


def longest_run(amplitude_pp, noise_rms, offset, time_constant, bit_error_ratio):
    """Identical bits the averaging RC tolerates before the last one falls below Q sigma.

    The reference starts mid-way between the levels and creeps towards the repeated
    level, so the half-swing left after a time t is (I_pp / 2) exp(-t / tau).
    """
    needed = q_factor(bit_error_ratio) * noise_rms + abs(offset)
    if amplitude_pp / 2 <= needed:
        return 0
    return int(time_constant * math.log(amplitude_pp / 2 / needed) / UNIT_INTERVAL)
