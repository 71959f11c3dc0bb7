import numpy as np
import pytest

from breakoutdq import mismatch
from breakoutdq.spice import SimulationError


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


SEARCHES = """ask slicer 1 4 37
ask zq 0 2 3
offset 0 0 000000000
offset 1 7 820820820
zq 0 0 00000
zq 1 2 3f081
end 180
"""


def test_searches_are_read_back():
    questions, results = mismatch.parse_searches(SEARCHES, 2)
    assert questions == [(1, 4, 37), (0, 8, 3)]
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



def test_trial_deck_decides_on_one_edge_with_two_bit_cells_a_slicer():
    group = mismatch.Group("s1", mismatch.position_shifts(mismatch.draws(1)), [37] * mismatch.POSITIONS)
    text, nodes = mismatch.deck_text([group], 0.7, None)
    assert len(nodes) == mismatch.POSITIONS
    assert text.count(" clk_buf\n") == 2
    reads = {line.split("at=")[1] for line in text.split("\n") if line.startswith(".meas")}
    assert len(reads) == 1
    bit_cells = [line for line in text.split("\n") if line.startswith(("xlo_", "xhi_"))]
    assert len(bit_cells) == 2 * mismatch.POSITIONS
    # code 37: t0 and t2 at 1, t5 (the sign) at 1
    bits = "b_s1_0_hi b_s1_0_lo b_s1_0_hi b_s1_0_lo b_s1_0_lo b_s1_0_hi"
    assert f"xsl_s1_0 in_s1_0 ref_s1_0 cks_s1 cal_s1 {bits} q_s1_0 " in text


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
        mismatch.run_deck(_Session("fails"), Fails(), "trials0", [group])
