"""The zq block on its own testbench (python3 -m breakoutdq.zq_block --corner tt), and the model's "zq" entry."""

import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

import numpy as np

from .crossed import CROSSINGS
from .lane import EDGE, Deck, pwl, wire
from .spice import ROOT, Session, SimulationError, corners, read_wrdata
from .zq import balanced_node

# These decks start from an operating point, which KLU does not find at tt and ff (the open pad's decay run stops
# on a time step too small at node i_lo), so they keep the default solver.
TRANSIENT = [".options method=gear"]

R_ZQ = 50.0  # the external calibration resistor, a bench part that does not scale
BITS = 8
CODES = 256
WEIGHTS = (0.25, 0.5, 1, 2, 4, 8, 16, 32)
PERIOD = 1 / 750e6  # comparator clock, the logic's word clock
FIRST = 150e-12  # first rising edge of the comparator clock
SHORT = 40e-12  # the same in the threshold searches, whose inputs hold from the operating point
TRIMS = (0, 31, -31)
# Bisection brackets: the offset within 7.5 mV of its tap, and the trim step between 1.2 and 2.6 mV a code, so
# 7 and 8 halvings end 0.12 and 0.17 mV wide.
OFFSET_SPAN, OFFSET_STEPS = 0.0075, 7
TRIM_STEPS, TRIM_BISECTIONS = (1.2e-3, 2.6e-3), 8
MEMORY_STEPS = 5  # within 1.5 mV of the threshold, 0.09 mV wide at the end
SWEEP_STEP = 0.005
DECAY_POINTS = 500

CODE_PORTS = [f"{bus}{bit}" for bus in ("pu_a", "pd_a", "pu_b", "pd_b") for bit in range(BITS)]
CONTROL_PORTS = CODE_PORTS + ["in_sel", "ref_sel0", "ref_sel1", "cal"] + [f"t{bit}" for bit in range(6)]


class BenchError(RuntimeError):
    pass


# Stimulus

def code_bits(bus, code):
    return {f"{bus}{bit}": (code >> bit) & 1 for bit in range(BITS)}


def trim_bits(trim):
    """Sign-magnitude, t5 set for a negative trim."""
    magnitude = min(abs(int(trim)), 31)
    return {f"t{bit}": (magnitude >> bit) & 1 for bit in range(5)} | {"t5": int(trim < 0)}


def ref_bits(tap):
    return {"ref_sel0": tap & 1, "ref_sel1": tap >> 1 & 1}


class Bench(Deck):
    """A deck of zq copies whose control inputs each come from a bench source through 50 ohm and a kit inverter.
    Every source therefore carries the complement of its bit."""

    def __init__(self, vdd, stepping="gminsteps=0 noopiter"):
        super().__init__()
        self.vdd = vdd
        # Newton from zero fails on the kit inverters, so every operating point goes straight to source stepping
        self.add("vdd vdd 0 {vdd}", f".options {stepping}")
        for net, share in (("lo", 1), ("hi", 0)):
            self.inverted(net, f"v_{net} s_{net} 0 {{vdd*{share}}}")

    def inverted(self, net, source):
        self.add(source, f"r_{net} s_{net} i_{net} 50", f"xi_{net} 0 vdd i_{net} {net} INVx1_ASAP7_75t_R", wire(f"i_{net}"), wire(net))

    def clock(self, net="clk", running=False, first=FIRST):
        """The comparator clock through 50 ohm and a kit INVx4, held low unless running."""
        if not running:
            self.add(f"v_{net} s_{net} 0 {{vdd}}")
        else:
            self.add(f"v_{net} s_{net} 0 pulse({{vdd}} 0 {(first - EDGE / 2) * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                     f"{(PERIOD / 2 - EDGE) * 1e12:.4f}p {PERIOD * 1e12:.4f}p)")
        self.add(f"r_{net} s_{net} i_{net} 50", f"xi_{net} 0 vdd i_{net} {net} INVx4_ASAP7_75t_R", wire(f"i_{net}"), wire(net))

    def copy(self, name, pad, clock="clk", fixed=None, altered=(), timed=None):
        """One zq instance x{name}. fixed: {port: bit} on the shared rails; altered: ports on their own DC source,
        v_{name}_{port}, starting at the fixed bit; timed: {port: [(time, bit)]}."""
        fixed, timed = dict(fixed or {}), dict(timed or {})
        nets = []
        for port in CONTROL_PORTS:
            net = f"{name}_{port}"
            if port in timed:
                steps = [(time, 1.0 - bit) for time, bit in timed[port]]
                self.inverted(net, pwl(f"v_{net}", f"s_{net}", steps))
            elif port in altered:
                self.inverted(net, f"v_{net} s_{net} 0 {{vdd*{1 - fixed.get(port, 0)}}}")
            else:
                net = "hi" if fixed.get(port, 0) else "lo"
            nets.append(net)
        ports = nets[:35] + [clock] + nets[35:] + [f"{name}_cmp", pad, "vdd", "0"]
        self.add(f"x{name} {' '.join(ports)} zq", f"cl_{name} {name}_cmp 0 1f", wire(f"{name}_cmp"))

    def alter(self, name, bits):
        return [f"alter v_{name}_{port} dc = {self.vdd * (1 - bit):.6g}" for port, bit in bits.items()]


# Leg tables

@dataclasses.dataclass
class Legs:
    """Current of every replica leg against node voltage: bit 0 weight 1/4, bit 1 weight 1/2, bits 2..7 the driver
    legs 1..32. up is the current that the pull-up leg sources into the node, down what the pull-down leg sinks."""

    volts: np.ndarray
    up_on: np.ndarray  # [bit, point]
    up_off: np.ndarray
    down_on: np.ndarray
    down_off: np.ndarray

    def __post_init__(self):
        for table in (self.up_on, self.up_off, self.down_on, self.down_off):
            if table.shape != (BITS, len(self.volts)) or not np.all(np.isfinite(table)):
                raise BenchError(f"a leg table has shape {table.shape}, not {BITS} x {len(self.volts)}")
        if np.any(np.diff(self.volts) <= 0):
            raise BenchError("the leg tables' voltages do not rise")

    def current(self, side, code, volts):
        on, off = (self.up_on, self.up_off) if side == "up" else (self.down_on, self.down_off)
        return sum(np.interp(volts, self.volts, on[bit] if code >> bit & 1 else off[bit]) for bit in range(BITS))

    def node(self, up, down, load=None):
        """The node voltage at 8-bit codes where the pull-up current equals the pull-down current plus the load's."""
        return balanced_node(self, up, down, load)


def leg_tables(data, replica):
    """Legs from the resistor currents of the sweep deck, where copy 'up' has every pull-up leg on and 'down' every
    pull-down leg. A resistor's current is positive from the switch's drain towards the node."""

    def table(copy, side, sign):
        return np.array([sign * data[resistor(copy, replica, side, bit)] for bit in range(BITS)])

    return Legs(np.asarray(data["x"]), table("up", "up", 1), table("down", "up", 1), table("down", "down", -1),
                table("up", "down", -1))


def resistor(copy, replica, side, bit):
    return f"@r.x{copy}.x{replica}.x{side}{bit}.rs[i]"


def weight_ratios(legs, volts):
    """Each leg's on current over the weight-1 leg's at the given voltages, against its weight: 1.0 is exact."""
    ratios = {}
    for side, on, off in (("up", legs.up_on, legs.up_off), ("down", legs.down_on, legs.down_off)):
        unit = np.interp(volts, legs.volts, on[2] - off[2])
        ratios[side] = [float(np.max(np.abs(np.interp(volts, legs.volts, on[bit] - off[bit]) / unit / WEIGHTS[bit] - 1)))
                        for bit in range(BITS)]
    return ratios


# Searches and figures

def crossing(volts, target, rising=True):
    """The first code at which the node reaches the target, and the step of one code there. Raises when no code does."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or len(volts) < 2 or not np.all(np.isfinite(volts)):
        raise BenchError("the node sweep is empty or garbled")
    reached = volts >= target if rising else volts <= target
    if not reached.any() or reached[0]:
        ends = f"{volts[0]:.4f} to {volts[-1]:.4f} V"
        raise BenchError(f"the node never crosses {target:.4f} V inside the code range ({ends})")
    code = int(np.argmax(reached))
    return code, float(abs(volts[code] - volts[code - 1]))


def trim_transfer(thresholds, references):
    """Offsets at trim 0 and the trim step and sign from the thresholds at trims +31 and -31 of each tap.
    thresholds: {(tap, trim): volts}. The model's threshold is ref + offset + trim_sign * trim_step * trim."""
    offsets, slopes = [], []
    for tap, reference in enumerate(references):
        try:
            zero, plus, minus = (thresholds[(tap, trim)] for trim in TRIMS)
        except KeyError as missing:
            raise BenchError(f"no threshold for tap and trim {missing}") from None
        offsets.append(zero - reference)
        slopes.append((plus - minus) / 62)
    slopes = np.array(slopes)
    if np.any(np.abs(slopes) < 1e-4) or len(set(np.sign(slopes))) != 1:
        raise BenchError(f"the trim does not act, or acts both ways: {slopes * 1e3} mV a code")
    return offsets, [float(abs(slope)) for slope in slopes], int(np.sign(slopes[0]))


def decay_constant(times, volts, rest):
    """Time for a floating node to cover 1 - 1/e of its way from its first value to its rest voltage."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if len(times) < 3 or len(times) != len(volts):
        raise BenchError("the decay waveform is empty or garbled")
    start = volts[0]
    if abs(start - rest) < 1e-3:
        raise BenchError(f"the node starts at its rest voltage ({start:.4f} V)")
    target = rest + (start - rest) / np.e
    past = (volts - target) * np.sign(start - rest) <= 0
    if not past.any():
        raise BenchError(f"the node does not decay to {target:.4f} V within {times[-1] - times[0]:.3g} s")
    at = int(np.argmax(past))
    share = (volts[at - 1] - target) / (volts[at - 1] - volts[at])
    return float(times[at - 1] + share * (times[at] - times[at - 1]) - times[0])


def crossing_time(times, volts, level, after, direction):
    times, volts = np.asarray(times), np.asarray(volts)
    above = volts > level
    for index in np.nonzero((times > after)[1:] & (above[1:] != above[:-1]))[0]:
        if (above[index + 1] and direction > 0) or (not above[index + 1] and direction < 0):
            share = (level - volts[index]) / (volts[index + 1] - volts[index])
            return float(times[index] + share * (times[index + 1] - times[index]))
    return None


def decisions(times, clock, output, count, vdd):
    """The first count decisions of cmp, each read late in its clock cycle: (bit, clock to output in s). A decision
    that repeats the last one moves no output and has no time."""
    results, previous, start = [], None, 0.0
    for _ in range(count):
        edge = crossing_time(times, clock, vdd / 2, start, +1)
        if edge is None:
            raise BenchError(f"the comparator clock rose {len(results)} times, not {count}")
        start = edge + PERIOD / 4
        value = int(np.interp(edge + PERIOD / 2 - 50e-12, times, output) > vdd / 2)
        delay = None
        if previous is not None and value != previous:
            moved = crossing_time(times, output, vdd / 2, edge, +1 if value else -1)
            delay = None if moved is None else moved - edge
        results.append((value, delay))
        previous = value
    return results


def staircase(values, count):
    """Decisions on an input that climbs count levels one code step apart and comes back down: the lowest level
    that reads 1 on the way up and on the way down, counted from the bottom. Raises unless each way turns once."""
    up, down = list(values[:count]), list(values[count:2 * count])
    if len(down) != count:
        raise BenchError(f"{len(values)} decisions for a staircase of {count} levels each way")
    if up != sorted(up) or down != sorted(down, reverse=True) or not (0 < sum(up) < count) or not (0 < sum(down) < count):
        raise BenchError(f"the decisions do not turn once each way: up {up}, down {down}")
    return count - sum(up), count - sum(down)


def parameters(legs, pad_cap, node_cap, open_rest, open_leak, references, offsets, trim_steps, trim_sign, memory):
    """The model's "zq" entry. memory is the threshold after a 1 less the one after a 0."""
    return {
        "r_zq_ohm": R_ZQ,
        "volts": [float(value) for value in legs.volts],
        "up_on": legs.up_on.tolist(), "up_off": legs.up_off.tolist(),
        "down_on": legs.down_on.tolist(), "down_off": legs.down_off.tolist(),
        "pad_cap_f": float(pad_cap), "node_cap_f": float(node_cap),
        "open_rest_v": float(open_rest), "open_leak_s": float(open_leak),
        "refs_v": [float(value) for value in references],
        "offset_v": float(np.mean(offsets)), "offsets_by_ref_v": [float(value) for value in offsets],
        "trim_step_v": float(np.mean(trim_steps)), "trim_sign": int(trim_sign),
        # The model lowers its threshold by hysteresis_v after a 1 and cannot raise it, so a comparator whose
        # threshold rises after a 1 is written with none.
        "hysteresis_v": float(max(-memory, 0.0)),
    }


# Runs

class Run:
    """Decks in a session's folder, each named with the prefix, and the CPU seconds of each."""

    def __init__(self, session, prefix=""):
        self.session = session
        self.prefix = prefix
        self.vdd = session.corner.vdd
        self.cpu = {}

    def deck(self, name, body):
        try:
            return self.session.run(self.prefix + name, body)
        finally:
            self.cpu[name] = self.session.cpu.get(self.prefix + name, 0.0)

    def read(self, name, vectors):
        return read_wrdata(self.session.folder / (self.prefix + name), vectors)


def run_legs(run):
    """Leg currents of both replicas from one sweep of their nodes, and the pad and node capacitances."""
    # Source stepping alone failed on this deck's first operating point at ff, so gmin stepping goes first.
    bench = Bench(run.vdd, stepping="noopiter")
    bench.add("vforce force 0 dc 0 ac 1")
    everything = {port: 1 for port in CODE_PORTS}
    for name, codes in (("up", {p: b for p, b in everything.items() if p.startswith("pu")}),
                        ("down", {p: b for p, b in everything.items() if p.startswith("pd")}), ("off", {})):
        bench.copy(name, f"{name}_pad", clock="lo", fixed=codes)
        bench.add(f"vm_{name} force {name}_pad 0", f"vb_{name} force x{name}.node_b 0", f"xpad_{name} {name}_pad 0 pad_esd")
    saves = [resistor(copy, replica, side, bit) for copy in ("up", "down") for replica in ("a", "b")
             for side in ("up", "down") for bit in range(BITS)]
    # The capacitances come first: after the sweep, the operating point at vdd/3 hung at ff.
    bench.add(".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves + ["i(vm_off)", "i(vb_off)"]),
              f"alter vforce dc = {run.vdd / 3:.6g}", "ac lin 1 1g 1g",
              "let pad_cap = imag(i(vm_off))/(2*pi*1e9)", "let node_cap = imag(i(vb_off))/(2*pi*1e9)",
              "print pad_cap node_cap", "alter vforce dc = 0", f"dc vforce 0 {run.vdd:.6g} {SWEEP_STEP}",
              f"wrdata {run.prefix}legs.txt " + " ".join(saves), ".endc")
    text = run.deck("legs", bench.text())
    data = run.read("legs.txt", saves)
    expected = int(round(run.vdd / SWEEP_STEP)) + 1
    if abs(data["x"][-1] - run.vdd) > SWEEP_STEP / 2 or len(data["x"]) != expected:
        raise BenchError(f"the leg sweep stopped at {data['x'][-1]:.3f} V")
    found = {key: value for key, value in re.findall(r"(?m)^(pad_cap|node_cap)\s*=\s*(\S+)", text)}
    if set(found) != {"pad_cap", "node_cap"}:
        raise BenchError("the capacitance analysis printed nothing")
    return leg_tables(data, "a"), leg_tables(data, "b"), float(found["pad_cap"]), float(found["node_cap"])


def run_points(run, points):
    """Operating points of copies with their codes fixed, each pad into R_ZQ: the node of replica A and of replica B.
    points: {name: (pu_a, pu_b, pd_b)}."""
    # Source stepping ends in NaN on six copies at once, so this deck steps gmin.
    bench = Bench(run.vdd, stepping="noopiter")
    vectors = []
    for name, (pu_a, pu_b, pd_b) in points.items():
        bench.copy(name, f"{name}_pad", clock="lo", fixed=code_bits("pu_a", pu_a) | code_bits("pu_b", pu_b) | code_bits("pd_b", pd_b))
        bench.add(f"rzq_{name} {name}_pad 0 {R_ZQ:g}", f"xpad_{name} {name}_pad 0 pad_esd")
        vectors += [f"v({name}_pad)", f"v(x{name}.node_b)"]
    bench.add(".control", "op", *(f"print {vector}" for vector in vectors), ".endc")
    text = run.deck("points", bench.text())
    found = dict(re.findall(r"(?m)^(v\(\S+\))\s*=\s*(\S+)", text))
    if set(found) != set(vectors):
        raise BenchError(f"the operating points printed {len(found)} of {len(vectors)} node voltages")
    return {name: (float(found[f"v({name}_pad)"]), float(found[f"v(x{name}.node_b)"])) for name in points}


def bisection(vdd, node, low, high, steps, stop, sample, label):
    """Control lines that bisect vlevel for the level at which the decision on node turns, and echo it with the
    bracket it started from."""
    # The decision is copied to a variable before the plot is freed, and compared after.
    return [f"let lo = {low}", f"let hi = {high}", "let start_lo = lo", "let start_hi = hi", "let k = 0", f"while k < {steps}",
            "let mid = (lo + hi)/2", "alter vlevel dc = $&mid", f"tran 1p {stop * 1e12:.1f}p",
            f"meas tran qv find v({node}) at={sample * 1e12:.1f}p", "set decided = $&qv", "destroy all",
            f"if $decided > {vdd / 2:.6g}", "let hi = mid", "else", "let lo = mid", "end", "let k = k + 1", "end",
            "let found = (lo + hi)/2", f"echo {label} $&found $&start_lo $&start_hi"]


def bisected(text, label, steps):
    """{key: level} of the echoed bisections, refusing one that ended at an end of its bracket: its threshold lies
    outside."""
    found = {}
    for key, value, low, high in re.findall(rf"(?m)^{label} (-?\d+(?: -?\d+)*) (\S+) (\S+) (\S+)$", text):
        value, low, high = float(value), float(low), float(high)
        if min(value - low, high - value) < (high - low) / 2 ** steps:
            raise BenchError(f"{label} {key}: the decision did not turn inside {low * 1e3:.2f} to {high * 1e3:.2f} mV")
        found[tuple(int(part) for part in key.split())] = value
    return found


def threshold_bench(vdd):
    bench = Bench(vdd)
    bench.clock(running=True, first=SHORT)
    bench.add("vlevel s_level 0 {vdd/3}", "vpre s_pad s_level pulse(0 0 0 20p 20p 1u 2u)", "rlevel s_pad pad 50", "xpad pad 0 pad_esd")
    bench.copy("c", "pad", altered=["ref_sel0", "ref_sel1"] + [f"t{bit}" for bit in range(6)])
    return bench


def run_offsets(run):
    """The comparator's threshold on the pad input at each tap with trim 0, by bisection on a DC pad level from the
    first decision after a long reset, and the decision memory at the vdd/3 tap: the threshold after a decision
    30 mV above it less the one after a decision 30 mV below, one clock cycle apart."""
    vdd = run.vdd
    bench = threshold_bench(vdd)
    lines = [".control"]
    for tap in range(3):
        centre = (tap + 1) * vdd / 6
        lines += bench.alter("c", ref_bits(tap) | trim_bits(0))
        lines += ["op", "let reference = v(xc.reference)", f"echo reference {tap} $&reference", "destroy all"]
        lines += bisection(vdd, "c_cmp", f"{centre - OFFSET_SPAN:.6g}", f"{centre + OFFSET_SPAN:.6g}", OFFSET_STEPS,
                           SHORT + 110e-12, SHORT + 100e-12, f"threshold {tap} 0")
        if tap == 1:
            lines += ["let memory = found"]
    lines += bench.alter("c", ref_bits(1))
    second = SHORT + PERIOD
    for sign in (1, -1):
        lines += [f"alter @vpre[pulse] = [ {sign * 0.03:g} 0 {(SHORT + PERIOD / 2) * 1e12:.1f}p 20p 20p 1u 2u ]"]
        lines += bisection(vdd, "c_cmp", "memory - 0.0015", "memory + 0.0015", MEMORY_STEPS, second + 110e-12,
                           second + 100e-12, f"after {sign}")
    lines += [".endc"]
    bench.add(".options method=gear", *lines)
    text = run.deck("offsets", bench.text())
    references = {int(tap): float(value) for tap, value in re.findall(r"(?m)^reference (\d) (\S+)", text)}
    thresholds = bisected(text, "threshold", OFFSET_STEPS)
    after = bisected(text, "after", MEMORY_STEPS)
    if len(references) != 3 or len(thresholds) != 3 or len(after) != 2:
        raise BenchError("the offset deck printed too few results")
    return [references[tap] for tap in range(3)], thresholds, after[(1,)] - after[(-1,)]


def run_trims(run, thresholds):
    """The thresholds at trims +31 and -31 of each tap, by bisection inside the span that TRIM_STEPS allows
    around the threshold at trim 0. A positive trim lowers the threshold."""
    vdd = run.vdd
    bench = threshold_bench(vdd)
    lines = [".control"]
    for tap in range(3):
        lines += bench.alter("c", ref_bits(tap))
        for trim in TRIMS[1:]:
            ends = sorted(thresholds[(tap, 0)] - trim * step for step in TRIM_STEPS)
            lines += bench.alter("c", trim_bits(trim))
            lines += bisection(vdd, "c_cmp", f"{ends[0]:.6g}", f"{ends[1]:.6g}", TRIM_BISECTIONS, SHORT + 110e-12,
                               SHORT + 100e-12, f"threshold {tap} {trim}")
    lines += [".endc"]
    bench.add(".options method=gear", *lines)
    found = bisected(run.deck("trims", bench.text()), "threshold", TRIM_BISECTIONS)
    if len(found) != 3 * (len(TRIMS) - 1):
        raise BenchError("the trim deck printed too few results")
    return found


def run_thresholds(run):
    """References, thresholds {(tap, trim): volts} and memory."""
    references, thresholds, memory = run_offsets(run)
    return references, thresholds | run_trims(run, thresholds), memory


def run_staircase(run, trips, step, levels=5):
    """One copy a tap with its pad climbing and falling in code steps about the tap's threshold, a level a cycle."""
    bench = Bench(run.vdd)
    bench.clock(running=True)
    offsets = list(range(-(levels // 2), levels - levels // 2))
    offsets += offsets[::-1]
    for tap, trip in enumerate(trips):
        steps = [(0.0, (trip + offsets[0] * step) / run.vdd)]
        steps += [(FIRST + (cycle - 0.5) * PERIOD, (trip + offset * step) / run.vdd) for cycle, offset in enumerate(offsets) if cycle]
        bench.add(pwl(f"vlevel{tap}", f"s_pad{tap}", steps), f"rlevel{tap} s_pad{tap} pad{tap} 50", f"xpad{tap} pad{tap} 0 pad_esd")
        bench.copy(f"d{tap}", f"pad{tap}", fixed=ref_bits(tap))
    stop = FIRST + len(offsets) * PERIOD
    vectors = ["v(clk)"] + [f"v(d{tap}_cmp)" for tap in range(3)]
    bench.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop * 1e12:.1f}p",
              f"wrdata {run.prefix}staircase.txt " + " ".join(vectors), ".endc")
    run.deck("staircase", bench.text())
    data = run.read("staircase.txt", vectors)
    return {tap: decisions(data["x"], data["v(clk)"], data[f"v(d{tap}_cmp)"], len(offsets), run.vdd) for tap in range(3)}, levels


def run_faults(run, cycles=4):
    """The open pad, replica A's pull-up going from 255 to 0 after the first decision, and the shorted pad with the
    pull-up at 255, both against the vdd/6 tap."""
    bench = Bench(run.vdd)
    bench.clock(running=True)
    release = FIRST + 0.5 * PERIOD
    bench.copy("open", "open_pad", fixed=ref_bits(0), timed={f"pu_a{bit}": [(0.0, 1), (release, 0)] for bit in range(BITS)})
    bench.add("xpad_open open_pad 0 pad_esd")
    bench.copy("short", "short_pad", fixed=ref_bits(0) | code_bits("pu_a", CODES - 1))
    bench.add("xpad_short short_pad 0 pad_esd", "vshort short_pad 0 0")
    stop = FIRST + cycles * PERIOD
    vectors = ["v(clk)", "v(open_pad)", "i(vshort)", "v(open_cmp)", "v(short_cmp)"]
    bench.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop * 1e12:.1f}p 0 5p",
              f"wrdata {run.prefix}faults.txt " + " ".join(vectors), ".endc")
    run.deck("faults", bench.text())
    data = run.read("faults.txt", vectors)
    read = {name: [value for value, _ in decisions(data["x"], data["v(clk)"], data[f"v({name}_cmp)"], cycles, run.vdd)]
            for name in ("open", "short")}
    return read, float(np.interp(stop, data["x"], data["v(open_pad)"])), float(np.interp(stop, data["x"], data["i(vshort)"]))


def run_decay(run, stop):
    """The open pad left floating from vdd, with the comparator clock stopped."""
    bench = Bench(run.vdd)
    bench.clock()
    release = 200e-12
    bench.copy("open", "open_pad", fixed=ref_bits(0), timed={f"pu_a{bit}": [(0.0, 1), (release, 0)] for bit in range(BITS)})
    bench.add("xpad_open open_pad 0 pad_esd")
    bench.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {stop / DECAY_POINTS * 1e12:.3f}p {stop * 1e12:.1f}p", f"wrdata {run.prefix}decay.txt v(open_pad)", ".endc")
    run.deck("decay", bench.text())
    data = run.read("decay.txt", ["v(open_pad)"])
    keep = data["x"] >= release + 100e-12
    return data["x"][keep], data["v(open_pad)"][keep]


def rest_voltage(legs, pad_leak=0.0):
    """Where a floating node settles: the off legs' currents balance."""
    balance = legs.up_off.sum(axis=0) - legs.down_off.sum(axis=0) - pad_leak
    if balance[-1] >= 0:
        return float(legs.volts[-1])
    if balance[0] <= 0:
        return float(legs.volts[0])
    return float(np.interp(0, -balance, legs.volts))


@dataclasses.dataclass
class FrontEnd:
    """The model's "zq" entry from the zq block's own runs, with replica A's legs and the figures behind it."""

    entry: dict
    legs: Legs
    figures: dict
    thresholds: dict


def model_entry(run):
    """The runs that the model's entry needs: the leg sweep, the comparator's thresholds and the open pad's decay."""
    vdd = run.vdd
    legs_a, legs_b, pad_cap, node_cap = run_legs(run)
    figures = {"pad_cap_ff": pad_cap * 1e15, "node_cap_ff": node_cap * 1e15}
    grid = np.array([k * vdd / 6 for k in (1, 2, 3)])
    for side, worst in weight_ratios(legs_a, grid).items():
        figures[f"weight_error_{side}_half_pct"] = worst[1] * 100
        figures[f"weight_error_{side}_quarter_pct"] = worst[0] * 100
        figures[f"weight_error_{side}_whole_pct"] = max(worst[2:]) * 100
    figures["replica_mismatch_pct"] = 100 * max(float(np.max(np.abs(getattr(legs_a, table) - getattr(legs_b, table))
                                                              / np.max(np.abs(getattr(legs_a, table)))))
                                                for table in ("up_on", "down_on"))

    references, thresholds, memory = run_thresholds(run)
    offsets, trim_steps, trim_sign = trim_transfer(thresholds, references)
    for tap in range(3):
        figures[f"ref{tap + 1}_v"] = references[tap]
        figures[f"offset_ref{tap + 1}_mv"] = offsets[tap] * 1e3
        figures[f"trim_step_ref{tap + 1}_mv"] = trim_steps[tap] * 1e3
    figures["trim_sign"] = trim_sign
    figures["memory_mv"] = memory * 1e3

    rest = rest_voltage(legs_a)
    leak = abs(legs_a.up_off.sum(axis=0)[-1] - legs_a.down_off.sum(axis=0)[-1])
    estimate = pad_cap * abs(vdd - rest) / max(leak, 1e-12)
    times, volts = run_decay(run, min(max(4 * estimate, 2e-9), 20e-6))
    open_leak = decay_constant(times, volts, rest)
    figures["open_rest_v"] = rest
    figures["open_leak_ns"] = open_leak * 1e9

    entry = parameters(legs_a, pad_cap, node_cap, rest, open_leak, references, offsets, trim_steps, trim_sign, memory)
    return FrontEnd(entry, legs_a, figures, thresholds), legs_b


def cell_checks(run, legs_a, legs_b, thresholds, figure, misses):
    """Crossings simulated as they are, the comparator on a code-step staircase, and the pad open and shorted."""
    vdd = run.vdd

    # crossings from the leg tables, then the codes either side of each simulated as they are
    nodes_a = [legs_a.node(code, 0, R_ZQ) for code in range(CODES)]
    figure("pad_top_v", nodes_a[-1])
    c, d, points = {}, {}, {}
    for k in (1, 2, 3):
        try:
            c[k], _ = crossing(nodes_a, k * vdd / 6)
        except BenchError as error:
            misses.append(f"replica A pull-up at V_{k}: {error}")
            continue
        if k < 3:
            try:
                d[k], _ = crossing([legs_b.node(c[k], code) for code in range(CODES)], k * vdd / 6, rising=False)
            except BenchError as error:
                misses.append(f"replica B pull-down at V_{k}: {error}")
        for side, shift in (("below", -1), ("at", 0)):
            points[f"n{k}{side}"] = (c[k] + shift, c[k] if k in d else 0, d[k] + shift if k in d else 0)
    nodes = run_points(run, points)
    steps, error_a, error_b = [], 0.0, 0.0
    for k in c:
        below, at = nodes[f"n{k}below"], nodes[f"n{k}at"]
        for code, pad in ((c[k] - 1, below[0]), (c[k], at[0])):
            error_a = max(error_a, abs(pad - legs_a.node(code, 0, R_ZQ)))
        figure(f"c{k}", c[k])
        figure(f"c{k}_below_mv", below[0] * 1e3)
        figure(f"c{k}_at_mv", at[0] * 1e3)
        if not below[0] < k * vdd / 6 <= at[0]:
            misses.append(f"replica A pull-up: the simulated pad does not cross V_{k} between codes {c[k] - 1} and {c[k]}")
        steps.append(at[0] - below[0])
        if k in d:
            for code, node in ((d[k] - 1, below[1]), (d[k], at[1])):
                error_b = max(error_b, abs(node - legs_b.node(c[k], code)))
            figure(f"d{k}", d[k])
            figure(f"d{k}_below_mv", below[1] * 1e3)
            figure(f"d{k}_at_mv", at[1] * 1e3)
            if not below[1] > k * vdd / 6 >= at[1]:
                misses.append(f"replica B pull-down: the simulated node does not cross V_{k} between codes {d[k] - 1} and {d[k]}")
            steps.append(below[1] - at[1])
    figure("table_error_a_mv", error_a * 1e3)
    figure("table_error_b_mv", error_b * 1e3)
    if not steps:
        raise BenchError("no crossing to take a code step from")

    step = min(steps)
    figure("overdrive_mv", step * 1e3)
    trips = [thresholds[(tap, 0)] for tap in range(3)]
    results, levels = run_staircase(run, trips, step)
    worst = 0.0
    for tap, outcome in results.items():
        try:
            rise, fall = staircase([value for value, _ in outcome], levels)
        except BenchError as error:
            misses.append(f"tap {tap + 1}: {error}")
            continue
        figure(f"turn_up_ref{tap + 1}_steps", rise - levels // 2)
        figure(f"turn_down_ref{tap + 1}_steps", fall - levels // 2)
        if abs(rise - fall) > 1:
            misses.append(f"tap {tap + 1}: the decisions turn {rise - fall} steps apart on the way up and down")
        times = [delay for _, delay in outcome if delay is not None]
        figure(f"decision_ref{tap + 1}_ps", max(times) * 1e12)
        worst = max(worst, max(times))
    figure("decision_ps", worst * 1e12)

    read, open_held, short_current = run_faults(run)
    figure("open_pad_held_v", open_held)
    figure("open_reads_high", sum(read["open"][1:]))
    figure("short_reads_high", sum(read["short"]))
    figure("short_ma", short_current * 1e3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--work")
    parser.add_argument("--model-only", action="store_true", help="only the runs that the model's entry needs")
    args = parser.parse_args()
    corner = CROSSINGS[args.crossing] if args.crossing else corners()[args.corner]
    folder = Path(args.work or ROOT / "build" / "zq_block" / corner.name)
    run = Run(Session(folder, corner))
    figures, misses = {}, []

    def figure(name, value):
        figures[name] = value
        print(f"{name} = {value:.6g}")

    try:
        front_end, legs_b = model_entry(run)
        for name, value in front_end.figures.items():
            figure(name, value)
        if not args.model_only:
            cell_checks(run, front_end.legs, legs_b, front_end.thresholds, figure, misses)
    except (SimulationError, BenchError) as error:
        print(f"failed: {error}", file=sys.stderr)
        for name, seconds in run.cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        return 1

    for name, seconds in run.cpu.items():
        figure(f"cpu_{name}_s", seconds)
    figure("cpu_s", sum(run.cpu.values()))
    figure("misses", len(misses))
    for miss in misses:
        print(f"miss: {miss}")
    (folder / "zq_parameters.json").write_text(json.dumps(front_end.entry, indent=1))
    (folder / "figures.json").write_text(json.dumps(figures | {"misses": misses}, indent=1))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
