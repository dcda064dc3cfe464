import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("calibration_bench", ROOT / "benches" / "calibration.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


@pytest.mark.parametrize("reading, held", [(31.509, 31.5), (44.012, 44.0), (0.509, 0.5), (63.51, 63.5)])
def test_held_code_in_half_steps(reading, held):
    assert bench.held_code(reading) == held


@pytest.mark.parametrize("reading", [31.25, 64.2, -0.6])
def test_held_code_between_half_steps_or_out_of_range_fails(reading):
    with pytest.raises(ValueError):
        bench.held_code(reading)


def test_code_parameters():
    assert bench.code_parameters(32.0) == {"bit0": 0, "bit1": 0, "bit2": 0, "bit3": 0, "bit4": 0, "bit5": 1,
                                           "half_bit": 0}
    assert bench.code_parameters(31.5) == {"bit0": 1, "bit1": 1, "bit2": 1, "bit3": 1, "bit4": 1, "bit5": 0,
                                           "half_bit": 1}

