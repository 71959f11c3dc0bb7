import numpy as np
import pytest

from breakoutdq import blocks, lane

PERIOD = 2 * lane.UI


# Gray code on the strobe port

def test_gray_matches_the_logic():
    assert [lane.gray(code) for code in (0, 1, 2, 3, 7, 8, 31, 32, 63)] == [0, 1, 3, 2, 4, 12, 16, 48, 32]


def test_walk_moves_one_gray_bit_a_step():
    walk = blocks.walk_codes()
    assert walk[0] == 0 and walk[63] == 63 and walk[-1] == 0 and len(walk) == 127
    for before, after in zip(walk, walk[1:]):
        assert abs(after - before) == 1
        assert bin(lane.gray(before) ^ lane.gray(after)).count("1") == 1


# Code bits from kit cells

def test_held_bit_is_an_inverter_on_the_opposite_rail():
    deck = lane.Deck()
    ports = lane.code_lines(deck, "trim0_", [1, 0], "vdd_rx")
    assert ports == "trim0_0 trim0_1"
    text = deck.text()
    assert "xtrim0_0 0 vdd_rx 0 trim0_0 INVx1_ASAP7_75t_R" in text
    assert "xtrim0_1 0 vdd_rx vdd_rx trim0_1 INVx1_ASAP7_75t_R" in text
    assert "cw_trim0_0 trim0_0 0 {0.15f*wire}" in text


def test_walked_bit_drives_the_inverse_into_its_inverter():
    deck = lane.Deck()
    lane.code_line(deck, "c0", [(0.0, 0), (1e-9, 1), (2e-9, 0)], "vdd")
    source = next(line for line in deck.lines if line.startswith("vc0 "))
    values = source.split("pwl(")[1].rstrip(")").split()[1::2]
    assert values == ["{vdd*1}", "{vdd*1}", "0", "0", "{vdd*1}"]
    assert "xc0 0 vdd i_c0 c0 INVx1_ASAP7_75t_R" in deck.lines


def test_lane_deck_has_no_receiver_code_bit_on_a_rail():
    codes = lane.Codes(pu=[0, 14, 27, 40], pd=[41, 28, 13, 0], refs=[10, 33, 52], trims=[-3, 0, 2, 31, -31, 1], strobe=21)
    deck = lane.Deck()
    lane.rx_pin(deck, codes)
    text = deck.text()
    delay = next(line for line in deck.lines if line.startswith("xdly "))
    assert delay.split()[2:8] == [f"strobe{bit}" for bit in range(6)]
    for line in deck.lines:
        if line.startswith(("xsl", "xref")):
            assert all(port not in ("0", "vdd_rx") for port in line.split()[1:-3]), line
    # strobe 21 goes out as Gray 31, threshold 2 at code 52, slicer 0 at trim -3, every cal bit low
    for bit in range(5):
        assert f"xstrobe{bit} 0 vdd_rx 0 strobe{bit}" in text
    assert "xstrobe5 0 vdd_rx vdd_rx strobe5" in text
    assert [line.split()[3] == "0" for line in deck.lines if line.startswith("xtap2_")] == [bool((52 >> b) & 1) for b in range(6)]
    assert [line.split()[3] == "0" for line in deck.lines if line.startswith("xtrim0_")] == [True, True, False, False, False, True]
    assert all(line.split()[3] == "vdd_rx" for line in deck.lines if line.startswith("xcal"))


# Lost and extra edges

def clock(count, start=1e-9):
    return start + PERIOD * np.arange(count)


def test_clean_clock_with_moving_delay_has_no_fault():
    edges = clock(40) + np.linspace(0, 110e-12, 40)
    assert blocks.edge_faults(edges, PERIOD) == (0, 0)


def test_lost_edge_counts_once():
    edges = np.delete(clock(40), 17)
    assert blocks.edge_faults(edges, PERIOD) == (1, 0)
    assert blocks.edge_faults(np.delete(clock(40), [5, 6]), PERIOD) == (2, 0)


def test_extra_edge_counts_once():
    edges = np.sort(np.append(clock(40), clock(40)[9] + 0.3 * PERIOD))
    assert blocks.edge_faults(edges, PERIOD) == (0, 1)


def test_edges_out_of_order_or_too_few_fail():
    with pytest.raises(ValueError):
        blocks.edge_faults(clock(5)[::-1], PERIOD)
    with pytest.raises(ValueError):
        blocks.edge_faults([1e-9], PERIOD)
