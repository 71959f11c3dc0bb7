"""The calibration search and the node balance of the driver copy, on made-up leg currents."""

import numpy as np
import pytest

from breakoutdq import zq


def linear_legs(unit_up=1 / 2000, unit_down=1 / 2000, vdd=0.7):
    """Ideal legs: each bit a resistor of 2 kOhm / weight to its rail, nothing when off."""
    volts = np.linspace(0, vdd, 141)
    weights = np.array([2 ** bit for bit in range(6)])[:, None]
    up_on = weights * unit_up * (vdd - volts)
    down_on = weights * unit_down * volts
    zero = np.zeros_like(up_on)
    return zq.Legs(volts, up_on, zero, down_on, zero)


def test_node_is_the_divider_of_the_two_arrays():
    legs = linear_legs()
    # pull-up code 40 and pull-down 20 (quarter steps x4): 50 ohm against 100 ohm, so 2/3 of vdd
    assert legs.node(160, 80) == pytest.approx(0.7 * 2 / 3, abs=1e-4)
    # pull-up alone into 50 ohm at code 40 is 50 ohm: half of vdd
    assert legs.node(160, 0, load=50) == pytest.approx(0.35, abs=1e-4)


def test_extra_legs_are_a_quarter_and_a_half_of_the_unit_leg():
    legs = linear_legs()
    one = legs.current("up", 4, np.array([0.0]))[0]
    assert legs.current("up", 1, np.array([0.0]))[0] == pytest.approx(one / 4)
    assert legs.current("up", 2, np.array([0.0]))[0] == pytest.approx(one / 2)


def test_walk_stops_on_the_dither_nearest_the_reference_from_either_side():
    volts = np.linspace(0, 0.63, 64)
    assert zq.walk(volts, 0.357, 5) == 36
    assert zq.walk(volts, 0.357, 60) == 36
    falling = volts[::-1]
    assert zq.walk(falling, 0.357, 10) == 27


def test_walk_fails_at_a_rail():
    with pytest.raises(zq.CalibrationError):
        zq.walk(np.linspace(0, 0.2, 64), 0.35, 32)


def test_calibration_of_ideal_legs_gives_the_level_ratios():
    legs = linear_legs()
    result = zq.calibrate(legs, 0.7)
    # 50 ohm is code 40 on 2 kOhm unit legs; levels 1 and 2 take 1/3 and 2/3 of it
    assert result.pu == [0, 13, 27, 40]
    assert result.steps["ratio"]["pd"] == [40, 27, 13, 0]
    assert result.pd[0] == 40 and result.pd[3] == 0
    # the touch-up moves PD until the level into R_ZQ sits on k*vdd/6, within a pull-down step
    for k in (1, 2):
        level = legs.node(4 * result.pu[k], 4 * result.pd[k], zq.R_ZQ)
        assert level == pytest.approx(k * 0.7 / 6, abs=2e-3)


def test_node_pulled_to_a_rail_reads_the_rail():
    legs = linear_legs()
    assert legs.node(160, 0) == pytest.approx(0.7)
    assert legs.node(0, 160) == pytest.approx(0.0)
