#!/usr/bin/env python3
"""Command bench `cross`: where calibration crosses the trip, against the code's loop gain.

The chain's transimpedance at every code comes from an AC run (x = Tz / Rm). Six consecutive
codes from the first whose x passes 1.3 then run one large-signal leg each, driven at the trip
current (200 mV / Rm): a code whose fundamental reaches 200 mV there settles at or above the
trip. scripts/measure.py takes the lowest such code, its x, and the step in settled amplitude
from the code below, found on the describing function that the six legs trace. Runs in $SIGNOFF_DIR with the models and cells of $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; exits non-zero when a simulation or a measurement fails.
"""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Six codes span x = 1.3 to 2.2 at 0.8 dB a code, where the crossing lies for a tanh-like limit.
X_FIRST = 1.3
TRIP_V = 0.2
CURRENT = TRIP_V / measure.RM_OHM
LINES = " ".join(f"th{i}" for i in range(14, -1, -1))

HEAD = """.options klu
Vdd vdd 0 {vdd}
Vref vrefs 0 0.8
Rref vrefs vref 1k
Cref vref 0 10p
Ven ens 0 {vdd}
Xben en ens vdd 0 sg13g2_buf_1
Xbias vdd 0 en vref vbn vbp azumo_bias
"""


def leg(name, code, source):
    """One chain at a code, its input through the resonator's source impedance, loaded at D
    as in the tz bench."""
    text = [f".subckt {name} vdd vbn vbp vref en d"]
    for i in range(15):
        text.append(f"Vc{i} c{i} 0 {{{'vdd' if code > i else 0}}}")
        text.append(f"Xb{i} th{i} c{i} vdd 0 sg13g2_buf_1")
    text += [f"Iin 0 s dc 0 {source}", "Rsrc s sx 698k", "Cblk sx 0 1u", "Csrc s 0 1p",
             f"Xamp vdd 0 s d {LINES} vbn vbp en azumo_amp",
             "Cd d 0 1p", "Xdet vdd 0 d vref pk ref en azumo_det", "Xsq vdd 0 d clk en azumo_sq",
             f".ends {name}"]
    return "\n".join(text) + "\n"


def deck(title, body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return (f"* {title}\n.include {header}\n.include {netlist}\n" + HEAD + body
            + ".control\n" + control + ".endc\n.end\n")


def run(name, text):
    with open(f"{name}.sp", "w") as handle:
        handle.write(text)
    with open(f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log, stderr=subprocess.STDOUT)
    with open(f"{name}.log") as log:
        words = log.read()
    if done.returncode != 0 or "rror" in words.replace("Error: no such vector", ""):
        raise measure.MeasureError(f"{name}: ngspice failed, see {name}.log")


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))

    body = "".join(leg(f"acleg{c}", c, "ac 1") for c in range(16))
    body += "".join(f"Xa{c} vdd vbn vbp vref en d{c} acleg{c}\n" for c in range(16))
    control = "ac lin 1 17.22meg 17.22meg\n" + "".join(
        f"let tz{c} = db(v(d{c}))\necho \"code {c} tz_dbohm $&tz{c}\"\n" for c in range(16))
    run("crossac", deck("cross: chain transimpedance at every code", body, control))
    tz = measure.read_code_tz("crossac.log")
    x = {c: z / measure.RM_OHM for c, z in tz.items()}

    first = min(next((c for c in range(16) if x[c] >= X_FIRST), 10), 10)
    codes = list(range(first, first + 6))

    body, nodes = "", []
    for c in codes:
        name = f"tleg{c}"
        body += leg(name, c, f"SIN(0 {CURRENT} 17.22meg)")
        body += f"X{name} vdd vbn vbp vref en d{c} {name}\n"
        nodes.append(f"v(d{c})")
    # The legs run at the trip current, so their drives sit near 200 mV, where bench ltz's legs
    # (173 and 229 mV, full record at tt) are within 0.02 mV of their 8 us values by 6 us. The
    # last 2 us of a 6 us run are measured.
    control = (f"tran 0.1n 6u 4u 1n\nwrdata cross.txt {' '.join(nodes)}\n")
    body += f".save {' '.join(nodes)}\n"
    run("crosstran", deck("cross: one large-signal leg a code around the crossing", body, control))

    figures = measure.cross_figures("crossac.log", "cross.txt", codes, CURRENT, TRIP_V)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"cross: {err}", file=sys.stderr)
        sys.exit(1)
