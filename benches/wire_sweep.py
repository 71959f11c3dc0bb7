#!/usr/bin/env python3
"""The wire sweep: the lane and mismatch benches at wire = 2 at every corner, recorded beside a sign-off run."""

import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import wire_table  # noqa: E402
from wire_table import CORNERS, ROOT  # noqa: E402

FOLDER = ROOT / "build" / "sweep" / "wire2"
BENCHES = {"lane": ["benches/pin.py", "lane"], "mismatch": ["benches/mismatch.py"]}
WIRE = 2


def runs(benches=None):
    return [(bench, corner) for bench in benches or BENCHES for corner in CORNERS]


def command(bench, corner):
    return [sys.executable, *BENCHES[bench], "--corner", corner, "--wire", str(WIRE)]


def run_one(bench, corner):
    folder = FOLDER / f"{bench}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    sources = wire_table.digest(wire_table.hashed_files(bench))

    # The benches take their run folder from SIGNOFF_DIR, so every run keeps to its own.
    code, cpu = wire_table.run_counted(command(bench, corner), folder, wire_table.clean_environment(SIGNOFF_DIR=str(folder)))
    entry = {"bench": bench, "corner": corner, "command": " ".join(command(bench, corner)[1:]),
             "folder": str(folder.relative_to(ROOT)), "sources": sources} | wire_table.outcome(folder, code, cpu)
    state = "ok" if not entry["reason"] else f"failed: {entry['reason']}"
    print(f"{bench} at {corner}, wire {WIRE}: {state}, {entry['cpu_s']:.0f} CPU s", flush=True)
    return entry


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wire1", type=Path, help="values.csv of a sign-off run (build/signoff/breakoutdq/spec/values.csv)")
    parser.add_argument("--source", help="that run as the table's first line names it, e.g. 'the sign-off run of a669455'")
    parser.add_argument("--jobs", type=int, default=6, help="runs at once; a lane run uses up to 3 cores")
    parser.add_argument("--table", type=Path, default=wire_table.TABLE)
    parser.add_argument("--dry-run", action="store_true", help="print the runs and run nothing")
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="run this bench alone and keep the other bench's runs of the last record; the table is "
                             "written once the record holds every run")
    args = parser.parse_args()

    if args.dry_run:
        for bench, corner in runs(args.bench):
            print(f"SIGNOFF_DIR={(FOLDER / f'{bench}_{corner}').relative_to(ROOT)} python3 " + " ".join(command(bench, corner)[1:]))
        print(f"then: the table in {args.table.relative_to(ROOT) if args.table.is_absolute() else args.table}, "
              f"at most {args.jobs} runs at once")
        return 0

    # The wire = 1 source is read before the runs, so a whole sweep never ends without its table. A run of one
    # bench may leave it for the run that completes the record.
    if not args.wire1 and not args.bench:
        parser.error("--wire1 (WIRE1= for make) names the sign-off run's values.csv for the wire = 1 column")
    if args.wire1:
        missing = wire_table.missing_rows(wire_table.read_values(args.wire1), wire_table.read_limits())
        if missing:
            sys.exit(f"{args.wire1} lacks " + ", ".join(f"{row} at {corner}" for row, corner in missing))

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        fresh = list(pool.map(lambda item: run_one(*item), runs(args.bench)))
    # the other bench's runs as the record holds them now, so two sweeps of one bench each may overlap
    kept = []
    if args.bench and wire_table.RECORD.exists():
        kept = [entry for entry in json.loads(wire_table.RECORD.read_text())["runs"] if entry["bench"] not in args.bench]
    # Each run carries the hash of what its bench read when it started. A file changed since then, here or
    # under a kept run, leaves the record without a table.
    record = wire_table.start_record("wire", wire_table.hashed_files())
    record["runs"] = sorted(kept + fresh, key=lambda entry: runs().index((entry["bench"], entry["corner"])))
    stale = [f"{entry['bench']} at {entry['corner']}" for entry in record["runs"]
             if entry.get("sources") != wire_table.digest(wire_table.hashed_files(entry["bench"]))]
    if stale:
        sys.exit("the sources changed since these runs started: " + ", ".join(stale))
    FOLDER.mkdir(parents=True, exist_ok=True)
    wire_table.RECORD.write_text(json.dumps(record, indent=1))
    if len(record["runs"]) < len(runs()) or not args.wire1:
        print(f"record in {wire_table.RECORD.relative_to(ROOT)} holds {len(record['runs'])} of {len(runs())} runs"
              + ("" if args.wire1 else " and no wire = 1 source was given") + ", so no table yet")
        return 0

    found = wire_table.write(record, args.wire1, args.source, args.table)
    for entry in wire_table.failures(found):
        print(f"{entry.row} at {entry.corner}: {entry.status}")
    print(f"record in {wire_table.RECORD.relative_to(ROOT)}, table in {args.table}")
    return 1 if wire_table.failures(found) else 0


if __name__ == "__main__":
    sys.exit(main())
