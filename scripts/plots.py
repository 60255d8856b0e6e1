#!/usr/bin/env python3
"""The datasheet's curves, from the run folders of `signoff run signoff/azumo.toml`.

    python3 scripts/plots.py [SPEC_DIR] [OUT_DIR]

SPEC_DIR defaults to build/signoff/azumo/spec, OUT_DIR to doc. Writes tz_code.png (bench tz),
limit.png (bench ltz against the model of bench cal), cal_transient.png (bench cal, tt, first
mismatch sample). A missing run folder or figure stops the script.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LTZ_CURRENTS = (0.05e-6, 0.1e-6, 0.15e-6, 0.3e-6, 0.6e-6, 2e-6)


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"plots: {path}: no such file")
    with open(path) as handle:
        return handle.read()


def figures(text):
    """The `name = number` lines of a run log."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def code_table(text):
    rows = re.findall(r"^code (\d+) tz_dbohm ([-0-9.eE+]+) phase_deg ([-0-9.eE+]+)", text, re.M)
    if len(rows) != 16:
        sys.exit("plots: tz run log without its 16 code lines")
    rows = sorted((int(c), float(t), float(p)) for c, t, p in rows)
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


def tz_code(spec, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        codes, tz, phase = code_table(read(f"{spec}/tz/{corner}/run.log"))
        top.plot(codes, tz, marker="o", ms=3, label=corner)
        bottom.plot(codes, phase, marker="o", ms=3, label=corner)
    top.axhspan(122.5, 128, color="0.9")
    top.axhline(121, color="0.5", ls="--", lw=1)
    top.axhline(116, color="0.5", ls=":", lw=1)
    top.set_ylabel("transimpedance (dBohm)")
    bottom.axhspan(160, 200, color="0.9")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("gain code")
    top.legend(fontsize=8)
    top.set_title("Extracted chain at 17.22 MHz (bench tz)", fontsize=10)
    fig.tight_layout()
    fig.savefig(f"{out}/tz_code.png", dpi=90)


def limit(spec, out):
    fig, axis = plt.subplots(figsize=(6, 3.8))
    current = np.geomspace(0.04e-6, 2.2e-6, 60)
    for n, corner in enumerate(CORNERS):
        found = figures(read(f"{spec}/ltz/{corner}/post.log"))
        drive = [found[f"ltz_vd_mv_{k}"] for k in range(len(LTZ_CURRENTS))]
        color = f"C{n}"
        axis.plot([i * 1e6 for i in LTZ_CURRENTS], drive, "o", color=color,
                  label=f"{corner}, transistors")
        model = figures(read(f"{spec}/cal/{corner}_sample_1/command.log"))
        tz = 10 ** (model["tz15_dbohm"] / 20)
        vs, p = model["vs_mv"] * 1e-3, model["p_limit"]
        fundamental = [1e3 * tz * i * blocks.describing(tz * i, vs, p) for i in current]
        axis.plot(current * 1e6, fundamental, "-", color=color, label=f"{corner}, model")
    axis.set_xscale("log")
    axis.set_xlabel("input current at S (uA, peak)")
    axis.set_ylabel("fundamental at D (mV, peak)")
    axis.set_title("Full code: chain (bench ltz) and model (bench cal, sample 1)", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(f"{out}/limit.png", dpi=90)


def cal_transient(spec, out):
    folder = f"{spec}/cal/tt_sample_1"
    t, (env, lock, c3, c2, c1, c0) = measure.load(f"{folder}/calrun.txt", 6)
    code = 8 * (c3 > 0.6) + 4 * (c2 > 0.6) + 2 * (c1 > 0.6) + (c0 > 0.6)
    trip = figures(read(f"{folder}/command.log"))["trip_mv"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(t * 1e3, env * 1e3)
    top.axhline(trip, color="0.5", ls="--", lw=1)
    top.set_ylabel("fundamental at D (mV)")
    bottom.step(t * 1e3, code, where="post")
    bottom.step(t * 1e3, 15 * (lock > 0.6), where="post", color="0.5", lw=1)
    bottom.set_ylabel("code (grey: lock)")
    bottom.set_xlabel("time from reset (ms)")
    top.set_title("Calibration of the model with the logic, tt, sample 1 (bench cal)", fontsize=10)
    fig.tight_layout()
    fig.savefig(f"{out}/cal_transient.png", dpi=90)


def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/azumo/spec"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    tz_code(spec, out)
    limit(spec, out)
    cal_transient(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
