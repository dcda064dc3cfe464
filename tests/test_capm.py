import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "capm_straddle.drc"
CASE = pathlib.Path(__file__).parent / "cases" / "capm" / "case.rb"


def run_check(gds):
    return subprocess.run(["klayout", "-b", "-rd", f"input={gds}", "-r", str(CHECK)],
                          capture_output=True, text=True, check=False)


def write_case(path, straddle):
    subprocess.run(["klayout", "-b", "-rd", f"out={path}", "-rd", f"straddle={straddle}", "-r", str(CASE)],
                   check=True, capture_output=True)


def test_metal1_beside_the_mim_passes(tmp_path):
    gds = tmp_path / "beside.gds"
    write_case(gds, 0)
    result = run_check(gds)
    assert result.returncode == 0
    assert "1 MIM shapes" in result.stdout


def test_metal1_across_the_mim_edge_fails(tmp_path):
    gds = tmp_path / "across.gds"
    write_case(gds, 1)
    result = run_check(gds)
    assert result.returncode != 0
    assert "over metal1" in result.stdout + result.stderr


def test_a_missing_layout_fails(tmp_path):
    assert run_check(tmp_path / "none.gds").returncode != 0
