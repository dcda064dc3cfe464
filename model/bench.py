"""The model bench: block runs at one corner, the model built on them, and its figures.

Run by signoff as a command bench (python3 -m model.bench) from the project's root,
with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP set.
"""

import json
import math
import pathlib
import sys

import numpy

from model import blocks, compression, limamp, link, noise, offset, receiver

BIT_ERROR_RATIO = 1e-12
OFFSET_LIMIT = 6e-3
RUN_CURRENT = 10e-6
PEAK_CURRENT = 500e-6
TRANSISTOR_FIGURES = ("tz_dbohm", "bw_mhz", "rin_ohm", "trim_step_mv")


def transistor_ac(header, netlist, folder):
    """The ac bench itself, on the same netlists, for the model to be compared with."""
    text = blocks.bench_deck("ac", header, netlist)
    return blocks.read_figures(blocks.run_ngspice(text, folder, "transistors"), TRANSISTOR_FIGURES)


def limamp_bench(header, netlist, folder):
    """The limiting amplifier's block bench itself, for its model to be compared with."""
    text = blocks.bench_deck("limamp", header, netlist)
    return blocks.read_figures(blocks.run_ngspice(text, folder, "limamp_bench"), limamp.BENCH_FIGURES)


def limamp_model(header, netlist, folder):
    """The model at both ends of the input common mode, the worse of each figure."""
    built = []
    for common_mode in limamp.COMMON_MODES:
        figures = blocks.read_figures(
            blocks.run_ngspice(limamp.operating_point_deck(header, netlist, common_mode), folder,
                               f"limamp_{common_mode * 1e3:.0f}mv"),
            limamp.probes())
        built.append(limamp.from_figures(figures))
    return {
        "gain_db": min(amplifier.gain_db() for amplifier in built),
        "bw_mhz": min(amplifier.bandwidth_hz() for amplifier in built) / 1e6,
        "cin_ff": max(amplifier.c_in for amplifier in built) * 1e15,
        "step_mv": max(amplifier.step for amplifier in built) * 1e3,
        "sigma_mv": max(amplifier.sigma for amplifier in built) * 1e3,
        "range_sigmas": min(amplifier.range_sigmas() for amplifier in built),
    }


def large_signal(figures, chain, temperature):
    def fit(name, source):
        device = blocks.device(figures, name)
        return compression.Ekv.fit(device.id, device.gm, device.gmb, device.vgs, device.vth, source,
                                   temperature)

    pair = blocks.device(figures, "pair")
    return compression.LargeSignal(
        m5=fit("m5", figures["v_in"]),
        m6=fit("m6", figures["v_out"]),
        clamp=fit("clamp", figures["v_out"]),
        pair=fit("pair", figures["v_out"] - pair.vgs),
        vdd=figures["v_vdd"],
        v_in=figures["v_in"],
        sink=blocks.device(figures, "sink").id,
        bleed=blocks.device(figures, "bleed").id,
        tail=blocks.device(figures, "tail").id,
        r_load=chain.postamp.r_out,
        buffer_gain=abs(chain.buffer.gain(0.0)),
    )


def offsets(figures, chain, step):
    def sigma(name):
        path, model = blocks.DEVICES[name]
        return offset.threshold_sigma(model, *blocks.device_size(path))

    load_width, load_length, load_copies = blocks.device_size(blocks.RESISTORS["r_load"])
    pair = blocks.device(figures, "pair")
    follower = blocks.device(figures, "follower")
    follower_sink = blocks.device(figures, "follower_sink")
    return offset.Offset(
        sigma_pair=math.sqrt(2) * sigma("pair"),
        sigma_load=math.sqrt(2) * offset.resistor_sigma(load_width, load_length, load_copies),
        sigma_follower=math.sqrt(2) * sigma("follower"),
        sigma_sink=math.sqrt(2) * sigma("follower_sink"),
        postamp_gain=pair.gm * chain.postamp.r_out,
        load_drop=figures["v_vdd"] - figures["v_pa"],
        buffer_gain=abs(chain.buffer.gain(0.0)),
        sink_over_follower=follower_sink.gm / follower.gm,
        step=step,
        sigma_comparator=math.sqrt(2) * sigma("comparator_input"),
    )


def main():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(blocks.environment("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(blocks.environment("SIGNOFF_NETLIST")).resolve()
    temperature = float(blocks.environment("SIGNOFF_TEMP"))
    folder.mkdir(parents=True, exist_ok=True)

    # block runs
    figures = blocks.read_figures(
        blocks.run_ngspice(blocks.operating_point_deck(header, netlist, folder), folder, "blocks"),
        blocks.probes())
    noise_figures = blocks.read_figures(
        blocks.run_ngspice(blocks.device_noise_deck(header, figures), folder, "device_noise"),
        blocks.noise_names())
    transistors = transistor_ac(header, netlist, folder)
    chain = receiver.from_blocks(figures, blocks.drawn_wiring(netlist, blocks.ROOT / "cells/receiver.spice"),
                                 blocks.wire_loads(blocks.ROOT / "cells/receiver.spice"), noise_figures)

    # small signal
    transimpedance = chain.midband_ohm()
    bandwidth = chain.bandwidth_hz()
    tz_dbohm = 20 * math.log10(transimpedance)
    bw_mhz = bandwidth / 1e6
    tz_error = 100 * (10 ** ((tz_dbohm - transistors["tz_dbohm"]) / 20) - 1)
    bw_error = 100 * (bw_mhz / transistors["bw_mhz"] - 1)

    # noise at 180 MHz and at the decision
    noise_total, contributions = noise.integrated(chain, temperature)
    sigma_d, decision_contributions = noise.integrated(chain, temperature, noise.DECISION_STOP_HZ)

    # trim residual of one part, at the output and referred to the input
    trim = offsets(figures, chain, transistors["trim_step_mv"] * 1e-3)
    residual = trim.residual_bound()
    residual_input = residual / transimpedance
    mean_input = trim.trimmed_mean() / transimpedance

    # the link
    eye = link.eye_factor(chain.transimpedance)
    swing = large_signal(figures, chain, temperature)
    time_constant = chain.postamp.r_avg * chain.postamp.c_avg

    results = {
        "tz_dbohm": tz_dbohm,
        "bw_mhz": bw_mhz,
        "tz_error_pct": abs(tz_error),
        "bw_error_pct": abs(bw_error),
        "tz_signed_error_pct": tz_error,
        "bw_signed_error_pct": bw_error,
        "rin_ohm": chain.input_resistance(),
        "rin_dc_ohm": chain.rgc.input_resistance_dc(),
        "rin_paper_ohm": chain.rgc.input_resistance_paper(),
        "booster_gain": chain.rgc.booster_gain(),
        "booster_gain_paper": chain.rgc.booster_gain_paper(),
        "booster_pole_mhz": chain.rgc.booster_pole_hz() / 1e6,
        "output_zero_mhz": chain.rgc.output_zero_hz() / 1e6,
        "noise_na": noise_total * 1e9,
        "sigma_d_na": sigma_d * 1e9,
        "noise_density_pa": noise.input_density(chain, temperature) * 1e12,
        "untrimmed_mean_mv": trim.untrimmed_mean() * 1e3,
        "untrimmed_sigma_mv": trim.untrimmed_sigma() * 1e3,
        "trimmed_mean_mv": trim.trimmed_mean() * 1e3,
        "trimmed_sigma_mv": trim.trimmed_sigma() * 1e3,
        "residual_3sigma_mv": residual * 1e3,
        "residual_ua": residual_input * 1e6,
        "comparator_sigma_mv": trim.sigma_comparator * 1e3,
        "trim_yield_pct": 100 * trim.trim_yield(OFFSET_LIMIT),
        "eye_factor": eye,
        "sensitivity_uapp": link.sensitivity(sigma_d, residual_input, BIT_ERROR_RATIO, eye) * 1e6,
        "sensitivity_mean_uapp": link.sensitivity(sigma_d, mean_input, BIT_ERROR_RATIO, eye) * 1e6,
        "longest_run_bits": link.longest_run(RUN_CURRENT, sigma_d, residual_input, time_constant,
                                             BIT_ERROR_RATIO),
        "average_ns": time_constant * 1e9,
        "swing_10ua_mv": swing.output_swing(RUN_CURRENT) * 1e3,
        "swing_500ua_mv": swing.output_swing(PEAK_CURRENT) * 1e3,
        "headroom_500ua_mv": swing.headroom(PEAK_CURRENT) * 1e3,
    }
    for name, value in transistors.items():
        results[f"transistor_{name}"] = value

    # the limiting amplifier, against its own block bench
    amplifier = limamp_model(header, netlist, folder)
    bench = limamp_bench(header, netlist, folder)
    for name, value in amplifier.items():
        results[f"limamp_{name}"] = value
    for name in ("gain_db", "bw_mhz", "cin_ff", "step_mv"):
        results[f"limamp_bench_{name}"] = bench[name]
    results["limamp_gain_error_pct"] = abs(100 * (10 ** ((amplifier["gain_db"] - bench["gain_db"]) / 20) - 1))
    results["limamp_bw_error_pct"] = abs(100 * (amplifier["bw_mhz"] / bench["bw_mhz"] - 1))

    # curves for the datasheet
    frequency = numpy.logspace(5, 9.5, 181)
    curves = {
        "frequency_hz": frequency.tolist(),
        "tz_ohm": numpy.abs(chain.transimpedance(frequency)).tolist(),
        "noise_density_pa": [noise.input_density(chain, temperature, f) * 1e12 for f in frequency],
        "noise_contributions_na": {name: value * 1e9 for name, value in contributions.items()},
        "decision_contributions_na": {name: value * 1e9 for name, value in decision_contributions.items()},
    }
    (folder / "model.json").write_text(json.dumps({"figures": results, "curves": curves}, indent=1))

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, ValueError, KeyError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
