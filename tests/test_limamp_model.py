import math

import pytest

from model import limamp


def amplifier(gm=(1e-3, 1e-3, 1e-3, 1e-3), r_out=(3e3, 3e3, 3e3, 3e3), c_out=(53e-15,) * 4,
              step=0.3e-3, sigma=4e-3):
    return limamp.Limamp(gm=list(gm), r_out=list(r_out), c_out=list(c_out), c_in=40e-15,
                         step=step, sigma=sigma)


def test_gain_is_the_product_of_the_stages():
    # four stages of gm R = 3: 81, 38.17 dB
    assert amplifier().gain_db(1.0) == pytest.approx(20 * math.log10(81), abs=1e-3)
    unequal = amplifier(gm=(1e-3, 2e-3, 1e-3, 1e-3))
    assert unequal.gain_db(1.0) == pytest.approx(20 * math.log10(162), abs=1e-3)


def test_four_equal_poles_shrink_the_band():
    # one pole at 1 GHz; four of them give sqrt(2 ** (1 / 4) - 1) of it
    pole = 1e9
    built = amplifier(c_out=(1 / (2 * math.pi * 3e3 * pole),) * 4)
    assert built.bandwidth_hz() == pytest.approx(pole * math.sqrt(2 ** 0.25 - 1), rel=1e-3)


def test_the_slowest_stage_sets_a_single_pole_band():
    slow = 1 / (2 * math.pi * 3e3 * 100e6)
    fast = 1 / (2 * math.pi * 3e3 * 100e9)
    built = amplifier(c_out=(fast, slow, fast, fast))
    assert built.bandwidth_hz() == pytest.approx(100e6, rel=0.01)


def test_range_in_sigmas():
    # 64 steps of 0.3 mV against 4 mV
    assert amplifier().range_sigmas() == pytest.approx(4.8)
    assert amplifier(step=0.15e-3).range_sigmas() == pytest.approx(2.4)
