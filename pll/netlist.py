"""Devices of a block found by their terminals, in its schematic or its extracted netlist."""

import re
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def subcircuit(netlist, name):
    """Lines of one subcircuit, continuation lines joined."""
    text = Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text)
    if not body:
        raise NetlistError(f"{name} is not in {netlist}")
    lines = []
    for line in body[1].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def mosfets(netlist, name, drain=None, gate=None, source=None, model=None):
    """(instance, model, sign) of each kit MOSFET in the subcircuit whose terminals match.

    A kit MOSFET is an X instance with drain, gate, source and body first, then its model.
    An extracted device may have drain and source exchanged: it matches too, with sign -1,
    so that sign times its drain current is the current into the wanted drain.
    """
    found = []
    for line in subcircuit(netlist, name):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        kind = words[5].lower()
        if "fet" not in kind or (model and model not in kind):
            continue
        terminals = [word.lower() for word in words[1:4]]
        for sign, order in ((1, terminals), (-1, terminals[::-1])):
            if all(want is None or want == have for want, have in zip((drain, gate, source), order)):
                found.append((words[0].lower(), kind, sign))
                break
    return found


def current(path, devices):
    """ngspice expression for the summed drain current of devices under an instance path."""
    if not devices:
        raise NetlistError(f"no device under {path} to measure")
    text = ""
    for instance, kind, sign in devices:
        text += f" {'+' if sign > 0 else '-'} @m.{path}.{instance}.m{kind}[id]"
    return "(" + text.strip().removeprefix("+ ") + ")"
