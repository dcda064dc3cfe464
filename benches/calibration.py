#!/usr/bin/env python3
"""Calibration bench: the start-up trim in a transient, then the dark operating point of the same part.

The first deck powers the receiver up and runs the trim logic in d_cosim. Icarus runs once in an
ngspice session, so the operating points are a deck of their own on the same header: the same seed
gives every device the same mismatch draw. The offset before the trim is the operating point at
mid-code (code 32, half low) with settle low, where the averaging RC and the bias filters have
settled. A second operating point at the code that the trim held checks that the two decks are
one part: it must agree with the transient's trimmed offset.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from lumen import comparator  # noqa: E402
from model import blocks  # noqa: E402

BENCHES = blocks.ROOT / "benches"
TRANSIENT = ("first_compare_mv", "trimmed_mv", "offset_mv", "time_us", "average_lag_mv", "code")
# The held code's operating point and the transient's trimmed offset, read 1 us after settle
# falls, differ by the filters' last recovery; another part differs by its own offset.
AGREEMENT_MV = 0.5


def held_code(code):
    """The code in half steps that the logic drives, from the transient's reading of its lines."""
    half_steps = round(2 * code)
    if abs(2 * code - half_steps) > 0.2 or not 0 <= half_steps <= 127:
        raise ValueError(f"the held code reads {code:g}, between two half codes or out of range")
    return half_steps / 2


def code_parameters(code):
    """bit5 to bit0 and half_bit of a code in half steps."""
    whole = int(code)
    parameters = {f"bit{bit}": (whole >> bit) & 1 for bit in range(6)}
    parameters["half_bit"] = 1 if code != whole else 0
    return parameters


def operating_points(header, netlist, folder, code):
    """Differential output in mV at mid-code and at the held code, settle low."""
    deck = comparator.compose((BENCHES / "calibration_op.sp").read_text(), blocks.ROOT, [header, netlist],
                              code_parameters(code))
    log = blocks.run_ngspice(deck, folder, "operating_points")
    comparator.check_operating_point(log)
    figures = blocks.read_figures(log, ["untrimmed_mv", "held_mv"])
    return figures["untrimmed_mv"], figures["held_mv"]


def main():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(blocks.environment("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(blocks.environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    deck = comparator.compose((BENCHES / "calibration.sp").read_text(), blocks.ROOT, [header, netlist])
    log = blocks.run_ngspice(deck, folder, "transient")
    comparator.check_measures(log)
    figures = blocks.read_figures(log, TRANSIENT)
    code = held_code(figures["code"])

    untrimmed_mv, held_mv = operating_points(header, netlist, folder, code)
    gap_mv = figures["trimmed_mv"] - held_mv
    if abs(gap_mv) > AGREEMENT_MV:
        raise ValueError(f"at the held code {code:g} the operating point reads {held_mv:.3f} mV against the"
                         f" transient's {figures['trimmed_mv']:.3f} mV, so they are not one part in one state")

    for name in TRANSIENT:
        print(f"{name} = {figures[name]:.6g}")
    print(f"untrimmed_mv = {untrimmed_mv:.6g}")
    print(f"trimmed_gap_mv = {gap_mv:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, ValueError, OSError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
