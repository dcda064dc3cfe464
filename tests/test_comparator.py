import pathlib

import pytest

from lumen import comparator
from model import blocks

NETLIST = """* The cells of bench comparator
.subckt comparator vdd vss inp inn clk swap out
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.SUBCKT rgc vdd vss in out
.ends
"""

TRANSIENT_LOG = """
Circuit: * comparator bench, second deck
No. of Data Rows : 5021
tflip               =  2.567500e-07
offset_mv = 0.1868
decision_ns = 1.649
swapped_offset_mv = -0.1775
chopped_offset_mv = 0.00465
Total analysis time (seconds) = 2.76
"""


def test_defined_cells():
    assert comparator.defined_cells(NETLIST) == {"comparator", "rgc"}
    assert comparator.defined_cells("* nothing here\n") == set()


def test_missing_leaves_keep_their_order():
    leaves = ("bias", "rgc", "rgc_filter", "postamp", "comparator")
    assert comparator.missing_leaves(NETLIST, leaves) == ["bias", "rgc_filter", "postamp"]


def test_compose_puts_includes_after_the_title():
    deck = comparator.compose("* title\nxdut a b cell\n.include $ROOT/x.sp\n.end\n", "/project",
                              ["/run/header.spice", "/run/cells.spice"], {"common_mode": 0.5589137})
    assert deck.splitlines()[:4] == [
        "* title",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".param common_mode=0.5589137",
    ]
    assert ".include /project/x.sp" in deck


def test_compose_inlines_includes_that_hold_root():
    root = pathlib.Path(__file__).resolve().parents[1]
    deck = comparator.compose("* title\n.include $ROOT/benches/include/logic.sp\n"
                              ".include $ROOT/benches/include/frontend.sp\n.end\n", root, [])
    # the logic's d_cosim path names the project's root; the front end has no $ROOT and stays an include
    assert "$ROOT" not in deck
    assert f'sim_args=["{root}/build/rtl/calibration.vvp"]' in deck
    assert f".include {root}/benches/include/logic.sp" not in deck
    assert f".include {root}/benches/include/frontend.sp" in deck


def test_compose_needs_a_title():
    with pytest.raises(ValueError):
        comparator.compose("xdut a b cell\n.end\n", "/project", [])


# figures as a tt run prints them, read as the bench reads them
def test_transient_figures():
    comparator.check_measures(TRANSIENT_LOG)
    figures = blocks.read_figures(TRANSIENT_LOG, comparator.FIGURES)
    assert figures["offset_mv"] == pytest.approx(0.1868)
    assert figures["chopped_offset_mv"] == pytest.approx(0.00465)
    assert (figures["offset_mv"] + figures["swapped_offset_mv"]) / 2 == pytest.approx(0.00465)


def test_transient_figure_missing_fails():
    log = TRANSIENT_LOG.replace("chopped_offset_mv = 0.00465\n", "")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_figures(log, comparator.FIGURES)


def test_transient_figure_garbled_fails():
    log = TRANSIENT_LOG.replace("offset_mv = 0.1868", "offset_mv = 0.18.68")
    with pytest.raises(blocks.BlockRunError):
        blocks.read_figures(log, comparator.FIGURES)


@pytest.mark.parametrize("line", [
    "Error: measure  tflip  when(WHEN) : out of interval",
    " meas tran vp find v(inp) at=2.5e-07 failed!",
])
def test_failed_measure_fails(line):
    with pytest.raises(ValueError, match="measure failed"):
        comparator.check_measures(TRANSIENT_LOG + line + "\n")


def test_transient_operating_point_fails():
    comparator.check_operating_point("Initial Transient Solution\ncommon_mode_v = 0.55\n")
    with pytest.raises(ValueError):
        comparator.check_operating_point("Warning: singular matrix\nTransient op started\ncommon_mode_v = 0.55\n")
