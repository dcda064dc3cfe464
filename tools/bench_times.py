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

# spec/BENCH/RUN/, or faults/FAULT/run/spec/BENCH/RUN/. A plain deck leaves its ngspice log
# there as run.log, and a command bench one log for each ngspice run of its own.
logs = collections.defaultdict(list)
for log in sorted(root.glob("**/*.log")):
    if log.parent.parent.parent.name != "spec":
        continue
    text = log.read_text(errors="replace")
    if log.name == "run.log" or re.search(r"^Circuit: ", text, re.M):
        logs[log.parent].append(text)

for folder, texts in sorted(logs.items()):
    parts = folder.relative_to(root).parts
    bench = parts[-2]
    if parts[0] == "faults":
        bench = f"{bench} ({parts[1]})"
    runs[bench] += 1
    found = [re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text) for text in texts]
    if all(found):
        seconds[bench] += sum(float(times[-1]) for times in found)
    else:
        unfinished[bench] += 1

width = max(len(bench) for bench in runs) + 2 if runs else 8
print(f"{'bench':<{width}}{'runs':>6}{'CPU s':>10}  note")
for bench in sorted(runs):
    note = f"{unfinished[bench]} run(s) printed no CPU time" if unfinished[bench] else ""
    print(f"{bench:<{width}}{runs[bench]:>6}{seconds[bench]:>10.1f}  {note}")
print(f"{'total':<{width}}{sum(runs.values()):>6}{sum(seconds.values()):>10.1f}")
