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


# Pad levels and output resistance from the level sweep

SPAN = 4e-3
INJECTED = np.linspace(-SPAN / 50, SPAN / 50, 17)
OPEN = [0.02, 0.30, 0.55, 0.72]  # each driver's open-circuit voltage
ROUT = [48.7, 47.9, 50.8, 51.1]


def thevenin_sweep(rout=ROUT, injected=INJECTED):
    """Thevenin drivers into 50 ohm, with the swept current injected into each pad: pad voltages and the
    currents out of the drivers."""
    volts = [(v / r + injected) / (1 / r + 1 / 50) for v, r in zip(OPEN, rout)]
    currents = [(v - pad) / r for v, r, pad in zip(OPEN, rout, volts)]
    return volts, currents


def test_pad_levels_of_thevenin_drivers():
    """The level into 50 ohm alone is open * 50 / (rout + 50); the sweep's ends sit 2 mV either side of it."""
    volts, currents = thevenin_sweep()
    levels, rout = zq.pad_levels(INJECTED, volts, currents, SPAN)
    assert levels == pytest.approx([v * 50 / (r + 50) for v, r in zip(OPEN, ROUT)], abs=1e-9)
    assert rout == pytest.approx(ROUT, rel=1e-6)


def test_pad_levels_keep_each_driver_its_own():
    volts, currents = thevenin_sweep()
    levels, rout = zq.pad_levels(INJECTED, volts[::-1], currents[::-1], SPAN)
    assert levels == pytest.approx([v * 50 / (r + 50) for v, r in zip(OPEN[::-1], ROUT[::-1])], abs=1e-9)
    assert rout == pytest.approx(ROUT[::-1], rel=1e-6)


def test_pad_levels_of_a_current_taken_the_wrong_way():
    """A current read into the driver gives a negative resistance, which the rows then fail."""
    volts, currents = thevenin_sweep()
    _, rout = zq.pad_levels(INJECTED, volts, [-i for i in currents], SPAN)
    assert rout == pytest.approx([-r for r in ROUT], rel=1e-6)


def garbled_sweep(name):
    injected = INJECTED.copy()
    volts, currents = thevenin_sweep()
    if name == "16 points":
        injected, volts, currents = injected[:-1], [v[:-1] for v in volts], [i[:-1] for i in currents]
    elif name == "NaN in a level":
        volts[2] = volts[2].copy()
        volts[2][8] = np.nan
    elif name == "missing current":
        currents[1] = None
    elif name == "one current too few":
        currents = currents[:3]
    elif name == "a vector one point short":
        volts[3] = volts[3][:-1]
    elif name == "sweep off zero by half a step":
        injected = injected + (injected[1] - injected[0]) / 2
    elif name == "sweep twice as wide":
        injected = 2 * injected
    elif name == "sweep reversed":
        injected = injected[::-1]
    elif name == "no vectors":
        volts, currents = [], []
    return injected, volts, currents


@pytest.mark.parametrize("name", ["16 points", "NaN in a level", "missing current", "one current too few",
                                  "a vector one point short", "sweep off zero by half a step", "sweep twice as wide",
                                  "sweep reversed", "no vectors"])
def test_pad_levels_refuse_garbled_input(name):
    injected, volts, currents = garbled_sweep(name)
    with pytest.raises((ValueError, zq.CalibrationError)):
        zq.pad_levels(injected, volts, currents, SPAN)
