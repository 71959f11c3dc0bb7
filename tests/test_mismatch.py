import importlib.util
from pathlib import Path

import numpy as np
import pytest

from breakoutdq import mismatch
from breakoutdq.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def _bench(name):
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_sample_sigma_takes_off_each_seed_free_offset():
    offsets = np.array([[1.0, 2.0], [3.0, 4.0]]) * 1e-3
    seed_free = np.array([1.0, 1.0]) * 1e-3
    # spread 0, 1, 2, 3 mV: sample sigma sqrt(5/3) mV
    assert mismatch.sample_sigma(offsets, seed_free) == pytest.approx(np.sqrt(5 / 3) * 1e-3, rel=1e-9)


def test_sample_sigma_ignores_a_systematic_offset():
    spread = np.array([[2.0, -1.0, 0.5], [-2.0, 1.0, -0.5]]) * 1e-3
    systematic = np.array([5.0, -7.0, 3.0]) * 1e-3
    assert mismatch.sample_sigma(spread + systematic, systematic) == pytest.approx(
        mismatch.sample_sigma(spread, np.zeros(3)), rel=1e-12)


def test_sample_sigma_needs_two_offsets():
    with pytest.raises(ValueError):
        mismatch.sample_sigma([[1e-3]], [0.0])


def test_largest_is_the_worst_magnitude():
    assert mismatch.largest([[-9e-3, 2e-3], [8.5e-3, 0.0]]) == pytest.approx(9e-3)
    assert mismatch.largest([1e-3, -0.5e-3]) == pytest.approx(1e-3)


def test_drawn_sigma_is_of_the_pair_difference():
    table = np.array([[[1.0, 0.0], [0.0, 1.0]], [[2.0, 2.0], [0.0, 0.0]]]) * 1e-3
    # differences 1, -1, 0, 0 mV
    assert mismatch.drawn_sigma(table) == pytest.approx(np.sqrt(2 / 3) * 1e-3, rel=1e-9)


def test_draws_acting_pass_the_check():
    offsets = np.array([[3.0, -4.0], [-12.0, 9.0]]) * 1e-3
    assert mismatch.inactive_draws(10e-3, 11.3e-3, offsets, np.zeros(2)) == []


def test_a_small_sigma_fails_the_check():
    reasons = mismatch.inactive_draws(2e-3, 11.3e-3, [[5e-3]], [0.0])
    assert len(reasons) == 1 and "sigma" in reasons[0]


def test_offsets_equal_to_the_seed_free_ones_fail_the_check():
    seed_free = np.array([0.4, -1.2]) * 1e-3
    offsets = np.tile(seed_free, (16, 1)) + 0.2e-3
    reasons = mismatch.inactive_draws(0.0, 11.3e-3, offsets, seed_free)
    assert len(reasons) == 2 and "seed-free" in reasons[1]


def test_draws_are_fixed_by_the_seed():
    assert np.array_equal(mismatch.draws(3), mismatch.draws(3))
    assert not np.array_equal(mismatch.draws(3), mismatch.draws(4))
    assert mismatch.draws(1).shape == (7, 2)
    pooled = np.concatenate([mismatch.draws(seed).ravel() for seed in range(1, 2001)])
    assert np.std(pooled) == pytest.approx(mismatch.SIGMA, rel=0.03)


def test_the_comparator_keeps_one_draw_at_its_three_taps():
    shifts = mismatch.draws(5)
    by_position = mismatch.position_shifts(shifts)
    assert by_position.shape == (9, 2)
    assert np.array_equal(by_position[:6], shifts[:6])
    for tap in range(3):
        assert np.array_equal(by_position[6 + tap], shifts[6])


def test_sign_magnitude_codes():
    assert mismatch.cell_code(-5) == 37
    assert mismatch.cell_code(12) == 12
    assert mismatch.cell_code(-40) == 63
    assert mismatch.signed_code(37) == -5
    assert mismatch.signed_code(32) == 0
    for value in range(-31, 32):
        assert mismatch.signed_code(mismatch.cell_code(value)) == value


def test_references_of_the_slicers_and_taps():
    refs = mismatch.references(0.7)
    assert refs[:6] == pytest.approx([0.7 / 12, 0.7 / 4, 3.5 / 12] * 2)
    assert refs[6:] == pytest.approx([0.7 / 6, 0.7 / 3, 0.35])


def test_tracking_range_and_resolution():
    tracking = mismatch.Tracking(10e-3, 3)
    assert tracking.range == pytest.approx(mismatch.FIRST_SHARE * 10e-3 / (1 - mismatch.RADIX))
    assert tracking.resolution == pytest.approx(mismatch.FIRST_SHARE * 10e-3 * mismatch.RADIX ** 2)
    assert mismatch.PRETRIM.range > 40e-3 and mismatch.PRETRIM.resolution < 0.6e-3
    assert mismatch.RESIDUAL.resolution < 0.6e-3


SEARCHES = """offset 0 0 000000000
offset 1 7 820820820
zq 0 0 00000
zq 1 2 3f081
end 180
"""


def test_searches_are_read_back():
    results = mismatch.parse_searches(SEARCHES, 2)
    assert results[0] == (0, 0, [0] * 9)
    error, zq_error, codes = results[1]
    assert (error, zq_error) == (7, 2)
    assert codes[:6] == [0x20] * 6
    assert codes[6:] == [0x01, 0x02, 0x3F]


def test_searches_that_ran_out_of_time_fail():
    with pytest.raises(SimulationError):
        mismatch.parse_searches("timeout 20000\n", 1)
    with pytest.raises(SimulationError):
        mismatch.parse_searches("offset 0 0 0\nend 3\n", 1)


def test_a_decision_missing_from_the_table_fails():
    with pytest.raises(SimulationError, match="lacks"):
        mismatch.parse_searches("unknown zq 0 1 4\n" + SEARCHES, 2)


def test_search_errors_are_listed_by_seed():
    results = {0: (0, 0, [0] * 9), 1: (7, 0, [0] * 9), 2: (0, 9, [0] * 9)}
    lines = mismatch.search_failures(results, [4, 5, 6])
    assert lines == ["seed 5: offset_cal error 7, zq_cal error 0", "seed 6: offset_cal error 0, zq_cal error 9"]
    assert mismatch.search_failures({0: (0, 0, [0] * 9)}, [1]) == []


# Slicers seen deciding

def test_every_slicer_deciding_passes():
    high = np.full((2, 9), 0.69)
    low = np.full((2, 9), 0.01)
    assert mismatch.silent(high, low, 0.7) == []


def test_a_slicer_stuck_at_either_level_is_found():
    high = np.full((3, 9), 0.69)
    low = np.full((3, 9), 0.01)
    high[1, 4] = 0.02  # q held low
    low[2, 7] = 0.68  # q held high
    assert mismatch.silent(high, low, 0.7) == [(1, 4), (2, 7)]


def test_garbled_swings_fail():
    with pytest.raises(ValueError):
        mismatch.silent(np.full((2, 9), 0.69), np.full((2, 8), 0.0), 0.7)
    with pytest.raises(ValueError):
        mismatch.silent(np.array([[np.nan]]), np.array([[0.0]]), 0.7)


# The slicer model

CODES = (-24, -12, 0, 12, 24)


def _linear(step, systematic=0.0, positions=mismatch.POSITIONS, codes=CODES):
    return [(codes, [systematic + step * code for code in codes])] * positions


def test_trim_shifts_of_a_linear_transfer():
    table = mismatch.trim_shifts(_linear(-1.8e-3, systematic=3e-3))
    assert table.shape == (mismatch.POSITIONS, 64)
    for code in range(64):
        assert table[0, code] == pytest.approx(-1.8e-3 * mismatch.signed_code(code), abs=1e-12)
    assert table[5, 32] == 0  # sign bit alone is code 0


def test_trim_shifts_follow_the_last_segment_past_the_ends():
    table = mismatch.trim_shifts([((-10, 0, 10, 20), [20e-3, 0.0, -20e-3, -50e-3])])
    assert table[0, 5] == pytest.approx(-10e-3)
    assert table[0, 15] == pytest.approx(-35e-3)
    assert table[0, 31] == pytest.approx(-50e-3 - 3e-3 * 11)
    assert table[0, 32 | 31] == pytest.approx(20e-3 + 2e-3 * 21)


def test_trim_shifts_keep_each_position_own_step():
    curves = _linear(-1.5e-3, positions=1) + _linear(-2.5e-3, positions=1)
    table = mismatch.trim_shifts(curves)
    assert table[0, 10] == pytest.approx(-15e-3) and table[1, 10] == pytest.approx(-25e-3)
    swapped = mismatch.trim_shifts(curves[::-1])
    assert swapped[0, 10] == pytest.approx(-25e-3) and swapped[1, 10] == pytest.approx(-15e-3)


@pytest.mark.parametrize("codes, offsets", [
    ((-8, 0, 8), [1e-3, np.nan, 0.0]),  # not a number
    ((0, 8, 16), [0.0] * 3),  # one sign only
    ((-8, 8, 0), [0.0] * 3),  # not rising
    ((-8, -4, 4, 8), [0.0] * 4),  # no code 0
    ((-8, 0, 8), [0.0] * 2),  # a value short
    ((-8, 8), [0.0] * 2),  # too few codes
])
def test_a_garbled_transfer_fails(codes, offsets):
    with pytest.raises(ValueError):
        mismatch.trim_shifts([(codes, offsets)])


def test_the_ck_and_ckb_slicers_share_their_points():
    step = np.array([-1.5, -1.6, -1.7, -1.5, -1.6, -1.7, -2.0, -2.1, -2.2]) * 1e-3
    systematic = np.arange(9) * 1e-4
    offsets = np.array([systematic + step * np.array(codes) for codes in mismatch.TRANSFER_GROUPS])
    curves = mismatch.transfer_curves(offsets)
    for position in range(6):
        codes, shifts = curves[position]
        assert codes == [-24, -12, 0, 12, 24]
        assert shifts == pytest.approx([step[position] * code for code in codes], abs=1e-12)
    for position in range(6, 9):
        codes, shifts = curves[position]
        assert codes == [-24, 0, 24]
        assert shifts == pytest.approx([step[position] * code for code in codes], abs=1e-12)
    # slicer 1 takes its negative codes from slicer 4 and slicer 4 its positive ones from slicer 1
    offsets[2, 4] += 1e-3
    assert mismatch.transfer_curves(offsets)[1][1][0] == pytest.approx(step[1] * -24 + 1e-3)
    assert mismatch.transfer_curves(offsets)[4][1][0] == pytest.approx(step[4] * -24 + 1e-3)
    with pytest.raises(ValueError):
        mismatch.transfer_curves(offsets[:2])


def test_model_toggle_is_the_lowest_code_below_the_reference():
    table = mismatch.trim_shifts(_linear(-2e-3))
    pretrim = np.array([[5e-3, -5e-3, 0.0, 80e-3, -80e-3, 4e-3, 0.0, 0.0, 0.0]])
    toggles = mismatch.predicted_toggles(pretrim, table)
    # 5 mV less 2 mV a code: above the reference up to code 2, below from code 3; -5 mV below from -2 up
    assert toggles[0, :6].tolist() == [3, -2, 1, 32, -31, 3]
    # 4 mV sits on the reference at code 2, so the toggle is 3
    assert toggles.shape == (1, mismatch.POSITIONS)


def test_toggle_decisions_turn_to_one_at_the_toggle():
    decisions = mismatch.toggle_decisions(np.array([[3, -2] + [0] * 7]))
    assert decisions.shape == (1, mismatch.POSITIONS, 64)
    assert decisions[0, 0, 2] == 0 and decisions[0, 0, 3] == 1 and decisions[0, 0, 31] == 1
    assert decisions[0, 0, mismatch.cell_code(-4)] == 0
    assert decisions[0, 1, mismatch.cell_code(-3)] == 0 and decisions[0, 1, mismatch.cell_code(-2)] == 1
    # cell code 32 is -0, the same trim as 0
    assert decisions[0, 2, 32] == decisions[0, 2, 0] == 1


def _bracket_rounds(bracket, truth, rounds=mismatch.CAL_ROUNDS):
    """Rounds of the bracket on decisions that turn to one at truth; returns the slots of each round."""
    sizes = []
    for _ in range(rounds):
        requests = bracket.plan()
        if not requests:
            break
        sizes.append(max(len(slots) for slots in requests.values()))
        for position, slots in requests.items():
            for row, code in slots:
                bracket.record(row, position, code, int(code >= truth[row, position]))
    return sizes


@pytest.mark.parametrize("offset", [-3, -1, 0, 1, 2, 4])
def test_bracket_finds_the_toggle_off_the_prediction(offset):
    predicted = np.array([[5, -7, 0, 12, -1, 3, 2, -4, 1], [0, 0, 0, 0, 0, 0, 0, 0, 0]])
    truth = predicted + offset
    bracket = mismatch.Bracket(predicted)
    sizes = _bracket_rounds(bracket, truth)
    assert bracket.open() == [] and bracket.conflicts == []
    assert np.array_equal(bracket.toggles(), truth)
    # one code a round for each open entry: two rounds when the toggle is the prediction or one above it
    assert len(sizes) == (2 - offset if offset <= 0 else 1 + offset)
    assert sizes[0] == 2


def test_bracket_fills_free_slots_with_further_codes():
    bracket = mismatch.Bracket(np.zeros((2, mismatch.POSITIONS), dtype=int))
    for row in range(2):
        for position in range(1, mismatch.POSITIONS):
            if (row, position) != (0, 3):
                bracket.record(row, position, 0, 1)
                bracket.record(row, position, -1, 0)
    # two entries open at position 0, one at position 3, which takes its first two codes
    assert bracket.plan() == {0: [(0, 0), (1, 0)], 3: [(0, 0), (0, 1)]}
    # codes asked once are not asked again, and a farther decision keeps the nearer bound
    bracket.record(0, 3, 1, 0)
    bracket.record(0, 3, 0, 0)
    assert bracket.low[0, 3] == 1 and bracket.choices(0, 3)[:2] == [2, 3]
    bracket.record(1, 0, -1, 1)
    bracket.record(1, 0, 0, 1)
    assert bracket.high[1, 0] == -1


def test_bracket_edges_and_conflicts():
    bracket = mismatch.Bracket(np.array([[40, -40]]))
    assert bracket.predicted.tolist() == [[31, -31]]
    truth = np.array([[32, -31]])
    _bracket_rounds(bracket, truth)
    # no code decides 1: the toggle sits past the end, where offset_cal pins and ends in an error
    assert bracket.toggles().tolist() == [[32, -31]] and bracket.open() == []
    bracket = mismatch.Bracket(np.zeros((1, 2), dtype=int))
    bracket.record(0, 0, 2, 0)
    bracket.record(0, 0, 1, 1)
    bracket.record(0, 1, -1, 1)
    bracket.record(0, 1, 3, 0)
    assert bracket.conflicts == [(0, 0, 1, 1), (0, 1, 3, 0)]
    assert bracket.open() == [(0, 0), (0, 1)]


def test_cal_shift_is_read_at_the_middle_of_the_bracket():
    bench = _bench("mismatch")
    table = mismatch.trim_shifts(_linear(-2e-3))
    pretrim = np.array([[5e-3, -5e-3] + [0.0] * 7])
    # model thresholds: +5 - 2c mV, so -1 and -3 mV at codes 3 and 4; a toggle of 4 puts the switch's threshold
    # above the reference at 3 and below at 4, 1 to 3 mV above the model's
    toggles = np.array([[4, -3] + [0] * 7])
    shift = bench.cal_shift_estimate(pretrim, table, toggles)
    assert shift[0, 0] == pytest.approx(2e-3) and shift[0, 1] == pytest.approx(-2e-3)
    assert shift[0, 2] == pytest.approx(-1e-3)


def test_cal_groups_keep_each_slot_owner():
    shift_table = np.arange(3 * mismatch.POSITIONS * 2, dtype=float).reshape(3, mismatch.POSITIONS, 2)
    groups, owners = mismatch.cal_groups({0: [(2, -5), (1, 3)], 7: [(0, 1)]}, shift_table, "k1")
    assert [g.label for g in groups] == ["k1g0", "k1g1"]
    assert groups[0].codes[0] == mismatch.cell_code(-5) and groups[0].codes[7] == 1 and groups[0].codes[1] is None
    assert groups[1].codes == [3] + [None] * 8
    assert np.array_equal(groups[0].shifts[0], shift_table[2][0]) and np.array_equal(groups[1].shifts[0], shift_table[1][0])
    assert owners == [{0: (2, -5), 7: (0, 1)}, {0: (1, 3)}]


def test_cal_decisions_seen_and_unseen():
    vdd = 0.7
    q = np.array([0.69, 0.01, 0.69, 0.01, 0.35, 0.69])
    up = np.array([0.68, 0.30, 0.02, 0.30, 0.68, 0.40])
    down = np.array([0.30, 0.68, 0.02, 0.02, 0.30, 0.68])
    # a 1 with out_n high and a 0 with out_p high are seen; a slot whose latch never split (kept its q from the
    # operating point), one at neither level and one whose q disagrees with its latch are not
    assert mismatch.cal_unseen(q, up, down, vdd) == [2, 3, 4, 5]
    with pytest.raises(ValueError):
        mismatch.cal_unseen(q, up[:5], down, vdd)
    with pytest.raises(ValueError):
        mismatch.cal_unseen(q, up, np.full(6, np.nan), vdd)


def test_transfer_that_falls_with_the_code_is_good():
    codes = mismatch.WALK_CODES
    assert mismatch.transfer_fault(codes, [-1.9e-3 * code + 0.3e-3 for code in codes], 0.45e-3) is None


def test_a_wiggle_under_the_tolerance_is_no_fault():
    codes = (-2, -1, 0, 1, 2)
    offsets = [4e-3, 2e-3, 2.3e-3, -2e-3, -4e-3]
    assert mismatch.transfer_fault(codes, offsets, 0.45e-3) is None
    assert mismatch.transfer_fault(codes, offsets, 0.2e-3) == "trim transfer is not monotonic"


def _swapped(value):
    """The magnitude with bits 0 and 4 on each other's weight, as the planted fault wires them."""
    magnitude = abs(value)
    moved = (magnitude & 0b01110) | ((magnitude & 1) << 4) | ((magnitude >> 4) & 1)
    return moved if value >= 0 else -moved


def test_end_bits_swapped_are_not_monotonic():
    codes = mismatch.WALK_CODES
    offsets = [-1.9e-3 * _swapped(code) for code in codes]
    assert mismatch.transfer_fault(codes, offsets, 0.45e-3) == "trim transfer is not monotonic"


def test_a_transfer_of_the_wrong_sign_fails():
    codes = mismatch.WALK_CODES
    assert mismatch.transfer_fault(codes, [1.9e-3 * code for code in codes], 0.45e-3) == "trim transfer has the wrong sign"


def test_a_garbled_walk_fails():
    with pytest.raises(ValueError):
        mismatch.transfer_fault(mismatch.WALK_CODES, [0.0] * (len(mismatch.WALK_CODES) - 1), 0.45e-3)
    with pytest.raises(ValueError):
        mismatch.transfer_fault((-1, 0, 1), [1e-3, float("inf"), -1e-3], 0.45e-3)


def test_walk_codes_show_each_bit_against_the_bits_below():
    for bit in range(1, 5):
        assert 2 ** bit in mismatch.WALK_CODES and 2 ** bit - 1 in mismatch.WALK_CODES
        assert -(2 ** bit) in mismatch.WALK_CODES and 1 - 2 ** bit in mismatch.WALK_CODES
    assert {0, 31, -31} <= set(mismatch.WALK_CODES)


def test_trim_transfer_verdict():
    bench = _bench("trim_transfer")
    codes = (-2, -1, 0, 1, 2)
    good = [3.8e-3, 1.9e-3, 0.0, -1.9e-3, -3.8e-3]
    high, low = np.full(5, 0.69), np.full(5, 0.01)
    assert bench.verdict(codes, good, high, low, 0.7, 0.45e-3) == ([], 0)
    lines, code = bench.verdict(codes, [0.0, 1.9e-3, -1e-3, -3.8e-3, -1.9e-3], high, low, 0.7, 0.45e-3)
    assert (lines, code) == (["trim transfer is not monotonic"], 1)
    lines, code = bench.verdict(codes, good[::-1], high, low, 0.7, 0.45e-3)
    assert (lines, code) == (["trim transfer has the wrong sign"], 1)
    low[3] = 0.68
    lines, code = bench.verdict(codes, good, high, low, 0.7, 0.45e-3)
    assert code == 1 and "+1" in lines[0] and "not monotonic" not in lines[0]
    with pytest.raises(ValueError):
        bench.verdict(codes, good[:4], np.full(5, 0.69), np.full(5, 0.01), 0.7, 0.45e-3)
    with pytest.raises(ValueError):
        bench.verdict(codes, good, np.full(5, 0.69), np.full(4, 0.01), 0.7, 0.45e-3)


# Decks

def test_pretrim_deck_tracks_every_slicer_and_reads_its_q():
    group = mismatch.Group("s1", mismatch.position_shifts(mismatch.draws(1)), [37] * mismatch.POSITIONS)
    text, nodes = mismatch.deck_text([group], 0.7, mismatch.PRETRIM)
    assert len(nodes) == mismatch.POSITIONS
    assert text.count(" clk_buf\n") == 2
    reads = [line for line in text.split("\n") if line.startswith(".meas")]
    assert len(reads) == 3 * mismatch.POSITIONS
    assert len({line.split("at=")[1] for line in reads if " find " in line}) == 1
    assert ".meas tran hi_s1_0 max v(q_s1_0) " in text and ".meas tran lo_s1_8 min v(q_s1_8) " in text
    bit_cells = [line for line in text.split("\n") if line.startswith(("xlo_", "xhi_"))]
    assert len(bit_cells) == 2 * mismatch.POSITIONS
    # code 37: t0 and t2 at 1, t5 (the sign) at 1
    bits = "b_s1_0_hi b_s1_0_lo b_s1_0_hi b_s1_0_lo b_s1_0_lo b_s1_0_hi"
    assert f"xsl_s1_0 in_s1_0 ref_s1_0 cks_s1 cal_s1 {bits} q_s1_0 " in text
    assert "xs_cal_s1 0 vdd vdd cal_s1 " in text  # cal held low


def test_a_group_may_track_over_its_own_range():
    plain = mismatch.Group("c0", np.zeros((mismatch.POSITIONS, 2)), [0] * mismatch.POSITIONS)
    wide = mismatch.Group("c1", np.zeros((mismatch.POSITIONS, 2)), [24] * mismatch.POSITIONS, mismatch.WIDE)
    text, _ = mismatch.deck_text([plain, wide], 0.7, mismatch.PRETRIM)
    current = {line.split()[0]: float(line.split("i = ")[1].split(" ")[0]) for line in text.split("\n")
               if line.startswith("bx_")}
    assert current["bx_c1_0"] / current["bx_c0_0"] == pytest.approx(mismatch.WIDE.step / mismatch.PRETRIM.step)
    assert mismatch.WIDE.end == mismatch.PRETRIM.end
    assert mismatch.WIDE.range > 50e-3


def test_transfer_deck_holds_one_position_at_each_code():
    codes = mismatch.WALK_CODES
    text, nodes = mismatch.transfer_deck_text(codes, 0.7, mismatch.TRANSFER)
    assert [code for (_, code, _) in sorted(nodes.values())] == list(codes)
    assert text.count(" clk_buf\n") == (len(codes) + 2) // 3
    assert "vth_shift_p=0 vth_shift_n=0" in text
    assert text.count("vr_t0_0 sr_t0_0 0 0.175000") == 1
    # -31: every magnitude bit and the sign at 1
    assert "xsl_t0_0 in_t0_0 ref_t0_0 cks_t0 cal_t0 " + " ".join(["b_t0_0_hi"] * 6) + " q_t0_0 " in text


def test_cal_deck_holds_the_cal_line_high_and_reads_the_latch():
    groups, _ = mismatch.cal_groups({0: [(0, 3)], 6: [(0, -2)], 4: [(0, 0)]}, np.zeros((1, mismatch.POSITIONS, 2)), "k1")
    text, nodes = mismatch.cal_deck_text(groups, 0.7)
    assert sorted(nodes) == ["k1g0_0", "k1g0_4", "k1g0_6"]
    assert "xs_cal_k1g0 0 vdd 0 cal_k1g0 " in text  # cal held high
    assert "bx_" not in text and "vi_k1g0_0 si_k1g0_0 0 0.058333" in text
    assert "vi_k1g0_6 si_k1g0_6 0 0.116667" in text
    assert "xsl_k1g0_1 " not in text and "xcmp_k1g0_7 " not in text
    assert f".meas tran up_k1g0_0 max v(xsl_k1g0_0.out_n) from=0 to={mismatch.CAL_READ:.6g}" in text
    assert f".meas tran down_k1g0_6 max v(xcmp_k1g0_6.out_p) from=0 to={mismatch.CAL_READ:.6g}" in text
    assert f".meas tran q_k1g0_4 find v(q_k1g0_4) at={mismatch.CAL_READ:.6g}" in text
    bits = " ".join(["b_k1g0_0_hi"] * 2 + ["b_k1g0_0_lo"] * 4)
    assert f"xsl_k1g0_0 in_k1g0_0 ref_k1g0_0 cks_k1g0 cal_k1g0 {bits} q_k1g0_0 " in text


def test_a_cal_deck_reads_decisions_and_finds_a_dead_slot():
    groups, _ = mismatch.cal_groups({0: [(0, 3), (1, 2)], 8: [(0, 1)]}, np.zeros((2, mismatch.POSITIONS, 2)), "k1")

    class Log:
        def __init__(self, text):
            self.text = text

        def run(self, session, title, text, minutes=30):
            return self.text

    good = ("q_k1g0_0 = 0.69\nup_k1g0_0 = 0.68\ndown_k1g0_0 = 0.3\nq_k1g0_8 = 0.01\nup_k1g0_8 = 0.3\n"
            "down_k1g0_8 = 0.68\n")
    decisions, unseen = mismatch.run_cal_deck(_Session(), Log(good + "q_k1g1_0 = 0.01\nup_k1g1_0 = 0.3\n"
                                                                  "down_k1g1_0 = 0.68\n"), "cal1", groups)
    assert decisions == {(0, 0): 1, (0, 8): 0, (1, 0): 0} and unseen == []
    decisions, unseen = mismatch.run_cal_deck(_Session(), Log(good + "q_k1g1_0 = 0.01\nup_k1g1_0 = 0.01\n"
                                                                  "down_k1g1_0 = 0.01\n"), "cal1", groups)
    assert unseen == [(1, 0)] and (1, 0) not in decisions
    with pytest.raises(SimulationError, match="down_k1g1_0"):
        mismatch.run_cal_deck(_Session(), Log(good + "q_k1g1_0 = 0.01\nup_k1g1_0 = 0.3\n"), "cal1", groups)
    with pytest.raises(SimulationError, match="q_k1g1_0"):
        mismatch.run_cal_deck(_Session(), Log(good + "q_k1g1_0 = nan\nup_k1g1_0 = 0.3\ndown_k1g1_0 = 0.68\n"),
                              "cal1", groups)


class _Corner:
    vdd = 0.7


class _Session:
    corner = _Corner()

    def __init__(self, folder="run"):
        self.folder = folder


def test_a_failed_deck_fails_the_bench():
    class Fails:
        def run(self, session, title, text, minutes=30):
            raise SimulationError(f"{title}: ngspice failed (Error: no such model)")

    group = mismatch.Group("s1", mismatch.position_shifts(mismatch.draws(1)), [0] * mismatch.POSITIONS)
    with pytest.raises(SimulationError):
        mismatch.run_deck(_Session("fails"), Fails(), "pretrim", [group], mismatch.PRETRIM)


def test_a_measure_missing_from_the_log_fails():
    class Partial:
        def run(self, session, title, text, minutes=30):
            return "x_s1_0 = 1e-3\nhi_s1_0 = 0.7\n"

    group = mismatch.Group("s1", mismatch.position_shifts(mismatch.draws(1)), [0] * mismatch.POSITIONS)
    with pytest.raises(SimulationError, match="lo_s1_0"):
        mismatch.run_deck(_Session(), Partial(), "pretrim", [group], mismatch.PRETRIM)


def test_an_input_may_start_off_its_reference():
    offsets = np.linspace(-4e-3, 4e-3, mismatch.POSITIONS)
    group = mismatch.Group("s1", np.zeros((mismatch.POSITIONS, 2)), [0] * mismatch.POSITIONS, start=offsets)
    text, _ = mismatch.deck_text([group], 0.7, mismatch.RESIDUAL)
    assert "bi_s1_0 si_s1_0 0 v = 0.054333 + v(x_s1_0)" in text  # vdd/12 less 4 mV
    assert "bi_s1_8 si_s1_8 0 v = 0.354000 + v(x_s1_8)" in text  # vdd/2 and 4 mV

    class Log:
        def run(self, session, title, text, minutes=30):
            return "".join(f"x_s1_{p} = 1e-3\nhi_s1_{p} = 0.7\nlo_s1_{p} = 0\n" for p in range(mismatch.POSITIONS))

    found, moved, _, _ = mismatch.run_deck(_Session(), Log(), "residual", [group], mismatch.RESIDUAL)
    assert found[0] == pytest.approx(offsets + 1e-3) and moved[0] == pytest.approx(np.full(mismatch.POSITIONS, 1e-3))


# The bench on synthetic decks

class _Fake:
    """Decks and searches with known answers: a step of -1.8 mV a code, each seed's offset from its draws, a
    threshold 1 mV higher through the cal switch, and the trims that offset_cal would find on them."""

    CAL_SHIFT = 1e-3

    def __init__(self, dead=None, error_seed=None, cal_shift=CAL_SHIFT):
        self.dead = dead
        self.error_seed = error_seed
        self.cal_shift = cal_shift
        self.decks = []

    @staticmethod
    def _offsets(groups):
        offsets = np.zeros((len(groups), mismatch.POSITIONS))
        for row, group in enumerate(groups):
            trims = np.array([mismatch.signed_code(code or 0) for code in group.codes])
            offsets[row] = 1e-3 + np.diff(group.shifts[:, ::-1], axis=1)[:, 0] - 1.8e-3 * trims
        return offsets

    def run_cal_deck(self, session, costs, title, groups):
        self.decks.append(title)
        thresholds = self._offsets(groups) + self.cal_shift
        decisions, unseen = {}, []
        for row, group in enumerate(groups):
            for position, code in enumerate(group.codes):
                if code is None:
                    continue
                if self.dead and self.dead == (title, row, position):
                    unseen.append((row, position))
                else:
                    decisions[(row, position)] = int(thresholds[row, position] < 0)
        return decisions, unseen

    def run_deck(self, session, costs, title, groups, tracking):
        self.decks.append(title)
        offsets = self._offsets(groups)
        high, low = np.full(offsets.shape, 0.69), np.full(offsets.shape, 0.01)
        starts = np.array([np.zeros(mismatch.POSITIONS) if group.start is None else group.start for group in groups])
        if self.dead and self.dead[0] == title:
            high[self.dead[1], self.dead[2]] = 0.01
            offsets[self.dead[1], self.dead[2]] = starts[self.dead[1], self.dead[2]]
        return offsets, offsets - starts, high, low

    def logic(self, folder, seeds):
        fake = self

        class Logic:
            def run(self, decisions):
                results = {}
                for row in range(seeds):
                    # lowest code that decides 1
                    codes = [next((code for code in sorted(range(64), key=mismatch.signed_code)
                                   if decisions[row, position, code]), 31) for position in range(mismatch.POSITIONS)]
                    results[row] = (7 if row == fake.error_seed else 0, 0, codes)
                return results
        return Logic()


def _run_bench(monkeypatch, capsys, fake):
    bench = _bench("mismatch")
    monkeypatch.setattr(bench.mismatch, "run_deck", fake.run_deck)
    monkeypatch.setattr(bench.mismatch, "run_cal_deck", fake.run_cal_deck)
    monkeypatch.setattr(bench.mismatch, "Logic", fake.logic)
    monkeypatch.setattr(bench, "children_cpu", lambda: 0.0)
    code = bench.run(_Session(Path("unused")), mismatch.SEEDS)
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.split("\n") if " = " in line and not line.startswith("#"))
    return code, figures, out.err


def test_the_bench_passes_on_known_decks(monkeypatch, capsys):
    fake = _Fake()
    code, figures, err = _run_bench(monkeypatch, capsys, fake)
    assert code == 0 and err == ""
    # the model toggles where the in-use threshold crosses, and through the switch one code higher for most
    assert fake.decks == ["pretrim", "cal1", "cal2", "residual"]
    # trimmed through the switch, the in-use offset sits 1 to 2.8 mV below the reference; the model's own
    # toggles would leave at most 1.8
    assert 1.8 < float(figures["offset_residual_mv"]) < 2.8
    assert 8.5 < float(figures["offset_pretrim_sigma_mv"]) < 30


def test_the_bench_follows_a_cal_shift_of_either_sign(monkeypatch, capsys):
    for shift, low, high in ((-1e-3, 0.0, 1.8), (3e-3, 3.0, 4.8)):
        code, figures, err = _run_bench(monkeypatch, capsys, _Fake(cal_shift=shift))
        assert code == 0 and err == ""
        assert low < float(figures["offset_residual_mv"]) < high


def test_a_dead_slot_through_the_cal_switch_fails_the_bench(monkeypatch, capsys):
    code, _, err = _run_bench(monkeypatch, capsys, _Fake(dead=("cal2", 5, 6)))
    assert code == 1
    assert "cal2: ZQ comparator at vdd/6 of seed 6 at code" in err and "not seen deciding through the cal switch" in err


def test_a_toggle_left_open_fails_the_bench(monkeypatch, capsys):
    bench = _bench("mismatch")
    monkeypatch.setattr(bench.mismatch, "CAL_ROUNDS", 1)
    monkeypatch.setattr(bench.mismatch, "run_deck", _Fake().run_deck)
    monkeypatch.setattr(bench.mismatch, "run_cal_deck", _Fake().run_cal_deck)
    monkeypatch.setattr(bench.mismatch, "Logic", _Fake().logic)
    monkeypatch.setattr(bench, "children_cpu", lambda: 0.0)
    assert bench.run(_Session(Path("unused")), mismatch.SEEDS) == 1
    assert "the toggle through the cal switch lies between" in capsys.readouterr().err


def test_a_dead_position_fails_the_bench(monkeypatch, capsys):
    # the CKB slicer at vdd/12 of the fourth seed never decides before trim
    code, _, err = _run_bench(monkeypatch, capsys, _Fake(dead=("pretrim", len(mismatch.TRANSFER_GROUPS) + 3, 3)))
    assert code == 1
    assert "pretrim: slicer 3 (vdd/12, CKB) of group s4 was not seen deciding both ways" in err


def test_a_dead_position_after_trim_fails_the_bench(monkeypatch, capsys):
    code, _, err = _run_bench(monkeypatch, capsys, _Fake(dead=("residual", 15, 8)))
    assert code == 1 and "residual: ZQ comparator at vdd/2 of group s16" in err


def test_a_search_error_fails_the_bench(monkeypatch, capsys):
    code, figures, err = _run_bench(monkeypatch, capsys, _Fake(error_seed=2))
    assert code == 1
    assert "seed 3: offset_cal error 7, zq_cal error 0" in err
    assert "offset_residual_mv" in figures


def test_the_logic_reports_a_trim_out_of_range(tmp_path):
    # two seeds; the CKB slicer at vdd/4 of the second seed decides 0 at every code, so its trim pins at +31
    toggles = np.array([[2, -3, 6, 1, -1, 3, 5, -2, 1], [1, 0, -7, 13, 32, 0, 2, -31, 0]])
    logic = mismatch.Logic(tmp_path, 2)
    results = logic.run(mismatch.toggle_decisions(toggles))
    error, zq_error, codes = results[0]
    assert (error, zq_error) == (0, 0)
    # offset_cal and zq_cal end on the lowest code that decides 1
    assert [mismatch.signed_code(code) for code in codes] == toggles[0].tolist()
    assert [mismatch.signed_code(code) for code in results[1][2]][:4] == [1, 0, -7, 13]
    # and the comparator at vdd/3 decides 1 at every code, so its trim pins at the other end
    assert mismatch.search_failures(results, [1, 2]) == ["seed 2: offset_cal error 7, zq_cal error 2"]
    with pytest.raises(SimulationError):
        logic.run(np.zeros((2, mismatch.POSITIONS, 63), dtype=int))
