#!/usr/bin/env python3
"""Sizes strobe_dly from the delay and gm/ID tables; --check compares them with cells/strobe_dly.sp."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELL = ROOT / "cells" / "strobe_dly.sp"
VDD = {"ss": 0.665, "tt": 0.7, "ff": 0.735}
CSCALE = {"ss": 1.15, "tt": 1.0, "ff": 0.85}
RSCALE = CSCALE

# targets
FINE_SS = 2.1  # ps, one code step at ss
LARGEST_SS = 2.5  # ps, largest step at ss with doubled wire, boundaries included (limit 3)
RANGE_FF = 90.0  # ps, first code to last at ff (limit 84)
STEPS_PER_TAP = 8
# The boundary steps spread around the pair delay less seven fine steps. One that flips the middle or root
# select leaves the old tap partly loaded by the tree and comes out up to DEEP_BOUNDARY longer, and the leaf
# flips 7 to 8 and 39 to 40 come out up to SHALLOW_BOUNDARY shorter. Both shrink as the chain stage grows,
# since the stage drives the tree.
DEEP_BOUNDARY = 0.7
SHALLOW_BOUNDARY = {"ss": 0.85, "tt": 0.8, "ff": 0.55}
MONOTONIC_FF = 0.2  # ps, least boundary step at ff

# fixed choices
CHAIN_FINS = 36  # tree and wire loads small beside the stage's own
FIRST_FINS = 24  # first inverter, the ck_in load of clk_rx
FINE_FINS = 3  # drivers of the two fine nodes
GATE_FINS_FINE = 3  # next gate on each fine node
HALF_TAP_CAP = 0.9  # fF on every h node: the load a leaf pass gate puts on a tap
WIRE = 0.15  # fF a net

# Fitted to the blocks bench's strobe walk of the cell at wire 1 and 2. The next stage's slow input adds about
# half again to the fine step. The gates' part of the pair delay runs about twice its Elmore estimate, less at ff,
# where the gate charge the estimate assumes is a larger share of the delay. The wire's part is linear and takes
# only a quarter more, which puts the pair within 0.03 ps at wire 2 at all three corners.
FINE_FIT = {"ss": 1.542, "tt": 1.474, "ff": 1.432}
PAIR_FIT = {"ss": 2.31, "tt": 2.14, "ff": 1.98}
WIRE_FIT = 1.25


def table(name, corner):
    with open(TABLES / f"{name}_{corner}.csv") as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def slope(corner):
    """ps/fF of a one-fin slvt inverter, mean of rise and fall, between 0.5 and 2 fF."""
    rows = {float(row["load_ff"]): (float(row["tfall"]) + float(row["trise"])) / 2 for row in table("delay", corner) if row["flavour"] == "slvt"}
    return (rows[2] - rows[0.5]) / 1.5


def gate_curve(corner, device):
    rows = table("gmid", corner)
    low = min(float(row["vds"]) for row in rows)
    return np.array(sorted((float(row["vgs"]), float(row["cgg_af"])) for row in rows
                           if row["device"] == device and float(row["vds"]) == low))


def varactor_per_fin(corner):
    """fF a fin that a pmos varactor adds when its source and drain go to vdd: gate charge over the swing,
    less what it keeps when off."""
    curve = gate_curve(corner, "pmos_slvt")
    return float(np.mean(curve[:, 1] - curve[0, 1])) / 1000


def gate_pair_per_fin(corner):
    """fF a fin of an nmos and pmos gate pair, averaged over the swing."""
    return (np.mean(gate_curve(corner, "pmos_slvt")[:, 1]) + np.mean(gate_curve(corner, "nmos_slvt")[:, 1])) / 1000


def fine_step(corner, unit):
    """Both fine nodes gain one unit of varactor; each node is driven by a FINE_FINS inverter."""
    return FINE_FIT[corner] * 2 * slope(corner) / FINE_FINS * unit * varactor_per_fin(corner)


def pair_delay(corner, resistor, wire=1.0):
    """Two chain stages: the inverter charges its own node and, through the resistor, the next gate."""
    def stage(far, near):
        return slope(corner) / CHAIN_FINS * (near + far) + 0.69 * resistor * RSCALE[corner] * far * 1e-3

    gates = stage(CHAIN_FINS * gate_pair_per_fin(corner), HALF_TAP_CAP * CSCALE[corner] / 2)
    wires = stage(WIRE * wire, 1.5 * WIRE * wire)
    return 2 * (PAIR_FIT[corner] * gates + WIRE_FIT * wires)


def solve(corner, wanted, wire=1.0):
    """Chain resistor that gives a pair delay of wanted ps at a corner."""
    low, high = 100.0, 5000.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if pair_delay(corner, middle, wire) < wanted else (low, middle)
    return low


def size():
    unit = round(FINE_SS / fine_step("ss", 1))
    fine_ss, fine_ff = fine_step("ss", unit), fine_step("ff", unit)
    # The step limit at ss with doubled wire caps the pair delay. The range and the shortest boundary step at ff
    # set its floor.
    most = solve("ss", (STEPS_PER_TAP - 1) * fine_ss + LARGEST_SS - DEEP_BOUNDARY, wire=2)
    least = max(solve("ff", (RANGE_FF - (STEPS_PER_TAP - 1) * fine_ff) / (STEPS_PER_TAP - 1)),
                solve("ff", (STEPS_PER_TAP - 1) * fine_ff + SHALLOW_BOUNDARY["ff"] + MONOTONIC_FF))
    if least > most:
        raise SystemExit(f"no chain resistor meets both: at least {least:.0f} Ohm for the range and monotonic steps at ff, "
                         f"at most {most:.0f} for the step")
    return {
        "chain_fins": CHAIN_FINS,
        "first_fins": FIRST_FINS,
        "chain_ohm": int(round(most, -1)),
        "chain_ohm_floor": round(least),
        "trim_ohm": 685,
        "half_tap_ff": HALF_TAP_CAP,
        "tree_nmos_fins": 3,
        "tree_pmos_fins": 6,
        "fine_fins": FINE_FINS,
        "varactor_unit_fins": unit,
        "output_fins": 6,
        "window_nmos_fins": 2,
        "window_pmos_fins": 4,
    }


def report(sizes):
    print("strobe_dly sizes")
    for name, value in sizes.items():
        print(f"  {name:20s} {value}")
    print("\ncorner  wire  fine step  pair delay  largest step  least step  range (model, ps)")
    for corner in ("ss", "tt", "ff"):
        for wire in (1, 2):
            fine = fine_step(corner, sizes["varactor_unit_fins"])
            pair = pair_delay(corner, sizes["chain_ohm"], wire)
            largest = max(fine, pair - (STEPS_PER_TAP - 1) * fine + DEEP_BOUNDARY)
            least = min(fine, pair - (STEPS_PER_TAP - 1) * fine - SHALLOW_BOUNDARY[corner])
            span = (STEPS_PER_TAP - 1) * pair + (STEPS_PER_TAP - 1) * fine
            print(f"  {corner}    {wire}     {fine:6.2f}     {pair:6.2f}      {largest:6.2f}      {least:6.2f}      {span:6.1f}")
    print(f"\ntargets: fine step {FINE_SS} ps and largest step {LARGEST_SS} ps at ss with doubled wire (limit 3), "
          f"range {RANGE_FF} ps at ff (limit 84), least step {MONOTONIC_FF} ps at ff")


def parse(path):
    """{instance: (nfin or value)} for the devices and elements the sizes name."""
    found = {}
    for line in path.read_text().split("\n"):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        parts = line.split()
        if parts[0].startswith("N"):
            fins = re.search(r"nfin=(\d+)", line)
            found[parts[0]] = int(fins.group(1))
        elif parts[0][0] in "RC":
            value = re.match(r"\{([\d.]+)f?\*", parts[3])
            found[parts[0]] = float(value.group(1)) if value else None
    return found


def check(sizes):
    cell = parse(CELL)
    unit = sizes["varactor_unit_fins"]
    wanted = {}
    for k in range(8):
        for node in (f"h{k}", f"tap{k}"):
            wanted[f"N{node}n"] = wanted[f"N{node}p"] = sizes["chain_fins"]
            wanted[f"R{node}"] = sizes["chain_ohm"]
        wanted[f"Ch{k}"] = sizes["half_tap_ff"]
    wanted["Nh0n"] = wanted["Nh0p"] = sizes["first_fins"]
    wanted["Ntailn"] = wanted["Ntailp"] = sizes["chain_fins"]
    wanted["Rtrim"] = sizes["trim_ohm"]
    for mux in ("leaf0", "leaf1", "leaf2", "leaf3", "mid0", "mid1", "root"):
        for side in "ab":
            wanted[f"N{mux}{side}n"] = sizes["tree_nmos_fins"]
            wanted[f"N{mux}{side}p"] = sizes["tree_pmos_fins"]
    for node in ("fa", "fb"):
        wanted[f"N{node}n"] = wanted[f"N{node}p"] = sizes["fine_fins"]
    for bit in range(3):
        wanted[f"Nvara{bit}"] = wanted[f"Nvarb{bit}"] = unit << bit
    wanted["Noutn"] = wanted["Noutp"] = sizes["output_fins"]
    # fa carries a copy of the fine window's gate on fb
    for name in ("Nfwnb", "Nfdn"):
        wanted[name] = sizes["window_nmos_fins"]
    for name in ("Nfwpb", "Nfdp"):
        wanted[name] = sizes["window_pmos_fins"]
    wrong = [f"{name}: cell {cell.get(name)}, sizing {value}" for name, value in wanted.items() if cell.get(name) != value]
    for line in wrong:
        print(f"differs: {line}")
    print(f"checked {len(wanted)} sizes, {len(wrong)} differ")
    return 1 if wrong else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    sizes = size()
    report(sizes)
    return check(sizes) if args.check else 0


if __name__ == "__main__":
    sys.exit(main())
