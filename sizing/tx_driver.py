#!/usr/bin/env python3
"""Sizes the PAM-4 driver legs from the sizing tables; --check compares cells/tx_leg.sp and cells/tx_driver.sp."""

import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from breakoutdq.spice import CELLS, corners

TABLES = Path(__file__).resolve().parent / "tables"
CODE_TARGET = 40
R_TERM = 50.0
SHARE_MIN = 2 / 3
RATIO_MAX = 1.10
R_STEP = 10.0
WIRE_FF = 0.15


def table(kind, corner):
    with open(TABLES / f"{kind}_{corner}.csv") as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


class Switch:
    """One fin of a fully-on switch at one corner, from the triode table."""

    def __init__(self, device, corner):
        rows = [row for row in table("triode", corner.name) if row["device"] == device]
        self.vds = np.array([float(row["vds"]) for row in rows])
        self.current = np.array([float(row["id_ua"]) for row in rows]) * 1e-6
        self.small = np.array([float(row["r_small_ohm"]) for row in rows])

    def at(self, vds):
        return float(np.interp(vds, self.vds, self.current)), float(np.interp(vds, self.vds, self.small))

    def leg(self, fins, resistor, voltage):
        """Switch vds, leg current and small-signal leg resistance with the leg across voltage."""
        low, high = 0.0, voltage
        for _ in range(60):
            middle = (low + high) / 2
            if middle + resistor * fins * self.at(middle)[0] > voltage:
                high = middle
            else:
                low = middle
        vds = (low + high) / 2
        current, small = self.at(vds)
        return vds, fins * current, resistor + small / fins


# the voltage across a leg at each level it can be used in, as a fraction of vdd (pad at k*vdd/6)
LEG_VOLTAGE = {"up": {1: 5 / 6, 2: 4 / 6, 3: 3 / 6}, "down": {1: 1 / 6, 2: 2 / 6}}
SWITCH_DEVICE = {"up": "pmos_slvt", "down": "nmos_slvt"}


def code50(side, fins, resistor, corner, switch):
    """The 50 Ohm code: pull-up chord with the pad at vdd/2, pull-down small-signal with the pad at 0."""
    if side == "up":
        voltage = corner.vdd / 2
        _, current, _ = switch.leg(fins, resistor * corner.rscale, voltage)
        return voltage / current / R_TERM
    return (resistor * corner.rscale + switch.at(0.0)[1] / fins) / R_TERM


def unit_resistor(side, fins, switches):
    """Series resistor that puts the tt 50 Ohm code at CODE_TARGET, on the R_STEP grid."""
    tt = corners()["tt"]
    resistor = CODE_TARGET * R_TERM
    for _ in range(40):
        resistor += (CODE_TARGET - code50(side, fins, resistor, tt, switches["tt"])) * R_TERM
    return round(resistor / R_STEP) * R_STEP


def check_leg(side, fins, resistor, switches):
    """Worst resistor share and small/large ratio over every corner and level, and the codes."""
    rows = []
    for name, corner in corners().items():
        switch = switches[name]
        for level, fraction in LEG_VOLTAGE[side].items():
            voltage = fraction * corner.vdd
            vds, current, small = switch.leg(fins, resistor * corner.rscale, voltage)
            chord = voltage / current
            rows.append(dict(corner=name, level=level, vds=vds, share=resistor * corner.rscale / chord, ratio=small / chord))
    codes = {name: code50(side, fins, resistor, corner, switches[name]) for name, corner in corners().items()}
    return rows, codes


def size_switch(side):
    switches = {name: Switch(SWITCH_DEVICE[side], corner) for name, corner in corners().items()}
    for fins in range(2, 64):
        resistor = unit_resistor(side, fins, switches)
        rows, codes = check_leg(side, fins, resistor, switches)
        if min(row["share"] for row in rows) >= SHARE_MIN and max(row["ratio"] for row in rows) <= RATIO_MAX:
            return fins, resistor, rows, codes
    raise SystemExit(f"no {side} switch meets the rules")


def fit_inverter(corner):
    """Unit lvt inverter (one fin each side) from the delay table: delay = intrinsic + slope * load, fall and rise."""
    rows = [row for row in table("delay", corner) if row["flavour"] == "lvt" and float(row["load_ff"]) <= 2]
    load = np.array([float(row["load_ff"]) for row in rows])
    fits = {}
    for edge in ("tfall", "trise"):
        slope, intrinsic = np.polyfit(load, [float(row[edge]) for row in rows], 1)
        fits[edge] = (intrinsic, slope)
    return fits


def gate_cap(device, corner):
    """Gate capacitance per fin in fF, fully on (vgs = vds = vdd), from the gm/ID table."""
    rows = [row for row in table("gmid", corner.name) if row["device"] == device]
    vdd = corner.vdd
    row = min(rows, key=lambda row: abs(float(row["vds"]) - vdd) + abs(float(row["vgs"]) - vdd))
    return float(row["cgg_af"]) / 1000


# Cell sizes. Leg devices are (fins per unit weight, extra fins), so fins = per_weight*weight + extra; the extra
# fins carry the 0.15 fF wire of the small legs. The code inverters are plain counts, as they never switch in a
# symbol. The switch fins and resistors are what size_switch() finds.
SWITCH_FINS = {"up": 15, "down": 9}
RESISTOR = {"up": 1540, "down": 1450}

LEG = {
    "up": {"code": (1, 1), "tristate": {"Nnt": (2, 1), "Nnb": (2, 1), "Npt": (3, 1), "Npb": (3, 1)},
           "predriver": {"Nnd": (3, 1), "Npd": (4, 1)}},
    "down": {"code": None, "tristate": {"Nnt": (2, 1), "Nnb": (2, 1), "Npt": (3, 1), "Npb": (3, 1)},
             "predriver": {"Nnd": (2, 1), "Npd": (2, 1)}},
}

# select lines in cells/tx_driver.sp, fins (n, p) by stage, the same for the msb chain (m) and the lsb chain (l)
CHAIN = {"x": (6, 7), "a": (28, 36), "t": (20, 28), "": (60, 75), "g": (14, 14), "b": (60, 75)}

# level decoder, fins (n, p): each nand and nor is two stacks with the inputs in both orders
DECODER = {"nand": (24, 36), "level": (46, 44), "nor": (32, 44), "levelb": (56, 100)}

WEIGHTS = [1, 2, 4, 8, 16, 32]
DRAIN_FF = 0.042  # junction capacitance at the drain of one fin
SUPPLY_STEP_A = 17e-3  # supply current step after a 3-to-0 or 2-to-1 symbol
DROOP = 0.01  # of vdd, over one UI of that step
DECAP_PF = 200


def fins_at(value, weight):
    return value if isinstance(value, int) else value[0] * weight + value[1]


def gating():
    """Loads and fan-outs of the gating at tt from the gm/ID table, and the decoupling the supply step calls for."""
    corner = corners()["tt"]
    lvt = {kind: gate_cap(f"{kind}mos_lvt", corner) for kind in "np"}
    rows = []
    for line, device in (("level", "Nnt"), ("levelb", "Npt")):
        fins = sum(fins_at(LEG[side]["tristate"][device], weight) for side in LEG for weight in WEIGHTS)
        load = fins * lvt[device[1]] + WIRE_FF
        driver = DECODER[line]
        rows.append((f"{line} line", fins, load, load / ((driver[0] + driver[1]) * (lvt["n"] + lvt["p"]) / 2)))
    nand, nor = DECODER["nand"], DECODER["nor"]
    select = 2 * (2 * nand[0] + nand[1]) + 2 * (nor[0] + 2 * nor[1])
    rows.append(("m, mb, l, lb each", select, select * (lvt["n"] + lvt["p"]) / 2 + WIRE_FF,
                 select / (CHAIN[""][0] + CHAIN[""][1])))
    legs = []
    for side in LEG:
        tristate, predriver = LEG[side]["tristate"], LEG[side]["predriver"]
        for weight in (1, 32):
            diffusion = 4 * (fins_at(tristate["Nnt"], weight) + fins_at(tristate["Npt"], weight)) * DRAIN_FF
            gate = fins_at(predriver["Nnd"], weight) * lvt["n"] + fins_at(predriver["Npd"], weight) * lvt["p"]
            load = diffusion + gate + WIRE_FF
            legs.append((side, weight, load, load / fins_at(tristate["Nnt"], weight)))
    decap = SUPPLY_STEP_A * UI_PS * 1e-12 / (DROOP * corner.vdd) * 1e12
    return rows, legs, decap


def expected():
    """{(cell, branch, device): fins as (per weight, extra) or a plain count}."""
    sizes = {}
    for side, groups in LEG.items():
        for level in range(4):
            if groups["code"]:
                sizes[("tx_leg", side, f"Nnc{level}")], sizes[("tx_leg", side, f"Npc{level}")] = groups["code"]
            for name, value in groups["tristate"].items():
                sizes[("tx_leg", side, f"{name}{level}")] = value
        for name, value in groups["predriver"].items():
            sizes[("tx_leg", side, name)] = value
        sizes[("tx_leg", side, "Nsw")] = (SWITCH_FINS[side], 0)
    for line in ("m", "l"):
        for stage, (n, p) in CHAIN.items():
            sizes[("tx_driver", "", f"Nn{line}{stage}")] = n
            sizes[("tx_driver", "", f"Np{line}{stage}")] = p
    for level in range(4):
        for stack in "abcd":
            sizes[("tx_driver", "", f"Nnand{level}{stack}")] = DECODER["nand"][0]
            sizes[("tx_driver", "", f"Npnor{level}{stack}")] = DECODER["nor"][1]
        for stack in "ab":
            sizes[("tx_driver", "", f"Npnand{level}{stack}")] = DECODER["nand"][1]
            sizes[("tx_driver", "", f"Nnnor{level}{stack}")] = DECODER["nor"][0]
        for suffix, key in (("", "level"), ("b", "levelb")):
            sizes[("tx_driver", "", f"Nnlevel{level}{suffix}")] = DECODER[key][0]
            sizes[("tx_driver", "", f"Nplevel{level}{suffix}")] = DECODER[key][1]
    return sizes


def parse_fins(text):
    """'3', '{3}', '{weight}', '{3*weight}', '{3*weight+1}' as a count or (per weight, extra)."""
    text = text.strip("{}").replace(" ", "")
    if "weight" not in text:
        return int(text)
    match = re.fullmatch(r"(?:(\d+)\*)?weight(?:\+(\d+))?", text)
    if not match:
        raise ValueError(f"unexpected nfin expression {text}")
    return (int(match[1] or 1), int(match[2] or 0))


def found():
    """Sizes as the cells give them (tx_leg is the pull-up leg, tx_leg_down the pull-down leg), the series
    resistors and the decoupling in pF."""
    sizes, resistors, decap = {}, {}, None
    for cell in ("tx_leg", "tx_driver"):
        branch = ""
        for line in (CELLS / f"{cell}.sp").read_text().splitlines():
            words = line.split()
            if not words:
                continue
            if cell == "tx_leg" and words[0].lower() == ".subckt":
                branch = "down" if words[1] == "tx_leg_down" else "up"
            elif words[0][0] in "Nn":
                fins = re.search(r"\bnfin=(\S+)", line)
                sizes[(cell, branch, words[0])] = parse_fins(fins[1])
            elif words[0].lower() == "rs":
                value = re.fullmatch(r"\{(\d+)\*rscale/weight\}", words[3])
                resistors[branch] = int(value[1]) if value else words[3]
            elif words[0].lower() == "cdecap":
                value = re.fullmatch(r"\{(\d+)p\*cscale\}", words[3])
                decap = int(value[1]) if value else words[3]
    return sizes, resistors, decap


def check():
    want, (have, resistors, decap) = expected(), found()
    bad = [f"{key}: cell {have.get(key)}, script {value}" for key, value in want.items() if have.get(key) != value]
    bad += [f"{key}: in the cell, not in the script" for key in have if key not in want]
    bad += [f"resistor {side}: cell {resistors.get(side)}, script {value}" for side, value in RESISTOR.items() if resistors.get(side) != value]
    if decap != DECAP_PF:
        bad.append(f"decoupling: cell {decap}, script {DECAP_PF} pF")
    for line in bad:
        print(line)
    print("cells match the sizing" if not bad else f"{len(bad)} sizes differ")
    return 1 if bad else 0


# transient bench; level codes from tx_driver_dc at tt
TRAN_CODES = {"pu": [0, 14, 27, 40], "pd": [40, 27, 13, 0]}
UI_PS = 1e12 / 12e9
EDGE_PS = 15.0
START_PS = 100.0
PREAMBLE = [0] * 4 + [3] * 4 + [0] * 4 + [1] * 2 + [2] * 2 + [0] * 2


def prbs7(count):
    """PRBS7 bits, x^7 + x^6 + 1, seed all ones."""
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def symbols():
    bits = prbs7(254)
    return PREAMBLE + [2 * bits[2 * index] + bits[2 * index + 1] for index in range(127)]


def boundary_ps(index):
    return START_PS + index * UI_PS


def pwl(levels, bit):
    """Source levels of a kit inverter's input, so the inverter output carries the bit."""
    points = [f"0 {'0' if (levels[0] >> bit) & 1 else '{vdd}'}"]
    for index in range(1, len(levels)):
        old, new = (levels[index - 1] >> bit) & 1, (levels[index] >> bit) & 1
        if old != new:
            time = boundary_ps(index)
            points += [f"{time - EDGE_PS / 2:.3f}p {'0' if old else '{vdd}'}", f"{time + EDGE_PS / 2:.3f}p {'0' if new else '{vdd}'}"]
    return points


def edges(levels, codes, side, bit):
    """(boundary, gate crossing number, from, to) for every toggle of one leg's switch gate."""
    found, count = [], 0
    for index in range(1, len(levels)):
        old, new = (codes[side][levels[index - 1]] >> bit) & 1, (codes[side][levels[index]] >> bit) & 1
        if old != new:
            count += 1
            found.append((index, count, levels[index - 1], levels[index]))
    return found


def input_crossings(levels, bit):
    """{boundary: crossing number} of msb (bit 1) or lsb (bit 0)."""
    found, count = {}, 0
    for index in range(1, len(levels)):
        if ((levels[index - 1] ^ levels[index]) >> bit) & 1:
            count += 1
            found[index] = count
    return found


def level_crossings(levels, level):
    """{boundary: crossing number} of the level line of one level (its complement crosses at the same boundaries)."""
    found, count = {}, 0
    for index in range(1, len(levels)):
        if (levels[index - 1] == level) != (levels[index] == level):
            count += 1
            found[index] = count
    return found


def longest_runs(levels, first):
    """{level: (first symbol, length)} of the longest run of each level after the preamble."""
    runs, index = {}, first
    while index < len(levels):
        end = index
        while end < len(levels) and levels[end] == levels[index]:
            end += 1
        if end - index > runs.get(levels[index], (0, 0))[1]:
            runs[levels[index]] = (index, end - index)
        index = end
    return runs


def worst_pair(lines, first, second):
    """The largest difference between any measure of the first group and any of the second, as ngspice lines."""
    lines.append("let worst = 0")
    for one in first:
        for other in second:
            lines += [f"let gap = abs({one} - {other})", "if gap > worst", "  let worst = gap", "end"]


def bench(codes):
    levels = symbols()
    msb, lsb = input_crossings(levels, 1), input_crossings(levels, 0)
    first = len(PREAMBLE)
    stop = boundary_ps(len(levels)) + 60
    lines = [
        "tx_driver_tran: PRBS7 PAM-4 symbols at 12 GBd into 200 fF and 50 Ohm (generated by sizing/tx_driver.py --bench)",
        "* msb and lsb come from kit inverters (INVx3) fed through 50 Ohm by 15 ps PWL edges, standing in for tx_mux4.",
        "* Every code bit comes from its own kit inverter (INVx1) on the pin's supply, as from a register.",
        f"* Codes are the tt level codes from tx_driver_dc: pull-up {codes['pu']}, pull-down {codes['pd']} (levels 0 to 3).",
        "* Eighteen preamble symbols (0 0 0 0 3 3 3 3 0 0 0 0 1 1 2 2 0 0) give the 0-3 step and visit every level",
        "* once, then 127 PRBS7 symbols (254 bits) follow.",
        "* The 50 Ohm to vss stands in for the far-end termination.",
        "",
        ".include cells/tx_leg.sp",
        ".include cells/tx_driver.sp",
        ".include cells/pad_esd.sp",
        ".options method=gear",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* stimulus",
        f"vmsbs msbs 0 pwl({' '.join(pwl(levels, 1))})",
        f"vlsbs lsbs 0 pwl({' '.join(pwl(levels, 0))})",
        "rmsbs msbs msbr 50",
        "rlsbs lsbs lsbr 50",
        "xmsb 0 vdd msbr msbo INVx3_ASAP7_75t_R",
        "xlsb 0 vdd lsbr lsbo INVx3_ASAP7_75t_R",
        "Cw_msbo msbo 0 {0.15f*wire}",
        "Cw_lsbo lsbo 0 {0.15f*wire}",
        "* zero-volt sources measure the charge each input takes",
        "vqmsb msbo msb 0",
        "vqlsb lsbo lsb 0",
        "",
        "* code bits, one kit inverter each",
    ]
    ports = []
    for side in ("pu", "pd"):
        for level in range(4):
            for bit in range(6):
                node = f"{side}{level}_{bit}"
                held = "0" if (codes[side][level] >> bit) & 1 else "vdd"
                lines += [f"xc_{node} 0 vdd {held} {node} INVx1_ASAP7_75t_R", f"Cw_{node} {node} 0 {{0.15f*wire}}"]
                ports.append(node)
    lines += ["", f"xdut msb lsb {' '.join(ports[:24])}", f"+ {' '.join(ports[24:])} pad vdd 0 tx_driver", "",
              "* pad load", "xesd pad 0 pad_esd", "rterm pad 0 50", ""]

    saves = ["v(vdd)", "v(msb)", "v(lsb)", "v(pad)", "i(vdd)", "i(vqmsb)", "i(vqlsb)"]
    saves += [f"v(xdut.level{level}{suffix})" for level in range(4) for suffix in ("", "b")]
    saves += [f"v(xdut.x{side}{bit}.gate)" for side in ("pu", "pd") for bit in range(6)]
    saves += [f"@r.xdut.xpu{bit}.rs[i]" for bit in range(6)]
    lines += [".save " + " ".join(saves[:8])] + ["+ " + " ".join(saves[index:index + 6]) for index in range(8, len(saves), 6)]
    lines += ["", ".control", f"tran 1p {stop:.0f}p", "let supply = v(vdd)[0]", 'set supply = "$&supply"',
              "let half = supply/2", 'set half = "$&half"', ""]

    # level lines on single-bit steps, each step's first time after the preamble
    lines.append("* level lines: input edge to the crossing of the new level's lines and the old level's lines, on")
    lines.append("* the first step of each kind where only msb or only lsb changes")
    crossings = {level: level_crossings(levels, level) for level in range(4)}
    groups = {(source, edge): [] for source in ("msb", "lsb") for edge in ("on", "onb", "off", "offb")}
    seen = set()
    for index in range(first + 1, len(levels)):
        old, new = levels[index - 1], levels[index]
        if (old ^ new) not in (1, 2) or (old, new) in seen:
            continue
        seen.add((old, new))
        source, number = ("msb", msb[index]) if old ^ new == 2 else ("lsb", lsb[index])
        trig = f"trig v({source}) val=$half cross={number}"
        for edge, level, suffix in (("on", new, ""), ("onb", new, "b"), ("off", old, ""), ("offb", old, "b")):
            name = f"s_{edge}_{old}{new}"
            lines.append(f"meas tran {name} {trig} targ v(xdut.level{level}{suffix}) val=$half cross={crossings[level][index]}")
            groups[(source, edge)].append(name)
    lines.append("let msb_lsb_skew_ps = 0")
    for edge in ("on", "onb", "off", "offb"):
        worst_pair(lines, groups[("msb", edge)], groups[("lsb", edge)])
        lines += ["if 1e12*worst > msb_lsb_skew_ps", "  let msb_lsb_skew_ps = 1e12*worst", "end"]
    pairs = [(f"s_on_{old}{new}", f"s_onb_{old}{new}") for old, new in sorted(seen)]
    pairs += [(f"s_off_{old}{new}", f"s_offb_{old}{new}") for old, new in sorted(seen)]
    lines.append("let line_pair_ps = 0")
    for true, complement in pairs:
        lines += [f"let gap = 1e12*abs({true} - {complement})", "if gap > line_pair_ps", "  let line_pair_ps = gap", "end"]
    every = [name for group in groups.values() for name in group]
    lines += [f"let lines = vector({len(every)})"] + [f"let lines[{index}] = {name}" for index, name in enumerate(every)]
    lines += ["let line_delay_min_ps = 1e12*vecmin(lines)", "let line_delay_max_ps = 1e12*vecmax(lines)", ""]

    measures, names = [], []
    for side in ("pu", "pd"):
        for bit in range(6):
            seen = set()
            for index, number, old, new in edges(levels, codes, side, bit):
                if index <= first or (old, new) in seen:
                    continue
                seen.add((old, new))
                gate = f"v(xdut.x{side}{bit}.gate) val=$half cross={number}"
                name = f"g_{side}{bit}_{old}{new}"
                both = (old ^ new) == 3
                if (old ^ new) & 2:
                    measures.append(f"meas tran {name}{'_m' if both else ''} trig v(msb) val=$half cross={msb[index]} targ {gate}")
                if (old ^ new) & 1:
                    measures.append(f"meas tran {name}{'_l' if both else ''} trig v(lsb) val=$half cross={lsb[index]} targ {gate}")
                if both:
                    measures += [f"let {name} = {name}_m", f"if {name}_l < {name}_m", f"  let {name} = {name}_l", "end"]
                names.append(name)
    lines.append("* msb/lsb edge to switch-gate edge: every leg, first toggle of each level transition after the preamble,")
    lines.append("* timed from the later input when both toggle")
    lines += measures + [f"let delays = vector({len(names)})"]
    lines += [f"let delays[{index}] = {name}" for index, name in enumerate(names)]
    lines += ["let gating_skew_ps = 1e12*(vecmax(delays) - vecmin(delays))",
              "let gate_delay_min_ps = 1e12*vecmin(delays)", "let gate_delay_max_ps = 1e12*vecmax(delays)", ""]

    settle = [(boundary_ps(3) + 30, boundary_ps(4)), (boundary_ps(7) + 30, boundary_ps(8))]
    lines += ["* pad step, 20-80 % of the settled level 0 and level 3 of the preamble",
              f"meas tran level0 avg v(pad) from={settle[0][0]:.1f}p to={settle[0][1]:.1f}p",
              f"meas tran level3 avg v(pad) from={settle[1][0]:.1f}p to={settle[1][1]:.1f}p",
              "let low = level0 + 0.2*(level3 - level0)", "let high = level0 + 0.8*(level3 - level0)",
              'set low = "$&low"', 'set high = "$&high"',
              f"meas tran rise trig v(pad) val=$low rise=1 td={boundary_ps(4) - 20:.1f}p targ v(pad) val=$high rise=1 td={boundary_ps(4) - 20:.1f}p",
              f"meas tran fall trig v(pad) val=$high fall=1 td={boundary_ps(8) - 20:.1f}p targ v(pad) val=$low fall=1 td={boundary_ps(8) - 20:.1f}p",
              "let pad_rise_ps = 1e12*rise", "let pad_fall_ps = 1e12*fall", ""]

    lines.append("* settled levels: the last 30 ps of the longest run of each level in the PRBS7 part")
    for level, (start, length) in sorted(longest_runs(levels, first).items()):
        end = boundary_ps(start + length)
        lines += [f"meas tran settled{level} avg v(pad) from={end - 30:.1f}p to={end:.1f}p",
                  f"let level{level}_mv = 1e3*settled{level}"]
    lines.append("")

    window = f"from={boundary_ps(first):.1f}p to={boundary_ps(len(levels)):.1f}p"
    lines += ["* power over the 127 PRBS7 symbols; the line share is the current through the pull-up legs",
              f"meas tran supply_current avg i(vdd) {window}"]
    lines += [f"meas tran leg{bit} avg @r.xdut.xpu{bit}.rs[i] {window}" for bit in range(6)]
    lines += ["let power_line_uw = 1e6*supply*(leg0 + leg1 + leg2 + leg3 + leg4 + leg5)",
              "let power_predriver_uw = -1e6*supply*supply_current - power_line_uw", ""]

    lines += ["* supply current swing over the PRBS7 part",
              f"meas tran supply_min min i(vdd) {window}", f"meas tran supply_max max i(vdd) {window}",
              "let supply_peak_ma = -1e3*supply_min", "let supply_low_ma = -1e3*supply_max", ""]

    rise = (boundary_ps(4) - 20, boundary_ps(4) + 80)
    lines += ["* input charge over the first rising edge of msb and lsb",
              f"meas tran qmsb integ i(vqmsb) from={rise[0]:.1f}p to={rise[1]:.1f}p",
              f"meas tran qlsb integ i(vqlsb) from={rise[0]:.1f}p to={rise[1]:.1f}p",
              "let c_msb_ff = 1e15*qmsb/supply", "let c_lsb_ff = 1e15*qlsb/supply", "",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata tx_driver_tran.txt v(pad) i(vdd) v(msb) v(lsb)",
              "print gating_skew_ps gate_delay_min_ps gate_delay_max_ps msb_lsb_skew_ps line_pair_ps line_delay_min_ps line_delay_max_ps",
              "print pad_rise_ps pad_fall_ps level0_mv level1_mv level2_mv level3_mv",
              "print power_predriver_uw power_line_uw supply_peak_ma supply_low_ma c_msb_ff c_lsb_ff",
              ".endc", ".end"]
    return lines


def report():
    for side in ("up", "down"):
        fins, resistor, rows, codes = size_switch(side)
        print(f"{side} leg, unit weight: {SWITCH_DEVICE[side]} {fins} fins, series resistor {resistor:.0f} Ohm (times rscale)")
        print(f"  the fewest fins with the resistor >= 2/3 of the leg and small/large <= {RATIO_MAX} at every corner and level;")
        print(f"  the resistor puts the tt 50 Ohm code at {CODE_TARGET}")
        print("  corner level  vds_mV  share  small/large")
        for row in rows:
            print(f"  {row['corner']:6} {row['level']:5} {row['vds'] * 1e3:7.1f} {row['share']:6.3f} {row['ratio']:8.3f}")
        print("  50 Ohm code (estimate): " + ", ".join(f"{name} {code:.1f}" for name, code in codes.items()))
        if (fins, round(resistor)) != (SWITCH_FINS[side], RESISTOR[side]):
            print(f"  the cells carry {SWITCH_FINS[side]} fins and {RESISTOR[side]} Ohm")
    rows, legs, decap = gating()
    print("\ngating loads at tt")
    print("  net                 fins   load_fF  fan-out")
    for name, fins, load, fanout in rows:
        print(f"  {name:18} {fins:6} {load:8.2f} {fanout:8.2f}")
    print("  tristate output z: load per nmos fin of one tristate, which the extra fins hold level over the weights")
    for side, weight, load, per_fin in legs:
        print(f"  {side:4} weight {weight:2}  {load:6.2f} fF  {per_fin:5.3f} fF a fin")
    print(f"\ndecoupling: {SUPPLY_STEP_A * 1e3:.0f} mA for one UI at {DROOP * 100:.0f} % droop needs {decap:.0f} pF; the cell carries {DECAP_PF} pF")
    legs_count = 0
    for groups in LEG.values():
        legs_count += (8 if groups["code"] else 0) + 16 + 2 + 1
    legs_count *= 6
    select = 2 * 2 * len(CHAIN) + 4 * 16
    print(f"\ndevices: {legs_count} in the legs, {select} in the select lines and the decoder, {legs_count + select} in tx_driver")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="exit 1 if any size in the cells differs")
    parser.add_argument("--bench", action="store_true", help="write benches/blocks/tx_driver_tran.sp")
    args = parser.parse_args()
    if args.check:
        return check()
    if args.bench:
        path = Path(__file__).resolve().parent.parent / "benches" / "blocks" / "tx_driver_tran.sp"
        path.write_text("\n".join(bench(TRAN_CODES)) + "\n")
        print(f"wrote {path}")
        return 0
    report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
