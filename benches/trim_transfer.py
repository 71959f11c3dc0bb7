#!/usr/bin/env python3
"""Trim DAC transfer of one transistor slicer at tt: monotonic in the code and of the sign offset_cal assumes."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from breakoutdq import mismatch, spice  # noqa: E402
from breakoutdq.fit import Costs, children_cpu  # noqa: E402
from breakoutdq.spice import SimulationError  # noqa: E402

POSITION = 1  # vdd/4 on CK


def session_for(corner):
    given = os.environ.get("SIGNOFF_DIR")
    if given:
        return spice.Session(Path(given) / "trim_transfer", corner)
    return spice.Session(spice.ROOT / "build" / "trim_transfer" / corner.name, corner)


def verdict(codes, offsets, high, low, vdd, tolerance):
    """The lines to print and the exit code."""
    lines = []
    dead = [codes[index] for (index,) in mismatch.silent(high, low, vdd)]
    if dead:
        lines.append("trim transfer: the slicer was not seen deciding both ways at codes "
                     + " ".join(f"{code:+d}" for code in dead))
        return lines, 1
    fault = mismatch.transfer_fault(codes, offsets, tolerance)
    if fault:
        lines.append(fault)
        return lines, 1
    return lines, 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    corner = spice.corners()["tt"]
    session = session_for(corner)
    costs = Costs()
    codes = mismatch.WALK_CODES
    try:
        offsets, high, low = mismatch.run_transfer(session, costs, codes, position=POSITION)
    except SimulationError as error:
        print(f"trim transfer: {error}", file=sys.stderr)
        return 1

    print("# offset of the slicer at vdd/4 on CK by signed trim code, mV: "
          + ", ".join(f"{code:+d} {value * 1e3:+.2f}" for code, value in zip(codes, offsets)), flush=True)
    edge = [code for code, value in zip(codes, offsets) if abs(value) > mismatch.TRANSFER.range - 2 * mismatch.TRANSFER.resolution]
    if edge:
        print("# at the edge of the search range, so lower bounds: " + " ".join(f"{code:+d}" for code in edge))
    try:
        lines, code = verdict(codes, offsets, high, low, corner.vdd, mismatch.TRANSFER.resolution)
    except ValueError as error:
        print(f"trim transfer: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line, flush=True)
    step = (offsets[-1] - offsets[0]) / (codes[-1] - codes[0])
    print(f"trim_step_mv = {step * 1e3:.6g}")
    print(f"trim_transfer_cpu_s = {children_cpu():.6g}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
