"""Block simulations of one chain a sample, and the soft limit fitted to its describing function."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINES = " ".join(f"th{i}" for i in range(14, -1, -1))

# The describing-function legs sit at the linear output amplitudes (V, fundamental at D) where
# x = 1.4 settles near 200 mV and where code 15 settles near 235 mV, so that the fit
# interpolates over the codes that calibration visits. Started from the operating point, a
# 3 us leg of the chain reads its fundamental within 0.3% of its value at 8 us.
DF_LOW = 0.28
DF_SETTLED = 0.235
DF_STOP = 3e-6
DF_CYCLES = 17


# A 1 Tohm shunt on every node: at slow_cold one sample's operating point at one code failed
# gmin and source stepping and fell back to a transient one (bench agree); with the shunt it
# converges, and Tz(15) agrees to the six digits printed.
CHAIN_OPTIONS = ".options klu rshunt=1e12\n"


def deck(title, body, control, klu=True, bias=True):
    """A deck on the bench's models and cells, with the stage schematics and the bias."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    stages = "".join(f".include {ROOT}/cells/{name}.spice\n"
                     for name in ("azumo_tia", "azumo_mid", "azumo_out"))
    return (f"* {title}\n.include {header}\n.include {netlist}\n{stages}"
            + (CHAIN_OPTIONS if klu else "")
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
    """Write and run one deck in the current folder; a failed run raises MeasureError. Returns
    the lines that the deck echoes, then its log."""
    # The models' warnings share stdout with ngspice's own lines, and interleaved with them
    # they once cut the start off an echoed figure. Every echo therefore goes to its own file.
    echoes = f"{name}.echo"
    text = re.sub(r'^(\s*echo\s+".*")\s*$', rf"\1 >> {echoes}", text, flags=re.M)
    if os.path.exists(echoes):
        os.remove(echoes)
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
    echoed = ""
    if os.path.exists(echoes):
        with open(echoes) as handle:
            echoed = handle.read()
    return echoed + "\n" + words


def code_lines(prefix, code):
    """Kit buffers that hold the gain lines th14..th0 of one copy at `code`."""
    text = []
    for i in range(15):
        text.append(f"V{prefix}c{i} {prefix}c{i} 0 {{{'vdd' if code > i else 0}}}")
        text.append(f"X{prefix}b{i} {prefix}th{i} {prefix}c{i} vdd 0 sg13g2_buf_1")
    return "\n".join(text) + "\n"


def supply(header=None):
    """The run's supply (V), from the `.param vdd=` line of the bench's header."""
    path = header or os.environ["SIGNOFF_HEADER"]
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", line)
            if found:
                return float(found.group(1))
    raise measure.MeasureError(f"{path}: no .param vdd line")


# One chain a sample: the stages, its own bias, the bench's source at S and the loads at D
CHAIN = (code_lines("", 15)
         + "Iin 0 s dc 0 ac 1 sin(0 1n 17.22meg)\nRsrc s sx 698k\nCblk sx 0 1u\nCsrc s 0 1p\n"
         + f"Xtia vdd 0 s n1 vbp azumo_tia\nXmid vdd 0 n1 n2 vbp azumo_mid\n"
         + f"Xout vdd 0 n2 d {LINES} vbn vbp en azumo_out\n"
         + "XCW1 n1 0 cparasitic c=5f\nXCW2 n2 0 cparasitic c=5f\n"
         + "Cd d 0 1p\nXdet vdd 0 d vref pk ref en azumo_det\nXsq vdd 0 d clk en azumo_sq\n"
         + ".save v(d)\n")


def set_code(code, vdd, previous=None):
    """Control lines that move the chain's gain lines to `code` (only those that change)."""
    lines = ""
    for i in range(15):
        level = vdd if code > i else 0.0
        if previous is None or (previous > i) != (code > i):
            lines += f"alter vc{i} dc = {level:g}\n"
    return lines


def drive(amplitude):
    """Control line that sets the sine at S (A peak)."""
    return f"alter @iin[sin] = [ 0 {amplitude:.6g} 17.22meg ]\n"


def chain_ac(vdd, codes=range(16)):
    """Control lines of one AC run at f0 a code, echoing `value tzC RE IM` (ohm)."""
    control, previous = "", 15
    for code in codes:
        control += set_code(code, vdd, previous) + "ac lin 1 17.22meg 17.22meg\n"
        control += echo_complex(f"tz{code}", "v(d)") + "destroy\n"
        previous = code
    return control, previous


def chain_legs(legs, vdd, previous, stop=None, step=1e-9):
    """Control lines of a transient a leg, each `(name, code, amplitude)`, written to NAME.txt
    (time, v(d)) over the last DF_CYCLES cycles, at a maximum step of `step`."""
    stop = stop or DF_STOP
    start = stop - DF_CYCLES / measure.F0_HZ
    control = ""
    for name, code, amplitude in legs:
        control += set_code(code, vdd, previous) + drive(amplitude)
        control += (f"tran 0.1n {stop} {start * 0.98:.6g} {step:.3g}\n"
                    f"wrdata {name}.txt v(d)\ndestroy\n")
        previous = code
    return control


def read_table(values, codes=range(16)):
    """{code: complex transimpedance} from the echoed values; a missing code raises."""
    missing = [c for c in codes if f"tz{c}" not in values]
    if missing:
        raise measure.MeasureError(f"no transimpedance at codes {missing}")
    return {c: values[f"tz{c}"] for c in codes}


def leg_wave(name, stop=None):
    """(t, d, t0, t1) of a leg's record, over the last DF_CYCLES cycles."""
    stop = stop or DF_STOP
    t, (d,) = measure.load(f"{name}.txt", 1)
    return t, d, stop - DF_CYCLES / measure.F0_HZ, stop


def chain_table(tz):
    """The model's transimpedance (dBohm) and phase (deg, in [0, 360)) at each code."""
    tz_db, phase_deg = {}, {}
    for c, value in tz.items():
        tz_db[c] = 20 * math.log10(abs(value))
        phase_deg[c] = math.degrees(math.atan2(value.imag, value.real)) % 360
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


def limit(u, vs, p):
    """The model's limit: a ceiling at vs, with a knee whose sharpness is p."""
    y = np.abs(u / vs)
    with np.errstate(divide="ignore", over="ignore"):
        shape = np.where(y > 1, (1.0 + y ** -p) ** (-1.0 / p), y / (1.0 + y ** p) ** (1.0 / p))
    return np.sign(u) * vs * shape


def describing(amplitude, vs, p, points=256):
    """Fundamental out of the limit over the fundamental in, for a sine of `amplitude`."""
    phi = (np.arange(points) + 0.5) * 2 * math.pi / points
    out = limit(amplitude * np.sin(phi), vs, p)
    return float(2 * np.mean(out * np.sin(phi)) / amplitude)


VS_GRID = (0.10, 0.40, 0.005)
P_GRID = (1.0, 30.0, 0.25)


def fit_limit(levels, gains):
    """vs and p whose describing function is nearest (least squares in dB) to `gains` at the
    linear amplitudes `levels`, on a grid and then on a grid ten times finer about the best.
    Returns (vs, p, rms residual in dB). A best point on the coarse grid's edge means that the
    grid does not hold the fit, so it raises."""
    def error(vs, p):
        return sum((20 * math.log10(max(describing(a, vs, p), 1e-9) / g)) ** 2
                   for a, g in zip(levels, gains))

    def search(vs_values, p_values):
        return min((error(vs, p), float(vs), float(p)) for vs in vs_values for p in p_values)

    vs_axis = np.arange(VS_GRID[0], VS_GRID[1] + VS_GRID[2] / 2, VS_GRID[2])
    p_axis = np.arange(P_GRID[0], P_GRID[1] + P_GRID[2] / 2, P_GRID[2])
    _, vs, p = search(vs_axis, p_axis)
    if vs in (vs_axis[0], vs_axis[-1]) or p in (p_axis[0], p_axis[-1]):
        raise measure.MeasureError(f"limit fit on its grid's edge: vs {vs:.4f} V, p {p:.2f}")
    err, vs, p = search(vs + VS_GRID[2] * np.arange(-1, 1.05, 0.1),
                        p + P_GRID[2] * np.arange(-1, 1.05, 0.1))
    return vs, p, math.sqrt(err / len(levels))


def df_levels(x15):
    """Linear output amplitudes of the two legs, for a full-code loop gain x15."""
    return (DF_LOW, max(0.45, DF_SETTLED * x15))


def settled(tz_ohm, vs, p, rm=measure.RM_OHM):
    """Fundamental at D where the model's describing function meets the loop, Tz N(U) = Rm,
    by bisection on U over 0.1 mV to 10 V; 0 when the loop gain is 1 or less. A root that the
    interval does not hold raises."""
    x = tz_ohm / rm
    if x <= 1:
        return 0.0
    low, high = 1e-4, 10.0
    if describing(low, vs, p) * x <= 1 or describing(high, vs, p) * x > 1:
        raise measure.MeasureError(f"settled point outside 0.1 mV..10 V at x = {x:.3f}")
    for _ in range(60):
        mid = math.sqrt(low * high)
        if describing(mid, vs, p) * x > 1:
            low = mid
        else:
            high = mid
    return low * describing(low, vs, p)


def linear_for(fundamental, vs, p):
    """Linear amplitude U whose output fundamental U N(U) is `fundamental`, by bisection over
    0.1 mV to 10 V; a target beyond the limit's reach raises."""
    low, high = 1e-4, 10.0
    if high * describing(high, vs, p) < fundamental or low * describing(low, vs, p) > fundamental:
        raise measure.MeasureError(f"no drive gives {fundamental * 1e3:.1f} mV on this limit")
    for _ in range(60):
        mid = math.sqrt(low * high)
        if mid * describing(mid, vs, p) < fundamental:
            low = mid
        else:
            high = mid
    return high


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
