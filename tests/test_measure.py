import math

import numpy as np
import pytest

from breakoutdq import measure
from breakoutdq.prbs import prbs7, to_symbols

UI = 1 / 12e9
EDGE = 40e-12
START = 0.2e-9
ORIGIN = START + EDGE / 2
SYMBOLS = to_symbols(prbs7(2 * 254))
EVEN = (0.0, 0.1, 0.2, 0.3)


# Synthetic PAM-4 waveforms

def pam4(levels, start=START, symbols=SYMBOLS, step=0.5e-12):
    """Settled levels joined by raised-cosine edges of EDGE that begin at start + n UI."""
    levels = np.asarray(levels)
    t = np.arange(0, start + (len(symbols) + 1) * UI, step)
    index = np.clip(np.floor((t - start) / UI).astype(int), 0, len(symbols) - 1)
    phase = t - start - index * UI
    previous = levels[symbols[np.maximum(index - 1, 0)]]
    current = levels[symbols[index]]
    settled = (1 - np.cos(np.pi * np.clip(phase / EDGE, 0, 1))) / 2
    return t, previous + (current - previous) * settled


def glitched(levels, start=START, symbols=SYMBOLS):
    """Each UI holds its level except for a triangle towards the mirrored level from 30 to 50 ps.
    The move to the next level takes the last 0.2 ps of the UI, after the last phase that eye samples."""
    knots, values = [], []
    for n, symbol in enumerate(symbols):
        here, mirror = levels[symbol], levels[3 - symbol]
        following = levels[symbols[min(n + 1, len(symbols) - 1)]]
        base = start + n * UI
        knots += [base, base + 30e-12, base + 40e-12, base + 50e-12, base + UI - 0.2e-12, base + UI - 0.1e-12]
        values += [here, here, mirror, here, here, following]
    return np.array(knots), np.array(values)


def window(origin=ORIGIN):
    return (origin + 2 * UI, origin + 250 * UI)


def expected_width(levels, k, threshold):
    """Eye k opens once both the 0 -> k+1 and the 3 -> k edges have crossed the threshold, a time crossing after
    the edges start. The next edges cross it EDGE - crossing after they start, so the eye is open UI + EDGE - 2 crossing."""
    low, high = levels[k], levels[k + 1]
    needed = max((threshold - levels[0]) / (high - levels[0]), (levels[3] - threshold) / (levels[3] - low))
    crossing = EDGE / math.pi * math.acos(1 - 2 * needed)
    return 1 + (EDGE - 2 * crossing) / UI


# crossings

TRIANGLE_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE_V = np.array([0.0, 2.0, 0.0, 2.0, 0.0])


def test_crossings_by_direction():
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "both") == pytest.approx([0.25, 1.75, 2.25, 3.75])
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 5.0, "both").size == 0


def test_crossings_non_uniform_time():
    t = np.array([0.0, 1e-12, 4e-12, 4e-12, 10e-12])
    v = np.array([0.7, 0.7, 0.1, 0.1, 0.4])
    assert measure.crossings(t, v, 0.35, "fall") == pytest.approx([1e-12 + 3e-12 * 0.35 / 0.6])
    assert measure.crossings(t, v, 0.35, "rise") == pytest.approx([4e-12 + 6e-12 * 0.25 / 0.3])


def test_crossings_sample_on_level():
    v = np.array([0.0, 1.0, 0.0, 1.0])
    t = np.arange(4.0)
    assert measure.crossings(t, v, 1.0, "rise").size == 0
    assert measure.crossings(t, v, 0.0, "rise") == pytest.approx([0.0, 2.0])
    assert measure.crossings(t, v, 0.0, "fall") == pytest.approx([2.0])


@pytest.mark.parametrize("t, v, level, direction", [
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0, 1], [0, 1], np.nan, "rise"),
    ([0, 1], [0, 1], 0.5, "up"),
])
def test_crossings_refuses_garbled_input(t, v, level, direction):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, direction)


# thermometer

def test_thermometer_counts_ones():
    t0 = [0, 1, 1, 1, 0, 1, 0, 0]
    t1 = [0, 0, 1, 1, 1, 0, 0, 1]
    t2 = [0, 0, 0, 1, 0, 1, 1, 1]
    assert measure.thermometer(t0, t1, t2).tolist() == [0, 1, 2, 3, 1, 2, 1, 2]
    assert measure.thermometer(np.array([True]), np.array([True]), np.array([False])).tolist() == [2]


@pytest.mark.parametrize("t0, t1, t2", [
    ([0, 1], [0, 1], [0]),
    ([0, 2], [0, 1], [0, 1]),
    ([0, np.nan], [0, 1], [0, 1]),
    ([], [], []),
])
def test_thermometer_refuses_garbled_input(t0, t1, t2):
    with pytest.raises(ValueError):
        measure.thermometer(t0, t1, t2)


# compare_symbols

def received_after(sent, latency, length):
    return np.concatenate((np.arange(latency) % 4, sent))[:length]


def plant_errors(received, positions):
    """0 -> 3 and 1 -> 2 cost two bits each, 2 -> 3 costs one: five in all."""
    planted = received.copy()
    for value, wrong in ((0, 3), (1, 2), (2, 3)):
        spot = next(m for m in positions if received[m] == value and planted[m] == value)
        planted[spot] = wrong
    return planted


@pytest.mark.parametrize("where", ["start", "end"])
def test_compare_symbols_finds_latency_and_errors(where):
    sent = to_symbols(prbs7(800))
    received = received_after(sent, 5, 400)
    positions = range(100, 120) if where == "start" else range(399, 380, -1)
    result = measure.compare_symbols(sent, plant_errors(received, positions), 300, range(0, 20))
    assert result == measure.Comparison(errors=5, bits=600, latency=5)


@pytest.mark.parametrize("sent, received, errors", [([0], [3], 2), ([3], [0], 2), ([1], [2], 2), ([0], [1], 1), ([2], [3], 1)])
def test_compare_symbols_counts_bits(sent, received, errors):
    assert measure.compare_symbols(sent, received, 1, [0]).errors == errors


@pytest.mark.parametrize("latencies", [[132, 5], [5, 132]])
def test_compare_symbols_prefers_smallest_latency_on_a_tie(latencies):
    sent = to_symbols(prbs7(800))
    received = received_after(sent, 5, 400)
    assert measure.compare_symbols(sent, received, 200, latencies) == measure.Comparison(0, 400, 5)


def test_compare_symbols_skips_latencies_out_of_range():
    sent = to_symbols(prbs7(800))
    received = received_after(sent, 5, 400)
    assert measure.compare_symbols(sent, received, 300, [-1, 150, 5]).latency == 5
    with pytest.raises(ValueError):
        measure.compare_symbols(sent, received, 300, [-1, 150])


@pytest.mark.parametrize("sent, received, count", [
    ([0, 1, 2, 3], [0, 1, 2, 3], 0),
    ([0, 1, 2, 3], [0, 1, 2, 3], 5),
    ([0, 1, 4, 3], [0, 1, 2, 3], 2),
    ([0, 1, 2, 3], [0, -1, 2, 3], 2),
    ([0, 1, 2, 3], [0, np.nan, 2, 3], 2),
    ([], [0, 1], 1),
])
def test_compare_symbols_refuses_garbled_input(sent, received, count):
    with pytest.raises(ValueError):
        measure.compare_symbols(sent, received, count, [0])


# eye

def test_eye_even_levels():
    t, v = pam4(EVEN)
    found = measure.eye(t, v, UI, SYMBOLS, ORIGIN, window())
    # By hand: the outer eyes open for 0.777 UI and the middle one for 0.84 UI.
    assert found.heights == pytest.approx([0.1, 0.1, 0.1], abs=1e-4)
    assert found.thresholds == pytest.approx([0.05, 0.15, 0.25], abs=1e-4)
    assert found.widths == pytest.approx([0.777, 0.84, 0.777], abs=0.004)
    assert found.worst_width == pytest.approx(0.777, abs=0.004)
    assert all(EDGE / 2 - 0.5e-12 <= phase <= UI - EDGE / 2 + 0.5e-12 for phase in found.best_phases)


@pytest.mark.parametrize("levels, worst", [((0.0, 0.1, 0.2, 0.25), 2), ((0.0, 0.05, 0.15, 0.25), 0)])
def test_eye_picks_the_smallest_eye(levels, worst):
    t, v = pam4(levels)
    found = measure.eye(t, v, UI, SYMBOLS, ORIGIN, window())
    gaps = np.diff(levels)
    widths = [expected_width(levels, k, (levels[k] + levels[k + 1]) / 2) for k in range(3)]
    assert found.heights == pytest.approx(gaps, abs=1e-4)
    assert found.widths == pytest.approx(widths, abs=0.004)
    assert found.worst_eye == worst
    assert found.worst_height == pytest.approx(gaps[worst], abs=1e-4)
    assert found.worst_width == pytest.approx(widths[worst], abs=0.004)


def test_eye_given_thresholds():
    t, v = pam4(EVEN)
    thresholds = [0.03, 0.15, 0.35]
    found = measure.eye(t, v, UI, SYMBOLS, ORIGIN, window(), thresholds=thresholds)
    assert found.thresholds == pytest.approx(thresholds)
    assert found.heights == pytest.approx([0.1, 0.1, 0.1], abs=1e-4)
    assert found.widths[0] == pytest.approx(expected_width(EVEN, 0, 0.03), abs=0.004)
    assert found.widths[1] == pytest.approx(0.84, abs=0.004)
    assert found.widths[2] == 0


def test_eye_open_across_the_end_of_the_ui():
    """Glitches close the eyes in mid-UI only. The outer eyes close for 31.67 to 48.33 ps (0.8 UI open)
    and the middle one for 35 to 45 ps (0.88 UI open), each run wrapping from the end of the UI to its start."""
    t, v = glitched(EVEN)
    found = measure.eye(t, v, UI, SYMBOLS, START, window(START))
    assert found.heights == pytest.approx([0.1, 0.1, 0.1], abs=1e-9)
    assert found.widths == pytest.approx([0.8, 0.88, 0.8], abs=0.004)
    assert all(not 30e-12 < phase < 50e-12 for phase in found.best_phases)


def test_eye_ignores_samples_outside_the_window():
    t, v = pam4(EVEN)
    start, stop = window()
    flat = np.where((t < start - 1e-12) | (t > stop + 1e-12), 0.15, v)
    clean = measure.eye(t, v, UI, SYMBOLS, ORIGIN, window())
    found = measure.eye(t, flat, UI, SYMBOLS, ORIGIN, window())
    assert found.heights == pytest.approx(clean.heights, abs=1e-12)
    assert found.widths == clean.widths


def test_eye_refuses_garbled_input():
    t, v = pam4(EVEN)
    arguments = dict(t=t, v=v, ui=UI, symbols=SYMBOLS, origin=ORIGIN, window=window())
    broken = [
        dict(v=np.where(np.arange(v.size) == 500, np.nan, v)),
        dict(v=v[:-1]),
        dict(t=t[::-1]),
        dict(ui=0.0),
        dict(ui=-UI),
        dict(symbols=np.where(SYMBOLS == 3, 2, SYMBOLS)),
        dict(symbols=np.where(SYMBOLS == 3, 4, SYMBOLS)),
        dict(symbols=[]),
        dict(window=(START * 0.1, START * 0.5)),
        dict(window=(ORIGIN + 10 * UI, ORIGIN + 10 * UI)),
        dict(window=(ORIGIN, t[-1] + UI)),
        dict(thresholds=[0.05, 0.15]),
    ]
    for change in broken:
        with pytest.raises(ValueError):
            measure.eye(**(arguments | change))


# find_origin

@pytest.mark.parametrize("planted", [1, 6])
def test_find_origin_finds_planted_latency(planted):
    reference = 0.1e-9
    origin = reference + planted * UI
    t, v = pam4(EVEN, start=origin - EDGE / 2)
    found = measure.find_origin(t, v, UI, SYMBOLS, window(origin), reference, range(8))
    assert found.latency == planted
    assert found.origin == pytest.approx(origin)
    assert found.eye.worst_height == pytest.approx(0.1, abs=1e-4)
    assert found.eye.worst_width == pytest.approx(0.777, abs=0.004)


def test_find_origin_skips_latency_without_samples():
    t, v = pam4(EVEN)
    assert measure.find_origin(t, v, UI, SYMBOLS, window(), ORIGIN, [5000, 0]).latency == 0
    with pytest.raises(ValueError):
        measure.find_origin(t, v, UI, SYMBOLS, window(), ORIGIN, [5000])
    with pytest.raises(ValueError):
        measure.find_origin(t, v, UI, SYMBOLS, window(), ORIGIN, [])


# Power

def test_average_power_sums_and_averages():
    t = np.array([0.0, 0.3, 0.35, 1.0, 1.7, 2.0]) * 1e-9
    ramp = 1e-3 * t / 1e-9
    flat = np.full(t.size, 0.5e-3)
    assert measure.average_power(t, [ramp, flat], (0.1e-9, 1.5e-9)) == pytest.approx(0.8e-3 + 0.5e-3)
    assert measure.average_power(t, ramp, (0.0, 2e-9)) == pytest.approx(1e-3)


def test_average_power_of_a_pulse():
    t = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 4.0]) * 1e-9
    pulse = np.array([0.0, 0.0, 10e-3, 10e-3, 0.0, 0.0])
    assert measure.average_power(t, [pulse], (0.0, 4e-9)) == pytest.approx(5e-3)


ENERGY_PJ = 0.1  # 2 mW of supply and 0.4 mW of clock at 24 Gb/s


def energy_matches(joules):
    """In pJ, since an absolute tolerance in joules would swallow the whole figure."""
    return joules * 1e12 == pytest.approx(ENERGY_PJ, rel=1e-9)


def test_energy_per_bit():
    t = np.linspace(0, 2e-9, 11)
    ramp = 0.4e-3 * (1 + np.sin(2 * np.pi * t / 1e-9))
    assert energy_matches(measure.energy_per_bit(t, [np.full(11, 2e-3), ramp], (0.5e-9, 1.5e-9), 24e9))


@pytest.mark.parametrize("wrong", [2 * ENERGY_PJ * 1e-12, 0.5 * ENERGY_PJ * 1e-12, 0.0, -ENERGY_PJ * 1e-12])
def test_energy_comparison_rejects(wrong):
    assert not energy_matches(wrong)


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_energy_per_bit_refuses_power_a_pin_cannot_draw(scale):
    t = np.linspace(0, 2e-9, 11)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, [scale * np.full(11, 1e-3)], (0.5e-9, 1.5e-9), 24e9)


@pytest.mark.parametrize("powers, span, rate", [
    ([np.ones(5)], (-1.0, 2.0), 1.0),
    ([np.ones(5)], (1.0, 5.0), 1.0),
    ([np.ones(5)], (2.0, 1.0), 1.0),
    ([np.ones(4)], (1.0, 2.0), 1.0),
    ([np.array([1, 1, np.nan, 1, 1])], (1.0, 2.0), 1.0),
    ([], (1.0, 2.0), 1.0),
    ([np.ones(5)], (1.0, 2.0), 0.0),
])
def test_power_refuses_garbled_input(powers, span, rate):
    with pytest.raises(ValueError):
        measure.energy_per_bit(np.arange(5.0), powers, span, rate)


# output_resistance

SWEEP = np.linspace(0, 0.7, 141)


def test_output_resistance_of_a_thevenin_source():
    assert measure.output_resistance(SWEEP, (0.35 - SWEEP) / 50, 0.35, 0.05) == pytest.approx(50, abs=0.5)
    assert measure.output_resistance(SWEEP, (SWEEP - 0.35) / 50, 0.35, 0.05) == pytest.approx(-50, abs=0.5)


def test_output_resistance_is_local():
    """di/dv = -0.02 + 0.1 (v - 0.35): 25 ohm at 0.15 V and 100 ohm at 0.45 V."""
    current = (0.35 - SWEEP) / 50 + 0.05 * (SWEEP - 0.35) ** 2
    assert measure.output_resistance(SWEEP, current, 0.15, 0.0225) == pytest.approx(25, rel=1e-6)
    assert measure.output_resistance(SWEEP, current, 0.45, 0.0225) == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("v, i_out, at, span", [
    (SWEEP, (0.35 - SWEEP) / 50, 0.3525, 0.003),
    (SWEEP, (0.35 - SWEEP) / 50, 0.9, 0.05),
    (SWEEP, (0.35 - SWEEP[:-1]) / 50, 0.35, 0.05),
    (SWEEP, np.where(SWEEP > 0.3, np.nan, 0.0), 0.35, 0.05),
    (SWEEP, (0.35 - SWEEP) / 50, 0.35, 0.0),
    ([], [], 0.35, 0.05),
])
def test_output_resistance_refuses_garbled_input(v, i_out, at, span):
    with pytest.raises(ValueError):
        measure.output_resistance(v, i_out, at, span)


# rlm

@pytest.mark.parametrize("levels, ratio", [
    ([0.0, 0.1, 0.2, 0.3], 1.0),
    ([0.0, 0.1, 0.2, 0.27], 0.07 / 0.09),
    ([0.0, 0.07, 0.17, 0.27], 0.07 / 0.09),
    ([0.0, 0.2, 0.1, 0.3], -1.0),
    ([0.3, 0.2, 0.1, 0.0], -1.0),
])
def test_rlm(levels, ratio):
    assert measure.rlm(levels) == pytest.approx(ratio)


def test_rlm_of_a_stuck_driver_fails():
    assert measure.rlm([0.2, 0.2, 0.2, 0.2]) < 0


@pytest.mark.parametrize("levels", [[0.0, 0.1, 0.2], [0.0, 0.1, 0.2, 0.3, 0.4], [0.0, np.nan, 0.2, 0.3], []])
def test_rlm_refuses_garbled_input(levels):
    with pytest.raises(ValueError):
        measure.rlm(levels)


# delay_steps

@pytest.mark.parametrize("delays, largest, total, monotonic", [
    ([10.0, 12.0, 15.0, 16.0], 3.0, 6.0, True),
    ([10.0, 13.0, 15.0, 16.0], 3.0, 6.0, True),
    ([10.0, 12.0, 11.5, 16.0], 4.5, 6.0, False),
    ([10.0, 14.5, 14.0, 16.0], 4.5, 6.0, False),
    ([10.0, 12.0, 12.0, 14.0], 2.0, 4.0, False),
    ([10.0, 12.0, 7.0, 9.0], 5.0, -1.0, False),
])
def test_delay_steps(delays, largest, total, monotonic):
    found = measure.delay_steps(delays)
    assert found == pytest.approx((largest, total, monotonic))
    assert found.monotonic is monotonic


@pytest.mark.parametrize("delays", [[10.0], [], [10.0, np.nan, 12.0]])
def test_delay_steps_refuses_garbled_input(delays):
    with pytest.raises(ValueError):
        measure.delay_steps(delays)


# count_slips

FAST = np.arange(64) / 6e9


def test_count_slips_clean_divider():
    slow = FAST[::4] + 10e-12
    assert measure.count_slips(FAST, slow, 4) == 0
    assert measure.count_slips(FAST, slow, 2) == len(slow) - 1


def test_count_slips_planted():
    late = FAST[::4] + 10e-12
    late[5] += 1 / 6e9
    assert measure.count_slips(FAST, late, 4) == 2
    missing = np.delete(FAST[::4] + 10e-12, 9)
    assert measure.count_slips(FAST, missing, 4) == 1


def test_count_slips_edge_on_edge():
    """A fast edge that coincides with a slow edge opens the slow period."""
    assert measure.count_slips([0.0, 1.0, 1.5, 3.0], [1.0, 2.5], 2) == 0
    assert measure.count_slips([0.0, 1.0, 1.5, 3.0], [0.5, 1.5], 1) == 0


@pytest.mark.parametrize("fast, slow, ratio", [
    (FAST, FAST[:1], 4),
    ([], FAST[::4], 4),
    (FAST, FAST[::4], 0),
    (FAST, np.where(np.arange(16) == 3, np.nan, FAST[::4]), 4),
    (FAST[::-1], FAST[::4], 4),
])
def test_count_slips_refuses_garbled_input(fast, slow, ratio):
    with pytest.raises(ValueError):
        measure.count_slips(fast, slow, ratio)
