"""The receiver's small-signal chain: photodiode, RGC, post-amplifier and buffer."""

import dataclasses
import math

import numpy
from scipy import optimize

from model import blocks
from model.rgc import Rgc, parallel

PHOTODIODE_C = 500e-15
PHOTODIODE_R = 50.0
OUTPUT_LOAD = 100e-15
MIDBAND_HZ = 20e6


@dataclasses.dataclass
class PostAmplifier:
    """Resistor-loaded pair driven on one side, its other side the RC average of the same input."""

    gm: float
    r_load: float
    r_out: float
    c_out: float
    r_avg: float
    c_avg: float

    # from the reference input alone, inverted
    def reference_gain(self, s):
        return -self.gm * self.r_out / (1.0 + s * self.r_out * self.c_out)

    def gain(self, s):
        average = 1.0 / (1.0 + s * self.r_avg * self.c_avg)
        return self.gm * self.r_out / (1.0 + s * self.r_out * self.c_out) * (1.0 - average)

    def pole_hz(self):
        return 1.0 / (2 * math.pi * self.r_out * self.c_out)


@dataclasses.dataclass
class Buffer:
    """NMOS source follower into its sink, the comparator and the next stage."""

    gm: float
    gmb: float
    g_out: float
    c_gs: float
    c_out: float
    sink_gm: float

    def gain(self, s):
        return (self.gm + s * self.c_gs) / (self.gm + self.gmb + self.g_out + s * (self.c_gs + self.c_out))

    def pole_hz(self):
        return (self.gm + self.gmb + self.g_out) / (2 * math.pi * (self.c_gs + self.c_out))


@dataclasses.dataclass
class Bias:
    """The core's sink and bleed, for noise."""

    sink_gm: float
    sink_gmb: float
    r_deg: float
    vcp_diode_r: float  # 1/gm of the vcp diode
    vcp_top_r: float    # on-resistance of the triode device above it
    vcp_filter_r: float  # RC filter between the vcp line and M4
    vcp_filter_c: float

    def vcp_filter(self, frequency):
        """|gain|^2 of the filter from the vcp stack to the M4 gate, the stack's own resistance included."""
        resistance = self.vcp_diode_r + self.vcp_top_r + self.vcp_filter_r
        return 1.0 / (1.0 + (2 * math.pi * frequency * resistance * self.vcp_filter_c) ** 2)


@dataclasses.dataclass
class Receiver:
    rgc: Rgc
    postamp: PostAmplifier
    buffer: Buffer
    bias: Bias
    noise: dict        # device: (thermal A^2/Hz, flicker A^2)
    photodiode_c: float = PHOTODIODE_C
    photodiode_r: float = PHOTODIODE_R

    def drain_noise(self, device, frequency):
        thermal, flicker = self.noise[device]
        return thermal + flicker / frequency

    def rgc_transimpedance(self, s):
        return self.rgc.nodal(s, self.photodiode_c, self.photodiode_r)[3]

    def transimpedance(self, frequency):
        frequencies = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        values = numpy.array([
            self.rgc_transimpedance(s) * self.postamp.gain(s) * self.buffer.gain(s)
            for s in 2j * math.pi * frequencies
        ])
        return values if numpy.ndim(frequency) else values[0]

    def midband_ohm(self):
        return abs(self.transimpedance(MIDBAND_HZ))

    def bandwidth_hz(self):
        """Upper -3 dB frequency against the mid-band figure, the last fall as the ac bench reads it."""
        target = self.midband_ohm() / math.sqrt(2)
        grid = numpy.logspace(math.log10(MIDBAND_HZ), 10.5, 600)
        magnitude = numpy.abs(self.transimpedance(grid))
        crossings = [i for i in range(1, len(grid)) if magnitude[i - 1] >= target > magnitude[i]]
        if not crossings:
            raise ValueError("the transimpedance never falls through -3 dB below 30 GHz")
        index = crossings[-1]
        return optimize.brentq(
            lambda f: abs(self.transimpedance(f)) - target, grid[index - 1], grid[index]
        )

    def input_resistance(self, frequency=MIDBAND_HZ):
        return abs(self.rgc.input_impedance(2j * math.pi * frequency))


def from_blocks(figures, wiring, loads, noise_figures=None):
    """Builds the chain from the operating point, the drawn cells' extracted wiring and the wire loads.

    figures: block-run figures (model.blocks.probes names); wiring: extracted capacitance by
    receiver net (model.blocks.drawn_wiring); loads: the estimated wire loads of receiver.spice by net.
    """
    device = {name: blocks.device(figures, name) for name in blocks.DEVICES}
    m1, m2, m3, m4, m5, m6 = (device[f"m{index}"] for index in range(1, 7))
    clamp, sink, bleed = device["clamp"], device["sink"], device["bleed"]
    pair, follower, follower_sink = device["pair"], device["follower"], device["follower_sink"]
    comparator = device["comparator_input"]

    def resistance(name):
        return figures[f"{name}.r_head"] + figures[f"{name}.r_body"]

    # the power-down switch at R_G's top conducts in series with it
    r_g = resistance("r_g") + 1.0 / device["rg_top_switch"].gds
    r_load = resistance("r_load")
    r_avg = resistance("r_avg")

    dac_c = sum(figures[f"dac{bit}.capbd"] + figures[f"dac{bit}.cgdo"] for bit in range(6))

    # buffer: follower into sink, comparator input pair and the next stage
    buffer_load = (OUTPUT_LOAD + loads.get("outp", 0.0) + wiring.get("outp", 0.0)
                   + follower.c_sb + follower_sink.c_db + follower_sink.c_gd + comparator.c_gg)
    buffer = Buffer(
        gm=follower.gm, gmb=follower.gmb, g_out=follower.gds + follower_sink.gds,
        c_gs=follower.c_gs, c_out=buffer_load, sink_gm=follower_sink.gm,
    )
    buffer_gain = abs(buffer.gain(0.0))

    # post-amplifier output node
    r_out = parallel(r_load, 1.0 / pair.gds)
    c_pa = (pair.c_db + pair.c_gd + figures["r_load.c_end0"] + loads.get("pa_p", 0.0) + wiring.get("pa_p", 0.0)
            + dac_c + device["band_cap"].c_gg + follower.c_gd + follower.c_gb
            + follower.c_gs * (1.0 - buffer_gain))
    postamp = PostAmplifier(gm=pair.gm, r_load=r_load, r_out=r_out, c_out=c_pa,
                            r_avg=r_avg, c_avg=figures["c_avg"])
    postamp_gain = pair.gm * r_out

    # `out`: M5's drain, M6's and the clamp's sources, the bleed, the pair's gate and R_avg
    c_out = (m5.c_db + m6.c_sb + clamp.c_sb + bleed.c_db + bleed.c_gd
             + pair.c_gd * (1.0 + postamp_gain / 2) + pair.c_gs / 2 + pair.c_gb
             + figures["r_avg.c_end1"] + loads.get("rgc_out", 0.0) + wiring.get("rgc_out", 0.0))
    shunt = device["shunt"]
    c_in = (m5.c_sb + m5.c_gb + m1.c_gg + m2.c_gg + sink.c_db + sink.c_gd
            + shunt.c_db + shunt.c_gd + loads.get("in", 0.0) + wiring.get("in", 0.0))
    c_boost = (figures["c_boost"] + m3.c_db + m3.c_gd + m4.c_db + m4.c_gd + clamp.c_gd + clamp.c_gb
               + wiring.get("boost", 0.0) + wiring.get("gate5", 0.0) + loads.get("gate5", 0.0))
    c_gate6 = m6.c_gd + m6.c_gb + figures["r_g.c_end0"] + wiring.get("xrgc.gate6", 0.0)

    rgc = Rgc(
        gm1=m1.gm, gm2=m2.gm, gm3=m3.gm, gm4=m4.gm, gm5=m5.gm, gm6=m6.gm,
        gmb5=m5.gmb, gmb6=m6.gmb,
        ro1=1 / m1.gds, ro2=1 / m2.gds, ro3=1 / m3.gds, ro4=1 / m4.gds, ro5=1 / m5.gds, ro6=1 / m6.gds,
        r_s=1 / sink.gds,
        r_g=r_g,
        r_load=parallel(1 / bleed.gds, r_avg, 1 / max(clamp.gm + clamp.gmb + clamp.gds, 1e-12)),
        c_in_ground=c_in, c_out=c_out, c_boost_ground=c_boost,
        c_gs5=m5.c_gs, c_gd5=m5.c_gd, c_gs_clamp=clamp.c_gs, c_gs6=m6.c_gs, c_gate6=c_gate6,
    )
    bias = Bias(sink_gm=sink.gm, sink_gmb=sink.gmb, r_deg=figures["v_sink_source"] / sink.id,
                vcp_diode_r=1.0 / device["vcp_diode"].gm, vcp_top_r=1.0 / device["vcp_top"].gds,
                vcp_filter_r=resistance("r_vcp"), vcp_filter_c=figures["c_vcp"])
    noise = ({name: blocks.device_noise(noise_figures, name) for name in blocks.NOISE_DEVICES}
             if noise_figures is not None else {})
    return Receiver(rgc=rgc, postamp=postamp, buffer=buffer, bias=bias, noise=noise)
