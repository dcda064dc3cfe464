import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))

import datasheet  # noqa: E402

MINIMUM = {"name": "transimpedance", "min": 66, "unit": "dBohm", "about": "transimpedance"}
MAXIMUM = {"name": "noise", "max": 200, "unit": "nA rms", "about": "noise"}


@pytest.mark.parametrize("entries", [
    [("tt", 71.8, ""), ("ff_cold", 70.0, "")],
    [("ff_cold", 70.0, ""), ("tt", 71.8, "")],
])
def test_worst_against_a_minimum_in_both_orders(entries):
    assert datasheet.worst(MINIMUM, entries) == ("ff_cold", 70.0, "")


@pytest.mark.parametrize("entries", [
    [("tt", 175.0, ""), ("ss_hot", 181.0, "")],
    [("ss_hot", 181.0, ""), ("tt", 175.0, "")],
])
def test_worst_against_a_maximum_in_both_orders(entries):
    assert datasheet.worst(MAXIMUM, entries) == ("ss_hot", 181.0, "")


WINDOW = {"name": "duty_cycle_10u", "min": 45, "max": 55, "unit": "%", "about": "duty cycle"}


@pytest.mark.parametrize("entries", [
    [("tt", 50.7, ""), ("ss_cold", 47.1, ""), ("ff_cold", 52.5, "")],
    [("ff_cold", 52.5, ""), ("ss_cold", 47.1, ""), ("tt", 50.7, "")],
])
def test_worst_of_a_window_is_the_farthest_from_its_centre(entries):
    assert datasheet.worst(WINDOW, entries) == ("ss_cold", 47.1, "")
    assert datasheet.limit_text(WINDOW) == "45 to 55 %"


def test_table_marks_the_source():
    values = {"transimpedance": [("tt", 71.8, "dBohm"), ("ff_cold", 70.0, "dBohm")]}
    table = datasheet.performance_table(values, {"transimpedance": MINIMUM})
    assert "| transimpedance | at least 66 dBohm | 71.8 | 70 (ff_cold) | extracted leaves |  |" in table


def test_table_fails_on_a_missing_row():
    with pytest.raises(ValueError):
        datasheet.performance_table({}, {"noise": MAXIMUM})


# the curves are read by the eye measurement's two-column wrdata reader
def test_curves_garbled_fail(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("1e6 70.0\n2e6 abc\n")
    with pytest.raises(ValueError):
        datasheet.eye.read_waveform(path)
    path.write_text("")
    with pytest.raises(ValueError):
        datasheet.eye.read_waveform(path)


def test_crossed_summary_counts_binding_misses_and_stretch():
    text = datasheet.crossed_summary(pathlib.Path(__file__).parent / "cases" / "datasheet" / "crossed.md")
    assert "the 2 binding rows give 4 figures, of which 1 miss" in text
    assert "input_resistance 66.9 at fs_hot" in text


def test_trim_summary_needs_its_rows(tmp_path):
    path = tmp_path / "trim_yield.md"
    path.write_text("| samples | 100 |\n| yield | 100.0 % |\n")
    with pytest.raises(ValueError):
        datasheet.trim_summary(path)


def fake_leaf_runs(root, drop=None):
    """A run folder for each drawn leaf with one value of every row but DROP."""
    for cell in datasheet.LEAVES:
        run = root / cell
        (run / "spec").mkdir(parents=True)
        (run / "report.json").write_text('{"verdict": "PASS"}')
        lines = ["row,where,value,unit"]
        for spec in datasheet.leaf_specs(cell):
            if spec["name"] != drop:
                lines.append(f"{spec['name']},tt,1.5,")
        (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_leaf_table_has_every_leaf_row(tmp_path):
    fake_leaf_runs(tmp_path)
    table = datasheet.leaf_table(tmp_path)
    count = sum(len(datasheet.leaf_specs(cell)) for cell in datasheet.LEAVES)
    assert len(table.splitlines()) == count + 2
    assert "| `comparator` |" in table and "| `rgc_filter` |" in table


def test_leaf_table_fails_on_a_missing_row(tmp_path):
    fake_leaf_runs(tmp_path, drop="buffer_gain")
    with pytest.raises(ValueError):
        datasheet.leaf_table(tmp_path)


def test_bars_in_a_row_are_escaped():
    spec = dict(MAXIMUM, about="worst |step - 1|")
    table = datasheet.performance_table({"noise": [("tt", 0.1, "")]}, {"noise": spec})
    assert "| worst \\|step - 1\\| |" in table


@pytest.mark.parametrize("entries", [
    [("tt", -0.9, ""), ("ss_cold", -4.0, ""), ("ss_hot", -0.05, "")],
    [("ss_hot", -0.05, ""), ("ss_cold", -4.0, ""), ("tt", -0.9, "")],
])
def test_worst_of_a_reported_row_is_its_largest_magnitude(entries):
    assert datasheet.worst({"name": "offset_untrimmed"}, entries) == ("ss_cold", -4.0, "")
