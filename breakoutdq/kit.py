"""ASAP7 standard cells for our own ngspice runs, in the form its OSDI models take."""

import re

from .spice import KIT

NETLIST = KIT / "netlist" / "asap7sc7p5t_28_R.sp"
NAME = re.compile(r"\b\w+_ASAP7_75t_R\b")


def _subcircuits():
    text = NETLIST.read_text(errors="replace")
    parts = {}
    for part in re.split(r"(?im)^(?=\.subckt\s)", text)[1:]:
        body = part.split("\n.ends", 1)[0] + "\n.ends\n"
        parts[body.split()[1].lower()] = body
    return parts


def _ngspice(body):
    lines = []
    for line in body.split("\n"):
        line = re.sub(r"\s\$[XY]=\S+", "", line)
        if re.match(r"(?i)^m\w*\s", line):
            line = "N" + line
            line = re.sub(r"(?i)\sW=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


def netlist(names):
    """The named cells and the parasitic subcircuits they call, as one text."""
    parts, wanted, text = _subcircuits(), [name.lower() for name in names], []
    for name in wanted:
        if name not in parts:
            raise KeyError(f"the kit has no cell {name}")
        for key in [key for key in parts if key.startswith(f"pm_{name}%")] + [name]:
            text.append(_ngspice(parts[key]))
    return "\n".join(text)


def used(text):
    return sorted({match.group(0) for match in NAME.finditer(text) if not match.group(0).upper().startswith("PM_")})
