"""Parameters of the lane model, fitted from transistor block runs at one corner."""

import dataclasses
import json
import math
import resource

import numpy as np

from . import blocks, lane, measure, zq_block
from .lane import TRANSIENT, UI, Deck, pwl, trim_bits, wire
from .spice import CHANNEL, measures, read_wrdata

DT = 1e-12
WALK = [0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0]  # every one of the twelve level changes once
HOLD = 42  # UI each level of the walk is held
MEASURED = 40  # UI of each response taken from the walk
RESPONSE = 120  # UI of each response in the file, the part past MEASURED from the fitted tail
# The board's skin loss leaves a tail that falls as a power of the time since the change, still 2 mV a level
# step at 40 UI. It is fitted where the edge and its first reflections are over.
TAIL_FROM = 20  # UI
TAIL_POWERS = np.arange(0.2, 1.5001, 0.01)
TAIL_RMS = 0.5e-3
CODE_CELL = "INVx3_ASAP7_75t_R"
CLOCK_CELL = "INVx4_ASAP7_75t_R"
SLICER_LOAD = 1.5e-15  # input of one slicer at the pad, from the slicer timing bench
LADDER_CODES = (12, 36, 52)  # the middle of a sub-string, near the nominal thresholds
# Windows after each input edge that the driver run takes in short steps, the driver switching and then the edge
# at the RX pad with its ringing (times at tt with room for the other corners)
FINE_WINDOWS = ((-10e-12, 150e-12), (500e-12, 820e-12))
FINE_STEP = 8e-12


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Costs:
    """CPU seconds of each block run, by name."""

    def __init__(self):
        self.seconds = {}

    def run(self, session, name, body, minutes=30):
        try:
            return session.run(name, body, minutes=minutes)
        finally:
            self.seconds[name] = self.seconds.get(name, 0.0) + session.cpu.get(name, 0.0)


# Waveform figures

def transitions(walk):
    """The (from, to) level pairs of a walk, in order. Every pair of different levels must appear."""
    pairs = list(zip(walk[:-1], walk[1:]))
    missing = [(a, b) for a in range(4) for b in range(4) if a != b and (a, b) not in pairs]
    if missing or any(a == b for a, b in pairs):
        raise ValueError(f"the walk {walk} misses {missing} or repeats a level")
    return pairs


def settled_levels(t, v, edges, walk, tail):
    """Mean of v over the last tail seconds before each change, and before the end for the last level,
    averaged by level."""
    t, v = measure._waveform(t, v)
    ends = list(edges) + [t[-1]]
    found = [[] for _ in range(4)]
    for level, end in zip(walk, ends):
        inside = (t >= end - tail) & (t < end)
        if inside.sum() < 2:
            raise ValueError(f"no samples in the last {tail:g} s before {end:g} s")
        found[level].append(float(np.mean(v[inside])))
    if any(not values for values in found):
        raise ValueError("a level never appears in the walk")
    return [float(np.mean(values)) for values in found]


def resample(t, v, start, count, dt=DT):
    t, v = measure._waveform(t, v)
    stop = start + (count - 1) * dt
    if start < t[0] or stop > t[-1] + dt / 2:
        raise ValueError(f"({start:g}, {stop:g}) lies outside the data ({t[0]:g}, {t[-1]:g})")
    return np.interp(start + np.arange(count) * dt, t, v)


def boundary_delay(t, v, edges, walk, levels):
    """Mean time from each input edge to the crossing of the middle of its two levels: the symbol boundary."""
    delays = []
    for edge, (a, b) in zip(edges, transitions(walk)):
        middle = (levels[a] + levels[b]) / 2
        found = measure.crossings(t, v, middle, "rise" if b > a else "fall")
        found = found[found > edge]
        if not found.size:
            raise ValueError(f"the {a} to {b} step never crosses {middle * 1e3:.1f} mV")
        delays.append(float(found[0] - edge))
    return float(np.mean(delays))


def crossing_delay(t, v, edges, symbols, levels, guess, ui=UI):
    """Mean time from each edge to the crossing of the middle of the two levels that its symbol changes between,
    taking the crossing within half a UI of edge + guess: the symbol boundary of a stream that changes every UI.
    edges[n] is the edge of symbols[n], and a symbol equal to the one before it is skipped."""
    t, v = measure._waveform(t, v)
    delays = []
    for n in range(1, len(symbols)):
        a, b = int(symbols[n - 1]), int(symbols[n])
        if a == b:
            continue
        found = measure.crossings(t, v, (levels[a] + levels[b]) / 2, "rise" if b > a else "fall")
        near = found[np.abs(found - edges[n] - guess) < ui / 2]
        if near.size:
            delays.append(float(near[np.argmin(np.abs(near - edges[n] - guess))] - edges[n]))
    if not delays:
        raise ValueError("no symbol change crosses the middle of its levels near the guess")
    return float(np.mean(delays))


def step_responses(t, v, starts, walk, length):
    """step[a][b]: v from each change of level, sampled every DT for length seconds; empty where a == b."""
    count = math.ceil(length / DT - 1e-6)
    steps = [[[] for _ in range(4)] for _ in range(4)]
    for start, (a, b) in zip(starts, transitions(walk)):
        steps[a][b] = resample(t, v, start, count).tolist()
    return steps


@dataclasses.dataclass
class Tail:
    levels: list  # settled levels, the tail's end
    scale: float  # tail per volt of step, 1 UI after the change
    power: float
    rms: float  # residual of the fit

    def at(self, tau, ui=UI):
        return self.scale * (np.asarray(tau, dtype=float) / ui) ** -self.power


def tail_rows(t, v, boundaries, walk, power, swings, start=TAIL_FROM, ui=UI):
    """Least-squares rows of the late part of every hold: one column a level, one for the tail's scale."""
    t, v = measure._waveform(t, v)
    ends = list(boundaries[1:]) + [t[-1]]
    rows, values = [], []
    for n, (boundary, end) in enumerate(zip(boundaries, ends)):
        times = np.arange(boundary + start * ui, end, ui / 4)
        if not times.size:
            raise ValueError(f"hold {n + 1} of the walk is shorter than {start} UI")
        columns = np.zeros((times.size, 5))
        columns[:, walk[n + 1]] = 1
        for m in range(n + 1):
            columns[:, 4] += swings[m] * ((times - boundaries[m]) / ui) ** -power
        rows.append(columns)
        values.append(np.interp(times, t, v))
    return np.vstack(rows), np.concatenate(values)


def fit_tail(t, v, boundaries, walk, powers=TAIL_POWERS, ui=UI):
    """Settled levels and a power-law tail common to every change, fitted to the holds after TAIL_FROM.
    The tail is taken per level of step first, then per volt with the levels so found."""
    pairs = transitions(walk)
    swings = [float(b - a) for a, b in pairs]
    for _ in range(2):
        best = None
        for power in powers:
            rows, values = tail_rows(t, v, boundaries, walk, power, swings, ui=ui)
            solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
            rms = float(np.sqrt(np.mean((rows @ solution - values) ** 2)))
            if best is None or rms < best.rms:
                best = Tail([float(level) for level in solution[:4]], float(solution[4]), float(power), rms)
        swings = [best.levels[b] - best.levels[a] for a, b in pairs]
    if best.power in (powers[0], powers[-1]):
        raise ValueError(f"the tail's power {best.power:g} sits at the end of the search")
    if best.rms > TAIL_RMS:
        raise ValueError(f"the tail fit leaves {best.rms * 1e3:.2f} mV rms")
    return best


def tail_free_responses(t, v, boundaries, walk, tail, measured, length, ui=UI):
    """step[a][b] of each change of the walk with the tails of the earlier changes taken off, so that it starts at
    level a. Past measured seconds it goes on with its own fitted tail to length seconds."""
    t, v = measure._waveform(t, v)
    pairs = transitions(walk)
    taken = math.ceil(measured / DT - 1e-6)
    count = math.ceil(length / DT - 1e-6)
    tau = np.arange(count) * DT
    steps = [[[] for _ in range(4)] for _ in range(4)]
    for n, (a, b) in enumerate(pairs):
        response = resample(t, v, boundaries[n], taken)
        times = boundaries[n] + tau[:taken]
        for m in range(n):
            earlier_a, earlier_b = pairs[m]
            response -= (tail.levels[earlier_b] - tail.levels[earlier_a]) * tail.at(times - boundaries[m], ui)
        swing = tail.levels[b] - tail.levels[a]
        if count > taken:
            # joined without a jump at the end of the measured part
            extension = tail.levels[b] + swing * tail.at(tau[taken - 1:], ui)
            response = np.concatenate((response, extension[1:] + response[-1] - extension[0]))
        steps[a][b] = response[:count].tolist()
    return steps


def split(values, decisions, rising=True):
    """The value that best separates decisions 0 below from 1 above (or 1 below and 0 above when not rising):
    the middle of the gap with fewest decisions on the wrong side."""
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if values.size != decisions.size or values.size < 2:
        raise ValueError("split: need two or more values, one decision each")
    if not rising:
        decisions = 1 - decisions
    order = np.argsort(values)
    values, decisions = values[order], decisions[order]
    if decisions.min() == decisions.max():
        raise ValueError(f"split: every decision is {decisions[0]}, so the threshold lies outside "
                         f"{values[0]:g} to {values[-1]:g}")
    # misplaced decisions at each cut
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    wrong = ones_below + zeros_above
    cuts = np.flatnonzero(wrong[1:-1] == wrong[1:-1].min()) + 1
    cut = cuts[len(cuts) // 2]
    return float((values[cut - 1] + values[cut]) / 2)


def reduce_arrival(edge, boundary, rx_delay, clk_to_sample, period=2 * UI):
    """The clock edge from the TX-pad boundary of the symbol it samples: the value of edge - boundary, modulo
    one clock period, at which the sample falls from one UI before to one UI after the start of that
    symbol at the RX pad."""
    raw = edge - boundary
    low = rx_delay - clk_to_sample - UI
    return float(raw - period * math.floor((raw - low) / period))


# Block runs

def code_cells(deck, prefix, ports, supply):
    """Each static code bit from its own kit inverter, whose input is tied to the opposite rail."""
    for name, bit in ports:
        deck.add(f"xc_{prefix}{name} 0 {supply} {'0' if bit else supply} {prefix}{name} {CODE_CELL}", wire(f"{prefix}{name}"))


def driver_code_cells(deck, pu, pd, supply):
    """The driver's 48 code bits, each from its own kit inverter, since a code line carries the current that
    switches its leg's predriver. Returns the nets in the driver's port order."""
    ports = [(f"c_{side}{level}_{bit}", (codes[level] >> bit) & 1)
             for side, codes in (("pu", pu), ("pd", pd)) for level in range(4) for bit in range(6)]
    code_cells(deck, "", ports, supply)
    return [name for name, _ in ports]


def quiet_board(deck):
    """The board with the neighbours and the clock pair held at 0 V through 50 ohm, every far end terminated."""
    for name in ("a", "b", "fckp", "fckn"):
        deck.add(f"r{name}_src {name}_in 0 50", f"xtxpad_{name} {name}_in 0 pad_esd")
    deck.add("xrxpad_a a_out 0 pad_esd", "rterm_a a_out 0 {50*rscale}", "xrxpad_b b_out 0 pad_esd", "rterm_b b_out 0 {50*rscale}")
    blocks.terminate_clock_pair(deck)


def receiver(deck):
    deck.add("xrxpad rxpad 0 pad_esd", "xterm rxpad 0 rx_term", f"cslicers rxpad 0 {6 * SLICER_LOAD:.4g}")


@dataclasses.dataclass
class DriverFit:
    levels: list
    steps: list
    tx_delay: float  # bench input edge to the TX-pad symbol boundary
    rx_delay: float  # TX-pad boundary to the crossing at the RX pad
    tx_levels: list
    tail: Tail


def driver(session, costs, pu, pd, walk=WALK, hold=HOLD, measured=MEASURED, length=RESPONSE):
    """The transmitting pin, board and receiving pad on a walk through every level change."""
    pairs = transitions(walk)
    start = 4 * UI
    edges = [start + (n + 1) * hold * UI for n in range(len(pairs))]
    stop = start + len(walk) * hold * UI
    deck = Deck()
    deck.add(f".include {CHANNEL}", "vdd_tx vdd_tx 0 {vdd}")

    # MSB and LSB through 50 ohm and a kit inverter each
    for name, shift in (("msb", 1), ("lsb", 0)):
        steps = [(0.0, float(1 - ((walk[0] >> shift) & 1)))]
        steps += [(edge, float(1 - ((b >> shift) & 1))) for edge, (_, b) in zip(edges, pairs)]
        deck.add(pwl(f"v{name}", f"s_{name}", steps), f"r{name} s_{name} i_{name} 50",
                 f"x{name} 0 vdd_tx i_{name} {name} INVx3_ASAP7_75t_R", wire(f"i_{name}"), wire(name))

    deck.add(f"xdrv msb lsb {' '.join(driver_code_cells(deck, pu, pd, 'vdd_tx'))} txpad vdd_tx 0 tx_driver", "xtxpad txpad 0 pad_esd")
    quiet_board(deck)
    deck.add("xboard a_in txpad b_in fckp_in fckn_in a_out rxpad b_out fckp_out fckn_out 0 board_channel")
    receiver(deck)

    # The solver takes steps of up to 20 ps while a level holds, which blurs the edges at the RX pad by up to
    # 17 mV, so a source that drives nothing puts a breakpoint every 8 ps where the edges pass. After each
    # breakpoint the solver restarts from a short step, so the edges get steps of 1 to 4 ps.
    grid = sorted({round((edge + offset) * 1e15) for edge in edges for start, end in FINE_WINDOWS
                   for offset in np.arange(start, end, FINE_STEP)})
    deck.add("vgrid grid 0 pwl(" + " ".join(f"{time / 1e3:.3f}p 0" for time in grid if time > 0) + ")", "rgrid grid 0 1")
    vectors = ["v(txpad)", "v(rxpad)"]
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop * 1e12:.3f}p 0 20p", "wrdata driver.txt " + " ".join(vectors), ".endc")
    costs.run(session, "driver", deck.text())
    data = read_wrdata(session.folder / "driver.txt", vectors)
    t = data["x"]

    tail = 4 * UI
    tx_levels = settled_levels(t, data["v(txpad)"], edges, walk, tail)
    held = settled_levels(t, data["v(rxpad)"], edges, walk, tail)
    tx_delay = boundary_delay(t, data["v(txpad)"], edges, walk, tx_levels)
    boundaries = [edge + tx_delay for edge in edges]
    rx_delay = boundary_delay(t, data["v(rxpad)"], boundaries, walk, held)
    if (hold - measured) * UI < tx_delay:
        raise ValueError(f"the hold of {hold} UI leaves no room for {measured} UI after a {tx_delay * 1e12:.1f} ps delay")

    # A level held for 42 UI is still 2 mV a level step from settled, so the levels and each response come from
    # the tail fit. Raw slices of the walk start up to 2 mV off level a, and in a PRBS stream those errors add up
    # over every change within a record.
    fitted_tail = fit_tail(t, data["v(rxpad)"], boundaries, walk)
    levels = fitted_tail.levels
    steps = tail_free_responses(t, data["v(rxpad)"], boundaries, walk, fitted_tail, measured * UI, length * UI)

    # every response must have come near its new level
    for a, b in pairs:
        last = np.asarray(steps[a][b][-int(4 * UI / DT):])
        if np.max(np.abs(last - levels[b])) > 0.05 * abs(levels[b] - levels[a]):
            raise ValueError(f"the {a} to {b} response is still {np.max(np.abs(last - levels[b])) * 1e3:.1f} mV "
                             f"from level {b} after {length} UI")
    return DriverFit(levels, steps, tx_delay, rx_delay, tx_levels, fitted_tail)


def crosstalk(session, costs, length=MEASURED):
    """Both neighbours stepping from level 0 to 3 together, the victim terminated at both ends: half of it is
    one neighbour's far-end crosstalk."""
    start = 8 * UI
    stop = start + length * UI
    deck = Deck()
    deck.add(f".include {CHANNEL}")
    for name in ("a", "b"):
        deck.add(pwl(f"v{name}", f"s_{name}", [(0.0, 0.0), (start, 1.0)]), f"r{name} s_{name} {name}_in 50",
                 f"xtxpad_{name} {name}_in 0 pad_esd", f"xrxpad_{name} {name}_out 0 pad_esd", f"rterm_{name} {name}_out 0 {{50*rscale}}")
    for name in ("fckp", "fckn"):
        deck.add(f"r{name}_src {name}_in 0 50", f"xtxpad_{name} {name}_in 0 pad_esd")
    blocks.terminate_clock_pair(deck)
    deck.add("xtxpad txpad 0 pad_esd", "rtx txpad 0 50")
    deck.add("xboard a_in txpad b_in fckp_in fckn_in a_out rxpad b_out fckp_out fckn_out 0 board_channel")
    receiver(deck)
    vectors = ["v(rxpad)"]
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop * 1e12:.3f}p 0 2p", "wrdata crosstalk.txt " + " ".join(vectors), ".endc")
    costs.run(session, "crosstalk", deck.text())
    data = read_wrdata(session.folder / "crosstalk.txt", vectors)
    count = math.ceil((stop - start) / DT - 1e-6)
    return (resample(data["x"], data["v(rxpad)"], start, count) / 2).tolist()


def measure_values(text, names):
    found = measures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def ties(deck, supply="vdd"):
    """tie0 and tie1 from kit inverters. Trim, cal and ladder code bits drive gates and megohm resistors only,
    so one cell can hold many of them."""
    deck.add(f"xtie0 0 {supply} {supply} tie0 {CODE_CELL}", f"xtie1 0 {supply} 0 tie1 {CODE_CELL}", wire("tie0"), wire("tie1"))


def slicer_bench(deck, first, dividers=True):
    """Supply, the slicer clock from a kit inverter through clk_buf, and the dividers on it as in the lane."""
    deck.add("vdd vdd 0 {vdd}")
    ties(deck)
    blocks.slicer_clock(deck, "ck", "ck", first=first)
    deck.add("xbuf ck ck_s ckb_s vdd 0 clk_buf", wire("ck_s"), wire("ckb_s"))
    if dividers:
        deck.add("xdiv ck_s ckb_s ck3_0 ck1p5_0 ck3_1 ck1p5_1 vdd 0 clk_div",
                 *(wire(node) for node in ("ck3_0", "ck1p5_0", "ck3_1", "ck1p5_1")))


def slicer_instance(deck, index, interleave, ref, trim, node):
    clock = "ck_s" if interleave == 0 else "ckb_s"
    deck.add(f"vr{index} sr{index} 0 {ref:.6f}", f"rr{index} sr{index} ref{index} 2k", f"cr{index} ref{index} 0 {{200f*cscale}}")
    trims = " ".join("tie1" if value else "tie0" for value in trim_bits(trim))
    deck.add(f"xsl{index} {node} ref{index} {clock} tie0 {trims} q{index} vdd 0 slicer", f"cq{index} q{index} 0 1f", wire(f"q{index}"))


def step_chain(deck, name, times):
    """A fast step: a pulse source through 50 ohm and two kit inverters, high from each (rise, fall) pair."""
    pulses = [(0.0, 0.0)]
    for rise, fall in times:
        pulses += [(rise, 1.0), (fall, 0.0)]
    deck.add(pwl(f"vp{name}", f"sp{name}", pulses), f"rp{name} sp{name} pa{name} 50",
             f"xpa{name} 0 vdd pa{name} pb{name} {CLOCK_CELL}", f"xpb{name} 0 vdd pb{name} step{name} {CLOCK_CELL}",
             wire(f"pa{name}"), wire(f"pb{name}"))


def decisions_at(data, index, clock, skipped):
    """Each settled rising edge of the slicer's clock and the decision it made, read one UI later."""
    vdd = float(np.max(data[f"v({clock})"]))
    edges = measure.crossings(data["x"], data[f"v({clock})"], vdd / 2, "rise")[skipped:]
    edges = edges[edges + UI < data["x"][-1]]
    q = np.interp(edges + UI, data["x"], data[f"v(q{index})"]) > vdd / 2
    return edges, q.astype(int)


def ramp_thresholds(data, index, clock, skipped, turn):
    """The input at which the decisions turn to ones on the way up and back to zeros on the way down."""
    edges, q = decisions_at(data, index, clock, skipped)
    values = np.interp(edges, data["x"], data[f"v(in{index})"])
    up, down = edges < turn, edges >= turn
    return split(values[up], q[up]), split(values[down], q[down])


def mean_delay(later, earlier):
    """Mean time from each of the earlier events to the first of the later ones after it."""
    later = np.asarray(later)
    found = [later[later > time][0] - time for time in earlier if np.any(later > time)]
    if not found:
        raise ValueError("no event follows another")
    return float(np.mean(found))


@dataclasses.dataclass
class SlicerFit:
    offsets: dict  # offset before trim by reference voltage
    hysteresis: float
    trim_step: float
    trim_sign: int
    clk_to_sample: float
    aperture: float

    def offset_at(self, volts):
        references = sorted(self.offsets)
        return float(np.interp(volts, references, [self.offsets[ref] for ref in references]))


def sampling_line(fractions, instants):
    """Clock-to-sample delay (the instant at half the step) and aperture (from 90 to 10 %) of a straight line
    through the instants at which the decisions turn, against the share of the step below the threshold."""
    slope, intercept = np.polyfit(fractions, instants, 1)
    if slope >= 0:
        raise ValueError("the sampling instant does not move later as less of the step is needed")
    return float(intercept + 0.5 * slope), float(-0.8 * slope)


def slicers(session, costs, vdd, cycles=40, skipped=8, span=10e-3, divider=850, window=(1e-12, 36e-12)):
    """One short run of six slicers on clk_buf, loaded as in the lane.

    On CKB, two inputs ramp up and down across the ZQ references at vdd/6 and vdd/2 with trim 0, for the offset
    and the hysteresis, and one ramps down across vdd/3 with trim -16, for the trim step. On CK, three see a
    step of 7 to 10 mV (kit inverters through 850 ohm) that moves 0.9 ps later against their clock every cycle,
    starting 5.6, 4 and 2.4 mV below the threshold. The instant where the decisions turn gives the
    clock-to-sample delay and the aperture."""
    first = 100e-12
    period = 2 * UI
    begin = first + skipped * period
    stop = begin + cycles * period
    turn = begin + cycles * period / 2
    sources = [first + cycle * period for cycle in range(skipped + cycles)]
    deck = Deck()
    slicer_bench(deck, first)

    def ramp(index, points):
        text = " ".join(f"{time * 1e12:.4f}p {volts:.6f}" for time, volts in points)
        deck.add(f"vi{index} si{index} 0 pwl({text})", f"ri{index} si{index} in{index} 25", f"ci{index} in{index} 0 {{200f*cscale}}")

    # ZQ references and trim step
    references = {3: vdd / 6, 4: vdd / 2}
    for index, ref in references.items():
        ramp(index, [(0.0, ref - span), (begin, ref - span), (turn, ref + span), (stop, ref - span)])
        slicer_instance(deck, index, 1, ref, 0, f"in{index}")
    trimmed = vdd / 3
    ramp(5, [(0.0, trimmed + 5 * span), (begin, trimmed + 5 * span), (stop, trimmed)])
    slicer_instance(deck, 5, 1, trimmed, -16, f"in5")

    # Each step is timed for tt, where the clock arrives 11 ps after the step chain's output.
    middle = vdd / 4
    # The step is sized for the weakest inverters (ss), and the shares are recomputed from the swing seen.
    fractions = [0.7, 0.5, 0.3]
    nominal_step, chain_low = 8e-3, 0.06
    for index, fraction in enumerate(fractions):
        source = ((middle - fraction * nominal_step) * (divider + 25) - chain_low * 25) / divider
        times = []
        for cycle, time in enumerate(sources):
            shift = window[0] + max(cycle - skipped, 0) * (window[1] - window[0]) / (cycles - 1)
            times.append((time + shift, time + UI))
        step_chain(deck, str(index), times)
        deck.add(f"vl{index} sl{index} 0 {source:.6f}", f"rl{index} sl{index} in{index} 25", f"rd{index} step{index} in{index} {divider}")
        slicer_instance(deck, index, 0, middle, 0, f"in{index}")

    vectors = (["v(ck_s)", "v(ckb_s)"] + [f"v(step{index})" for index in range(3)] + [f"v(in{index})" for index in range(6)]
               + [f"v(q{index})" for index in range(6)])
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop * 1e12:.3f}p 0 2p uic",
             "wrdata slicers.txt " + " ".join(vectors), ".endc")
    costs.run(session, "slicers", deck.text())
    data = read_wrdata(session.folder / "slicers.txt", vectors)

    offsets, hysteresis = {}, []
    for index, ref in references.items():
        up, down = ramp_thresholds(data, index, "ckb_s", skipped, turn)
        offsets[ref] = (up + down) / 2 - ref
        hysteresis.append(up - down)
    # A hysteresis below the ramp's step of 1 mV can read slightly negative, which means none.
    fitted = SlicerFit(offsets, max(float(np.mean(hysteresis)), 0.0), 0.0, 0, 0.0, 0.0)
    edges, q = decisions_at(data, 5, "ckb_s", skipped)
    raised = split(np.interp(edges, data["x"], data["v(in5)"]), q) - trimmed - fitted.offset_at(trimmed)
    fitted.trim_step, fitted.trim_sign = abs(raised) / 16, (-1 if raised > 0 else 1)

    # share of each step below the threshold
    threshold = middle + fitted.offset_at(middle)
    late = data["x"] > begin
    shares, instants = [], []
    for index, fraction in enumerate(fractions):
        edges, q = decisions_at(data, index, "ck_s", skipped)
        low, high = np.percentile(data[f"v(step{index})"][late], [1, 99])
        source = ((middle - fraction * nominal_step) * (divider + 25) - chain_low * 25) / divider
        node_low, node_high = ((source * divider + level * 25) / (divider + 25) for level in (low, high))
        shares.append((threshold - node_low) / (node_high - node_low))
        steps = measure.crossings(data["x"], data[f"v(step{index})"], (low + high) / 2, "rise")
        delays = np.array([steps[np.argmin(np.abs(steps - edge))] - edge for edge in edges])
        instants.append(split(delays, q, rising=False))
    fitted.clk_to_sample, fitted.aperture = sampling_line(shares, instants)
    return fitted


def ladder(session, costs, codes=LADDER_CODES, frequency=1e6):
    """Each tap's settling time constant at a code in the middle of a sub-string, where its source resistance is
    highest, from its impedance at one AC point: -Im(Z) / (w Re(Z)) for a single pole. A transient of a code
    step stopped the solver at ff while the trees switched."""
    deck = Deck()
    deck.add("vdd vdd 0 {vdd}")
    ties(deck)
    ports = " ".join("tie1" if (code >> bit) & 1 else "tie0" for code in codes for bit in range(6))
    deck.add(f"xref {ports} ref0 ref1 ref2 vdd 0 ref_ladder", *(wire(f"ref{k}") for k in range(3)))
    deck.add(*(f"ii{k} 0 ref{k} dc 0 ac 1" for k in range(3)))
    names = [f"tau{k}" for k in range(3)]
    deck.add(".control", f"ac lin 1 {frequency:g} {frequency:g}",
             *(f"let tau{k} = real(-imag(v(ref{k}))/(2*pi*real(frequency)*real(v(ref{k}))))" for k in range(3)),
             "print " + " ".join(names), ".endc")
    found = measure_values(costs.run(session, "ladder", deck.text()), names)
    taus = [found[name] for name in names]
    if any(not 0 < tau < 1e-6 for tau in taus):
        raise ValueError(f"ladder time constants out of range: {taus}")
    return taus


def zq_front_end(session, costs):
    """The zq block's own runs at the session's corner: the model's "zq" entry and replica A's legs."""
    run = zq_block.Run(session, prefix="zq_")
    try:
        front_end, _ = zq_block.model_entry(run)
    finally:
        for name, seconds in run.cpu.items():
            costs.seconds[f"zq_{name}"] = costs.seconds.get(f"zq_{name}", 0.0) + seconds
    return front_end


def clock(session, costs, sweep, driver_fit, slicer):
    """Slicer clock edges at strobe code 0 from the TX-pad boundary of the symbol each samples, lane-loaded."""
    timing = lane.Timing()
    # 14 clock cycles: the edges settle within 1.2 ns at tt and the last six are read
    arrival = blocks.clock_arrival(session, timing, lane.Codes(pu=[0] * 4, pd=[0] * 4, strobe=0), cycles=14)
    costs.seconds["clock"] = session.cpu["clock"]
    arrivals = [reduce_arrival(edge, timing.pad(interleave), driver_fit.rx_delay, slicer.clk_to_sample)
                for interleave, edge in enumerate((arrival.rise, arrival.fall))]
    return {"arrival_s": arrivals, "strobe_delay_s": (np.asarray(sweep.delays) - sweep.delays[0]).tolist()}


def receiver_fits(session, costs):
    """The fits that need no driver codes: crosstalk steps, slicers and ladder settling."""
    return crosstalk(session, costs), slicers(session, costs, session.corner.vdd), ladder(session, costs)


def transmit_parameters(session, front_end, calibration, driver_fit, coupled):
    """The model's parameters up to the RX pad: driver, crosstalk and the zq block, with no receiver. The model
    gives the waveform at the slicer input and runs ZQ on such a file, and refuses anything that needs a slicer."""
    corner = session.corner
    return {
        "corner": {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp},
        "ui_s": UI,
        "dt_s": DT,
        "driver": {"pu": list(calibration.pu), "pd": list(calibration.pd), "levels_v": driver_fit.levels,
                   "step_v": driver_fit.steps, "tx_levels_v": driver_fit.tx_levels,
                   "tx_delay_s": driver_fit.tx_delay, "rx_delay_s": driver_fit.rx_delay,
                   "tail": {"scale": driver_fit.tail.scale, "power": driver_fit.tail.power, "rms_v": driver_fit.tail.rms,
                            "note": "RX-pad tail of a step of 1 V: scale * (t / ui_s) ** -power, fitted from "
                                    f"{TAIL_FROM} UI after each change; step_v past {MEASURED} UI is this tail"},
                   "t0_note": "t = 0 is the symbol boundary at the TX pad: the driver input edge (kit inverter fed "
                              "through 50 ohm) plus tx_delay_s, the mean time to the middle of the two levels. "
                              "clock.arrival_s is measured from the same boundary."},
        "crosstalk": {"step_v": coupled, "shifts": list(lane.SHIFTS)},
        "zq": front_end.entry,
    }


def parameters(session, front_end, calibration, sweep, refs, costs=None, driver_fit=None, received=None):
    """Every block run of the fit at the session's corner, as the model's parameter dictionary, and the CPU
    seconds of each run. front_end is the zq block's, whose runs are already in costs, and driver_fit and
    received are those of driver() and receiver_fits() where the caller has run them already."""
    vdd = session.corner.vdd
    costs = costs or Costs()
    driver_fit = driver_fit or driver(session, costs, calibration.pu, calibration.pd)
    coupled, slicer, taus = received or receiver_fits(session, costs)
    params = transmit_parameters(session, front_end, calibration, driver_fit, coupled)
    params.update({
        "slicer": {"offset_v": [slicer.offset_at((2 * k + 1) * vdd / 12) for _ in range(2) for k in range(3)],
                   "trim_step_v": slicer.trim_step, "trim_sign": slicer.trim_sign,
                   "clk_to_sample_s": slicer.clk_to_sample, "aperture_s": slicer.aperture, "noise_v": 0.0,
                   "hysteresis_v": slicer.hysteresis},
        "clock": None,
        "ladder": {"taps_v": np.asarray(refs).tolist(), "tau_s": taus, "tau_codes": list(LADDER_CODES)},
    })
    params["clock"] = clock(session, costs, sweep, driver_fit, slicer)
    params["cpu_s"] = costs.seconds
    return params


def write(params, path):
    path.write_text(json.dumps(params, indent=1))
    return path


def read(path):
    params = json.loads(path.read_text())
    missing = [key for key in ("corner", "ui_s", "dt_s", "driver", "crosstalk", "zq", "slicer", "clock", "ladder")
               if key not in params]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return params


# Sampling instant against the transistor eye

def eye_centres(t, v, ui, symbols, origin, window, thresholds, step=0.25e-12):
    """Phase, in seconds from the start of the UI, of the middle of each eye's widest open span at its
    threshold. Symbol n occupies [origin + n*ui, origin + (n+1)*ui), as in measure.eye."""
    t, v = measure._waveform(t, v)
    symbols = np.asarray(symbols, dtype=int)
    start, stop = measure._window(t, window)
    count = max(1, math.ceil(ui / step * (1 - 1e-9)))
    phases = np.arange(count) * (ui / count)
    index = np.arange(max(0, math.floor((start - origin) / ui) - 1), min(symbols.size, math.ceil((stop - origin) / ui) + 1))
    times = origin + index[None, :] * ui + phases[:, None]
    inside = (times >= start) & (times <= stop)
    samples = np.interp(times, t, v)
    centres = []
    for k, threshold in enumerate(thresholds):
        below = inside & (symbols[index][None, :] <= k)
        above = inside & (symbols[index][None, :] > k)
        if not below.any() or not above.any():
            raise measure.MissingLevelError(f"eye {k}: a side has no samples in the window")
        highest = np.where(below, samples, -np.inf).max(axis=1)
        lowest = np.where(above, samples, np.inf).min(axis=1)
        clear = (highest < threshold) & (threshold < lowest)
        if not clear.any():
            raise ValueError(f"eye {k} is closed at {threshold * 1e3:.1f} mV")
        if clear.all():
            raise ValueError(f"eye {k} is open at every phase, so it has no middle")
        # longest cyclic run of open phases
        first = int(np.argmin(clear))
        rolled = np.roll(clear, -first)
        best, length, run_start = (0, 0), 0, 0
        for position, open_ in enumerate(rolled):
            if open_:
                if length == 0:
                    run_start = position
                length += 1
                if length > best[1]:
                    best = (run_start, length)
            else:
                length = 0
        middle = (first + best[0] + (best[1] - 1) / 2) % count
        centres.append(float(middle * ui / count))
    return centres


def phase_error(instant, origin, centre, ui=UI):
    """Signed time from an eye's centre to a sampling instant, folded into one UI."""
    offset = (instant - origin) % ui - centre
    return float((offset + ui / 2) % ui - ui / 2)
