"""Seeded input-pair mismatch on the six slicers and the ZQ comparator, the logic's trims, the offsets left."""

import dataclasses
import re
import subprocess
from pathlib import Path

import numpy as np

from .lane import EDGE, TRANSIENT, UI, Deck, wire
from .spice import ROOT, SimulationError, measures

SEEDS = tuple(range(1, 17))
SIGMA = 8e-3  # threshold shift of each input device, one draw a device and seed
SLICERS = 6  # index 3 * interleave + threshold, as in the lane model
TAPS = 3  # the ZQ comparator at vdd/6, vdd/3 and vdd/2
POSITIONS = SLICERS + TAPS
# The lane's training writes CONTROL = 1, so trim_polarity (bit 7) is 0 for every slicer and the comparator.
LANE_TRIM_POLARITY = 0

PERIOD = 2 * UI
# The slicers' first evaluation: the deck starts from its operating point, so nothing before it needs settling.
FIRST = 40e-12
CLOCK_CELL = "INVx4_ASAP7_75t_R"
BIT_CELL = "INVx1_ASAP7_75t_R"

# Successive approximation in the bench: while a slicer's clock is low, its input moves against the decision
# it has just made, by the first step in the first cycle and RADIX times less each cycle after. A radix above one
# half lets a later step undo a decision taken on an input that had not quite settled.
RADIX = 0.55
FIRST_SHARE = 0.74
# Each input starts to move in the high phase after its clock's first evaluation: CK and CKB rise about 20 ps
# after FIRST, the comparators' own clocks about 10 ps after it.
TRACK_STARTS = {"ck": FIRST + 0.37 * PERIOD, "zq": FIRST + 0.28 * PERIOD}
# The lane's 2 ps ceiling. A 4 ps one saved a quarter of the CPU time, but moved the offsets by -0.3 mV on
# average and stopped most decks at ff on a time step too small.
MAX_STEP = 2e-12


@dataclasses.dataclass(frozen=True)
class Tracking:
    step: float
    decisions: int

    @property
    def end(self):
        return max(TRACK_STARTS.values()) + (self.decisions + 0.05) * PERIOD

    # The first move is about FIRST_SHARE of the step, as the step decays through the high phase before it.
    @property
    def range(self):
        return FIRST_SHARE * self.step / (1 - RADIX)

    @property
    def resolution(self):
        return FIRST_SHARE * self.step * RADIX ** (self.decisions - 1)


PRETRIM = Tracking(28e-3, 7)
# After trim each input starts from the model's prediction of the offset left, so the range only has to hold
# the model's error.
RESIDUAL = Tracking(2.6e-3, 3)
# One slicer over the whole code range, so the range must hold 31 trim steps
TRANSFER = Tracking(40e-3, 8)

# Signed trim codes of the seed-free groups in the deck before trim, by position; the first group holds the
# systematic offsets. The CK and CKB slicers at one threshold are the same cell on the same reference, so each
# takes the other's points as well and sees five codes. The other codes move the threshold by up to 60 mV, so
# their groups track over a wider range in as many decisions.
TRANSFER_GROUPS = ((0,) * 9, (12,) * 3 + (-12,) * 3 + (24,) * 3, (24,) * 3 + (-24,) * 3 + (-24,) * 3)
WIDE = Tracking(44e-3, PRETRIM.decisions)
# Codes of the one-slicer transfer: both ends, and each bit's weight against the sum of the bits below it
WALK_CODES = tuple(sorted({0} | {sign * value for value in (1, 2, 3, 4, 7, 8, 15, 16, 31) for sign in (1, -1)}))
# A decision on q counts as seen when q passes these fractions of vdd after the first evaluation
SEEN_HIGH, SEEN_LOW = 0.75, 0.25

# Decisions through the cal switch: each slot decides once, on its first evaluation after the operating point,
# and q is read in the low phase after it.
CAL_READ = FIRST + 0.75 * PERIOD
# Rounds of cal-mode decisions, one code a slicer each, before an unresolved toggle fails the bench
CAL_ROUNDS = 6
LOWEST, HIGHEST = -31, 31


# The ZQ comparator's sources, from the zq cell: the pad behind R_ZQ and the pad's select gate on the input,
# and the reference taps of its 1 kOhm string (Thevenin) with their 200 fF, behind the select transistors.
R_ZQ = 50
TAP_FRACTIONS = (1 / 6, 1 / 3, 1 / 2)
TAP_OHMS = (1e3 * 5e3 / 6e3, 2e3 * 4e3 / 6e3, 3e3 * 3e3 / 6e3)
AJF, PJF = 9.2e-16, 6.8e-8

TESTBENCH = ROOT / "tests" / "rtl" / "mismatch_tb.sv"
RTL = [ROOT / "rtl" / name for name in ("dq_pkg.sv", "offset_cal.sv", "zq_cal.sv")]
UNKNOWN = 2


def draws(seed):
    """Threshold shifts in volts, rows the six slicers and the comparator, columns Nin_p and Nin_n."""
    return np.random.default_rng(seed).normal(0.0, SIGMA, size=(SLICERS + 1, 2))


def position_shifts(shifts):
    """The draws by position: the six slicers, then the one comparator at each of its three taps."""
    return np.vstack([shifts[:SLICERS]] + [shifts[SLICERS]] * TAPS)


def references(vdd):
    return [(2 * (position % 3) + 1) * vdd / 12 for position in range(SLICERS)] + [f * vdd for f in TAP_FRACTIONS]


def signed_code(code):
    """The cells' sign-magnitude trim code as a signed number."""
    return -(code & 31) if code & 32 else code & 31


def cell_code(value):
    return (32 if value < 0 else 0) | min(abs(int(value)), 31)


# Pure figures

def sample_sigma(offsets, seed_free):
    """Sample sigma of the offsets (seeds by positions) after each position's seed-free offset is taken off."""
    offsets = np.asarray(offsets, dtype=float)
    spread = offsets - np.asarray(seed_free, dtype=float)[None, :]
    if spread.size < 2:
        raise ValueError("a sample sigma needs two offsets or more")
    return float(np.std(spread, ddof=1))


def largest(values):
    return float(np.max(np.abs(np.asarray(values, dtype=float))))


def drawn_sigma(shift_table):
    """Sample sigma of the difference of the two input devices' draws, over the same entries as the offsets."""
    table = np.asarray(shift_table, dtype=float)
    return float(np.std(table[..., 0] - table[..., 1], ddof=1))


def inactive_draws(measured_sigma, expected_sigma, offsets, seed_free, least=1e-3):
    """Reasons to call the draws idle: a measured sigma under half of the drawn one, or offsets that all sit
    within least of the seed-free slicer's. An empty list means the draws act."""
    reasons = []
    if measured_sigma < 0.5 * expected_sigma:
        reasons.append(f"pre-trim sigma {measured_sigma * 1e3:.2f} mV against {expected_sigma * 1e3:.2f} mV drawn")
    moved = np.abs(np.asarray(offsets, dtype=float) - np.asarray(seed_free, dtype=float)[None, :])
    if moved.size == 0 or float(np.max(moved)) < least:
        reasons.append(f"no offset moves more than {least * 1e3:g} mV from the seed-free slicer's")
    return reasons


def silent(high, low, vdd):
    """(group, position) of every slicer whose q was not seen at both levels while it tracked: a slicer that
    never decides leaves its tracker where it started and would read as no offset."""
    high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
    if high.shape != low.shape or not np.all(np.isfinite(high)) or not np.all(np.isfinite(low)):
        raise ValueError("the q swings are garbled")
    dead = (high < SEEN_HIGH * vdd) | (low > SEEN_LOW * vdd)
    return [tuple(int(i) for i in index) for index in np.argwhere(dead)]


# The slicer model

def _transfer_curve(codes, offsets):
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if codes.ndim != 1 or len(codes) < 3 or offsets.shape[0] != len(codes):
        raise ValueError("a trim transfer needs three codes or more, one offset row a code")
    if np.any(np.diff(codes) <= 0) or not (codes[0] < 0 < codes[-1]) or 0 not in codes:
        raise ValueError(f"the transfer's codes {codes.tolist()} must rise and hold 0 and both signs")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("the transfer's offsets are garbled")
    return codes, offsets


def _partner(position):
    return (position + 3) % SLICERS if position < SLICERS else None


def transfer_curves(offsets, groups=TRANSFER_GROUPS):
    """Each position's rising signed codes and threshold shifts from its own code 0, from the offsets of the
    seed-free groups (groups by positions)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (len(groups), POSITIONS) or any(groups[0]):
        raise ValueError(f"the transfer needs {len(groups)} groups by {POSITIONS} offsets, the first at code 0")
    curves = []
    for position in range(POSITIONS):
        points = {0: 0.0}
        for row, codes in enumerate(groups):
            for source in (position, _partner(position)):
                if source is not None and codes[source] not in points:
                    points[codes[source]] = offsets[row, source] - offsets[0, source]
        ordered = sorted(points)
        curves.append((ordered, [points[code] for code in ordered]))
    return curves


def trim_shifts(curves):
    """Threshold shift from code 0 by position and cell code (positions by 64), from each position's
    (signed codes, offsets) as measured. Between measured codes the shift is interpolated, and past the ends it
    follows the last segment."""
    signed = np.array([signed_code(code) for code in range(64)], dtype=float)
    table = np.zeros((len(curves), 64))
    for position, (codes, offsets) in enumerate(curves):
        codes, offsets = _transfer_curve(codes, offsets)
        curve = offsets - offsets[list(codes).index(0)]
        inside = np.interp(signed, codes, curve)
        low_slope = (curve[1] - curve[0]) / (codes[1] - codes[0])
        high_slope = (curve[-1] - curve[-2]) / (codes[-1] - codes[-2])
        inside = np.where(signed < codes[0], curve[0] + low_slope * (signed - codes[0]), inside)
        inside = np.where(signed > codes[-1], curve[-1] + high_slope * (signed - codes[-1]), inside)
        table[position] = inside
    return table


def predicted_toggles(pretrim, shifts):
    """The lowest signed code at which the in-use model's threshold, the pre-trim offset plus the code's shift,
    sits below the reference, by seed and position. HIGHEST + 1 where no code gets there."""
    pretrim = np.asarray(pretrim, dtype=float)
    signed = np.arange(LOWEST, HIGHEST + 1)
    cells = [cell_code(code) for code in signed]
    below = (pretrim[:, :, None] + np.asarray(shifts, dtype=float)[None, :, cells]) < 0
    return np.where(below.any(axis=2), signed[np.argmax(below, axis=2)], HIGHEST + 1)


def toggle_decisions(toggles):
    """The decision with the input tied to the reference (cal = 1) by seed, position and cell code: 1 from
    each slicer's toggle code up."""
    toggles = np.asarray(toggles)
    signed = np.array([signed_code(code) for code in range(64)])
    return (signed[None, None, :] >= toggles[:, :, None]).astype(int)


class Bracket:
    """The toggle through the cal switch of every seed and position: the lowest signed code that decides 1,
    pinned by a 0 one code below it and a 1 at it, both taken on transistors. Each round asks one code of
    every open entry, next to what is known, starting at the in-use model's toggle."""

    def __init__(self, predicted):
        self.predicted = np.clip(np.asarray(predicted, dtype=int), LOWEST, HIGHEST)
        # highest code seen deciding 0 and lowest seen deciding 1; past the range's ends until one is seen
        self.low = np.full(self.predicted.shape, LOWEST - 1)
        self.high = np.full(self.predicted.shape, HIGHEST + 1)
        self.asked = set()
        self.conflicts = []

    def open(self):
        return [tuple(int(i) for i in entry) for entry in np.argwhere(self.high - self.low > 1)]

    def choices(self, row, position):
        low, high = int(self.low[row, position]), int(self.high[row, position])
        if low < LOWEST and high > HIGHEST:
            centre = self.predicted[row, position]
        elif low < LOWEST:
            centre = high - 1
        elif high > HIGHEST:
            centre = low + 1
        else:
            centre = (low + high) // 2
        codes = [code for code in range(low + 1, high) if (row, position, code) not in self.asked]
        return sorted(codes, key=lambda code: (abs(code - centre), -code))

    def plan(self):
        """{position: [(seed row, signed code), ...]} for the next round. Positions with fewer open entries
        than the busiest one take further codes of their own entries in the free slots."""
        wanted = {position: [] for position in range(POSITIONS)}
        spare = {position: [] for position in range(POSITIONS)}
        for row, position in self.open():
            codes = self.choices(row, position)
            if codes:
                wanted[position].append((row, codes[0]))
                spare[position].append([(row, code) for code in codes[1:]])
        slots = max(len(requests) for requests in wanted.values())
        for position, requests in wanted.items():
            depth = 0
            while len(requests) < slots and any(depth < len(queue) for queue in spare[position]):
                for queue in spare[position]:
                    if depth < len(queue) and len(requests) < slots:
                        requests.append(queue[depth])
                depth += 1
        for position, requests in wanted.items():
            self.asked.update((row, position, code) for row, code in requests)
        return {position: requests for position, requests in wanted.items() if requests}

    def record(self, row, position, code, decision):
        low, high = self.low[row, position], self.high[row, position]
        if (decision and code <= low) or (not decision and code >= high):
            self.conflicts.append((row, position, code, decision))
        elif decision:
            self.high[row, position] = min(high, code)
        else:
            self.low[row, position] = max(low, code)

    def toggles(self):
        return self.high.copy()


def transfer_fault(codes, offsets, tolerance):
    """None for a transfer that falls with the signed code (offset_cal with trim_polarity 0 keeps the half in
    which the decisions turn to ones as the code rises), else the line that names the fault. A step against
    the sign counts when it is larger than tolerance."""
    codes, offsets = _transfer_curve(codes, np.asarray(offsets, dtype=float).reshape(len(codes), -1))
    for curve in offsets.T:
        if curve[-1] >= curve[0]:
            return "trim transfer has the wrong sign"
        if np.any(np.diff(curve) > tolerance):
            return "trim transfer is not monotonic"
    return None


def search_failures(results, seeds):
    """One line for each seed whose offset_cal or zq_cal ended in an error."""
    lines = []
    for row, (error, zq_error, _) in sorted(results.items()):
        if error or zq_error:
            lines.append(f"seed {seeds[row]}: offset_cal error {error}, zq_cal error {zq_error}")
    return lines


# Decks

@dataclasses.dataclass
class Group:
    """One pin's six slicers on their clk_buf and one comparator at its three taps, with one seed's draws."""
    label: str
    shifts: np.ndarray  # by position, (p, n)
    codes: list  # cell trim code by position, None for an empty slot
    tracking: Tracking = None  # the deck's own when None
    start: np.ndarray = None  # each input's first offset from its reference by position, 0 when None


def _track(deck, name, clock, q, ref, tracking, start, offset=0.0):
    """The input source of one slicer, offset from ref at first and moved by the decisions on q while clock
    is low."""
    low = PERIOD / 2
    tau = PERIOD / np.log(1 / RADIX)
    deck.add(f"cx_{name} x_{name} 0 1p", f"rx_{name} x_{name} 0 1e12",
             f"bx_{name} 0 x_{name} i = {1e-12 * tracking.step / low:.6g} * exp(-(time - {start:.6g}) / {tau:.6g})"
             f" * (time > {start:.6g} ? 1 : 0) * 0.5 * (1 - tanh(40 * (v({clock}) - {{vdd/2}})))"
             f" * -tanh(40 * (v({q}) - {{vdd/2}}))",
             f"bi_{name} si_{name} 0 v = {ref + offset:.6f} + v(x_{name})")


def _bits(deck, prefix, code):
    """The trim bits of one slicer, each tied to one of two kit cells that hold the two levels. Returns the nets
    in port order."""
    # The bits are static, so two cells hold the levels of six registers at a third of the devices.
    deck.add(f"xlo_{prefix} 0 vdd vdd {prefix}lo {BIT_CELL}", wire(f"{prefix}lo"),
             f"xhi_{prefix} 0 vdd 0 {prefix}hi {BIT_CELL}", wire(f"{prefix}hi"))
    return " ".join(f"{prefix}{'hi' if (code >> bit) & 1 else 'lo'}" for bit in range(6))


def _static(deck, net, high):
    deck.add(f"xs_{net} 0 vdd {'0' if high else 'vdd'} {net} {BIT_CELL}", wire(net))


def _lane_slicer(deck, name, clock, cal, ref, code, tracking, shifts=(0.0, 0.0), offset=0.0):
    """One slicer as in the lane: reference through 2 kOhm and 200 fF as from the ladder, input through 25 Ohm
    and 200 fF, its trim bits from kit cells."""
    deck.add(f"vr_{name} sr_{name} 0 {ref:.6f}", f"rr_{name} sr_{name} ref_{name} 2k",
             f"cr_{name} ref_{name} 0 {{200f*cscale}}")
    if tracking:
        _track(deck, name, clock, f"q_{name}", ref, tracking, TRACK_STARTS["ck"], offset)
    else:
        deck.add(f"vi_{name} si_{name} 0 {ref:.6f}")
    deck.add(f"ri_{name} si_{name} in_{name} 25", f"ci_{name} in_{name} 0 {{200f*cscale}}")
    bits = _bits(deck, f"b_{name}_", code)
    deck.add(f"xsl_{name} in_{name} ref_{name} {clock} {cal} {bits} q_{name} vdd 0 slicer "
             f"vth_shift_p={shifts[0]:.6g} vth_shift_n={shifts[1]:.6g}", f"cq_{name} q_{name} 0 1f", wire(f"q_{name}"))


def _clock_pair(deck, g):
    """CK and CKB of one group. The CKB slicers take ckb_s of a second clk_buf on the opposite phase, so that every
    slicer of the deck decides on the same edge and the simulator takes its finest steps once a period."""
    deck.add(f"rs_{g} sclk i_{g} 50", f"xck_{g} 0 vdd i_{g} ck_{g} {CLOCK_CELL}", wire(f"i_{g}"), wire(f"ck_{g}"),
             f"xbuf_{g} ck_{g} cks_{g} spare_{g} vdd 0 clk_buf", wire(f"cks_{g}"), wire(f"spare_{g}"),
             f"rsb_{g} sclkb ib_{g} 50", f"xckb_{g} 0 vdd ib_{g} ckb_{g} {CLOCK_CELL}", wire(f"ib_{g}"),
             wire(f"ckb_{g}"), f"xbufb_{g} ckb_{g} spareb_{g} ckbs_{g} vdd 0 clk_buf", wire(f"spareb_{g}"),
             wire(f"ckbs_{g}"))


def group_deck(deck, index, group, vdd, tracking):
    """Adds one group with its inputs tracking, or with the cal line high and the inputs at their references
    when tracking is None. Returns {name: (index, position, q node)}."""
    g = group.label
    refs = references(vdd)
    nodes = {}
    tracking = group.tracking or tracking
    start = np.zeros(POSITIONS) if group.start is None else np.asarray(group.start, dtype=float)
    _clock_pair(deck, g)
    _static(deck, f"cal_{g}", tracking is None)

    for position in range(SLICERS):
        if group.codes[position] is None:
            continue
        name = f"{g}_{position}"
        clock = f"cks_{g}" if position < 3 else f"ckbs_{g}"
        _lane_slicer(deck, name, clock, f"cal_{g}", refs[position], group.codes[position], tracking,
                     group.shifts[position], start[position])
        nodes[name] = (index, position, f"q_{name}")

    # the comparator at each tap, its own clock from a kit inverter as in the zq block
    for tap in range(TAPS):
        position = SLICERS + tap
        if group.codes[position] is None:
            continue
        name = f"{g}_{position}"
        clock = f"clk_{name}"
        ref = refs[position]
        deck.add(f"rs_{name} sclk i_{name} 50", f"xck_{name} 0 vdd i_{name} {clock} {CLOCK_CELL}", wire(f"i_{name}"),
                 wire(clock))
        deck.add(f"vt_{name} st_{name} 0 {ref:.6f}", f"rt_{name} st_{name} tap_{name} {{{TAP_OHMS[tap]:.2f}*rscale}}",
                 f"ct_{name} tap_{name} 0 {{200f*cscale}}")
        _static(deck, f"on_{name}", True)
        _static(deck, f"off_{name}", False)
        fins = 8
        device = f"nmos_slvt l=20n nfin={fins} adej={fins * AJF:.4g} asej={fins * AJF:.4g} pdej={fins * PJF:.4g} psej={fins * PJF:.4g}"
        if tap < 2:
            deck.add(f"Nrt_{name} tap_{name} on_{name} low_{name} 0 {device}",
                     f"Nrl_{name} low_{name} on_{name} reference_{name} 0 {device}", wire(f"low_{name}"))
        else:
            deck.add(f"Nrt_{name} tap_{name} on_{name} reference_{name} 0 {device}")
        deck.add(wire(f"reference_{name}"))
        if tracking:
            _track(deck, name, clock, f"q_{name}", ref, tracking, TRACK_STARTS["zq"], start[position])
        else:
            deck.add(f"vi_{name} si_{name} 0 {ref:.6f}")
        fins = 4
        sizes = f"l=20n nfin={fins} adej={fins * AJF:.4g} asej={fins * AJF:.4g} pdej={fins * PJF:.4g} psej={fins * PJF:.4g}"
        deck.add(f"rz_{name} si_{name} pad_{name} {R_ZQ}", f"xpad_{name} pad_{name} 0 pad_esd",
                 f"Npn_{name} pad_{name} on_{name} input_{name} 0 nmos_slvt {sizes}",
                 f"Npp_{name} pad_{name} off_{name} input_{name} vdd pmos_slvt {sizes}", wire(f"input_{name}"))
        shift_p, shift_n = group.shifts[position]
        bits = _bits(deck, f"b_{name}_", group.codes[position])
        deck.add(f"xcmp_{name} input_{name} reference_{name} {clock} cal_{g} {bits} q_{name} vdd 0 slicer "
                 f"vth_shift_p={shift_p:.6g} vth_shift_n={shift_n:.6g}", wire(f"q_{name}"))
        nodes[name] = (index, position, f"q_{name}")
    return nodes


def _sources(deck):
    timing = (f"{(FIRST - EDGE / 2) * 1e12:.4f}p {EDGE * 1e12:g}p {EDGE * 1e12:g}p {(PERIOD / 2 - EDGE) * 1e12:.4f}p "
              f"{PERIOD * 1e12:.4f}p")
    deck.add("vdd vdd 0 {vdd}", f"vclk sclk 0 pulse({{vdd}} 0 {timing})", f"vclkb sclkb 0 pulse(0 {{vdd}} {timing})")


def _finish(deck, nodes, tracking):
    stop = tracking.end
    # Every q must be seen at both levels from the first tracked decision on.
    begin = TRACK_STARTS["ck"]
    reads = []
    for name, (_, _, q) in nodes.items():
        reads += [f".meas tran x_{name} find v(x_{name}) at={stop:.6g}",
                  f".meas tran hi_{name} max v({q}) from={begin:.6g} to={stop:.6g}",
                  f".meas tran lo_{name} min v({q}) from={begin:.6g} to={stop:.6g}"]
    # KLU takes a quarter off each run. The direct Newton attempt at the operating point fails on these decks
    # (a singular matrix at a slicer's clk_b) after a hundred iterations, so the run goes straight to gmin stepping.
    deck.add(*reads, *TRANSIENT, ".options noopiter",
             f".tran 1p {(stop + 5e-12) * 1e12:.2f}p 0 {MAX_STEP * 1e12:g}p")


def deck_text(groups, vdd, tracking):
    deck = Deck()
    _sources(deck)
    nodes = {}
    for index, group in enumerate(groups):
        nodes.update(group_deck(deck, index, group, vdd, tracking))
    _finish(deck, nodes, tracking)
    return deck.text(), nodes


def cal_deck_text(groups, vdd):
    """The groups with the cal line high, each slot deciding once. Besides q, each slot's latch outputs are read,
    since a slot that never evaluates keeps the q of the operating point."""
    deck = Deck()
    _sources(deck)
    nodes = {}
    for index, group in enumerate(groups):
        nodes.update(group_deck(deck, index, group, vdd, None))
    reads = []
    for name, (_, position, q) in nodes.items():
        cell = f"{'xsl' if position < SLICERS else 'xcmp'}_{name}"
        reads += [f".meas tran q_{name} find v({q}) at={CAL_READ:.6g}",
                  f".meas tran up_{name} max v({cell}.out_n) from=0 to={CAL_READ:.6g}",
                  f".meas tran down_{name} max v({cell}.out_p) from=0 to={CAL_READ:.6g}"]
    deck.add(*reads, *TRANSIENT, ".options noopiter",
             f".tran 1p {(CAL_READ + 5e-12) * 1e12:.2f}p 0 {MAX_STEP * 1e12:g}p")
    return deck.text(), nodes


def cal_unseen(q, up, down, vdd):
    """Indices of the slots whose decision was not seen: q at neither level, or the latch output that sets q
    that way never high. q follows out_n up and out_p down."""
    q, up, down = (np.asarray(values, dtype=float) for values in (q, up, down))
    if not (q.shape == up.shape == down.shape) or not all(np.all(np.isfinite(v)) for v in (q, up, down)):
        raise ValueError("the cal-mode decisions are garbled")
    one = (q > SEEN_HIGH * vdd) & (up > SEEN_HIGH * vdd)
    zero = (q < SEEN_LOW * vdd) & (down > SEEN_HIGH * vdd)
    return [int(index) for index in np.flatnonzero(~(one | zero))]


def cal_groups(requests, shift_table, label):
    """Groups of one cal round from Bracket.plan: slot k of each position goes to group k. Returns the groups
    and, by group and position, the (seed row, signed code) of each slot."""
    count = max(len(slots) for slots in requests.values())
    groups, owners = [], []
    for slot in range(count):
        shifts = np.zeros((POSITIONS, 2))
        codes = [None] * POSITIONS
        owner = {}
        for position, slots in requests.items():
            if slot < len(slots):
                row, code = slots[slot]
                shifts[position] = shift_table[row][position]
                codes[position] = cell_code(code)
                owner[position] = (row, code)
        groups.append(Group(f"{label}g{slot}", shifts, codes))
        owners.append(owner)
    return groups, owners


def run_cal_deck(session, costs, title, groups):
    """One transient of the groups through the cal switch: {(group, position): decision} and the list of
    (group, position) not seen deciding."""
    vdd = session.corner.vdd
    text, nodes = cal_deck_text(groups, vdd)
    found = measures(costs.run(session, title, text, minutes=30))
    keys = list(nodes)
    if not keys:
        raise SimulationError(f"{title}: the deck holds no slot")
    values = np.array([_read(found, title, [f"q_{name}", f"up_{name}", f"down_{name}"]) for name in keys])
    dead = {keys[index] for index in cal_unseen(values[:, 0], values[:, 1], values[:, 2], vdd)}
    decisions = {}
    unseen = []
    for row, name in enumerate(keys):
        group, position, _ = nodes[name]
        if name in dead:
            unseen.append((group, position))
        else:
            decisions[(group, position)] = int(values[row, 0] > vdd / 2)
    return decisions, unseen


def transfer_deck_text(codes, vdd, tracking, position=1):
    """One lane slicer position at each signed code, three slicers on the ck_s of each clk_buf as in the lane.
    Returns the text and {name: (index, code, q node)}."""
    deck = Deck()
    _sources(deck)
    nodes = {}
    ref = references(vdd)[position]
    for start in range(0, len(codes), 3):
        g = f"t{start // 3}"
        deck.add(f"rs_{g} sclk i_{g} 50", f"xck_{g} 0 vdd i_{g} ck_{g} {CLOCK_CELL}", wire(f"i_{g}"), wire(f"ck_{g}"),
                 f"xbuf_{g} ck_{g} cks_{g} spare_{g} vdd 0 clk_buf", wire(f"cks_{g}"), wire(f"spare_{g}"))
        _static(deck, f"cal_{g}", False)
        for index in range(start, min(start + 3, len(codes))):
            name = f"{g}_{index - start}"
            _lane_slicer(deck, name, f"cks_{g}", f"cal_{g}", ref, cell_code(codes[index]), tracking)
            nodes[name] = (index, codes[index], f"q_{name}")
    _finish(deck, nodes, tracking)
    return deck.text(), nodes


def _read(found, title, names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{title}: the run printed no {missing[0]}")
    return [found[name] for name in names]


def run_deck(session, costs, title, groups, tracking):
    """One transient of the groups: the threshold offset (V) of each position by group, how far it moved from
    its start, and the highest and lowest q seen while it tracked."""
    text, nodes = deck_text(groups, session.corner.vdd, tracking)
    found = measures(costs.run(session, title, text, minutes=30))
    result = np.zeros((3, len(groups), POSITIONS))
    for name, (group, position, _) in nodes.items():
        result[:, group, position] = _read(found, title, [f"x_{name}", f"hi_{name}", f"lo_{name}"])
    starts = np.array([np.zeros(POSITIONS) if group.start is None else group.start for group in groups], dtype=float)
    return result[0] + starts, result[0], result[1], result[2]


def run_transfer(session, costs, codes, tracking=TRANSFER, position=1):
    """The threshold offset (V) of one slicer position at each signed code, and its q's highest and lowest."""
    text, nodes = transfer_deck_text(codes, session.corner.vdd, tracking, position)
    found = measures(costs.run(session, "transfer", text, minutes=30))
    result = np.zeros((3, len(codes)))
    for name, (index, _, _) in nodes.items():
        result[:, index] = _read(found, "transfer", [f"x_{name}", f"hi_{name}", f"lo_{name}"])
    return result[0], result[1], result[2]


# The logic

class Logic:
    """offset_cal and zq_cal of one pin for each seed in Icarus, answered from a table of decisions."""

    def __init__(self, folder, seeds, polarity=LANE_TRIM_POLARITY):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.seeds = seeds
        self.program = self.folder / "mismatch_tb.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.program), f"-Pmismatch_tb.SEEDS={seeds}",
                   f"-Pmismatch_tb.TRIM_POLARITY={polarity}", *map(str, RTL), str(TESTBENCH)]
        done = subprocess.run(command, capture_output=True, text=True)
        (self.folder / "iverilog.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not self.program.exists():
            raise SimulationError(f"Icarus could not build the trim searches; see {self.folder / 'iverilog.log'}")

    def run(self, decisions):
        """The searches on a full table of decisions (seeds, positions, 64 cell codes): {seed row: (offset
        error, zq error, nine codes)}."""
        decisions = np.asarray(decisions)
        if decisions.shape != (self.seeds, POSITIONS, 64) or not np.isin(decisions, (0, 1)).all():
            raise SimulationError(f"the decision table is not {self.seeds} by {POSITIONS} by 64 of 0 and 1")
        for name, table in (("slicer_table.hex", decisions[:, :SLICERS]), ("zq_table.hex", decisions[:, SLICERS:])):
            (self.folder / name).write_text("\n".join(str(value) for value in table.ravel()) + "\n")
        out = self.folder / "searches.txt"
        out.unlink(missing_ok=True)
        done = subprocess.run(["vvp", "-n", str(self.program)], cwd=self.folder, capture_output=True, text=True,
                              timeout=600)
        (self.folder / "vvp.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not out.exists():
            raise SimulationError(f"the trim searches did not run; see {self.folder / 'vvp.log'}")
        return parse_searches(out.read_text(), self.seeds)


def parse_searches(text, seeds):
    if not re.search(r"(?m)^end \d+", text):
        raise SimulationError("the trim searches ran out of time")
    unknown = re.search(r"(?m)^unknown (slicer|zq) (\d+) (\d+) (\d+)", text)
    if unknown:
        raise SimulationError(f"the trim searches read a decision the table lacks ({unknown[0]})")
    results = {}
    offsets = {int(seed): (int(error), int(value, 16)) for seed, error, value in re.findall(r"(?m)^offset (\d+) (\d+) (\w+)", text)}
    zqs = {int(seed): (int(error), int(value, 16)) for seed, error, value in re.findall(r"(?m)^zq (\d+) (\d+) (\w+)", text)}
    for seed in range(seeds):
        if seed not in offsets or seed not in zqs:
            raise SimulationError(f"the trim searches gave no result for seed {seed}")
        error, value = offsets[seed]
        zq_error, zq_value = zqs[seed]
        codes = [(value >> (6 * s)) & 63 for s in range(SLICERS)] + [(zq_value >> (6 * t)) & 63 for t in range(TAPS)]
        results[seed] = (error, zq_error, codes)
    return results
