#!/usr/bin/env python3
"""CPU time of each bench of a `signoff run`, sampled from /proc by run folder."""

import argparse
import os
import re
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")
FOLDER = re.compile(r"/build/signoff/([^/]+)/([^/]+/[^/]+)")


def sample(root, seen):
    """One pass over /proc: the CPU seconds of every live process whose working folder lies in
    a run folder under `root`, kept in `seen` by (pid, start tick) as (config, bench, seconds)."""
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{entry}/cwd")
            with open(f"/proc/{entry}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
        except OSError:
            continue
        if not cwd.startswith(root):
            continue
        found = FOLDER.search(cwd)
        if not found:
            continue
        # fields after the command: state is [0], utime [11], stime [12], starttime [19]
        seconds = (int(fields[11]) + int(fields[12])) / TICK
        seen[(entry, fields[19])] = (found.group(1), found.group(2), seconds)


def watch(root, out, period, stop_file):
    """Sample every `period` seconds until `stop_file` exists, then write the table."""
    seen = {}
    while not os.path.exists(stop_file):
        sample(root, seen)
        time.sleep(period)
    sample(root, seen)
    totals = {}
    for config, bench, seconds in seen.values():
        totals[(config, bench)] = totals.get((config, bench), 0.0) + seconds
    with open(out, "w") as handle:
        handle.write("config bench cpu_minutes processes\n")
        for (config, bench), seconds in sorted(totals.items(), key=lambda item: -item[1]):
            count = sum(1 for c, b, _ in seen.values() if (c, b) == (config, bench))
            handle.write(f"{config} {bench} {seconds / 60:.2f} {count}\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", help="table to write")
    parser.add_argument("--stop", required=True, help="sampling ends once this file exists")
    parser.add_argument("--period", type=float, default=0.5)
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)
    watch(os.path.abspath(args.root), args.out, args.period, args.stop)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
