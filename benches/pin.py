#!/usr/bin/env python3
"""The pin's benches: `pin.py blocks` measures the blocks, `pin.py lane` goes on to the whole transistor lane."""

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breakoutdq import lane, spice  # noqa: E402

BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_folder(name):
    given = os.environ.get("SIGNOFF_DIR")
    corner = spice.corner_from_environment().name
    return Path(given) / name if given else spice.ROOT / "build" / "pin" / corner / name


def run_lane(codes, timing, words, behavioural=False, channel=None, step=2e-12, debug=False):
    folder = work_folder("lane" + "_behavioural" * behavioural)
    files = None
    if behavioural:
        files = [BEHAVIOURAL / "digital.inc", *sorted(BEHAVIOURAL.glob("*.sp")),
                 spice.ROOT / "cells" / "pad_esd.sp", spice.ROOT / "cells" / "rx_term.sp"]
    session = spice.Session(folder, files=files) if files else spice.Session(folder)
    body, vectors, symbols, stop = lane.lane_deck(codes, timing, words, step=step, debug=debug)
    if channel:
        body = body.replace(".include channel/board.sp", f".include {channel}")
    else:
        body = body.replace(".include channel/board.sp", f".include {spice.ROOT / 'channel' / 'board.sp'}")
    if behavioural:
        body = f".param strobe_td={timing_strobe(timing)}\n" + body
    started = time.process_time()
    log = session.run("lane", body)
    data = spice.read_wrdata(session.folder / "lane.txt", vectors)
    cpu = spice.measures(log).get("totcputime")
    return data, symbols, cpu


def timing_strobe(timing):
    return 32e-12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["blocks", "lane"])
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--channel")
    parser.add_argument("--words", type=int, default=25)
    parser.add_argument("--debug", action="store_true", help="write the slicer outputs and divided clocks too")
    args = parser.parse_args()
    codes = lane.Codes(pu=[0, 13, 27, 40], pd=[40, 27, 13, 0])
    timing = lane.Timing()
    if args.bench == "lane":
        data, symbols, cpu = run_lane(codes, timing, args.words, args.behavioural, args.channel, debug=args.debug)
        vdd = spice.corner_from_environment().vdd
        thresholds = [(k + 0.5) * vdd / 6 for k in range(3)]
        result = lane.analyse(data, symbols, timing, args.words, thresholds)
        figure("prbs_errors", result.errors)
        figure("prbs_bits", result.bits)
        figure("eye_height_mv", result.eye_height * 1e3)
        figure("eye_width_ui", result.eye_width)
        figure("energy_pj_per_bit", result.energy_per_bit * 1e12)
        if cpu:
            figure("lane_cpu_s", cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
