"""Eye opening and bit errors of a differential output against its PRBS."""

from dataclasses import dataclass

import numpy as np

from . import data
from .prbs import UNIT_INTERVAL

PHASES_PER_UI = 100
DELAY_SPAN_UI = 3


@dataclass
class Eye:
    height_pct: float
    width_ui: float
    delay: float
    centre: float
    bits: int


def read_waveform(path):
    """Two columns (time, differential volts) as ngspice's wrdata writes them."""
    time, columns = data.read_columns(path, ["value"])
    return time, columns["value"]


def _samples(time, value, bits, start, delay, window):
    """Levels sampled `delay` after each bit's launch, with the bit they carry."""
    index = np.arange(len(bits))
    when = start + index * UNIT_INTERVAL + delay
    inside = (when >= window[0]) & (when <= window[1]) & (when <= time[-1]) & (when >= time[0])
    return np.interp(when[inside], time, value), bits[inside]


def _longest_run(flags):
    best = length = 0
    for flag in flags:
        length = length + 1 if flag else 0
        best = max(best, length)
    return best


def measure(time, value, bits, start, window, min_bits=127):
    """Eye of `value` over `window`, sampling each bit at every delay on a fine grid.

    The threshold is zero and a one must be positive: the sign is never searched.
    """
    step = UNIT_INTERVAL / PHASES_PER_UI
    delays = np.arange(DELAY_SPAN_UI * PHASES_PER_UI) * step
    inner = np.empty(len(delays))
    outer = np.empty(len(delays))
    open_at_zero = np.zeros(len(delays), dtype=bool)
    counted = 0
    for slot, delay in enumerate(delays):
        levels, expected = _samples(time, value, bits, start, delay, window)
        counted = max(counted, len(levels))
        ones = levels[expected == 1]
        zeros = levels[expected == 0]
        if len(ones) == 0 or len(zeros) == 0:
            inner[slot] = -np.inf
            outer[slot] = np.inf
            continue
        inner[slot] = ones.min() - zeros.max()
        outer[slot] = ones.max() - zeros.min()
        open_at_zero[slot] = ones.min() > 0 > zeros.max()
    if counted < min_bits:
        raise ValueError(f"only {counted} bits in the window, at least {min_bits} needed")

    best = int(np.argmax(inner))
    run = _longest_run(open_at_zero)
    centre = delays[best]
    if run:
        # centre of the longest open run
        length = 0
        for slot, flag in enumerate(open_at_zero):
            length = length + 1 if flag else 0
            if length == run:
                centre = delays[slot] - (run - 1) / 2 * step
                break
    return Eye(
        height_pct=100.0 * inner[best] / outer[best],
        width_ui=run / PHASES_PER_UI,
        delay=delays[best],
        centre=float(centre),
        bits=counted,
    )


def bit_errors(time, value, bits, start, window, delay, period=127):
    """Wrong decisions over one whole period of bits sampled at `delay`."""
    levels, expected = _samples(time, value, bits, start, delay, window)
    if len(levels) < period:
        raise ValueError(f"only {len(levels)} bits compared, a whole period is {period}")
    decided = (levels[:period] > 0).astype(int)
    return int(np.count_nonzero(decided != expected[:period])), period
