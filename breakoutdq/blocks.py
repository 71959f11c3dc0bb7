"""Block benches on the transistor cells: reference ladder, slicer trims, strobe delay line, clock path, transmitter."""

import dataclasses
import typing

import numpy as np

from . import lane, measure
from .lane import EDGE, TRANSIENT, UI, Deck, bits, code_line, gray, supply, wire
from .zq import CODE_CELL
from .spice import CHANNEL, read_wrdata

# Between two codes the bits move in a ramp over the second half of the step, so that each point of a DC sweep
# starts near its answer: a jump of every bit at once (31 to 32) defeats the operating-point solver.
SWEPT_BITS = [
    ".func codebit(n, k) = {floor(n/pow(2, k) + 1e-6) - 2*floor(n/pow(2, k + 1) + 1e-6)}",
    ".func coderamp(x) = {min(max(2*(x - floor(x + 1e-6)) - 1, 0), 1)}",
    ".func sweptbit(x, k) = {codebit(floor(x + 1e-6), k)*(1 - coderamp(x)) + codebit(floor(x + 1e-6) + 1, k)*coderamp(x)}",
]
SUBSTEPS = 4


def ref_table(session):
    """Threshold voltage of each of the three taps at every code, from one DC sweep of the ladder."""
    lines = [*SWEPT_BITS, "vdd vdd 0 {vdd}", "vcode code 0 0"]
    # each bit from its kit inverter, so the source gives the inverse
    for bit in range(6):
        lines += [f"bs{bit} s{bit} 0 v = {{vdd}} * (1 - sweptbit(v(code), {bit}))",
                  f"xc{bit} 0 vdd s{bit} c{bit} {CODE_CELL}", wire(f"s{bit}"), wire(f"c{bit}")]
    code = " ".join(f"c{bit}" for bit in range(6))
    lines += [f"xref {code} {code} {code} ref0 ref1 ref2 vdd 0 ref_ladder"]
    vectors = ["v(ref0)", "v(ref1)", "v(ref2)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vcode 0 63 {1 / SUBSTEPS}",
              "wrdata refs.txt " + " ".join(vectors), ".endc"]
    session.run("refs", "\n".join(lines))
    data = read_wrdata(session.folder / "refs.txt", vectors)
    if len(data["x"]) != 63 * SUBSTEPS + 1:
        raise RuntimeError(f"the ladder sweep stopped at code {data['x'][-1]:g}")
    return np.array([data[vector][::SUBSTEPS] for vector in vectors])


def slicer_clock(deck, name, node, period=2 * UI, first=100e-12):
    deck.add(f"vs_{name} s_{name} 0 pulse({{vdd}} 0 {(first - EDGE / 2) * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
             f"{(period / 2 - EDGE) * 1e12:.4f}p {period * 1e12:.4f}p)",
             f"rs_{name} s_{name} i_{name} 50", f"xb_{name} 0 vdd i_{name} {node} INVx4_ASAP7_75t_R", wire(f"i_{name}"), wire(node))


@dataclasses.dataclass
class StrobeSweep:
    delays: np.ndarray  # ck_in rise to ck_out rise, by code
    slips: int
    edges: int = 0  # slicer-clock rising edges over the walk, both clocks
    lost: int = 0
    extra: int = 0


def walk_codes():
    """The strobe walk of the logic over the whole range: up from 0 to 63 and back to 0, one code a step."""
    return list(range(64)) + list(range(62, -1, -1))


def edge_faults(edges, period):
    """Lost and extra edges of a clock of the given period: a gap of n periods loses n - 1 edges, and a gap under
    half a period is an extra edge. Returns (lost, extra)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges, too few to count")
    gaps = np.diff(edges)
    if np.any(gaps <= 0):
        raise ValueError("edge times must increase")
    lost = int(np.sum(np.maximum(np.round(gaps / period) - 1, 0)))
    extra = int(np.sum(gaps < period / 2))
    return lost, extra


def strobe_sweep(session, dwell=4, settle=3, back=2):
    """The logic's walk over every code and back with the clock running, each code bit Gray coded from a kit
    inverter: delay at each code on the way up, the slicer clocks' lost and extra edges, and the dividers' slips.
    A lost or extra slicer-clock edge fails the sweep. Codes are held dwell periods on the way up and back
    periods on the way down."""
    deck = Deck()
    deck.add(supply("dd", "vdd"))
    first = 100e-12
    slicer_clock(deck, "ck", "ck_in", first=first)
    start = first + 4 * 2 * UI
    period = 2 * UI
    # Each code arrives just before a clock edge, asynchronous to the delayed clock that retimes it. A change
    # that lands just after the masters close (ck_out falling) first acts two periods later, and that first
    # period still carries the varactor kick, so each code's delay is read from the fourth period of its dwell.
    # At ff the close of codes 0 to 5 falls 1 to 11 ps before the change, and a two-period dwell read the
    # code before.
    walk = walk_codes()
    steps, moment = [], start
    for index, code in enumerate(walk):
        steps.append((moment - 0.1 * period, code))
        moment += (dwell if index < 64 else back) * period
    ports = " ".join(code_line(deck, f"c{bit}", [(0.0, 0)] + [(time, (gray(code) >> bit) & 1) for time, code in steps], "vdd")
                     for bit in range(6))
    deck.add(f"xdly ck_in {ports} ck_out vdd 0 strobe_dly", wire("ck_out"),
             "xbuf ck_out ck_s ckb_s vdd 0 clk_buf", wire("ck_s"), wire("ckb_s"),
             "xdiv ck_s ckb_s ck3_0 ck1p5_0 ck3_1 ck1p5_1 vdd 0 clk_div",
             *(wire(node) for node in ("ck3_0", "ck1p5_0", "ck3_1", "ck1p5_1")))
    # The three slicers on each clock are their clock pins' capacitance (0.7 fF each), so that this long run
    # simulates no comparators. The clock arrival run loads the buffer with the slicers themselves.
    deck.add("cslicers_ck ck_s 0 {3*0.7f}", "cslicers_ckb ckb_s 0 {3*0.7f}")
    stop = moment + 2 * period
    vectors = ["v(ck_in)", "v(ck_out)", "v(ck_s)", "v(ckb_s)", "v(ck1p5_0)", "v(ck1p5_1)"]
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop * 1e12:.3f}p uic",
             "wrdata strobe.txt " + " ".join(vectors), ".endc")
    session.run("strobe", deck.text())
    data = read_wrdata(session.folder / "strobe.txt", vectors)
    changes = [time for time, _ in steps[:64]]
    delays = strobe_delays(data["x"], data["v(ck_in)"], data["v(ck_out)"], changes, period, dwell, settle)
    walked = walk_clocks(data["x"], data["v(ck_in)"], data["v(ck_s)"], data["v(ckb_s)"], data["v(ck1p5_0)"],
                         data["v(ck1p5_1)"], start, stop, period)
    if walked.lost or walked.extra:
        raise RuntimeError(f"strobe walk: {walked.lost} slicer-clock edges lost and {walked.extra} extra over "
                           f"{walked.edges} (dividers slipped {walked.slips} times)")
    return StrobeSweep(delays, walked.slips, walked.edges, walked.lost, walked.extra)


def _swing_middle(name, clock):
    clock = np.asarray(clock, dtype=float)
    if clock.ndim != 1 or clock.size < 2 or not np.all(np.isfinite(clock)):
        raise ValueError(f"{name}: expected a finite waveform of 2 points or more")
    return float(np.max(clock)) / 2


def strobe_delays(t, ck_in, ck_out, changes, period, dwell, settle):
    """The delay from each ck_in rise to the next ck_out rise, averaged over the input edges from settle - 1/2
    to dwell - 1/2 periods after each code change, one delay a change. Both clocks cross at half of ck_in's peak."""
    changes = np.asarray(changes, dtype=float)
    if changes.ndim != 1 or changes.size == 0 or not np.all(np.isfinite(changes)) or np.any(np.diff(changes) <= 0):
        raise ValueError("changes: expected increasing finite times of the code changes")
    if not (period > 0 and 0 < settle < dwell):
        raise ValueError(f"need period > 0 and 0 < settle < dwell, got {period!r}, {settle!r}, {dwell!r}")
    level = _swing_middle("ck_in", ck_in)
    ins = measure.crossings(t, ck_in, level, "rise")
    outs = measure.crossings(t, ck_out, level, "rise")
    if changes[-1] + (dwell - 0.5) * period > t[-1]:
        raise ValueError(f"the waveform stops at {t[-1]:g} s, inside the last code's dwell")

    # A delay past one period reads as the next output edge, so each is unwrapped from the last.
    delays = []
    for index, time in enumerate(changes):
        begin, end = time + (settle - 0.5) * period, time + (dwell - 0.5) * period
        measured = []
        for edge in ins[(ins > begin) & (ins <= end)]:
            later = outs[outs > edge]
            if later.size:
                raw = later[0] - edge
                if delays:
                    raw += period * round((delays[-1] - raw) / period)
                measured.append(raw)
        if not measured:
            raise ValueError(f"strobe delays: no clock edge measured after change {index} at {time:g} s")
        delays.append(float(np.mean(measured)))
    return np.array(delays)


class WalkedClocks(typing.NamedTuple):
    edges: int  # slicer-clock rising edges, both clocks
    lost: int
    extra: int
    slips: int


def walk_clocks(t, ck_in, ck_s, ckb_s, ck1p5_0, ck1p5_1, start, stop, period):
    """Every slicer-clock edge of a walk from start to stop, its lost and extra edges, and the dividers' slips
    (divider 0 runs on ckb_s, divider 1 on ck_s). Every clock crosses at half of ck_in's peak."""
    level = _swing_middle("ck_in", ck_in)
    ins = measure.crossings(t, ck_in, level, "rise")

    # The code is 0 at both ends, so a clock's edges between the same phase after the first and the last input
    # edge must number exactly the input edges.
    inputs = ins[(ins > start - period) & (ins < stop - period)]
    if inputs.size < 2:
        raise ValueError(f"walk clocks: {inputs.size} ck_in edges in the walk, too few to count")
    edges, lost, extra = 0, 0, 0
    for name, clock in (("ck_s", ck_s), ("ckb_s", ckb_s)):
        found = measure.crossings(t, clock, level, "rise")
        after = found[found > inputs[0]]
        if after.size == 0:
            raise ValueError(f"walk clocks: {name} never rises after the walk's first ck_in edge")
        phase = after[0] - inputs[0]
        found = found[(found > inputs[0] + phase - period / 2) & (found < inputs[-1] + phase + period / 2)]
        gaps = edge_faults(found, period)
        lost += max(gaps[0], inputs.size - found.size)
        extra += max(gaps[1], found.size - inputs.size)
        edges += found.size

    # ck1p5_0 divides ck_s, and ck1p5_1 is its copy retimed on ckb_s
    slips = 0
    for fast, slow in ((ck_s, ck1p5_0), (ckb_s, ck1p5_1)):
        fast_edges = measure.crossings(t, fast, level, "rise")
        slow_edges = measure.crossings(t, slow, level, "rise")
        slips += measure.count_slips(fast_edges[fast_edges > start], slow_edges[slow_edges > start], 4)
    return WalkedClocks(edges, lost, extra, slips)


def terminate_clock_pair(deck):
    deck.add("xckpad_p fckp_out 0 pad_esd", "xckpad_n fckn_out 0 pad_esd", "rckp fckp_out 0 {50*rscale}", "rckn fckn_out 0 {50*rscale}")


@dataclasses.dataclass
class ClockArrival:
    rise: float  # a rising edge of ck_s (interleave 0 samples), bench time, at strobe code 0
    fall: float  # a rising edge of ckb_s (interleave 1 samples)


def clock_arrival(session, timing, codes, cycles=24):
    """The forwarded clock through the board, pads, clock receiver, strobe delay at code 0 and slicer clock buffer,
    loaded by the six slicers and both dividers: when the slicers' clocks rise."""
    symbols = lane.sent_symbols(127)
    deck = Deck()
    deck.add("xtxpad txpad 0 pad_esd", "rtx txpad 0 50")
    lane.board(deck, timing, symbols, 2 * cycles + 16)
    lane.rx_front(deck)
    lane.rx_clock(deck, 0)
    vdd = session.corner.vdd
    refs = [(k + 0.5) * vdd / 6 for k in range(3)]
    lane.rx_slicers(deck, dataclasses.replace(codes, trims=[0] * 6), deserialisers=False, refs=refs)
    stop = timing.pad(0) + cycles * 2 * UI
    vectors = ["v(ck_s)", "v(ckb_s)"]
    deck.add(f".include {CHANNEL}")
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop * 1e12:.3f}p uic",
             "wrdata clock.txt " + " ".join(vectors), ".endc")
    session.run("clock", deck.text())
    data = read_wrdata(session.folder / "clock.txt", vectors)
    late = stop - 6 * 2 * UI
    rise = measure.crossings(data["x"], data["v(ck_s)"], vdd / 2, "rise")
    fall = measure.crossings(data["x"], data["v(ckb_s)"], vdd / 2, "rise")
    rise, fall = rise[rise > late], fall[fall > late]
    if len(rise) < 3 or len(fall) < 3:
        raise RuntimeError("clock arrival: the slicer clocks do not toggle")

    # The neighbours' crosstalk moves single edges by about 0.5 ps, so the first late edge is placed at the
    # mean phase of all of them.
    def settled(edges):
        period = 2 * UI
        return float(edges[0] + np.mean(edges - edges[0] - period * np.round((edges - edges[0]) / period)))

    return ClockArrival(settled(rise), settled(fall))


@dataclasses.dataclass
class Transmitted:
    tx_delay: float  # window edge to the symbol edge at the TX pad
    centre: float  # the middle of symbol 0's eye at the RX pad, bench time
    thresholds: list  # vertical middle of each eye at the RX pad
    eye: object


def tx_prerun(session, codes, timing, words=10, settle=24):
    """The transmitting pin and the board into the receiving pad, termination and pad load: the received eye."""
    from . import fit
    symbols = lane.sent_symbols(127)
    count = 8 * words
    deck = Deck()
    deck.add(f".include {CHANNEL}")
    lane.tx_pin(deck, codes, timing, symbols, words)
    lane.board(deck, timing, symbols, count + 16)
    lane.rx_front(deck)
    terminate_clock_pair(deck)
    stop = timing.start + (count + 4) * UI
    vectors = ["v(txpad)", "v(rxpad)"]
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2p {stop * 1e12:.3f}p uic",
             "wrdata tx.txt " + " ".join(vectors), ".endc")
    session.run("tx", deck.text())
    data = read_wrdata(session.folder / "tx.txt", vectors)
    sent = np.array([symbols[n % len(symbols)] for n in range(count)])
    last = count - 16
    tx = measure.find_origin(data["x"], data["v(txpad)"], UI, sent, (timing.window(settle), timing.window(last)),
                             timing.window(0) - UI / 2, range(0, 3))
    centred = tx.origin + float(np.mean(tx.eye.best_phases)) - UI / 2 - timing.window(0)

    # The model's times count from the middle-level crossings at the TX pad, which sit up to 30 ps before the
    # eye's centre less half a UI, so the boundary that times the neighbours and the clock is taken there too.
    inside = range(settle, last)
    levels = [float(np.median([np.interp(timing.window(n) + centred + UI / 2, data["x"], data["v(txpad)"])
                               for n in inside if sent[n] == level])) for level in range(4)]
    edges = [timing.window(n) for n in range(count)]
    tx_delay = fit.crossing_delay(data["x"], data["v(txpad)"], edges[settle:last], sent[settle:last], levels, centred)
    shifted = dataclasses.replace(timing, tx_delay=tx_delay)
    rx = measure.align(data["x"], data["v(rxpad)"], UI, sent, (shifted.pad(settle) + 10 * UI, shifted.pad(last)),
                       shifted.pad(0) - UI / 2, range(0, 16))
    return Transmitted(tx_delay, rx.origin + UI / 2, list(rx.eye.thresholds), rx.eye)
