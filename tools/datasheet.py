#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from one signoff run of every configuration."""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import eye, prbs, stimulus  # noqa: E402
from model.blocks import LEAVES  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

EXTRACTED = "extracted leaves"
SOURCES = {
    "model_transimpedance": "model",
    "model_bandwidth": "model",
    "sensitivity": "model",
    "logic_bench": "RTL, Icarus",
    "logic_reset": "RTL, Icarus",
    "flow_violations": "routed logic, OpenROAD",
    "flow_setup_slack": "routed logic, OpenROAD",
    "flow_hold_slack": "routed logic, OpenROAD",
    "core_area": "layout",
    "model_limamp_gain": "model",
    "model_limamp_bandwidth": "model",
}

# rows of the limiting amplifier, and of the whole circuit where it is still a schematic
LIMAMP_SOURCE = "limamp schematic"
CHAINED_SOURCE = "extracted leaves, limamp schematic"
CHAINED_ROWS = ("function", "data_errors", "duty_cycle", "jitter", "powerdown_", "wake_", "added_power")

PINS = [
    ("vdd", "supply", "front end, 1.71 to 1.89 V"),
    ("vdd_limamp", "supply", "limiting amplifier, the same supply on a pin of its own"),
    ("vss", "ground", ""),
    ("in", "analog in", "photodiode cathode, anode at vss; current is drawn out of the pin"),
    ("iref", "analog in", "10 uA bias reference into the pin; the host turns it off in power-down"),
    ("pd", "digital in", "power-down when high"),
    ("data", "digital out", "received data, 1 while light is above its mean"),
    ("outp, outn", "analog out", "the front end's differential output, loaded by the limiting amplifier"),
    ("code0 to code5, half", "digital in", "front-end trim code; half adds a half step to outp"),
    ("ltrim0 to ltrim6", "digital in", "limiting amplifier trim code, ltrim6 the MSB; a higher code raises its threshold"),
    ("compare", "digital in", "comparator clock, high to decide"),
    ("swap", "digital in", "comparator inputs crossed when high"),
    ("settle", "digital in", "high to bypass the averaging RC and the bias filters"),
    ("decision", "digital out", "1 when outp is above outn"),
]

LOGIC_PINS = [
    ("clk", "in", "25 MHz from the host"),
    ("rst_n", "in", "asynchronous reset, low active"),
    ("pd", "in", "power-down from the host, synchronised"),
    ("decision", "in", "from the comparator"),
    ("data_raw", "in", "the limiting amplifier's `data`, synchronised"),
    ("code[5:0], half, swap, compare, settle, ltrim[6:0]", "out", "to the receiver and the limiting amplifier"),
    ("done", "out", "high while the codes are held and pd is low"),
    ("trimmed", "out", "high once both searches have ended; cleared by reset and by pd during a search"),
]

MODES = [
    ("reset", "rst_n low", "high", "mid-scale", "low", "low"),
    ("calibration", "reset released, or a wake while untrimmed; dark or steady light on in", "high for 16 cycles, then low",
     "searched: front end, then limiting amplifier", "low", "low until both searches end"),
    ("receive", "calibration or wake ended", "low", "held", "high", "high"),
    ("power-down", "pd high, iref off", "high", "held", "low", "held"),
    ("wake", "pd low for 16 cycles with trimmed high", "high for the 16 cycles", "held", "low, then high", "high"),
]


def read_values(run):
    found = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            found.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))
    if not found:
        raise ValueError(f"{run}: no values")
    return found


def limits():
    """The receiver's rows: the locked ones, then the project's own."""
    rows = []
    for name in ("receiver.limits.toml", "receiver.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return {spec["name"]: spec for spec in rows}


def worst(spec, entries):
    """The entry nearest its limit: the least against a min, the largest against a max, and
    the largest magnitude of a reported row, whose figure may be signed."""
    if "min" in spec and "max" in spec:
        centre = (spec["min"] + spec["max"]) / 2
        return max(entries, key=lambda entry: abs(entry[1] - centre))
    if "min" in spec:
        return min(entries, key=lambda entry: entry[1])
    if "max" in spec:
        return max(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: abs(entry[1]))


def number(value):
    return f"{value:.4g}"


def cell_text(text):
    """Text for a Markdown table cell, with its own bars escaped."""
    return text.replace("|", "\\|")


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])} {unit}".strip()
    if "min" in spec:
        return f"at least {number(spec['min'])} {unit}".strip()
    if "max" in spec:
        return f"at most {number(spec['max'])} {unit}".strip()
    return "reported"


def row_texts(name, spec, entries):
    """The typical and the worst-corner cells of one row."""
    typical = [entry for entry in entries if entry[0] == "tt"]
    corner_entries = [entry for entry in entries if entry[0] in CORNERS]
    typical_text = number(typical[0][1]) if typical else ""
    if len(entries) > 1 and name.startswith("eye_"):
        typical_text = ", ".join(number(entry[1]) for entry in entries if entry[0].startswith("tt "))
    chosen = worst(spec, entries if not corner_entries or name.startswith("eye_") else corner_entries)
    worst_text = f"{number(chosen[1])} ({chosen[0]})" if len(entries) > 1 else ""
    if len(entries) == 1 and not typical:
        typical_text = f"{number(entries[0][1])} ({entries[0][0]})"
    return typical_text, worst_text


def performance_table(values, specs):
    lines = ["| row | limit | tt | worst corner | from | stretch |", "|---|---|---|---|---|---|"]
    for name, spec in specs.items():
        entries = values.get(name)
        if not entries:
            raise ValueError(f"no value of row {name} in the run")
        typical_text, worst_text = row_texts(name, spec, entries)
        source = SOURCES.get(name, EXTRACTED)
        if name.startswith("limamp_"):
            source = LIMAMP_SOURCE
        elif name.startswith(CHAINED_ROWS):
            source = CHAINED_SOURCE
        lines.append(f"| {cell_text(spec['about'])} | {limit_text(spec)} | {typical_text} | {worst_text} | {source} | "
                     f"{'yes' if spec.get('stretch') else ''} |")
    return "\n".join(lines)


def leaf_specs(cell):
    """The rows of a leaf's configuration, its included limits file first."""
    config = tomllib.loads((ROOT / "signoff" / f"{cell}.toml").read_text())
    rows = tomllib.loads((ROOT / config["include"]).read_text()).get("spec", []) + config.get("spec", [])
    if not rows:
        raise ValueError(f"signoff/{cell}.toml: no rows")
    return rows


def leaf_table(root):
    """Each drawn leaf's own rows and area, from the run of its configuration."""
    lines = ["| cell | row | limit | tt | worst corner | verdict |", "|---|---|---|---|---|---|"]
    for cell in LEAVES:
        run = root / cell
        verdict = json.loads((run / "report.json").read_text())["verdict"]
        values = read_values(run)
        for spec in leaf_specs(cell):
            entries = values.get(spec["name"])
            if not entries:
                raise ValueError(f"no value of row {spec['name']} in the run of {cell}")
            typical_text, worst_text = row_texts(spec["name"], spec, entries)
            lines.append(f"| `{cell}` | {cell_text(spec['about'])} | {limit_text(spec)} | {typical_text} | {worst_text} | "
                         f"{verdict} |")
    return "\n".join(lines)


def plot_transimpedance(model_run, target):
    curves = json.loads((model_run / "model.json").read_text())["curves"]
    frequency, transimpedance = eye.read_waveform(model_run / "ac_tz.txt")
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    axis.semilogx(frequency, 20 * numpy.log10(transimpedance), label="transistors, extracted leaves")
    axis.semilogx(curves["frequency_hz"], 20 * numpy.log10(curves["tz_ohm"]), "--", label="model")
    axis.axhline(66, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_ylim(40, 80)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_noise(noise_run, model_run, target):
    curves = json.loads((model_run / "model.json").read_text())["curves"]
    frequency, density = eye.read_waveform(noise_run / "noise_density.txt")
    figure, axis = pyplot.subplots(figsize=(5, 3.2))
    axis.loglog(frequency, density * 1e12, label="transistors, extracted leaves")
    axis.loglog(curves["frequency_hz"], curves["noise_density_pa"], "--", label="model")
    axis.set_xlim(1e4, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_eye(run_folder, title, target):
    time, value = eye.read_waveform(run_folder / "eye_wave.txt")
    inside = (time >= stimulus.EYE_WINDOW[0]) & (time <= stimulus.EYE_WINDOW[1])
    folded = (time[inside] - stimulus.EYE_START) % (2 * prbs.UNIT_INTERVAL)
    figure, axis = pyplot.subplots(figsize=(4, 3))
    order = numpy.argsort(time[inside])
    breaks = numpy.nonzero(numpy.diff(folded[order]) < 0)[0] + 1
    for piece_time, piece_value in zip(numpy.split(folded[order], breaks),
                                       numpy.split(value[inside][order], breaks)):
        axis.plot(piece_time * 1e9, piece_value * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def model_table(model):
    figures = model["figures"]
    rows = [
        ("transimpedance at 20 MHz", f"{figures['tz_dbohm']:.2f} dBohm",
         f"{figures['transistor_tz_dbohm']:.2f} dBohm", f"{figures['tz_signed_error_pct']:+.1f} %"),
        ("-3 dB bandwidth", f"{figures['bw_mhz']:.0f} MHz", f"{figures['transistor_bw_mhz']:.0f} MHz",
         f"{figures['bw_signed_error_pct']:+.1f} %"),
        ("input resistance at 20 MHz", f"{figures['rin_ohm']:.1f} ohm", f"{figures['transistor_rin_ohm']:.1f} ohm",
         f"{100 * (figures['rin_ohm'] / figures['transistor_rin_ohm'] - 1):+.1f} %"),
        ("limiting amplifier gain at 20 MHz, the worse input common mode", f"{figures['limamp_gain_db']:.2f} dB",
         f"{figures['limamp_bench_gain_db']:.2f} dB", f"{figures['limamp_gain_db'] - figures['limamp_bench_gain_db']:+.2f} dB"),
        ("limiting amplifier bandwidth", f"{figures['limamp_bw_mhz']:.0f} MHz", f"{figures['limamp_bench_bw_mhz']:.0f} MHz",
         f"{100 * (figures['limamp_bw_mhz'] / figures['limamp_bench_bw_mhz'] - 1):+.1f} %"),
        ("limiting amplifier input capacitance, each side", f"{figures['limamp_cin_ff']:.1f} fF",
         f"{figures['limamp_bench_cin_ff']:.1f} fF",
         f"{100 * (figures['limamp_cin_ff'] / figures['limamp_bench_cin_ff'] - 1):+.1f} %"),
        ("limiting amplifier trim step at its input", f"{figures['limamp_step_mv']:.3f} mV",
         f"{figures['limamp_bench_step_mv']:.3f} mV",
         f"{100 * (figures['limamp_step_mv'] / figures['limamp_bench_step_mv'] - 1):+.1f} %"),
    ]
    lines = ["| figure at tt | model | transistors | difference |", "|---|---|---|---|"]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in rows]
    return "\n".join(lines)


def model_only_table(model):
    figures = model["figures"]
    rows = [
        ("booster gain at dc, M2 in triode (the paper's equation (6) with M2 saturated)",
         f"{figures['booster_gain']:.1f} ({figures['booster_gain_paper']:.1f})"),
        ("booster pole", f"{figures['booster_pole_mhz']:.2f} MHz"),
        ("zero of the active inductor, 1 / (2 pi R_G C_gs6)", f"{figures['output_zero_mhz']:.0f} MHz"),
        ("input-referred noise to 180 MHz", f"{figures['noise_na']:.0f} nA rms"),
        ("noise at the decision, 10 kHz to 3 GHz over the 20 MHz transimpedance", f"{figures['sigma_d_na']:.0f} nA rms"),
        ("input noise density at 20 MHz", f"{figures['noise_density_pa']:.1f} pA/rtHz"),
        ("offset before trim, mean and sigma", f"{figures['untrimmed_mean_mv']:.2f} mV, {figures['untrimmed_sigma_mv']:.1f} mV"),
        ("offset after trim, mean and sigma", f"{figures['trimmed_mean_mv']:.2f} mV, {figures['trimmed_sigma_mv']:.2f} mV"),
        ("comparator offset sigma, input pair", f"{figures['comparator_sigma_mv']:.2f} mV"),
        ("share of parts within 6 mV after trim", f"{figures['trim_yield_pct']:.4g} %"),
        ("residual offset of one part at three sigma", f"{figures['residual_3sigma_mv']:.2f} mV, {figures['residual_ua']:.2f} uA at the input"),
        ("inner eye of PRBS-7 over the swing at 20 MHz, wander of the average included", f"{figures['eye_factor']:.3f}"),
        ("input for a 1e-12 bit error ratio, residual at three sigma (at the mean)",
         f"{figures['sensitivity_uapp']:.2f} ({figures['sensitivity_mean_uapp']:.2f}) uA pp"),
        ("longest run of identical bits at 10 uA pp, 1e-12", f"{figures['longest_run_bits']:.0f} bits "
         f"({figures['average_ns']:.0f} ns average)"),
        ("output swing at 10 uA pp", f"{figures['swing_10ua_mv']:.1f} mV pp"),
        ("output swing at 500 uA pp", f"{figures['swing_500ua_mv']:.0f} mV pp"),
        ("`out` above `in` at a 500 uA peak, clamp included", f"{figures['headroom_500ua_mv']:.0f} mV"),
        ("limiting amplifier offset sigma at its input, untrimmed", f"{figures['limamp_sigma_mv']:.2f} mV"),
        ("limiting amplifier trim reach on either side of mid-code", f"{figures['limamp_range_sigmas']:.1f} sigma"),
    ]
    lines = ["| model figure at tt | value |", "|---|---|"]
    lines += [f"| {a} | {b} |" for a, b in rows]
    return "\n".join(lines)


def eye_swing(run, corner, current):
    text = (run / "spec" / "eye" / f"{corner}_ipp_{current}" / "run.log").read_text()
    for line in text.splitlines():
        if line.startswith("swing_mv = "):
            return float(line.split("=")[1])
    raise ValueError(f"no swing in the {corner} eye run at {current}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=pathlib.Path, default=pathlib.Path("build/signoff"),
                        help="the folder of the run of every configuration")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()

    try:
        run = arguments.signoff / "receiver"
        report = json.loads((run / "report.json").read_text())
        leaves = leaf_table(arguments.signoff)
        values = read_values(run)
        specs = limits()
        model = json.loads((run / "spec" / "model" / "tt" / "model.json").read_text())
        figures = ROOT / "doc" / "figures"
        plot_transimpedance(run / "spec" / "model" / "tt", figures / "transimpedance.png")
        plot_noise(run / "spec" / "noise" / "tt", run / "spec" / "model" / "tt", figures / "noise_density.png")
        plot_eye(run / "spec" / "eye" / "tt_ipp_1e-05", "10 uA pp, tt", figures / "eye_10ua.png")
        plot_eye(run / "spec" / "eye" / "tt_ipp_0.0005", "500 uA pp, tt", figures / "eye_500ua.png")
        swing_500 = eye_swing(run, "tt", "0.0005")
        swing_10 = eye_swing(run, "tt", "1e-05")
        text = render(arguments.name, report, leaves, values, specs, model, swing_10, swing_500)
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"datasheet: {error}")
    arguments.out.write_text(text)


def crossed_summary(path):
    """Misses of rows with a limit in the crossed-corner table."""
    limited = figures = misses = 0
    stretch = []
    lines = pathlib.Path(path).read_text().splitlines()
    header = next((line for line in lines if line.startswith("| figure |")), None)
    if header is None:
        raise ValueError(f"{path}: no table header")
    corners = [cell.strip() for cell in header.strip().strip("|").split("|")][4:]
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 5 or not cells[2].startswith(("at least", "at most")):
            continue
        if "(stretch)" in cells[2]:
            bound = float(cells[2].split()[2])
            values = [float(cell.split()[0]) for cell in cells[4:]]
            beyond = [(value, corner) for value, corner in zip(values, corners)
                      if (value > bound if cells[2].startswith("at most") else value < bound)]
            stretch += [f"{cells[1]} {value:g} at {corner}" for value, corner in beyond]
            continue
        limited += 1
        figures += len(cells) - 4
        misses += sum(cell.endswith("missed") for cell in cells[4:])
    if not limited:
        raise ValueError(f"{path}: no rows with a limit")
    return (f"`make crossed` runs the short benches once at seven crossed corners (sf and fs, hot and "
            f"cold, fast and slow process with the other supply, temperature or RC extreme). In its "
            f"table (`doc/crossed_corners.md`) the {limited} binding rows give {figures} figures, "
            f"of which {misses} miss. Stretch rows beyond their bound there: "
            f"{', '.join(stretch) if stretch else 'none'}.")


def trim_summary(path):
    text = pathlib.Path(path).read_text()
    found = {}
    for key, label in (("yield", "yield"), ("samples", "samples"),
                       ("largest", "largest trimmed offset"), ("before", "offset before trim, signed, mean / sigma")):
        match = re.search(rf"^\| {re.escape(label)} \| ([^|]+) \|", text, re.M)
        if not match:
            raise ValueError(f"{path}: no {label} in its summary")
        found[key] = match.group(1).strip()
    return (f"`make trim-yield` runs the calibration bench over {found['samples']} fixed-seed mismatch "
            f"samples at tt on the extracted leaves (`doc/trim_yield.md`). The yield against 6 mV is "
            f"{found['yield']}, the largest trimmed offset {found['largest']}, and the offset before the "
            f"trim has a mean and sigma of {found['before']}.")


def render(name, report, leaves, values, specs, model, swing_10, swing_500):
    area = values["core_area"][0][1]
    time_us = max(entry[1] for entry in values["calibration_time"])
    pins = "\n".join(f"| `{a}` | {b} | {c} |" for a, b, c in PINS)
    modes = "\n".join(f"| {' | '.join(cell_text(part) for part in mode)} |" for mode in MODES)
    down = max(entry[1] for entry in values["powerdown_current"] + values["powerdown_current_lit"])
    down_corners = max(entry[1] for entry in values["powerdown_current_corners"] + values["powerdown_current_lit_corners"])
    wake = max(entry[1] for entry in values["wake_time"])
    logic_pins = "\n".join(f"| `{a}` | {b} | {c} |" for a, b, c in LOGIC_PINS)
    figures = model["figures"]
    crossed = crossed_summary(ROOT / "doc" / "crossed_corners.md")
    trim = trim_summary(ROOT / "doc" / "trim_yield.md")
    compression_model = figures["swing_500ua_mv"] / (50 * figures["swing_10ua_mv"])
    compression_eye = swing_500 / (50 * swing_10)
    drawn = ", ".join(f"`{cell}`" for cell in LEAVES)
    return f"""<!-- generated by tools/datasheet.py (make datasheet) from {name}; do not edit -->
# lilac-lumen datasheet

lilac-lumen is a 250 Mb/s photodiode receiver front end in SKY130. A regulated-cascode
input with a cascoded-inverter booster and an NMOS active-inductor load turns the current
of a 500 fF photodiode into a voltage, a resistor-loaded post-amplifier compares it with
its own 200 ns average, and source followers drive 100 fF per side. A 6-bit trim DAC with a
steered half unit cancels the output offset at start-up. Two successive-approximation searches
set it, the second with the comparator's inputs crossed, and the mean of the two codes is held,
so that the comparator's own offset drops out. A limiting amplifier of four resistor-loaded
PMOS stages with its own 7-bit trim turns the front end's output into the logic-level `data`,
and `pd` switches the whole receiver off.

Every figure here comes from {name}, unless a section names another run. The last
line of that run was `SIGNOFF {report['verdict']}` for `signoff/receiver.toml`, and the
verdict of each drawn leaf's own configuration is in its table below. Each figure is marked by
where it comes from: the extracted leaves (every leaf cell from its layout, extracted by Magic
with capacitance only, and joined by estimated wire loads), the model, or the logic's own tools.

## Pins

| pin | kind | use |
|---|---|---|
{pins}

The calibration logic sits beside the receiver and is clocked by the host:

| pin | direction | use |
|---|---|---|
{logic_pins}

## Modes

| mode | entered by | `settle` | codes | `done` | `trimmed` |
|---|---|---|---|---|---|
{modes}

After reset the logic waits until `pd` has been low for the 16 settle cycles, then runs the
front-end searches and the limiting amplifier's search, which takes each of its 7 steps from
the majority of 15 samples of `data` one clock apart. `done` rises 159 clock cycles (6.36 us)
after reset is released. Both searches need a dark or steadily lit input. In power-down the host turns
`iref` off, the bias lines are pulled off, `gate5` and the top of R_G go to vss and an NMOS
shunts `in` to vss, so that a lit photodiode draws its current from vss and not through M5
and M6. The codes and the `trimmed` flag are held. The supply current in power-down is at most
{down:.3f} uA at tt, dark or with 500 uA of steady light, and at most {down_corners:.3f} uA at any
corner. Waking with `trimmed` set runs the settle phase alone, and `data` is free of errors
at most {wake:.2f} us after `pd` falls, with 10 uA PRBS-7 on the line. `pd` rising during a
search clears `trimmed`, so the next wake runs the whole calibration.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 105 C |
| bias reference | 10 uA into `iref` |
| photodiode | 500 fF, 50 ohm in series |
| load | the limiting amplifier on `outp` and `outn`; the specification's rows take 100 fF per side, which stands for it and its wiring |
| calibration clock | 25 MHz |

The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 105 C) and
ff_cold (1.89 V, -40 C), with resistors and capacitors high at the slow corners and low at
the fast one. Mismatch rows use fixed seeds at tt.

## Performance

{performance_table(values, specs)}

The front end's trim takes {time_us:.2f} us from reset release to its held code, and both
searches 6.36 us. The drawn core is {area:.0f} um2.

## Drawn leaves

Every leaf cell is drawn in Magic from the kit's device generators and has a configuration of
its own, which runs DRC, LVS and extraction and holds the leaf alone to its rows at the four
corners (the mismatch rows at tt).

{leaves}

## Model

The model (`model/`) takes its parameters from block runs at the corner (operating points,
small-signal parameters and capacitances of every leaf's schematic under its own name, wiring
capacitance from the extracted leaves, and the drain noise of each device alone at its own
bias) and is set against the transistors' own ac run in the same bench.

{model_table(model)}

{model_only_table(model)}

The eye bench at tt swings {swing_10:.1f} mV pp at 10 uA and {swing_500:.0f} mV pp at
500 uA between the extremes of its window, the wander of the average included, against the model's
{figures['swing_10ua_mv']:.1f} and {figures['swing_500ua_mv']:.0f} mV between settled levels.
At 500 uA the post-amplifier pair is driven well past its linear range, so the swing is set
by its tail current. The compression, the 500 uA swing over 50 times the 10 uA one, is
{compression_model:.3f} in the model and {compression_eye:.3f} in the eye bench.

## Curves

![transimpedance against frequency, tt](figures/transimpedance.png)
![input noise density, tt](figures/noise_density.png)

![eye at 10 uA pp, tt](figures/eye_10ua.png)
![eye at 500 uA pp, tt](figures/eye_500ua.png)

![input resistance against width](figures/rin_sweep.png)

The input resistance against booster width is in `doc/rin_sweep.md` (make rin-sweep).

## Crossed corners and trim yield

{crossed}

{trim}

![layout of the drawn leaves](figures/leaves_layout.png)

The drawn leaves at one scale, from the left: {drawn}.
"""


if __name__ == "__main__":
    main()
