"""Comparator bench decks: the receiver's operating point first, then the comparator alone."""

import pathlib
import re

ROOT_INCLUDE = re.compile(r"^\.include \$ROOT/(\S+)$", re.M)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)
COMMON_MODE = "common_mode_v"
FIGURES = ("offset_mv", "decision_ns", "swapped_offset_mv", "chopped_offset_mv")


def defined_cells(netlist):
    """Names of the subcircuits that a netlist text defines, in lower case."""
    return {name.lower() for name in SUBCIRCUIT.findall(netlist)}


def missing_leaves(netlist, leaves):
    """The leaves that the netlist text does not define, in the order given."""
    defined = defined_cells(netlist)
    return [leaf for leaf in leaves if leaf.lower() not in defined]


def compose(template, root, includes, parameters=None):
    """A deck from a template: its title, the includes, parameters, then the rest of it.

    $ROOT in the template becomes the project's root, as signoff does for plain decks. A project
    file that the template includes and that holds $ROOT itself (the logic's d_cosim path) is put
    inline with it resolved, as signoff does too, because ngspice leaves $ROOT unread.
    """
    if "\n" not in template or not template.startswith("*"):
        raise ValueError("a deck template starts with a title line")
    title, body = template.split("\n", 1)
    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={value:.9g}" for name, value in (parameters or {}).items()]
    lines.append(ROOT_INCLUDE.sub(lambda match: _inline(match, root), body).replace("$ROOT", str(root)))
    return "\n".join(lines)


def _inline(match, root):
    """An include line with its file inline where the file holds $ROOT; a missing file is left to ngspice."""
    path = pathlib.Path(str(root)) / match[1]
    text = path.read_text() if path.is_file() else ""
    return text.replace("$ROOT", str(root)) if "$ROOT" in text else match[0]


def check_measures(log):
    """A failed meas keeps the value that its name held before, so any failure voids the run."""
    failed = re.findall(r"^\s*(?:Error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed!)", log, re.M | re.I)
    if failed:
        names = sorted({first or second for first, second in failed})
        raise ValueError(f"measure failed: {', '.join(names)}")


def check_operating_point(log):
    """ngspice falls back to a transient when the operating point fails, which can leave latches unsettled."""
    if re.search(r"^\s*Transient op started", log, re.M):
        raise ValueError("the operating point converged only through ngspice's transient fallback")
