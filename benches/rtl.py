#!/usr/bin/env python3
"""The logic's bench: dq_top in Icarus with its loops closed through the lane model, cocotb cases."""

import argparse
import ast
import json
import os
import resource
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
WORKERS = 4
PHASE_STEPS = ["2", "4", "5", "6"]
# started first, since each holds several trainings
LONG_CASES = ["phase_sweep", "zq_start_codes_and_offsets", "vref_scan_up_and_down", "prbs_polynomials"]


class BenchError(RuntimeError):
    pass


def listed_misses():
    """{case: reason} of the cases that fail and stay in."""
    found = {}
    for line in LISTED.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BenchError(f"{LISTED}: {name} has no reason")
        found[name] = reason.strip()
    return found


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


def build_logic(build):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / name for name in RTL] + [TESTS / "tb_top.sv"]
    try:
        runner.build(sources=sources, hdl_toplevel="tb_top", build_dir=build / "sim", build_args=["-g2012"],
                     timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    except RuntimeError as error:
        raise BenchError(f"Icarus could not build the logic ({error}), see {build / 'build.log'}") from error
    return runner


def run_module(runner, build, module, cases, environment):
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    # The runner hands this process's sys.path to the simulator as its PYTHONPATH.
    sys.path[:0] = [str(TESTS), str(ROOT)]
    try:
        runner.test(test_module=module, hdl_toplevel="tb_top", build_dir=build / "sim", test_dir=TESTS,
                    testcase=cases or None, seed=1, results_xml=str(results), extra_env=environment,
                    log_file=build / f"{module}.log")
    except RuntimeError as error:
        raise BenchError(f"the simulation failed ({error}), see {build / (module + '.log')}") from error
    return results


def case_names():
    """The cocotb cases of logic_cases.py in file order."""
    tree = ast.parse((TESTS / "logic_cases.py").read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(ast.unparse(decorator).startswith("cocotb.test") for decorator in node.decorator_list)]


def run_case(build, case, params, step=None):
    """One case in its own process and build folder, or one phase step of the sweep: did it pass, and why not."""
    folder = build / (case if step is None else f"{case}_{step}")
    folder.mkdir(parents=True, exist_ok=True)
    environment = {"BDQ_RESULTS": str(build / "cases"), "BDQ_PARAMS": str(params)}
    if step is not None:
        environment["BDQ_PHASE_STEPS"] = step
    try:
        runner = build_logic(folder)
        results = run_module(runner, folder, "logic_cases", [case], environment)
        cases, failed = read_results(results)
    except BenchError as error:
        return False, str(error)
    if case not in cases:
        return False, f"{case} did not run"
    return case not in failed, None


def run_cases(build, cases, params, workers=WORKERS):
    names = cases or case_names()
    order = [name for name in LONG_CASES if name in names] + [name for name in names if name not in LONG_CASES]
    jobs = [(name, step) for name in order for step in (PHASE_STEPS if name == "phase_sweep" else [None])]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(run_case, [build] * len(jobs), [name for name, _ in jobs], [params] * len(jobs),
                                 [step for _, step in jobs]))
    failed = []
    for (name, step), (passed, error) in zip(jobs, outcomes):
        if error:
            print(f"# {name}{'' if step is None else ' step ' + step}: {error}", file=sys.stderr)
        if not passed and name not in failed:
            failed.append(name)
    return list(names), failed


def read_results(results):
    if not results.exists():
        raise BenchError(f"{results} was not written; the simulation did not finish")
    cases, failed = [], []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        name = case.get("name")
        cases.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    return cases, failed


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
        build_model()
        options.build.mkdir(parents=True, exist_ok=True)
        cases, failed = run_cases(options.build.resolve(), options.case, options.params.resolve(), options.workers)
        if not cases:
            raise BenchError("no case ran")
        if not options.case:
            warnings = lint()
            cases.append("lint")
            if warnings:
                failed.append("lint")
                print("\n".join(f"# {line}" for line in warnings))
        if not options.case and "reset_unknown" not in cases:
            raise BenchError("the reset case did not run")
        unknown = None
        reset = options.build / "cases" / "reset_unknown.json"
        if "reset_unknown" in cases:
            if not reset.exists():
                raise BenchError(f"{reset} was not written")
            unknown = json.loads(reset.read_text())["unknown_bits"]
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        listed = listed_misses()
    except (OSError, BenchError) as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    for name in cases:
        print(f"# {name}: {'miss' if name in failed else 'pass'}")
    for name, reason in listed.items():
        if name in failed:
            print(f"# listed miss, {name}: {reason}")
        elif name in cases:
            print(f"# {name} is listed as a miss but passed: take it off {LISTED.name}")
    print(f"# wall {time.time() - started:.0f} s, simulator CPU {children.ru_utime + children.ru_stime:.0f} s")
    print(f"failures = {len([name for name in failed if name not in listed])}")
    print(f"listed_misses = {len([name for name in failed if name in listed])}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
