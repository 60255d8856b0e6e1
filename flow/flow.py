#!/usr/bin/env python3
"""Runs azumo_cal through the kit's stock OpenROAD flow and reads the routed block's violations and slack."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

SOURCE = Path(__file__).resolve().parent
THREADS = 2
KIT_LIB = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner a session, on the flow's own extraction
STA = """
read_liberty {lib}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
check_setup -verbose
puts "endpoints [llength [sta::endpoints]]"
puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
"""


def fail(message):
    print(f"flow.py: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def found(pattern, text, where):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        fail(f"no {pattern!r} in {where}")
    return match.group(1)


def violations(reports, logs):
    # The router's marker list stays empty when clean, and check_antennas logs its count only.
    drc_report = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    for path in (drc_report, route_log):
        if not path.is_file():
            fail(f"{path} is missing")
    drc = drc_report.read_text().count("violation type:")
    text = route_log.read_text()
    last_pass = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)", text, re.MULTILINE)
    if not last_pass or int(last_pass[-1]) != drc:
        fail(f"{drc_report} and {route_log} disagree")
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations", text, re.MULTILINE)
    if not nets or not pins:
        fail(f"no antenna check in {route_log}")
    return drc + max(int(nets[-1]), int(pins[-1]))


def slack(work, results, corner):
    log = work / f"sta_{corner}.log"
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA.format(lib=CORNERS[corner], results=results, sdc=SOURCE / "constraint.sdc"))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(script)], log)
    text = log.read_text()
    if re.search(r"^(\[ERROR|\[WARNING STA|Error)", text, re.MULTILINE):
        fail(f"errors or constraint warnings in {log}")
    if int(found(r"^endpoints (\d+)", text, log)) == 0:
        fail(f"no timed endpoints in {log}")
    figures = []
    for check in ("setup_slack", "hold_slack"):
        value = float(found(rf"^{check} (\S+)", text, log))
        if abs(value) > 1e6:
            fail(f"{check} is unconstrained in {log}")
        figures.append(value)
    return min(figures)


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        fail("give an output folder or set SIGNOFF_DIR")
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    run(["make", "-C", flow_home,
         f"DESIGN_CONFIG={SOURCE / 'config.mk'}",
         f"FLOW_HOME={flow_home}",
         f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}",
         "finish"], work / "make.log")

    design = Path("ihp-sg13g2/azumo_cal/base")
    results = work / "results" / design
    count = violations(work / "reports" / design, work / "logs" / design)
    slacks = {corner: slack(work, results, corner) for corner in CORNERS}

    print(f"violations = {count}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow.py: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr)


if __name__ == "__main__":
    main()
