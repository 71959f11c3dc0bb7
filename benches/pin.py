#!/usr/bin/env python3
"""The pin's benches: `blocks`, the model's eye on the logic's ZQ codes, and `lane`, the blocks and the whole lane."""

import argparse
import dataclasses
import json
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breakoutdq import blocks, fit, lane, measure, model, spice, zq  # noqa: E402

BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"
WORDS = 24  # 192 symbols: 40 of settling, 127 compared, and the pipeline of both pins
TX_LATENCY = 4  # UI from the capture edge of tx_retime to the NAND window of the word's first symbol
TRAIN = Path(__file__).resolve().parent / "train.py"
SETTLE, COMPARED = 40, 127
NOISE_RMS, JITTER_RMS, BER = 1.5e-3, 1e-12, 1e-12


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def session_for(corner, name, files=None):
    given = os.environ.get("SIGNOFF_DIR")
    label = "signoff"
    if corner:
        label = corner.name + (f"_wire{corner.wire:g}" if corner.wire != 1 else "")
    folder = Path(given) / name if given else spice.ROOT / "build" / "pin" / label / name
    return spice.Session(folder, corner, files=files)


class TrainingError(RuntimeError):
    pass


def train(session, params_path, zq_only=False):
    """The logic's training on the model: the codes it holds at the end and its status. With zq_only the
    logic runs ZQ alone."""
    out = session.folder / "trained.json"
    out.unlink(missing_ok=True)
    done = subprocess.run([sys.executable, str(TRAIN), "--params", str(params_path), "--out", str(out)]
                          + (["--zq-only"] if zq_only else []), capture_output=True, text=True, timeout=30 * 60)
    (session.folder / "train.log").write_text(done.stdout + done.stderr)
    if not out.exists():
        raise TrainingError(f"training on the model wrote no codes (exit code {done.returncode}); see {session.folder / 'train.log'}")
    trained = json.loads(out.read_text())
    status = trained["status"]
    trained["complete"] = done.returncode == 0 and bool(status["done"]) and status["error"] == "none"
    if not trained["complete"] and (zq_only or status["stage"] in ("idle", "reset", "zq")):
        raise TrainingError(f"training on the model stopped in stage {status['stage']} with error {status['error']}, "
                            "before it had driver codes")
    return trained


def model_eye(lane_model, thresholds=None, words=WORDS, first=SETTLE):
    """The model's slicer-input waveform on the lane's symbols, through the lane's eye measurement: boundaries
    on the crossings, COMPARED symbols in the eye from symbol first."""
    symbols = lane.sent_symbols(127)
    sent = np.array([symbols[n % len(symbols)] for n in range(8 * words)])
    samples = int((8 * words + 4) * lane.UI / fit.DT)
    wave = lane_model.waveform(sent, samples)
    return lane.model_eye(wave, sent, fit.DT, thresholds, first, COMPARED)


def receiver_side(session, costs):
    return blocks.ref_table(session), fit.receiver_fits(session, costs)


def run_transmit(session):
    """The blocks bench: the zq block, the driver fit and crosstalk, the logic's ZQ on that model, and the
    model's eye on the codes it found. No receiver block is fitted and nothing is trained past ZQ, so a receiver
    fault cannot stop the bench before its figure."""
    costs = fit.Costs()
    with ThreadPoolExecutor(max_workers=1) as pool:
        coupled = pool.submit(fit.crosstalk, session, costs)
        front_end = fit.zq_front_end(session, costs)
        calibration = zq.calibrate(front_end.legs, session.corner.vdd)
        driver_fit = fit.driver(session, costs, calibration.pu, calibration.pd)
        coupled = coupled.result()
    params = fit.transmit_parameters(session, front_end, calibration, driver_fit, coupled)
    params["cpu_s"] = costs.seconds
    path = fit.write(params, session.folder / "params.json")
    note(f"transmit-side model parameters {path}: "
         + ", ".join(f"{name} {seconds:.0f}" for name, seconds in costs.seconds.items()) + " CPU s")

    before = children_cpu()
    trained = train(session, path, zq_only=True)
    note(f"the logic's ZQ on the model: pull-up {trained['pu']}, pull-down {trained['pd']} by level 0..3, "
         f"{children_cpu() - before:.0f} CPU s")
    with model.Model(path) as lane_model:
        lane_model.set_tx_codes(trained["pu"], trained["pd"])
        eye = model_eye(lane_model)
    note(f"model eye on the lane's PRBS7 with the best threshold of each eye, {SETTLE} symbols of settling and "
         f"{COMPARED} compared: heights " + ", ".join(f"{height * 1e3:.1f}" for height in eye.heights) + " mV")
    figure("model_eye_height_mv", eye.worst_height * 1e3)


def run_blocks(session):
    vdd = session.corner.vdd
    costs = fit.Costs()

    # The strobe walk and the receiver's runs need nothing from the zq block, so they run beside it, each
    # ngspice on its own core. The walk is the longest run before training.
    with ThreadPoolExecutor(max_workers=2) as pool:
        walk = pool.submit(blocks.strobe_sweep, session)
        side = pool.submit(receiver_side, session, costs)
        front_end = fit.zq_front_end(session, costs)
        zq_costs = {name: seconds for name, seconds in costs.seconds.items() if name.startswith("zq_")}
        calibration = zq.calibrate(front_end.legs, vdd)
        driver_fit = fit.driver(session, costs, calibration.pu, calibration.pd)
        sweep = walk.result()
        refs, received = side.result()
    note("zq block for the model: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in zq_costs.items()) + " CPU s")
    note(f"ZQ sequence on the zq block's leg tables: pull-up {calibration.pu}, pull-down {calibration.pd} by level 0..3")
    note(f"strobe walk 0 to 63 and back in Gray steps: {sweep.edges} slicer-clock edges, {sweep.lost} lost, "
         f"{sweep.extra} extra, {session.cpu['strobe']:.0f} CPU s")
    steps = measure.delay_steps(sweep.delays)
    figure("delay_step_ps", steps.largest_step * 1e12)
    figure("delay_range_ps", steps.range * 1e12)
    figure("delay_monotonic", int(steps.monotonic))
    figure("divider_slips", sweep.slips)

    params = fit.parameters(session, front_end, calibration, sweep, refs, costs, driver_fit, received)
    path = fit.write(params, session.folder / "params.json")
    fits = {name: seconds for name, seconds in params["cpu_s"].items() if not name.startswith("zq_")}
    note(f"model parameters {path}: " + ", ".join(f"{name} {seconds:.0f}" for name, seconds in params["cpu_s"].items())
         + f" CPU s, {sum(fits.values()):.0f} in all past the zq block")

    before = children_cpu()
    trained = train(session, path)
    note(f"training on the model: {children_cpu() - before:.0f} CPU s")
    codes = lane.Codes(pu=trained["pu"], pd=trained["pd"], refs=trained["refs"], trims=trained["trims"],
                       strobe=trained["strobe"])
    if trained["complete"]:
        note(f"codes found by the logic on the model: {dataclasses.asdict(codes)}")
    else:
        status = trained["status"]
        note(f"training on the model stopped in stage {status['stage']} with error {status['error']}: the driver "
             f"codes {codes.pu}, {codes.pd} are the logic's ZQ result, and the receiver has no trained codes")

    levels, rout = zq.level_figures(session, codes)
    note("pad levels into 50 ohm: " + ", ".join(f"{level * 1e3:.2f} mV" for level in levels))
    figure("rlm", measure.rlm(levels))
    for level, value in enumerate(rout):
        figure(f"rout_level{level}_ohm", value)

    thresholds = [float(refs[k][codes.refs[k]]) for k in range(3)] if trained["complete"] else None
    with model.Model(path) as lane_model:
        lane_model.set_tx_codes(codes.pu, codes.pd)
        eye = model_eye(lane_model, thresholds)
        margin, _ = lane_model.margin(BER, NOISE_RMS, JITTER_RMS)
    note(f"model eye on the lane's PRBS7, {SETTLE} symbols of settling and {COMPARED} compared: heights "
         + ", ".join(f"{height * 1e3:.1f}" for height in eye.heights) + " mV")
    figure("model_eye_height_mv", eye.worst_height * 1e3)
    note(f"statistical margin, an estimate at {BER:g} with {NOISE_RMS * 1e3:g} mV rms noise and "
         f"{JITTER_RMS * 1e12:g} ps rms jitter")
    figure("margin_1e12_ui", margin)
    return codes, trained["complete"], sweep, refs, params


def running_from(data, vdd):
    """The time from which the lane's waveforms are read. Until the forwarded clock has run a few cycles the
    dividers start up in any state, which takes one word at tt and three at ff, and lane.word_reads passes over
    only two start-up words. So the waveforms are read from two word-clock edges before the first edge of
    ck1p5_0 that finds ck1p5_1's last rise 7 UI back."""
    reads = measure.crossings(data["x"], data["v(ck1p5_0)"], vdd / 2, "rise")
    later = measure.crossings(data["x"], data["v(ck1p5_1)"], vdd / 2, "rise")
    for index, read in enumerate(reads):
        before = later[later < read]
        if before.size and abs(read - before[-1] - 7 * lane.UI) <= lane.UI / 2:
            return float(reads[max(index - 2, 0)] - lane.UI)
    raise ValueError("ck1p5_1 never rises a UI after ck1p5_0")


def from_time(data, start):
    kept = data["x"] >= start
    return {name: values[kept] for name, values in data.items()}


def decision_errors(data, result, symbols, params, thresholds):
    """The trained decision instant of each interleave (its slicer clock's rising edges plus the fitted
    clock-to-sample delay) against the middle of the transistor eye at each threshold, by (interleave,
    threshold), averaged over the clock edges of the compared symbols."""
    vdd = float(np.max(data["v(ck_s)"]))
    sent = np.array([symbols[n % len(symbols)] for n in range(8 * WORDS)])
    window = (result.origin + result.first * lane.UI, result.origin + (result.first + COMPARED) * lane.UI)
    centres = fit.eye_centres(data["x"], data["v(rxpad)"], lane.UI, sent, result.origin, window, thresholds)
    errors = {}
    for interleave, clock in enumerate(("v(ck_s)", "v(ckb_s)")):
        edges = measure.crossings(data["x"], data[clock], vdd / 2, "rise")
        edges = edges[(edges > window[0]) & (edges < window[1])]
        instants = edges + params["slicer"]["clk_to_sample_s"]
        for k, centre in enumerate(centres):
            found = [fit.phase_error(instant, result.origin, centre) for instant in instants]
            errors[(interleave, k)] = float(np.mean(found))
    return errors


def run_lane(session, codes, trained, sweep, refs, params, words=WORDS):
    vdd = session.corner.vdd
    timing = lane.Timing(tx_latency=TX_LATENCY)

    if not trained:
        raise TrainingError("the logic's training did not finish on the model, so the lane has no thresholds, "
                            "trims or strobe code to run with")

    # The TX run gives the symbol boundary at the TX pad, which times the neighbours and the forwarded clock.
    received = blocks.tx_prerun(session, codes, timing)
    timing = dataclasses.replace(timing, tx_delay=received.tx_delay)
    thresholds = [float(refs[k][codes.refs[k]]) for k in range(3)]

    body, vectors, symbols, _ = lane.lane_deck(codes, timing, words, thresholds=thresholds, debug=True)
    session.run("lane", body, minutes=50)
    lane_cpu = session.cpu["lane"]
    data = spice.read_wrdata(session.folder / "lane.txt", vectors)
    start = running_from(data, vdd)
    note(f"the dividers run from {start * 1e12:.0f} ps on, where the lane's words are read from")
    data = from_time(data, start)
    result = lane.analyse(data, symbols, timing, words, thresholds, vdd)
    summary = {"vectors": vectors, "origin": result.origin, "settle": SETTLE, "compared": COMPARED, "thresholds": thresholds,
               "codes": dataclasses.asdict(codes), "eye_heights": result.eye.heights, "eye_widths": result.eye.widths}
    (session.folder / "lane.json").write_text(json.dumps(summary, indent=1))
    figure("prbs_errors", result.errors)
    figure("prbs_bits", result.bits)
    figure("eye_height_mv", result.eye_height * 1e3)
    figure("eye_width_ui", result.eye_width)
    figure("energy_pj_per_bit", result.energy_per_bit * 1e12)
    figure("lane_cpu_s", lane_cpu)

    errors = decision_errors(data, result, symbols, params, thresholds)
    note("decision instant from the transistor eye's centre (ps), interleave 0 then 1, thresholds 0..2: "
         + ", ".join(f"{value * 1e12:+.1f}" for value in errors.values()))
    figure("decision_error_ps", max(abs(value) for value in errors.values()) * 1e12)

    with model.Model(session.folder / "params.json") as lane_model:
        lane_model.set_tx_codes(codes.pu, codes.pd)
        eye = model_eye(lane_model, thresholds, words, result.first)
    height_error = 100 * (eye.worst_height - result.eye_height) / result.eye_height
    width_error = eye.worst_width - result.eye_width
    note(f"model eye over the lane's compared symbols {result.first} to {result.first + COMPARED - 1}: heights "
         + ", ".join(f"{height * 1e3:.1f}" for height in eye.heights) + " mV, widths "
         + ", ".join(f"{width:.3f}" for width in eye.widths) + f" UI; worst height {height_error:+.1f} % and worst "
         f"width {width_error:+.3f} UI against the transistor lane")
    figure("model_eye_error_pct", abs(height_error))
    figure("model_width_error_ui", abs(width_error))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", help="run by hand at this corner of the locked limits (signoff sets its own)")
    parser.add_argument("--wire", type=float, help="wire-load factor for a run by hand")
    parser.add_argument("--behavioural", action="store_true", help="the lane on the behavioural stand-ins")
    args = parser.parse_args()
    corner = spice.hand_corner(args.corner, args.wire)

    if args.behavioural:
        files = [BEHAVIOURAL / "digital.inc", *sorted(BEHAVIOURAL.glob("*.sp")),
                 spice.ROOT / "cells" / "pad_esd.sp", spice.ROOT / "cells" / "rx_term.sp"]
        session = session_for(corner or spice.corner_from_environment(), "behavioural", files)
        codes = lane.Codes(pu=[0, 13, 27, 40], pd=[40, 27, 13, 0])
        timing = lane.Timing(tx_latency=TX_LATENCY)
        body, vectors, symbols, _ = lane.lane_deck(codes, timing, WORDS)
        session.run("lane", ".param strobe_td=32p\n" + body)
        data = spice.read_wrdata(session.folder / "lane.txt", vectors)
        vdd = session.corner.vdd
        result = lane.analyse(data, symbols, timing, WORDS, [(k + 0.5) * vdd / 6 for k in range(3)], vdd)
        figure("prbs_errors", result.errors)
        figure("prbs_bits", result.bits)
        figure("eye_height_mv", result.eye_height * 1e3)
        figure("eye_width_ui", result.eye_width)
        return 0

    session = session_for(corner, args.bench)
    if args.bench == "blocks":
        run_transmit(session)
    else:
        codes, trained, sweep, refs, params = run_blocks(session)
        run_lane(session, codes, trained, sweep, refs, params)
    figure(f"{args.bench}_bench_cpu_s", children_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
