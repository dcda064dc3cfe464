"""Large-signal path at a strong photocurrent: the RGC with M6 and its clamp, then the pair.

Each device follows the EKV interpolation, I = I_spec ln^2(1 + exp((V_GS - V_th) / (2 n U_T))),
with n and I_spec fitted to its current and gm at the dark operating point. A source that
moves shifts the threshold by gmb/gm per volt.
"""

import dataclasses
import math

from scipy import optimize

BOLTZMANN_OVER_Q = 8.617333e-5


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (temperature + 273.15)


@dataclasses.dataclass
class Ekv:
    i_spec: float
    slope: float       # n
    threshold: float   # V_th at the dark point
    body: float        # dV_th / dV_SB
    source: float      # source voltage at the dark point
    u_t: float

    @classmethod
    def fit(cls, current, gm, gmb, vgs, vth, source, temperature):
        """n and I_spec that give this current and gm at this overdrive."""
        u_t = thermal_voltage(temperature)
        overdrive = vgs - vth
        target = gm * u_t / current

        def ratio(slope):
            x = overdrive / (2 * slope * u_t)
            forward = math.log1p(math.exp(x))
            return math.exp(x) / ((1 + math.exp(x)) * forward * slope) - target

        slope = optimize.brentq(ratio, 1.0001, 4.0)
        x = overdrive / (2 * slope * u_t)
        i_spec = current / math.log1p(math.exp(x)) ** 2
        return cls(i_spec=i_spec, slope=slope, threshold=vth, body=gmb / gm, source=source, u_t=u_t)

    def current(self, vgs, source):
        threshold = self.threshold + self.body * (source - self.source)
        x = (vgs - threshold) / (2 * self.slope * self.u_t)
        return self.i_spec * math.log1p(math.exp(min(x, 600.0))) ** 2

    def vgs(self, current, source):
        """Gate-source voltage that carries this current."""
        threshold = self.threshold + self.body * (source - self.source)
        root = math.sqrt(current / self.i_spec)
        return threshold + 2 * self.slope * self.u_t * math.log(math.expm1(root))


@dataclasses.dataclass
class LargeSignal:
    m5: Ekv
    m6: Ekv
    clamp: Ekv
    pair: Ekv
    vdd: float
    v_in: float          # held by the booster
    sink: float          # sink current
    bleed: float         # bleed current
    tail: float          # post-amplifier tail current
    r_load: float
    buffer_gain: float

    def rgc_out(self, photocurrent):
        """`out` with this photocurrent drawn from `in`; the booster holds `in`."""
        gate5 = self.v_in + self.m5.vgs(self.sink + photocurrent, self.v_in)
        needed = self.sink + photocurrent - self.bleed

        def balance(out):
            return (self.m6.current(self.vdd - out, out) + self.clamp.current(gate5 - out, out) - needed)

        return optimize.brentq(balance, self.v_in - 0.5, self.vdd - 0.05)

    def pair_difference(self, plus, minus):
        """Drain current difference of the pair for gate voltages plus and minus."""
        def balance(tail_node):
            return (self.pair.current(plus - tail_node, tail_node)
                    + self.pair.current(minus - tail_node, tail_node) - self.tail)

        tail_node = optimize.brentq(balance, -1.0, max(plus, minus))
        return (self.pair.current(plus - tail_node, tail_node)
                - self.pair.current(minus - tail_node, tail_node))

    def output_swing(self, photocurrent):
        """Peak-to-peak differential output for a balanced pattern between dark and this current."""
        dark, lit = self.rgc_out(0.0), self.rgc_out(photocurrent)
        average = (dark + lit) / 2
        high = self.pair_difference(dark, average)
        low = self.pair_difference(lit, average)
        return self.buffer_gain * self.r_load * (high - low)

    def headroom(self, photocurrent):
        """`out` above `in` at this photocurrent."""
        return self.rgc_out(photocurrent) - self.v_in
