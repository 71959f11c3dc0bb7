import dataclasses
import math

import numpy as np
import pytest

from breakoutdq import lane, measure

UI = lane.UI
EDGE = 30e-12
STEP = 0.5e-12
WORDS = 25
LEVELS = np.array([0.0, 0.1, 0.2, 0.3])
THRESHOLDS = [0.05, 0.15, 0.25]
TIMING = lane.Timing(tx_delay=30e-12)
FLIGHT = 2.3 * UI  # TX pad to slicer input, not a whole number of UI
SYMBOLS = lane.sent_symbols(127)
COUNT = 8 * WORDS
SENT = np.array([SYMBOLS[n % 127] for n in range(COUNT)])
VDD = 0.665
CLOCK_PEAK = 0.7
CLOCK_TO_D = 14e-12  # rx_deser's d after ck1p5 rises


# Synthetic slicer input

@dataclasses.dataclass
class Edges:
    """Symbol n settles at settled[n] and starts at boundary[n], the centre of a raised-cosine edge of EDGE."""

    boundary: np.ndarray
    settled: np.ndarray


def edges(isi=0.0, jitter=0.0, jitter_period=13.7 * UI, levels=LEVELS, start=TIMING.pad(0) + FLIGHT):
    """Each settled level is (1 - isi) of its own level and isi of the one before, and each boundary moves by
    jitter * sin(2 pi t / jitter_period). Symbol 0 starts at start."""
    numbers = np.arange(COUNT + 8)
    boundary = start + numbers * UI
    boundary = boundary + jitter * np.sin(2 * np.pi * boundary / jitter_period)
    own = np.asarray(levels)[[SYMBOLS[n % 127] for n in numbers]]
    before = np.asarray(levels)[[SYMBOLS[(n - 1) % 127] for n in numbers]]
    return Edges(boundary, (1 - isi) * own + isi * before)


def waveform(found, stop, step=STEP):
    t = np.arange(0, stop, step)
    v = np.full(t.size, found.settled[0])
    for n in range(1, found.boundary.size):
        begin = found.boundary[n] - EDGE / 2
        inside = t >= begin
        share = (1 - np.cos(np.pi * np.clip((t[inside] - begin) / EDGE, 0, 1))) / 2
        v[inside] = found.settled[n - 1] + (found.settled[n] - found.settled[n - 1]) * share
    return t, v


def crossing_width(found, k, first, last, thresholds=THRESHOLDS):
    """One UI less the spread of the threshold-k crossings of edges first to last, from the edge formula."""
    threshold = thresholds[k]
    phases = []
    for n in range(first, last + 1):
        low, high = found.settled[n - 1], found.settled[n]
        if (low - threshold) * (high - threshold) >= 0:
            continue
        share = (threshold - low) / (high - low)
        time = found.boundary[n] - EDGE / 2 + EDGE / math.pi * math.acos(1 - 2 * share)
        phases.append(time - n * UI)
    return 1 - (max(phases) - min(phases)) / UI


STOP = TIMING.start + (COUNT + 4) * UI


# Eye width at the slicer input

@pytest.mark.parametrize("isi, jitter", [(0.0, 0.0), (0.15, 0.0), (0.0, 5e-12), (0.1, 3e-12)],
                         ids=["clean", "isi", "sinusoidal jitter", "both"])
def test_slicer_eye_width_against_the_crossings(isi, jitter):
    found = edges(isi, jitter)
    t, v = waveform(found, STOP)
    origin, eye = lane.slicer_eye(t, v, SENT, TIMING, THRESHOLDS)
    expected = [crossing_width(found, k, 40, 167) for k in range(3)]
    assert eye.widths == pytest.approx(expected, rel=0.02)
    assert eye.worst_width == pytest.approx(min(expected), rel=0.02)
    assert origin == pytest.approx(TIMING.pad(0) + FLIGHT, abs=1e-12)


def test_slicer_eye_clean_width_by_hand():
    """The outer eyes close from 8.0 to 22.0 ps into a 30 ps edge (0 to 3 and 3 to 0 crossing 50 mV), so they
    open for 0.833 UI. The middle one closes from 10 to 20 ps (1 to 3 and 0 to 2) and opens for 0.880 UI."""
    t, v = waveform(edges(), STOP)
    _, eye = lane.slicer_eye(t, v, SENT, TIMING, THRESHOLDS)
    assert eye.widths == pytest.approx([0.833, 0.880, 0.833], rel=0.02)


@pytest.mark.parametrize("offset", [-0.3, -0.1, 0.0, 0.1, 0.3])
def test_boundary_does_not_depend_on_the_centre(offset):
    found = edges(0.15)
    t, v = waveform(found, STOP)
    centre = found.boundary[60] + (0.5 + offset) * UI
    window = (found.boundary[45], found.boundary[160])
    assert measure.boundary(t, v, UI, centre, window, THRESHOLDS) == pytest.approx(found.boundary[60], abs=0.5e-12)


def test_align_from_a_reference_in_mid_eye():
    """The coarse origin falls 0.4 UI into the eye, where the old placement lost a fifth of the width."""
    found = edges(0.1, 3e-12)
    t, v = waveform(found, STOP)
    window = (found.boundary[48], found.boundary[160])
    aligned = measure.align(t, v, UI, SENT, window, found.boundary[0] - 3.6 * UI, range(8), THRESHOLDS)
    assert aligned.origin == pytest.approx(found.boundary[0], abs=3e-12)
    expected = [crossing_width(found, k, 48, 160) for k in range(3)]
    assert aligned.eye.widths == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_boundary_whatever_the_order_of_the_eyes(order):
    """The middle eye's closed arc is the narrowest, and the answer must not depend on where it stands."""
    found = edges(0.15, 2e-12)
    t, v = waveform(found, STOP)
    window = (found.boundary[45], found.boundary[160])
    thresholds = [THRESHOLDS[k] for k in order]
    assert measure.boundary(t, v, UI, found.boundary[60] + UI / 2, window, thresholds) == pytest.approx(
        TIMING.pad(60) + FLIGHT, abs=1e-12)


def test_boundary_refuses_an_uncrossed_threshold():
    t, v = waveform(edges(), STOP)
    window = (TIMING.pad(50), TIMING.pad(150))
    with pytest.raises(measure.MissingLevelError):
        measure.boundary(t, v, UI, TIMING.pad(60), window, [0.05, 0.15, 0.45])
    with pytest.raises(ValueError):
        measure.boundary(t, v, UI, TIMING.pad(60), window, [0.05, np.nan, 0.25])
    with pytest.raises(ValueError):
        measure.boundary(t, v[:-1], UI, TIMING.pad(60), window, THRESHOLDS)


# Bit compare

def read_times(interleave, offset):
    """Word ends of an interleave every 8 UI, 4 UI after its ck1p5 rises. Interleave 1's ck1p5 rises offset UI (odd)
    after interleave 0's, where the divider holds it at 1."""
    sample = TIMING.pad(0) + FLIGHT + UI / 2
    first = sample - 8 * UI + (offset if interleave else 0) * UI
    reads = first + 8 * UI * np.arange(40)
    return reads[(reads > 2 * UI) & (reads < STOP - 2 * UI)]


def decided(interleave, offset, rule):
    """The symbol index that each of the interleave's decisions reads, under rule(interleave, n)."""
    sample = TIMING.pad(0) + FLIGHT + UI / 2
    found = []
    for read in read_times(interleave, offset):
        for k in range(4):
            n = int(round((read - (4 - k) * 2 * UI - sample) / UI))
            found.append(rule(interleave, n))
    return found


def lane_data(rule=lambda interleave, n: n, offset=1, flips=(), word_offset=None):
    """Interleave 1's words load word_offset UI after interleave 0's, as its clock does unless told otherwise."""
    t, rxpad = waveform(edges(), STOP)
    data = {"x": t, "v(rxpad)": rxpad}
    for interleave in range(2):
        high = np.zeros(t.size, dtype=bool)
        for read in read_times(interleave, offset):
            high |= (t >= read - 4 * UI) & (t < read)
        data[f"v(ck1p5_{interleave})"] = CLOCK_PEAK * high

        loaded = offset if word_offset is None else word_offset
        reads = read_times(interleave, loaded)
        levels = []
        for index, n in enumerate(decided(interleave, loaded, rule)):
            level = SYMBOLS[n % 127] if n >= 0 else 0
            levels.append(3 - level if (interleave, index) in flips else level)
        word = np.clip(np.searchsorted(reads - 4 * UI + CLOCK_TO_D, t, side="right") - 1, 0, len(reads) - 1)
        for threshold in range(3):
            for k in range(4):
                bits = np.array([int(levels[4 * number + k] > threshold) for number in range(len(reads))])
                data[f"v(d{interleave}{threshold}_{k})"] = CLOCK_PEAK * bits[word]

    ones = np.ones(t.size)
    data |= {"i(vdd_tx)": -2e-3 * ones, "i(vdd_rx)": -1e-3 * ones, "i(vfckp)": -1e-3 * ones, "i(vfckn)": -1e-3 * ones,
             "v(s_fckp)": 0.35 * ones, "v(s_fckn)": 0.35 * ones}
    return data


def analyse(data):
    return lane.analyse(data, SYMBOLS, TIMING, WORDS, THRESHOLDS, VDD)


def test_compare_of_a_clean_lane():
    result = analyse(lane_data())
    assert (result.errors, result.bits) == (0, 254)
    assert result.first >= 40
    assert result.latency >= 0


@pytest.mark.parametrize("offset", [3, 5, 7])
def test_compare_refuses_another_divider_phase(offset):
    """Interleave 1's clock and words 2, 4 or 6 UI later than the divider holds them."""
    with pytest.raises(ValueError, match="ck1p5_1 rises"):
        analyse(lane_data(offset=offset))


@pytest.mark.parametrize("word_offset", [3, -1])
def test_compare_catches_words_on_another_phase(word_offset):
    """Interleave 1's words loaded 167 ps later or earlier than its clock says, so the one reading edge of ck1p5_0
    takes them a word apart from interleave 0's."""
    result = analyse(lane_data(word_offset=word_offset))
    assert result.errors > 0


def test_compare_reads_both_interleaves_on_one_edge():
    """Both interleaves are read at the rising edges of ck1p5_0, and interleave 1's decisions are a UI later."""
    data = lane_data()
    reads = lane.word_reads(data, VDD)
    rises = measure.crossings(data["x"], data["v(ck1p5_0)"], VDD / 2, "rise")
    assert reads.size > 20 and np.isin(reads, rises).all()
    first, second = (lane.decisions(data, interleave, VDD) for interleave in range(2))
    assert second.times - first.times == pytest.approx(np.full(first.times.size, UI), abs=1e-15)
    assert first.times[3::4] + 6 * UI == pytest.approx(reads, abs=1e-15)


@pytest.mark.parametrize("clock", ["v(ck1p5_0)", "v(ck1p5_1)"])
def test_compare_refuses_a_stopped_word_clock(clock):
    data = lane_data()
    data[clock] = np.zeros(data["x"].size)
    with pytest.raises(ValueError):
        analyse(data)


def test_compare_counts_a_planted_error():
    """A level turned upside down (0 and 3, or 1 and 2) costs both bits."""
    index = len(decided(1, 1, lambda interleave, n: n)) - 12
    result = analyse(lane_data(flips={(1, index)}))
    assert (result.errors, result.bits) == (2, 254)


# The clean lane decides symbol m - 8 at decision m, so a lead of 10 would need a latency of -2.
FAULTS = {
    "both on the even symbols": lambda interleave, n: n - interleave,
    "interleaves swapped": lambda interleave, n: n + 1 if interleave == 0 else n - 1,
    "interleave 1 a word late": lambda interleave, n: n - 8 * interleave,
    "interleave 1 five words late": lambda interleave, n: n - 40 * interleave,
    "interleave 0 a word late": lambda interleave, n: n - 8 * (1 - interleave),
    "interleave 0 five words late": lambda interleave, n: n - 40 * (1 - interleave),
    "decisions two symbols ahead of the sending": lambda interleave, n: n + 10,
}


@pytest.mark.parametrize("fault", FAULTS)
def test_compare_catches(fault):
    try:
        result = analyse(lane_data(FAULTS[fault]))
    except ValueError:
        return
    assert result.errors > 0


def test_compare_refuses_a_slipped_interleave():
    """Interleave 1 reads its words a UI late, so its decisions land on interleave 0's."""
    data = lane_data()
    data["v(ck1p5_1)"] = np.interp(data["x"] - UI, data["x"], data["v(ck1p5_1)"])
    with pytest.raises(ValueError):
        analyse(data)


def test_compare_refuses_a_start_inside_the_settling():
    with pytest.raises(ValueError):
        lane.analyse(lane_data(), SYMBOLS, TIMING, WORDS, THRESHOLDS, VDD, settle=100)


# Eye over the compared symbols

def spoiled(data, n, kind):
    """The slicer input with symbol n held at the level furthest from its own, or with the edge into it 0.35 UI
    late. Either closes the eyes it crosses."""
    begin = TIMING.pad(0) + FLIGHT + n * UI
    t, rxpad = data["x"], data["v(rxpad)"].copy()
    if kind == "level":
        rxpad[(t >= begin) & (t < begin + UI)] = LEVELS[3 if SENT[n] < 2 else 0]
    else:
        inside = (t >= begin - EDGE / 2) & (t < begin + UI - EDGE / 2)
        rxpad[inside] = np.interp(t[inside] - 0.35 * UI, t, data["v(rxpad)"])
    return data | {"v(rxpad)": rxpad}


@pytest.mark.parametrize("kind", ["level", "late edge"])
def test_eye_ignores_a_symbol_before_the_compared_span(kind):
    """The compare starts near symbol 60, so a bad symbol three before it lies after the settling but outside
    the compare."""
    data = lane_data()
    clean = analyse(data)
    outside = clean.first - 3
    assert outside >= 40
    found = analyse(spoiled(data, outside, kind))
    assert (found.errors, found.first) == (0, clean.first)
    assert found.origin == clean.origin
    assert (found.eye.heights, found.eye.widths) == (clean.eye.heights, clean.eye.widths)


@pytest.mark.parametrize("kind", ["level", "late edge"])
def test_eye_closes_on_a_symbol_at_the_end_of_the_compared_span(kind):
    """Symbol first + 124 lies past 40 + 126, so only an eye over the compared symbols sees it."""
    data = lane_data()
    clean = analyse(data)
    inside = clean.first + 124
    assert inside > 40 + 126
    found = analyse(spoiled(data, inside, kind))
    assert found.first == clean.first
    assert (clean.eye_height, clean.eye_width) == (pytest.approx(0.1, abs=1e-6), pytest.approx(0.833, abs=0.01))
    if kind == "level":
        assert found.eye_height < 0
    else:
        assert found.eye_width < clean.eye_width - 0.2


def test_eye_over_the_compared_symbols_by_the_crossings():
    found = edges(0.1, 3e-12)
    t, v = waveform(found, STOP)
    for first in (40, 54):
        _, eye = lane.slicer_eye(t, v, SENT, TIMING, THRESHOLDS, first)
        assert eye.widths == pytest.approx([crossing_width(found, k, first, first + 127) for k in range(3)], rel=0.02)


# Model's eye

MODEL_STOP = (COUNT + 4) * UI
LOW_TOP = [0.0, 0.1, 0.22, 0.3]  # eyes of 100, 120 and 80 mV
LOW_BOTTOM = [0.0, 0.08, 0.2, 0.3]  # 80, 120 and 100 mV


def middles(levels):
    return [(low + high) / 2 for low, high in zip(levels[:-1], levels[1:])]


@pytest.mark.parametrize("levels, worst", [(LOW_TOP, 2), (LOW_BOTTOM, 0)], ids=["top eye worst", "bottom eye worst"])
@pytest.mark.parametrize("first", [40, 54])
def test_model_eye_of_a_known_waveform(levels, worst, first):
    """The model's time starts at the TX-pad boundary of symbol 0, and the slicer input lags it by FLIGHT."""
    found = edges(levels=levels, start=FLIGHT)
    _, wave = waveform(found, MODEL_STOP, 1e-12)
    thresholds = middles(levels)
    eye = lane.model_eye(wave, SENT, 1e-12, thresholds, first)
    heights = list(np.diff(levels))
    widths = [crossing_width(found, k, first, first + 127, thresholds) for k in range(3)]
    assert eye.heights == pytest.approx(heights, abs=1e-6)
    assert (eye.worst_eye, eye.worst_height) == (worst, pytest.approx(heights[worst], abs=1e-6))
    assert eye.widths == pytest.approx(widths, abs=0.01)
    assert eye.worst_width == pytest.approx(min(widths), abs=0.01)
    assert widths[0] != pytest.approx(widths[2], abs=0.02)


def test_model_eye_takes_its_window_from_first():
    """A symbol spoiled at 45 closes the eye from 40 and leaves the one from 54 as it was."""
    found = edges(start=FLIGHT)
    t, wave = waveform(found, MODEL_STOP, 1e-12)
    level = SENT[45]
    inside = (t >= FLIGHT + 45 * UI) & (t < FLIGHT + 46 * UI)
    bad = wave.copy()
    bad[inside] = LEVELS[3 if level < 2 else 0]
    assert lane.model_eye(bad, SENT, 1e-12, THRESHOLDS, 40).worst_height < 0
    clean = lane.model_eye(wave, SENT, 1e-12, THRESHOLDS, 54)
    late = lane.model_eye(bad, SENT, 1e-12, THRESHOLDS, 54)
    assert (late.heights, late.widths) == (clean.heights, clean.widths)


def model_case(name):
    _, wave = waveform(edges(start=FLIGHT), MODEL_STOP, 1e-12)
    sent, step, thresholds = SENT, 1e-12, THRESHOLDS
    if name == "NaN":
        wave = wave.copy()
        wave[9000] = np.nan
    elif name == "cut before the last compared symbol":
        wave = wave[:int(150 * UI / 1e-12)]
    elif name == "one point":
        wave = wave[:1]
    elif name == "no waveform":
        wave = None
    elif name == "two waveforms":
        wave = np.stack([wave, wave])
    elif name == "zero step":
        step = 0.0
    elif name == "NaN step":
        step = np.nan
    elif name == "two thresholds":
        thresholds = THRESHOLDS[:2]
    elif name == "a symbol of 4":
        sent = SENT.copy()
        sent[70] = 4
    elif name == "flat":
        wave = np.full_like(wave, 0.15)
    return wave, sent, step, thresholds


@pytest.mark.parametrize("name", ["NaN", "cut before the last compared symbol", "one point", "no waveform",
                                  "two waveforms", "zero step", "NaN step", "two thresholds", "a symbol of 4", "flat"])
def test_model_eye_refuses_garbled_input(name):
    wave, sent, step, thresholds = model_case(name)
    with pytest.raises(ValueError):
        lane.model_eye(wave, sent, step, thresholds)


# Energy

def test_lane_energy_at_the_corner_supply():
    """0.665 V x 3 mA from the supplies and 2 x 0.35 mW from the clock sources: 2.695 mW, 0.11229 pJ/bit.
    The clocks peak at 0.7 V, which would give 0.11667 pJ/bit."""
    result = analyse(lane_data())
    assert result.energy_per_bit * 1e12 == pytest.approx(0.112292, rel=1e-4)
