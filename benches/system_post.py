#!/usr/bin/env python3
"""Figures of the chained run: the front end's outputs, `data`, supply currents and wake."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import comparator, data, eye, stimulus  # noqa: E402
from lumen.prbs import PERIOD_BITS, UNIT_INTERVAL  # noqa: E402

COLUMNS = ["diff", "data", "in", "vdd", "supply", "supply_limamp"]

folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text()
comparator.check_measures(log)
found = re.search(r"^done_us = ([0-9.eE+-]+)\s*$", log, re.M)
if not found:
    sys.exit("system: no done_us line in the run's log")
done = float(found.group(1)) * 1e-6
if not 0 < done < stimulus.CALIBRATION_END:
    sys.exit(f"system: done at {done * 1e6:.3f} us, after the data starts at "
             f"{stimulus.CALIBRATION_END * 1e6:.3f} us")

time, wave = data.read_columns(folder / "system_wave.txt", COLUMNS)
if time[-1] < stimulus.CHAIN_STOP - 1e-9:
    sys.exit(f"system: the run stopped at {time[-1] * 1e6:.3f} us")
vdd = float(wave["vdd"][-1])
threshold = vdd / 2
figures = {}
notes = []

# the front end's outputs at 10 uA, the specification's function rows
low = stimulus.segment("data_low")
window = stimulus.counting_window(low)
bits = low.bits()
opening = eye.measure(time, wave["diff"], bits, low.start, window)
figures["bit_errors"], compared = eye.bit_errors(
    time, wave["diff"], bits, low.start, window, opening.centre)
figures["bits_compared"] = compared
notes.append(f"front end at 10 uA: eye {opening.height_pct:.1f} % high, {opening.width_ui:.3f} UI wide")

# data at both levels
for name, label in (("data_low", "10u"), ("data_high", "500u")):
    item = stimulus.segment(name)
    window = stimulus.counting_window(item)
    bits = item.bits()
    edges = data.edges(time, wave["data"], threshold, item.start, window)
    delay = data.latency(time, wave["data"], threshold, bits, item.start, window, edges.delay)
    figures[f"data_errors_{label}"] = data.bit_errors(
        time, wave["data"], threshold, bits, item.start, window, delay)
    figures[f"jitter_{label}_ui"] = edges.jitter_pp
    notes.append(f"data at {label}A: {edges.count} edges, {delay * 1e9:.2f} ns after launch")

for name, label in (("alternate_low", "10u"), ("alternate_high", "500u")):
    item = stimulus.segment(name)
    figures[f"duty_{label}_pct"] = data.duty_cycle(
        time, wave["data"], threshold, stimulus.alternate_window(item))

# supply currents from the IP's own pins: front end and limiting amplifier
total = wave["supply"] + wave["supply_limamp"]
figures["added_power_mw"] = 1e3 * vdd * data.mean(
    time, wave["supply_limamp"], stimulus.counting_window(low))
figures["dark_current_ua"] = 1e6 * data.mean(
    time, total, stimulus.quiet_window(stimulus.segment("light_off")))
for name, label in (("down_dark", "dark"), ("down_lit", "lit")):
    window = stimulus.quiet_window(stimulus.segment(name))
    figures[f"powerdown_{label}_ua"] = 1e6 * data.mean(time, total, window)
lit = stimulus.quiet_window(stimulus.segment("down_lit"))
inside = (time >= lit[0]) & (time <= lit[1])
figures["powerdown_in_mv"] = 1e3 * float(wave["in"][inside].min())

# wake with data on the line: the last wrong bit, and a whole period clean before the end
item = stimulus.segment("wake")
bits = item.bits()
settled = (stimulus.CHAIN_STOP - (PERIOD_BITS + 3) * UNIT_INTERVAL, stimulus.CHAIN_STOP)
edges = data.edges(time, wave["data"], threshold, item.start, settled)
delay = data.latency(time, wave["data"], threshold, bits, item.start, settled, edges.delay)
figures["wake_errors"] = data.bit_errors(time, wave["data"], threshold, bits, item.start, settled, delay)
last = data.last_error(time, wave["data"], threshold, bits, item.start, delay,
                       (stimulus.WAKE, stimulus.CHAIN_STOP))
figures["wake_us"] = 1e6 * ((last if last is not None else stimulus.WAKE) - stimulus.WAKE)

for name, value in figures.items():
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
for note in notes:
    print(note)
