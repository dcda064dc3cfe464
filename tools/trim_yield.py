#!/usr/bin/env python3
"""Yield of the start-up trim over the mismatch samples of one signoff sim run, written as doc/trim_yield.md."""

import argparse
import json
import math
import pathlib
import re
import statistics
import sys
import tomllib

# 6-bit trim DAC
# the held code in half steps: both searches at code 0 hold 0.5, both at 63 hold 63.5
LOWEST_HELD = 0.5
HIGHEST_HELD = 63.5

# figures that the bench command prints, in mV: the offset before the trim and after it signed, the
# magnitude that the rows judge, and the held code
FIGURES = ["untrimmed_mv", "trimmed_mv", "offset_mv", "code"]

LINE = re.compile(r"\s*(\w+)\s*=(.*)")
SAMPLE = re.compile(r"(.+)_sample_(\d+)")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
MISMATCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
# the bench command's own reason for failing, "bench: reason"
FAILURE = re.compile(r"^(\w+): (.+)$", re.MULTILINE)


class Garbled(Exception):
    pass


class Sample:
    def __init__(self, index):
        self.index = index
        self.seed = None
        self.figures = {}
        self.reason = None

    @property
    def read(self):
        return len(self.figures) == len(FIGURES)


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise Garbled(f"{name} reads {text!r}") from None
    if not math.isfinite(value):
        raise Garbled(f"{name} reads {text!r}")
    return value


def read_sample(folder, index):
    """One sample's seed and figures, or its reason for failing. Raises Garbled for a log that can't be trusted."""
    sample = Sample(index)
    header, log = folder / "header.spice", folder / "command.log"
    if not header.is_file() or not log.is_file():
        sample.reason = "no header" if not header.is_file() else "no log"
        return sample

    text = header.read_text(errors="replace")
    if seed := SEED.search(text):
        sample.seed = int(seed[1])
    switch = MISMATCH.search(text)
    if not switch or switch[1] != "1":
        raise Garbled(f"sample {index} was run without mismatch")

    text = log.read_text(errors="replace")
    values = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if match and match[1] in FIGURES:
            words = match[2].split()
            value = words[0] if words else ""
            if values.setdefault(match[1], value) != value:
                raise Garbled(f"sample {index} prints {match[1]} twice, as {values[match[1]]!r} and {value!r}")

    # A failed run prints the command's reason, which says more than the figures that are missing.
    if failure := FAILURE.search(text):
        sample.reason = f"{failure[1]}: " + " ".join(failure[2].split())[:120]
        return sample
    for name in FIGURES:
        if not values.get(name):
            sample.reason = f"no figure {name}"
            return sample
        sample.figures[name] = number(name, values[name])

    if sample.figures["offset_mv"] < 0:
        raise Garbled(f"sample {index}: offset_mv is negative, so it is not a magnitude")
    if not math.isclose(abs(sample.figures["trimmed_mv"]), sample.figures["offset_mv"], rel_tol=1e-3, abs_tol=1e-3):
        raise Garbled(f"sample {index}: trimmed_mv = {sample.figures['trimmed_mv']:g} disagrees with offset_mv")

    half_steps = round(2 * sample.figures["code"])
    if abs(2 * sample.figures["code"] - half_steps) > 0.2 or not LOWEST_HELD <= half_steps / 2 <= HIGHEST_HELD:
        sample.reason = f"code reads {sample.figures['code']:g}, between two half codes or out of range"
    else:
        sample.figures["code"] = half_steps / 2
    return sample


def netlists(run):
    """Cells simulated from their extraction, and cells simulated from their schematic."""
    folder = run / "netlists"
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise Garbled(f"no netlists in {folder}")
    extracted, schematic = [], []
    for path in files:
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
        elif "extracted" in path.read_text(errors="replace").split("\n", 1)[0]:
            extracted.append(path.stem)
        else:
            raise Garbled(f"{path.name} names no netlist kind")
    return extracted, schematic


def limit(path, bench):
    """The bar of the mismatch row on the trimmed offset."""
    rows = [row for row in tomllib.loads(path.read_text())["spec"]
            if row["figure"] == f"{bench}.offset_mv" and row.get("samples")]
    if len(rows) != 1 or "max" not in rows[0]:
        raise Garbled(f"{path} holds no single mismatch row with a max on {bench}.offset_mv")
    return rows[0]["name"], rows[0]["max"]


def spread(values):
    if len(values) < 2:
        return "undefined"
    return f"{statistics.mean(values):.2f} / {statistics.stdev(values):.2f} mV"


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_sentence(extracted, schematic):
    if not extracted:
        return f"Every cell ({words(schematic)}) was simulated from its schematic."
    drawn = f"The drawn {words(extracted)} {'cells were' if len(extracted) > 1 else 'cell was'} simulated from" \
        f" {'their' if len(extracted) > 1 else 'its'} extracted layout"
    return drawn + (f", and {words(schematic)} from their schematics." if schematic else ".")


def model_lines(model, untrimmed, trimmed, yield_pct):
    """The model bench's offset figures at the same corner beside the samples', or a note that it did not run."""
    if model is None:
        return ["The model was not run for this table."]
    figures = json.loads(model.read_text())["figures"]
    return [
        "The model bench at the same corner (`make trim-yield` runs it beside the samples) gives the offset"
        " before the trim from the kit's threshold and resistor matching terms, and after it the residual"
        " of the two searches, triangular within half a trim step, with the comparator's own offset"
        " cancelled.",
        "",
        "| Figure | Model | Samples |",
        "|---|---|---|",
        f"| offset before trim, signed, mean / sigma | {figures['untrimmed_mean_mv']:.2f} /"
        f" {figures['untrimmed_sigma_mv']:.2f} mV | {spread(untrimmed)} |",
        f"| offset after trim, signed, mean / sigma | {figures['trimmed_mean_mv']:.2f} /"
        f" {figures['trimmed_sigma_mv']:.2f} mV | {spread(trimmed)} |",
        f"| yield against 6 mV | {figures['trim_yield_pct']:.4g} % | {yield_pct:.1f} % |",
    ]


def report(samples, bench, corner, row, bar, extracted, schematic, command, model=None):
    read = [sample for sample in samples if sample.read]
    for sample in read:
        if sample.reason is None and sample.figures["offset_mv"] > bar:
            sample.reason = f"trimmed offset {sample.figures['offset_mv']:.2f} mV is above {bar:g} mV"
    passing = [sample for sample in samples if sample.reason is None]
    failing = [sample for sample in samples if sample.reason is not None]
    seeds = [sample.seed for sample in samples if sample.seed is not None]

    lines = [
        f"<!-- Generated by {command} (make trim-yield) from the logs of its signoff sim run. Do not edit. -->",
        "# Start-up trim over mismatch samples",
        "",
        f"The {bench} bench (power-up, dark input and the trim logic in d_cosim, then the same part's dark operating point at"
        f" mid-code) was run by `signoff sim` at the {corner} corner"
        f" with {len(samples)} fixed-seed mismatch samples"
        + (f" (seeds {min(seeds)} to {max(seeds)})." if seeds else ".")
        + f" {netlist_sentence(extracted, schematic)}"
        f" A sample passes when its trimmed offset is at most {bar:g} mV (row {row}). The offset before the trim is"
        f" the operating point at mid-code with settle low, and the offset after it the transient's reading once the"
        f" searches end.",
        "",
        "The bench prints the offset after trim as a magnitude, and the sigma of a magnitude is not that of the"
        " offset (for a normal spread about the mean of zero it reads about 0.6 of it). So the signed figures below"
        " come from the `untrimmed_mv` and `trimmed_mv` figures in the same logs, with the magnitudes beside them."
        " Sigma is the sample standard deviation over the samples whose log gave every figure.",
        "",
        "## Summary",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| samples | {len(samples)} |",
        f"| passing, trimmed offset at most {bar:g} mV | {len(passing)} |",
        f"| failing | {len(failing)} |",
        f"| yield | {100 * len(passing) / len(samples):.1f} % |",
    ]

    untrimmed = [sample.figures["untrimmed_mv"] for sample in read]
    trimmed = [sample.figures["trimmed_mv"] for sample in read]
    lines += [
        f"| offset before trim, signed, mean / sigma | {spread(untrimmed)} |",
        f"| offset before trim, magnitude, mean / sigma | {spread([abs(sample.figures['untrimmed_mv']) for sample in read])} |",
        f"| offset after trim, signed, mean / sigma | {spread(trimmed)} |",
        f"| offset after trim, magnitude, mean / sigma | {spread([sample.figures['offset_mv'] for sample in read])} |",
    ]
    if read:
        worst = max(read, key=lambda sample: sample.figures["offset_mv"])
        codes = [sample.figures["code"] for sample in read]
        ends = sum(code in (LOWEST_HELD, HIGHEST_HELD) for code in codes)
        lines += [
            f"| largest trimmed offset | {worst.figures['offset_mv']:.2f} mV (sample {worst.index}) |",
            f"| final codes | {min(codes):g} to {max(codes):g} |",
            f"| samples held at an end of the range, {LOWEST_HELD:g} or {HIGHEST_HELD:g} | {ends} |",
        ]
    else:
        lines += ["| largest trimmed offset | none read |", "| final codes | none read |"]

    lines += ["", "## Failures", ""]
    if failing:
        lines += ["| Sample | Seed | Reason |", "|---|---|---|"]
        lines += [f"| {sample.index} | {sample.seed or ''} | {sample.reason} |" for sample in failing]
    else:
        lines.append("Every sample met the limit.")

    lines += [
        "",
        "## Model",
        "",
        *model_lines(model, untrimmed, trimmed, 100 * len(passing) / len(samples)),
        "",
        "## Samples",
        "",
        "| Sample | Seed | Before trim (mV) | After trim (mV) | Code | Pass |",
        "|---|---|---|---|---|---|",
    ]
    for sample in samples:
        if sample.read:
            figures = sample.figures
            cells = [f"{figures['untrimmed_mv']:+.2f}", f"{figures['trimmed_mv']:+.2f}", f"{figures['code']:g}"]
        else:
            cells = ["", "", ""]
        lines.append(f"| {sample.index} | {sample.seed or ''} | " + " | ".join(cells)
                     + f" | {'yes' if sample.reason is None else 'no'} |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=pathlib.Path, required=True, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples that the run was asked for")
    parser.add_argument("--bench", default="calibration")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", type=pathlib.Path, default=pathlib.Path("signoff/receiver.limits.toml"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/trim_yield.md"))
    parser.add_argument("--model", type=pathlib.Path, help="model.json of the model bench at the same corner")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("--samples must be at least 1")

    folders = {}
    bench = args.run / "spec" / args.bench
    for folder in sorted(bench.iterdir()) if bench.is_dir() else []:
        match = SAMPLE.fullmatch(folder.name)
        if match and match[1] == args.corner:
            folders[int(match[2])] = folder
    if not folders:
        sys.exit(f"trim_yield: no {args.corner} samples of {args.bench} in {args.run}")

    problems = []
    expected = range(1, args.samples + 1)
    if missing := [index for index in expected if index not in folders]:
        problems.append(f"{len(missing)} of {args.samples} samples have no run folder")
    if extra := [index for index in folders if index not in expected]:
        problems.append(f"the run holds {len(extra)} more samples than the {args.samples} expected")

    samples = []
    for index in expected:
        if index not in folders:
            sample = Sample(index)
            sample.reason = "no run folder"
        else:
            try:
                sample = read_sample(folders[index], index)
            except Garbled as error:
                problems.append(str(error))
                sample = Sample(index)
                sample.reason = f"unreadable log ({error})"
        samples.append(sample)

    try:
        extracted, schematic = netlists(args.run)
        row, bar = limit(args.limits, args.bench)
    except (Garbled, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"trim_yield: {error}")

    command = " ".join(["tools/trim_yield.py"] + argv)
    try:
        lines = report(samples, args.bench, args.corner, row, bar, extracted, schematic, command, args.model)
    except (OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"trim_yield: model figures: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(lines) + "\n")

    for sample in samples:
        if sample.reason:
            print(f"trim_yield: sample {sample.index}: {sample.reason}", file=sys.stderr)
    for problem in problems:
        print(f"trim_yield: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
