"""Block runs that give the model its parameters, and the reading of their output."""

import dataclasses
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# device: (instance path under the receiver, kit model)
DEVICES = {
    "m1": ("xrgc.xm1", "nfet_01v8_lvt"),
    "m2": ("xrgc.xm2", "pfet_01v8_lvt"),
    "m3": ("xrgc.xm3", "nfet_01v8_lvt"),
    "m4": ("xrgc.xm4", "pfet_01v8_lvt"),
    "m5": ("xrgc.xm5", "nfet_01v8_lvt"),
    "m6": ("xrgc.xm6", "nfet_01v8_lvt"),
    "clamp": ("xrgc.xmclamp", "nfet_01v8_lvt"),
    "sink": ("xrgc.xmsink", "nfet_01v8"),
    "bleed": ("xrgc.xmbleed", "pfet_01v8"),
    # power-down switches in series with R_G and across in
    "rg_top_switch": ("xrgc.xmrg_top_p", "pfet_01v8"),
    "shunt": ("xrgc.xmshunt", "nfet_01v8"),
    "pair": ("xpostamp.xmin", "nfet_01v8_lvt"),
    "pair_ref": ("xpostamp.xmref", "nfet_01v8_lvt"),
    "tail": ("xpostamp.xmtail", "nfet_01v8"),
    "band_cap": ("xpostamp.xmbwp", "nfet_01v8"),
    "follower": ("xbuffer.xmfp", "nfet_01v8"),
    "follower_sink": ("xbuffer.xmsp", "nfet_01v8"),
    "comparator_input": ("xcomparator.xminp", "pfet_01v8_lvt"),
    "vcp_leg": ("xbias.xmcpleg", "nfet_01v8"),
    "vcp_diode": ("xbias.xmcp4", "pfet_01v8_lvt"),
    "vcp_top": ("xbias.xmcp2", "pfet_01v8_lvt"),
    "dac_half": ("xtrimdac.xmhalf", "nfet_01v8"),
    # one unit of each bit; the noise model counts 2**bit of them
    **{f"dac_unit{bit}": (f"xtrimdac.xmu{bit}_0", "nfet_01v8") for bit in range(6)},
}

# devices whose drain noise the model carries, measured alone at their own bias
NOISE_DEVICES = (
    "m1", "m5", "m6", "sink", "bleed", "pair", "follower", "follower_sink",
    "vcp_leg", "vcp_diode", "vcp_top", "dac_half", *(f"dac_unit{bit}" for bit in range(6)),
)
NOISE_LOW_HZ = 1e5
NOISE_HIGH_HZ = 1e8

DEVICE_PARAMETERS = (
    "id", "gm", "gmbs", "gds", "vgs", "vds", "vbs", "vth", "vdsat",
    "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs",
)

# trim DAC switches on the post-amplifier's positive output, one per bit
DAC_SWITCHES = [f"xtrimdac.xmsp{bit}" for bit in range(6)]

# resistors as their units in series, from the r0 end of the first to the r1 end of the last;
# a kit's fixed-width resistor is probed at the generic one inside it (x0)
RESISTORS = {
    "r_g": ("xrgc.xrg.x0",),
    "r_load": ("xpostamp.xrlp1.x0", "xpostamp.xrlp2.x0"),
    "r_avg": tuple(f"xpostamp.xravg{unit}.x0" for unit in range(1, 5)),
    "r_vcp": ("xrgc_filter.xrfilt_vcp",),
}

NODES = {
    "v_in": "in",
    "v_out": "xdut.rgc_out",
    "v_boost": "gate5",
    "v_pa": "xdut.pa_p",
    "v_outp": "outp",
    "v_vdd": "vdd",
    "v_sink_source": "xdut.xrgc.sink_source",
    "v_avg": "xdut.xpostamp.avg",
}

# leaf cells of receiver_open
LEAVES = ("bias", "rgc", "rgc_filter", "postamp", "trimdac", "buffer", "comparator")

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_.]*) = (\S+)\s*$")


class BlockRunError(RuntimeError):
    pass


def environment(name):
    """A variable that signoff sets for a command bench; a missing one fails the run."""
    value = os.environ.get(name)
    if not value:
        raise BlockRunError(f"{name} is not set")
    return value


def probe(path, model, parameter):
    return f"@m.xdut.{path}.msky130_fd_pr__{model}[{parameter}]"


def resistor_probes(name, units):
    """Head and body resistance summed over the units, and the substrate capacitance at the
    two ends of the chain (the first unit's r0 half and the last unit's r1 half)."""
    bases = [f"xdut.{unit}" for unit in units]
    return {
        f"{name}.r_head": " + ".join(f"@r.{base}.rhead[resistance]" for base in bases),
        f"{name}.r_body": " + ".join(f"@r.{base}.rbody[resistance]" for base in bases),
        f"{name}.c_end0": f"@c.{bases[0]}.xc0.c0[capacitance]",
        f"{name}.c_end1": f"@c.{bases[-1]}.xc1.c0[capacitance]",
    }


def probes():
    found = {}
    for device, (path, model) in DEVICES.items():
        for parameter in DEVICE_PARAMETERS:
            found[f"{device}.{parameter}"] = probe(path, model, parameter)
    for bit, path in enumerate(DAC_SWITCHES):
        found[f"dac{bit}.capbd"] = probe(path, "nfet_01v8", "capbd")
        found[f"dac{bit}.cgdo"] = probe(path, "nfet_01v8", "cgdo")
    for name, units in RESISTORS.items():
        found.update(resistor_probes(name, units))
    found["c_boost"] = "@c.xdut.xrgc.xcc.c1[capacitance]"
    found["c_avg"] = "@c.xdut.xpostamp.xcavg.c1[capacitance]"
    found["c_vcp"] = "@c.xdut.xrgc_filter.xcfilt_vcp.c1[capacitance]"
    for name, node in NODES.items():
        found[name] = f"v({node})"
    return found


def schematic_copy(source, target, cell, scale=None):
    """A leaf's schematic under the name CELL_schematic, so it can sit beside its extraction.

    scale: {instance: factor} widens devices of the copy (the width sweep).
    """
    text = pathlib.Path(source).read_text()
    renamed, count = re.subn(rf"^\.subckt {cell} ", f".subckt {cell}_schematic ", text, flags=re.M)
    if count != 1:
        raise BlockRunError(f"{source}: no subcircuit {cell}")
    for instance, factor in (scale or {}).items():
        pattern = re.compile(rf"^({re.escape(instance)} .*? W=)([0-9.]+)", re.M | re.I)
        renamed, count = pattern.subn(lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.4g}",
                                      renamed)
        if count != 1:
            raise BlockRunError(f"{source}: no device {instance} to widen")
    pathlib.Path(target).write_text(renamed)


def receiver_body(source):
    """The lines of receiver_open in receiver.spice, from .subckt to .ends."""
    lines = pathlib.Path(source).read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith(".subckt receiver_open ")), None)
    if start is None:
        raise BlockRunError(f"{source}: no subcircuit receiver_open")
    stop = next(i for i in range(start, len(lines)) if lines[i].startswith(".ends"))
    return lines[start:stop + 1]


def schematic_receiver(source, target):
    """receiver_open with every leaf's schematic copy in it, loop joined by the caller."""
    body = receiver_body(source)
    body[0] = body[0].replace("receiver_open", "receiver_schematic", 1)
    swapped = set()
    for index, line in enumerate(body):
        fields = line.split()
        if fields and fields[0].startswith("x") and fields[-1] in LEAVES:
            body[index] = " ".join(fields[:-1] + [f"{fields[-1]}_schematic"])
            if fields[-1] in swapped:
                raise BlockRunError(f"{source}: two instances of {fields[-1]} in receiver_open")
            swapped.add(fields[-1])
    missing = set(LEAVES) - swapped
    if missing:
        raise BlockRunError(f"{source}: no instance of {', '.join(sorted(missing))} in receiver_open")
    pathlib.Path(target).write_text("\n".join(body) + "\n")


def operating_point_deck(header, netlist, folder, scale=None, analysis=""):
    """Operating point of the receiver on the schematic leaves, printing every probe.

    scale: widens devices of the schematic rgc (the width sweep); analysis: more control
    lines after the probes (the width sweep adds its ac run).
    """
    folder = pathlib.Path(folder)
    copies = []
    for cell in LEAVES:
        copy = folder / f"{cell}_schematic.spice"
        schematic_copy(ROOT / f"build/xschem/{cell}.spice", copy, cell, scale if cell == "rgc" else None)
        copies.append(f".include {copy}")
    schematic_receiver(ROOT / "cells/receiver.spice", folder / "receiver_schematic.spice")
    lines = [
        "* model parameters: receiver on the schematic leaves, at one operating point",
        f".include {header}",
        f".include {netlist}",
        *copies,
        f".include {folder / 'receiver_schematic.spice'}",
        f".include {ROOT / 'benches/include/frontend.sp'}",
        f".include {ROOT / 'benches/include/midcode.sp'}",
        "xdut vdd vss in outp outn iref code0 code1 code2 code3 code4 code5 half compare swap settle decision vss"
        " pbias gate5 gate5 receiver_schematic",
        "vsupply vdd 0 {vdd}",
        "rsettle settle vss 1k",
        "ipd pd vss dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += echo_lines(probes())
    lines += [analysis, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def echo_lines(found):
    """Control lines that print each probe as a "name = value" line."""
    lines = []
    for name, expression in found.items():
        lines.append(f"let value = {expression}")
        lines.append(f'echo "{name} = $&value"')
    return lines


def bench_deck(name, header, netlist):
    """A plain bench deck of the project with the corner's header and the netlists included."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = deck.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def instance_line(path):
    """(kit model, size parameters) of a schematic device, from its cell's xschem netlist."""
    cell, instance = path.split(".")
    source = ROOT / "build/xschem" / f"{cell[1:]}.spice"
    joined = []
    for line in source.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == instance:
            model = next((i for i, field in enumerate(fields) if field.startswith("sky130_fd_pr__")), None)
            if model is None:
                break
            return fields[model], " ".join(fields[model + 1:])
    raise BlockRunError(f"{source}: no device {instance}")


def instance_parameters(path):
    """Size parameters of a schematic device, from its cell's xschem netlist."""
    return instance_line(path)[1]


def device_size(path):
    """(W, L, copies) in um of a schematic device; for a resistor's units in series (a tuple
    of RESISTORS), the width and copies of the first unit and the length of them all."""
    if not isinstance(path, str):
        sizes = [device_size(unit) for unit in path]
        return sizes[0][0], sum(size[1] for size in sizes), sizes[0][2]
    model, parameters = instance_line(path.removesuffix(".x0"))
    values = dict(re.findall(r"\b(W|L|mult)=([0-9.]+)\b", parameters))
    # the kit's fixed-width resistors carry their width in the model's name
    fixed = re.search(r"_(\d+)p(\d+)$", model)
    if "W" not in values and fixed:
        values["W"] = f"{fixed.group(1)}.{fixed.group(2)}"
    if "W" not in values or "L" not in values:
        raise BlockRunError(f"no W and L for {path}")
    return float(values["W"]), float(values["L"]), float(values.get("mult", 1))


def device_noise_deck(header, figures):
    """Each noise device alone at its own operating point, drain current read through 1 ohm."""
    lines = [
        "* model parameters: drain current noise of single devices at their operating points",
        f".include {header}",
    ]
    for index, name in enumerate(NOISE_DEVICES):
        path, model = DEVICES[name]
        # BSIM4 reports a PMOS's terminal voltages with the signs of an NMOS
        sign = -1.0 if model.startswith("pfet") else 1.0
        lines += [
            f"vg{index} g{index} 0 dc {sign * figures[name + '.vgs']:.6g} ac 1",
            f"vb{index} b{index} 0 dc {sign * figures[name + '.vbs']:.6g}",
            f"vd{index} dd{index} 0 dc {sign * figures[name + '.vds']:.6g}",
            f"rsense{index} dd{index} d{index} 1 noisy=0",
            f"x{index} d{index} g{index} 0 b{index} sky130_fd_pr__{model} {instance_parameters(path)}",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for index, name in enumerate(NOISE_DEVICES):
        lines += [
            f"noise v(d{index}) vg{index} dec 1 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
            "setplot noise1",
            "let low = onoise_spectrum[0] * onoise_spectrum[0]",
            "let high = onoise_spectrum[length(onoise_spectrum) - 1] * onoise_spectrum[length(onoise_spectrum) - 1]",
            f'echo "{name}.noise_low = $&low"',
            f'echo "{name}.noise_high = $&high"',
            "setplot const",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_noise(figures, name):
    """(thermal A^2/Hz, flicker A^2) so that the density is thermal + flicker / f."""
    low, high = figures[f"{name}.noise_low"], figures[f"{name}.noise_high"]
    flicker = max(low - high, 0.0) / (1.0 / NOISE_LOW_HZ - 1.0 / NOISE_HIGH_HZ)
    return high - flicker / NOISE_HIGH_HZ, flicker


def noise_names():
    return [f"{name}.noise_{end}" for name in NOISE_DEVICES for end in ("low", "high")]


def read_figures(text, expected=None):
    """name = number lines; every expected name must be there and be a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockRunError(f"garbled figure: {line.strip()!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BlockRunError(f"figure is not finite: {line.strip()!r}")
        found[match.group(1)] = value
    if expected is not None:
        missing = [name for name in expected if name not in found]
        if missing:
            raise BlockRunError(f"missing figures: {', '.join(missing[:5])}")
    return found


def run_ngspice(deck_text, folder, name):
    """Runs one deck in batch mode, returns its output; any ngspice error fails."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*(Error|error:)", line)]
    if result.returncode != 0 or errors:
        raise BlockRunError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}")
    return log


def drawn_wiring(netlist, source):
    """Extracted wiring capacitance by net of receiver_open, coupling counted as to ground.

    A port's capacitance goes to the receiver net on that pin, an inner net's to
    INSTANCE.NET. Cells without capacitors (the schematic ones) add nothing.
    """
    cells = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends", pathlib.Path(netlist).read_text(),
                             flags=re.M | re.S):
        cells[match.group(1)] = (match.group(2).split(), match.group(3))
    if "rgc" not in cells:
        raise BlockRunError(f"{netlist}: no subcircuit rgc")
    wiring = {}
    for line in receiver_body(source)[1:-1]:
        fields = line.split()
        if not fields or not fields[0].startswith("x") or fields[-1] not in cells:
            continue
        ports, body = cells[fields[-1]]
        nets = dict(zip(ports, fields[1:-1]))
        for element in body.splitlines():
            parts = element.split()
            if len(parts) < 4 or not parts[0].lower().startswith("c"):
                continue
            value = spice_number(parts[3])
            for net in parts[1:3]:
                name = nets.get(net, f"{fields[0]}.{net}")
                wiring[name] = wiring.get(name, 0.0) + value
    return wiring


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise BlockRunError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wire_loads(source):
    """The estimated wire loads (cw_*) of receiver.spice, by net."""
    loads = {}
    for line in pathlib.Path(source).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("cw_"):
            loads[fields[1]] = loads.get(fields[1], 0.0) + spice_number(fields[3])
    if not loads:
        raise BlockRunError(f"{source}: no wire loads")
    return loads


@dataclasses.dataclass
class Device:
    """Small-signal parameters of one device at its operating point."""

    id: float
    gm: float
    gmb: float
    gds: float
    vgs: float
    vds: float
    vth: float
    vdsat: float
    c_gs: float
    c_gd: float
    c_gb: float
    c_db: float
    c_sb: float

    @property
    def c_gg(self):
        return self.c_gs + self.c_gd + self.c_gb


def device(figures, name):
    """BSIM4 reports intrinsic transcapacitances as negative and overlaps apart."""
    value = lambda parameter: figures[f"{name}.{parameter}"]
    return Device(
        id=abs(value("id")),
        gm=value("gm"),
        gmb=value("gmbs"),
        gds=value("gds"),
        vgs=value("vgs"),
        vds=value("vds"),
        vth=value("vth"),
        vdsat=value("vdsat"),
        c_gs=-value("cgs") + value("cgso"),
        c_gd=-value("cgd") + value("cgdo"),
        c_gb=-value("cgb") + value("cgbo"),
        c_db=value("capbd"),
        c_sb=value("capbs"),
    )
