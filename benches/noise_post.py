#!/usr/bin/env python3
"""The five largest noise contributors of the noise bench to 180 MHz and to 3 GHz, referred to the input."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import noise  # noqa: E402

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
found = re.findall(r"^tz20_ohm = ([0-9.eE+-]+)\s*$", (folder / "run.log").read_text(), re.MULTILINE)
if len(found) != 1:
    sys.exit("noise: no single tz20_ohm line in run.log")

for band, listing in (("180 MHz", "noise_contributions.txt"), ("3 GHz", "noise_contributions_3g.txt")):
    lines = (folder / listing).read_text().splitlines()
    for name, current, share in noise.largest(noise.contributions(lines), float(found[0])):
        print(f"contributor to {band} {name}: {current:.1f} nA rms, {100 * share:.1f} % of the power")
