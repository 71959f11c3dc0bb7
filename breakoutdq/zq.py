"""Four-level ZQ calibration on a copy of the transistor driver, and the driver's DC figures with the codes it finds.

At one pad voltage the legs of a binary-weighted array are in parallel, so the current of any code is the sum of
its legs' currents. One .dc sweep of the pad voltage on a copy of tx_driver records every leg's switch current,
on and off. The node that the calibration comparator watches then follows for every code by solving the node's
current balance, and each search walks those voltages the way the calibration logic walks its comparator.
"""

import dataclasses

import numpy as np

from . import measure
from .spice import read_wrdata

R_ZQ = 50.0  # the external calibration resistor, a bench part that does not scale
CODES = 64
BITS = 6
REPLICA_CODES = 256  # the replicas' two extra legs of weight 1/2 and 1/4 make their codes 8 bits
CODE_CELL = "INVx1_ASAP7_75t_R"
SELECT_CELL = "INVx3_ASAP7_75t_R"


class CalibrationError(RuntimeError):
    pass


def held_bit(node, bit, supply="vdd", cell=CODE_CELL):
    """A kit inverter on the given supply that holds node at bit, as a register's output would."""
    return [f"x{node} 0 {supply} {'0' if bit else supply} {node} {cell}", f"cw_{node} {node} 0 {{0.15f*wire}}"]


def driver_ports(name, pu, pd, supply="vdd"):
    """The 48 code ports of tx_driver from codes per level, each bit from its own kit inverter.
    Returns (netlist lines, ports)."""
    lines, ports = [], []
    for side, codes in (("pu", pu), ("pd", pd)):
        for level in range(4):
            for bit in range(BITS):
                node = f"{name}_{side}{level}_{bit}"
                lines += held_bit(node, (codes[level] >> bit) & 1, supply)
                ports.append(node)
    return lines, " ".join(ports)


@dataclasses.dataclass
class Legs:
    """Switch current of every leg against pad voltage: current out of the pad for pull-up, into it for pull-down."""

    volts: np.ndarray
    up_on: np.ndarray  # [bit, point]
    up_off: np.ndarray
    down_on: np.ndarray
    down_off: np.ndarray

    def current(self, side, quarters, volts):
        """The array's current at a code in quarter steps: bits 2..7 are the driver's legs, and bits 0 and 1 the
        replica's extra legs, taken as the weight-1 leg scaled by 1/4 and 1/2 (a leg whose fins and conductance
        scale together)."""
        on, off = (self.up_on, self.up_off) if side == "up" else (self.down_on, self.down_off)
        total = sum(np.interp(volts, self.volts, on[bit] if (quarters >> (bit + 2)) & 1 else off[bit]) for bit in range(BITS))
        for bit, share in ((0, 0.25), (1, 0.5)):
            if (quarters >> bit) & 1:
                total = total + share * np.interp(volts, self.volts, on[0] - off[0])
        return total

    def node(self, up, down, load=None):
        """The pad voltage, at codes in quarter steps, where the pull-up current equals the pull-down current
        plus the load's."""
        return balanced_node(self, up, down, load)


def balanced_node(legs, up, down, load=None):
    """The node voltage on legs' grid where the pull-up current equals the pull-down current plus the load's."""
    grid = legs.volts
    balance = legs.current("up", up, grid) - legs.current("down", down, grid) - (grid / load if load else 0)
    if balance[-1] >= 0:
        return float(grid[-1])
    if balance[0] <= 0:
        return float(grid[0])
    at = int(np.argmax(balance < 0))
    low, high = grid[at - 1], grid[at]
    return float(low + balance[at - 1] / (balance[at - 1] - balance[at]) * (high - low))


def walk(volts, target, start):
    """The calibration loop on a comparator: step up while the node is below the reference, down while above,
    and end on the settled dither. Returns the code of the dither pair whose node is nearer the reference."""
    rising = volts[-1] > volts[0]
    code, seen = start, []
    for _ in range(4 * len(volts)):
        above = volts[code] > target
        seen.append(code)
        if len(seen) >= 3 and seen[-1] == seen[-3] and seen[-1] != seen[-2]:
            return min(sorted(seen[-2:]), key=lambda c: abs(volts[c] - target))
        step = -1 if above == rising else 1
        if not 0 <= code + step < len(volts):
            raise CalibrationError(f"the code reached {code} with the node at {volts[code]:.4f} V against {target:.4f} V")
        code += step
    raise CalibrationError("the search ran past its count")


@dataclasses.dataclass
class Calibration:
    pu: list  # codes by level 0..3
    pd: list
    steps: dict  # the intermediate codes, for the record


def calibrate(legs, vdd):
    """The four-level sequence. Replica A drives R_ZQ, replica B an unloaded node; both search 8-bit codes
    (quarter steps of the driver's 6-bit code)."""
    level = [k * vdd / 6 for k in range(4)]
    codes, middle = range(REPLICA_CODES), REPLICA_CODES // 2

    # 2: pull-up alone into R_ZQ, crossing V_k
    c = {k: walk([legs.node(code, 0, R_ZQ) for code in codes], level[k], middle) for k in (3, 2, 1)}

    # 3: replica B, pull-up held at c_k, pull-down searched on the unloaded node
    d = {k: walk([legs.node(c[k], code) for code in codes], level[k], middle) for k in (2, 1)}

    # 4: the level codes by fixed ratios, rounded from the replicas' 8 bits to the driver's 6
    pu = [0, round(5 * c[1] / 3 / 4), round(4 * c[2] / 3 / 4), round(c[3] / 4)]
    pd = [round(d[1] / 4), round(2 * d[1] / 3 / 4), round(d[2] / 3 / 4), 0]
    if max(pu + pd) >= CODES:
        raise CalibrationError(f"a level code left the 6-bit range: pu {pu}, pd {pd}")
    ratio = {"pu": list(pu), "pd": list(pd)}

    # 5: replica A at (PU_k, PD_k) into R_ZQ, PD_k touched up in driver steps until the level crosses V_k
    for k in (2, 1):
        volts = [legs.node(4 * pu[k], 4 * code, R_ZQ) for code in range(CODES)]
        pd[k] = walk(volts, level[k], start=pd[k])
    return Calibration(pu, pd, {"c": c, "d": d, "ratio": ratio})


def level_figures(session, calibration, span=4e-3):
    """The driver held at each level into 50 ohm to vss: settled pad levels, and dV/dI at each level's pad voltage."""
    # One swept current, copied into every pad, moves each level by about +-span/2.
    # KLU takes this sweep from 160 to 37 CPU s at ss, the same levels to 1e-10 V: most of the time was the first
    # operating point, about 3,000 iterations through gmin stepping in the default sparse solver.
    lines = ["vdd vdd 0 {vdd}", "iprobe 0 inj dc 0", "vinj inj 0 0", ".options klu"]
    vectors = []
    for k in range(4):
        cells, ports = driver_ports(f"l{k}", calibration.pu, calibration.pd)
        lines += cells + held_bit(f"l{k}_msb", k >> 1, cell=SELECT_CELL) + held_bit(f"l{k}_lsb", k & 1, cell=SELECT_CELL)
        lines += [f"xl{k} l{k}_msb l{k}_lsb {ports} drv{k} vdd 0 tx_driver",
                  f"vm{k} drv{k} pad{k} 0", f"rl{k} pad{k} 0 50", f"fi{k} 0 pad{k} vinj 1"]
        vectors += [f"v(pad{k})", f"i(vm{k})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc iprobe {-span / 50:.6g} {span / 50:.6g} {span / 50 / 8:.6g}",
              "wrdata levels.txt " + " ".join(vectors), ".endc"]
    session.run("levels", "\n".join(lines))
    data = read_wrdata(session.folder / "levels.txt", vectors)
    return pad_levels(data["x"], [data[f"v(pad{k})"] for k in range(4)], [data[f"i(vm{k})"] for k in range(4)], span)


def pad_levels(injected, volts, currents, span, points=17):
    """Each driver's pad level where the injected current is zero, and its dV/dI at that level from the sweep
    points within +-span of it. injected is the swept current, which runs from -span/50 to +span/50 over points
    evenly spaced values. Returns (levels, rout)."""
    try:
        injected = np.asarray(injected, dtype=float)
        volts = [np.asarray(values, dtype=float) for values in volts]
        currents = [np.asarray(values, dtype=float) for values in currents]
    except (TypeError, ValueError) as error:
        raise ValueError(f"pad levels: a sweep vector is not numeric ({error})") from error
    if injected.ndim != 1 or injected.size != points:
        raise CalibrationError(f"the level sweep stopped after {injected.size} of {points} points")
    if len(volts) != len(currents) or not volts:
        raise ValueError(f"pad levels: {len(volts)} pad voltages against {len(currents)} currents")
    for values in (injected, *volts, *currents):
        if values.shape != injected.shape or not np.all(np.isfinite(values)):
            raise ValueError("pad levels: every sweep vector must hold one finite value a point")

    # The swept current must run evenly through zero, so that the middle point is the level into 50 ohm alone.
    expected = np.linspace(-span / 50, span / 50, points)
    step = expected[1] - expected[0]
    if not np.allclose(injected, expected, rtol=0, atol=1e-6 * step):
        raise ValueError(f"pad levels: the swept current runs {injected[0]:g} to {injected[-1]:g} A, not "
                         f"{expected[0]:g} to {expected[-1]:g} A in {points} even steps")
    zero = int(np.argmin(np.abs(injected)))
    if abs(injected[zero]) > 1e-6 * step:
        raise ValueError(f"pad levels: no sweep point at zero current (nearest {injected[zero]:g} A)")
    levels = [float(values[zero]) for values in volts]
    rout = [measure.output_resistance(v, i, level, span) for v, i, level in zip(volts, currents, levels)]
    return levels, rout
