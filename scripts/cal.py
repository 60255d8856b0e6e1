#!/usr/bin/env python3
"""Command bench `cal`: the behavioural model calibrating with the logic, one corner and
mismatch sample a run.

The stages' block simulations give the model its transimpedance, phase and soft limit
(scripts/blocks.py). Under this sample's mismatch, the comparator's offset comes from bench
cmpoff's bisection, and the transistor detector is driven with the output stage's own limited
wave until pk - ref reaches that offset: the trip, as a fundamental at D. .noise on the
comparator's sampled inputs gives its noise. The resonator, the model, a detector that reads
the fundamental at D against that trip with seeded noise, and the logic through d_cosim then
run from enable until 0.5 ms after lock (8.5 ms at most).

    python3 scripts/cal.py [--library SO] [--stop SECONDS] [--kick AMPERES]

The options serve `make calrun`'s comparison, with the logic built for shorter periods.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import measure  # noqa: E402

HARMONICS = 7
TRIP_FIRST, TRIP_STEPS = (0.19, 0.21), 3
RUN_STOP = 8.5e-3
AFTER_LOCK = 0.5e-3
TRIP_TARGET = 0.2     # target of the crossing figures (V)
EN_AT = 1e-6
DET_TAU = 2e-6
VREST = 0.6     # the model's D at rest
W0 = 2 * math.pi * measure.F0_HZ


def model_line(tz_db, phase_deg, vs, k):
    """The .model card of model/azumo_amp.va for these parameters."""
    words = [f"tz{c}={tz_db[c]:.4f}" for c in range(16)]
    words += [f"ph{c}={phase_deg[c]:.3f}" for c in range(16)]
    words += [f"vs={vs:.5f}", f"k={k:.4f}"]
    return ".model chain azumo_amp_model " + " ".join(words) + "\n"


def model_parameters():
    """Block simulations, then the model's parameters: (tz dBohm, phase deg, vs, k, legs)."""
    z_tia, a_mid, a_out = blocks.stage_ac()
    tz_db, phase_deg = blocks.chain_table(z_tia, a_mid, a_out)
    legs = blocks.stage_df(a_out[15], blocks.df_levels(10 ** (tz_db[15] / 20) / measure.RM_OHM))
    vs, k, _ = blocks.fit_limit([leg[0] for leg in legs], [leg[1] for leg in legs])
    return tz_db, phase_deg, vs, k, legs


def limited_wave(legs):
    """Harmonics of the leg whose fundamental at D lies nearest the 200 mV target, each as
    (amplitude over the fundamental's, phase in radians with the fundamental's at zero)."""
    level, gain, wave = min(legs, key=lambda leg: abs(leg[0] * leg[1] - 0.2))
    t, d, t0, t1 = wave
    first = measure.fundamental(t, d, measure.F0_HZ, t0, t1)
    terms = []
    for n in range(1, HARMONICS + 1):
        h = measure.fundamental(t, d, n * measure.F0_HZ, t0, t1)
        phase = math.atan2(h.imag, h.real) - n * math.atan2(first.imag, first.real)
        terms.append((abs(h) / abs(first), phase))
    return terms


def trip_search(terms, offset):
    """The fundamental at D where pk - ref reaches the comparator's offset, with the limited
    wave through 100 ohm on the transistor detector, by the secant rule. The comparator's input
    pair loads pk and ref as in bench trip. Returns the trip (V) and the slope of pk - ref
    against the fundamental there (V/V)."""
    wave = " + ".join(f"{a:.5f}*cos({n + 1}*w0*time + {p:.5f})"
                      for n, (a, p) in enumerate(terms))
    body = (f".param amp=0.2 w0={2 * math.pi * measure.F0_HZ:.8g}\n"
            f"Bw w 0 V = 0.9 + amp*({wave})\n"
            "Rw w in 100\nXCD in 0 cap_cmim w=25.8u l=25.8u\n"
            "Xdet vdd 0 in vref pk ref en azumo_det\n"
            "XLP 0 pk 0 0 sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u\n"
            "XLN 0 ref 0 0 sg13_lv_nmos w=48u l=2u ng=8 ad=12.72p as=13.62p pd=52.24u ps=64.54u\n"
            ".save v(pk) v(ref)\n")
    # pk settles from below with tau = 2 us: 12 us runs, the mean of the last microsecond
    # The loop's vectors live in the first plot: each run's plot is destroyed before they are
    # updated, and the measured mean crosses over in a string variable.
    control = f"""let a0 = {TRIP_FIRST[0]}
let a1 = {TRIP_FIRST[1]}
let g0 = 0
let g1 = 0
let a = a0
let k = 0
while k lt {TRIP_STEPS}
  alterparam amp = $&a
  reset
  tran 1.45n 12u 0 1.45n
  let dd = v(pk) - v(ref)
  let dm = -999
  meas tran dm avg dd from=11u to=12u
  set mean = "$&dm"
  destroy
  let dm = $mean
  if dm lt -900
    echo "trip: pk - ref not measured at step $&k"
    quit 1
  end
  echo "step $&a $&dm"
  if k eq 0
    let g0 = dm
    let a = a1
  else
    let g1 = dm
    let next = a1 - (g1 - {offset:.6g})*(a1 - a0)/(g1 - g0)
    let a0 = a1
    let g0 = g1
    let a1 = next
    let a = next
  end
  let k = k + 1
end
"""
    words = blocks.run("caltrip", blocks.deck("cal: detector trip on the limited wave",
                                              body, control, klu=False, bias=False))
    steps = []
    for line in words.splitlines():
        parts = line.split()
        if parts[:1] == ["step"] and len(parts) == 3:
            try:
                steps.append((float(parts[1]), float(parts[2])))
            except ValueError:
                raise measure.MeasureError(f"caltrip: garbled line: {line.strip()[:60]}")
    if len(steps) != TRIP_STEPS:
        raise measure.MeasureError(f"caltrip: {len(steps)} of {TRIP_STEPS} steps")
    (a0, g0), (a1, g1) = steps[-2], steps[-1]
    if g1 == g0 or abs(g1 - offset) > 0.2e-3:
        raise measure.MeasureError(f"caltrip: no convergence, pk - ref {g1 * 1e3:.3f} mV "
                                   f"against {offset * 1e3:.3f} mV")
    slope = (g1 - g0) / (a1 - a0)
    trip = a1 - (g1 - offset) / slope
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


def noise_pwl(sigma, stop, step=1e-6, edge=10e-9):
    """Points of a seeded Gaussian noise voltage, a new value every `step` (a comparator
    decision), the seed from the run's mismatch sample."""
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    rng = np.random.default_rng(1000 + seed)
    points = ["0 0"]
    t = 0.0
    while t < stop:
        value = sigma * rng.standard_normal()
        points.append(f"{t + edge:.9g} {value:.4g} {t + step:.9g} {value:.4g}")
        t += step
    return " ".join(points)


def calibrate(card, trip, sigma, library, stop=RUN_STOP, kick=2.65e-10):
    """The calibration transient, until 0.5 ms after lock. Returns (lock time or None,
    fundamental at D over the last 20 us, the code then)."""
    header = os.environ["SIGNOFF_HEADER"]
    lines = " ".join(f"th{i}" for i in range(14, -1, -1))
    thn = " ".join(f"d_thn{i}" for i in range(14, -1, -1))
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
* hold time constant. It is an instrument of the bench, not a circuit of the IP.
Vrest rest 0 {VREST}
Bi xi 0 V = (v(d) - v(rest))*cos({W0:.9g}*time)
Ri xi yi 1k
Ci yi 0 0.5n
Bq xq 0 V = (v(d) - v(rest))*sin({W0:.9g}*time)
Rq xq yq 1k
Cq yq 0 0.5n
Benv envr 0 V = 2*sqrt(v(yi)^2 + v(yq)^2 + 1e-10)
Renv envr env 1k
Cenv env 0 {DET_TAU / 1e3}
Vnoise nz 0 PWL({noise_pwl(sigma, stop)})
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
tran 1u {stop} 0 {1 / (40 * measure.F0_HZ):.6g}
let last = length(time) - 1
let tl = -1
if v(lock)[last] gt 0.6
  let tl = time[last]
  let tend = tl + {AFTER_LOCK}
  delete all
  stop when time > $&tend
  resume
end
let last = length(time) - 1
let t1 = time[last]
let t0 = t1 - 20u
let fr = -1
meas tran fr avg v(env) from=$&t0 to=$&t1
let code = (v(c3)[last] gt 0.6)*8 + (v(c2)[last] gt 0.6)*4
let code = code + (v(c1)[last] gt 0.6)*2 + (v(c0)[last] gt 0.6)
echo "result $&tl $&fr $&code"
wrdata calrun.txt v(env) v(lock) v(c3) v(c2) v(c1) v(c0)
.endc
.end
"""
    words = blocks.run("calmodel", text)
    if "d_cosim failed" in words:
        raise measure.MeasureError("calmodel: d_cosim did not load the logic, see calmodel.log")
    for line in words.splitlines():
        parts = line.split()
        if parts[:1] == ["result"] and len(parts) == 4:
            lock, frozen, code = (float(x) for x in parts[1:])
            return (lock - EN_AT if lock > 0 else None), frozen, int(code)
    raise measure.MeasureError("calmodel: no result line")


def settled(tz_ohm, vs, k):
    """Fundamental at D where the model's describing function meets the loop: Tz N(U) = Rm."""
    x = tz_ohm / measure.RM_OHM
    if x <= 1:
        return 0.0
    low, high = 1e-4, 10.0
    for _ in range(60):
        mid = math.sqrt(low * high)
        if blocks.describing(mid, vs, k) * x > 1:
            low = mid
        else:
            high = mid
    return low * blocks.describing(low, vs, k)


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

    tz_db, phase_deg, vs, k, legs = model_parameters()
    offset = comparator_offset()
    trip, slope = trip_search(limited_wave(legs), offset)
    noise = comparator_noise()
    sigma = noise / slope
    full = settled(10 ** (tz_db[15] / 20), vs, k)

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
        lock, frozen, code = calibrate(model_line(tz_db, phase_deg, vs, k), trip, sigma,
                                       args.library, args.stop, args.kick)

    amplitude = {c: settled(10 ** (tz_db[c] / 20), vs, k) for c in range(16)}
    crossing = [c for c in range(1, 16) if amplitude[c] >= TRIP_TARGET > amplitude[c - 1]]
    figures = {
        "trip_mv": 1e3 * trip,
        "cmp_offset_mv": 1e3 * offset,
        "noise_mv": 1e3 * sigma,
        "settled15_mv": 1e3 * full,
        "margin_mv": 1e3 * (full - trip - 3 * sigma),
        "tz15_dbohm": tz_db[15],
        "vs_mv": 1e3 * vs,
        "k_limit": k,
    }
    if crossing:
        c = crossing[0]
        figures["x_cross"] = 10 ** (tz_db[c] / 20) / measure.RM_OHM
        figures["step_cross_pct"] = 100 * (amplitude[c] / amplitude[c - 1] - 1)
        figures["code_cross"] = c
    else:
        print("cal: no code's settled amplitude reaches 200 mV", file=sys.stderr)
    if frozen is not None:
        figures["frozen_mv"] = 1e3 * frozen
        figures["frozen_code"] = code
    if lock is not None:
        figures["lock_ms"] = 1e3 * lock
    elif frozen is not None:
        print(f"cal: no lock within {args.stop * 1e3:g} ms", file=sys.stderr)
    return figures


if __name__ == "__main__":
    blocks.bench_main("cal", main)
