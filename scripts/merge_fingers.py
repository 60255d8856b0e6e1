#!/usr/bin/env python3
"""Fold the fingers of each extracted MOS back into one multi-finger device.

Magic writes every finger of a drawn transistor as its own device. Fingers that share all four
nets, the model, the length and the finger width are one transistor, so we write them as one
instance with the total width, ng fingers and the junction areas and perimeters summed on the
side that each finger turns to the drain net. Wiring capacitance, resistors and capacitors are
copied unchanged. The simulator then evaluates about a fifth of the devices.

Usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SI[match.group(2)]


def params(fields):
    values = OrderedDict()
    for field in fields:
        key, _, value = field.partition("=")
        values[key] = value
    return values


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) > 6 and fields[0][0] in "Xx" and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model = fields[:6]
            values = params(fields[6:])
            if "m" in values or "ng" in values:
                raise ValueError(f"unexpected multiplier in: {line}")
            key = (model, gate, bulk, tuple(sorted((drain, source))), values["l"], values["w"],
                   tuple((k, v) for k, v in values.items()
                         if k not in ("w", "l", "ad", "as", "pd", "ps")))
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
                out.append(key)
            groups[key]["fingers"].append((drain, values))
        else:
            out.append(line)

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length, width, others = item
        drain, source = group["drain"], group["source"]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, values in group["fingers"]:
            same = finger_drain == drain
            total["ad"] += number(values["ad" if same else "as"])
            total["as"] += number(values["as" if same else "ad"])
            total["pd"] += number(values["pd" if same else "ps"])
            total["ps"] += number(values["ps" if same else "pd"])
        count = len(group["fingers"])
        extra = " ".join(f"{k}={v}" for k, v in others)
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={number(width) * count * 1e6:.6g}u l={length} ng={count} "
            f"ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p "
            f"pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u {extra}".rstrip())
    return merged


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit("merge_fingers.py: continuation lines are not handled")
    merged = merge(lines)
    devices = sum(1 for line in lines if len(line.split()) > 6 and line.split()[5] in MOS_MODELS)
    kept = sum(1 for line in merged if len(line.split()) > 6 and line.split()[5] in MOS_MODELS)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by scripts/merge_fingers.py from {sys.argv[1]}: "
                     f"{devices} MOS fingers as {kept} devices\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers.py: {devices} MOS fingers as {kept} devices")


if __name__ == "__main__":
    main()
