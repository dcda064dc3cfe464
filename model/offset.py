"""Output offset before and after the start-up trim.

Threshold mismatch follows the kit's own Pelgrom terms (sw_mm_vth0 of each device
type, and sw_mm for the res_high_po body, in the kit's global model parameters),
sigma = A / sqrt(W L copies) with W and L in um.
"""

import dataclasses
import math

from scipy import integrate, stats

THRESHOLD_MATCHING = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
}
RESISTOR_MATCHING = 2.060e-2

CODES = 64
START_CODE = 32
# the output equals the front end's own offset at this code: during the searches the half
# unit sits on outn and raises every code by a quarter step
CENTRE_CODE = 31.75
THREE_SIGMA_SHARE = math.erf(3 / math.sqrt(2))


def threshold_sigma(model, width, length, copies=1.0):
    return THRESHOLD_MATCHING[model] / math.sqrt(width * length * copies)


def resistor_sigma(width, length, copies=1.0):
    return RESISTOR_MATCHING / math.sqrt(width * length * copies)


@dataclasses.dataclass
class Offset:
    """Offset of the differential output (V) and the trim that cancels it."""

    sigma_pair: float        # threshold difference of the post-amplifier pair
    sigma_load: float        # relative difference of the two load resistors
    sigma_follower: float    # threshold difference of the two followers
    sigma_sink: float        # threshold difference of the two follower sinks
    postamp_gain: float      # gm R at the post-amplifier output, each side
    load_drop: float         # I R across one load
    buffer_gain: float
    sink_over_follower: float  # gm of a follower sink over gm of its follower
    step: float              # output step of one trim code
    sigma_comparator: float  # comparator input offset

    def untrimmed_sigma(self):
        at_postamp = math.hypot(self.postamp_gain * self.sigma_pair, self.load_drop * self.sigma_load)
        at_buffer = math.hypot(self.sigma_follower, self.sink_over_follower * self.sigma_sink)
        return math.hypot(self.buffer_gain * at_postamp, at_buffer)

    def untrimmed_mean(self):
        """At mid-code, where the search starts, outp carries one unit more, outn the half unit."""
        return -self.step * (START_CODE - CENTRE_CODE)

    # Two searches, the second with the comparator's inputs crossed, end at x + b - f1 and
    # x - b - f2 steps (f1, f2 in (0, 1]). Holding their sum plus one in half steps leaves
    # (f1 + f2 - 1) / 2: the comparator's offset drops out and the residual is triangular
    # on (-step / 2, step / 2).
    def trimmed_mean(self):
        return 0.0

    def trimmed_sigma(self):
        return self.step / math.sqrt(24)

    def residual_share(self, limit):
        """Share of trimmed parts whose residual is within the limit."""
        half = self.step / 2
        if limit >= half:
            return 1.0
        return 1.0 - (1.0 - max(limit, 0.0) / half) ** 2

    def residual_bound(self, share=THREE_SIGMA_SHARE):
        """|Residual| that this share of parts stays within; three sigma by default."""
        if not 0.0 <= share <= 1.0:
            raise ValueError(f"a share of parts must lie in [0, 1], not {share}")
        return self.step / 2 * (1.0 - math.sqrt(1.0 - share))

    def trim_range(self):
        """Offsets at the comparator (V at the output) that one search ends on inside the codes."""
        return -self.step * CENTRE_CODE, self.step * (CODES - 1 - CENTRE_CODE)

    def in_reach(self, limit):
        """Share of parts whose two searches, x + b and x - b, both end inside the range.

        A search that runs past an end leaves half its overshoot in the held output, so when
        both overshoot (the usual case) the part stays within the limit up to limit - step / 2
        past the ends. One search alone past an end is counted by the same margin, which is
        on the safe side.
        """
        low, high = self.trim_range()
        margin = max(limit - self.step / 2, 0.0)
        low, high = low - margin, high + margin
        spread = self.untrimmed_sigma()

        def both_inside(comparator):
            top, bottom = high - abs(comparator), low + abs(comparator)
            if top <= bottom:
                return 0.0
            return stats.norm.cdf(top / spread) - stats.norm.cdf(bottom / spread)

        sigma = self.sigma_comparator
        if sigma == 0:
            return both_inside(0.0)
        half, _ = integrate.quad(lambda b: both_inside(b) * stats.norm.pdf(b / sigma) / sigma,
                                 0.0, 8 * sigma)
        return 2 * half

    def trim_yield(self, limit):
        """Share of parts whose trimmed offset is within the limit, past both ends of the range too."""
        return self.in_reach(limit) * self.residual_share(limit)
