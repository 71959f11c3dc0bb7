"""The strobe walk's figures from synthetic clocks: delay per code, slicer-clock edges and divider slips."""

import numpy as np
import pytest

from breakoutdq import blocks, measure
from breakoutdq.lane import UI

PERIOD = 2 * UI
VDD = 0.7
RAMP = 12e-12
STEP = 0.5e-12
FIRST = 100e-12
START = FIRST + 8 * PERIOD
DWELL, SETTLE = 4, 3
KICK = 6e-12  # extra delay of the first edge after a change, as the varactor kick gives
DUTY = 1.1e-12


def clock(t, rises, falls):
    """A clock from its rise and fall times, each a linear ramp of RAMP centred on its time."""
    changes = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    points, last = [(0.0, 0.0)], 0.0
    for time, value in changes:
        points += [(time - RAMP / 2, last), (time + RAMP / 2, value)]
        last = value
    times, values = zip(*points)
    return np.interp(t, times, values)


def schedule(codes):
    changes, moment = [], START
    for _ in range(codes):
        changes.append(moment - 0.1 * PERIOD)
        moment += DWELL * PERIOD
    return np.array(changes), moment + 2 * PERIOD


def walk(delays, kick=0.0, duty=DUTY):
    """ck_in and a ck_out that takes each code 1.5 periods after its change, with kick on the first edge at the
    new code. Code c has its ck_out high for half a period plus duty * (-1)**c."""
    changes, stop = schedule(len(delays))
    t = np.arange(0, stop, STEP)
    ins = FIRST + PERIOD * np.arange(int((stop - FIRST) / PERIOD))
    rises, falls, previous = [], [], None
    for edge in ins:
        active = np.flatnonzero(changes + 1.5 * PERIOD < edge)
        code = int(active[-1]) if active.size else 0
        delay = delays[code] + (kick if active.size and code != previous else 0.0)
        previous = code if active.size else None
        rises.append(edge + delay)
        falls.append(edge + delay + PERIOD / 2 + duty * (-1) ** code)
    return t, clock(t, ins, ins + PERIOD / 2), clock(t, rises, falls), changes


RISING = 145e-12 + 2.2e-12 * np.arange(16)
LATE_JUMP = RISING + 1.4e-12 * (np.arange(16) >= 11)  # largest step 10 to 11, and past one period from code 11
EARLY_JUMP = RISING + 1.4e-12 * (np.arange(16) >= 3)  # largest step 2 to 3


@pytest.mark.parametrize("delays, largest", [(LATE_JUMP, 10), (EARLY_JUMP, 2)], ids=["late jump", "early jump"])
def test_delays_are_the_rising_edges_of_each_code(delays, largest):
    """ck_out's falling edge sits half a period plus 1.1 ps, alternately early and late, from its rising edge,
    so a delay read on it is off by 83 ps and its steps by 2.2 ps."""
    assert delays[-1] > PERIOD > delays[0]
    t, ck_in, ck_out, changes = walk(delays)
    found = blocks.strobe_delays(t, ck_in, ck_out, changes, PERIOD, DWELL, SETTLE)
    assert found == pytest.approx(delays, abs=0.02e-12)

    steps = measure.delay_steps(found)
    assert int(np.argmax(np.diff(found))) == largest
    assert steps.largest_step == pytest.approx(3.6e-12, abs=0.03e-12)
    assert steps.range == pytest.approx(delays[-1] - delays[0], abs=0.03e-12)
    assert steps.monotonic


def test_delays_skip_the_kick_after_a_change():
    """Read from the third period, the kicked edge would add half of its 6 ps to every code."""
    delays = LATE_JUMP - 40e-12
    t, ck_in, ck_out, changes = walk(delays, kick=KICK)
    assert blocks.strobe_delays(t, ck_in, ck_out, changes, PERIOD, DWELL, SETTLE) == pytest.approx(delays, abs=0.02e-12)
    kicked = blocks.strobe_delays(t, ck_in, ck_out, changes, PERIOD, DWELL, SETTLE - 1)
    assert kicked == pytest.approx(delays + KICK / 2, abs=0.02e-12)


def test_delays_of_a_falling_line():
    falling = RISING[::-1] - 40e-12 - 1.4e-12 * (np.arange(16) >= 5)
    t, ck_in, ck_out, changes = walk(falling)
    found = blocks.strobe_delays(t, ck_in, ck_out, changes, PERIOD, DWELL, SETTLE)
    assert found == pytest.approx(falling, abs=0.02e-12)
    steps = measure.delay_steps(found)
    assert steps.range == pytest.approx(falling[-1] - falling[0], abs=0.03e-12) and steps.range < 0
    assert not steps.monotonic


def garbled(name):
    t, ck_in, ck_out, changes = walk(LATE_JUMP)
    if name == "NaN in ck_out":
        ck_out = ck_out.copy()
        ck_out[5000] = np.nan
    elif name == "NaN in ck_in":
        ck_in = ck_in.copy()
        ck_in[5000] = np.nan
    elif name == "missing ck_out":
        ck_out = None
    elif name == "one point":
        t, ck_in, ck_out = t[:1], ck_in[:1], ck_out[:1]
    elif name == "ck_out never rises":
        ck_out = np.zeros_like(ck_out)
    elif name == "ck_out stuck high":
        ck_out = np.full_like(ck_out, VDD)
    elif name == "cut inside the last dwell":
        keep = t < changes[-1] + 2 * PERIOD
        t, ck_in, ck_out = t[keep], ck_in[keep], ck_out[keep]
    elif name == "no changes":
        changes = []
    elif name == "changes out of order":
        changes = changes[::-1]
    elif name == "t shorter than ck_out":
        t = t[:-1]
    return t, ck_in, ck_out, changes


@pytest.mark.parametrize("name", ["NaN in ck_out", "NaN in ck_in", "missing ck_out", "one point", "ck_out never rises",
                                  "ck_out stuck high", "cut inside the last dwell", "no changes",
                                  "changes out of order", "t shorter than ck_out"])
def test_delays_refuse_garbled_input(name):
    t, ck_in, ck_out, changes = garbled(name)
    with pytest.raises(ValueError):
        blocks.strobe_delays(t, ck_in, ck_out, changes, PERIOD, DWELL, SETTLE)


def test_delays_refuse_a_dwell_shorter_than_the_settling():
    t, ck_in, ck_out, changes = walk(LATE_JUMP)
    with pytest.raises(ValueError):
        blocks.strobe_delays(t, ck_in, ck_out, changes, PERIOD, SETTLE, DWELL)


# Slicer clocks and dividers over the walk

DELAY = 150e-12
BUFFER = 20e-12
EDGES = 60


def clocks(lost=None, extra=None, slip=None):
    """ck_in, ck_s and ckb_s a fixed delay behind it, and each divider a quarter of its clock (divider 0 on
    ckb_s, divider 1 on ck_s). lost and extra name a clock and an edge number; slip names a divider whose
    period from that edge number holds five fast edges."""
    stop = FIRST + (EDGES + 2) * PERIOD
    t = np.arange(0, stop, STEP)
    ins = FIRST + PERIOD * np.arange(EDGES)
    rises = {"ck_s": ins + DELAY, "ckb_s": ins + DELAY + PERIOD / 2}
    waves = {}
    for name, edges in rises.items():
        falls = edges + PERIOD / 2
        if lost and lost[0] == name:
            edges, falls = np.delete(edges, lost[1]), np.delete(falls, lost[1])
        if extra and extra[0] == name:
            glitch = edges[extra[1]] + 0.25 * PERIOD
            edges, falls = np.sort(np.append(edges, glitch)), np.sort(np.append(falls, glitch + 0.1 * PERIOD))
            falls[extra[1]] = edges[extra[1]] + 0.15 * PERIOD
        waves[name] = clock(t, edges, falls)
    for divider, fast in ((0, "ckb_s"), (1, "ck_s")):
        edges = rises[fast]
        picked = list(range(0, EDGES, 4))
        if slip and slip[0] == divider:
            picked = [index for index in picked if index < slip[1]]
            picked += list(range(picked[-1] + 5, EDGES, 4))
        slow = edges[picked] + BUFFER
        waves[f"ck1p5_{divider}"] = clock(t, slow, slow + 2 * PERIOD)
    start, stop_walk = FIRST + 2.5 * PERIOD, FIRST + (EDGES - 0.5) * PERIOD
    return t, clock(t, ins, ins + PERIOD / 2), waves, start, stop_walk


def walked(**faults):
    t, ck_in, waves, start, stop = clocks(**faults)
    return blocks.walk_clocks(t, ck_in, waves["ck_s"], waves["ckb_s"], waves["ck1p5_0"], waves["ck1p5_1"], start, stop, PERIOD)


def test_clean_walk():
    """57 input edges fall inside the walk, so each slicer clock must rise 57 times."""
    assert walked() == (2 * 57, 0, 0, 0)


@pytest.mark.parametrize("name", ["ck_s", "ckb_s"])
def test_walk_counts_a_lost_edge_on_either_clock(name):
    found = walked(lost=(name, 30))
    assert (found.lost, found.extra) == (1, 0)
    assert found.edges == 2 * 57 - 1


@pytest.mark.parametrize("name", ["ck_s", "ckb_s"])
def test_walk_counts_an_extra_edge_on_either_clock(name):
    found = walked(extra=(name, 30))
    assert (found.lost, found.extra) == (0, 1)


@pytest.mark.parametrize("divider", [0, 1])
def test_walk_counts_a_slip_of_either_divider(divider):
    found = walked(slip=(divider, 21))
    assert (found.lost, found.extra) == (0, 0)
    assert found.slips == 1


@pytest.mark.parametrize("name", ["NaN", "missing", "flat", "one point", "no input edge"])
def test_walk_refuses_garbled_input(name):
    t, ck_in, waves, start, stop = clocks()
    if name == "NaN":
        waves["ckb_s"] = waves["ckb_s"].copy()
        waves["ckb_s"][3000] = np.nan
    elif name == "missing":
        waves["ck1p5_1"] = None
    elif name == "flat":
        waves["ck_s"] = np.zeros_like(t)
    elif name == "one point":
        t, ck_in = t[:1], ck_in[:1]
        waves = {key: value[:1] for key, value in waves.items()}
    elif name == "no input edge":
        start, stop = t[-1] + PERIOD, t[-1] + 3 * PERIOD
    with pytest.raises(ValueError):
        blocks.walk_clocks(t, ck_in, waves["ck_s"], waves["ckb_s"], waves["ck1p5_0"], waves["ck1p5_1"], start, stop, PERIOD)
