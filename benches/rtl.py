#!/usr/bin/env python3
"""The logic's bench: dq_top on Verilator with its loops closed through the lane model, cocotb cases."""

import argparse
import ast
import fcntl
import hashlib
import json
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["dq_pkg.sv", "clock_select.sv", "prbs_gen.sv", "dq_tx.sv", "dq_rx.sv", "regs.sv", "zq_cal.sv", "offset_cal.sv",
       "vref_scan.sv", "strobe_scan.sv", "train.sv", "dq_top.sv"]
TESTS = ROOT / "tests" / "rtl"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
LISTED = TESTS / "listed_misses.txt"
SIMULATION = ROOT / "build" / "rtl" / "verilator"
# The reset test needs a four-state simulator, which Verilator is not.
ICARUS_CASES = ["reset_unknown"]
WORKERS = 4
PHASE_STEPS = ["2", "4", "5", "6"]
# started first, since each holds several trainings
LONG_CASES = ["phase_sweep", "zq_start_codes_and_offsets", "vref_scan_up_and_down", "prbs_polynomials"]


class BenchError(RuntimeError):
    pass


def listed_misses(path=LISTED):
    """{case or case/run: reason} of what fails and stays in."""
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BenchError(f"{path}: {name} has no reason")
        if name.count("/") > 1 or name.startswith("/") or name.endswith("/"):
            raise BenchError(f"{path}: {name} is neither a case nor case/run")
        if name in found:
            raise BenchError(f"{path}: {name} is listed twice")
        found[name] = reason.strip()
    return found


def run_misses(record):
    """{run: misses} of a case's record whose runs are identified, or None when it has none."""
    runs = record.get("runs") if isinstance(record, dict) else None
    if not isinstance(runs, list) or not runs:
        return None
    found = {}
    for run in runs:
        if not isinstance(run, dict) or not isinstance(run.get("run"), str) or not isinstance(run.get("misses"), list):
            return None
        found[run["run"]] = run["misses"]
    return found


def judge(cases, failed, records, listed):
    """Splits what missed into failures and listed misses. A case with listed runs stays a failure when any run
    that is not listed misses, or when it failed with no run missing; a whole case can be listed too.
    Returns (failures, listed misses, notes)."""
    failures, missed, notes = [], [], []
    for case in cases:
        runs = {name.partition("/")[2]: reason for name, reason in listed.items() if name.startswith(case + "/")}
        if case not in failed:
            for name in [case] * (case in listed) + [f"{case}/{run}" for run in runs]:
                notes.append(f"{name} is listed as a miss but passed: take it off {LISTED.name}")
            continue
        if case in listed:
            missed.append(case)
            continue
        if not runs:
            failures.append(case)
            continue
        found = run_misses(records.get(case))
        if found is None:
            failures.append(case)
            notes.append(f"{case} has listed runs but its record names no runs")
            continue
        missing = [run for run, misses in found.items() if misses]
        unlisted = [run for run in missing if run not in runs]
        missed += [f"{case}/{run}" for run in missing if run in runs]
        for run in runs:
            if run not in found:
                notes.append(f"{case}/{run} is listed but the case ran no such run")
            elif not found[run]:
                notes.append(f"{case}/{run} is listed as a miss but passed: take it off {LISTED.name}")
        if unlisted or not missing:
            failures.append(case)
        if not missing:
            notes.append(f"{case} failed with no run missing")
        for run in unlisted:
            notes.append(f"{case}/{run} missed and is not listed: {'; '.join(map(str, found[run]))}")
    return failures, missed, notes


def lint():
    """Verilator's -Wall lint of the whole logic: the list of its warnings, empty when clean."""
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    try:
        result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "dq_top", *sources],
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError("verilator is not on PATH") from error
    warnings = [line for line in result.stderr.splitlines() if line.startswith("%")]
    if result.returncode and not warnings:
        raise BenchError(f"verilator failed:\n{result.stderr}")
    return warnings


def build_model():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"make model failed:\n{result.stdout}{result.stderr}")


def stale_sources(folder=SIMULATION):
    """Sources that differ from the ones the Verilator build was made from, or that it never saw."""
    stamp = folder / "sources.sha256"
    if not stamp.exists():
        return ["sources.sha256"]
    built = {}
    for line in stamp.read_text().splitlines():
        digest, _, name = line.partition("  ")
        built[name] = digest
    current = [f"rtl/{name}" for name in RTL] + ["tests/rtl/tb_top.sv"]
    current += [str(path.relative_to(ROOT)) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    stale = []
    for name in dict.fromkeys(current):
        path = ROOT / name
        if name not in built or not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != built[name]:
            stale.append(name)
    return stale


def build_logic():
    """The testbench on Verilator (`make rtl-model`), built once for every case and training. Builds are
    serialised by a lock, because trainings at several corners can start at once on a missing build."""
    SIMULATION.parent.mkdir(parents=True, exist_ok=True)
    with open(SIMULATION.parent / "verilator.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for _ in range(2):
            result = subprocess.run(["make", "-s", "rtl-model"], cwd=ROOT, capture_output=True, text=True)
            if result.returncode:
                raise BenchError(f"make rtl-model failed:\n{result.stdout}{result.stderr}")
            stale = stale_sources()
            if not stale:
                return SIMULATION

            # a copied tree can leave the build newer than a changed source
            shutil.rmtree(SIMULATION)
        raise BenchError(f"the Verilator build does not match {', '.join(stale)}")


def build_icarus(build):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / name for name in RTL] + [TESTS / "tb_top.sv"]
    try:
        runner.build(sources=sources, hdl_toplevel="tb_top", build_dir=build / "sim", build_args=["-g2012"],
                     timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"Icarus could not build the logic ({error}), see {build / 'build.log'}") from error
    return runner


def run_module(simulator, simulation, folder, module, cases, environment):
    """One cocotb module on a built simulation, run in its own folder with its own results file."""
    from cocotb_tools.runner import get_runner

    runner = simulator if not isinstance(simulator, str) else get_runner(simulator)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    # The runner hands this process's sys.path to the simulator as its PYTHONPATH.
    sys.path[:0] = [str(TESTS), str(ROOT)]
    log = folder / f"{module}.log"
    try:
        runner.test(test_module=module, hdl_toplevel="tb_top", hdl_toplevel_lang="verilog", build_dir=simulation,
                    test_dir=folder, testcase=cases or None, seed=1, results_xml=str(results),
                    extra_env=environment, log_file=log)
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the simulation failed ({error}), see {log}") from error
    return results


def case_names():
    """The cocotb cases of logic_cases.py in file order."""
    tree = ast.parse((TESTS / "logic_cases.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(ast.unparse(decorator).startswith("cocotb.test") for decorator in node.decorator_list)]


def run_case(build, case, params, step=None):
    """One case in its own process and folder, or one phase step of the sweep: did it pass, why not, and the CPU
    seconds of its simulation."""
    folder = build / (case if step is None else f"{case}_{step}")
    folder.mkdir(parents=True, exist_ok=True)
    environment = {"BDQ_RESULTS": str(build / "cases"), "BDQ_PARAMS": str(params)}
    if step is None:
        (build / "cases" / f"{case}.json").unlink(missing_ok=True)
    else:
        environment["BDQ_PHASE_STEPS"] = step
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if case in ICARUS_CASES:
            results = run_module(build_icarus(folder), folder / "sim", folder, "logic_cases", [case], environment)
        else:
            results = run_module("verilator", SIMULATION, folder, "logic_cases", [case], environment)
        cases, failed = read_results(results)
        error = None if case in cases else f"{case} did not run"
    except BenchError as failure:
        cases, failed, error = [], [case], str(failure)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return error is None and case not in failed, error, seconds


def run_cases(build, cases, params, workers=WORKERS):
    names = cases or case_names()
    order = [name for name in LONG_CASES if name in names] + [name for name in names if name not in LONG_CASES]
    jobs = [(name, step) for name in order for step in (PHASE_STEPS if name == "phase_sweep" else [None])]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_case, [build] * len(jobs), [name for name, _ in jobs], [params] * len(jobs),
                                 [step for _, step in jobs]))
    failed = []
    for (name, step), (passed, error, seconds) in zip(jobs, outcomes):
        label = name if step is None else f"{name} step {step}"
        print(f"# {label}: {'pass' if passed else 'miss'}, {seconds:.0f} CPU s")
        if error:
            print(f"# {label}: {error}", file=sys.stderr)
        if not passed and name not in failed:
            failed.append(name)
    return list(names), failed


def read_results(results):
    if not results.exists():
        raise BenchError(f"{results} was not written; the simulation did not finish")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{results} is not readable: {error}") from error
    cases, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        cases.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    return cases, failed


def read_record(path):
    """A case's own record, or None when it is missing or unreadable."""
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    parser.add_argument("--params", type=Path, default=PARAMS, help="model parameter file")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl" / "bench")
    parser.add_argument("--workers", type=int, default=WORKERS, help="cases run at once, at most 4")
    options = parser.parse_args()
    options.workers = min(max(options.workers, 1), WORKERS)

    started = time.time()
    try:
        if not options.params.exists():
            raise BenchError(f"{options.params} is missing")
        listed = listed_misses()
        build_model()
        if any(name not in ICARUS_CASES for name in options.case or case_names()):
            build_logic()
        options.build.mkdir(parents=True, exist_ok=True)
        build = options.build.resolve()
        cases, failed = run_cases(build, options.case, options.params.resolve(), options.workers)
        if not cases:
            raise BenchError("no case ran")
        if not options.case:
            warnings = lint()
            cases.append("lint")
            print(f"# lint: {'miss' if warnings else 'pass'}")
            if warnings:
                failed.append("lint")
                print("\n".join(f"# {line}" for line in warnings))
        if not options.case and "reset_unknown" not in cases:
            raise BenchError("the reset case did not run")
        unknown = None
        reset = build / "cases" / "reset_unknown.json"
        if "reset_unknown" in cases:
            if not reset.exists():
                raise BenchError(f"{reset} was not written")
            record = json.loads(reset.read_text())
            if not str(record.get("simulator", "")).lower().startswith("icarus"):
                raise BenchError(f"the reset case ran on {record.get('simulator')}, not on Icarus")
            unknown = record["unknown_bits"]
    except (OSError, ValueError, KeyError, BenchError) as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    records = {name: read_record(build / "cases" / f"{name}.json") for name in failed}
    failures, missed, notes = judge(cases, failed, records, listed)
    if not options.case:
        notes += [f"{name} names no case of the bench" for name in listed if name.partition("/")[0] not in cases]
    for name in missed:
        print(f"# listed miss, {name}: {listed[name]}")
    for note in notes:
        print(f"# {note}")
    print(f"# wall {time.time() - started:.0f} s, simulator CPU {children.ru_utime + children.ru_stime:.0f} s")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(missed)}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
