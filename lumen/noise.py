"""Largest noise contributors from an ngspice noise2 listing."""

import re

MECHANISM = re.compile(r"(\.(1overf|id|ig[bds]|rb\w\w|rd|rg|rs)|_(thermal|1overf))$")
ENTRY = re.compile(r"^onoise_total[._](\S+) = ([0-9.eE+-]+)$")


def contributions(lines):
    """Integrated rms output noise of each device, from `print all` of the noise2 plot.

    Device totals are rms volts at the output; the listing also carries each
    mechanism of a device under a suffix, which are left out here.
    """
    found = {}
    for line in lines:
        text = line.strip()
        if not text.startswith("onoise_total") or text.startswith("onoise_total ="):
            continue
        match = ENTRY.match(text)
        if not match:
            raise ValueError(f"unreadable noise line: {text!r}")
        if not MECHANISM.search(match.group(1)):
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError("no device contributions in the noise listing")
    return found


def largest(found, transimpedance, count=5):
    """(name, input-referred nA rms, share of the output power) of the largest ones."""
    if transimpedance <= 0:
        raise ValueError("the transimpedance must be positive")
    power = sum(value * value for value in found.values())
    ranked = sorted(found.items(), key=lambda item: -item[1])[:count]
    return [(name, value / transimpedance * 1e9, value * value / power) for name, value in ranked]
