"""What zq_block computes from its bench's output, on made-up waveforms and leg currents."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from breakoutdq import zq_block
from breakoutdq.model import Model
from breakoutdq.zq_block import BITS, PERIOD, WEIGHTS, BenchError

VDD = 0.7
PARAMS = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"


def ideal_legs(unit_up=1 / 2000, unit_down=1 / 2000, leak=0.0):
    """Each leg a resistor of 2 kOhm over its weight to its rail, and an off leg a fixed leak."""
    volts = np.linspace(0, VDD, 141)
    weights = np.array(WEIGHTS)[:, None]
    up_off = np.full((BITS, len(volts)), leak)
    return zq_block.Legs(volts, weights * unit_up * (VDD - volts), up_off, weights * unit_down * volts, 0.5 * up_off)


# leg tables

def test_pull_up_of_fifty_ohm_into_r_zq_sits_at_half_vdd():
    legs = ideal_legs()
    # code 160 is 40 unit legs, 50 ohm
    assert legs.node(160, 0, zq_block.R_ZQ) == pytest.approx(VDD / 2, abs=1e-4)
    # 100 ohm up against 50 ohm down on the unloaded node: a third of vdd
    assert legs.node(80, 160) == pytest.approx(VDD / 3, abs=1e-4)


def test_fractional_bits_are_a_quarter_and_a_half():
    legs = ideal_legs()
    unit = legs.current("up", 4, np.array([0.0]))[0]
    assert legs.current("up", 1, np.array([0.0]))[0] == pytest.approx(unit / 4)
    assert legs.current("up", 2, np.array([0.0]))[0] == pytest.approx(unit / 2)
    assert legs.current("up", 255, np.array([0.0]))[0] == pytest.approx(63.75 * unit)


def test_leg_tables_take_each_side_from_its_own_copy_with_the_right_sign():
    volts = np.linspace(0, VDD, 5)
    data = {"x": volts}
    for bit in range(BITS):
        for replica in ("a", "b"):
            data[zq_block.resistor("up", replica, "up", bit)] = 1e-3 * WEIGHTS[bit] * np.ones(5)
            data[zq_block.resistor("up", replica, "down", bit)] = -2e-9 * np.ones(5)
            data[zq_block.resistor("down", replica, "up", bit)] = 3e-9 * np.ones(5)
            data[zq_block.resistor("down", replica, "down", bit)] = -4e-3 * WEIGHTS[bit] * np.ones(5)
    legs = zq_block.leg_tables(data, "a")
    assert legs.up_on[7, 0] == pytest.approx(32e-3)
    assert legs.down_on[0, 0] == pytest.approx(1e-3)
    assert legs.up_off[3, 0] == pytest.approx(3e-9)
    assert legs.down_off[3, 0] == pytest.approx(2e-9)


@pytest.mark.parametrize("change", ["short", "nan", "falling"])
def test_legs_refuse_garbled_tables(change):
    legs = ideal_legs()
    volts, up_on = legs.volts, legs.up_on
    if change == "short":
        up_on = up_on[:6]
    elif change == "nan":
        up_on = up_on.copy()
        up_on[2, 7] = np.nan
    else:
        volts = volts[::-1]
    with pytest.raises(BenchError):
        zq_block.Legs(volts, up_on, legs.up_off, legs.down_on, legs.down_off)


def test_weight_ratios_of_ideal_legs_are_exact_and_catch_a_wrong_leg():
    legs = ideal_legs()
    grid = np.array([VDD / 6, VDD / 3, VDD / 2])
    assert max(max(worst) for worst in zq_block.weight_ratios(legs, grid).values()) < 1e-9
    legs.down_on[1] *= 2
    ratios = zq_block.weight_ratios(legs, grid)
    assert ratios["down"][1] == pytest.approx(1.0)
    assert max(ratios["up"]) < 1e-9


def test_rest_voltage_where_the_leaks_balance():
    volts = np.linspace(0, VDD, 141)
    up_off = np.tile(1e-9 * (VDD - volts), (BITS, 1))
    down_off = np.tile(3e-9 * volts, (BITS, 1))
    legs = zq_block.Legs(volts, up_off, up_off, down_off, down_off)
    assert zq_block.rest_voltage(legs) == pytest.approx(VDD / 4, abs=1e-6)
    legs = zq_block.Legs(volts, 3 * up_off, 3 * up_off, down_off / 3, down_off / 3)
    assert zq_block.rest_voltage(legs) == pytest.approx(3 * VDD / 4, abs=1e-6)


# crossings

def test_crossing_rising_and_falling():
    volts = np.linspace(0, 0.51, 256)
    code, step = zq_block.crossing(volts, 0.351)
    assert code == 176 and step == pytest.approx(0.002)
    code, step = zq_block.crossing(volts[::-1], 0.349, rising=False)
    assert code == 81 and step == pytest.approx(0.002)


@pytest.mark.parametrize("volts, target", [
    (np.linspace(0, 0.2, 256), 0.35),
    (np.linspace(0.4, 0.7, 256), 0.35),
    (np.array([0.1, np.nan, 0.5]), 0.35),
    (np.array([0.1]), 0.35),
])
def test_crossing_refuses_a_node_that_never_crosses_or_garbled_input(volts, target):
    with pytest.raises(BenchError):
        zq_block.crossing(volts, target)


# comparator

def transfer(offsets, step, sign):
    references = [VDD / 6, VDD / 3, VDD / 2]
    thresholds = {(tap, trim): references[tap] + offsets[tap] + sign * step * trim for tap in range(3) for trim in zq_block.TRIMS}
    return thresholds, references


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_transfer_gives_offsets_step_and_sign(sign):
    thresholds, references = transfer([3e-3, -2e-3, 5e-3], 1.6e-3, sign)
    offsets, steps, found = zq_block.trim_transfer(thresholds, references)
    assert offsets == pytest.approx([3e-3, -2e-3, 5e-3])
    assert steps == pytest.approx([1.6e-3] * 3)
    assert found == sign


def test_trim_transfer_refuses_a_dead_trim_or_a_missing_threshold():
    thresholds, references = transfer([0, 0, 0], 0.0, 1)
    with pytest.raises(BenchError):
        zq_block.trim_transfer(thresholds, references)
    thresholds, references = transfer([0, 0, 0], 1.6e-3, -1)
    del thresholds[(2, -31)]
    with pytest.raises(BenchError):
        zq_block.trim_transfer(thresholds, references)


def comparator_waves(delays, values, step=1e-12):
    """A clock rising at FIRST + n PERIOD and an output that moves to values[n] delays[n] after that edge."""
    times = np.arange(0, zq_block.FIRST + len(values) * PERIOD, step)
    phase = np.mod(times - zq_block.FIRST, PERIOD)
    clock = np.where((times >= zq_block.FIRST) & (phase < PERIOD / 2), VDD, 0.0)
    output = np.zeros_like(times)
    for cycle, (delay, value) in enumerate(zip(delays, values)):
        output[times >= zq_block.FIRST + cycle * PERIOD + delay] = value * VDD
    return times, clock, output


def test_decisions_read_each_bit_and_time_each_edge():
    times, clock, output = comparator_waves([20e-12, 30e-12, 45e-12, 25e-12], [1, 0, 1, 1])
    results = zq_block.decisions(times, clock, output, 4, VDD)
    assert [value for value, _ in results] == [1, 0, 1, 1]
    assert results[1][1] == pytest.approx(30e-12, abs=2e-12)
    assert results[2][1] == pytest.approx(45e-12, abs=2e-12)
    assert results[3][1] is None


def test_decisions_refuse_a_missing_clock():
    times, clock, output = comparator_waves([20e-12] * 3, [1, 0, 1])
    with pytest.raises(BenchError):
        zq_block.decisions(times, clock, output, 5, VDD)


def test_staircase_turns_on_the_way_up_and_down():
    assert zq_block.staircase([0, 0, 1, 1, 1, 1, 1, 1, 0, 0], 5) == (2, 2)
    # hysteresis of one step: ones from level 3 going up, still one at level 1 coming down
    assert zq_block.staircase([0, 0, 0, 1, 1, 1, 1, 1, 1, 0], 5) == (3, 1)


@pytest.mark.parametrize("values", [
    [0, 1, 0, 1, 1, 1, 1, 0, 0, 0],
    [0, 0, 0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1, 1, 1, 1, 1, 1],
    [0, 0, 1, 1, 1, 1, 1, 0],
])
def test_staircase_refuses_a_comparator_that_does_not_turn_once(values):
    with pytest.raises(BenchError):
        zq_block.staircase(values, 5)


# open pad

@pytest.mark.parametrize("start, rest", [(0.7, 0.64), (0.7, 0.0), (0.1, 0.5)])
def test_decay_constant_of_an_exponential(start, rest):
    tau = 20e-9
    times = np.linspace(0, 100e-9, 2001) + 3e-9
    volts = rest + (start - rest) * np.exp(-(times - times[0]) / tau)
    assert zq_block.decay_constant(times, volts, rest) == pytest.approx(tau, rel=1e-3)


def test_decay_constant_refuses_a_node_that_holds_or_garbled_input():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        zq_block.decay_constant(times, np.full(11, 0.7), 0.3)
    with pytest.raises(BenchError):
        zq_block.decay_constant(times, np.full(11, 0.3), 0.3)
    with pytest.raises(BenchError):
        zq_block.decay_constant(times, np.full(10, 0.7), 0.3)


# bisections

def echoed(label, key, found, low, high):
    return f"{label} {key} {found:.6g} {low:.6g} {high:.6g}"


def test_bisected_reads_each_key_and_refuses_an_end_of_its_bracket():
    text = "\n".join(["reference 0 0.116667", echoed("threshold", "0 0", 0.11802, 0.10917, 0.12417),
                      echoed("threshold", "2 -31", 0.41117, 0.38975, 0.43315), echoed("after", "-1", 0.23574, 0.23447, 0.23747)])
    assert zq_block.bisected(text, "threshold", 7) == pytest.approx({(0, 0): 0.11802, (2, -31): 0.41117})
    assert zq_block.bisected(text, "after", 5) == pytest.approx({(-1,): 0.23574})
    # seven halvings of 15 mV that always went down end 0.06 mV above the bracket's floor
    low = echoed("threshold", "1 0", 0.10917 + 0.015 / 256, 0.10917, 0.12417)
    high = echoed("threshold", "1 0", 0.12417 - 0.015 / 256, 0.10917, 0.12417)
    for text in (low, high):
        with pytest.raises(BenchError):
            zq_block.bisected(text, "threshold", 7)
    assert zq_block.bisected("threshold 0 0\nfailed", "threshold", 7) == {}


# parameters

def entry(offsets=(3e-3, -3e-3, 3e-3), rest=0.64):
    legs = ideal_legs(leak=1e-9)
    return zq_block.parameters(legs, 270e-15, 68e-15, rest, 20e-9, [0.1167, 0.2333, 0.35], list(offsets),
                               [1.5e-3, 1.6e-3, 1.7e-3], -1, 0.2e-3)


def test_parameters_follow_the_model_schema():
    model = entry()
    assert model["r_zq_ohm"] == 50
    for key in ("up_on", "up_off", "down_on", "down_off"):
        assert np.array(model[key]).shape == (BITS, len(model["volts"]))
    assert model["offsets_by_ref_v"] == pytest.approx([3e-3, -3e-3, 3e-3])
    assert "offset_by_ref_v" not in model
    assert model["offset_v"] == pytest.approx(1e-3)
    assert model["trim_step_v"] == pytest.approx(1.6e-3)
    assert model["trim_sign"] == -1 and isinstance(model["trim_sign"], int)
    assert model["refs_v"] == pytest.approx([0.1167, 0.2333, 0.35])
    assert model["open_rest_v"] == pytest.approx(0.64)
    assert model["open_leak_s"] == pytest.approx(20e-9)
    assert model["hysteresis_v"] == 0.0
    assert math.isclose(model["pad_cap_f"], 270e-15) and math.isclose(model["node_cap_f"], 68e-15)


@pytest.mark.parametrize("memory, hysteresis", [(-0.19e-3, 0.19e-3), (0.19e-3, 0.0), (0.0, 0.0)])
def test_hysteresis_is_the_memory_with_the_models_sign(memory, hysteresis):
    # memory is the threshold after a 1 less the one after a 0, and the model lowers the threshold after a 1
    model = zq_block.parameters(ideal_legs(), 270e-15, 68e-15, 0.64, 20e-9, [0.1167, 0.2333, 0.35], [0, 0, 0],
                                [1.6e-3] * 3, -1, memory)
    assert model["hysteresis_v"] == pytest.approx(hysteresis)


def with_entry(tmp_path, zq):
    params = json.loads(PARAMS.read_text())
    params["zq"] = zq | {"hysteresis_v": 0.0}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return Model(path)


def test_the_model_reads_each_taps_offset(tmp_path):
    # +3, -3 and +3 mV: on its own reference the comparator reads 0, 1, 0 at trim 0, where the mean of 1 mV
    # would read 0 at every tap
    with with_entry(tmp_path, entry()) as model:
        assert [model.zq_cal(tap, 0) for tap in range(3)] == [0, 1, 0]
        # trim +2 lowers the threshold by 3.2 mV
        assert [model.zq_cal(tap, 2) for tap in range(3)] == [1, 1, 1]


@pytest.mark.parametrize("rest, expected", [(0.64, [1, 1, 1]), (0.0, [0, 0, 0])])
def test_the_model_lets_an_open_pad_decay_to_its_rest(tmp_path, rest, expected):
    with with_entry(tmp_path, entry(rest=rest)) as model:
        model.zq_set_fault(3)
        model.zq_compare(0, 255, 0, 0, 0, 0, 0)
        model.zq_compare(0, 0, 0, 0, 0, 0, 0)
        model.advance(10 * 20e-9)
        assert [model.zq_compare(0, 0, 0, 0, 0, tap, 0) for tap in range(3)] == expected


def test_code_and_trim_bits():
    assert zq_block.code_bits("pu_a", 161) == {f"pu_a{bit}": (161 >> bit) & 1 for bit in range(BITS)}
    assert zq_block.trim_bits(-5) == {"t0": 1, "t1": 0, "t2": 1, "t3": 0, "t4": 0, "t5": 1}
    assert zq_block.trim_bits(31) == {"t0": 1, "t1": 1, "t2": 1, "t3": 1, "t4": 1, "t5": 0}
    assert zq_block.ref_bits(2) == {"ref_sel0": 0, "ref_sel1": 1}
