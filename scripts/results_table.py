#!/usr/bin/env python3
"""Write the datasheet's results table from a sign-off run.

Reads the rows of a configuration and its included limits, the figures of the run
(build/signoff/NAME/spec/values.csv) and signoff/pending, and prints one Markdown row a spec
row: its limit, the figure at each corner (a range over mismatch samples or over a corner's
supply and temperature ends), the view that made it, and its status. A bench whose deck or
command instantiates azumo_amp or azumo_core simulates the extracted chain; signoff labels
such runs by their other blocks, which are schematics. signoff keeps no figures of a row in
values.csv when one of its runs printed none; such a row's figures are read from the runs' own
logs, and its status counts the runs without one.

Usage: results_table.py signoff/azumo.toml [build/signoff/azumo/spec/values.csv]
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


def rows_of(config):
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return "0" if low == high == 0 else (f"+-{high:g}" if low == -high else f"{low:g}-{high:g}")
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def figure(values):
    # Five digits: at four, 115.966 dBohm printed as 116, the row's limit.
    values = sorted(values)
    text = [f"{v:.5g}" for v in (values[0], values[-1])]
    return text[0] if text[0] == text[1] else f"{text[0]}-{text[1]}"


# Benches that judge something other than transistor netlists
OTHER_VIEWS = {
    "cal": "model from the stages' schematics; detector and comparator schematics",
    "agree": "model against the extracted chain",
    "logic": "RTL (Verilator, Icarus)",
    "flow": "routed logic (OpenROAD)",
}


def chain_benches(config):
    benches = set()
    for bench in tomllib.loads(Path(config).read_text()).get("bench", []):
        source = bench.get("deck") or bench.get("command", "").split()[-1]
        if re.search(r"\bazumo_(amp|core)\b", Path(source).read_text()):
            benches.add(bench["name"])
    return benches


def bench_names(config):
    return {bench["name"] for bench in tomllib.loads(Path(config).read_text()).get("bench", [])}


def figures_from_logs(spec, bench, figure):
    """{corner: [values]} and the number of runs without the figure, from the run folders'
    logs of `bench` (command.log for a command, post.log or run.log for a deck)."""
    found, missing = defaultdict(list), 0
    pattern = re.compile(rf"^{re.escape(figure)} = ([-+0-9.eE]+)\s*$", re.M)
    for folder in sorted(Path(spec, bench).glob("*")):
        corner = folder.name.split("_sample_")[0]
        if corner not in CORNERS:
            continue
        text = "".join(path.read_text() for name in ("command.log", "post.log", "run.log")
                       if (path := folder / name).is_file())
        values = [float(v) for v in pattern.findall(text)]
        if values:
            found[corner].append(values[-1])
        else:
            missing += 1
    return found, missing


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    config = sys.argv[1]
    name = Path(config).stem
    values_path = sys.argv[2] if len(sys.argv) == 3 else f"build/signoff/{name}/spec/values.csv"
    found = defaultdict(lambda: defaultdict(list))
    views = defaultdict(set)
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            found[record["row"]][corner].append(float(record["value"]))
            views[record["row"]].add(record["netlist"])
    pending = pending_keys("signoff/pending")
    chain = chain_benches(config)
    benches = bench_names(config)

    print("| row | limit | tt | slow_cold | fast_hot | unit | view | status |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows_of(config):
        key = row["name"]
        bench, name_of = row["figure"].split(".", 1) if "." in row["figure"] else ("", "")
        missing = 0
        if not any(found[key][c] for c in CORNERS) and bench:
            found[key], missing = figures_from_logs(Path(values_path).parent, bench, name_of)
        cells = [figure(found[key][c]) if found[key][c] else "" for c in CORNERS]
        low, high = row.get("min"), row.get("max")
        flat = [v for c in CORNERS for v in found[key][c]]
        met = bool(flat) and all((low is None or v >= low) and (high is None or v <= high)
                                 for v in flat)
        listed = f"{name}:spec:{key}" in pending
        if not flat and bench not in benches:
            status = "not built (pending)" if listed else "**no value**"
        elif not flat:
            status = "**open** (pending)" if listed else "**no value**"
        elif met and not missing:
            status = "met (stretch)" if row.get("stretch") else "met"
        else:
            status = "**open** (pending)" if listed else "**missed**"
        if missing:
            status += f", {missing} runs without a figure"
        if bench in OTHER_VIEWS:
            view = OTHER_VIEWS[bench]
        elif bench in chain:
            view = "extracted chain"
        else:
            view = ", ".join(sorted(views[key]))
        about = row.get("about", "")
        print(f"| {about} (`{key}`) | {limit_text(row)} | {' | '.join(cells)} | "
              f"{row.get('unit', '')} | {view} | {status} |")


if __name__ == "__main__":
    main()
