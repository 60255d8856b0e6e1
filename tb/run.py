#!/usr/bin/env python3
"""Command bench `logic`: the Verilator bench of azumo_cal and its Icarus reset test."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "azumo_cal.sv")
BENCH = [os.path.join(ROOT, "tb", name) for name in ("azumo_loop.sv", "azumo_cal_tb.sv")]
RESET_BENCH = os.path.join(ROOT, "tb", "azumo_cal_reset_tb.sv")


def run(command, log, timeout):
    """Runs a command with its output in a log; stops the bench when it fails."""
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: {command[0]} ran past {timeout} s")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        print(result.stdout[-3000:])
        sys.exit(f"logic: {command[0]} failed with exit {result.returncode}, log {log}")
    return result.stdout


def figure(output, name):
    """Passes the bench's own lines on and checks that its figure is there exactly once."""
    lines = [line for line in output.splitlines()
             if line.strip() and not line.startswith("- ") and "$finish" not in line]
    found = [line for line in lines if re.fullmatch(rf"{name} = \d+", line.strip())]
    for line in lines:
        print(line)
    if len(found) != 1:
        sys.exit(f"logic: {len(found)} lines '{name} = N' in the bench's output, expected one")


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("logic: SIGNOFF_DIR is not set")
    os.chdir(work)

    # Verilator bench
    run(["verilator", "--binary", "--timing", "--x-initial-edge", "--build-jobs", "1",
         "-Wno-DECLFILENAME", "--Mdir", "verilator", "--top-module", "azumo_cal_tb",
         "-o", "azumo_cal_tb", RTL] + BENCH, "verilator_build.log", 600)
    output = run([os.path.join("verilator", "azumo_cal_tb")], "logic_bench.log", 300)
    figure(output, "failures")

    # Icarus reset test
    run(["iverilog", "-g2012", "-Wall", "-o", "reset.vvp", RTL, RESET_BENCH],
        "iverilog_build.log", 120)
    output = run(["vvp", "-n", "reset.vvp"], "logic_reset.log", 120)
    figure(output, "reset_unknowns")


if __name__ == "__main__":
    main()
