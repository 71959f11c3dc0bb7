"""Board channel checks, run in ngspice."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from breakoutdq.spice import Session, SimulationError, corners, measures, read_wrdata  # noqa: E402

BOARD = ROOT / "channel" / "board.sp"
WORK = ROOT / "build" / "channel" / "tests"
PORTS = [f"{line}_{end}" for end in ("in", "out") for line in ("a", "v", "b", "ckp", "ckn")]
HEADER = re.compile(r"(?m)^\.subckt\s+board_channel\s+" + r"\s+".join(PORTS) + r"\s+vss\s*$")
ELEMENT = re.compile(r"^[RLCKT]\w*(\s+\S+){3,}$", re.I)
WARNING = re.compile(r"(?im)can't find model|can't parse|is not a valid|ignored")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UI = 1 / 12e9
EDGE = 1e-12
START = 20e-12


def check_board(board):
    """The netlist must hold one complete board_channel of R, L, C, K and T lines and nothing else."""
    board = Path(board)
    if not board.is_file():
        raise SimulationError(f"{board}: no channel netlist")
    text = board.read_text(errors="replace")
    if not HEADER.search(text) or not re.search(r"(?m)^\.ends\s+board_channel\s*$", text):
        raise SimulationError(f"{board}: no complete board_channel subcircuit")
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends")):
            continue
        if not line.isascii() or not line.isprintable() or not ELEMENT.match(line):
            raise SimulationError(f"{board}:{number}: not a channel element: {line[:60]!r}")
    return text


def run(name, drives, control, board=BOARD):
    """Every end of the channel behind 50 Ohm, drives {port: source} on some; returns the log and the run folder."""
    check_board(board)
    lines = [f".include {Path(board).resolve()}"]
    for port in PORTS:
        if port in drives:
            lines += [f"vs_{port} s_{port} 0 {drives[port]}", f"rs_{port} s_{port} {port} 50"]
        else:
            lines.append(f"rt_{port} {port} 0 50")
    lines += [f"x_channel {' '.join(PORTS)} 0 board_channel", ".options method=gear", ".control", *control, ".endc"]
    session = Session(WORK / name, corners()["tt"], cells=[])
    text = session.run(name, "\n".join(lines))
    if bad := WARNING.search(text):
        raise SimulationError(f"{name}: ngspice warned ({bad[0]}); see {session.folder / name}.log")
    return text, session.folder


def response_db(name, drives, probe, frequency=6e9, board=BOARD):
    """The probe expression in dB at one frequency; with 2 V behind 50 Ohm, v(v_out) gives S21."""
    control = [f"ac lin 3 {frequency - 1e6:.6g} {frequency + 1e6:.6g}", f"let response_db = db({probe})",
               f"meas ac response find response_db at={frequency:.6g}"]
    text, _ = run(name, drives, control, board)
    found = measures(text).get("response")
    if found is None or not np.isfinite(found):
        raise SimulationError(f"{name}: no response at {frequency:g} Hz")
    return found


def line_delay(board=BOARD):
    found = re.search(r"(?im)^T_v\s.*\btd=([-+\d.e]+)([fpnum]?)", check_board(board))
    return float(found[1]) * SUFFIX[found[2].lower()]


def test_victim_loss():
    assert response_db("victim_loss", {"v_in": "dc 0 ac 2"}, "v(v_out)") == pytest.approx(-3.5, abs=0.1)


@pytest.mark.parametrize("neighbour", ["a", "b"])
def test_far_end_coupling(neighbour):
    assert response_db(f"fext_{neighbour}", {f"{neighbour}_in": "dc 0 ac 2"}, "v(v_out)") == pytest.approx(-35, abs=1)


def test_clock_pair_loss():
    victim = response_db("pair_victim", {"v_in": "dc 0 ac 2"}, "v(v_out)")
    pair = response_db("pair_differential", {"ckp_in": "dc 0 ac 1", "ckn_in": "dc 0 ac 1 180"}, "v(ckp_out) - v(ckn_out)")
    assert abs(pair - victim) < 0.3


def pulse_spectrum(frequency):
    """A 1 V pulse one UI wide at half height, with 1 ps edges, starting at START."""
    centre = START + EDGE / 2 + UI / 2
    return UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE) * np.exp(-2j * np.pi * frequency * centre)


def test_pulse_response_matches_s21():
    step, points, padded = 125e6, 1025, 16384
    delay = line_delay()
    source = f"dc 0 ac 2 pulse(0 1 {START:.6g} {EDGE:.6g} {EDGE:.6g} {UI - EDGE:.6g} 10n)"
    control = ["set wr_singlescale", "set wr_vecnames",
               f"ac lin {points} 0 {step * (points - 1):.6g}",
               "let s21_real = real(v(v_out))", "let s21_imag = imag(v(v_out))",
               "wrdata s21.txt s21_real s21_imag",
               f"tran 1p {delay + START + 14 * UI:.6g} 0 1p",
               "wrdata pulse.txt v(v_out)"]
    _, folder = run("pulse", {"v_in": source}, control)
    spectrum = read_wrdata(folder / "s21.txt", ["s21_real", "s21_imag"])
    pulse = read_wrdata(folder / "pulse.txt", ["v(v_out)"])

    # reference: S21 with the T-line delay taken out, times the pulse, back to time
    frequency = spectrum["x"]
    s21 = (spectrum["s21_real"] + 1j * spectrum["s21_imag"]) * np.exp(2j * np.pi * frequency * delay)
    reference = np.fft.irfft(s21 / 2 * pulse_spectrum(frequency), n=padded) * padded * step
    time = np.arange(padded) / (padded * step)

    window = (time >= START) & (time <= START + 12 * UI)
    simulated = np.interp(time[window], pulse["x"] - delay, pulse["v(v_out)"])
    expected = reference[window]
    peak = expected.max()
    assert abs(simulated.max() - peak) / peak < 0.02
    assert np.sqrt(np.mean((simulated - expected) ** 2)) / peak < 0.02


def test_broken_netlists_raise(tmp_path):
    text = BOARD.read_text()
    missing = tmp_path / "missing.sp"
    truncated = tmp_path / "truncated.sp"
    truncated.write_text(text[:len(text) // 2])
    junk = tmp_path / "junk.sp"
    junk.write_text(text.replace("\nL_v2 ", "\n\x00\x13 ~~~\nL_v2 ", 1))
    value = tmp_path / "value.sp"
    value.write_text(re.sub(r"(?m)^(L_v2 \S+ \S+ )(\S+)", r"\g<1>12x\2", text, count=1))
    unknown = tmp_path / "unknown.sp"
    unknown.write_text(re.sub(r"(?m)^(K_a_v1 \S+ )L_v1", r"\1L_v9", text, count=1))
    for name, board in (("missing", missing), ("truncated", truncated), ("junk", junk), ("value", value), ("unknown", unknown)):
        with pytest.raises(SimulationError):
            response_db(f"broken_{name}", {"v_in": "dc 0 ac 2"}, "v(v_out)", board=board)


def test_failed_run_raises():
    with pytest.raises(SimulationError):
        response_db("failed_run", {"v_in": "dc 0 ac 2"}, "v(nowhere)")


def test_generator_check():
    done = subprocess.run([sys.executable, "channel/make_channel.py", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
