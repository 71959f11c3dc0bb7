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


def taper():
    """Delay-table estimate of each predriver stage at tt, per unit weight, and the wire constant it calls for."""
    corner = corners()["tt"]
    fits = fit_inverter("tt")
    lvt = (gate_cap("nmos_lvt", corner) + gate_cap("pmos_lvt", corner)) / 2
    switch = {"up": SWITCH_FINS["up"] * gate_cap("pmos_slvt", corner), "down": SWITCH_FINS["down"] * gate_cap("nmos_slvt", corner)}
    rows = []

    def stage(name, n, p, load, reason):
        fall = fits["tfall"][0] + fits["tfall"][1] * load / n[0]
        rise = fits["trise"][0] + fits["trise"][1] * load / p[0]
        # the extra fins that keep a weight-1 stage at the same load per fin as a weight-32 one
        wire = n[0] * WIRE_FF / load
        rows.append((name, n, p, load, fall, rise, wire, reason))
        return (fall + rise) / 2

    up, down = LEG["up"], LEG["down"]
    stage("up inverter", up["Nn6"], up["Np6"], switch["up"], "one stage into the pmos switch gate")
    second = down["Nn7"][0] + down["Np7"][0]
    stage("down inverter 2", down["Nn7"], down["Np7"], switch["down"], "into the nmos switch gate")
    stage("down inverter 1", down["Nn6"], down["Np6"], second * lvt, "into inverter 2")
    return rows, lvt, switch


# Cell sizes. Leg devices are (fins per unit weight, extra fins), so fins = per_weight*weight + extra, by
# side and device name in cells/tx_leg.sp; the extra fins carry the wire of the small legs. The taper
# starts from the delay-table estimate that taper() prints and was trimmed on the simulated spread of
# switch-gate delays. The switch fins and resistors are what size_switch() finds.
SWITCH_FINS = {"up": 15, "down": 9}
RESISTOR = {"up": 1540, "down": 1450}


LEG = {
    "up": {
        "Nn0": (2, 2), "Np0": (2, 2), "Nn1": (2, 2), "Np1": (2, 2), "Nn2": (2, 2), "Np2": (2, 2), "Nn3": (2, 2), "Np3": (2, 2),
        "Nn4": (1, 0), "Np4": (1, 0), "Nn5": (1, 0), "Np5": (1, 0), "Nn6": (3, 1), "Np6": (4, 1),
    },
    "down": {
        "Nn0": (3, 3), "Np0": (3, 3), "Nn1": (3, 3), "Np1": (3, 3), "Nn2": (3, 3), "Np2": (3, 3), "Nn3": (3, 3), "Np3": (3, 3),
        "Nn4": (2, 1), "Np4": (2, 1), "Nn5": (2, 1), "Np5": (2, 1), "Nn6": (3, 2), "Np6": (3, 1), "Nn7": (3, 1), "Np7": (3, 1),
    },
}

# select-line drivers in cells/tx_driver.sp, fins (n, p) by stage; m is the msb chain, l the lsb chain,
# c and bc are the dummy gate loads on m and mb
CHAIN = {
    "l": {"x": (6, 7), "a": (20, 26), "t": (40, 70), "g": (30, 30), "": (110, 140), "b": (110, 108)},
    "m": {"x": (6, 7), "a": (20, 26), "t": (40, 70), "g": (30, 30), "": (110, 140), "b": (110, 108), "c": (500, 500), "bc": (500, 500)},
}


def expected():
    """{(cell, branch, device): fins as (per weight, extra) or a plain count} and the resistors."""
    sizes = {}
    for side, devices in LEG.items():
        for name, value in devices.items():
            sizes[("tx_leg", side, name)] = value
        sizes[("tx_leg", side, "Nsw")] = (SWITCH_FINS[side], 0)
    for line, stages in CHAIN.items():
        for stage, (n, p) in stages.items():
            sizes[("tx_driver", "", f"Nn{line}{stage}")] = n
            sizes[("tx_driver", "", f"Np{line}{stage}")] = p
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
    """Sizes as the cells give them: tx_leg is the pull-up leg, tx_leg_down the pull-down leg."""
    sizes, resistors = {}, {}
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
    return sizes, resistors


def check():
    want, (have, resistors) = expected(), found()
    bad = [f"{key}: cell {have.get(key)}, script {value}" for key, value in want.items() if have.get(key) != value]
    bad += [f"{key}: in the cell, not in the script" for key in have if key not in want]
    bad += [f"resistor {side}: cell {resistors.get(side)}, script {value}" for side, value in RESISTOR.items() if resistors.get(side) != value]
    for line in bad:
        print(line)
    print("cells match the sizing" if not bad else f"{len(bad)} sizes differ")
    return 1 if bad else 0


# transient bench; level codes from tx_driver_dc at tt
TRAN_CODES = {"pu": [0, 14, 27, 40], "pd": [40, 27, 13, 0]}
UI_PS = 1e12 / 12e9
EDGE_PS = 15.0
START_PS = 100.0
PREAMBLE = [0] * 4 + [3] * 4 + [0] * 4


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


def bench(codes):
    levels = symbols()
    msb, lsb = input_crossings(levels, 1), input_crossings(levels, 0)
    first = len(PREAMBLE)
    stop = boundary_ps(len(levels)) + 60
    lines = [
        "tx_driver_tran: PRBS7 PAM-4 symbols at 12 GBd into 200 fF and 50 Ohm (generated by sizing/tx_driver.py --bench)",
        "* msb and lsb come from kit inverters (INVx3) fed through 50 Ohm by 15 ps PWL edges, standing in for tx_mux4.",
        f"* Codes are the tt level codes from tx_driver_dc: pull-up {codes['pu']}, pull-down {codes['pd']} (levels 0 to 3).",
        "* Twelve preamble symbols (0 0 0 0 3 3 3 3 0 0 0 0) give the 0-3 step, then 127 PRBS7 symbols (254 bits).",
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
        "* code bits tied to the rails",
    ]
    ports = []
    for side in ("pu", "pd"):
        for level in range(4):
            for bit in range(6):
                ports.append("vdd" if (codes[side][level] >> bit) & 1 else "0")
    lines += [f"xdut msb lsb {' '.join(ports[:24])}", f"+ {' '.join(ports[24:])} pad vdd 0 tx_driver", "",
              "* pad load", "xesd pad 0 pad_esd", "rterm pad 0 50", ""]

    saves = ["v(vdd)", "v(msb)", "v(lsb)", "v(pad)", "i(vdd)", "i(vqmsb)", "i(vqlsb)", "v(xdut.m)", "v(xdut.mb)", "v(xdut.l)", "v(xdut.lb)"]
    saves += [f"v(xdut.x{side}{bit}.gate)" for side in ("pu", "pd") for bit in range(6)]
    saves += [f"@r.xdut.xpu{bit}.rs[i]" for bit in range(6)]
    lines += [".save " + " ".join(saves[:10])] + ["+ " + " ".join(saves[index:index + 6]) for index in range(10, len(saves), 6)]
    lines += ["", ".control", f"tran 1p {stop:.0f}p", "let supply = v(vdd)[0]", 'set supply = "$&supply"',
              "let half = supply/2", 'set half = "$&half"', ""]

    lines.append("* select-line arrival, preamble edges with both inputs rising then both falling")
    for edge, index in (("rise", 4), ("fall", 8)):
        for source, line in (("msb", "m"), ("msb", "mb"), ("lsb", "l"), ("lsb", "lb")):
            number = (msb if source == "msb" else lsb)[index]
            lines.append(f"meas tran a_{line}_{edge} trig v({source}) val=$half cross={number} targ v(xdut.{line}) val=$half cross={number}")
    lines.append("let msb_lsb_skew_ps = 0")
    for edge in ("rise", "fall"):
        for true, complement in (("m", "l"), ("mb", "lb")):
            lines += [f"let skew = 1e12*abs(a_{true}_{edge} - a_{complement}_{edge})",
                      "if skew > msb_lsb_skew_ps", "  let msb_lsb_skew_ps = skew", "end"]
    lines.append("")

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
              "let pad_rise_ps = 1e12*rise", "let pad_fall_ps = 1e12*fall",
              "let level0_mv = 1e3*level0", "let level3_mv = 1e3*level3", ""]

    window = f"from={boundary_ps(first):.1f}p to={boundary_ps(len(levels)):.1f}p"
    lines += ["* power over the 127 PRBS7 symbols; the line share is the current through the pull-up legs",
              f"meas tran supply_current avg i(vdd) {window}"]
    lines += [f"meas tran leg{bit} avg @r.xdut.xpu{bit}.rs[i] {window}" for bit in range(6)]
    lines += ["let power_line_uw = 1e6*supply*(leg0 + leg1 + leg2 + leg3 + leg4 + leg5)",
              "let power_predriver_uw = -1e6*supply*supply_current - power_line_uw", ""]

    rise = (boundary_ps(4) - 20, boundary_ps(4) + 80)
    lines += ["* input charge over the first rising edge of msb and lsb",
              f"meas tran qmsb integ i(vqmsb) from={rise[0]:.1f}p to={rise[1]:.1f}p",
              f"meas tran qlsb integ i(vqlsb) from={rise[0]:.1f}p to={rise[1]:.1f}p",
              "let c_msb_ff = 1e15*qmsb/supply", "let c_lsb_ff = 1e15*qlsb/supply", "",
              "print gating_skew_ps gate_delay_min_ps gate_delay_max_ps msb_lsb_skew_ps",
              "print pad_rise_ps pad_fall_ps level0_mv level3_mv power_predriver_uw power_line_uw c_msb_ff c_lsb_ff",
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
    rows, lvt, switch = taper()
    print(f"\npredriver at tt, per unit weight (lvt gate {lvt * 1e3:.0f} aF a fin, switch gate up {switch['up']:.2f} fF, down {switch['down']:.2f} fF)")
    print("  stage            n        p        load_fF  fall_ps  rise_ps  wire_fins  reason")
    for name, n, p, load, fall, rise, wire, reason in rows:
        print(f"  {name:16} {str(n):8} {str(p):8} {load:7.2f} {fall:8.1f} {rise:8.1f} {wire:9.2f}  {reason}")
    print("  (n, p) = fins per weight and extra fins; the extra fins carry the 0.15 fF wire of a weight-1 leg")
    legs = sum(len(devices) + 1 for devices in LEG.values()) * 6
    chains = sum(2 * len(stages) for stages in CHAIN.values())
    print(f"\ndevices: {legs} in the legs, {chains} in the select-line drivers and their dummy loads, {legs + chains} in tx_driver")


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
