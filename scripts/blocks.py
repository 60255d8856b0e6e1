"""Block simulations that give the behavioural model (model/azumo_amp.va) its parameters.

The stages run from their schematics in cells/ under the corner and mismatch sample of the
calling bench. One AC run gives the TIA's transimpedance and the mid's gain, loaded by their
next stages, and the output stage's gain at every code. One transient drives two copies of
the output stage at code 15 with sines at the input amplitudes that put the stage in its limit,
and the soft limit's two parameters are fitted to the describing function that they show.
"""

import math
import os
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINES = " ".join(f"th{i}" for i in range(14, -1, -1))

# The describing-function legs sit at the linear output amplitudes (V, fundamental at D) where
# x = 1.4 settles near 200 mV and where code 15 settles near 235 mV, so that the fit
# interpolates over the codes that calibration visits. The output stage alone is within 0.2%
# of its 4 us describing function by 3 us.
DF_LOW = 0.28
DF_SETTLED = 0.235
DF_STOP = 3e-6
DF_CYCLES = 17


def deck(title, body, control, klu=True, bias=True):
    """A deck on the bench's models and cells, with the stage schematics and the bias."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stages = "".join(f".include {ROOT}/cells/{name}.spice\n"
                     for name in ("azumo_tia", "azumo_mid", "azumo_out"))
    return (f"* {title}\n.include {header}\n.include {netlist}\n{stages}"
            + (".options klu\n" if klu else "")
            + "Vdd vdd 0 {vdd}\nVref vrefs 0 0.8\nRref vrefs vref 1k\nCref vref 0 10p\n"
            + "Ven ens 0 {vdd}\nXben en ens vdd 0 sg13g2_buf_1\n"
            + ("Xbias vdd 0 en vref vbn vbp azumo_bias\n" if bias else "")
            + body + ".control\n" + control + ".endc\n.end\n")


def compile_model():
    """The behavioural model through OpenVAF, into the run folder; returns the library's path."""
    source = os.path.join(ROOT, "model", "azumo_amp.va")
    done = subprocess.run(["openvaf", source, "-o", "azumo_amp.osdi"], capture_output=True,
                          text=True)
    if done.returncode != 0 or not os.path.isfile("azumo_amp.osdi"):
        raise measure.MeasureError(f"openvaf failed: {done.stdout[-300:]} {done.stderr[-300:]}")
    return os.path.abspath("azumo_amp.osdi")


def run(name, text):
    """Write and run one deck in the current folder; a failed run raises MeasureError."""
    with open(f"{name}.sp", "w") as handle:
        handle.write(text)
    with open(f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], stdout=log,
                              stderr=subprocess.STDOUT)
    with open(f"{name}.log") as log:
        words = log.read()
    if done.returncode != 0 or "rror" in words.replace("Error: no such vector", ""):
        raise measure.MeasureError(f"{name}: ngspice failed, see {name}.log")
    # a failed operating point turns silently into a transient one and leaves latches
    # undecided, so it voids the run
    if "transient op" in words.lower():
        raise measure.MeasureError(f"{name}: the operating point fell back to a transient one")
    return words


def code_lines(prefix, code):
    """Kit buffers that hold the gain lines th14..th0 of one copy at `code`."""
    text = []
    for i in range(15):
        text.append(f"V{prefix}c{i} {prefix}c{i} 0 {{{'vdd' if code > i else 0}}}")
        text.append(f"X{prefix}b{i} {prefix}th{i} {prefix}c{i} vdd 0 sg13g2_buf_1")
    return "\n".join(text) + "\n"


def out_copy(prefix, code, source, own_bias=False):
    """The output stage alone at `code`, fed from `source` through 300 ohm (about the mid's
    output resistance) and loaded at D as in the chain. A copy in its limit gets its own enable
    buffer and bias block, as in the circuit, since its large swing reaches the shared lines
    through the precharge switch and the replica's mirrors."""
    lines = " ".join(f"{prefix}th{i}" for i in range(14, -1, -1))
    text = code_lines(prefix, code)
    en, bias = "en", "vbn vbp"
    if own_bias:
        en, bias = f"{prefix}en", f"{prefix}vbn {prefix}vbp"
        text += (f"X{prefix}ben {en} ens vdd 0 sg13g2_buf_1\n"
                 f"X{prefix}bias vdd 0 {en} vref {bias} azumo_bias\n")
    return (text
            + f"V{prefix}s {prefix}src 0 dc 0.6 {source}\nR{prefix}s {prefix}src {prefix}a 300\n"
            + f"X{prefix}o vdd 0 {prefix}a {prefix}d {lines} {bias} {en} azumo_out\n"
            + f"C{prefix}d {prefix}d 0 1p\n"
            + f"X{prefix}det vdd 0 {prefix}d vref {prefix}pk {prefix}ref {en} azumo_det\n"
            + f"X{prefix}sq vdd 0 {prefix}d {prefix}clk {en} azumo_sq\n")


def stage_ac():
    """TIA and mid in a chain at code 15 (their real loads), and the output stage alone at
    every code. Returns (z_tia, a_mid, {code: a_out}), complex at f0."""
    # The chain has its own bias, enable and reference lines, and a test current of 1 uA: at
    # 1 A its detector reached the copies' through the shared reference.
    body = (code_lines("k", 15) + "Xbenk enk ens vdd 0 sg13g2_buf_1\n"
            + "Xbiask vdd 0 enk vrefk vbnk vbpk azumo_bias\nRrefk vrefs vrefk 1k\nCrefk vrefk 0 10p\n"
            + "Iin 0 s dc 0 ac 1u\nRsrc s sx 698k\nCblk sx 0 1u\nCsrc s 0 1p\n"
            + "Xtia vdd 0 s n1 vbpk azumo_tia\nXmid vdd 0 n1 n2 vbpk azumo_mid\n"
            + "Xout vdd 0 n2 d " + " ".join(f"kth{i}" for i in range(14, -1, -1))
            + " vbnk vbpk enk azumo_out\n"
            + "XCW1 n1 0 cparasitic c=5f\nXCW2 n2 0 cparasitic c=5f\n"
            + "Cd d 0 1p\nXdet vdd 0 d vrefk pk ref enk azumo_det\nXsq vdd 0 d clk enk azumo_sq\n")
    body += "".join(out_copy(f"o{c}", c, "ac 1") for c in range(16))
    control = "ac lin 1 17.22meg 17.22meg\n"
    control += echo_complex("z_tia", "v(n1) / 1u") + echo_complex("a_mid", "v(n2) / v(n1)")
    control += "".join(echo_complex(f"a_out{c}", f"v(o{c}d) / v(o{c}a)") for c in range(16))
    values = read_complex(run("blocks_ac", deck("blocks: stage gains at f0", body, control)))
    names = ["z_tia", "a_mid"] + [f"a_out{c}" for c in range(16)]
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"blocks_ac: no value for {', '.join(missing)}")
    return values["z_tia"], values["a_mid"], {c: values[f"a_out{c}"] for c in range(16)}


def chain_table(z_tia, a_mid, a_out):
    """The model's transimpedance (dBohm) and phase (deg, in [0, 360)) at each code."""
    tz_db, phase_deg = {}, {}
    for c in range(16):
        tz = z_tia * a_mid * a_out[c]
        tz_db[c] = 20 * math.log10(abs(tz))
        phase_deg[c] = math.degrees(math.atan2(tz.imag, tz.real)) % 360
    return tz_db, phase_deg


def echo_complex(name, expression):
    """Control lines that echo `value NAME RE IM` of a complex AC expression."""
    return (f"let re_{name} = real({expression})\nlet im_{name} = imag({expression})\n"
            f"echo \"value {name} $&re_{name} $&im_{name}\"\n")


def read_complex(words):
    """The `value NAME RE IM` lines of a log: {name: complex}."""
    values = {}
    for line in words.splitlines():
        parts = line.split()
        if parts[:1] == ["value"]:
            try:
                values[parts[1]] = complex(float(parts[2]), float(parts[3]))
            except (IndexError, ValueError):
                raise measure.MeasureError(f"garbled line: {line.strip()[:60]}")
    return values


def tanh_limit(u, vs, k):
    """The model's soft limit."""
    return (1.0 - k) * vs * np.tanh(u / vs) + k * u


def describing(amplitude, vs, k, points=256):
    """Fundamental out of the soft limit over the fundamental in, for a sine of `amplitude`."""
    phi = (np.arange(points) + 0.5) * 2 * math.pi / points
    out = tanh_limit(amplitude * np.sin(phi), vs, k)
    return float(2 * np.mean(out * np.sin(phi)) / amplitude)


def fit_limit(levels, gains):
    """vs and k whose describing function is nearest (least squares in dB) to `gains` at the
    linear amplitudes `levels`."""
    best = None
    for vs in np.arange(0.10, 0.40, 0.0025):
        for k in np.arange(0.0, 0.60, 0.005):
            err = sum((20 * math.log10(describing(a, vs, k) / g)) ** 2
                      for a, g in zip(levels, gains))
            if best is None or err < best[0]:
                best = (err, float(vs), float(k))
    return best[1], best[2], math.sqrt(best[0] / len(levels))


def df_levels(x15):
    """Linear output amplitudes of the two legs, for a full-code loop gain x15."""
    return (DF_LOW, max(0.45, DF_SETTLED * x15))


def stage_df(a_out15, levels):
    """Describing function of the output stage at code 15: copies driven by sines whose
    linear output would be `levels`. Returns [(linear amplitude, fundamental at D / it)]."""
    gain = abs(a_out15)
    body = ""
    for n, level in enumerate(levels):
        body += out_copy(f"l{n}", 15, f"SIN(0.6 {level / gain:.6g} 17.22meg)", own_bias=True)
    nodes = " ".join(f"v(l{n}a) v(l{n}d)" for n in range(len(levels)))
    body += f".save {nodes}\n"
    start = DF_STOP - DF_CYCLES / measure.F0_HZ
    control = (f"tran 0.1n {DF_STOP} {start * 0.98:.6g} 1.45n\n"
               f"wrdata blocks_df.txt {nodes}\n")
    run("blocks_df", deck("blocks: output stage in its limit", body, control))

    t, columns = measure.load("blocks_df.txt", 2 * len(levels))
    points = []
    for n in range(len(levels)):
        linear = gain * abs(measure.fundamental(t, columns[2 * n], measure.F0_HZ, start, DF_STOP))
        out = abs(measure.fundamental(t, columns[2 * n + 1], measure.F0_HZ, start, DF_STOP))
        points.append((linear, out / linear, (t, columns[2 * n + 1], start, DF_STOP)))
    return points


def bench_main(name, main):
    """Run a command bench's main(): print its figures, and exit non-zero on a measurement or
    simulation that failed."""
    try:
        figures = main()
    except measure.MeasureError as err:
        print(f"{name}: {err}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.exit(0)
