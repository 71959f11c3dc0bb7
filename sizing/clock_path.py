#!/usr/bin/env python3
"""Sizes clk_rx and clk_buf from the swept gm/ID and delay tables; --check compares the sizes in the two cells."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELLS = {"clk_rx": ROOT / "cells" / "clk_rx.sp", "clk_buf": ROOT / "cells" / "clk_buf.sp"}

VDD = 0.7
CLOCK_GHZ = 6.0
WIRE_FF = 0.15 * 2

# clk_rx targets
REFERENCE_UA = 35.0
REFERENCE_VSG = 0.42
MIRROR = 4
PAIR_GM_ID = 10.5
DRAIN_COMMON_MODE = 0.175
COUPLING_OVER_GATE = 20
MILLER = 2.0
HIGH_PASS_DIVIDER = 8
STROBE_INPUT_FF = 2.0
CK_EDGE_SS = 8.0

# clk_buf targets
SLICER_CLOCK_FF = 1.2
SLICERS = 3
DIVIDER_CLOCK_FF = 1.0
SLICER_EDGE_SS = 10.0
FIRST_STAGE_FANOUT = 3.0

# Set in the bench sweeps rather than by the tables: each entry says what it fixed
SWEPT = {
    "keeper": (2, "1/1 left -0.4 ps of duty error at ss, 3/3 added 2 to 3 ps of delay"),
    "output_extra_p": (1, "13 rather than 12 took the ck_s duty error from -0.25 to -0.05 ps at tt"),
    "middle_p": (7, "4:7 leaves 0.05 ps of ckb_s duty error at tt where 4:6 leaves 0.9 ps"),
    "dummy": ((3, 4), "with the trim cap it slows the two-stage path by the 3 ps that the bench found at tt"),
    "trim_ff": (0.2, "0.3 fF put the ckb_s rise 1.0 ps early at ss with slicers as the load, none 0.9 ps late at ff"),
}


def read_rows(path):
    with open(path) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def curve(corner, device, vds):
    """(vgs, id in uA, gm/ID, cgg in aF) of one fin at the given drain voltage."""
    points = []
    for row in read_rows(TABLES / f"gmid_{corner}.csv"):
        if row["device"] == device and abs(float(row["vds"]) - vds) < 1e-3:
            points.append((float(row["vgs"]), float(row["id_ua"]), float(row["gm_id"]), float(row["cgg_af"])))
    return points


def at_vgs(points, vgs, column):
    for low, high in zip(points, points[1:]):
        if low[0] <= vgs <= high[0]:
            share = (vgs - low[0]) / (high[0] - low[0])
            return low[column] + share * (high[column] - low[column])
    raise ValueError(f"vgs {vgs} is off the table")


def vgs_for_gm_id(points, gm_id):
    """Gate voltage where gm/ID falls through the target (gm/ID drops as vgs rises)."""
    for low, high in zip(points, points[1:]):
        if low[2] >= gm_id >= high[2]:
            share = (low[2] - gm_id) / (low[2] - high[2])
            return low[0] + share * (high[0] - low[0])
    raise ValueError(f"gm/ID {gm_id} is off the table")


def gate_cap_ff(corner="tt"):
    """Gate capacitance of one fin, fully on, averaged over nmos and pmos."""
    values = [curve(corner, device, VDD)[-1][3] for device in ("nmos_lvt", "pmos_lvt")]
    return sum(values) / len(values) * 1e-3


def delay_table(corner):
    rows = [row for row in read_rows(TABLES / f"delay_{corner}.csv") if row["flavour"] == "lvt"]
    return [(float(row["load_ff"]), {key: float(row[key]) for key in ("tfall", "trise", "sfall", "srise")}) for row in rows]


def lookup(table, load_ff, key):
    """Log-log interpolation of the unit inverter table at a load per fin."""
    points = [(math.log(load), math.log(values[key])) for load, values in table]
    x = math.log(max(load_ff, table[0][0]))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1 or (x1, y1) == points[-1]:
            return math.exp(y0 + (y1 - y0) * (x - x0) / (x1 - x0))


def stage_delay(table, nmos, pmos, load_ff):
    """Mean of the falling and rising delay of an inverter with the given fins."""
    return (lookup(table, load_ff / nmos, "tfall") + lookup(table, load_ff / pmos, "trise")) / 2


def smallest(table, load_ff, key, target, most=40):
    for fins in range(1, most + 1):
        if lookup(table, load_ff / fins, key) <= target:
            return fins
    raise SystemExit(f"no size up to {most} fins meets {target} ps into {load_ff:.2f} fF")


def engineering(value):
    for scale, suffix in ((1e3, "k"), (1, ""), (1e-15, "f")):
        if abs(value) >= scale * 0.999 or suffix == "f":
            text = f"{value / scale:.3g}"
            return text + suffix


def sizes():
    """Every sized element as (cell, element, value, kind, reason); kind is fins, ohm or farad."""
    rows = []
    gate = gate_cap_ff()
    tt, ss = delay_table("tt"), delay_table("ss")

    def fins(cell, names, count, reason):
        rows.extend((cell, name, count, "fins", reason) for name in names)

    def passive(cell, names, value, kind, reason):
        rows.extend((cell, name, value, kind, reason) for name in names)

    # clk_rx: reference and tail
    pmos_diode = curve("tt", "pmos_lvt", VDD / 2)
    reference_density = at_vgs(pmos_diode, REFERENCE_VSG, 1)
    reference = round(REFERENCE_UA / reference_density)
    fins("clk_rx", ["Nref"], reference, f"{reference_density:.1f} uA a fin at {REFERENCE_VSG} V gives {REFERENCE_UA:.0f} uA")
    resistor = round((VDD - REFERENCE_VSG) / (REFERENCE_UA * 1e-6) / 500) * 500
    passive("clk_rx", ["Rref"], resistor, "ohm", f"({VDD} - {REFERENCE_VSG}) V over {REFERENCE_UA:.0f} uA")
    fins("clk_rx", ["Ntail"], MIRROR * reference, f"mirror of {MIRROR}, {MIRROR * REFERENCE_UA:.0f} uA at equal drain voltage")

    # clk_rx: input pair and loads
    branch_ua = MIRROR * REFERENCE_UA / 2
    pair_vgs = vgs_for_gm_id(pmos_diode, PAIR_GM_ID)
    pair_density = at_vgs(pmos_diode, pair_vgs, 1)
    pair = round(branch_ua / pair_density)
    fins("clk_rx", ["Nin_p", "Nin_n"], pair, f"gm/ID {PAIR_GM_ID} at {pair_vgs:.3f} V, {pair_density:.1f} uA a fin, {branch_ua:.0f} uA a side")
    load = DRAIN_COMMON_MODE / (branch_ua * 1e-6)
    passive("clk_rx", ["Rload_p", "Rload_n"], load, "ohm", f"{DRAIN_COMMON_MODE * 1e3:.0f} mV drain common mode, gain {PAIR_GM_ID * DRAIN_COMMON_MODE:.1f}")
    passive("clk_rx", ["Rterm_p", "Rterm_n"], 50, "ohm", "ground termination of the pair")

    # clk_rx: inverter chain, sized back from the ck load
    output = max(smallest(ss, STROBE_INPUT_FF + WIRE_FF, key, CK_EDGE_SS) for key in ("sfall", "srise"))
    fins("clk_rx", ["Nout_p_n", "Nout_p_p", "Nout_n_n", "Nout_n_p"], output, f"{CK_EDGE_SS:.0f} ps edges at ss into {STROBE_INPUT_FF + WIRE_FF:.1f} fF")
    drive = output // 2
    fins("clk_rx", ["Ndrive_p_n", "Ndrive_p_p", "Ndrive_n_n", "Ndrive_n_p"], drive, "FO2 into the output stage")
    keeper, keeper_reason = SWEPT["keeper"]
    fins("clk_rx", ["Nkeep_p_n", "Nkeep_p_p", "Nkeep_n_n", "Nkeep_n_p"], keeper, keeper_reason)
    slicer = drive
    fins("clk_rx", ["Nslice_p_n", "Nslice_p_p", "Nslice_n_n", "Nslice_n_p"], slicer, "as the second stage, 1:1 like the keepers")
    fins("clk_rx", ["Nrep_n", "Nrep_p"], slicer, "copy of a slicing inverter, so its trip point")

    # clk_rx: ac coupling
    slicer_ff = 2 * slicer * gate * MILLER
    coupling = math.ceil(COUPLING_OVER_GATE * slicer_ff / 5) * 5
    passive("clk_rx", ["Ccouple_p", "Ccouple_n"], coupling * 1e-15, "farad", f"{COUPLING_OVER_GATE} times the {slicer_ff:.2f} fF slicer input with Miller")
    corner_hz = CLOCK_GHZ * 1e9 / HIGH_PASS_DIVIDER
    bias = math.floor(1 / (2 * math.pi * corner_hz * coupling * 1e-15) / 1e3) * 1e3
    passive("clk_rx", ["Rbias_p", "Rbias_n"], bias, "ohm", f"high-pass at {1 / (2 * math.pi * bias * coupling * 1e-15) / 1e6:.0f} MHz, tau {bias * coupling * 1e-6:.2f} ns")

    # clk_buf: output stages
    slicer_load = SLICERS * SLICER_CLOCK_FF + DIVIDER_CLOCK_FF + WIRE_FF
    output_n = smallest(ss, slicer_load, "sfall", SLICER_EDGE_SS)
    extra, extra_reason = SWEPT["output_extra_p"]
    output_p = smallest(ss, slicer_load, "srise", SLICER_EDGE_SS) + extra
    for name in ("Ntrue2", "Ncomp3"):
        fins("clk_buf", [f"{name}_n"], output_n, f"{SLICER_EDGE_SS:.0f} ps fall at ss into {slicer_load:.1f} fF")
        fins("clk_buf", [f"{name}_p"], output_p, f"{SLICER_EDGE_SS:.0f} ps rise at ss, plus {extra}: {extra_reason}")

    # clk_buf: first stages, one on each path, split for a trip point at vdd/2
    nmos_half = at_vgs(curve("tt", "nmos_lvt", VDD / 2), VDD / 2, 1)
    pmos_half = at_vgs(pmos_diode, VDD / 2, 1)
    ratio = nmos_half / pmos_half
    first_total = round((output_n + output_p) / FIRST_STAGE_FANOUT)
    first_n = math.floor(first_total / (1 + ratio) + 0.5)
    first_p = first_total - first_n
    for name in ("Ntrue1", "Ncomp1"):
        fins("clk_buf", [f"{name}_n"], first_n, f"FO{FIRST_STAGE_FANOUT:.0f} into the output stage, {first_total} fins in all")
        fins("clk_buf", [f"{name}_p"], first_p, f"equal currents at vdd/2 want p/n = {ratio:.2f}")

    # clk_buf: middle stage of the complement path, FO2 into the output stage
    middle_total = (output_n + output_p) // 2
    middle_p, middle_reason = SWEPT["middle_p"]
    middle_n = middle_total - middle_p
    fins("clk_buf", ["Ncomp2_n"], middle_n, f"{middle_total} fins in all, half the output stage")
    fins("clk_buf", ["Ncomp2_p"], middle_p, middle_reason)

    # clk_buf: path balance
    (dummy_n, dummy_p), dummy_reason = SWEPT["dummy"]
    fins("clk_buf", ["Ndummy_n"], dummy_n, dummy_reason)
    fins("clk_buf", ["Ndummy_p"], dummy_p, "same ratio as the first stage")
    trim, trim_reason = SWEPT["trim_ff"]
    passive("clk_buf", ["Ctrim"], trim * 1e-15, "farad", trim_reason)

    # path estimates from the delay table, for the record
    out_delay = stage_delay(tt, output_n, output_p, slicer_load)
    output_gate = (output_n + output_p) * gate
    bare = stage_delay(tt, first_n, first_p, output_gate + WIRE_FF / 2) + out_delay
    balanced = stage_delay(tt, first_n, first_p, output_gate + (dummy_n + dummy_p) * gate + trim + WIRE_FF / 2) + out_delay
    three = (stage_delay(tt, first_n, first_p, middle_total * gate + WIRE_FF / 2)
             + stage_delay(tt, middle_n, middle_p, output_gate + WIRE_FF / 2) + out_delay)
    estimates = {"true path, bare": bare, "true path, balanced": balanced, "complement path": three}
    return rows, estimates


def cell_values(path):
    """{element: fins or value} of the N, R and C elements, wire loads left out."""
    found = {}
    for line in path.read_text().splitlines():
        device = re.match(r"^(N\w+)\s.*\bnfin=(\d+)", line)
        passive = re.match(r"^([RC](?!w_)\w+)\s+\S+\s+\S+\s+\{?([0-9.]+)([kf]?)", line)
        if device:
            found[device[1]] = int(device[2])
        elif passive:
            found[passive[1]] = float(passive[2]) * {"k": 1e3, "f": 1e-15, "": 1}[passive[3]]
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    rows, estimates = sizes()
    print(f"{'cell':8} {'element':12} {'size':>7}  reason")
    for cell, name, value, kind, reason in rows:
        size = f"{value}" if kind == "fins" else engineering(value)
        print(f"{cell:8} {name:12} {size:>7}  {reason}")
    for label, delay in estimates.items():
        print(f"clk_buf {label}: {delay:.1f} ps at tt from the delay table")
    for cell, path in CELLS.items():
        devices = sum(1 for name in cell_values(path) if name.startswith("N"))
        print(f"{cell}_devices = {devices}")
    if not args.check:
        return 0
    wrong = 0
    for cell, path in CELLS.items():
        found = cell_values(path)
        wanted = {name: value for owner, name, value, *_ in rows if owner == cell}
        for name in sorted(set(found) | set(wanted)):
            have, want = found.get(name), wanted.get(name)
            if have is None or want is None or not math.isclose(have, want, rel_tol=1e-3):
                print(f"{cell}: {name} is {have}, the sizing gives {want}")
                wrong += 1
    print(f"size_mismatches = {wrong}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
