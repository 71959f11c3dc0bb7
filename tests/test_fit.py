import math
import types

import numpy as np
import pytest

from breakoutdq import fit, zq_block

UI = 1 / 12e9
LEVELS = [0.0, 0.1, 0.2, 0.3]
HOLD = 10 * UI
DELAY = 30e-12
TAU = 8e-12


def walk_waveform(walk=fit.WALK, levels=LEVELS, delay=DELAY, tau=TAU, step=0.5e-12):
    """Each level change begins delay after its edge and settles exponentially with tau."""
    edges = [(n + 1) * HOLD for n in range(len(walk) - 1)]
    t = np.arange(0, len(walk) * HOLD, step)
    v = np.full_like(t, levels[walk[0]])
    for edge, (a, b) in zip(edges, zip(walk[:-1], walk[1:])):
        moving = t >= edge + delay
        v[moving] += (levels[b] - levels[a]) * (1 - np.exp(-(t[moving] - edge - delay) / tau))
    return t, v, edges


def test_the_walk_holds_every_level_change_once():
    pairs = fit.transitions(fit.WALK)
    assert sorted(pairs) == [(a, b) for a in range(4) for b in range(4) if a != b]


def test_a_walk_that_misses_a_change_or_repeats_a_level_fails():
    with pytest.raises(ValueError):
        fit.transitions([0, 1, 2, 3, 0])
    with pytest.raises(ValueError):
        fit.transitions(fit.WALK[:6] + [fit.WALK[5]] + fit.WALK[6:])


def test_settled_levels_are_the_held_levels():
    t, v, edges = walk_waveform()
    levels = fit.settled_levels(t, v, edges, fit.WALK, 2 * UI)
    assert levels == pytest.approx(LEVELS, abs=1e-6)


def test_settled_levels_keep_their_order_when_unequal():
    uneven = [0.02, 0.09, 0.23, 0.31]
    t, v, edges = walk_waveform(levels=uneven)
    assert fit.settled_levels(t, v, edges, fit.WALK, 2 * UI) == pytest.approx(uneven, abs=1e-6)


def test_boundary_delay_is_the_mean_time_to_the_middle_of_the_levels():
    t, v, edges = walk_waveform()
    # an exponential reaches half way after tau * ln 2
    assert fit.boundary_delay(t, v, edges, fit.WALK, LEVELS) == pytest.approx(DELAY + TAU * math.log(2), abs=0.3e-12)


def test_boundary_delay_fails_when_a_step_never_crosses():
    t, v, edges = walk_waveform()
    with pytest.raises(ValueError):
        fit.boundary_delay(t, v, edges, fit.WALK, [0.0, 0.1, 0.2, 0.9])


def test_step_responses_start_at_level_a_and_end_at_level_b():
    t, v, edges = walk_waveform()
    steps = fit.step_responses(t, v, edges, fit.WALK, 8 * UI)
    for a, b in fit.transitions(fit.WALK):
        response = np.asarray(steps[a][b])
        assert response.size == round(8 * UI / fit.DT)
        assert response[0] == pytest.approx(LEVELS[a], abs=1e-9)
        assert response[-1] == pytest.approx(LEVELS[b], abs=1e-3)
        # the response leaves level a exactly DELAY after its edge
        assert np.argmax(np.abs(response - LEVELS[a]) > 1e-6) * fit.DT == pytest.approx(DELAY, abs=1.5e-12)
    assert steps[2][2] == []


def test_resample_outside_the_data_fails():
    t, v, _ = walk_waveform()
    with pytest.raises(ValueError):
        fit.resample(t, v, t[-1] - 5e-12, 100)


def test_split_finds_the_threshold_from_either_side():
    values = np.linspace(-0.01, 0.01, 21)
    decisions = (values > 0.0025).astype(int)
    assert fit.split(values, decisions) == pytest.approx(0.0025, abs=0.0005)
    assert fit.split(values[::-1], decisions[::-1]) == pytest.approx(0.0025, abs=0.0005)
    assert fit.split(values, 1 - decisions, rising=False) == pytest.approx(0.0025, abs=0.0005)


def test_split_takes_the_middle_of_a_dither():
    values = np.arange(10.0)
    decisions = np.array([0, 0, 0, 0, 1, 0, 1, 1, 1, 1])
    assert fit.split(values, decisions) == pytest.approx(4.5, abs=1.0)


def test_split_fails_when_the_decisions_never_turn():
    with pytest.raises(ValueError):
        fit.split(np.arange(5.0), np.ones(5, dtype=int))
    with pytest.raises(ValueError):
        fit.split([1.0], [0])


def test_zq_front_end_is_the_zq_blocks_entry_with_its_runs_costed(monkeypatch, tmp_path):
    legs = zq_block.Legs(np.linspace(0, 0.7, 3), *(np.ones((zq_block.BITS, 3)) for _ in range(4)))
    block = zq_block.FrontEnd({"offsets_by_ref_v": [1e-3, 2e-3, 3e-3], "open_rest_v": 0.64}, legs, {}, {})
    seen = {}

    def model_entry(run):
        seen["prefix"] = run.prefix
        run.cpu.update(legs=4.0, offsets=30.0)
        return block, legs

    monkeypatch.setattr(zq_block, "model_entry", model_entry)
    session = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7), folder=tmp_path)
    costs = fit.Costs()
    costs.seconds["zq_legs"] = 1.0
    assert fit.zq_front_end(session, costs) is block
    assert seen["prefix"] == "zq_"
    assert costs.seconds == {"zq_legs": 5.0, "zq_offsets": 30.0}


def test_reduce_arrival_puts_the_sample_within_a_ui_of_the_symbol():
    rx_delay, sample = 180e-12, 8e-12
    for edge in np.arange(0, 400e-12, 7e-12):
        found = fit.reduce_arrival(edge + 5e-9, 5e-9, rx_delay, sample)
        assert -UI <= found + sample - rx_delay < UI
        assert (found - edge) / (2 * UI) == pytest.approx(round((found - edge) / (2 * UI)), abs=1e-9)


def pam4_waveform(symbols, levels, origin, rise=20e-12, step=0.5e-12):
    """Levels joined by linear edges of rise that start at each symbol boundary."""
    t = np.arange(0, origin + (len(symbols) + 1) * UI, step)
    index = np.clip(np.floor((t - origin) / UI).astype(int), 0, len(symbols) - 1)
    moved = np.clip((t - origin - index * UI) / rise, 0, 1)
    previous = np.asarray(levels)[np.asarray(symbols)[np.maximum(index - 1, 0)]]
    current = np.asarray(levels)[np.asarray(symbols)[index]]
    return t, previous + (current - previous) * moved


def test_eye_centres_sit_between_the_edges():
    from breakoutdq.prbs import prbs7, to_symbols
    symbols = to_symbols(prbs7(2 * 200))
    origin = 0.2e-9
    t, v = pam4_waveform(symbols, LEVELS, origin)
    window = (origin + 10 * UI, origin + 190 * UI)
    thresholds = [0.05, 0.15, 0.25]
    centres = fit.eye_centres(t, v, UI, symbols, origin, window, thresholds)
    # the last edges to cross the middle threshold are 0 to 2 and 3 to 1, three quarters of the way through
    # their 20 ps, and the next edges start at UI: the middle eye is open from 15 to 83.3 ps
    assert centres[1] == pytest.approx((15e-12 + UI) / 2, abs=0.5e-12)
    # the outer thresholds sit a sixth of the way: the 0 to 3 edge crosses 0.05 after 3.3 ps and the 3 to 0 edge
    # after 16.7 ps, so eye 0 opens at 16.7 ps and closes at the 0 to 3 edges of the next UI
    assert centres[0] == pytest.approx((16.67e-12 + UI) / 2, abs=0.5e-12)


def test_eye_centres_fail_on_a_closed_eye():
    from breakoutdq.prbs import prbs7, to_symbols
    symbols = to_symbols(prbs7(2 * 200))
    origin = 0.2e-9
    t, v = pam4_waveform(symbols, [0.0, 0.1, 0.1, 0.3], origin)
    with pytest.raises(ValueError):
        fit.eye_centres(t, v, UI, symbols, origin, (origin + 10 * UI, origin + 190 * UI), [0.05, 0.1, 0.25])


def test_phase_error_folds_into_one_ui_with_its_sign():
    origin, centre = 1e-9, 40e-12
    assert fit.phase_error(origin + 5 * UI + 43e-12, origin, centre) == pytest.approx(3e-12)
    assert fit.phase_error(origin + 5 * UI + 37e-12, origin, centre) == pytest.approx(-3e-12)
    assert fit.phase_error(origin + 5 * UI + 43e-12 - UI, origin, centre) == pytest.approx(3e-12)


def test_sampling_line_gives_the_middle_and_the_spread():
    # turning instants 2, 6 and 10 ps at 90, 50 and 10 % of the step below the threshold
    delay, aperture = fit.sampling_line([0.9, 0.5, 0.1], [2e-12, 6e-12, 10e-12])
    assert delay == pytest.approx(6e-12)
    assert aperture == pytest.approx(8e-12)
    # unequal shares in either order give the same line
    delay, aperture = fit.sampling_line([0.3, 0.8], [8e-12, 3e-12])
    assert (delay, aperture) == pytest.approx((6e-12, 8e-12))


def test_sampling_line_fails_when_the_instants_run_backwards():
    with pytest.raises(ValueError):
        fit.sampling_line([0.9, 0.5, 0.1], [10e-12, 6e-12, 2e-12])


def test_offset_is_interpolated_between_references():
    slicer = fit.SlicerFit({0.1: 2e-3, 0.3: -2e-3}, 0.0, 1.7e-3, -1, 6e-12, 8e-12)
    assert slicer.offset_at(0.2) == pytest.approx(0.0, abs=1e-12)
    assert slicer.offset_at(0.15) == pytest.approx(1e-3)
    assert slicer.offset_at(0.05) == pytest.approx(2e-3)


def test_crossing_delay_of_a_stream():
    from breakoutdq.prbs import prbs7, to_symbols
    symbols = to_symbols(prbs7(2 * 100))
    origin, delay = 0.2e-9, 30e-12
    # linear edges of 20 ps cross the middle 10 ps after they start
    t, v = pam4_waveform(symbols, LEVELS, origin + delay)
    edges = [origin + n * UI for n in range(len(symbols))]
    assert fit.crossing_delay(t, v, edges, symbols, LEVELS, 35e-12) == pytest.approx(delay + 10e-12, abs=0.3e-12)
    # the same edges 5 ps later read 5 ps less
    later = [edge + 5e-12 for edge in edges]
    assert fit.crossing_delay(t, v, later, symbols, LEVELS, 35e-12) == pytest.approx(delay + 5e-12, abs=0.3e-12)
    with pytest.raises(ValueError):
        fit.crossing_delay(t, np.full_like(v, 0.15), edges, symbols, LEVELS, 35e-12)


# Board-like channel with a slow tail

TAIL_SCALE, TAIL_POWER = -0.2, 0.66
BOARD_LEVELS = [0.0, 0.116, 0.231, 0.348]


def board_step(tau):
    """Response to a step of 1 V: an edge DELAY late with TAU, then a tail that falls as a power of time."""
    tau = np.asarray(tau, dtype=float)
    late = np.clip(tau - DELAY, 0, None)
    response = (1 - np.exp(-late / TAU)) * (1 + TAIL_SCALE * (np.maximum(tau, UI) / UI) ** -TAIL_POWER)
    return np.where(tau > DELAY, response, 0.0)


def board_waveform(symbols, boundaries, t, levels=BOARD_LEVELS):
    """The channel's exact answer: level of the first symbol held forever before, every change added in full."""
    v = np.full_like(t, levels[symbols[0]])
    for n in range(1, len(symbols)):
        if symbols[n] != symbols[n - 1]:
            v += (levels[symbols[n]] - levels[symbols[n - 1]]) * board_step(t - boundaries[n])
    return v


def added_up(steps, levels, symbols, count):
    """Sum of the responses as the model forms it, from t = 0 at the boundary of symbol 0, one sample a DT."""
    t = np.arange(count) * fit.DT
    v = np.full(count, levels[symbols[0]])
    for n in range(1, len(symbols)):
        a, b = symbols[n - 1], symbols[n]
        if a == b:
            continue
        record = np.asarray(steps[a][b])
        tau = t - n * UI
        inside = (tau >= 0) & (tau < (record.size - 1) * fit.DT)
        v[inside] += np.interp(tau[inside], np.arange(record.size) * fit.DT, record) - levels[a]
        v[tau >= (record.size - 1) * fit.DT] += levels[b] - levels[a]
    return v


@pytest.fixture(scope="module")
def board_walk():
    hold = fit.HOLD * UI
    boundaries = [(n + 1) * hold for n in range(len(fit.WALK) - 1)]
    t = np.arange(0, len(fit.WALK) * hold, 1e-12)
    walk_boundaries = [-1.0] + boundaries
    return t, board_waveform(fit.WALK, walk_boundaries, t), boundaries


def test_tail_fit_finds_the_settled_levels_and_the_tail(board_walk):
    t, v, boundaries = board_walk
    tail = fit.fit_tail(t, v, boundaries, fit.WALK)
    assert tail.levels == pytest.approx(BOARD_LEVELS, abs=0.05e-3)
    assert tail.power == pytest.approx(TAIL_POWER, abs=0.011)
    assert tail.scale == pytest.approx(TAIL_SCALE, rel=0.03)
    # a level held for the whole walk is still off by the tail
    held = fit.settled_levels(t, v, boundaries, fit.WALK, 4 * UI)
    assert max(abs(found - level) for found, level in zip(held, BOARD_LEVELS)) > 1e-3


def test_tail_free_responses_add_up_to_a_prbs_stream(board_walk):
    from breakoutdq.prbs import prbs7, to_symbols
    t, v, boundaries = board_walk
    tail = fit.fit_tail(t, v, boundaries, fit.WALK)
    steps = fit.tail_free_responses(t, v, boundaries, fit.WALK, tail, fit.MEASURED * UI, fit.RESPONSE * UI)
    for a, b in fit.transitions(fit.WALK):
        assert len(steps[a][b]) == round(fit.RESPONSE * UI / fit.DT)
        assert steps[a][b][0] == pytest.approx(tail.levels[a], abs=0.05e-3)

    symbols = to_symbols(prbs7(2 * 100))
    count = round(len(symbols) * UI / fit.DT)
    exact = board_waveform(symbols, [n * UI for n in range(len(symbols))], np.arange(count) * fit.DT)
    model = added_up(steps, tail.levels, symbols, count)
    assert np.max(np.abs(model - exact)) < 1e-3


def test_raw_slices_of_the_walk_do_not_add_up(board_walk):
    """The walk's own slices carry the tails of the changes before them, which a PRBS stream adds up."""
    from breakoutdq.prbs import prbs7, to_symbols
    t, v, boundaries = board_walk
    levels = fit.settled_levels(t, v, boundaries, fit.WALK, 4 * UI)
    steps = fit.step_responses(t, v, boundaries, fit.WALK, fit.MEASURED * UI)
    symbols = to_symbols(prbs7(2 * 100))
    count = round(len(symbols) * UI / fit.DT)
    exact = board_waveform(symbols, [n * UI for n in range(len(symbols))], np.arange(count) * fit.DT)
    assert np.max(np.abs(added_up(steps, levels, symbols, count) - exact)) > 3e-3


def test_tail_fit_fails_on_a_walk_without_room_for_the_tail():
    t, v, edges = walk_waveform()
    with pytest.raises(ValueError):
        fit.fit_tail(t, v, edges, fit.WALK)
