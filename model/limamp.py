"""The limiting amplifier: gain, band, input capacitance, offset and trim from its operating point.

Each stage is a PMOS pair on resistor loads to vss, so one side of stage i has the gain
gm_i (R_i || 1/gds_i) and one pole on the capacitance of its output node: the pair's drain,
the next pair's gate (its gate-drain part multiplied by that stage's gain), and the load
resistor's own share.
"""

import dataclasses
import math

import numpy

from model import blocks, offset

STAGES = 4
PAIR_MODEL = "pfet_01v8"
DAC_BITS = 7
BENCH_FIGURES = ("gain_db", "bw_mhz", "cin_ff", "offset_mv", "step_mv")

# the front end's output common mode spans these over the corners
COMMON_MODES = (0.40, 0.55)


def probe(instance, parameter, model=PAIR_MODEL):
    return f"@m.xlim.{instance}.msky130_fd_pr__{model}[{parameter}]"


def probes():
    found = {}
    for stage in range(1, STAGES + 1):
        for parameter in blocks.DEVICE_PARAMETERS:
            found[f"stage{stage}.{parameter}"] = probe(f"xmp{stage}", parameter)
    for parameter in blocks.DEVICE_PARAMETERS:
        found[f"converter.{parameter}"] = probe("xmcd", parameter)
    found["unit.id"] = probe("xmu0_0", "id")
    for stage in range(1, STAGES + 1):
        base = f"xlim.xrlp{stage}.x0"
        found[f"load{stage}.r"] = f"@r.{base}.rhead[resistance] + @r.{base}.rbody[resistance]"
        # every load's r1 end is on its stage's output
        found[f"load{stage}.c_out"] = f"@c.{base}.xc1.c0[capacitance]"
    found["tap.r"] = "@r.xlim.xrtp1.x0.rhead[resistance] + @r.xlim.xrtp1.x0.rbody[resistance]"
    return found


def operating_point_deck(header, netlist, common_mode):
    """The limiting amplifier alone at mid-code, its inputs at one common mode."""
    lines = [
        "* model parameters: limiting amplifier at its operating point",
        f".include {header}",
        f".include {netlist}",
        "xlim vdd vss inp inn ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 ltrim6 pd pbias data limamp",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "ipbias pbias vss 10u",
        "xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vinp inp vss {common_mode:g}",
        f"vinn inn vss {common_mode:g}",
        *(f"vlt{bit} ltrim{bit} vss 0" for bit in range(DAC_BITS - 1)),
        f"vlt{DAC_BITS - 1} ltrim{DAC_BITS - 1} vss {{vdd}}",
        "vpd pd vss 0",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += blocks.echo_lines(probes())
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Limamp:
    gm: list            # of each stage's pair device, S
    r_out: list         # load in parallel with the device's output resistance, ohm
    c_out: list         # on each stage's output node, F
    c_in: float         # per input side, F
    step: float         # one trim code referred to the input, V
    sigma: float        # input offset of the untrimmed amplifier, one sigma, V

    def stage_gain(self, stage):
        return self.gm[stage] * self.r_out[stage]

    def gain(self, frequency=0.0):
        response = numpy.ones_like(numpy.asarray(frequency, dtype=float), dtype=complex)
        for stage in range(len(self.gm)):
            pole = 1.0 / (2 * math.pi * self.r_out[stage] * self.c_out[stage])
            response = response * self.stage_gain(stage) / (1 + 1j * numpy.asarray(frequency) / pole)
        return response

    def gain_db(self, frequency=20e6):
        return 20 * math.log10(abs(self.gain(frequency)))

    def bandwidth_hz(self):
        level = abs(self.gain(0.0)) / math.sqrt(2)
        low, high = 1e6, 1e11
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.gain(middle)) > level:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def range_sigmas(self):
        """Reach of the trim on either side of mid-code, in sigmas of the input offset."""
        return 2 ** (DAC_BITS - 1) * self.step / self.sigma


def from_figures(figures):
    devices = [blocks.device(figures, f"stage{stage}") for stage in range(1, STAGES + 1)]
    converter = blocks.device(figures, "converter")
    loads = [figures[f"load{stage}.r"] for stage in range(1, STAGES + 1)]
    loads[0] += figures["tap.r"]
    r_out = [1.0 / (1.0 / load + device.gds) for load, device in zip(loads, devices)]
    gains = [device.gm * r for device, r in zip(devices, r_out)]

    c_out = []
    for stage, device in enumerate(devices):
        if stage + 1 < STAGES:
            following, gain = devices[stage + 1], gains[stage + 1]
        else:
            # the converter's pair switches its own output, so its gate-drain part is taken twice
            following, gain = converter, 1.0
        c_out.append(device.c_db + device.c_gd + following.c_gs + following.c_gb
                     + following.c_gd * (1 + gain) + figures[f"load{stage + 1}.c_out"])
    first = devices[0]
    c_in = first.c_gs + first.c_gb + first.c_gd * (1 + gains[0])

    # a bit steers its units from one side's tap to the other's, so one unit moves the
    # difference by twice its drop across the lower part of the load
    tap, upper, drain = figures["tap.r"], figures["load1.r"], 1.0 / devices[0].gds
    step = 2 * abs(figures["unit.id"]) * tap * drain / (tap + upper + drain) / gains[0]

    width, length, copies = blocks.device_size("xlimamp.xmp1")
    pair = math.sqrt(2) * offset.threshold_sigma(PAIR_MODEL, width, length, copies)
    load_width, load_length, _ = blocks.device_size("xlimamp.xrlp1.x0")
    tap_width, tap_length, _ = blocks.device_size("xlimamp.xrtp1.x0")
    load_sigma = math.sqrt(2) * offset.resistor_sigma(load_width, load_length + tap_length)
    # a load mismatch moves the output by dR/R of the drop, referred through gm R
    load = load_sigma * abs(first.id) / first.gm
    second_width, second_length, second_copies = blocks.device_size("xlimamp.xmp2")
    second = math.sqrt(2) * offset.threshold_sigma(PAIR_MODEL, second_width, second_length, second_copies)
    sigma = math.sqrt(pair ** 2 + load ** 2 + (second / gains[0]) ** 2)
    return Limamp(gm=[device.gm for device in devices], r_out=r_out, c_out=c_out, c_in=c_in,
                  step=step, sigma=sigma)
