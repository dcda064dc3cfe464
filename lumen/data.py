"""Bit errors, jitter and duty cycle of the logic-level data output, and mean supply currents."""

from dataclasses import dataclass

import numpy as np

from .prbs import UNIT_INTERVAL


@dataclass
class Edges:
    delay: float
    jitter_pp: float
    count: int


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then one per name."""
    rows = []
    width = len(names) + 1
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != width:
                raise ValueError(f"{path}:{number}: expected {width} columns, got {len(words)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: times must rise and values be finite")
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    return data[:, 0], columns


def crossings(time, value, threshold, window):
    """Times within `window` where `value` crosses `threshold`, and +1 rising or -1 falling."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    when = time[index] + fraction * (time[index + 1] - time[index])
    direction = np.where(above[index + 1], 1, -1)
    inside = (when >= window[0]) & (when <= window[1])
    return when[inside], direction[inside]


def edges(time, value, threshold, start, window, min_edges=16):
    """Mean delay of the crossings after the bit boundaries that launched them, and their spread.

    Each crossing is referred to the nearest boundary after the median delay, so a delay of
    several unit intervals is read whole.
    """
    when, _ = crossings(time, value, threshold, window)
    if len(when) < min_edges:
        raise ValueError(f"only {len(when)} crossings in the window, at least {min_edges} needed")
    phase = np.mod(when - start, UNIT_INTERVAL)
    # unwrap around the circular mean so that a spread across the boundary stays whole
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase / UNIT_INTERVAL)))
    centre = np.mod(angle / (2 * np.pi) * UNIT_INTERVAL, UNIT_INTERVAL)
    deviation = np.mod(phase - centre + UNIT_INTERVAL / 2, UNIT_INTERVAL) - UNIT_INTERVAL / 2
    spread = float(deviation.max() - deviation.min())
    return Edges(delay=float(centre + deviation.mean()), jitter_pp=spread / UNIT_INTERVAL,
                 count=len(when))


def decide(time, value, threshold, bits, start, delay):
    """Each bit's level read half a unit interval after its mean crossing, as 0 or 1."""
    when = start + np.arange(len(bits)) * UNIT_INTERVAL + delay + UNIT_INTERVAL / 2
    inside = (when >= time[0]) & (when <= time[-1])
    levels = np.interp(when[inside], time, value)
    return when[inside], (levels > threshold).astype(int), bits[inside]


def latency(time, value, threshold, bits, start, window, phase, span=3):
    """The whole delay, `phase` plus the number of unit intervals that reads the fewest wrong bits."""
    best = None
    for lag in range(span):
        delay = phase + lag * UNIT_INTERVAL
        when, decided, expected = decide(time, value, threshold, bits, start, delay)
        inside = (when >= window[0]) & (when <= window[1])
        wrong = np.count_nonzero(decided[inside] != expected[inside])
        if best is None or wrong < best[0]:
            best = (wrong, delay)
    return best[1]


def bit_errors(time, value, threshold, bits, start, window, delay, period=127):
    """Wrong bits over the first whole period of bits read within `window`."""
    when, decided, expected = decide(time, value, threshold, bits, start, delay)
    inside = (when >= window[0]) & (when <= window[1])
    if np.count_nonzero(inside) < period:
        raise ValueError(f"only {np.count_nonzero(inside)} bits read, a whole period is {period}")
    wrong = decided[inside][:period] != expected[inside][:period]
    return int(np.count_nonzero(wrong))


def last_error(time, value, threshold, bits, start, delay, window):
    """End of the last wrong bit read within `window`, or None when every bit is right."""
    when, decided, expected = decide(time, value, threshold, bits, start, delay)
    inside = (when >= window[0]) & (when <= window[1])
    wrong = np.nonzero(inside & (decided != expected))[0]
    if len(wrong) == 0:
        return None
    return float(when[wrong[-1]] + UNIT_INTERVAL / 2)


def duty_cycle(time, value, threshold, window, min_pulses=8):
    """High time over the period of a 1010 pattern, in percent, from whole pulses in `window`."""
    when, direction = crossings(time, value, threshold, window)
    if len(when) and direction[0] < 0:
        when, direction = when[1:], direction[1:]
    pairs = len(when) // 2 * 2
    if pairs == 0 or not (np.all(direction[:pairs:2] > 0) and np.all(direction[1:pairs:2] < 0)):
        raise ValueError("a 1010 pattern alternates rising and falling crossings")
    rising = when[:pairs:2]
    falling = when[1:pairs:2]
    if len(rising) < min_pulses:
        raise ValueError(f"only {len(rising)} whole pulses in the window, at least {min_pulses} needed")
    high = falling - rising
    period = np.diff(rising).mean() if len(rising) > 1 else 2 * UNIT_INTERVAL
    if abs(period - 2 * UNIT_INTERVAL) > 0.05 * UNIT_INTERVAL:
        raise ValueError(f"pulses repeat every {period * 1e9:.2f} ns, not every two unit intervals")
    return float(100.0 * high.mean() / (2 * UNIT_INTERVAL))


def mean(time, value, window):
    """Time average of `value` over `window`, by the trapezoid rule."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {window[0]:.4g} and {window[1]:.4g} s")
    span = time[inside]
    return float(np.trapezoid(value[inside], span) / (span[-1] - span[0]))
