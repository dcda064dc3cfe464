#!/usr/bin/env python3
"""The five largest noise contributors of the noise bench, referred to the input."""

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

listing = (folder / "noise_contributions.txt").read_text().splitlines()
for name, current, share in noise.largest(noise.contributions(listing), float(found[0])):
    print(f"contributor {name}: {current:.1f} nA rms, {100 * share:.1f} % of the power")
