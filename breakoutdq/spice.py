"""Corners, deck headers and ngspice runs."""

import dataclasses
import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "breakoutdq.limits.toml"
CELLS = ROOT / "cells"
CHANNEL = ROOT / "channel" / "board.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float = 1.0
    cscale: float = 1.0
    wire: float = 1.0

    def with_wire(self, wire):
        return dataclasses.replace(self, wire=wire)


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        params = entry.get("params", {})
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      float(params.get("rscale", 1)), float(params.get("cscale", 1)), float(params.get("wire", 1)))
    return found


def corner_from_environment(default="tt"):
    """The corner that signoff names in SIGNOFF_*, or one of ours by name when run by hand."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return corners()[default]
    return Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                  float(os.environ.get("SIGNOFF_RSCALE", 1)), float(os.environ.get("SIGNOFF_CSCALE", 1)),
                  float(os.environ.get("SIGNOFF_WIRE", 1)))


def hand_corner(name=None, wire=None):
    """A bench's corner when run by hand (--corner, --wire); None under signoff unless a corner is named."""
    if not name and os.environ.get("SIGNOFF_CORNER"):
        return None
    corner = corners()[name or "tt"]
    return corner.with_wire(wire) if wire else corner


def header(corner):
    return "\n".join([
        f".include {KIT}/models/ngspice/7nm_{corner.process.upper()}.pm",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} rscale={corner.rscale} cscale={corner.cscale} wire={corner.wire}",
    ]) + "\n"


# Levels above the leaf cells, with the cells they call. Sign-off lists leaf cells only, so every deck on the
# transistor cells includes these itself.
PARENTS = {"tx_driver": ("tx_leg", "tx_leg_down")}


def cell_files(names=None):
    """The leaf cells' netlists, every leaf by default."""
    if names is None:
        return sorted(path for path in CELLS.glob("*.sp") if path.stem not in PARENTS)
    return [CELLS / f"{name}.sp" for name in names]


def defined(path, seen=None):
    """Names of the subcircuits that a netlist defines, through its .include lines."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    text = path.read_text(errors="replace")
    names = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    for included in re.findall(r"(?im)^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", text):
        names |= defined(path.parent / included, seen)
    return names


def parent_files(netlist):
    """The parents whose cells the netlist holds and which it does not define itself."""
    found = defined(netlist)
    return [(CELLS / f"{parent}.sp").resolve() for parent, children in PARENTS.items()
            if parent not in found and all(child in found for child in children)]


SUBCIRCUIT = re.compile(r"(?ims)^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*\n?")


def single_definitions(text):
    """The netlist with each subcircuit defined once.

    A cell netlist that calls another cell carries its own copy of it, so a bench's netlist of several cells can
    define the slicer twice. ngspice ignores the second copy but mangles the .param lines inside it and then
    fails, so every later copy is dropped. Two copies that differ are an error, since either may be meant."""
    first, kept, position = {}, [], 0
    for match in SUBCIRCUIT.finditer(text):
        name, body = match[1].lower(), match[0]
        kept.append(text[position:match.start()])
        position = match.end()
        if name not in first:
            first[name] = body
            kept.append(body)
        elif body.strip() != first[name].strip():
            raise SimulationError(f"the netlist defines subcircuit {name} twice, differently")
    kept.append(text[position:])
    return "".join(kept)


def run_counted(command, folder, environment, log, minutes):
    """Runs command with its output in log: (exit code, or None after minutes, CPU seconds of that process)."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT)
    deadline = time.monotonic() + minutes * 60
    while True:
        # wait4 reaps this child alone and gives its own usage, where RUSAGE_CHILDREN mixes in runs of other threads
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, usage.ru_utime + usage.ru_stime
        time.sleep(0.05)


class Session:
    """Where a bench runs: the header and cell netlist that signoff gives, or our own for a run by hand."""

    def __init__(self, folder, corner=None, cells=None, files=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}  # CPU seconds of each run by name, its own process alone, so runs may overlap
        given_header, given_netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        self.corner = corner or corner_from_environment()
        self.given = bool(given_header and given_netlist and corner is None and files is None)
        if self.given:
            self.header_text = Path(given_header).read_text()
            self.netlist = Path(given_netlist)
            text = self.netlist.read_text(errors="replace")
            single = single_definitions(text)
            if single != text:
                self.netlist = self.folder / "cells.spice"
                self.netlist.write_text(single)
            self.environment = dict(os.environ)
        else:
            self.header_text = header(self.corner)
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text("\n".join(Path(path).read_text() for path in (files if files is not None else cell_files(cells))))
            init = self.folder / "spiceinit"
            init.mkdir(exist_ok=True)
            (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {KIT}/models/osdi/bsimcmg.osdi\n")
            self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
        self.parents = parent_files(self.netlist) if files is None else []
        # Our header follows signoff's, so wire=2 runs and hand runs take the corner's parameters.
        self.params = f".param vdd={self.corner.vdd} rscale={self.corner.rscale} cscale={self.corner.cscale} wire={self.corner.wire}\n"

    def _repeats_parent(self, line):
        match = re.match(r"(?i)^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line)
        if not match:
            return False
        path = Path(match[1])
        return any((base / path).resolve() in self.parents for base in (self.folder, ROOT))

    def deck(self, title, body):
        # ngspice ignores a second copy of a parent but fails on the .param inside it, so a body's own include
        # of a parent is dropped.
        body = "\n".join(line for line in body.split("\n") if not self._repeats_parent(line))
        parents = "".join(f".include {path}\n" for path in self.parents)
        return f"* {title}\n{self.header_text}{self.params}.include {self.netlist}\n{parents}{body}\n.end\n"

    def run(self, name, body, minutes=30):
        """Run a deck body in its own file and return the log. Any ngspice error raises SimulationError."""
        from . import kit
        if not self.given and (names := kit.used(body)):
            (self.folder / f"{name}.kit.spice").write_text(kit.netlist(names))
            body = f".include {self.folder / f'{name}.kit.spice'}\n" + body
        path = self.folder / f"{name}.sp"
        path.write_text(self.deck(name, body))
        log = self.folder / f"{name}.log"
        returncode, self.cpu[name] = run_counted(["ngspice", "-b", path.name], self.folder, self.environment, log, minutes)
        if returncode is None:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
        text = log.read_text(errors="replace")
        bad = [line.strip() for line in text.split("\n") if ERROR.search(line)]
        if returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice failed ({bad[0] if bad else f'exit code {returncode}'}); see {log}")
        if "run simulation(s) aborted" in text or ("tran" in body.lower() and "Transient analysis" not in text and "No. of Data Rows" not in text):
            raise SimulationError(f"{name}: no analysis finished; see {log}")
        return text


def measures(text):
    """{name: value} of the lines 'name = number' that .meas and print write."""
    found = {}
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for match in re.finditer(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({number})(?:\s+(?:targ|from|at|with)=.*)?\s*$", text):
        found[match[1].lower()] = float(match[2])
    return found


def read_wrdata(path, names):
    """A wrdata file of the vectors names, written with wr_singlescale and wr_vecnames: {name: array}, and 'x' for the scale."""
    import numpy as np
    lines = Path(path).read_text().strip().split("\n")
    heading = lines[0].split()
    if len(heading) != len(names) + 1:
        raise SimulationError(f"{path}: expected {len(names) + 1} columns, found {heading}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or len(data) < 2:
        raise SimulationError(f"{path}: garbled data ({data.shape})")
    return {"x": data[:, 0]} | {name: data[:, index + 1] for index, name in enumerate(names)}
