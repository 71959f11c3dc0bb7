#!/usr/bin/env python3
"""dq_top through the stock ORFS flow on asap7, then timed on the routed layout at the slow and fast corners."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
FLOW_MINUTES = 90
TIMING_MINUTES = 10


class FlowError(RuntimeError):
    pass


TIMING_SCRIPT = r"""
set results $::env(RESULTS)
foreach file [split $::env(CORNER_LIBS)] {
  if {$file ne ""} { read_liberty $file }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [get_clocks {clk clk_ser rx_clk_*}]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -format end -digits 1
report_checks -path_delay min -group_path_count 1 -format end -digits 1
report_checks -path_delay min_max -to [get_ports {tx_msb[*] tx_lsb[*]}] -format end -digits 1
report_checks -path_delay min_max -from [get_ports {rx_q[*]}] -format end -digits 1

# derate as the timer applies it: a register path's arrival with and without it
proc register_path {kind from to} {
  set end [lindex [find_timing_paths -path_delay $kind -from $from -to $to] 0]
  set path [$end path]
  return [list [$path arrival] [[$path start_path] pin] [$end pin]]
}
lassign [register_path max [all_registers -clock_pins] [all_registers -data_pins]] late late_start late_end
lassign [register_path min [all_registers -clock_pins] [all_registers -data_pins]] early early_start early_end
unset_timing_derate
puts "figure late_arrival $late"
puts "figure late_plain [lindex [register_path max $late_start $late_end] 0]"
puts "figure early_arrival $early"
puts "figure early_plain [lindex [register_path min $early_start $early_end] 0]"
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "figure core_period [get_property [get_clocks clk] period]"
puts "figure serial_period [get_property [get_clocks clk_ser] period]"

if {$::env(CORNER) eq "slow"} {
  set cells 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {![regexp {^(FILLER|TAPCELL|DECAP)} [[$inst getMaster] getName]]} { incr cells }
  }
  puts "figure cells $cells"
  check_setup -verbose -unconstrained_endpoints
  puts "figure setup_checked 1"
  check_antennas -report_file $::env(REPORTS)/flow_antennas.log
}
"""


def build_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return (Path(base) / "flow") if base else ROOT / "build" / "flow"


def cores():
    if os.environ.get("FLOW_NUM_CORES"):
        return int(os.environ["FLOW_NUM_CORES"])
    return int(subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout)


def run(command, log, cwd, env, minutes):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} ran past {minutes} minutes; see {log}") from error
    if done.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited with {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def make_variable(folder, env, name):
    """A variable as the flow's Makefile sets it for this design."""
    done = subprocess.run(["make", "-s", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                           f"WORK_HOME={folder}", f"print-{name}"], cwd=folder, env=env, capture_output=True, text=True)
    match = re.search(rf"^{name}\s*[:=]\s*(.*)$", done.stdout, re.M)
    if done.returncode != 0 or not match or not match[1].strip():
        raise FlowError(f"the flow's Makefile gives no {name}")
    return match[1].strip()


def route_drc(path):
    """Violations in the detailed router's last DRC report."""
    if not path.is_file():
        raise FlowError(f"no detailed-route DRC report {path}")
    return len(re.findall(r"(?m)^\s*violation type:", path.read_text(errors="replace")))


def antennas(text):
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        raise FlowError("check_antennas printed no count")
    return int(found[-1])


def unconstrained(text):
    """Endpoints that check_setup lists as unconstrained; it prints nothing when there are none."""
    if "figure setup_checked" not in text:
        raise FlowError("check_setup did not finish")
    found = re.findall(r"There (?:are|is) (\d+) unconstrained endpoints?", text)
    return int(found[-1]) if found else 0


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^figure (\w+) (\S+)$", text):
        found[name] = float(value)
    return found


def slacks(text):
    found = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (\S+)", text):
        found["setup" if kind == "max" else "hold"] = float(value)
    return found


def derate_percent(found):
    late = (found["late_arrival"] / found["late_plain"] - 1) * 100
    early = (1 - found["early_arrival"] / found["early_plain"]) * 100
    return min(late, early), late, early


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--time-only", action="store_true", help="time the layout that the flow left in the folder")
    args = parser.parse_args()

    started = time.time()
    folder = build_folder()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ, FLOW_HOME=flow_home, NUM_CORES=str(cores()), TMPDIR="/tmp")
    results = folder / "results" / "asap7" / "dq_top" / "base"
    reports = folder / "reports" / "asap7" / "dq_top" / "base"
    try:
        if not args.time_only:
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"],
                folder / "flow.log", folder, env, FLOW_MINUTES)
        flow_wall = time.time() - started
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")

        script = folder / "timing.tcl"
        script.write_text(TIMING_SCRIPT)
        found = {}
        for corner in ("slow", "fast"):
            libraries = make_variable(folder, env, f"{corner.upper()}_LIB_FILES")
            timing_env = dict(env, RESULTS=str(results), REPORTS=str(reports), CORNER=corner, CORNER_LIBS=libraries)
            log = folder / f"timing_{corner}.log"
            text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, folder,
                       timing_env, TIMING_MINUTES)
            if re.search(r"(?m)^\[ERROR|^Error", text):
                raise FlowError(f"the timing session reported an error; see {log}")
            found[corner] = figures(text) | slacks(text)
            needed = ["setup", "hold", "late_arrival", "late_plain", "early_arrival", "early_plain", "core_period",
                      "serial_period"] + (["cells"] if corner == "slow" else [])
            missing = [name for name in needed if name not in found[corner]]
            if missing:
                raise FlowError(f"the {corner} timing session gave no {', '.join(missing)}; see {log}")
            if corner == "slow":
                antenna, loose = antennas(text), unconstrained(text)
        drc = route_drc(reports / "5_route_drc.rpt")
    except (FlowError, OSError, subprocess.SubprocessError, ValueError, ZeroDivisionError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    derates = [derate_percent(found[corner]) for corner in ("slow", "fast")]
    slow, fast = found["slow"], found["fast"]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    # asap7 times are in ps
    print(f"# {'timing' if args.time_only else 'flow'} {flow_wall:.0f} s on {env['NUM_CORES']} cores, "
          f"wall {time.time() - started:.0f} s, CPU {children.ru_utime + children.ru_stime:.0f} s")
    for corner, (_, late, early) in zip(("slow", "fast"), derates):
        print(f"# {corner}: setup {found[corner]['setup']:.1f} ps, hold {found[corner]['hold']:.1f} ps, "
              f"derate on a register path +{late:.2f} % late and -{early:.2f} % early")
    print(f"setup_slack_ns = {min(slow['setup'], fast['setup']) / 1000:.4f}")
    print(f"hold_slack_ns = {min(slow['hold'], fast['hold']) / 1000:.4f}")
    print(f"route_violations = {drc + antenna + loose}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unconstrained_endpoints = {loose}")
    print(f"derate_pct = {min(derate for derate, _, _ in derates):.2f}")
    print(f"core_period_ns = {max(slow['core_period'], fast['core_period']) / 1000:.4f}")
    print(f"serial_period_ns = {max(slow['serial_period'], fast['serial_period']) / 1000:.4f}")
    print(f"cells = {int(slow['cells'])}")
    if not args.time_only:
        print(f"flow_wall_s = {flow_wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
