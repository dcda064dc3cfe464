"""Regulated-cascode input stage with the cascoded-inverter booster and active-inductor load.

The paper's forms (sections 2 and 3 of "Investigation of a cascoded inverter as the
booster of a regulated cascode structure in 90 nm CMOS for a low-power 10 Gb/s optical
communication receiver", equations 5 to 17) are kept beside the forms that this design
needs: M2 works in triode, M5 and M6 carry body effect, R_G replaces the paper's ro7,
and R_avg and the bleed load the output.
"""

import dataclasses
import math

import numpy


PD, IN, BOOST, OUT, GATE6 = range(5)


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


@dataclasses.dataclass
class Rgc:
    """Small-signal parameters of the core at one operating point (S, ohm, F)."""

    gm1: float
    gm2: float
    gm3: float
    gm4: float
    gm5: float
    gm6: float
    gmb5: float
    gmb6: float
    ro1: float
    ro2: float
    ro3: float
    ro4: float
    ro5: float
    ro6: float
    r_s: float        # resistance from `in` to ground (sink)
    r_g: float        # gate resistor of M6
    r_load: float     # bleed, R_avg and the clamp in parallel at `out`
    c_in_ground: float     # at `in` to ground, photodiode and C_gs5 apart
    c_out: float           # at `out` to ground
    c_boost_ground: float  # booster output to ground, compensation capacitor included
    c_gs5: float
    c_gd5: float
    c_gs_clamp: float
    c_gs6: float
    c_gate6: float         # gate node of M6 to ground

    # the paper's node capacitances, bridging capacitors counted to ground
    @property
    def c_in(self):
        return self.c_in_ground + self.c_gs5

    @property
    def c_boost(self):
        return self.c_boost_ground + self.c_gs5 + self.c_gd5 + self.c_gs_clamp

    # paper, equation (6): M2 saturated
    def booster_gain_paper(self):
        return (self.gm1 + self.gm2) * parallel(self.gm3 * self.ro3 * self.ro1, self.gm4 * self.ro4 * self.ro2)

    # M2 in triode: ro2 is its on-resistance, and it degenerates M4
    def booster_resistance(self):
        r_nmos = self.ro1 + self.ro3 + self.gm3 * self.ro3 * self.ro1
        r_pmos = self.ro2 + self.ro4 + self.gm4 * self.ro4 * self.ro2
        return parallel(r_nmos, r_pmos)

    def booster_transconductance(self):
        share = self.gm4 * self.ro2 / (1.0 + self.gm4 * self.ro2)
        return self.gm1 + self.gm2 * share

    def booster_gain(self):
        return self.booster_transconductance() * self.booster_resistance()

    def booster_pole_hz(self):
        return 1.0 / (2 * math.pi * self.booster_resistance() * self.c_boost)

    def booster(self, s):
        return self.booster_gain() / (1.0 + s * self.booster_resistance() * self.c_boost)

    # paper, equation (5)
    def input_resistance_paper(self):
        return 1.0 / (1.0 / self.r_s + self.gm5 * (1.0 + self.booster_gain_paper()))

    def input_resistance_dc(self):
        return 1.0 / (1.0 / self.r_s + self.gm5 * (1.0 + self.booster_gain()) + self.gmb5)

    # M5 seen from its source, booster loop closed, bridging capacitors left out
    def source_admittance(self, s):
        return self.gm5 * (1.0 + self.booster(s)) + self.gmb5 + 1.0 / self.ro5

    # active inductor: gate of M6 follows `out` through R_G and C_gs6
    def inductor_admittance(self, s):
        follow = s * self.r_g * self.c_gs6 / (1.0 + s * self.r_g * (self.c_gs6 + self.c_gate6))
        return (self.gm6 + s * self.c_gs6) * (1.0 - follow) + self.gmb6 + 1.0 / self.ro6

    def admittance(self, s, photodiode_c=0.0, photodiode_r=0.0):
        """Nodal admittance matrix of the core, nodes PD, IN, BOOST, OUT and GATE6.

        Each device is stamped as in a hand analysis. M5 is a transconductor from `out`
        to `in`, the booster a transconductor into its output with its own resistance
        and capacitance, and C_gs5, C_gd5 and the clamp's C_gs bridge the booster output
        to `in` and `out`. With no photodiode, PD feeds `in` through 1 ohm.
        """
        y = numpy.zeros((5, 5), dtype=complex)

        def branch(a, b, admittance):
            y[a, a] += admittance
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

        def ground(a, admittance):
            y[a, a] += admittance

        # current gm (v_control_plus - v_control_minus) leaving `source` into `sink`
        def transconductor(sink, source, plus, minus, gm):
            for node, sign in ((sink, 1.0), (source, -1.0)):
                if node is None:
                    continue
                if plus is not None:
                    y[node, plus] -= sign * gm
                if minus is not None:
                    y[node, minus] += sign * gm

        if photodiode_c > 0:
            ground(PD, s * photodiode_c)
            branch(PD, IN, 1.0 / photodiode_r)
        else:
            branch(PD, IN, 1.0)

        # input node: sink and the rest of its capacitance
        ground(IN, 1.0 / self.r_s + s * self.c_in_ground)

        # booster
        transconductor(BOOST, None, IN, None, -self.booster_transconductance())
        ground(BOOST, 1.0 / self.booster_resistance() + s * self.c_boost_ground)

        # M5: drain out, gate boost, source in, bulk at ground
        transconductor(OUT, IN, BOOST, IN, -self.gm5)
        transconductor(OUT, IN, IN, None, self.gmb5)
        branch(OUT, IN, 1.0 / self.ro5)
        branch(IN, BOOST, s * self.c_gs5)
        branch(OUT, BOOST, s * (self.c_gd5 + self.c_gs_clamp))

        # M6: drain at vdd, gate6, source out
        transconductor(OUT, None, GATE6, OUT, self.gm6)
        ground(OUT, self.gmb6 + 1.0 / self.ro6 + 1.0 / self.r_load + s * self.c_out)
        branch(OUT, GATE6, s * self.c_gs6)
        ground(GATE6, 1.0 / self.r_g + s * self.c_gate6)

        return y

    def nodal(self, s, photodiode_c=0.0, photodiode_r=0.0, current=None):
        """Node voltages for a current vector, by default 1 A into PD."""
        if current is None:
            current = numpy.zeros(5, dtype=complex)
            current[PD] = 1.0
        return numpy.linalg.solve(self.admittance(s, photodiode_c, photodiode_r), current)

    # v(out) / i, current into `in`
    def transimpedance(self, s):
        return self.nodal(s)[OUT]

    def input_impedance(self, s):
        return self.nodal(s)[IN]

    # paper, equations (8) to (10), with gmb6, R_G and the load
    def output_resistance(self):
        return parallel(1.0 / (self.gm6 + self.gmb6), self.ro6, self.r_load)

    def output_zero_hz(self):
        return 1.0 / (2 * math.pi * self.r_g * self.c_gs6)

    # paper, equations (11) to (15); R_S, ro7 and C_out as the paper defines them
    def paper_coefficients(self):
        gm1, gm2, gm3, gm4, gm5, gm6 = self.gm1, self.gm2, self.gm3, self.gm4, self.gm5, self.gm6
        ro1, ro2, ro3, ro4 = self.ro1, self.ro2, self.ro3, self.ro4
        r_s, c_in, c_out = self.r_s, self.c_in, self.c_out + self.c_gs6
        n_side = gm3 * ro3 * ro1
        p_side = gm4 * ro4 * ro2
        loop = r_s * (gm1 + gm2) * gm3 * gm4 * gm5 * ro1 * ro2 * ro3 * ro4
        a0 = n_side + r_s * gm5 * n_side + loop + p_side + r_s * gm5 * p_side
        a = c_out * c_in * r_s * (n_side + p_side)
        b = (c_out * n_side + c_out * r_s * gm5 * n_side + c_in * r_s * gm6 * n_side
             + c_out * loop + c_out * p_side + c_in * r_s * gm6 * p_side + c_out * r_s * gm5 * p_side)
        c = gm6 * n_side * (1 + r_s * gm5) + gm6 * loop + gm6 * p_side * (1 + r_s * gm5)
        return a0, a, b, c

    def transimpedance_paper(self, s):
        a0, a, b, c = self.paper_coefficients()
        return a0 * (self.c_gs6 * self.r_g * s + 1.0) / (a * s * s + b * s + c)

    # paper, equations (16) and (17)
    def bandwidth_paper_hz(self):
        n_side = self.gm3 * self.ro3 * self.ro1
        p_side = self.gm4 * self.ro4 * self.ro2
        numerator = self.paper_coefficients()[0]
        return numerator / (2 * math.pi * self.c_in * self.r_s * (n_side + p_side))
