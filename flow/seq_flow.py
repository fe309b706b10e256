#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("flow/config.mk").resolve()
SDC = Path("flow/amilog_seq.sdc").resolve()
CORNERS = ["slow", "fast"]

# One corner is loaded at a time, with the flow's SPEF at both, since the platform has one set of
# extraction rules. The SPEF is read again after the SDC, whose set_load would otherwise be timed
# against stale loads. Violators are counted from report_check_types because
# sta::max_fanout_violation_count crashed OpenROAD when it ran after check_setup.
TIMING_TCL = """\
foreach lib $::env(TIMING_LIBS) { read_liberty $lib }
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)
set ::clock_tree_built 1
source $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(TIMING_REPORT).setup
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3 > $::env(TIMING_REPORT).hold
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(TIMING_REPORT).electrical
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks > $::env(TIMING_REPORT).unconstrained
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


# no time-out of its own: signoff stops a bench that runs past its minutes
def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, command))} failed with exit code {result.returncode}, see {log}")
    return read(Path(log))


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def first(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no {what} found")
    return found[0]


def last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no {what} found")
    return found[-1]


# SETUP
if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ:
    fail("SIGNOFF_DIR and FLOW_HOME must be set")
signoff_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
work = signoff_dir / "orfs"
if work.exists():
    shutil.rmtree(work)
work.mkdir(parents=True)

env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]

# STOCK FLOW
start = time.monotonic()
run(make + ["finish"], signoff_dir / "flow.log", work, env)
flow_seconds = time.monotonic() - start

names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
printed = run(make + [f"print-{name}" for name in names], signoff_dir / "variables.log", work, env)
flow = {}
for name in names:
    flow[name] = last(rf"^{name}: (.*)$", printed, f"value of {name}").split()
results, reports, logs = (Path(flow[name][0]) for name in ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"])

# ROUTING VIOLATIONS
# The figure adds the final detailed route's DRC markers, the nets that break the antenna rule
# after it, and the pins over Liberty's slew, capacitance or fanout limit at the worse corner.
# The last are counted too because the routed wires cause them, and slack read beyond a
# Liberty table's range is not trusted.
route_log = read(logs / "5_2_route.log")
drc_logged = int(last(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log, "detailed route violation count"))
drc_report = read(reports / "5_route_drc.rpt")
drc_markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
if drc_markers != drc_logged:
    fail(f"5_route_drc.rpt lists {drc_markers} violations, the route log {drc_logged}")
antenna_nets = int(last(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, "antenna check after routing"))

# TIMING
setup, hold, electrical = {}, {}, {}
for corner in CORNERS:
    script = signoff_dir / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL)
    timing_env = dict(env, TIMING_LIBS=" ".join(flow[f"{corner.upper()}_LIB_FILES"]),
                      TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
                      TIMING_SDC=str(SDC), TIMING_REPORT=str(signoff_dir / f"timing_{corner}"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               signoff_dir / f"timing_{corner}.log", signoff_dir, timing_env)
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        fail(f"OpenROAD reported an error timing the {corner} corner, see timing_{corner}.log")
    setup[corner] = float(last(r"^worst slack max (-?\d+\.\d+)$", text, f"setup slack at the {corner} corner"))
    hold[corner] = float(last(r"^worst slack min (-?\d+\.\d+)$", text, f"hold slack at the {corner} corner"))
    electrical[corner] = read(signoff_dir / f"timing_{corner}.electrical").count("(VIOLATED)")
    unconstrained = read(signoff_dir / f"timing_{corner}.unconstrained").strip()
    if unconstrained:
        fail(f"the SDC leaves paths unchecked at the {corner} corner:\n{unconstrained}")
    for check in ["setup", "hold"]:
        paths = re.findall(r"^Startpoint: (\S+).*?^Endpoint: (\S+).*?^\s*(-?\d+\.\d+)\s+slack",
                           read(signoff_dir / f"timing_{corner}.{check}"), re.MULTILINE | re.DOTALL)
        if not paths:
            fail(f"no {check} path reported at the {corner} corner")
        start_pin, end_pin, slack = min(paths, key=lambda path: float(path[2]))
        print(f"{corner} {check}: {start_pin} to {end_pin}, slack {slack} ns", file=sys.stderr)

# SUMMARY
metrics = json.loads(read(logs / "6_report.json"))
cells = metrics["finish__design__instance__count__stdcell"]
registers = metrics["finish__design__instance__count__class:sequential_cell"]
print(f"flow {flow_seconds:.0f} s, {cells} cells ({registers} registers), "
      f"{drc_logged} DRC, {antenna_nets} antenna, {max(electrical.values())} electrical", file=sys.stderr)

print(f"route_violations = {drc_logged + antenna_nets + max(electrical.values())}")
print(f"setup_slack_ns = {min(setup.values()):.4f}")
print(f"hold_slack_ns = {min(hold.values()):.4f}")
