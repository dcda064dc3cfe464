"""Output offset before and after the start-up trim.

Threshold mismatch follows the kit's own Pelgrom terms (sw_mm_vth0 of each device
type, and sw_mm for the res_high_po body, in the kit's global model parameters),
sigma = A / sqrt(W L copies) with W and L in um.
"""

import dataclasses
import math

from scipy import stats

THRESHOLD_MATCHING = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
}
RESISTOR_MATCHING = 2.060e-2

CODES = 64
START_CODE = 32
# the output equals the front end's own offset at this code: the half-unit sink on outp
# moves every code by a quarter step
CENTRE_CODE = 31.25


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
        """At the first compare (mid-code) outp carries one unit and the half unit more."""
        return -self.step * (START_CODE - CENTRE_CODE)

    # the search ends on the last code that still reads positive, so the residual
    # lies within one step above the comparator's own offset
    def trimmed_mean(self):
        return self.step / 2

    def trimmed_sigma(self):
        return math.hypot(self.step / math.sqrt(12), self.sigma_comparator)

    def trim_range(self):
        """Front-end offsets (V at the output) that the codes bring to within one step."""
        return -self.step * CENTRE_CODE, self.step * (CODES - 1 - CENTRE_CODE)

    def trim_yield(self, limit):
        """Share of parts whose trimmed offset is within the limit, past both ends of the range too."""
        low, high = self.trim_range()
        spread = self.untrimmed_sigma()
        in_reach = stats.norm.cdf((high + limit) / spread) - stats.norm.cdf((low - limit) / spread)
        mean, sigma = self.trimmed_mean(), self.trimmed_sigma()
        residual = stats.norm.cdf((limit - mean) / sigma) - stats.norm.cdf((-limit - mean) / sigma)
        return in_reach * residual
