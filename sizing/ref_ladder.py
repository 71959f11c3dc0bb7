#!/usr/bin/env python3
"""Sizes the reference ladder from the gm/ID tables: pass-switch fins, string and sub-string resistors."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "sizing" / "tables"
CELL = ROOT / "cells" / "ref_ladder.sp"

STRING_POWER_UW = 65  # of the 0.5 mW static budget for ladder and trims
SEGMENT_LOADING = 0.0016  # a sub-string may load its segment by this share
PATH_SHARE = 0.07  # three pass switches against the whole sub-string, worst corner


def read(name):
    with open(TABLES / name) as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def switch_ohm(corner, fins, tap):
    """Resistance of an slvt nmos pass switch at vds = 50 mV with its source at the tap voltage."""
    rows = [row for row in read(f"gmid_{corner}.csv") if row["device"] == "nmos_slvt" and float(row["vds"]) == 0.05]
    vdd = max(float(row["vgs"]) for row in rows)
    vgs = vdd - tap
    row = min(rows, key=lambda row: abs(float(row["vgs"]) - vgs))
    return 0.05 / (float(row["id_ua"]) * 1e-6) / fins


def sizes():
    vdd = 0.7
    string = vdd ** 2 / (STRING_POWER_UW * 1e-6)
    segment = round(string / 16, -2)
    sub = round(segment / SEGMENT_LOADING / 8, -4)
    top_tap = 0.665 / 2
    fins = 1
    while 3 * switch_ohm("ss", fins, top_tap) > PATH_SHARE * 8 * sub:
        fins += 1
    # The six switches around the sub-string in the top segment, typical corner, come out of its last resistor.
    series = 6 * switch_ohm("tt", fins, 7 / 16 * vdd)
    last = round((sub - series) / 1e3) * 1e3
    return {
        "switch_fins": (fins, f"3 in series at the top tap, ss: {3 * switch_ohm('ss', fins, top_tap) / 1e3:.1f} kOhm, "
                              f"under {PATH_SHARE:.0%} of the {8 * sub / 1e3:.0f} kOhm sub-string"),
        "segment_ohm": (segment, f"8 segments and a top of 8 more: {vdd ** 2 / (16 * segment) * 1e6:.0f} uW at tt"),
        "sub_ohm": (sub, f"loads a segment by {segment / (8 * sub):.2%}"),
        "last_sub_ohm": (last, f"sub-string resistor less the six pass switches ({series / 1e3:.1f} kOhm at tt, top segment)"),
    }


def cell_values():
    text = CELL.read_text()
    fins = {int(match) for match in re.findall(r"(?m)^N\w+ \S+ \S+ \S+ vss nmos_slvt l=20n nfin=(\d+)", text)}
    segment = re.search(r"(?m)^Rc0 \S+ \S+ \{(\d+)\*rscale\}", text)[1]
    sub = re.search(r"(?m)^Rf0 \S+ \S+ \{(\d+)k\*rscale\}", text)[1]
    last = re.search(r"(?m)^Rf7 \S+ \S+ \{(\d+)k\*rscale\}", text)[1]
    return {"switch_fins": fins, "segment_ohm": float(segment), "sub_ohm": float(sub) * 1e3, "last_sub_ohm": float(last) * 1e3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    wanted = sizes()
    for name, (value, reason) in wanted.items():
        print(f"{name:14s} {value:>10g}  {reason}")
    if args.check:
        found = cell_values()
        bad = [name for name, (value, _) in wanted.items()
               if (found[name] != {value} if name == "switch_fins" else found[name] != value)]
        if bad:
            print(f"cells/ref_ladder.sp differs from the sizing in: {', '.join(bad)} ({found})")
            return 1
        print("cells/ref_ladder.sp matches")
    return 0


if __name__ == "__main__":
    sys.exit(main())
