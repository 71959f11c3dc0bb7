#!/usr/bin/env python3
"""The crossed sweep: each block's shortest bench at the four crossed corners, recorded in a generated table."""

import argparse
import json
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import wire_table  # noqa: E402
from breakoutdq.crossed import BENCHES, CROSSINGS, TITLES, hashed_files  # noqa: E402
from wire_table import ROOT, escape  # noqa: E402

FOLDER = ROOT / "build" / "crossed"
TABLE = ROOT / "doc" / "crossed_corners_table.rst"
GUARD = "ran past"  # spice.Session's wall-time guard on an ngspice run


def command(bench, crossing, folder):
    if bench.kind == "deck":
        return [sys.executable, "-m", "breakoutdq.deck", f"benches/blocks/{bench.name}.sp", "--crossing", crossing,
                "--work", str(folder)]
    if bench.kind == "strobe":
        # the script keeps its crossed runs in build/crossed/<crossing>/strobe_dly_codes itself
        return [sys.executable, "benches/blocks/strobe_dly_codes.py", "--crossing", crossing]
    if bench.kind == "zq":
        return [sys.executable, "-m", "breakoutdq.zq_block", "--crossing", crossing, "--work", str(folder)]
    raise ValueError(f"{bench.name}: no way to run a bench of kind {bench.kind}")


def selected(only):
    """(bench, crossing) pairs, all of them or those that --only names as BENCH or BENCH:CROSSING."""
    pairs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]
    if not only:
        return pairs
    chosen = []
    for item in only:
        name, _, crossing = item.partition(":")
        if name not in {bench.name for bench in BENCHES} or (crossing and crossing not in CROSSINGS):
            raise SystemExit(f"--only {item}: no such bench or crossing")
        chosen += [(bench, where) for bench, where in pairs if bench.name == name and crossing in ("", where)]
    return chosen


def run_one(bench, crossing):
    folder = FOLDER / crossing / bench.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    code, cpu = wire_table.run_counted(command(bench, crossing, folder), folder, wire_table.clean_environment())
    entry = {"bench": bench.name, "crossing": crossing, "command": " ".join(command(bench, crossing, folder)[1:]),
             "folder": str(folder.relative_to(ROOT))} | wire_table.outcome(folder, code, cpu)
    entry["state"] = state(entry)
    print(f"{bench.name} at {crossing}: {entry['state']}, {entry['cpu_s']:.0f} CPU s", flush=True)
    return entry


def state(entry):
    """'ran', 'stopped: reason', or 'failed: reason' for output that can't be read. The zq bench exits 1 on
    misses of its own checks after printing every figure, so that exit is a run with misses, which its misses
    figure carries."""
    if entry["exit"] == 0 and not entry["reason"]:
        return "ran"
    if entry["exit"] == 1 and entry["figures"].get("misses", 0) > 0 and "cpu_s" in entry["figures"]:
        return "ran"
    reason = entry["reason"] or f"exit code {entry['exit']}"
    if entry["exit"] == 0:
        return f"failed: {reason}"
    if GUARD in reason:
        return f"stopped by the run's wall-time guard: {reason}"
    return f"stopped: {reason}"


def verdicts(bench, entry):
    """{figure label: (text, missed)} of one run. A checked figure that a finished run did not print is a miss."""
    found = {}
    absent = "not printed" if entry["state"] == "ran" else outcome_word(entry)
    crossing = entry["crossing"]
    for check in bench.checks:
        if check.figure not in entry["figures"]:
            found[check.label] = (absent, crossing in check.at)
            continue
        value = check.value(entry["figures"])
        missed = crossing in check.at and not check.met(entry["figures"], crossing)
        found[check.label] = (f"{value:.4g}" + (" (missed)" if missed else ""), missed)
    for label, figure in bench.reported:
        value = entry["figures"].get(figure)
        found[label] = (absent, False) if value is None else (f"{value:.4g}", False)
    return found


def outcome_word(entry):
    return "failed" if entry["state"].startswith("failed") else "stopped"


def limit_text(check):
    low, high = check.low, check.high
    unit = " vdd" if check.per_vdd else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"≥ {low:g}{unit}"
    elif high == 0:
        text = "0"
    else:
        text = f"≤ {high:g}{unit}"
    if check.magnitude:
        text = "magnitude " + text
    if check.at != tuple(CROSSINGS):
        text += " at " + ", ".join(check.at)
    return text


def summary(bench, entry):
    if entry is None:
        return "not run"
    if entry["state"] != "ran":
        return outcome_word(entry)
    missed = sum(1 for _, miss in verdicts(bench, entry).values() if miss)
    return f"{missed} missed" if missed else "met"


def list_table(rows, header, title=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def table_text(record):
    runs = {(entry["bench"], entry["crossing"]): entry for entry in record["runs"]}
    crossings = list(CROSSINGS)
    lines = wire_table.stamp("crossed", "benches/crossed.py", record) + [""]
    lines += ["Every figure below is from the schematic (pre-layout, estimated wire loads, ``wire = 1``), one ngspice "
              "thread a run. CPU is user plus system time of the whole bench, ngspice included.", ""]

    rows = [[bench.block, f"``{bench.name}``", *(summary(bench, runs.get((bench.name, c))) for c in crossings)]
            for bench in BENCHES]
    lines += list_table(rows, ["block", "bench", *crossings], "Crossed corners, by bench")

    for bench in BENCHES:
        entries = [runs.get((bench.name, c)) for c in crossings]
        found = [verdicts(bench, entry) if entry else {} for entry in entries]
        rows = []
        for check in bench.checks:
            rows.append([check.label, limit_text(check), *(item.get(check.label, ("not run", False))[0] for item in found)])
        for label, _ in bench.reported:
            rows.append([label, "", *(item.get(label, ("not run", False))[0] for item in found)])
        rows.append(["run", "", *("not run" if entry is None else escape(entry["state"]) for entry in entries)])
        rows.append(["CPU (s)", "", *("" if entry is None else f"{entry['cpu_s']:.0f}" for entry in entries)])
        lines += list_table(rows, ["figure", "limit", *crossings], f"{bench.block}, ``{bench.name}``, schematic")
    return "\n".join(lines)


def misses(record):
    benches = {bench.name: bench for bench in BENCHES}
    found = []
    for entry in record["runs"]:
        bench = benches[entry["bench"]]
        if entry["state"] != "ran":
            found.append(f"{bench.name} at {entry['crossing']}: {entry['state']}")
        found += [f"{bench.name} at {entry['crossing']}: {label} {text}"
                  for label, (text, miss) in verdicts(bench, entry).items() if miss and entry["state"] == "ran"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6, help="runs at once, one ngspice thread each")
    parser.add_argument("--only", nargs="*", help="BENCH or BENCH:CROSSING; the table then goes to build/crossed")
    parser.add_argument("--dry-run", action="store_true", help="print the runs and run nothing")
    args = parser.parse_args()
    pairs = selected(args.only)
    table = FOLDER / TABLE.name if args.only else TABLE

    if args.dry_run:
        for bench, crossing in pairs:
            print("python3 " + " ".join(command(bench, crossing, (FOLDER / crossing / bench.name).relative_to(ROOT))[1:]))
        print(f"then: the table in {table.relative_to(ROOT)}, at most {args.jobs} runs at once")
        return 0

    record = wire_table.start_record("crossed", hashed_files())
    record["crossings"] = {name: TITLES[name] for name in CROSSINGS}
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        record["runs"] = list(pool.map(lambda item: run_one(*item), pairs))
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "sweep.json").write_text(json.dumps(record, indent=1))
    table.write_text(table_text(record))

    found = misses(record)
    for line in found:
        print(line)
    print(f"record in {(FOLDER / 'sweep.json').relative_to(ROOT)}, table in {table.relative_to(ROOT)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
