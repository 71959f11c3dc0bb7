#!/usr/bin/env python3
"""Trains one pin of the logic on the lane model on Verilator and writes the codes it found as JSON."""

import argparse
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rtl  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, required=True, help="model parameter file of one corner")
    parser.add_argument("--out", type=Path, required=True, help="JSON file for the codes")
    parser.add_argument("--zq-only", action="store_true", help="ZQ alone, with no pin enabled")
    options = parser.parse_args()

    params, out = options.params.resolve(), options.out.resolve()
    if not params.exists():
        print(f"train: {params} is missing", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    try:
        rtl.build_model()
        simulation = rtl.build_logic()
        with tempfile.TemporaryDirectory(dir=ROOT / "build") as folder:
            results = rtl.run_module("verilator", simulation, Path(folder), "train_once", [],
                                     {"BDQ_PARAMS": str(params), "BDQ_TRAIN_OUT": str(out),
                                      "BDQ_TRAIN_ZQ_ONLY": "1" if options.zq_only else "0"})
            cases, failed = rtl.read_results(results)
    except rtl.BenchError as error:
        print(f"train: {error}", file=sys.stderr)
        return 1
    if not out.exists():
        print("train: the training wrote no codes", file=sys.stderr)
        return 1
    codes = json.loads(out.read_text())
    print(f"status = {codes['status']}")
    return 1 if failed or not cases else 0


if __name__ == "__main__":
    sys.exit(main())
