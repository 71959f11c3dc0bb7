import re

import pytest

from breakoutdq import lane


def breakpoints(body):
    found = {}
    for line in body.split("\n"):
        match = re.match(r"(\S+) \S+ 0 pwl\((.*)\)", line)
        if match and not match[1].startswith("vdd"):
            found[match[1]] = set(match[2].split()[::2]) - {"0.000p"}
    return found


@pytest.mark.parametrize("tx_delay", [30e-12, 135.5622e-12, 97.1e-12])
def test_lane_breakpoints_on_the_clock_grid(tx_delay):
    timing = lane.Timing(tx_latency=4, tx_delay=tx_delay)
    codes = lane.Codes(pu=[0, 14, 27, 40], pd=[41, 29, 14, 0])
    body, *_ = lane.lane_deck(codes, timing, 25, thresholds=[0.07, 0.17, 0.27])
    found = breakpoints(body)
    clock = found["vfckp"]
    assert found["vfckn"] == clock
    assert len(clock) > 2 * 200
    others = set().union(*(times for name, times in found.items() if not name.startswith("vfck")))
    assert others and others <= clock
    assert not re.search(r"(?m)^v\S* .*pulse\(", body)


def test_forwarded_clock_edges():
    timing = lane.Timing(tx_latency=4, tx_delay=135.5622e-12)
    deck = lane.Deck()
    lane.board(deck, timing, lane.sent_symbols(127), 40)
    line = next(line for line in deck.lines if line.startswith("vfckp"))
    values = re.search(r"pwl\((.*)\)", line)[1].split()
    points = [(float(time[:-1]) * 1e-12, float(value)) for time, value in zip(values[::2], values[1::2])]
    rises = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if b[1] > a[1]]
    falls = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if b[1] < a[1]]
    assert max(value for _, value in points) == pytest.approx(lane.CLOCK_LAUNCH)
    assert lane.EDGE <= rises[0] < lane.EDGE + 2 * lane.UI
    assert rises[0] < falls[0]
    for index, rise in enumerate(rises[1:], 1):
        assert rise - rises[0] == pytest.approx(2 * index * lane.UI, abs=2e-15)
    assert any(abs(rise - timing.pad(0)) < 2e-15 or abs(fall - timing.pad(0)) < 2e-15 for rise, fall in zip(rises, falls))
