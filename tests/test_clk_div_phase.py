import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rx_deser_check", ROOT / "benches" / "blocks" / "rx_deser_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

PERIOD = check.PERIOD
DELAY = 20e-12


def toggles(times, first=1):
    """Edges at times, alternately rising and falling from first."""
    return [(time, first if index % 2 == 0 else -first) for index, time in enumerate(times)]


def divided(ck_rises, every, shift=0):
    """A divider output that toggles on every every-th rising edge of its clock, DELAY after it, shift edges late."""
    return toggles([time + DELAY for time in ck_rises[shift::every]])


def retimed(lag):
    """The plan's leading copy: each edge of lag moved to the last ckb rise before it."""
    return [(max(rise for rise in CKB if rise < time - DELAY) + DELAY, direction) for time, direction in lag if time > PERIOD]


# ck rising edges at n periods and ckb half a period later. One ck pulse is missing, so ck stays low and ckb
# high for a period and the ckb rise after it is missing too.
CK = [n * PERIOD for n in range(40) if n != 20]
CKB = [(n + 0.5) * PERIOD for n in range(40) if n != 20]
START = 4 * PERIOD


def test_phase_of_the_plan():
    """ck1p5_1 toggles a UI after ck1p5_0, also across the missing pulse, where the step is a period longer."""
    lag = divided(CK, 2)
    errors, checked, delays = check.phase(CK, retimed(lag), lag, START)
    assert (errors, checked) == (0, len([t for t, _ in lag if t >= START]))
    assert min(delays) == pytest.approx(PERIOD / 2) and max(delays) == pytest.approx(PERIOD / 2)


@pytest.mark.parametrize("shift", [1, 2, 3])
def test_phase_refuses_a_later_state(shift):
    """The lagging output a whole number of ck periods late, as a divider from another power-up state."""
    lead = retimed(divided(CK, 4))
    errors, checked, _ = check.phase(CK, lead, divided(CK, 4, shift), START)
    assert errors == checked > 0


def test_phase_refuses_swapped_outputs():
    lag = divided(CK, 4)
    errors, checked, _ = check.phase(CK, lag, retimed(lag), START)
    assert errors == checked > 0


def test_phase_refuses_an_inverted_output():
    lag = divided(CK, 4)
    inverted = [(time, -direction) for time, direction in lag]
    errors, checked, _ = check.phase(CK, retimed(lag), inverted, START)
    assert errors == checked > 0


@pytest.mark.parametrize("lag", [[], "flat"])
def test_phase_of_a_missing_output_fails(lag):
    lead = retimed(divided(CK, 4))
    edges = [] if lag == [] else [(time, 1) for time in (1e-12, 2e-12)]
    errors, _, _ = check.phase(CK, lead, edges, START)
    assert errors >= 1


def test_slips_of_a_clean_divider():
    three, quarter = divided(CK, 1), [t for t, d in divided(CK, 2) if d == 1]
    assert check.slips_of(CK, three, quarter) == 0


def test_slips_count_a_lost_edge():
    three, quarter = divided(CK, 1), [t for t, d in divided(CK, 2) if d == 1]
    assert check.slips_of(CK, three[:10] + three[11:], quarter) >= 1
    assert check.slips_of(CK, three, quarter[:5] + quarter[6:]) >= 1
