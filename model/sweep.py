"""Input resistance against the width of the booster and of M5, on the schematic core.

Run by signoff as a command bench (python3 -m model.sweep), like the model bench. Each
width is one block run: the operating point gives the model its parameters, and an ac
point at 20 MHz in the same deck gives the transistors' own input resistance.
"""

import json
import pathlib
import sys

from model import blocks, receiver

SERIES = {
    "booster": ("xm1", "xm2"),
    "m5": ("xm5",),
}
SCALES = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
WIDTHS = {"xm1": 27.0, "xm2": 6.0, "xm5": 40.0}

AC_POINT = """ac lin 1 20e6 20e6
let rin = mag(v(in)) / mag((v(pd) - v(in)) / 50)
let value = rin
echo "transistor_rin = $&value"
"""


def main():
    folder = pathlib.Path(blocks.environment("SIGNOFF_DIR")).resolve()
    header = pathlib.Path(blocks.environment("SIGNOFF_HEADER")).resolve()
    netlist = pathlib.Path(blocks.environment("SIGNOFF_NETLIST")).resolve()
    loads = blocks.wire_loads(blocks.ROOT / "cells/receiver.spice")
    wiring = blocks.drawn_wiring(netlist, blocks.ROOT / "cells/receiver.spice")
    expected = list(blocks.probes()) + ["transistor_rin"]

    rows = []
    for series, devices in SERIES.items():
        for scale in SCALES:
            name = f"{series}_x{scale:g}".replace(".", "p")
            point = folder / name
            point.mkdir(parents=True, exist_ok=True)
            deck = blocks.operating_point_deck(header, netlist, point, {device: scale for device in devices},
                                               AC_POINT)
            figures = blocks.read_figures(blocks.run_ngspice(deck, point, "point"), expected)
            chain = receiver.from_blocks(figures, wiring, loads)
            rows.append({
                "series": series,
                "scale": scale,
                "width_um": WIDTHS[devices[0]] * scale,
                "transistor_ohm": figures["transistor_rin"],
                "model_ohm": chain.input_resistance(),
                "model_dc_ohm": chain.rgc.input_resistance_dc(),
                "paper_ohm": chain.rgc.input_resistance_paper(),
                "booster_gain": chain.rgc.booster_gain(),
                "gm1_ms": chain.rgc.gm1 * 1e3,
                "gm5_ms": chain.rgc.gm5 * 1e3,
            })
            print(f"{name}_transistor_ohm = {figures['transistor_rin']:.5g}")
            print(f"{name}_model_ohm = {chain.input_resistance():.5g}")

    (folder / "rin_sweep.json").write_text(json.dumps(rows, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockRunError, KeyError, ValueError) as error:
        print(f"rin_sweep: {error}", file=sys.stderr)
        sys.exit(1)
