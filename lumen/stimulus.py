"""Bench timing shared by the stimulus generator and the measurements."""

from dataclasses import dataclass

import numpy as np

from .prbs import EDGE, PERIOD_BITS, UNIT_INTERVAL, prbs7

# eye: data from the start, code at mid-scale, settle for the first 300 ns
EYE_START = 20e-9
EYE_WINDOW = (1.5e-6, 1.5e-6 + 2 * PERIOD_BITS * UNIT_INTERVAL)
EYE_STOP = 2.52e-6

# the average follows a new mean photocurrent in about six of its time constants
AVERAGE_SETTLE = 1.5e-6


def bit_count(start, stop):
    return int((stop - start) / UNIT_INTERVAL) + 1


@dataclass(frozen=True)
class Segment:
    name: str
    start: float
    stop: float
    level: float
    pattern: str

    def bits(self):
        count = int(round((self.stop - self.start) / UNIT_INTERVAL))
        if abs(count * UNIT_INTERVAL - (self.stop - self.start)) > 1e-12:
            raise ValueError(f"segment {self.name} is not a whole number of unit intervals")
        if self.pattern == "prbs":
            return prbs7(count)
        if self.pattern == "1010":
            return (np.arange(count) % 2 == 0).astype(np.int8)
        if self.pattern == "steady":
            return np.ones(count, dtype=np.int8)
        if self.pattern == "dark":
            return np.zeros(count, dtype=np.int8)
        raise ValueError(f"unknown pattern {self.pattern!r}")


# chained run of the whole circuit, reset released at 220 ns: calibration in the dark,
# data at both levels, light off, power-down dark and lit, and wake with data on the line
CALIBRATION_END = 6.8e-6
POWER_DOWN = 11.5e-6
WAKE = 12.7e-6
# The run ends 1.6 us after pd falls. The wake must be over before the last PRBS-7 period,
# which must then be free of errors, so a wake longer than about 1 us fails, within its 3 us row.
CHAIN_STOP = WAKE + 1.6e-6

_DATA_SPAN = AVERAGE_SETTLE + (PERIOD_BITS + 3) * UNIT_INTERVAL
_ALTERNATE_SPAN = 48 * UNIT_INTERVAL
_low_start = CALIBRATION_END
_high_start = _low_start + _DATA_SPAN + _ALTERNATE_SPAN

CHAIN = (
    Segment("dark", 0.0, CALIBRATION_END, 0.0, "dark"),
    Segment("data_low", _low_start, _low_start + _DATA_SPAN, 10e-6, "prbs"),
    Segment("alternate_low", _low_start + _DATA_SPAN, _high_start, 10e-6, "1010"),
    Segment("data_high", _high_start, _high_start + _DATA_SPAN, 500e-6, "prbs"),
    Segment("alternate_high", _high_start + _DATA_SPAN, _high_start + _DATA_SPAN + _ALTERNATE_SPAN,
            500e-6, "1010"),
    Segment("light_off", _high_start + _DATA_SPAN + _ALTERNATE_SPAN, POWER_DOWN, 0.0, "dark"),
    Segment("down_dark", POWER_DOWN, POWER_DOWN + 0.6e-6, 0.0, "dark"),
    Segment("down_lit", POWER_DOWN + 0.6e-6, WAKE - 0.1e-6, 500e-6, "steady"),
    Segment("wake", WAKE - 0.1e-6, CHAIN_STOP, 10e-6, "prbs"),
)


def segment(name):
    for item in CHAIN:
        if item.name == name:
            return item
    raise KeyError(name)


def counting_window(item):
    """One whole PRBS-7 period once the average has followed the segment's mean."""
    begin = item.start + AVERAGE_SETTLE
    return begin, begin + (PERIOD_BITS + 2) * UNIT_INTERVAL


def alternate_window(item):
    """The 1010 pattern less its first eight bits, while the output settles to it."""
    return item.start + 8 * UNIT_INTERVAL, item.stop - UNIT_INTERVAL


def quiet_window(item):
    """The last 200 ns of a segment, for a mean supply current."""
    return item.stop - 0.2e-6, item.stop


def chain_points(segments=CHAIN):
    """Corner points of the photocurrent through every segment, with the link's edges."""
    points = [(0.0, 0.0)]
    previous = 0.0
    for item in segments:
        for index, bit in enumerate(item.bits()):
            value = item.level * bit
            if value != previous:
                edge = item.start + index * UNIT_INTERVAL
                points.append((edge, previous))
                points.append((edge + EDGE, value))
                previous = value
    return points
