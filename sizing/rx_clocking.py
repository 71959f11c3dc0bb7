#!/usr/bin/env python3
"""Sizes clk_div and rx_deser from the swept delay tables and, with --check, compares the two cells against them."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELLS = {"clk_div": ROOT / "cells" / "clk_div.sp", "rx_deser": ROOT / "cells" / "rx_deser.sp"}

# every target holds at ss with the wire doubled
WIRE_FF = 0.15 * 2
CSCALE_SS = 1.15
LOGIC_LOAD_FF = 1.0
WORD_CLOCK_FF = 2.0
DESERIALISERS = 3

# a transfer gate in series adds half a stack
THROUGH_GATE = 1.5

# targets at ss, in ps
OUTPUT_DELAY = 20.0
LOCAL_CLOCK_DELAY = 6.0
DIVIDER_SLEW = 15.0
TSPC_DELAY = 15.0


def read_rows(path):
    with open(path) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def delay_table(corner):
    rows = [row for row in read_rows(TABLES / f"delay_{corner}.csv") if row["flavour"] == "lvt"]
    return [(float(row["load_ff"]), {key: float(row[key]) for key in ("tfall", "trise", "sfall", "srise")}) for row in rows]


def gate_cap_ff(corner, vdd):
    """Gate capacitance of one fin, fully on, averaged over nmos and pmos."""
    values = []
    for row in read_rows(TABLES / f"gmid_{corner}.csv"):
        if row["device"] in ("nmos_lvt", "pmos_lvt") and abs(float(row["vds"]) - vdd / 2) < 1e-3 and abs(float(row["vgs"]) - vdd) < 1e-3:
            values.append(float(row["cgg_af"]) * 1e-3)
    return sum(values) / len(values)


def lookup(table, load_ff, key):
    """Log-log interpolation of the unit inverter table."""
    points = [(math.log(load), math.log(values[key])) for load, values in table]
    x = math.log(max(load_ff, table[0][0]))
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1 or (x1, y1) == points[-1]:
            return math.exp(y0 + (y1 - y0) * (x - x0) / (x1 - x0))


def stage(table, fins, load_ff, stack=1):
    """Delay and slew of a stage with fins on each side; a two-high stack halves the drive of that side."""
    unit = load_ff * stack / fins
    return max(lookup(table, unit, "tfall"), lookup(table, unit, "trise")), max(lookup(table, unit, "sfall"), lookup(table, unit, "srise"))


def smallest(table, load_of, target, index=0, stack=1, most=16):
    for fins in range(1, most + 1):
        if stage(table, fins, load_of(fins), stack)[index] <= target:
            return fins
    raise SystemExit(f"no size up to {most} fins meets {target} ps")


def plan():
    """Every sized device as (cell, device, fins, load in fF, delay at ss, delay at tt, reason)."""
    ss, tt = delay_table("ss"), delay_table("tt")
    gate = gate_cap_ff("ss", 0.665) * CSCALE_SS
    rows = []

    def add(cell, devices, fins, load, stack, reason):
        ss_delay = stage(ss, fins, load, stack)[0]
        tt_delay = stage(tt, fins, load, stack)[0]
        for device in devices:
            rows.append((cell, device, fins, load, ss_delay, tt_delay, reason))

    # rx_deser: every d is an inverter driving the logic through the output gate
    logic = LOGIC_LOAD_FF * CSCALE_SS + WIRE_FF
    output = smallest(ss, lambda fins: logic, OUTPUT_DELAY, stack=THROUGH_GATE)
    drivers = ["Nd3_master_inv", "Nd2_master_inv", "Nd1_drive", "Nd0_drive"]
    add("rx_deser", [f"{name}_{side}" for name in drivers for side in "pn"], output, logic, THROUGH_GATE, "drives d through the output gate")
    add("rx_deser", [f"Nd{bit}_{side}" for bit in range(4) for side in "np"], output, logic, THROUGH_GATE, "output gate as wide as its driver")

    # rx_deser: latch inverters and transfer gates
    latch_load = 2 * gate + WIRE_FF
    latch = smallest(ss, lambda fins: latch_load, OUTPUT_DELAY)
    inverters = ["Nodd_master_inv", "Nodd", "Nd1_sample_inv", "Nd1_hold_inv", "Nd0_sample_inv", "Nd0_hold_inv"]
    add("rx_deser", [f"{name}_{side}" for name in inverters for side in "pn"], latch, latch_load, 1, "latch inverter into one gate pair")
    gates = ["Nodd_master", "Nodd_slave", "Nd3_master", "Nd2_master", "Nd1_sample", "Nd1_hold", "Nd0_sample", "Nd0_hold"]
    add("rx_deser", [f"{name}_{side}" for name in gates for side in "np"], latch, latch_load, 1, "transfer gate into one inverter")

    # rx_deser: q complement, charging the odd sample and one ck1p5 sample at a time
    sample_load = (2 * latch + 2 * output) * gate + 2 * WIRE_FF
    q_complement = smallest(ss, lambda fins: sample_load, OUTPUT_DELAY, stack=THROUGH_GATE)
    add("rx_deser", ["Nq_inv_p", "Nq_inv_n"], q_complement, sample_load, THROUGH_GATE, "charges two sampling nodes at a time")

    # rx_deser: local clock complements, fast so the two phases barely overlap
    ck1p5_complement_load = (6 * latch + 4 * output) * gate + WIRE_FF
    ck1p5_complement = smallest(ss, lambda fins: ck1p5_complement_load, LOCAL_CLOCK_DELAY)
    add("rx_deser", ["Nck1p5_inv_p", "Nck1p5_inv_n"], ck1p5_complement, ck1p5_complement_load, 1, "complement of ck1p5 for ten gates")
    ck3_complement_load = 2 * latch * gate + WIRE_FF
    ck3_complement = smallest(ss, lambda fins: ck3_complement_load, LOCAL_CLOCK_DELAY)
    add("rx_deser", ["Nck3_inv_p", "Nck3_inv_n"], ck3_complement, ck3_complement_load, 1, "complement of ck3 for the odd flop")
    print(f"q pin of rx_deser: {2 * q_complement} fins of gate, about {2 * q_complement * gate_cap_ff('ff', 0.735):.2f} fF at ff")

    # clk_div: buffers into three deserialisers, and on ck1p5_0 also the word clock
    ck3_pin = (2 * ck3_complement + 2 * latch) * gate
    ck1p5_pin = (2 * ck1p5_complement + 6 * latch + 4 * output) * gate
    ck3_load = DESERIALISERS * ck3_pin + WIRE_FF
    ck1p5_load = DESERIALISERS * ck1p5_pin + WIRE_FF
    word_clock_load = ck1p5_load + WORD_CLOCK_FF * CSCALE_SS
    buffers = {}
    for name, load, reason in (("ck3_0", ck3_load, "into three deserialisers"), ("ck3_1", ck3_load, "into three deserialisers"),
                               ("ck1p5_0", word_clock_load, "into three deserialisers and the word clock"),
                               ("ck1p5_1", ck1p5_load, "into three deserialisers")):
        buffers[name] = smallest(ss, lambda fins: load, DIVIDER_SLEW, index=1)
        add("clk_div", [f"N{name}_p", f"N{name}_n"], buffers[name], load, 1, f"{name} {reason}")

    # clk_div: toggle flops on ck and their retimed copies on ckb, each stage's load first
    # Each flop's load: its own input stage if it toggles, its buffer, the clock of the next flop and the input
    # of its retimed copy.
    flops = [("retimed_quarter", "ck1p5_0", None, False, None), ("quarter", "ck1p5_1", None, True, "retimed_quarter"),
             ("retimed_half", "ck3_0", "retimed_quarter", False, None), ("half", "ck3_1", "quarter", True, "retimed_half")]
    clock_fins = {}
    for name, buffer, clocked, toggles, copy in flops:
        fins_in = 2 * buffers[buffer] + clock_fins.get(clocked, 0) + (2 if toggles else 0) + (2 if copy else 0)
        output_load = fins_in * gate + WIRE_FF
        output_fins = smallest(ss, lambda fins: output_load, TSPC_DELAY, stack=2)
        add("clk_div", [f"N{name}_p", f"N{name}_clock_n", f"N{name}_n"], output_fins, output_load, 2, "output stage, pull-down stacked with the clock")
        evaluate_load = 2 * output_fins * gate + WIRE_FF
        evaluate = smallest(ss, lambda fins: evaluate_load, TSPC_DELAY, stack=2)
        add("clk_div", [f"N{name}_eval_p", f"N{name}_eval_n", f"N{name}_eval_clock_n"], evaluate, evaluate_load, 2, "evaluation node into the output stage")
        input_load = evaluate * gate + WIRE_FF
        add("clk_div", [f"N{name}_in_p", f"N{name}_in_clock_p", f"N{name}_in_n"], 1, input_load, 2, "input stage at the minimum")
        clock_fins[name] = 1 + 2 * evaluate + output_fins
    print(f"ck and ckb pins of clk_div: {clock_fins['half']} and {clock_fins['retimed_half']} fins of gate, "
          f"about {clock_fins['half'] * gate_cap_ff('ff', 0.735):.2f} and {clock_fins['retimed_half'] * gate_cap_ff('ff', 0.735):.2f} fF at ff")
    return rows


def cell_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(N\w+)\s.*\bnfin=(\d+)", line)
        if match:
            sizes[match[1]] = int(match[2])
    return sizes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    rows = plan()
    print(f"{'cell':9} {'device':22} {'fins':>4} {'load fF':>8} {'ss ps':>6} {'tt ps':>6}  reason")
    for cell, device, fins, load, ss_delay, tt_delay, reason in rows:
        print(f"{cell:9} {device:22} {fins:4d} {load:8.2f} {ss_delay:6.1f} {tt_delay:6.1f}  {reason}")
    if not args.check:
        return 0
    wrong = 0
    for name, path in CELLS.items():
        found = cell_sizes(path)
        wanted = {device: fins for cell, device, fins, *_ in rows if cell == name}
        for device in sorted(set(found) | set(wanted)):
            if found.get(device) != wanted.get(device):
                print(f"{name}: {device} has {found.get(device)} fins, the plan says {wanted.get(device)}")
                wrong += 1
    print(f"size_mismatches = {wrong}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
