#!/usr/bin/env python3
"""CPU seconds of each bench in signoff run folders: ngspice's analysis time, summed over its runs."""

import collections
import pathlib
import re
import sys

TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def run_seconds(folder):
    """Analysis seconds of one run folder: the last figure of each ngspice log in it, or None."""
    found = []
    for log in sorted(folder.glob("*.log")):
        times = TIME.findall(log.read_text(errors="replace"))
        if times:
            found.append(float(times[-1]))
    return sum(found) if found else None


def table(root):
    seconds = collections.defaultdict(float)
    runs = collections.Counter()
    unfinished = collections.Counter()

    # spec/BENCH/RUN, or faults/FAULT/run/spec/BENCH/RUN
    for folder in sorted(path for path in root.glob("**/spec/*/*") if path.is_dir()):
        parts = folder.relative_to(root).parts
        bench = parts[-2]
        if parts[0] == "faults":
            bench = f"{bench} ({parts[1]})"
        runs[bench] += 1
        value = run_seconds(folder)
        if value is None:
            unfinished[bench] += 1
        else:
            seconds[bench] += value

    width = max(len(bench) for bench in runs) + 2 if runs else 8
    print(f"{'bench':<{width}}{'runs':>6}{'CPU s':>10}  note")
    for bench in sorted(runs):
        note = f"{unfinished[bench]} run(s) printed no CPU time" if unfinished[bench] else ""
        print(f"{bench:<{width}}{runs[bench]:>6}{seconds[bench]:>10.1f}  {note}")
    print(f"{'total':<{width}}{sum(runs.values()):>6}{sum(seconds.values()):>10.1f}")


def main():
    roots = [pathlib.Path(name) for name in sys.argv[1:]] or [pathlib.Path("build/signoff/receiver")]
    missing = [str(root) for root in roots if not root.is_dir()]
    if missing:
        sys.exit(f"bench_times: no run folder {', '.join(missing)}")
    for root in roots:
        print(f"-- {root}")
        table(root)


if __name__ == "__main__":
    main()
