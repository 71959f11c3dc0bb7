#!/usr/bin/env python3
"""Sizes tx_retime and tx_mux4 from the device tables; --check compares the cell netlists with these sizes."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breakoutdq.spice import corners  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELLS = {"tx_retime": ROOT / "cells" / "tx_retime.sp", "tx_mux4": ROOT / "cells" / "tx_mux4.sp"}

UI = 1e3 / 12  # ps
WIRE = 0.15 * 2  # fF, doubled-wire case
DRIVER_INPUT = 1.5  # fF
KIT_FINS = 3  # fins a side in each finger of INVx<N>


def read(name):
    with open(TABLES / name) as stream:
        lines = [line for line in stream if not line.startswith("#")]
    return list(csv.DictReader(lines))


def interpolate(x, xs, ys):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return ys[-2] + (ys[-1] - ys[-2]) * (x - xs[-2]) / (xs[-1] - xs[-2])


class Corner:
    """One corner's tables, per fin."""

    def __init__(self, name):
        self.name = name
        self.vdd = corners()[name].vdd
        self.delay = {}
        for row in read(f"delay_{name}.csv"):
            self.delay.setdefault(row["flavour"], []).append({key: float(value) for key, value in row.items() if key != "flavour"})
        self.gmid = read(f"gmid_{name}.csv")
        self.triode = read(f"triode_{name}.csv")

    def curve(self, flavour, column):
        rows = self.delay[flavour]
        return [row["load_ff"] for row in rows], [row[column] for row in rows]

    def at(self, flavour, column, load):
        """A unit inverter's delay or 20-80 % slew (ps) into load fF per fin."""
        return interpolate(load, *self.curve(flavour, column))

    def load_for(self, flavour, column, limit):
        """The load per fin (fF) at which the unit inverter's figure reaches limit ps."""
        loads, values = self.curve(flavour, column)
        return interpolate(limit, values, loads)

    def self_load(self, flavour):
        """The unit inverter's own output capacitance (fF): where its delay line meets zero."""
        loads, values = self.curve(flavour, "trise")
        slope = (values[2] - values[1]) / (loads[2] - loads[1])
        return values[1] / slope - loads[1]

    def cgg(self, device):
        """Gate capacitance per fin (fF), averaged over a full gate swing at vds = vdd/2."""
        rows = [row for row in self.gmid if row["device"] == device and abs(float(row["vds"]) - self.vdd / 2) < 1e-3]
        return sum(float(row["cgg_af"]) for row in rows) / len(rows) * 1e-3

    def off_current(self, device):
        """Drain current per fin (nA) with the gate off and vdd across the device."""
        rows = [row for row in self.gmid if row["device"] == device and abs(float(row["vds"]) - self.vdd) < 1e-3]
        return float(min(rows, key=lambda row: float(row["vgs"]))["id_ua"]) * 1e3

    def resistance(self, device):
        """Chord resistance per fin (Ohm) of a fully-on device at half the supply."""
        rows = [row for row in self.triode if row["device"] == device]
        return interpolate(self.vdd / 2, [float(row["vds"]) for row in rows], [float(row["r_chord_ohm"]) for row in rows])


SS, TT = Corner("ss"), Corner("tt")
CGG = (TT.cgg("nmos_lvt") + TT.cgg("pmos_lvt")) / 2
SELF = SS.self_load("lvt")


def stage_delay(series, gate_fins, corner=SS):
    """A 1-fin stage of series devices into gate_fins of gate, doubled wire and its own junctions (ps)."""
    load = gate_fins * CGG + WIRE + series * SELF / 2
    return series * corner.at("lvt", "trise", load)


# gates of tx_retime on each clock pin, one fin each
RETIME_CLOCK = {"ck0": 3, "ck180": 3, "ck90": 5, "ck270": 5, "ck1p5": 24, "ck1p5b": 24}


def junction(fins):
    """Drain junction and overlap of fins devices on a node (fF), half a unit inverter's self load a fin."""
    return fins * SELF / 2


def sizes():
    """(cell, device, fins, reason) in netlist order."""
    rows = []
    # the lane's NAND3 and the NAND2 ratios were set for equal rise and fall of out at ss in the bench
    lane = {"Nni": 2, "Npi": 3, "Npo": 2, "Npc": 2, "Npx": 2, "Nno": 5, "Nnc": 5, "Nnx": 5}
    merge = {"p": 3, "n": 3}

    def add(cell, devices, fins, reason):
        for device in devices.split():
            rows.append((cell, device, fins, reason))

    # retime latches: minimum fins wherever the stage has an open phase of a UI or more
    latch = stage_delay(2, 2)
    gate = stage_delay(3, 2)
    pick = stage_delay(3, lane["Nni"] + lane["Npi"])
    add("tx_retime_pass", "Nn Np", 1, "input from a driven pin into one gate pair")
    add("tx_retime_latch", "Npd Npe Nne Nnd", 1, f"2-stack into one gate pair: {latch:.0f} ps at ss against a 2 UI open phase")
    add("tx_retime_gate", "Npd Npf Nps Nns Nnf Nnd", 1, f"3-stack into one gate pair: {gate:.0f} ps at ss against a 2 UI open phase")
    add("tx_retime_pick", "Npe Nne Npas Npad Nnas Nnad Npbs Npbd Nnbs Nnbd", 1,
        f"3-stack into a mux lane input: {pick:.0f} ps at ss against a 2 UI open phase")

    # NOR2 to out: step-driven slew at ss into the driver input held to 12.5 ps (0.15 UI), the same rule as
    # the clock edges. Each PMOS stack pair pulls up like one device of its fins.
    load = DRIVER_INPUT + WIRE
    rise = math.ceil(load / SS.load_for("lvt", "srise", 12.5))
    fall = math.ceil(load / SS.load_for("lvt", "sfall", 12.5))
    output_p, output_n = rise, max(fall, rise)
    add("tx_mux4", "Nne Nno", output_n,
        f"slew rule needs {fall} (12.5 ps at ss into {load:.2f} fF, the stated driver input and 2x wire); {output_n} matches the pull-up")
    add("tx_mux4", "Npet Npob Npot Npeb", output_p, f"slew rule needs {rise}; two stacks of two pull up like one device of {output_p}")

    # NAND2 of two lanes into one NOR2 input
    node = (output_n + 2 * output_p) * CGG + WIRE + junction(2 * merge["p"] + 2 * merge["n"])
    merge_fall = SS.at("lvt", "tfall", node / merge["n"])
    merge_rise = SS.at("lvt", "trise", node / merge["p"])
    add("tx_mux4_nand2", "Np0 Np1", merge["p"], f"{merge_rise:.1f} ps at ss into {node:.2f} fF; sets the falling edge of out")
    add("tx_mux4_nand2", "Nn0t Nn1b Nn1t Nn0b", merge["n"],
        f"two stacks pull down like one {merge['n']}-fin device, {merge_fall:.1f} ps at ss; sets the rising edge of out")

    # lane: inverter, then a NAND3 whose open device turns on last
    g = (2 * merge["n"] + merge["p"]) * CGG + WIRE + junction(lane["Npo"] + lane["Npc"] + lane["Npx"] + lane["Nno"])
    stack = 3 * SS.at("lvt", "tfall", (g + 2 * junction(lane["Nno"])) / lane["Nno"])
    pull_up = SS.at("lvt", "trise", g / lane["Npc"])
    x = (lane["Npx"] + lane["Nnx"]) * CGG + WIRE + junction(lane["Nni"] + lane["Npi"])
    settle = max(SS.at("lvt", "trise", x / lane["Npi"]), SS.at("lvt", "tfall", x / lane["Nni"]))
    add("tx_mux4_lane", "Nni", lane["Nni"], f"x settles in {settle:.0f} ps at ss against a UI, and d sees a small gate pair")
    add("tx_mux4_lane", "Npi", lane["Npi"], "2:3 for equal rise and fall at ss")
    add("tx_mux4_lane", "Npo Npc Npx", lane["Npc"],
        f"g rises in {pull_up:.1f} ps at ss into {g:.2f} fF through the close device; each adds to the clock load")
    add("tx_mux4_lane", "Nno Nnc Nnx", lane["Nno"],
        f"3-stack, {stack:.1f} ps at ss by the tables; 5 against Npc's 2 gives equal rise and fall of out in the bench")

    # clock dummies balance tx_retime's extra gates on ck90 and ck270
    dummy = RETIME_CLOCK["ck90"] - RETIME_CLOCK["ck0"]
    add("tx_mux4", "Nnd Npd", dummy, "tx_retime puts this many more fins on ck90 and ck270 than on ck0 and ck180")
    return rows


def clock_pins(rows):
    """Gate fins and capacitance per clock pin of one bit (tx_retime and tx_mux4 together)."""
    fins = {(row[0], row[1]): row[2] for row in rows}
    # each phase opens one lane and closes another
    mux = sum(fins[("tx_mux4_lane", device)] for device in ("Npo", "Nno", "Npc", "Nnc"))
    dummy = {"ck0": fins[("tx_mux4", "Nnd")], "ck180": fins[("tx_mux4", "Npd")]}
    per_bit = {}
    for pin, count in RETIME_CLOCK.items():
        total = count + (mux if pin not in ("ck1p5", "ck1p5b") else 0) + dummy.get(pin, 0)
        per_bit[pin] = (total, total * CGG)
    return per_bit


def kit_inverter(per_bit):
    """The smallest INVx<N> whose step-driven slew at ss into two bits and their wire is 12.5 ps or less.

    The clock edges open and close the mux windows, so they are kept to 0.15 UI.
    """
    worst = max(capacitance for _, capacitance in per_bit.values())
    load = 2 * worst + 4 * WIRE
    for size in range(2, 9):
        fins = KIT_FINS * size
        slew = max(SS.at("rvt", "srise", load / fins), SS.at("rvt", "sfall", load / fins))
        if slew <= 12.5:
            return size, load, slew
    raise SystemExit("no kit inverter up to INVx8 meets the clock slew")


def netlist_fins(path):
    found, cell = {}, None
    for line in path.read_text().split("\n"):
        if match := re.match(r"(?i)^\.subckt\s+(\S+)", line):
            cell = match[1]
        elif re.match(r"(?i)^\.ends", line):
            cell = None
        elif cell and re.match(r"^N\w*\s", line):
            fins = re.search(r"\bnfin=\{?(\d+)\}?", line)
            found[(cell, line.split()[0])] = int(fins[1]) if fins else None
    return found


def check(rows):
    wanted = {(cell, device): fins for cell, device, fins, _ in rows}
    found = {}
    for path in CELLS.values():
        found.update(netlist_fins(path))
    bad = 0
    for key in sorted(set(wanted) | set(found)):
        if wanted.get(key) != found.get(key):
            print(f"{key[0]} {key[1]}: sizing says {wanted.get(key)}, netlist has {found.get(key)}")
            bad += 1
    counts = {}
    instances = {"tx_retime": {"tx_retime_pass": 4, "tx_retime_latch": 12, "tx_retime_gate": 2, "tx_retime_pick": 4},
                 "tx_mux4": {"tx_mux4_lane": 4, "tx_mux4_nand2": 2, "tx_mux4": 1}}
    for cell, parts in instances.items():
        counts[cell] = sum(count * sum(1 for key in found if key[0] == part) for part, count in parts.items())
    print(f"devices: tx_retime {counts['tx_retime']}, tx_mux4 {counts['tx_mux4']}")
    print("netlists match the sizing" if not bad else f"{bad} devices differ")
    return 1 if bad else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    rows = sizes()
    if args.check:
        return check(rows)

    print(f"{'cell':16} {'device':6} {'nfin':>4}  reason")
    for cell, device, fins, reason in rows:
        print(f"{cell:16} {device:6} {fins:>4}  {reason}")

    print(f"\ngate capacitance {CGG:.3f} fF a fin (tt, full swing); unit lvt self load {SELF:.2f} fF (ss)")
    per_bit = clock_pins(rows)
    print("clock pins of one bit:")
    for pin, (fins, capacitance) in per_bit.items():
        print(f"  {pin:7} {fins:3} fins  {capacitance:.2f} fF")
    size, load, slew = kit_inverter(per_bit)
    print(f"clock buffer: INVx{size}_ASAP7_75t_R, {slew:.1f} ps step-driven slew at ss into {load:.2f} fF")

    held = 6 * UI
    node = 2 * CGG + WIRE + SELF
    droop = SS.off_current("nmos_lvt") * held * 1e-3 / node
    print(f"longest hold {held:.0f} ps: {droop:.1f} mV of leakage droop at ss on a {node:.2f} fF node")
    return 0


if __name__ == "__main__":
    sys.exit(main())
