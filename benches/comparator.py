#!/usr/bin/env python3
"""Comparator bench: the dark receiver's common mode from an operating point, then the comparator alone."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import comparator  # noqa: E402
from model import blocks  # noqa: E402

BENCHES = blocks.ROOT / "benches"


def main():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(blocks.environment("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(blocks.environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # dark receiver, operating point only; leaves that the netlist lacks come from their schematics
    schematics = []
    for leaf in comparator.missing_leaves(netlist.read_text(), blocks.LEAVES):
        path = blocks.ROOT / "build/xschem" / f"{leaf}.spice"
        if not path.is_file():
            raise blocks.BlockRunError(f"no netlist of {leaf}: neither in {netlist} nor at {path}")
        schematics.append(path)
    deck = comparator.compose((BENCHES / "comparator_op.sp").read_text(), blocks.ROOT,
                              [header, netlist, *schematics])
    log = blocks.run_ngspice(deck, folder, "operating_point")
    comparator.check_measures(log)
    comparator.check_operating_point(log)
    common_mode = blocks.read_figures(log, [comparator.COMMON_MODE])[comparator.COMMON_MODE]

    # comparator alone, straight then crossed
    deck = comparator.compose((BENCHES / "comparator.sp").read_text(), blocks.ROOT, [header, netlist],
                              {"common_mode": common_mode})
    log = blocks.run_ngspice(deck, folder, "transient")
    comparator.check_measures(log)
    figures = blocks.read_figures(log, comparator.FIGURES)

    print(f"{comparator.COMMON_MODE} = {common_mode:.6g}")
    for name in comparator.FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, ValueError, OSError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
