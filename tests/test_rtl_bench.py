import hashlib
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl = importlib.util.module_from_spec(spec)
sys.modules["rtl_bench"] = rtl
spec.loader.exec_module(rtl)

RESULTS = ROOT / "tests" / "cases" / "rtl_results.xml"
RUNS = ROOT / "tests" / "cases" / "rtl_zq_runs.json"
ZQ = "zq_start_codes_and_offsets"
REASON = "level 1 on a rounding boundary"


def synthetic():
    cases, failed = rtl.read_results(RESULTS)
    return cases, failed, {ZQ: json.loads(RUNS.read_text())}


# Results file

def test_results_file_gives_every_case_and_each_failure_or_error():
    cases, failed = rtl.read_results(RESULTS)
    assert cases == ["reset_unknown", ZQ, "train_nominal", "illegal_codes"]
    assert failed == [ZQ, "illegal_codes"]


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(rtl.BenchError):
        rtl.read_results(tmp_path / "results.xml")


def test_garbled_results_file_fails(tmp_path):
    garbled = tmp_path / "results.xml"
    garbled.write_text(RESULTS.read_text()[:200])
    with pytest.raises(rtl.BenchError):
        rtl.read_results(garbled)


# Listed runs

def test_listed_runs_that_miss_are_listed_and_the_case_is_no_failure():
    cases, failed, records = synthetic()
    listed = {f"{ZQ}/offset_+2mV_start_8": REASON, f"{ZQ}/offset_+34mV_start_8": REASON}
    failures, missed, notes = rtl.judge(cases, failed, records, listed)
    assert failures == ["illegal_codes"]
    assert missed == [f"{ZQ}/offset_+2mV_start_8", f"{ZQ}/offset_+34mV_start_8"]
    assert notes == []


@pytest.mark.parametrize("unlisted", ["offset_+2mV_start_8", "offset_+34mV_start_8"])
def test_an_unlisted_run_that_misses_fails_its_case(unlisted):
    cases, failed, records = synthetic()
    kept = "offset_+34mV_start_8" if unlisted == "offset_+2mV_start_8" else "offset_+2mV_start_8"
    failures, missed, notes = rtl.judge(cases, failed, records, {f"{ZQ}/{kept}": REASON})
    assert failures == [ZQ, "illegal_codes"]
    assert missed == [f"{ZQ}/{kept}"]
    assert any(note.startswith(f"{ZQ}/{unlisted} missed and is not listed") for note in notes)


def test_a_listed_run_that_passes_is_reported():
    cases, failed, records = synthetic()
    listed = {f"{ZQ}/offset_+2mV_start_8": REASON, f"{ZQ}/offset_+34mV_start_8": REASON,
              f"{ZQ}/offset_-2mV_start_8": REASON}
    failures, missed, notes = rtl.judge(cases, failed, records, listed)
    assert failures == ["illegal_codes"]
    assert len(missed) == 2
    assert notes == [f"{ZQ}/offset_-2mV_start_8 is listed as a miss but passed: take it off listed_misses.txt"]


def test_listed_runs_of_a_case_that_passed_are_reported():
    cases, failed, records = synthetic()
    listed = {"train_nominal/offset_+2mV_start_8": REASON, "train_nominal": REASON}
    failures, missed, notes = rtl.judge(cases, failed, records, listed)
    assert failures == [ZQ, "illegal_codes"]
    assert missed == []
    assert len(notes) == 2 and all("passed" in note for note in notes)


def test_listed_runs_without_a_record_fail_the_case():
    cases, failed, _ = synthetic()
    listed = {f"{ZQ}/offset_+2mV_start_8": REASON, f"{ZQ}/offset_+34mV_start_8": REASON}
    for records in ({}, {ZQ: None}, {ZQ: {"runs": "garbled"}}, {ZQ: {"runs": [{"run": "x"}]}}):
        failures, missed, _ = rtl.judge(cases, failed, records, listed)
        assert failures == [ZQ, "illegal_codes"] and missed == []


def test_a_case_that_fails_with_no_run_missing_is_a_failure():
    cases, failed, records = synthetic()
    for run in records[ZQ]["runs"]:
        run["misses"] = []
    failures, _, _ = rtl.judge(cases, failed, records, {f"{ZQ}/offset_+2mV_start_8": REASON})
    assert failures == [ZQ, "illegal_codes"]


def test_a_whole_listed_case_is_listed():
    cases, failed, records = synthetic()
    failures, missed, _ = rtl.judge(cases, failed, records, {"illegal_codes": REASON})
    assert failures == [ZQ]
    assert missed == ["illegal_codes"]


# Listed misses file

def test_listed_misses_file_names_runs_of_the_zq_case():
    listed = rtl.listed_misses()
    assert len(listed) == 10
    assert all(name.startswith(f"{ZQ}/offset_+") and reason for name, reason in listed.items())


@pytest.mark.parametrize("line", ["train_nominal", "train_nominal/a/b reason", "/run reason", "case/ reason"])
def test_garbled_listed_line_fails(tmp_path, line):
    path = tmp_path / "listed.txt"
    path.write_text(f"# comment\n{line}\n")
    with pytest.raises(rtl.BenchError):
        rtl.listed_misses(path)


def test_a_name_listed_twice_fails(tmp_path):
    path = tmp_path / "listed.txt"
    path.write_text("train_nominal reason\ntrain_nominal another reason\n")
    with pytest.raises(rtl.BenchError):
        rtl.listed_misses(path)


# Build freshness

def stamp(folder, change=None):
    names = [f"rtl/{name}" for name in rtl.RTL] + ["tests/rtl/tb_top.sv"]
    lines = []
    for name in names:
        digest = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        if name == change:
            digest = "0" * 64
        lines.append(f"{digest}  {name}")
    (folder / "sources.sha256").write_text("\n".join(lines) + "\n")


def test_build_of_the_current_sources_is_fresh(tmp_path):
    stamp(tmp_path)
    assert rtl.stale_sources(tmp_path) == []


def test_build_of_a_changed_source_is_stale(tmp_path):
    stamp(tmp_path, change="rtl/zq_cal.sv")
    assert rtl.stale_sources(tmp_path) == ["rtl/zq_cal.sv"]


def test_build_without_its_stamp_is_stale(tmp_path):
    assert rtl.stale_sources(tmp_path) == ["sources.sha256"]


def test_build_that_never_saw_a_source_is_stale(tmp_path):
    stamp(tmp_path)
    lines = (tmp_path / "sources.sha256").read_text().splitlines()
    (tmp_path / "sources.sha256").write_text("\n".join(line for line in lines if "rtl/regs.sv" not in line) + "\n")
    assert rtl.stale_sources(tmp_path) == ["rtl/regs.sv"]
