"""Figures from ngspice waveforms: crossings, symbol errors, PAM-4 eyes, power, output resistance, RLM and delay steps."""

import dataclasses
import math
from typing import NamedTuple

import numpy as np

BIT_ERRORS = np.array([0, 1, 1, 2])


class MissingLevelError(ValueError):
    """A PAM-4 level has no sample in the window at some phase of the eye."""


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric array ({error})") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: must be finite, got {value!r}")
    return number


def _waveform(t, v, minimum=2):
    t = _series("t", t)
    v = _series("v", v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but v has {v.size}")
    if t.size < minimum:
        raise ValueError(f"a waveform needs at least {minimum} points, got {t.size}")
    # A step can be written as two points at one time, so only a step back in time is refused.
    if np.any(np.diff(t) < 0):
        raise ValueError(f"t goes back in time at index {int(np.flatnonzero(np.diff(t) < 0)[0]) + 1}")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _window(t, window):
    try:
        start, stop = (_scalar("window", edge) for edge in window)
    except TypeError as error:
        raise ValueError(f"window must be (t_start, t_stop), got {window!r}") from error
    if stop <= start:
        raise ValueError(f"window is empty: ({start:g}, {stop:g})")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window ({start:g}, {stop:g}) lies outside the data ({t[0]:g}, {t[-1]:g})")
    return start, stop


def _symbols(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-D array of symbols, got shape {array.shape}")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name}: expected numbers, got {array.dtype}")
    valid = np.isin(array, np.arange(4))
    if not np.all(valid):
        raise ValueError(f"{name}: symbols must be 0 to 3, found {array[~valid][0]!r} at index {int(np.flatnonzero(~valid)[0])}")
    return array.astype(np.int64)


def _latencies(values):
    found = []
    for value in values:
        try:
            whole = int(value)
        except (TypeError, ValueError) as error:
            raise ValueError(f"latency must be an integer, got {value!r}") from error
        if whole != value:
            raise ValueError(f"latency must be an integer, got {value!r}")
        found.append(whole)
    return found


# Edges

def crossings(t, v, level, direction):
    """Times where v crosses level, interpolated linearly between samples. A sample exactly at level counts as below."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', got {direction!r}")

    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {"rise": rising, "fall": falling, "both": rising | falling}[direction]

    index = np.flatnonzero(chosen)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# Symbols

def thermometer(t0, t1, t2):
    """PAM-4 level 0 to 3 from the three slicer decisions, by counting ones, so a bubble costs one level at most."""
    codes = [np.asarray(bits) for bits in (t0, t1, t2)]
    if any(code.shape != codes[0].shape for code in codes) or codes[0].size == 0:
        raise ValueError(f"thermometer: the three slicer outputs must be non-empty and of one shape, got {[c.shape for c in codes]}")
    for index, code in enumerate(codes):
        if code.dtype.kind not in "biuf" or not np.all(np.isin(code, (0, 1))):
            raise ValueError(f"thermometer: slicer {index} holds a value other than 0 or 1")
    return sum(code.astype(np.uint8) for code in codes).astype(np.uint8)


@dataclasses.dataclass(frozen=True)
class Comparison:
    errors: int
    bits: int
    latency: int


def compare_symbols(sent, received, count, latencies):
    """Bit errors of the last count received symbols against sent, at the latency (in symbols) that gives fewest."""
    sent = _symbols("sent", sent)
    received = _symbols("received", received)
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")
    count = int(count)
    if count > received.size:
        raise ValueError(f"count {count} exceeds the {received.size} received symbols")

    latencies = _latencies(latencies)
    first = received.size - count
    tail = received[first:]
    best = None
    for latency in latencies:
        if first - latency < 0 or received.size - 1 - latency >= sent.size:
            continue
        errors = int(BIT_ERRORS[tail ^ sent[first - latency:received.size - latency]].sum())
        if best is None or errors < best.errors or (errors == best.errors and latency < best.latency):
            best = Comparison(errors, 2 * count, latency)

    if best is None:
        raise ValueError(f"no latency in {latencies} lines up {count} received symbols with the {sent.size} sent")
    return best


# Eye

@dataclasses.dataclass(frozen=True)
class Eye:
    heights: list
    best_phases: list
    thresholds: list
    widths: list
    worst_height: float
    worst_width: float
    worst_eye: int
    phases: np.ndarray = dataclasses.field(repr=False)
    openings: np.ndarray = dataclasses.field(repr=False)


def _longest_run(flags):
    """Longest run of True in a cyclic sequence."""
    doubled = np.concatenate(([False], flags, flags, [False])).astype(np.int8)
    edges = np.diff(doubled)
    runs = np.flatnonzero(edges == -1) - np.flatnonzero(edges == 1)
    return min(int(runs.max(initial=0)), flags.size)


def eye(t, v, ui, symbols, origin, window, thresholds=None, step=0.25e-12):
    """The three PAM-4 eyes of v(t), where symbol n occupies [origin + n*ui, origin + (n+1)*ui).

    Samples are grouped by the UI they fall in, so origin belongs where the edges cross. An origin in mid-eye
    splits the eye and closes the part that falls in the neighbouring UI.
    Phases and best_phases are seconds from the start of the UI, heights and thresholds volts, widths UI.
    The step is shortened to ui/ceil(ui/step), so that a whole number of steps spans the UI and the cyclic width stays exact.
    """
    t, v = _waveform(t, v)
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    step = _scalar("step", step)
    if step <= 0:
        raise ValueError(f"step must be positive, got {step!r}")
    symbols = _symbols("symbols", symbols)
    origin = _scalar("origin", origin)
    start, stop = _window(t, window)
    if thresholds is not None:
        thresholds = _series("thresholds", thresholds)
        if thresholds.size != 3:
            raise ValueError(f"thresholds: need one for each of the 3 eyes, got {thresholds.size}")

    # Samples at every phase
    count = max(1, math.ceil(ui / step * (1 - 1e-9)))
    phases = np.arange(count) * (ui / count)
    first = max(0, math.floor((start - origin) / ui) - 1)
    last = min(symbols.size, math.ceil((stop - origin) / ui) + 1)
    index = np.arange(first, max(first, last))
    times = origin + index[None, :] * ui + phases[:, None]
    inside = (times >= start) & (times <= stop)
    if not inside.any():
        raise MissingLevelError(f"window ({start:g}, {stop:g}) holds no symbol of the {symbols.size} starting at {origin:g}")
    samples = np.interp(times, t, v)

    # Level envelopes
    lowest = np.empty((4, count))
    highest = np.empty((4, count))
    for level in range(4):
        member = inside & (symbols[index][None, :] == level)
        empty = ~member.any(axis=1)
        if empty.any():
            raise MissingLevelError(f"level {level} has no sample in the window at phase {phases[np.argmax(empty)]:g} s")
        lowest[level] = np.where(member, samples, np.inf).min(axis=1)
        highest[level] = np.where(member, samples, -np.inf).max(axis=1)

    # Height, threshold and width of each eye
    openings = lowest[1:] - highest[:-1]
    heights, best_phases, chosen, widths = [], [], [], []
    for k in range(3):
        best = int(np.argmax(openings[k]))
        threshold = thresholds[k] if thresholds is not None else (lowest[k + 1, best] + highest[k, best]) / 2
        clear = (highest[k] < threshold) & (threshold < lowest[k + 1])
        heights.append(float(openings[k, best]))
        best_phases.append(float(phases[best]))
        chosen.append(float(threshold))
        widths.append(_longest_run(clear) / count)

    worst = int(np.argmin(heights))
    return Eye(heights, best_phases, chosen, widths, heights[worst], min(widths), worst, phases, openings)


@dataclasses.dataclass(frozen=True)
class Alignment:
    latency: int
    origin: float
    eye: Eye


def find_origin(t, v, ui, symbols, window, reference, latencies, step=0.25e-12):
    """The latency L (in UI after reference) whose eye has the largest worst height; ties go to the smallest L.

    A latency that leaves a level without samples in the window is skipped.
    """
    t, v = _waveform(t, v)
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    symbols = _symbols("symbols", symbols)
    _window(t, window)
    reference = _scalar("reference", reference)
    latencies = _latencies(latencies)

    best = None
    for latency in sorted(latencies):
        origin = reference + latency * ui
        try:
            found = eye(t, v, ui, symbols, origin, window, step=step)
        except MissingLevelError:
            continue
        if best is None or found.worst_height > best.eye.worst_height:
            best = Alignment(latency, origin, found)

    if best is None:
        raise ValueError(f"no latency in {latencies} gives an eye with all four levels in the window")
    return best


def _closed_arc(phases, ui):
    """The shortest arc of the UI circle that holds every phase: where the eye is closed."""
    ordered = np.sort(phases)
    gaps = np.diff(np.concatenate((ordered, [ordered[0] + ui])))
    widest = int(np.argmax(gaps))
    start = ordered[(widest + 1) % ordered.size]
    return start, start + ui - gaps[widest]


def boundary(t, v, ui, centre, window, thresholds):
    """The symbol boundary just before centre, a time inside the eyes, placed on the thresholds' crossings.

    The crossings of each threshold in the window, folded onto one UI, mark where that eye is closed. The
    boundary is the middle of the phases where all three eyes are closed, or, when no phase closes all three,
    the mean of each eye's middle.
    """
    t, v = _waveform(t, v)
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    centre = _scalar("centre", centre)
    start, stop = _window(t, window)
    thresholds = _series("thresholds", thresholds)

    arcs = []
    for index, threshold in enumerate(thresholds):
        times = crossings(t, v, threshold, "both")
        times = times[(times >= start) & (times <= stop)]
        if times.size == 0:
            raise MissingLevelError(f"threshold {index} ({threshold:g} V) is never crossed in the window")
        arcs.append(_closed_arc(np.mod(times, ui), ui))

    # Unwrap onto the narrowest arc
    reference = min(arcs, key=lambda arc: arc[1] - arc[0])
    middle = (reference[0] + reference[1]) / 2
    lows, highs = [], []
    for low, high in arcs:
        shift = ui * round((middle - (low + high) / 2) / ui)
        lows.append(low + shift)
        highs.append(high + shift)
    low, high = max(lows), min(highs)
    phase = (low + high) / 2 if low <= high else float(np.mean([(a + b) / 2 for a, b in zip(lows, highs)]))
    return centre - float(np.mod(centre - phase, ui))


def align(t, v, ui, symbols, window, reference, latencies, thresholds=None, step=0.25e-12):
    """find_origin, with the origin then moved onto the symbol boundary at the crossings.

    The coarse eye's tallest point says which symbol is where, and the crossings say where its UI begins.
    The eye returned is taken at the new origin. Without thresholds the coarse eye's vertical middles are used.
    """
    coarse = find_origin(t, v, ui, symbols, window, reference, latencies, step)
    tallest = int(np.argmax(coarse.eye.heights))
    centre = coarse.origin + coarse.eye.best_phases[tallest]
    levels = coarse.eye.thresholds if thresholds is None else thresholds
    origin = boundary(t, v, ui, centre, window, levels)
    return Alignment(coarse.latency, origin, eye(t, v, ui, symbols, origin, window, thresholds=thresholds, step=step))


# Power

def average_power(t, powers, window):
    """Time average over the window of the summed power waveforms, in watts. t may be non-uniform."""
    t = _series("t", t)
    try:
        total = np.asarray(powers, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"powers: expected arrays of one length ({error})") from error
    if total.ndim == 1:
        total = total[None, :]
    if total.ndim != 2 or total.shape[0] == 0:
        raise ValueError(f"powers: expected one or more arrays, got shape {total.shape}")
    if total.shape[1] != t.size:
        raise ValueError(f"powers hold {total.shape[1]} points but t has {t.size}")
    if not np.all(np.isfinite(total)):
        raise ValueError("powers: contains NaN or infinity")
    t, total = _waveform(t, total.sum(axis=0))
    start, stop = _window(t, window)

    interior = (t > start) & (t < stop)
    times = np.concatenate(([start], t[interior], [stop]))
    values = np.concatenate(([np.interp(start, t, total)], total[interior], [np.interp(stop, t, total)]))
    return float(np.trapezoid(values, times) / (stop - start))


def energy_per_bit(t, powers, window, bit_rate):
    """Average power divided by the bit rate (bit/s), in joules.

    A pin only draws power, so an average of zero or less is refused: it means a current taken with the wrong sign.
    """
    bit_rate = _scalar("bit_rate", bit_rate)
    if bit_rate <= 0:
        raise ValueError(f"bit_rate must be positive, got {bit_rate!r}")
    power = average_power(t, powers, window)
    if power <= 0:
        raise ValueError(f"the supplies deliver {power:g} W on average, which a pin cannot draw")
    return power / bit_rate


# Driver

def output_resistance(v, i_out, at, span):
    """-dV/dI_out at pad voltage at, from a least-squares line through the sweep points within at +- span.

    i_out is the current the driver delivers out of its pad. A flat current gives infinity.
    """
    v = _series("v", v)
    i_out = _series("i_out", i_out)
    if v.size != i_out.size:
        raise ValueError(f"v has {v.size} points but i_out has {i_out.size}")
    at = _scalar("at", at)
    span = _scalar("span", span)
    if span <= 0:
        raise ValueError(f"span must be positive, got {span!r}")

    near = np.abs(v - at) <= span
    if near.sum() < 3:
        raise ValueError(f"only {int(near.sum())} sweep points lie within {at:g} +- {span:g} V, need 3")
    if np.ptp(v[near]) == 0:
        raise ValueError(f"the sweep points near {at:g} V all sit at one voltage")
    slope = np.polyfit(v[near], i_out[near], 1)[0]
    return math.inf if slope == 0 else float(-1 / slope)


def rlm(levels):
    """min(A, B, C) / mean(A, B, C) of the three gaps between settled levels 0 to 3.

    The mean is taken by magnitude, so levels out of order give a negative ratio, and no separation at all gives -inf.
    """
    levels = _series("levels", levels)
    if levels.size != 4:
        raise ValueError(f"rlm: need the four settled levels, got {levels.size}")
    gaps = np.diff(levels)
    mean = gaps.mean()
    if mean == 0:
        return -math.inf
    return float(gaps.min() / abs(mean))


# Delay line and divider

class DelaySteps(NamedTuple):
    largest_step: float
    range: float
    monotonic: bool


def delay_steps(delays):
    """Largest step between adjacent codes, the full range (last minus first) and whether every step is positive."""
    delays = _series("delays", delays)
    if delays.size < 2:
        raise ValueError(f"delay_steps: need at least 2 codes, got {delays.size}")
    steps = np.diff(delays)
    return DelaySteps(float(np.abs(steps).max()), float(delays[-1] - delays[0]), bool(np.all(steps > 0)))


def count_slips(fast_edges, slow_edges, ratio):
    """Periods of the divided clock, from one rising edge to the next, that do not hold exactly ratio fast edges.

    A fast edge at the same time as a slow edge belongs to the period that this slow edge starts.
    """
    fast = _series("fast_edges", fast_edges)
    slow = _series("slow_edges", slow_edges)
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a positive integer, got {ratio!r}")
    if slow.size < 2:
        raise ValueError(f"count_slips: need at least 2 slow edges, got {slow.size}")
    for name, edges in (("fast_edges", fast), ("slow_edges", slow)):
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name}: edge times must increase")

    held = np.diff(np.searchsorted(fast, slow, side="left"))
    return int(np.count_nonzero(held != int(ratio)))
