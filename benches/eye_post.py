#!/usr/bin/env python3
"""Eye height and width from the eye bench's differential output."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import eye, prbs, stimulus  # noqa: E402

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
time, value = eye.read_waveform(folder / "eye_wave.txt")
bits = prbs.prbs7(stimulus.bit_count(stimulus.EYE_START, stimulus.EYE_STOP))
result = eye.measure(time, value, bits, stimulus.EYE_START, stimulus.EYE_WINDOW)
print(f"height_pct = {result.height_pct:.2f}")
print(f"width_ui = {result.width_ui:.3f}")
print(f"eye centre {result.centre * 1e9:.2f} ns after each launch, {result.bits} bits")
