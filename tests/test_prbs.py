import numpy as np

from lumen import prbs


def test_pwl_has_edges_only_at_changes_with_the_set_edge_time():
    points = prbs.pwl_points(np.array([0, 1, 1, 0]), start=10e-9, level="5u")
    assert points == [
        ("0", "0"),
        ("1.4000e-08", "0"),
        ("1.4400e-08", "5u"),
        ("2.2000e-08", "5u"),
        ("2.2400e-08", "0"),
    ]


def test_source_line_is_folded_and_closed():
    text = prbs.photocurrent_source("ipd", "pd", "vss", prbs.prbs7(40), 0.0)
    lines = text.splitlines()
    assert lines[0] == "ipd pd vss pwl("
    assert lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[1:])

