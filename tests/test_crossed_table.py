import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossed"


def table(tmp_path, case, corners, benches):
    out = tmp_path / "crossed_corners.md"
    run = subprocess.run(
        [sys.executable, str(ROOT / "tools" / "crossed_table.py"), "--corners", corners, "--benches", benches,
         "--logs", str(CASES / case), "--limits", str(CASES / "limits.toml"), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    cells = {}
    for line in out.read_text().splitlines() if out.exists() else []:
        parts = [part.strip() for part in line.strip("|").split("|")]
        if line.startswith("|") and "." in parts[0]:
            cells[parts[0], parts[1]] = parts[2:]
    return run, cells


def test_known_answer(tmp_path):
    run, cells = table(tmp_path, "known", "cold hot", "ac noise comparator power calibration")
    assert run.returncode == 0, run.stderr

    # a min and two max rows, each met at one corner and missed at the other
    assert cells["ac.tz_dbohm", "transimpedance"] == ["at least 66", "extracted, schematic", "71.23 met", "64 missed"]
    assert cells["noise.irn_na", "noise"][2:] == ["150 met", "250 missed"]
    assert cells["calibration.offset_mv", "offset_trimmed"][2:] == ["2.5 met", "7.1 missed"]

    # no limit, a stretch row, a row that holds at tt only
    assert cells["ac.trim_step_mv", ""][2:] == ["1.734 reported", "1.602 reported"]
    assert cells["ac.rin_ohm", "input_resistance"][2:] == ["70.2 reported", "44.1 reported"]
    assert cells["power.total_mw", "power"][0] == "at most 4.5 (tt only)"
    assert cells["power.total_mw", "power"][2:] == ["9 reported", "1.22 reported"]

    # A single run gives no sigma, so the comparator's 30-sample row stays out of the table.
    assert cells["comparator.offset_mv", ""][2:] == ["0.12 reported", "2.5 reported"]
    assert ("comparator.offset_mv", "comparator_offset") not in cells


def test_missing_log_fails(tmp_path):
    run, cells = table(tmp_path, "known", "cold warm", "ac")
    assert run.returncode != 0
    assert "warm/ac: no log" in run.stderr
    assert cells["ac.tz_dbohm", "transimpedance"][2:] == ["71.23 met", "failed"]


@pytest.mark.parametrize("corner, words", [
    ("cold", "does not end as a finished run"),
    ("hot", "ngspice: Error"),
    ("warm", "tz20=nan"),
])
def test_garbled_log_fails(tmp_path, corner, words):
    run, cells = table(tmp_path, "garbled", corner, "ac")
    assert run.returncode != 0
    assert words in run.stderr
    assert all(row[2] == "failed" for row in cells.values())


def test_unknown_bench_is_refused(tmp_path):
    run, _ = table(tmp_path, "known", "cold", "ac eye")
    assert run.returncode != 0
