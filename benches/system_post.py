#!/usr/bin/env python3
"""Bit errors of the system bench over one PRBS-7 period at the eye centre."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import eye, prbs, stimulus  # noqa: E402

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
time, value = eye.read_waveform(folder / "system_wave.txt")
bits = prbs.prbs7(stimulus.bit_count(stimulus.SYSTEM_START, stimulus.SYSTEM_STOP))
opening = eye.measure(time, value, bits, stimulus.SYSTEM_START, stimulus.SYSTEM_WINDOW)
errors, compared = eye.bit_errors(
    time, value, bits, stimulus.SYSTEM_START, stimulus.SYSTEM_WINDOW, opening.centre)
print(f"bit_errors = {errors}")
print(f"bits_compared = {compared}")
print(f"eye at 10 uA: {opening.height_pct:.1f} % high, {opening.width_ui:.3f} UI wide")
