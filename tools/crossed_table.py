#!/usr/bin/env python3
"""Table of the crossed-corner runs of make crossed, judged against the receiver's specification rows."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

# figures that each bench must print
FIGURES = {
    "ac": ["tz_dbohm", "bw_mhz", "rin_ohm", "trim_step_mv"],
    "loop": ["pm_deg"],
    "noise": ["irn_na"],
    "power": ["total_mw"],
    "comparator": ["offset_mv", "decision_ns"],
    "calibration": ["offset_mv", "untrimmed_mv", "first_compare_mv", "time_us", "average_lag_mv", "code"],
    "op": ["headroom_peak_mv"],
    "op_devices": ["m5_margin_peak_mv"],
    "limamp": ["gain_db", "bw_mhz", "cin_ff", "offset_mv"],
}

# the drawn cell whose netlist the table names
CORE = "rgc"

SUMMARY = re.compile(r"(\w+) (\S+): (.*)")
FIGURE = re.compile(r"(\w+)=(\S+)")
RANGE_TEXT = re.compile(r"[-+0-9.eE]+\.\.[-+0-9.eE]+")
RANGE = "range"
NETLIST = re.compile(r"Not a sign-off\. (?:Schematic of (.*?); runs in|(Configured|Extracted) netlists)")


class Failed(Exception):
    pass


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def read_log(path, bench, corner):
    """The netlist word and the figures of one signoff sim log."""
    if not path.is_file():
        raise Failed("no log")
    text = path.read_text(errors="replace")
    finished = NETLIST.search(text)
    if not finished:
        raise Failed("the log does not end as a finished run")

    figures = {}
    for line in text.splitlines():
        match = SUMMARY.fullmatch(line.strip())
        if not match or match[1] != bench:
            continue
        if match[2] != corner:
            raise Failed(f"the log is of corner {match[2]}")
        try:
            for part in match[3].split(", "):
                name, value = FIGURE.fullmatch(part).groups()
                # a figure printed more than once is shown as its range, which no table cell takes
                figures[name] = RANGE if RANGE_TEXT.fullmatch(value) else number(value)
        except (AttributeError, ValueError):
            raise Failed(match[3][:160]) from None
    if not figures:
        raise Failed("the log holds no figures")
    # signoff names the cells it took from schematics, so a core missing from that list was extracted
    plain = re.split(r", | and ", finished[1] or "")
    return "schematic" if CORE in plain else "extracted", figures


def limit_text(row):
    if row is None:
        return ""
    bars = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    words = " and ".join(bar for bar in bars if bar) or "no limit"
    if row.get("stretch"):
        words += " (stretch)"
    elif "corners" in row:
        words += f" ({', '.join(row['corners'])} only)"
    return words.strip()


def judge(row, corner, value):
    if row is None or row.get("stretch") or corner not in row.get("corners", [corner]):
        return "reported"
    # A lone max met only by being negative is taken as missed, as signoff does, because the figure is then
    # most likely signed where a magnitude was meant.
    if "max" in row and "min" not in row and value < 0:
        return "missed"
    if "min" in row and value < row["min"] or "max" in row and value > row["max"]:
        return "missed"
    return "met"


def build(logs, limits, corners, benches):
    """Lines of the table and the runs that gave no figures."""
    # Every bench runs once with no mismatch, so rows on a statistic of samples are left out.
    rows = [row for path in limits for row in tomllib.loads(path.read_text()).get("spec", [])
            if not row.get("samples")]
    runs, failed = {}, []
    for corner in corners:
        for bench in benches:
            try:
                runs[corner, bench] = read_log(logs / corner / f"{bench}.log", bench, corner)
            except Failed as error:
                runs[corner, bench] = None
                failed.append(f"{corner}/{bench}: {error}")

    lines = [f"| figure | row | limit | {CORE} netlist | " + " | ".join(corners) + " |", "|---" * (4 + len(corners)) + "|"]
    for bench in benches:
        words = sorted({runs[corner, bench][0] for corner in corners if runs[corner, bench]})
        for name in FIGURES[bench]:
            judged = [row for row in rows if row["figure"] == f"{bench}.{name}"] or [None]
            for row in judged:
                cells = []
                for corner in corners:
                    if runs[corner, bench] is None:
                        cells.append("failed")
                    elif runs[corner, bench][1].get(name, RANGE) == RANGE:
                        cells.append("failed")
                        failed.append(f"{corner}/{bench}: no single figure {name}")
                    else:
                        value = runs[corner, bench][1][name]
                        cells.append(f"{value:.4g} {judge(row, corner, value)}")
                label = row["name"] if row else ""
                lines.append(f"| {bench}.{name} | {label} | {limit_text(row)} | {', '.join(words)} | " + " | ".join(cells) + " |")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    parser.add_argument("--benches", required=True, help="bench names, separated by spaces")
    parser.add_argument("--logs", type=pathlib.Path, default=pathlib.Path("build/crossed"))
    # the specification's rows, then the project's own
    parser.add_argument("--limits", type=pathlib.Path, nargs="+",
                        default=[pathlib.Path("signoff/receiver.limits.toml"), pathlib.Path("signoff/receiver.toml")])
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/crossed_corners.md"))
    args = parser.parse_args(argv)
    corners, benches = args.corners.split(), args.benches.split()
    if unknown := [bench for bench in benches if bench not in FIGURES]:
        parser.error(f"no figures are known for bench {', '.join(unknown)}")

    lines, failed = build(args.logs, args.limits, corners, benches)
    heading = [
        "# Crossed corners",
        "",
        "This file is generated by `tools/crossed_table.py` from the logs of `make crossed`, in which every bench runs once"
        " with no mismatch, and must not be edited by hand.",
        "",
    ]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(heading + lines) + "\n")

    for line in failed:
        print(f"crossed_table: {line}", file=sys.stderr)
    if failed:
        print(f"crossed_table: {len(failed)} run(s) or figure(s) gave no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
