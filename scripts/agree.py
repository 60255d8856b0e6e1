#!/usr/bin/env python3
"""Command bench `agree`: the behavioural model against the drawn chain at full code."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import cal  # noqa: E402
import measure  # noqa: E402


def fixture(name, amplifier):
    """One test leg at code 15 around `amplifier`, an instance line with nodes s, d, th*."""
    text = blocks.code_lines(name, 15)
    text += (f"Iin{name} 0 {name}s dc 0 ac 1\nRsrc{name} {name}s {name}sx 698k\n"
             f"Cblk{name} {name}sx 0 1u\nCsrc{name} {name}s 0 1p\n"
             + amplifier.format(s=f"{name}s", d=f"{name}d",
                                lines=" ".join(f"{name}th{i}" for i in range(14, -1, -1)))
             + f"\nCd{name} {name}d 0 1p\n"
             f"Xdet{name} vdd 0 {name}d vref {name}pk {name}ref en azumo_det\n"
             f"Xsq{name} vdd 0 {name}d {name}clk en azumo_sq\n")
    return text


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    control, _ = blocks.chain_ac(blocks.supply())
    words = blocks.run("blocks_ac", cal.chain_deck("agree: the chain at every code", control))
    tz_db, phase_deg = blocks.chain_table(blocks.read_table(blocks.read_complex(words)))

    # The transistor leg has its own bias and reference: a 1 A test current in one leg would
    # reach the other through the shared lines.
    body = fixture("m", "N{s} vdd 0 {s} {d} {lines} vbn vbp en chain")
    # The limit's vs and p do not enter the small-signal response, so the AC run needs no
    # large-signal legs; any values serve.
    body += cal.model_line(tz_db, phase_deg, 0.2, 2.5)
    body += "Xbiast vdd 0 en vreft vbnt vbpt azumo_bias\nRreft vrefs vreft 1k\nCreft vreft 0 10p\n"
    body += fixture("t", "Xamp{s} vdd 0 {s} {d} {lines} vbnt vbpt en azumo_amp").replace(
        " vref tpk", " vreft tpk")
    control = (f"pre_osdi {blocks.compile_model()}\n"
               "ac lin 1 17.22meg 17.22meg\n"
               + blocks.echo_complex("model", "v(md)") + blocks.echo_complex("chain", "v(td)"))
    values = blocks.read_complex(blocks.run("agreeac", blocks.deck(
        "agree: model against the extracted chain at code 15", body, control)))
    if "model" not in values or "chain" not in values:
        raise measure.MeasureError("agreeac: missing values")
    model, chain = values["model"], values["chain"]
    err_db = 20 * math.log10(abs(model) / abs(chain))
    err_deg = (math.degrees(math.atan2((model / chain).imag, (model / chain).real)) + 180) % 360 - 180

    return {"tz_err_db": err_db, "phase_err_deg": err_deg,
            "tz_model_dbohm": 20 * math.log10(abs(model)),
            "tz_chain_dbohm": 20 * math.log10(abs(chain))}


if __name__ == "__main__":
    blocks.bench_main("agree", main)
