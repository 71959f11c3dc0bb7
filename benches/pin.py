#!/usr/bin/env python3
"""The pin's benches: `pin.py blocks` measures the blocks, `pin.py lane` goes on to the whole transistor lane."""

import argparse
import dataclasses
import json
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breakoutdq import blocks, lane, measure, spice, zq  # noqa: E402

BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"
WORDS = 25  # 200 symbols: 40 of settling, 127 compared, and the pipeline of both pins
TX_LATENCY = 4  # UI from the capture edge of tx_retime to the NAND window of the word's first symbol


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


def run_blocks(session):
    vdd = session.corner.vdd
    legs = zq.leg_currents(session, vdd)
    calibration = zq.calibrate(legs, vdd)
    note(f"driver codes: pull-up {calibration.pu}, pull-down {calibration.pd} by level 0..3")
    levels, rout = zq.level_figures(session, calibration)
    note("pad levels into 50 ohm: " + ", ".join(f"{level * 1e3:.2f} mV" for level in levels))
    figure("rlm", measure.rlm(levels))
    for level, value in enumerate(rout):
        figure(f"rout_level{level}_ohm", value)

    sweep = blocks.strobe_sweep(session)
    steps = measure.delay_steps(sweep.delays)
    figure("delay_step_ps", steps.largest_step * 1e12)
    figure("delay_range_ps", steps.range * 1e12)
    figure("delay_monotonic", int(steps.monotonic))
    figure("divider_slips", sweep.slips)
    return calibration, sweep


def run_lane(session, calibration, sweep, words=WORDS):
    vdd = session.corner.vdd
    timing = lane.Timing(tx_latency=TX_LATENCY)
    codes = lane.Codes(pu=calibration.pu, pd=calibration.pd)

    refs = blocks.ref_table(session)
    received = blocks.tx_prerun(session, codes, timing)
    timing = dataclasses.replace(timing, tx_delay=received.tx_delay)
    codes.refs = [blocks.nearest_code(refs[k], received.thresholds[k]) for k in range(3)]
    thresholds = [float(refs[k][codes.refs[k]]) for k in range(3)]
    note("received eye before training: " + ", ".join(f"{height * 1e3:.1f} mV" for height in received.eye.heights)
         + f"; thresholds {', '.join(f'{volts * 1e3:.1f}' for volts in received.thresholds)} mV, codes {codes.refs}")

    codes.trims = blocks.trims(session, thresholds)
    trims = codes.trims
    arrival = blocks.clock_arrival(session, timing, codes)
    codes.strobe, error = blocks.strobe_code(sweep.delays, arrival, received.centre)
    note(f"trims {trims}, strobe code {codes.strobe} ({error * 1e12:.1f} ps from the eye centre)")

    body, vectors, symbols, _ = lane.lane_deck(codes, timing, words, thresholds=thresholds)
    before = children_cpu()
    session.run("lane", body, minutes=50)
    lane_cpu = children_cpu() - before
    data = spice.read_wrdata(session.folder / "lane.txt", vectors)
    result = lane.analyse(data, symbols, timing, words, thresholds, vdd)
    summary = {"vectors": vectors, "origin": result.origin, "settle": 40, "compared": 127, "thresholds": thresholds,
               "codes": dataclasses.asdict(codes), "eye_heights": result.eye.heights, "eye_widths": result.eye.widths}
    (session.folder / "lane.json").write_text(json.dumps(summary, indent=1))
    figure("prbs_errors", result.errors)
    figure("prbs_bits", result.bits)
    figure("eye_height_mv", result.eye_height * 1e3)
    figure("eye_width_ui", result.eye_width)
    figure("energy_pj_per_bit", result.energy_per_bit * 1e12)
    figure("lane_cpu_s", lane_cpu)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--corner", help="run by hand at this corner of the locked limits (signoff sets its own)")
    parser.add_argument("--wire", type=float, help="wire-load factor for a run by hand")
    parser.add_argument("--behavioural", action="store_true", help="the lane on the behavioural stand-ins")
    args = parser.parse_args()
    corner = None
    if args.corner or not os.environ.get("SIGNOFF_CORNER"):
        corner = spice.corners()[args.corner or "tt"]
        if args.wire:
            corner = corner.with_wire(args.wire)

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
    calibration, sweep = run_blocks(session)
    if args.bench == "lane":
        run_lane(session, calibration, sweep)
    figure(f"{args.bench}_bench_cpu_s", children_cpu())
    return 0


if __name__ == "__main__":
    sys.exit(main())
