#!/usr/bin/env python3
"""The five largest noise contributors of the noise bench, referred to the input."""

import os
import pathlib
import re
import sys

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text()
found = re.findall(r"^tz20_ohm = ([0-9.eE+-]+)\s*$", log, re.MULTILINE)
if len(found) != 1:
    sys.exit("noise: no single tz20_ohm line in run.log")
transimpedance = float(found[0])

# device totals are integrated rms volts at the output; mechanisms carry a suffix
contributions = {}
pattern = re.compile(r"^onoise_total[._](\S+) = ([0-9.eE+-]+)$")
for line in (folder / "noise_contributions.txt").read_text().splitlines():
    match = pattern.match(line.strip())
    if not match:
        continue
    name, value = match.groups()
    if re.search(r"(\.(1overf|id|ig[bds]|rb\w\w|rd|rg|rs)|_(thermal|1overf))$", name):
        continue
    contributions[name] = float(value)
if not contributions:
    sys.exit("noise: no contributions in noise_contributions.txt")

power = sum(value * value for value in contributions.values())
for name, value in sorted(contributions.items(), key=lambda item: -item[1])[:5]:
    current = value / transimpedance * 1e9
    print(f"contributor {name}: {current:.1f} nA rms, {100 * value * value / power:.1f} % of the power")
