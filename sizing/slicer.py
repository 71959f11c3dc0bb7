#!/usr/bin/env python3
"""Sizes the slicer from the device tables and prints each size with its reason; --check compares cells/slicer.sp."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELL = ROOT / "cells" / "slicer.sp"

VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}
WIRE_FF = 0.15
# overlap and junction charge of one fin's drain or source, from cgso = cgdo = 0.16 fF/um on a 70 nm fin
DRAIN_FF = 0.012
# a toggle of the low phase that the resets can use, after the clock edge
RESET_PS = 73.0
# input pair kept from the first cut, on which the tail, the cross pair and the trim sinks were sized
PAIR = 14


def read(name):
    with open(TABLES / name) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


class Tables:
    def __init__(self):
        self.gmid = {corner: read(f"gmid_{corner}.csv") for corner in VDD}
        self.triode = {corner: read(f"triode_{corner}.csv") for corner in VDD}
        self.delay = {corner: read(f"delay_{corner}.csv") for corner in VDD}

    def device(self, corner, device, vgs, field, vds="mid"):
        """A per-fin value at vgs, interpolated, at vds = 50 mV ("low"), vdd/2 ("mid") or vdd ("high")."""
        target = {"low": 0.05, "mid": round(VDD[corner] / 2, 4), "high": VDD[corner]}[vds]
        rows = [row for row in self.gmid[corner] if row["device"] == device and abs(float(row["vds"]) - target) < 1e-6]
        return interpolate([(float(row["vgs"]), float(row[field])) for row in rows], vgs)

    def chord(self, corner, device, vds=0.05):
        rows = [row for row in self.triode[corner] if row["device"] == device]
        return interpolate([(float(row["vds"]), float(row["r_chord_ohm"])) for row in rows], vds)

    def inverter(self, corner, flavour, load_ff, field):
        """Unit inverter delay or slew (ps) into load_ff, extrapolated linearly below the first load."""
        rows = [row for row in self.delay[corner] if row["flavour"] == flavour]
        return interpolate([(float(row["load_ff"]), float(row[field])) for row in rows], load_ff, extrapolate=True)

    def load_for(self, corner, flavour, field, target_ps):
        """The load (fF) that a unit inverter drives in target_ps."""
        low, high = 0.01, 8.0
        for _ in range(60):
            middle = (low + high) / 2
            if self.inverter(corner, flavour, middle, field) > target_ps:
                high = middle
            else:
                low = middle
        return (low + high) / 2


def interpolate(points, x, extrapolate=False):
    points.sort()
    if x <= points[0][0]:
        (x0, y0), (x1, y1) = points[0], points[1]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if extrapolate else y0
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def even_below(value):
    return int(value // 2 * 2)


def nearest_even(value):
    return int(round(value / 2) * 2)


def switch_channel(tables, device):
    """Channel charge a fin puts on the pin (fF): ff, bottom reference, where the pin budget is tightest."""
    vgs = VDD["ff"] * 11 / 12 if device.startswith("n") else VDD["ff"] / 12
    return tables.device("ff", device, vgs, "cgg_af", "low") / 1000


def switch_delay(tables, nmos, pmos):
    """Worst time constant (ps) of the switch into the gate node of a PAIR-fin device, over the corners and
    the three references."""
    worst = 0.0
    for corner in VDD:
        for share in (1, 3, 5):
            level = share * VDD[corner] / 12
            current = (nmos * tables.device(corner, "nmos_slvt", VDD[corner] - level, "id_ua", "low")
                       + pmos * tables.device(corner, "pmos_slvt", level, "id_ua", "low"))
            resistance = 0.05 / (current * 1e-6)
            gate = (PAIR * tables.device(corner, "pmos_slvt", VDD[corner] - level, "cgg_af") / 1000
                    + (nmos + pmos) * DRAIN_FF + 2 * WIRE_FF)
            worst = max(worst, resistance * gate * 1e-3)
    return worst


def calibration_switch(tables):
    """The transmission gate with the least worst time constant whose channel leaves the pair its PAIR fins
    inside the pin budget. A weaker gate puts the decision earlier, and more so at the bottom reference than at
    the top (timing bench at ss), so the fastest gate keeps the three thresholds' decisions closest together."""
    cgg_pair = tables.device("ff", "pmos_slvt", VDD["ff"] * 11 / 12 - 0.05, "cgg_af") / 1000
    best = None
    for nmos in range(1, 9):
        for pmos in range(1, 9):
            channel = nmos * switch_channel(tables, "nmos_slvt") + pmos * switch_channel(tables, "pmos_slvt")
            if even_below((1.5 - channel - WIRE_FF) / cgg_pair) < PAIR:
                continue
            delay = switch_delay(tables, nmos, pmos)
            if best is None or delay < best[0]:
                best = (delay, nmos, pmos, channel)
    delay, nmos, pmos, channel = best
    wider = [nmos * switch_channel(tables, "nmos_slvt") + (pmos + 1) * switch_channel(tables, "pmos_slvt"),
             (nmos + 1) * switch_channel(tables, "nmos_slvt") + pmos * switch_channel(tables, "pmos_slvt")]
    assert all(even_below((1.5 - value - WIRE_FF) / cgg_pair) < PAIR for value in wider), "a wider gate would fit"
    rows = [("Ncal_in_n", "nmos_slvt", nmos, f"fastest gate with its {channel:.2f} fF channel inside the pin budget: "
             f"{delay:.2f} ps worst into the gate node (one nmos fin less: {switch_delay(tables, nmos - 1, pmos):.2f} ps)"),
            ("Ncal_in_p", "pmos_slvt", pmos, f"one more fin on either side leaves the pair less than {PAIR} fins"),
            ("Ncal_ref_n", "nmos_slvt", nmos, "matches Ncal_in_n"), ("Ncal_ref_p", "pmos_slvt", pmos, "matches Ncal_in_p"),
            ("Ncal_dummy_n", "nmos_slvt", nmos, "matches Ncal_in_n, so the ref side has the same path"),
            ("Ncal_dummy_p", "pmos_slvt", pmos, "matches Ncal_in_p"),
            ("Ncalinv_n", "nmos_lvt", 1, "static"), ("Ncalinv_p", "pmos_lvt", 1, "static, stiff cal_b"),
            ("Ncalbuf_n", "nmos_lvt", 1, "static"), ("Ncalbuf_p", "pmos_lvt", 1, "static, stiff cal_t")]
    return nmos, pmos, rows


def size(tables):
    """Every device, resistor and capacitor of the cell: (name, kind, value, reason)."""
    rows = []
    ss, ff, tt = "ss", "ff", "tt"
    top_ss = 5 * VDD[ss] / 12
    bottom_ff = VDD[ff] / 12

    # input pair: gate charge at ff and the bottom reference inside the 1.5 fF pin budget, with the
    # calibration switch below. The switch channel moves with in at both ends, so all of it loads the pin.
    cgg_pair = tables.device(ff, "pmos_slvt", VDD[ff] - bottom_ff - 0.05, "cgg_af") / 1000
    switch_n, switch_p, switch_rows = calibration_switch(tables)
    channel = switch_n * switch_channel(tables, "nmos_slvt") + switch_p * switch_channel(tables, "pmos_slvt")
    budget = 1.5 - channel - WIRE_FF
    pair = even_below(budget / cgg_pair)
    assert pair == PAIR, "the switch search assumed a different pair"
    reason = (f"pin budget 1.5 fF less {channel:.2f} fF switch channel and {WIRE_FF:.2f} fF wire, "
              f"{1000 * cgg_pair:.0f} aF a fin at ff with the pair on: {budget / cgg_pair:.1f}, even below")
    rows += [("Nin_p", "pmos_slvt", pair, reason), ("Nin_n", "pmos_slvt", pair, "matches Nin_p")]

    # tail: 55 mV of drop at ss while the pair carries its current at the top reference
    drop = 0.055
    per_fin = tables.device(ss, "pmos_slvt", VDD[ss] - top_ss - drop, "id_ua") * 1e-6
    current = 2 * pair * per_fin
    r_fin = tables.chord(ss, "pmos_slvt")
    tail = math.ceil(current * r_fin / drop / 4) * 4
    rows.append(("Ntail", "pmos_slvt", tail,
                 f"pair takes {1e6 * current:.0f} uA at ss, top reference; {r_fin / 1000:.1f} kOhm a fin in triode "
                 f"for {1000 * drop:.0f} mV: {current * r_fin / drop:.1f}, up to a multiple of 4"))

    # cross PMOS: one side's current with 0.1 V across it
    r_up = tables.chord(ss, "pmos_slvt")
    up = nearest_even(current / 2 * r_up / 0.1)
    rows += [("Nup_p", "pmos_slvt", up, f"{1e6 * current / 2:.0f} uA a side at ss with 0.1 V across: "
              f"{current / 2 * r_up / 0.1:.1f}, nearest even"), ("Nup_n", "pmos_slvt", up, "matches Nup_p")]

    # output node: cross pair, resets, latch inputs and wire
    c_out = (up + 3 + 3) * DRAIN_FF + (up + 3) * tables.device(ss, "pmos_slvt", VDD[ss] / 2, "cgg_af") / 1000 \
        + 8 * tables.device(ss, "nmos_slvt", VDD[ss] / 2, "cgg_af") / 1000 + 2 * WIRE_FF

    # cross NMOS: regeneration time constant of 6.5 ps on the output node at ss, gates at vdd/2.
    # More fins load the output node as much as they add gm.
    gm = tables.device(ss, "nmos_slvt", VDD[ss] / 2, "gm_us") * 1e-6
    down = round(c_out * 1e-15 / 6.5e-12 / gm)
    rows += [("Ndown_p", "nmos_slvt", down, f"{c_out:.2f} fF output node, {1e6 * gm:.0f} uS a fin at vdd/2, ss: "
              f"{c_out * 1e-15 / 6.5e-12 / gm:.1f} for 6.5 ps, nearest"), ("Ndown_n", "nmos_slvt", down, "matches Ndown_p")]

    # resets: settle to 10 uV of vss in the low phase at ss, far below a trim step, so that the last
    # decision leaves no trace in the next one
    tau = RESET_PS / math.log(VDD[ss] / 10e-6)
    r_reset = tables.chord(ss, "nmos_lvt")
    c_int = (pair + up + 3 + 2 + 3) * DRAIN_FF + 2 * WIRE_FF
    c_tail = (tail + 2 * pair) * DRAIN_FF + 2 * WIRE_FF
    # the output reset also drains the integration node and its share of the tail through the cross PMOS
    c_reset = c_out + c_int + c_tail / 2
    reset_out = math.ceil(r_reset * c_reset * 1e-15 / (tau * 1e-12))
    reset_int = math.ceil(r_reset * (c_int + c_tail / 2) * 1e-15 / (tau * 1e-12))
    rows += [("Nreset_op", "nmos_lvt", reset_out, f"{c_reset:.2f} fF of output, integration and half the tail node, "
              f"{r_reset / 1000:.1f} kOhm a fin at ss, tau {tau:.1f} ps for 10 uV in {RESET_PS:.0f} ps: "
              f"{r_reset * c_reset * 1e-3 / tau:.2f}, up"),
             ("Nreset_on", "nmos_lvt", reset_out, "matches Nreset_op"),
             ("Nreset_ip", "nmos_lvt", reset_int, f"{c_int:.2f} fF plus half the {c_tail:.2f} fF tail node that "
              f"drains through the pair: {r_reset * (c_int + c_tail / 2) * 1e-3 / tau:.2f}, up"),
             ("Nreset_in", "nmos_lvt", reset_int, "matches Nreset_ip")]

    rows += switch_rows

    # latch: q load is 1 fF, its wire at wire = 2, the driver drains and the keeper gates
    c_q = 1.0 + 2 * WIRE_FF
    c_q += 18 * DRAIN_FF + 0.1
    q_up_load = tables.load_for(ss, "slvt", "trise", 3.9)
    q_down_load = tables.load_for(ss, "slvt", "tfall", 4.0)
    q_up = round(c_q / q_up_load)
    q_down = round(c_q / q_down_load)
    rows += [("Nq_up", "pmos_slvt", q_up, f"{c_q:.2f} fF on q, unit slvt rise of 3.9 ps at ss "
              f"drives {q_up_load:.3f} fF a fin: nearest"),
             ("Nq_down", "nmos_slvt", q_down, f"same load, unit slvt fall of 4 ps drives {q_down_load:.3f} fF a fin: "
              "nearest. Its gate loads out_p about as much as Nset on out_n")]
    c_set = q_up * tables.device(ss, "pmos_slvt", VDD[ss] / 2, "cgg_af") / 1000 + 2 * WIRE_FF
    set_down = round(c_set / tables.load_for(ss, "slvt", "tfall", 3.4))
    rows += [("Nset_n", "nmos_slvt", set_down, f"{c_set:.2f} fF on set_b, unit slvt fall of 3.4 ps at ss: nearest"),
             ("Nset_p", "pmos_slvt", 1, f"1 fin, so the {set_down}:1 inverter trips low on the rising out_n")]
    rows += [("Nqb_n", "nmos_lvt", 1, "qb only feeds the keeper"), ("Nqb_p", "pmos_lvt", 1, "qb only feeds the keeper"),
             ("Nkeep_n", "nmos_rvt", 1, "weakest device, overdriven by Nq_up"),
             ("Nkeep_p", "pmos_rvt", 1, "weakest device, overdriven by Nq_down")]

    # clock inverter: clk_b falls in 4 ps at ss into the tail and reset gates, rises in 8 ps
    c_clk_b = tail * tables.device(ss, "pmos_slvt", VDD[ss] / 2, "cgg_af") / 1000 \
        + 2 * (reset_out + reset_int) * tables.device(ss, "nmos_lvt", VDD[ss] / 2, "cgg_af") / 1000 + 2 * WIRE_FF
    clk_down = round(c_clk_b / tables.load_for(ss, "slvt", "tfall", 4.0))
    clk_up = round(c_clk_b / tables.load_for(ss, "slvt", "trise", 8.0))
    rows += [("Nclk_n", "nmos_slvt", clk_down, f"{c_clk_b:.2f} fF on clk_b, unit slvt fall of 4 ps at ss: nearest"),
             ("Nclk_p", "pmos_slvt", clk_up, f"same load, unit slvt rise of 8 ps at ss (start of reset): nearest")]

    # trim: triode sinks on the integration nodes, gate swing from the ladder
    start, swing = 0.5, 0.32
    g_low = tables.device(tt, "nmos_lvt", start * VDD[tt], "id_ua", "low") / 0.05
    g_high = tables.device(tt, "nmos_lvt", (start + swing) * VDD[tt], "id_ua", "low") / 0.05
    # 0.32 mV of threshold a uS of sink (ideal sink swept at tt) and 0.6 of the 50 mV conductance on average
    needed = 55 / 0.32
    sink = round(needed / (0.6 * (g_high - g_low)))
    rows += [("Nsink_p", "nmos_lvt", sink, f"{g_low:.0f} to {g_high:.0f} uS a fin at 50 mV over the gate swing, "
              f"0.6 of it while integrating; 55 mV at 0.32 mV/uS needs {needed:.0f} uS: nearest"),
             ("Nsink_n", "nmos_lvt", sink, "matches Nsink_p")]
    for name in ("Nsel_pd", "Nsel_nz", "Nsel_pz", "Nsel_nd"):
        rows.append((name, "pmos_lvt", 1, "static selector, passes 0.35 to 0.6 V"))
    rows.append(("Nsign", "nmos_lvt", 1, "static, 1 MOhm load"))

    # ladder: 100 kOhm source, dac = vdd*(start + swing*m/31), zero = vdd*start
    source = 100e3
    g_total = 1 / source
    g_bit = swing * g_total / 31
    lsb = 1 / g_bit
    lsb = round(lsb / 0.2e6) * 0.2e6
    g_bit = 1 / lsb
    g_up = start * g_total
    g_down = g_total - g_up - 31 * g_bit
    down_r = round(1 / g_down / 10e3) * 10e3
    g_down = 1 / down_r
    zero_down = 1 / (g_down + 31 * g_bit)
    for bit in range(5):
        rows.append((f"Rdac{bit}", "r", lsb / 2 ** bit, f"bit {bit}: {1e6 * g_bit * 2 ** bit:.3f} uS from t{bit}"))
    rows += [("Rdac_up", "r", 1 / g_up, f"sets dac to {start} vdd at code 0"),
             ("Rdac_down", "r", down_r, f"completes {1e-3 / (g_up + g_down + 31 * g_bit):.1f} kOhm at dac"),
             ("Rzero_up", "r", 1 / g_up, "zero is dac at code 0"),
             ("Rzero_down", "r", round(zero_down, -2), "the bit resistors and Rdac_down in parallel"),
             ("Rsign", "r", 1e6, "0.7 uA when t5 = 1"),
             ("Cdec_p", "c", 2e-15, "a 3-fin sink kicks 23 aC, 11 mV on 2 fF"),
             ("Cdec_n", "c", 2e-15, "matches Cdec_p")]
    return rows


def parse_cell(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] == "N":
            fins = int(re.search(r"\bnfin=(\d+)", line)[1])
            found[words[0]] = (words[5], fins)
        elif words[0][0] in "RC" and not words[0].startswith("Cw_"):
            value = re.search(r"\{([0-9.eE+-]+[a-z]*)\*", line)[1]
            found[words[0]] = ("r" if words[0][0] == "R" else "c", number(value))
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", text)
    return float(match[1]) * scale.get(match[2], 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    rows = size(Tables())
    if not args.check:
        print(f"{'name':<14}{'kind':<11}{'size':>10}  reason")
        for name, kind, value, reason in rows:
            shown = f"{value:.4g}" if kind in "rc" else str(value)
            print(f"{name:<14}{kind:<11}{shown:>10}  {reason}")
        print(f"{sum(1 for row in rows if row[1] not in 'rc')} transistors")
        return 0
    cell = parse_cell(CELL.read_text())
    bad = []
    for name, kind, value, _ in rows:
        if name not in cell:
            bad.append(f"{name}: missing from the cell")
        elif kind in "rc":
            if abs(cell[name][1] - value) > 1e-3 * abs(value):
                bad.append(f"{name}: cell {cell[name][1]:.4g}, sizing {value:.4g}")
        elif cell[name] != (kind, value):
            bad.append(f"{name}: cell {cell[name][0]} {cell[name][1]} fins, sizing {kind} {value} fins")
    bad += [f"{name}: in the cell, not in the sizing" for name in cell if name not in {row[0] for row in rows}]
    for line in bad:
        print(line)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
