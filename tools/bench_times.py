#!/usr/bin/env python3
"""CPU seconds of each bench in a signoff run folder: ngspice's analysis time, summed over its runs."""

import collections
import pathlib
import re
import sys

root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/receiver")
if not root.is_dir():
    sys.exit(f"bench_times: no run folder {root}")

seconds = collections.defaultdict(float)
runs = collections.Counter()
unfinished = collections.Counter()
for log in sorted(root.glob("**/run.log")):
    bench = log.relative_to(root).parts[1] if log.relative_to(root).parts[0] == "spec" else log.parent.name
    runs[bench] += 1
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    if found:
        seconds[bench] += float(found[-1])
    else:
        unfinished[bench] += 1

print(f"{'bench':<14}{'runs':>6}{'CPU s':>10}  note")
for bench in sorted(runs):
    note = f"{unfinished[bench]} run(s) printed no CPU time" if unfinished[bench] else ""
    print(f"{bench:<14}{runs[bench]:>6}{seconds[bench]:>10.1f}  {note}")
print(f"{'total':<14}{sum(runs.values()):>6}{sum(seconds.values()):>10.1f}")
