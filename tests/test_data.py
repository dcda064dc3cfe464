import numpy as np
import pytest

from lumen import data
from lumen.prbs import PERIOD_BITS, UNIT_INTERVAL, prbs7

UI = UNIT_INTERVAL
VDD = 1.8
START = 10e-9
BITS = prbs7(2 * PERIOD_BITS + 10)
WINDOW = (START + 4 * UI, START + (4 + PERIOD_BITS + 2) * UI)


def logic_wave(bits, delay, rise_late=0.0, wobble=None, edge=0.1e-9, points_per_ui=200):
    """Rail-to-rail NRZ: each boundary crosses mid-rail `delay` after it, rising ones `rise_late` later."""
    crossing = START + np.arange(len(bits)) * UI + delay
    if wobble is not None:
        crossing = crossing + wobble[:len(bits)]
    changed = np.concatenate([[bits[0] != 0], bits[1:] != bits[:-1]])
    time = START + np.arange(len(bits) * points_per_ui) * UI / points_per_ui
    value = np.zeros_like(time)
    level = 0.0
    for index in range(len(bits)):
        if not changed[index]:
            continue
        centre = crossing[index] + (rise_late if bits[index] else 0.0)
        target = VDD if bits[index] else 0.0
        ramp = np.clip((time - centre) / edge + 0.5, 0.0, 1.0)
        value = np.where(time >= centre - edge / 2, level + (target - level) * ramp, value)
        level = target
    return time, value


def test_clean_data_has_no_errors_and_no_jitter():
    time, value = logic_wave(BITS, delay=1.3e-9)
    found = data.edges(time, value, VDD / 2, START, WINDOW)
    assert found.delay == pytest.approx(1.3e-9, abs=5e-12)
    assert found.jitter_pp == pytest.approx(0.0, abs=0.01)
    delay = data.latency(time, value, VDD / 2, BITS, START, WINDOW, found.delay)
    assert data.bit_errors(time, value, VDD / 2, BITS, START, WINDOW, delay) == 0


def test_latency_of_more_than_one_interval_is_read_whole():
    time, value = logic_wave(BITS, delay=UI + 0.6e-9)
    found = data.edges(time, value, VDD / 2, START, WINDOW)
    assert found.delay == pytest.approx(0.6e-9, abs=5e-12)
    delay = data.latency(time, value, VDD / 2, BITS, START, WINDOW, found.delay)
    assert delay == pytest.approx(UI + 0.6e-9, abs=5e-12)
    assert data.bit_errors(time, value, VDD / 2, BITS, START, WINDOW, delay) == 0


def test_late_rising_edges_set_the_jitter():
    time, value = logic_wave(BITS, delay=1.0e-9, rise_late=0.4e-9)
    found = data.edges(time, value, VDD / 2, START, WINDOW)
    assert found.jitter_pp == pytest.approx(0.1, abs=0.005)
    assert found.delay == pytest.approx(1.2e-9, abs=0.05e-9)


def test_spread_across_the_boundary_stays_whole():
    # crossings at 3.9 and 4.1 ns after launch: 0.2 ns apart, not 3.8
    wobble = np.where(np.arange(len(BITS)) % 2, 0.1e-9, -0.1e-9)
    time, value = logic_wave(BITS, delay=4.0e-9, wobble=wobble)
    found = data.edges(time, value, VDD / 2, START, WINDOW)
    assert found.jitter_pp == pytest.approx(0.05, abs=0.005)


def test_inverted_data_reads_every_bit_wrong():
    time, value = logic_wave(1 - BITS, delay=1.3e-9)
    found = data.edges(time, value, VDD / 2, START, WINDOW)
    delay = data.latency(time, value, VDD / 2, BITS, START, WINDOW, found.delay, span=1)
    assert data.bit_errors(time, value, VDD / 2, BITS, START, WINDOW, delay) == PERIOD_BITS


def test_one_flipped_bit_is_counted_and_found_last():
    wrong = BITS.copy()
    wrong[60] ^= 1
    time, value = logic_wave(wrong, delay=1.3e-9)
    delay = 1.3e-9
    assert data.bit_errors(time, value, VDD / 2, BITS, START, WINDOW, delay) == 1
    end = data.last_error(time, value, VDD / 2, BITS, START, delay, (START, time[-1]))
    assert end == pytest.approx(START + 61 * UI + delay, abs=1e-12)
    clean_time, clean_value = logic_wave(BITS, delay=1.3e-9)
    assert data.last_error(clean_time, clean_value, VDD / 2, BITS, START, delay,
                           (START, clean_time[-1])) is None


def test_short_window_fails():
    time, value = logic_wave(BITS, delay=1.3e-9)
    with pytest.raises(ValueError):
        data.bit_errors(time, value, VDD / 2, BITS, START, (START, START + 20 * UI), 1.3e-9)
    with pytest.raises(ValueError):
        data.edges(time, value, VDD / 2, START, (START, START + 3 * UI))


@pytest.mark.parametrize("late, expected", [(0.0, 50.0), (0.4e-9, 45.0), (-0.4e-9, 55.0)])
def test_duty_cycle_of_1010(late, expected):
    pattern = np.tile([1, 0], 40)
    time, value = logic_wave(pattern, delay=0.8e-9, rise_late=late)
    window = (START + 2 * UI, START + 78 * UI)
    assert data.duty_cycle(time, value, VDD / 2, window) == pytest.approx(expected, abs=0.1)


def test_duty_cycle_needs_a_1010_pattern():
    time, value = logic_wave(BITS, delay=0.8e-9)
    with pytest.raises(ValueError):
        data.duty_cycle(time, value, VDD / 2, WINDOW)
    flat = np.zeros(400)
    with pytest.raises(ValueError):
        data.duty_cycle(np.linspace(0, 1e-6, 400), flat, VDD / 2, (0, 1e-6))


def test_mean_of_a_step():
    time = np.array([0.0, 1.0, 1.0, 3.0])
    value = np.array([1.0, 1.0, 4.0, 4.0])
    assert data.mean(time, value, (0.0, 3.0)) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        data.mean(time, value, (5.0, 6.0))


def test_columns_read_and_garbled_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-9 3 4\n")
    time, columns = data.read_columns(good, ["a", "b"])
    assert list(time) == [0.0, 1e-9]
    assert list(columns["b"]) == [2.0, 4.0]
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 3\n")
    with pytest.raises(ValueError):
        data.read_columns(short, ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-9 x 4\n")
    with pytest.raises(ValueError):
        data.read_columns(garbled, ["a", "b"])
    with pytest.raises(FileNotFoundError):
        data.read_columns(tmp_path / "none.txt", ["a", "b"])
