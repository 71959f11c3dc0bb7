"""The lane deck: a transmitting pin and a receiving pin at the two ends of the board channel."""

import dataclasses
import typing

import numpy as np

from . import prbs, zq
from .spice import CHANNEL

UI = 1 / 12e9
EDGE = 25e-12  # 0-100 % ramp of every bench source: 15 ps from 20 to 80 %
CLOCK_LAUNCH = 0.35  # open-circuit swing of the forwarded clock
SHIFTS = (43, 86)  # the neighbours' PRBS7 shifts, in symbols
SLICERS = [(interleave, threshold) for interleave in range(2) for threshold in range(3)]
# KLU gives the same time points and waveforms as the default solver on every transient deck here, and takes 0 to
# 20 % less CPU (most on the driver fit, whose board channel adds many nodes).
TRANSIENT = [".options method=gear", ".options klu"]
RAMP = 100e-12


def supply(name, node):
    """A supply that powers up from 0 over RAMP. The dynamic latches of tx_retime and the dividers leave no
    unique operating point, so every transient of the pin starts at rest (uic) and powers up."""
    return f"v{name} {node} 0 pwl(0 0 {RAMP * 1e12:g}p {{vdd}})"


@dataclasses.dataclass
class Codes:
    """What the logic would load: driver codes per level, thresholds, trims, strobe."""

    pu: list  # pull-up code of level 0..3
    pd: list  # pull-down code of level 0..3
    refs: list = dataclasses.field(default_factory=lambda: [11, 32, 53])
    trims: list = dataclasses.field(default_factory=lambda: [0] * 6)  # by slicer, interleave-major
    strobe: int = 32


@dataclasses.dataclass
class Timing:
    """The bench's time base. Word w is captured at start + 8*w UI; symbol n leaves the TX pad near pad(n)."""

    start: float = 200e-12
    tx_latency: int = 4  # UI from a word's capture edge to its first symbol's NAND window
    tx_delay: float = 30e-12  # NAND window edge to the 50 % crossing at the TX pad
    clock_offset: float = 0.0  # forwarded clock's rising edge after a symbol boundary at the TX pad

    def window(self, n):
        return self.start + (n + self.tx_latency) * UI

    def pad(self, n):
        return self.window(n) + self.tx_delay


def sent_symbols(count):
    bits = prbs.prbs7(2 * count)
    return prbs.to_symbols(bits)


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def trim_bits(value):
    """Sign-magnitude: t5 is the sign (1 for a negative trim), t4..t0 the magnitude."""
    magnitude = min(abs(int(value)), 31)
    return [(magnitude >> bit) & 1 for bit in range(5)] + [int(value < 0)]


def gray(code):
    """The strobe code as the logic sends it: the cell decodes it behind its retiming latches."""
    return code ^ (code >> 1)


def code_line(deck, node, value, supply):
    """One code bit from its own kit inverter, as a register bit of the logic drives it: value is the bit, held,
    or (time, bit) steps, which a PWL source of EDGE ramps brings to the inverter's input."""
    if isinstance(value, (int, np.integer)):
        deck.add(*zq.held_bit(node, int(value), supply))
        return node
    steps = [(time, 1.0 - bit) for time, bit in value]
    deck.add(pwl(f"v{node}", f"i_{node}", steps), f"x{node} 0 {supply} i_{node} {node} {zq.CODE_CELL}", wire(f"i_{node}"), wire(node))
    return node


def code_lines(deck, name, values, supply):
    """Ports name0, name1, ... for the bits in values, each from code_line. Returns the port list."""
    return " ".join(code_line(deck, f"{name}{index}", value, supply) for index, value in enumerate(values))


def instant(time):
    """A source time in ps, rounded to whole femtoseconds.

    Sources whose edges share a nominal time must give ngspice exactly the same breakpoint: two breakpoints a few
    attoseconds apart force a step that small and a restart of the integration order at each."""
    return f"{round(time * 1e15) / 1000:.3f}p"


def pwl(name, node, steps, full="vdd"):
    """A PWL source from (time, share of full scale) steps, each a linear ramp of EDGE centred on its time."""
    points, last = [(0.0, steps[0][1])], steps[0][1]
    for time, value in steps[1:]:
        if value == last:
            continue
        if time - EDGE / 2 <= points[-1][0]:
            if len(points) > 1:
                raise ValueError(f"{name}: steps closer than one edge at {time:g} s")
            points = [(0.0, value)]
        else:
            points += [(time - EDGE / 2, last), (time + EDGE / 2, value)]
        last = value

    def level(value):
        if value == 0:
            return "0"
        return f"{{vdd*{value:.6g}}}" if full == "vdd" else f"{full * value:.6g}"

    text = " ".join(f"{instant(time)} {level(value)}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def wire(node):
    return f"cw_{node} {node} 0 {{0.15f*wire}}"


class Deck:
    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines += lines

    def text(self):
        return "\n".join(self.lines)


def tx_pin(deck, codes, timing, symbols, words, buffer="INVx3_ASAP7_75t_R"):
    """Bench data and clocks through 50 ohm and the pin's kit clock buffers, both bits' retime and mux, the driver."""
    period4, period8 = 4 * UI, 8 * UI
    deck.add("* TX clocks: bench sources through 50 ohm into the pin's kit inverters", supply("dd_tx", "vdd_tx"))
    # The clocks are sines, so that they add no breakpoints: the kit inverters square them up.
    phases = {"ck0": 0, "ck90": 1, "ck180": 2, "ck270": 3}
    for name, index in phases.items():
        rise = timing.start + index * UI
        phase = (180 - 360 * rise / period4) % 360
        deck.add(f"vs_{name} s_{name} 0 sin({{vdd/2}} {{vdd/2}} {1 / period4:.8g} 0 0 {phase:.4f})",
                 f"rs_{name} s_{name} i_{name} 50", f"xb_{name} 0 vdd_tx i_{name} {name} {buffer}", wire(f"i_{name}"), wire(name))
    for name, inverted in (("ck1p5", False), ("ck1p5b", True)):
        phase = (180 - 360 * timing.start / period8 + (180 if inverted else 0)) % 360
        deck.add(f"vs_{name} s_{name} 0 sin({{vdd/2}} {{vdd/2}} {1 / period8:.8g} 0 0 {phase:.4f})",
                 f"rs_{name} s_{name} i_{name} 50", f"xb_{name} 0 vdd_tx i_{name} {name} {buffer}", wire(f"i_{name}"), wire(name))

    deck.add("* TX data from the logic through 50 ohm, changing about half a word after each capture")
    # The data change on the symbol grid of the TX pad, so that their breakpoints are those of the neighbours and
    # the forwarded clock. That moves them by less than half a UI from the middle of the word.
    changes = [timing.pad(round((timing.start + word * period8 - 4 * UI - timing.pad(0)) / UI)) for word in range(words)]
    for bit, shift in (("msb", 1), ("lsb", 0)):
        for line in range(8):
            steps = [(0.0, 0.0)]
            for word in range(words):
                symbol = symbols[(8 * word + line) % len(symbols)]
                steps.append((changes[word], float((symbol >> shift) & 1)))
            node = f"d_{bit}{line}"
            deck.add(pwl(f"vd_{bit}{line}", f"s_{node}", steps))
            deck.add(f"rd_{bit}{line} s_{node} {node} 50", wire(node))
        ports = " ".join(f"d_{bit}{line}" for line in range(8))
        deck.add(f"xret_{bit} {ports} ck1p5 ck1p5b ck0 ck90 ck180 ck270 q_{bit}0 q_{bit}1 q_{bit}2 q_{bit}3 vdd_tx 0 tx_retime",
                 *(wire(f"q_{bit}{index}") for index in range(4)),
                 f"xmux_{bit} q_{bit}0 q_{bit}1 q_{bit}2 q_{bit}3 ck0 ck90 ck180 ck270 {bit} vdd_tx 0 tx_mux4", wire(bit))

    deck.add("* driver with the trained codes, each code bit from a kit inverter as from the register")
    cells, ports = zq.driver_ports("drv", codes.pu, codes.pd, "vdd_tx")
    deck.add(*cells, f"xdrv msb lsb {ports} txpad vdd_tx 0 tx_driver", "xtxpad txpad 0 pad_esd")


def pam4_source(deck, name, node, symbols, timing, shift, count):
    """A bench PAM-4 source through 50 ohm, synchronous with the victim at the TX pad."""
    steps = [(0.0, 0.0)]
    for n in range(count):
        level = symbols[(n + shift) % len(symbols)]
        steps.append((timing.pad(n), level / 3))
    deck.add(pwl(f"v{name}", f"s_{name}", steps), f"r{name} s_{name} {node} 50")


def board(deck, timing, symbols, count):
    """The board channel, both neighbours driven, the forwarded clock launched by the bench."""
    deck.add("* neighbours: bench PAM-4 sources at the TX end, terminated at the DRAM end")
    pam4_source(deck, "agg_a", "a_in", symbols, timing, SHIFTS[0], count)
    pam4_source(deck, "agg_b", "b_in", symbols, timing, SHIFTS[1], count)
    deck.add("xtxpad_a a_in 0 pad_esd", "xtxpad_b b_in 0 pad_esd",
             "xrxpad_a a_out 0 pad_esd", "rterm_a a_out 0 {50*rscale}", "xrxpad_b b_out 0 pad_esd", "rterm_b b_out 0 {50*rscale}")
    deck.add("* forwarded clock: 6 GHz through 50 ohm, edges on the symbol boundaries at the TX pad")
    # A PWL on the neighbours' own symbol times, not a pulse: a pulse's rounded period drifts off them by
    # attoseconds, and each near miss costs a dozen tiny steps.
    first = -2 * int(np.floor((timing.pad(0) + timing.clock_offset - EDGE) / (2 * UI)))
    edges = [(timing.pad(n) + timing.clock_offset, (n - first) % 2 == 0) for n in range(first, count)]
    for name, inverted in (("fckp", False), ("fckn", True)):
        steps = [(0.0, float(inverted))] + [(time, float(rising != inverted)) for time, rising in edges]
        deck.add(pwl(f"v{name}", f"s_{name}", steps, full=CLOCK_LAUNCH), f"r{name} s_{name} {name}_in 50")
    deck.add("xtxpad_cp fckp_in 0 pad_esd", "xtxpad_cn fckn_in 0 pad_esd")
    deck.add("xboard a_in txpad b_in fckp_in fckn_in a_out rxpad b_out fckp_out fckn_out 0 board_channel")


def rx_front(deck):
    deck.add("* RX pin", supply("dd_rx", "vdd_rx"), "xrxpad rxpad 0 pad_esd", "xterm rxpad 0 rx_term")


def rx_clock(deck, strobe):
    """Clock pads, clock receiver, strobe delay, slicer clock buffer and the two dividers."""
    deck.add("xckpad_p fckp_out 0 pad_esd", "xckpad_n fckn_out 0 pad_esd",
             "xclkrx fckp_out fckn_out ck_rx vdd_rx 0 clk_rx", wire("ck_rx"))
    code = code_lines(deck, "strobe", bits(gray(strobe)), "vdd_rx")
    deck.add(f"xdly ck_rx {code} ck_dly vdd_rx 0 strobe_dly", wire("ck_dly"),
             "xbuf ck_dly ck_s ckb_s vdd_rx 0 clk_buf", wire("ck_s"), wire("ckb_s"))
    # Each interleave's deserialisers run on the divider of the other clock phase, half a cycle after their slicers.
    deck.add("xdiv ck_s ckb_s ck3_0 ck1p5_0 ck3_1 ck1p5_1 vdd_rx 0 clk_div",
             *(wire(node) for node in ("ck3_0", "ck1p5_0", "ck3_1", "ck1p5_1")))


def rx_slicers(deck, codes, deserialisers=True, refs=None):
    """The reference ladder (or, with refs in volts, bench references), six slicers and their deserialisers."""
    if refs is None:
        taps = " ".join(code_lines(deck, f"tap{threshold}_", bits(codes.refs[threshold]), "vdd_rx") for threshold in range(3))
        deck.add(f"xref {taps} ref0 ref1 ref2 vdd_rx 0 ref_ladder", *(wire(f"ref{k}") for k in range(3)))
    else:
        for k in range(3):
            deck.add(f"vref{k} sref{k} 0 {refs[k]:.6f}", f"rref{k} sref{k} ref{k} 2k", f"cref{k} ref{k} 0 {{200f*cscale}}")
    for index, (interleave, threshold) in enumerate(SLICERS):
        clock = "ck_s" if interleave == 0 else "ckb_s"
        trim = code_lines(deck, f"trim{index}_", trim_bits(codes.trims[index]), "vdd_rx")
        cal = code_line(deck, f"cal{index}", 0, "vdd_rx")
        deck.add(f"xsl{interleave}{threshold} rxpad ref{threshold} {clock} {cal} {trim} q{interleave}{threshold} vdd_rx 0 slicer",
                 wire(f"q{interleave}{threshold}"))
        if deserialisers:
            deck.add(f"xdes{interleave}{threshold} q{interleave}{threshold} ck3_{interleave} ck1p5_{interleave} "
                     + " ".join(f"d{interleave}{threshold}_{k}" for k in range(4)) + " vdd_rx 0 rx_deser",
                     *(wire(f"d{interleave}{threshold}_{k}") for k in range(4)))
        else:
            deck.add(f"cq{interleave}{threshold} q{interleave}{threshold} 0 1f")


def rx_pin(deck, codes):
    rx_front(deck)
    rx_clock(deck, codes.strobe)
    rx_slicers(deck, codes)


def probes(debug=False):
    nodes = ["rxpad", "txpad", "ck1p5_0", "ck1p5_1", "ck_s"]
    if debug:
        nodes += ["ckb_s", "ck3_0", "ck3_1"] + [f"q{interleave}{threshold}" for interleave, threshold in SLICERS]
    nodes += [f"d{interleave}{threshold}_{k}" for interleave, threshold in SLICERS for k in range(4)]
    return [f"v({node})" for node in nodes] + ["i(vdd_tx)", "i(vdd_rx)", "i(vfckp)", "i(vfckn)", "v(s_fckp)", "v(s_fckn)"]


def control(deck, stop, step, output, debug=False, initial=None):
    """The transient from power-up: the dynamic latches leave no unique operating point, so it starts with uic,
    and the slow nodes (the decoupled thresholds) start where they settle."""
    vectors = probes(debug)
    if initial:
        deck.add(".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in initial.items()))
    deck.add(*TRANSIENT, ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
             f"tran {step * 1e12:g}p {stop * 1e12:.4f}p uic", f"wrdata {output} " + " ".join(vectors), ".endc")
    return vectors


def lane_deck(codes, timing, words, step=2e-12, output="lane.txt", debug=False, channel=None, thresholds=None):
    """The whole lane. Returns (deck body, vectors written, sent symbols, stop time)."""
    count = 8 * words
    symbols = sent_symbols(127)
    deck = Deck()
    deck.add(f".include {channel or CHANNEL}")
    tx_pin(deck, codes, timing, symbols, words)
    board(deck, timing, symbols, count + 16)
    rx_pin(deck, codes)
    stop = timing.start + (8 * words + 4) * UI
    initial = {f"ref{k}": volts for k, volts in enumerate(thresholds)} if thresholds else None
    vectors = control(deck, stop, step, output, debug, initial)
    return deck.text(), vectors, symbols, stop


@dataclasses.dataclass
class LaneResult:
    errors: int
    bits: int
    eye_height: float
    eye_width: float
    energy_per_bit: float
    eye: object
    streams: dict
    latency: int  # sent symbols between the first decision and the symbol it decides
    first: int  # the first symbol compared
    origin: float


class Decisions(typing.NamedTuple):
    times: np.ndarray
    levels: np.ndarray


def word_reads(data, vdd):
    """The rising edges of the RX word clock ck1p5_0, where the logic takes all 24 bits.

    Interleave 0's word was loaded on the edge before and interleave 1's on ck1p5_1 a UI after that, so every
    read must find ck1p5_1's last rise 7 UI back; the first two words are start-up and not checked.
    """
    from . import measure
    reads = measure.crossings(data["x"], data["v(ck1p5_0)"], vdd / 2, "rise")
    later = measure.crossings(data["x"], data["v(ck1p5_1)"], vdd / 2, "rise")
    kept = []
    for index, read in enumerate(reads):
        before = later[later < read]
        if before.size == 0:
            continue
        lead = read - before[-1]
        if index >= 2 and abs(lead - 7 * UI) > UI / 2:
            raise ValueError(f"ck1p5_1 rises {(8 * UI - lead) * 1e12:.1f} ps after ck1p5_0, not a UI after it")
        kept.append(read)
    return np.array(kept)


def decisions(data, interleave, vdd, reads=None):
    """The interleave's PAM-4 decisions in time order, read from its deserialiser words at the RX word clock's
    rising edges.

    Each decision is timed by its slicer clock edge, counted back from the edge that reads its word, so the time
    carries the pipeline delay of rx_deser. Interleave 1's words were loaded a UI after interleave 0's, so its
    decisions are a UI later.
    """
    from . import measure
    if reads is None:
        reads = word_reads(data, vdd)
    times, levels = [], []
    for read in reads:
        for k in range(4):
            bits = [np.interp(read, data["x"], data[f"v(d{interleave}{threshold}_{k})"]) > vdd / 2 for threshold in range(3)]
            levels.append(measure.thermometer(np.array([bits[0]]), np.array([bits[1]]), np.array([bits[2]]))[0])
            times.append(read - (4 - interleave) * UI - (4 - k) * 2 * UI)
    return Decisions(np.array(times), np.array(levels, dtype=int))


def merged_decisions(data, vdd):
    """Both interleaves' decisions in the order they were taken, all read at the same word clock edges."""
    reads = word_reads(data, vdd)
    if reads.size == 0:
        raise ValueError("the RX word clock never reads a word")
    streams = [decisions(data, interleave, vdd, reads) for interleave in range(2)]
    times = np.concatenate([stream.times for stream in streams])
    levels = np.concatenate([stream.levels for stream in streams])
    owner = np.concatenate([np.full(stream.times.size, interleave) for interleave, stream in enumerate(streams)])
    order = np.argsort(times, kind="stable")
    return Decisions(times[order], levels[order]), owner[order]


def compare(sent, merged, owner, settle, compared):
    """Bit errors of the last compared decisions against the sent symbols, at one latency from 0 for both
    interleaves: interleave 1 decides the symbol after the one interleave 0 decided a UI earlier.
    Returns (comparison, first symbol compared)."""
    from . import measure
    if merged.levels.size < compared:
        raise ValueError(f"{merged.levels.size} decisions, fewer than the {compared} to compare")
    tail = slice(merged.levels.size - compared, None)
    spacing = np.diff(merged.times[tail])
    if np.any(np.abs(spacing - UI) > UI / 2) or np.any(owner[tail][1:] == owner[tail][:-1]):
        worst = float(spacing[np.argmax(np.abs(spacing - UI))])
        raise ValueError(f"the compared decisions do not alternate between the interleaves a UI apart "
                         f"(a step of {worst * 1e12:.1f} ps)")
    found = measure.compare_symbols(sent, merged.levels, compared, range(0, merged.levels.size))
    first = merged.levels.size - compared - found.latency
    if first < settle:
        raise ValueError(f"the compared symbols start at {first}, inside the {settle} of settling")
    return found, first


def slicer_eye(t, v, sent, timing, thresholds, first=40, compared=127):
    """The eye at the slicer input over the compared symbols first to first + compared - 1, with the symbol
    boundaries on the crossings of the same symbols. Returns (origin, eye)."""
    from . import measure
    guess = (timing.pad(first + 8), timing.pad(first + compared - 8))
    alignment = measure.align(t, v, UI, sent, guess, timing.pad(0) - UI / 2, range(0, 24), thresholds)
    origin = alignment.origin
    window = (origin + first * UI, origin + (first + compared) * UI)
    return origin, measure.eye(t, v, UI, sent, origin, window, thresholds=thresholds)


def model_eye(wave, sent, step, thresholds, first=40, compared=127):
    """The eye of the model's slicer-input waveform, sampled every step seconds from the TX-pad boundary of
    symbol 0, over the compared symbols first to first + compared - 1."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1:
        raise ValueError(f"model eye: expected one waveform, got shape {wave.shape}")
    if not step > 0 or not np.isfinite(step):
        raise ValueError(f"model eye: the sample step must be positive, got {step!r}")
    t = np.arange(wave.size) * step
    origin = Timing(start=0.0, tx_latency=0, tx_delay=0.0)
    return slicer_eye(t, wave, sent, origin, thresholds, first, compared)[1]


def analyse(data, symbols, timing, words, thresholds, vdd, settle=40, compared=127, bit_rate=24e9):
    """Bit errors over the compared symbols, the eye at the slicer input and the energy per bit."""
    from . import measure
    count = 8 * words
    sent = np.array([symbols[n % len(symbols)] for n in range(count)], dtype=int)

    merged, owner = merged_decisions(data, vdd)
    found, first = compare(sent, merged, owner, settle, compared)
    streams = {interleave: merged.levels[owner == interleave] for interleave in range(2)}

    t = data["x"]
    origin, eye = slicer_eye(t, data["v(rxpad)"], sent, timing, thresholds, first, compared)

    # both pins and the clock launch
    powers = [-data["v(s_fckp)"] * data["i(vfckp)"], -data["v(s_fckn)"] * data["i(vfckn)"],
              -vdd * data["i(vdd_tx)"], -vdd * data["i(vdd_rx)"]]
    energy = measure.energy_per_bit(t, powers, (timing.pad(first), timing.pad(first + compared)), bit_rate)
    return LaneResult(found.errors, found.bits, eye.worst_height, eye.worst_width, energy, eye, streams,
                      found.latency, first, origin)
