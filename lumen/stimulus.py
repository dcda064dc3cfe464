"""Bench timing shared by the stimulus generator and the measurements."""

from .prbs import PERIOD_BITS, UNIT_INTERVAL

# eye: data from the start, code at mid-scale, settle for the first 300 ns
EYE_START = 20e-9
EYE_WINDOW = (1.5e-6, 1.5e-6 + 2 * PERIOD_BITS * UNIT_INTERVAL)
EYE_STOP = 2.52e-6

# system: reset released at 220 ns, both searches done at 1.8 us, data from 1.9 us
SYSTEM_START = 1.9e-6
SYSTEM_WINDOW = (SYSTEM_START + 1.5e-6, 4.0e-6)
SYSTEM_STOP = 4.0e-6


def bit_count(start, stop):
    return int((stop - start) / UNIT_INTERVAL) + 1
