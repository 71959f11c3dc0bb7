import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

SLOW_LOG = """OpenROAD 26Q2
worst slack max 123.4567
worst slack min -2.5000
figure late_arrival 210.0
figure late_plain 200.0
figure early_arrival 95.0
figure early_plain 100.0
figure core_period 1333.2
figure cells 21000
Warning: There are 3 unconstrained endpoints.
  rx_bits[4]
figure setup_checked 1
[INFO ANT-0002] Found 2 net violations.
"""


def test_slacks_and_figures():
    found = flow.figures(SLOW_LOG) | flow.slacks(SLOW_LOG)
    assert found["setup"] == pytest.approx(123.4567)
    assert found["hold"] == pytest.approx(-2.5)
    assert found["core_period"] == pytest.approx(1333.2)
    assert found["cells"] == 21000


def test_derate_from_arrivals():
    found = flow.figures(SLOW_LOG)
    derate, late, early = flow.derate_percent(found)
    assert late == pytest.approx(5.0)
    assert early == pytest.approx(5.0)
    assert derate == pytest.approx(5.0)
    found["early_arrival"] = 98.0
    assert flow.derate_percent(found)[0] == pytest.approx(2.0)


def test_counts():
    assert flow.unconstrained(SLOW_LOG) == 3
    assert flow.antennas(SLOW_LOG) == 2
    clean = SLOW_LOG.replace("Warning: There are 3 unconstrained endpoints.\n", "")
    assert flow.unconstrained(clean) == 0


def test_unread_reports_fail():
    with pytest.raises(flow.FlowError):
        flow.unconstrained("worst slack max 1.0\n")
    with pytest.raises(flow.FlowError):
        flow.antennas("worst slack max 1.0\n")


def test_route_drc(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer M2\n"
                      "violation type: Metal Spacing\n  srcs: net3\n")
    assert flow.route_drc(report) == 2
    report.write_text("")
    assert flow.route_drc(report) == 0
    with pytest.raises(flow.FlowError):
        flow.route_drc(tmp_path / "missing.rpt")
