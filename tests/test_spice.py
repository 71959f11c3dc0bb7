import importlib.util
import re

import numpy as np
import pytest

from breakoutdq import blocks, lane, spice

ROOT = spice.ROOT
DRIVER = f".include {ROOT / 'cells' / 'tx_driver.sp'}"


def driver_includes(session):
    return session.deck("probe", "").count(DRIVER)


@pytest.fixture
def by_hand(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)


# Parent cells

def test_hand_netlist_holds_leaves_and_the_deck_includes_the_driver(tmp_path, by_hand):
    session = spice.Session(tmp_path, spice.corners()["tt"])
    names = spice.defined(session.netlist)
    assert "tx_leg" in names and "tx_driver" not in names
    assert driver_includes(session) == 1


def test_signoff_netlist_gets_the_driver(tmp_path, monkeypatch):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text("\n".join(path.read_text() for path in spice.cell_files()))
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["ss"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(leaves))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    session = spice.Session(tmp_path / "run")
    assert session.given
    assert driver_includes(session) == 1


def test_signoff_netlist_of_includes_gets_the_driver(tmp_path, monkeypatch):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text("".join(f".include {path}\n" for path in spice.cell_files()))
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corners()["tt"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(leaves))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert driver_includes(spice.Session(tmp_path / "run")) == 1
    leaves.write_text(leaves.read_text() + f".include {ROOT / 'cells' / 'tx_driver.sp'}\n")
    assert driver_includes(spice.Session(tmp_path / "again")) == 0


@pytest.mark.parametrize("cells", [["tx_leg", "tx_driver"], ["tx_driver", "tx_leg", "slicer"]])
def test_driver_in_the_netlist_is_not_included_twice(tmp_path, by_hand, cells):
    session = spice.Session(tmp_path, spice.corners()["tt"], cells=cells)
    assert driver_includes(session) == 0
    assert len(re.findall(r"(?im)^\.subckt\s+tx_driver\b", session.netlist.read_text())) == 1


def test_no_driver_without_its_legs(tmp_path, by_hand):
    assert driver_includes(spice.Session(tmp_path / "empty", spice.corners()["tt"], cells=[])) == 0
    behavioural = sorted((ROOT / "benches" / "behavioural").glob("*.sp"))
    assert driver_includes(spice.Session(tmp_path / "behavioural", spice.corners()["tt"], files=behavioural)) == 0


# Hand-run folders

def load_pin():
    specification = importlib.util.spec_from_file_location("pin", ROOT / "benches" / "pin.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_each_wire_factor_has_its_own_folder(tmp_path, monkeypatch, by_hand):
    pin = load_pin()
    monkeypatch.setattr(pin.spice, "ROOT", tmp_path)
    corner = spice.corners()["ss"]
    folders = {pin.session_for(corner.with_wire(wire), "lane").folder for wire in (1, 2, 1.5)}
    assert folders == {tmp_path / "build" / "pin" / name / "lane" for name in ("ss", "ss_wire2", "ss_wire1.5")}


# Clock arrival

class RecordingSession:
    """Takes the deck and answers with slicer clocks of 0.8 V swing, above the corner's supply."""

    def __init__(self, folder, corner):
        self.folder, self.corner, self.decks = folder, corner, {}

    def run(self, name, body, minutes=30):
        self.decks[name] = body
        stop = float(re.search(r"tran 2p (\S+)p", body)[1]) * 1e-12
        t = np.arange(0, stop + 1e-12, 0.5e-12)
        phase = np.mod(t, 2 * lane.UI)
        ramp = np.clip(phase / 20e-12, 0, 1) - np.clip((phase - lane.UI) / 20e-12, 0, 1)
        ck = 0.8 * ramp
        ckb = 0.8 * np.interp(t - lane.UI, t, ramp)
        rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, ck, ckb))
        (self.folder / "clock.txt").write_text("time v(ck_s) v(ckb_s)\n" + rows + "\n")
        return ""


def test_clock_arrival_uses_the_corner_supply(tmp_path):
    corner = spice.corners()["ss"]
    session = RecordingSession(tmp_path, corner)
    arrival = blocks.clock_arrival(session, lane.Timing(), lane.Codes(pu=[0] * 4, pd=[0] * 4))
    references = re.findall(r"(?m)^vref(\d) sref\d 0 (\S+)$", session.decks["clock"])
    assert [float(volts) for _, volts in references] == pytest.approx([(k + 0.5) * 0.665 / 6 for k in range(3)], abs=1e-6)

    # ck_s crosses 0.3325 V 8.31 ps into its 20 ps edge, where the clock's own half swing would give 10 ps
    assert np.mod(arrival.rise, 2 * lane.UI) == pytest.approx(0.3325 / 0.8 * 20e-12, abs=0.1e-12)
    assert np.mod(arrival.fall - lane.UI, 2 * lane.UI) == pytest.approx(0.3325 / 0.8 * 20e-12, abs=0.1e-12)


def test_driver_included_twice_still_runs(tmp_path, by_hand):
    """ngspice ignores a second tx_driver but fails on the .param inside it, so the session drops the body's
    includes of the driver. Level 3 with the tt codes drives 350 mV into 50 ohm."""
    session = spice.Session(tmp_path, spice.corners()["tt"])
    pu = " ".join(str(bit) for code in (0, 14, 27, 40) for bit in lane.bits(code)).replace("1", "vdd")
    pd = " ".join(str(bit) for code in (41, 29, 14, 0) for bit in lane.bits(code)).replace("1", "vdd")
    body = "\n".join([DRIVER, ".include cells/tx_driver.sp",
                      "vdd vdd 0 {vdd}", "vm msb 0 {vdd}", "vl lsb 0 {vdd}",
                      f"xdrv msb lsb {pu} {pd} pad vdd 0 tx_driver", "rload pad 0 50",
                      ".control", "op", "print v(pad)", ".endc"])
    assert ".include" not in session.deck("twice", body).split(DRIVER, 1)[1]
    text = session.run("twice", body)
    assert "redefinition" not in text
    assert float(re.search(r"v\(pad\) = (\S+)", text)[1]) == pytest.approx(0.35, abs=0.01)


def test_single_definitions_drops_a_repeated_subcircuit():
    cell = ".subckt slicer in q vdd vss\n.param ajf=1\nM1 q in vss vss nmos\n.ends slicer\n"
    text = "* zq\n" + cell + ".subckt zq a vdd vss\nx1 a b vdd vss slicer\n.ends zq\n* slicer\n" + cell
    single = spice.single_definitions(text)
    assert single.lower().count(".subckt slicer") == 1
    assert ".subckt zq" in single and "* slicer" in single


def test_single_definitions_refuses_two_different_copies():
    first = ".subckt slicer in q vdd vss\nM1 q in vss vss nmos\n.ends slicer\n"
    second = ".subckt slicer in q vdd vss\nM1 q in vss vss pmos\n.ends slicer\n"
    with pytest.raises(spice.SimulationError):
        spice.single_definitions(first + second)
