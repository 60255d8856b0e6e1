#!/usr/bin/env python3
"""Command bench `cal`: the behavioural model calibrating with the logic, one corner and sample."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import measure  # noqa: E402

HARMONICS = 7
TRIP_FIRST = (0.18, 0.20)
TRIP_RUN = 14e-6
TRIP_EDGES = 4
RUN_STOP = 8.5e-3
AFTER_LOCK = 0.2e-3
TRIP_TARGET = 0.2     # target of the crossing figures (V)
EN_AT = 1e-6
DET_TAU = 2e-6
VREST = 0.6     # the model's D at rest
W0 = 2 * math.pi * measure.F0_HZ
# Maximum step of the calibration transient, in periods of f0. A twentieth reads the settled
# and frozen amplitudes 0.65% under a fortieth, with the same codes and lock time (doc/notes.md).
CAL_STEP_PERIODS = 20


def model_line(tz_db, phase_deg, vs, p):
    """The .model card of model/azumo_amp.va for these parameters."""
    words = [f"tz{c}={tz_db[c]:.4f}" for c in range(16)]
    words += [f"ph{c}={phase_deg[c]:.3f}" for c in range(16)]
    words += [f"vs={vs:.5f}", f"p={p:.3f}"]
    return ".model chain azumo_amp_model " + " ".join(words) + "\n"


def chain_deck(title, control):
    """A deck around this sample's one chain: its own bias, source at S and loads at D."""
    return blocks.deck(title, blocks.CHAIN, control)


def model_parameters(vdd):
    """The chain at every code (AC), then at code 15 in its limit at two drives.
    Returns (tz {code: complex}, legs [(linear amplitude, fundamental over it)])."""
    control, previous = blocks.chain_ac(vdd)
    words = blocks.run("blocks_ac", chain_deck("cal: the chain at every code", control))
    tz = blocks.read_table(blocks.read_complex(words))

    gain = abs(tz[15])
    levels = blocks.df_levels(gain / measure.RM_OHM)
    legs = [(f"df{n}", 15, level / gain) for n, level in enumerate(levels)]
    # At a 2 ns step the legs' fundamentals read 0.2% under a 1 ns step, at half the time.
    run_legs("blocks_df", "cal: the chain in its limit", legs, vdd, tz[15], 2e-9)

    points = []
    for (name, _, _), level in zip(legs, levels):
        t, d, t0, t1 = blocks.leg_wave(name)
        points.append((level, abs(measure.fundamental(t, d, measure.F0_HZ, t0, t1)) / level))
    return tz, points


def run_legs(name, title, legs, vdd, tz15, step):
    """The chain's large-signal legs, each written to its NAME.txt, in one deck at `step`.
    When a transient stops with 'Timestep too small', that leg and the deck's later ones (every
    leg, if the deck failed) run again, each alone in a deck of its own at half the step; any
    other failure raises."""
    # At tt sample 8 the first leg stopped at 1.13 us with a timestep of 2.5e-21 s (trouble
    # at node vref). The same leg runs through at a 1 ns step, at 2 ns without KLU, and at
    # 2 ns with the cascode gate's resistor 3 squares shorter.
    control = blocks.chain_ac(vdd, codes=[15])[0] + blocks.chain_legs(legs, vdd, 15, step=step)
    try:
        words = blocks.run(name, chain_deck(title, control))
    except measure.MeasureError:
        if not stopped(name):
            raise
        broken = [0]
    else:
        check_draw(tz15, blocks.read_table(blocks.read_complex(words), codes=[15])[15])
        broken = [n for n, leg in enumerate(legs) if not whole(leg[0])]
        if not broken:
            return
        if not stopped(name):
            raise measure.MeasureError(f"{name}: no whole record of {legs[broken[0]][0]}")
    for leg in legs[broken[0]:]:
        retry = f"{name}_{leg[0]}"
        control = (blocks.chain_ac(vdd, codes=[15])[0]
                   + blocks.chain_legs([leg], vdd, 15, step=step / 2))
        words = blocks.run(retry, chain_deck(title + ", one leg at half the step", control))
        check_draw(tz15, blocks.read_table(blocks.read_complex(words), codes=[15])[15])
        if not whole(leg[0]):
            raise measure.MeasureError(f"{retry}: no whole record of {leg[0]}")
        print(f"cal: {leg[0]} ran again alone at a {step / 2:.3g} s step", file=sys.stderr)


def stopped(name):
    """True when a transient of deck NAME stopped on a too small timestep."""
    if not os.path.isfile(f"{name}.log"):
        return False
    with open(f"{name}.log") as log:
        return "timestep too small" in log.read().lower()


def whole(leg):
    """True when the leg's record covers its measuring window."""
    try:
        t, _, t0, t1 = blocks.leg_wave(leg)
    except measure.MeasureError:
        return False
    return len(t) > 1 and t[0] <= t0 and t[-1] >= t1 * (1 - 1e-9)


def check_draw(first, again):
    """Each run of the chain parses the same netlist under the same seed, so it is the same
    die; a transimpedance that differs between runs means a new draw, which voids the sample."""
    if abs(again / first - 1) > 1e-6:
        raise measure.MeasureError(f"the chain's code-15 transimpedance moved between runs "
                                   f"({abs(first):.6g} against {abs(again):.6g} ohm)")


def trip_wave(tz, vs, p, code, vdd, target=TRIP_TARGET):
    """The chain's own wave at D at `code`, driven so that its fundamental lies near `target`:
    its mean and harmonics, each as (amplitude over the fundamental's, phase in radians with
    the fundamental's at zero)."""
    amplitude = blocks.linear_for(target, vs, p) / abs(tz[code])
    run_legs("tripleg", "cal: the chain's wave at the trip", [("tripleg", code, amplitude)],
             vdd, tz[15], 1e-9)
    t, d, t0, t1 = blocks.leg_wave("tripleg")
    first = measure.fundamental(t, d, measure.F0_HZ, t0, t1)
    terms = []
    for n in range(1, HARMONICS + 1):
        h = measure.fundamental(t, d, n * measure.F0_HZ, t0, t1)
        phase = math.atan2(h.imag, h.real) - n * math.atan2(first.imag, first.real)
        terms.append((abs(h) / abs(first), phase))
    return measure.mean_over(t, d, t0, t1), abs(first), terms


def trip_search(mean, terms, offset):
    """The fundamental at D where pk - ref, as the clocked comparator samples it, reaches the
    comparator's offset, by the secant through two runs. The wave is the chain's own through
    100 ohm onto the D port's capacitance; the comparator loads pk and ref and kicks back into
    them, and its offset is bench cmpoff's. Returns the trip (V) and the slope of pk - ref
    against the fundamental there (V/V)."""
    # The comparator decides on each rising edge of clk, from 0.5 us on, and the figure is
    # pk - ref 10 ns before each of the last four edges, averaged. pk settles from below with
    # tau = 2 us, and each decision kicks it up a little; by 10 us the sampled pk - ref stays
    # within about 0.5 mV of its value over a 60 us run (tt, nominal).
    clock_at = 0.5e-6
    edges = [TRIP_RUN - 0.5e-6 - 10e-9 - n * 1e-6 for n in range(TRIP_EDGES)]
    wave = " + ".join(f"{a:.5f}*cos({n + 1}*w0*time + {p:.5f})"
                      for n, (a, p) in enumerate(terms))
    body = (f".param w0={W0:.8g}\nVamp amp 0 0.2\n"
            f"Bw w 0 V = {mean:.5f} + v(amp)*({wave})\n"
            "Rw w in 100\nXCD in 0 cap_cmim w=25.8u l=25.8u\n"
            "Xdet vdd 0 in vref pk ref en azumo_det\n"
            f"Vck ck0 0 PULSE(0 {{vdd}} {clock_at:.6g} 0.2n 0.2n 0.4998u 1u)\n"
            "Xckb clk ck0 vdd 0 sg13g2_buf_1\n"
            "Xcmp vdd 0 pk ref clk above azumo_cmp\nXab q1 above vdd 0 sg13g2_buf_1\n"
            ".save v(pk) v(ref)\n.options method=gear reltol=1e-4\n")
    sample = "".join(f"  meas tran s{n} find dd at={at:.6g}\n  let sum = sum + s{n}\n"
                     for n, at in enumerate(edges))
    control = "".join(f"""alter vamp dc = {a}
tran 0.5n {TRIP_RUN:.6g} 0 1.45n
let dd = v(pk) - v(ref)
let sum = 0
{sample}let dm = sum / {TRIP_EDGES}
set mean = "$&dm"
destroy
let dm = $mean
echo "step {a} $&dm"
""" for a in TRIP_FIRST)
    words = blocks.run("caltrip", blocks.deck("cal: detector and comparator on the chain's wave",
                                              body, control, klu=False, bias=False))
    steps = []
    for line in words.splitlines():
        parts = line.split()
        if parts[:1] == ["step"] and len(parts) == 3:
            try:
                steps.append((float(parts[1]), float(parts[2])))
            except ValueError:
                raise measure.MeasureError(f"caltrip: garbled line: {line.strip()[:60]}")
    if len(steps) != len(TRIP_FIRST):
        raise measure.MeasureError(f"caltrip: {len(steps)} of {len(TRIP_FIRST)} runs")
    (a0, g0), (a1, g1) = steps
    # pk - ref is straight in the drive here: with runs at 0.19 and 0.21 a third run at the
    # secant's answer landed within 0.006 mV of the offset, and this span moved the trips of
    # tt samples 1 and 2 by 0.02 mV. The answer may fall a little outside the span.
    if g1 <= g0:
        raise measure.MeasureError(f"caltrip: pk - ref falls with drive ({g0 * 1e3:.3f} to "
                                   f"{g1 * 1e3:.3f} mV)")
    slope = (g1 - g0) / (a1 - a0)
    trip = a0 + (offset - g0) / slope
    reach = 0.5 * (a1 - a0)
    if not a0 - reach <= trip <= a1 + reach:
        raise measure.MeasureError(f"caltrip: the trip {trip:.4f} lies beyond the runs at "
                                   f"{a0} and {a1}")
    return trip * terms[0][0], slope / terms[0][0]


def comparator_offset():
    """The comparator's input offset (V), bench cmpoff's bisection under this run's models."""
    with open(os.path.join(blocks.ROOT, "bench", "cmpoff.spice")) as handle:
        deck = handle.read().split("\n", 1)[1]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = f"* cal: comparator offset\n.include {header}\n.include {netlist}\n{deck}"
    for line in blocks.run("calcmp", text).splitlines():
        parts = line.split()
        if parts[:2] == ["cmp_offset_mv", "="] and len(parts) == 3:
            return 1e-3 * float(parts[2])
    raise measure.MeasureError("calcmp: no offset")


def comparator_noise():
    """RMS noise (V) of the comparator's sampled input difference, from .noise while it
    tracks, with the detector and the replica in front at rest."""
    body = ("Vw w 0 dc 0.9 ac 1\nRw w in 100\nXCD in 0 cap_cmim w=25.8u l=25.8u\n"
            "Xdet vdd 0 in vref pk ref en azumo_det\n"
            "Vck clk 0 0\nXcmp vdd 0 pk ref clk above azumo_cmp\n")
    control = ("noise v(xcmp.gp, xcmp.gn) Vw dec 20 1k 10g 1\nsetplot noise2\n"
               "let total = onoise_total\necho \"noise_total $&total\"\n")
    words = blocks.run("calnoise", blocks.deck("cal: comparator input noise", body, control,
                                               klu=False, bias=False))
    for line in words.splitlines():
        parts = line.split()
        if parts[:1] == ["noise_total"] and len(parts) == 2:
            return float(parts[1])
    raise measure.MeasureError("calnoise: no total noise")


def write_noise(path, sigma, stop, step=1e-6, edge=10e-9):
    """A seeded Gaussian noise voltage for the comparator, a new value every `step` (one
    decision), as time-value points for XSPICE's filesource; the seed is the run's mismatch
    sample's."""
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    rng = np.random.default_rng(1000 + seed)
    lines = ["0 0"]
    t = 0.0
    while t < stop:
        value = sigma * rng.standard_normal()
        lines.append(f"{t + edge:.9g} {value:.4g}\n{t + step:.9g} {value:.4g}")
        t += step
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def calibrate(card, trip, sigma, library, stop=RUN_STOP, kick=2.65e-10):
    """The calibration transient, until 0.2 ms after lock, its record on a 1 us grid in
    calrun.txt (.options interp). Returns measure.cal_outcome's lock time from enable, frozen
    amplitude and code."""
    header = os.environ["SIGNOFF_HEADER"]
    lines = " ".join(f"th{i}" for i in range(14, -1, -1))
    thn = " ".join(f"d_thn{i}" for i in range(14, -1, -1))
    write_noise("cmpnoise.txt", sigma, stop)
    text = f"""* cal: resonator, behavioural chain, detector and comparator as trip and noise, logic
.include {header}
.include {blocks.ROOT}/bench/resonator.spice
.options interp
Vdd vdd 0 {{vdd}}
Ven ens 0 PWL(0 0 {EN_AT} 0 {EN_AT + 0.2e-9} {{vdd}})
Vrst rst_n 0 PWL(0 0 0.2u 0 0.2002u {{vdd}})
Vclk clk 0 PULSE(0 {{vdd}} 0.5u 0.2n 0.2n 0.4998u 1u)
Rbn vbn 0 1meg
Rbp vbp 0 1meg

* chain
Xres d s resonator kick={kick}
N1 vdd 0 s d {lines} vbn vbp ens chain
{card}
* Detector: a lock-in at f0 reads the fundamental at D, which then settles with the detector's
* hold time constant. It is an instrument of the bench, not a circuit of the IP. Its arms pass
* 1.6 MHz, since the integration's own frequency shift (0.8% at a twentieth of a period) puts
* the oscillation that far from the reference; at 0.3 MHz the arms read it 5% low.
Vrest rest 0 {VREST}
Bi xi 0 V = (v(d) - v(rest))*cos({W0:.9g}*time)
Ri xi yi 1k
Ci yi 0 0.1n
Bq xq 0 V = (v(d) - v(rest))*sin({W0:.9g}*time)
Rq xq yq 1k
Cq yq 0 0.1n
Benv envr 0 V = 2*sqrt(v(yi)^2 + v(yq)^2 + 1e-10)
Renv envr env 1k
Cenv env 0 {DET_TAU / 1e3}
* A PWL source searches its points from the start at every step (55 s against 12 s over
* 8.5 ms on a resistor alone); filesource keeps its place.
anoise %vd([nz 0]) cmpnoise
.model cmpnoise filesource (file="cmpnoise.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
Babove above 0 V = {{vdd}}*0.5*(1 + tanh((v(env) + v(nz) - {trip:.6g})/0.2m))

* logic
aadc [above ens rst_n clk] [d_above d_en d_rst d_clk] adcb
.model adcb adc_bridge in_low={{0.3*vdd}} in_high={{0.7*vdd}} rise_delay=50p fall_delay=50p
acal [d_above d_en d_rst d_clk] [d_lock d_c3 d_c2 d_c1 d_c0 {thn}] null cal
.model cal d_cosim simulation="{library}"
* The wrapper hands the gain lines out inverted, so this bridge drives them back high for a 0.
* Edges of 20 ns keep a code step from stopping the solver at the stiff drive node.
adac [{thn}] [{lines}] dacn
.model dacn dac_bridge out_low={{vdd}} out_high=0 t_rise=20n t_fall=20n
adcode [d_lock d_c3 d_c2 d_c1 d_c0] [lock c3 c2 c1 c0] dacb
.model dacb dac_bridge out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p

.save v(env) v(lock) v(c3) v(c2) v(c1) v(c0)
.control
pre_osdi {blocks.compile_model()}
stop when v(lock) > 0.6
tran 1u {stop} 0 {1 / (CAL_STEP_PERIODS * measure.F0_HZ):.6g}
let last = length(time) - 1
if v(lock)[last] gt 0.6
  let tend = time[last] + {AFTER_LOCK}
  delete all
  stop when time > $&tend
  resume
end
wrdata calrun.txt v(env) v(lock) v(c3) v(c2) v(c1) v(c0)
.endc
.end
"""
    words = blocks.run("calmodel", text)
    if "d_cosim failed" in words:
        raise measure.MeasureError("calmodel: d_cosim did not load the logic, see calmodel.log")
    t, columns = measure.load("calrun.txt", 6)
    return measure.cal_outcome(t, columns[0], columns[1], columns[2:], blocks.supply(header),
                               EN_AT, AFTER_LOCK, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--library", default=os.path.join(blocks.ROOT, "build/vl/azumo_cal_cosim.so"))
    parser.add_argument("--stop", type=float, default=RUN_STOP)
    parser.add_argument("--kick", type=float, default=2.65e-10)
    args = parser.parse_args()
    args.library = os.path.abspath(args.library)
    if not os.path.isfile(args.library):
        raise measure.MeasureError(f"{args.library}: no such library (make vl)")
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    vdd = blocks.supply()

    tz, legs = model_parameters(vdd)
    tz_db, phase_deg = blocks.chain_table(tz)
    vs, p, residual = blocks.fit_limit([leg[0] for leg in legs], [leg[1] for leg in legs])
    amplitude = {c: blocks.settled(abs(tz[c]), vs, p) for c in range(16)}
    crossing = [c for c in range(1, 16) if amplitude[c] >= TRIP_TARGET > amplitude[c - 1]]
    trip_code = crossing[0] if crossing else 15

    offset = comparator_offset()
    mean, first, terms = trip_wave(tz, vs, p, trip_code, vdd)
    trip, slope = trip_search(mean, terms, offset)
    sigma = comparator_noise() / slope
    full = amplitude[15]

    # Code 15 settling more than five noise sigmas under the trip can never give the 16
    # samples above in a row that WAIT needs, so the logic stays there and never locks. The
    # transient is then not run (it would take the whole 8.5 ms), and neither lock nor frozen
    # figures are printed, so both rows fail.
    if full < trip - 5 * sigma:
        print(f"cal: code 15 settles at {full * 1e3:.1f} mV, under the trip of {trip * 1e3:.1f} "
              "mV: the logic cannot leave WAIT, so there is no lock and no frozen code; the "
              "calibration transient is not run", file=sys.stderr)
        lock = frozen = code = None
    else:
        lock, frozen, code = calibrate(model_line(tz_db, phase_deg, vs, p), trip, sigma,
                                       args.library, args.stop, args.kick)

    figures = {
        "trip_mv": 1e3 * trip,
        "trip_wave_mv": 1e3 * first,
        "trip_code": trip_code,
        "cmp_offset_mv": 1e3 * offset,
        "noise_mv": 1e3 * sigma,
        "settled15_mv": 1e3 * full,
        "margin_mv": 1e3 * (full - trip - 3 * sigma),
        "tz15_dbohm": tz_db[15],
        "vs_mv": 1e3 * vs,
        "p_limit": p,
        "fit_residual_db": residual,
    }
    if crossing:
        c = crossing[0]
        figures["x_cross"] = abs(tz[c]) / measure.RM_OHM
        figures["step_cross_pct"] = 100 * (amplitude[c] / amplitude[c - 1] - 1)
        figures["code_cross"] = c
    else:
        print("cal: no code's settled amplitude reaches 200 mV", file=sys.stderr)
    if frozen is not None:
        figures["frozen_mv"] = 1e3 * frozen
        figures["frozen_code"] = code
    if lock is not None:
        figures["lock_ms"] = 1e3 * lock
    elif code is not None:
        print(f"cal: no lock within {args.stop * 1e3:g} ms, so no frozen amplitude",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    blocks.bench_main("cal", main)
