import numpy as np
import pytest

from lumen import eye
from lumen.prbs import PERIOD_BITS, UNIT_INTERVAL, prbs7

UI = UNIT_INTERVAL
BITS = prbs7(3 * PERIOD_BITS)
START = 10e-9
WINDOW = (START + 20 * UI, START + (20 + 2 * PERIOD_BITS) * UI)


def nrz(levels, delay, edge, offset=0.0, points_per_ui=400):
    """Piecewise-linear NRZ: flat levels, linear edges centred on each boundary."""
    time = START + delay + np.arange(len(levels) * points_per_ui) * UI / points_per_ui
    position = (time - START - delay) / UI
    index = np.floor(position).astype(int)
    fraction = position - index
    value = levels[index].astype(float)
    # ramp across the boundary into the next bit
    following = np.minimum(index + 1, len(levels) - 1)
    tail = fraction > 1 - edge / UI / 2
    weight = (fraction[tail] - (1 - edge / UI / 2)) / (edge / UI)
    value[tail] = levels[index[tail]] + weight * (levels[following[tail]] - levels[index[tail]])
    head = fraction < edge / UI / 2
    previous = np.maximum(index - 1, 0)
    weight = 0.5 + fraction[head] / (edge / UI)
    value[head] = levels[previous[head]] + weight * (levels[index[head]] - levels[previous[head]])
    return time, value + offset


def levels_with_isi(bits, amplitude, isi):
    symbols = 2.0 * bits - 1.0
    previous = np.concatenate([[symbols[0]], symbols[:-1]])
    return amplitude * (symbols + isi * previous)


def test_clean_eye_is_fully_open():
    time, value = nrz(levels_with_isi(BITS, 0.01, 0.0), delay=1.3e-9, edge=0.4e-9)
    result = eye.measure(time, value, BITS, START, WINDOW)
    assert result.height_pct == pytest.approx(100.0, abs=0.5)
    assert result.width_ui == pytest.approx(1.0, abs=0.02)


def test_isi_sets_the_height():
    # ones at 1.2 or 0.8, zeros at -0.8 or -1.2: inner 1.6 over outer 2.4
    time, value = nrz(levels_with_isi(BITS, 1.0, 0.2), delay=0.7e-9, edge=0.4e-9)
    result = eye.measure(time, value, BITS, START, WINDOW)
    assert result.height_pct == pytest.approx(100 * 1.6 / 2.4, abs=1.0)


def test_offset_narrows_the_width():
    # each crossing moves 0.25 of a 0.4 UI... of the edge: 1 - 0.5 * 0.4 = 0.8 UI
    time, value = nrz(levels_with_isi(BITS, 1.0, 0.0), delay=0.9e-9, edge=0.4 * UI, offset=0.5)
    result = eye.measure(time, value, BITS, START, WINDOW)
    assert result.width_ui == pytest.approx(0.8, abs=0.02)
    assert result.height_pct == pytest.approx(100.0, abs=0.5)


def test_amplitude_does_not_move_the_ratio_but_offset_sign_does_not_matter():
    time, small = nrz(levels_with_isi(BITS, 0.5, 0.2), delay=0.9e-9, edge=0.4e-9)
    _, large = nrz(levels_with_isi(BITS, 1.0, 0.2), delay=0.9e-9, edge=0.4e-9)
    first = eye.measure(time, small, BITS, START, WINDOW)
    second = eye.measure(time, large, BITS, START, WINDOW)
    assert first.height_pct == pytest.approx(second.height_pct, abs=0.5)
    _, up = nrz(levels_with_isi(BITS, 1.0, 0.0), delay=0.9e-9, edge=0.4 * UI, offset=0.5)
    _, down = nrz(levels_with_isi(BITS, 1.0, 0.0), delay=0.9e-9, edge=0.4 * UI, offset=-0.5)
    assert eye.measure(time, up, BITS, START, WINDOW).width_ui == pytest.approx(
        eye.measure(time, down, BITS, START, WINDOW).width_ui, abs=0.02)


def test_delay_is_found_within_a_step():
    for delay in (0.3e-9, 2.9e-9, 5.1e-9):
        time, value = nrz(levels_with_isi(BITS, 1.0, 0.0), delay=delay, edge=0.4e-9)
        result = eye.measure(time, value, BITS, START, WINDOW)
        # the widest run is centred half a UI after the launch
        expected = (delay + UI / 2) % (eye.DELAY_SPAN_UI * UI)
        assert result.centre == pytest.approx(expected, abs=UI / eye.PHASES_PER_UI)


def test_inverted_output_is_a_closed_eye():
    time, value = nrz(levels_with_isi(BITS, 1.0, 0.2), delay=0.9e-9, edge=0.4e-9)
    result = eye.measure(time, -value, BITS, START, WINDOW)
    assert result.width_ui == 0
    assert result.height_pct < 0
    errors, compared = eye.bit_errors(time, -value, BITS, START, WINDOW, result.centre)
    assert compared == 127 and errors > 30


def test_worst_sample_counts_wherever_it_falls():
    levels = levels_with_isi(BITS, 1.0, 0.0)
    first_one = int(np.flatnonzero(BITS[25:] == 1)[0]) + 25
    last_one = int(np.flatnonzero(BITS[:20 + 2 * PERIOD_BITS] == 1)[-1])
    heights = []
    for weak in (first_one, last_one):
        shaped = levels.copy()
        shaped[weak] = 0.5
        time, value = nrz(shaped, delay=0.9e-9, edge=0.4e-9)
        heights.append(eye.measure(time, value, BITS, START, WINDOW).height_pct)
    # inner 1.5 over outer 2.0 in both orders
    assert heights[0] == pytest.approx(75.0, abs=1.0)
    assert heights[1] == pytest.approx(75.0, abs=1.0)


def test_longest_open_run_wins_in_either_order():
    assert eye._longest_run([True, True, False, True, True, True, False]) == 3
    assert eye._longest_run([True, True, True, False, True, True, False]) == 3


def test_bit_errors_count_wrong_decisions():
    levels = levels_with_isi(BITS, 1.0, 0.0)
    flipped = levels.copy()
    flipped[[30, 31, 77]] *= -1
    time, value = nrz(flipped, delay=0.9e-9, edge=0.4e-9)
    errors, compared = eye.bit_errors(time, value, BITS, START, WINDOW, 0.9e-9 + UI / 2)
    assert (errors, compared) == (3, 127)


def test_short_window_fails():
    time, value = nrz(levels_with_isi(BITS, 1.0, 0.0), delay=0.9e-9, edge=0.4e-9)
    with pytest.raises(ValueError):
        eye.measure(time, value, BITS, START, (WINDOW[0], WINDOW[0] + 100 * UI))
    with pytest.raises(ValueError):
        eye.bit_errors(time, value, BITS, START, (WINDOW[0], WINDOW[0] + 100 * UI), 0.0)


def test_garbled_or_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        eye.read_waveform(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e-9  0.1\n 2.0e-9  nan?\n")
    with pytest.raises(ValueError):
        eye.read_waveform(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0e-9  0.1  0.2\n")
    with pytest.raises(ValueError):
        eye.read_waveform(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        eye.read_waveform(empty)


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = prbs7(254)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
