"""PRBS-7 data and the photodiode current that carries it."""

import numpy as np

# Link timing
UNIT_INTERVAL = 4e-9
EDGE = 0.4e-9
PERIOD_BITS = 127
SEED = 0x5A


def prbs7(count, seed=SEED):
    """Bits of x^7 + x^6 + 1 from a nonzero 7-bit state."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS-7 seed must be nonzero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = state >> 6 & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl_points(bits, start, level="{ipp}"):
    """Corner points of a non-return-to-zero current, zero before `start`."""
    points = [("0", "0")]
    previous = 0
    for index, bit in enumerate(bits):
        edge = start + index * UNIT_INTERVAL
        if bit != previous:
            points.append((f"{edge:.4e}", level if previous else "0"))
            points.append((f"{edge + EDGE:.4e}", level if bit else "0"))
            previous = bit
    return points


def photocurrent_source(name, node_from, node_to, bits, start, level="{ipp}"):
    """An ngspice current source line with its PWL, folded for the parser."""
    words = [f"{time} {value}" for time, value in pwl_points(bits, start, level)]
    lines = [f"{name} {node_from} {node_to} pwl("]
    for index in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"
