#!/usr/bin/env python3
"""Amplitude, frequency, phase, growth, swing and current from ngspice waveforms.

Product code of the Azumo benches. A deck writes its nodes with `wrdata FILE v1 v2 ...`
(columns: time v1 time v2 ...); a bench's `post` command then calls

    python3 scripts/measure.py loop FILE      figures of the closed loop (growth_pct,
                                              freq_err_ppm, clk_swing_pct, idd_ma, im1_na)
    python3 scripts/measure.py ltz FILE I1,I2,.. [REST]
                                              large-signal transimpedance of the chain, one
                                              column a input current amplitude (A, peak);
                                              REST holds the legs' operating points, for the
                                              mean shift of D at the settled point
    python3 scripts/measure.py cross AC LARGE C1,C2,.. I [TRIP]
                                              the crossing of the trip (volts, default 0.2)
                                              against the code's small-signal loop gain: AC
                                              holds `code k tz_dbohm T` lines, LARGE one column
                                              a code, each driven at I (A, peak)
    python3 scripts/measure.py triplim FILE I1,I2,..
                                              the same, with each leg's detector excess
                                              (pk - ref) after the drives: the trip
    python3 scripts/measure.py settle FILE N TOL [PERIOD OFFSET]
                                              settle_us: the latest time that any of the N
                                              columns is more than TOL volts from its end value
                                              (sampled at OFFSET + k PERIOD, when given)
    python3 scripts/measure.py calrun DRIVE SLOW
                                              the calibration run: frozen_code, lock_us,
                                              frozen_mv, the code against time and the
                                              detector's trip; DRIVE holds v(d), SLOW the
                                              detector's pk and ref, above, lock and the code

and prints `name = number` lines. Every function raises MeasureError on input that it can't
measure (too few cycles, a missing column, a line that does not parse); the command then
exits non-zero, so a bench whose waveform can't be measured fails instead of passing.

Conventions: a cycle runs from one rising crossing of the waveform's mean to the next, each
crossing time interpolated linearly between samples. Amplitude is peak, (max - min) / 2 of a
cycle. Phase is that of the second waveform's fundamental against the first's, in degrees,
positive when the second leads, wrapped to (-180, 180].
"""

import math
import os
import sys

import numpy as np

F0_HZ = 17.22e6


class MeasureError(Exception):
    """The waveform can't give the asked figure."""


def load(path, columns):
    """Read a wrdata file of `columns` vectors; returns (time, [values...]) as numpy arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                row = [float(word) for word in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if len(row) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(row)} numbers, expected {2 * columns}")
            rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def load_rest(path, columns):
    """Read the one-row wrdata file that an operating point leaves (scale and value pairs);
    returns the `columns` values."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} rows, expected one")
    try:
        row = [float(word) for word in rows[0]]
    except ValueError:
        raise MeasureError(f"{path}: not a row of numbers")
    if len(row) != 2 * columns or not all(math.isfinite(v) for v in row):
        raise MeasureError(f"{path}: {len(row)} numbers, expected {2 * columns}")
    return row[1::2]


def crossings(t, x, level=None):
    """Times of the rising crossings of `level` (default: the mean of x), interpolated."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.shape != x.shape or t.size < 3:
        raise MeasureError("time and values differ in length or are too short")
    if level is None:
        level = float(np.mean(x))
    below = x[:-1] < level
    above = x[1:] >= level
    idx = np.nonzero(below & above)[0]
    frac = (level - x[idx]) / (x[idx + 1] - x[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def detrended(t, x, period, per_period=500):
    """x resampled on a uniform grid of period/per_period and less its moving mean over one
    period, so that a drifting DC level (a bias still settling) moves no crossing."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.size < 3 or t[-1] - t[0] < 2 * period:
        raise MeasureError("shorter than two periods")
    grid = np.arange(t[0], t[-1], period / per_period)
    xs = np.interp(grid, t, x)
    kernel = np.ones(per_period) / per_period
    mean = np.convolve(xs, kernel, mode="same")
    half = per_period // 2
    keep = slice(half, len(grid) - half)
    return grid[keep], (xs - mean)[keep]


def frequency(t, x, last_cycles):
    """Mean frequency over the last `last_cycles` whole cycles."""
    edges = crossings(t, x)
    if len(edges) < last_cycles + 1:
        raise MeasureError(f"{len(edges) - 1} cycles, need {last_cycles}")
    span = edges[-1] - edges[-1 - last_cycles]
    return last_cycles / span


def cycle_amplitudes(t, x, level=None):
    """Peak amplitude (max - min) / 2 of each whole cycle; returns (start times, amplitudes)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    edges = crossings(t, x, level)
    if len(edges) < 2:
        raise MeasureError("fewer than one whole cycle")
    starts, amps = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (t >= a) & (t <= b)
        if np.count_nonzero(sel) < 4:
            raise MeasureError("fewer than 4 samples in a cycle")
        starts.append(a)
        amps.append((np.max(x[sel]) - np.min(x[sel])) / 2)
    return np.array(starts), np.array(amps)


def growth_pct(t, x, first, span, width=10):
    """Envelope growth in % between cycles [first, first + width) and [first + span, ... + width)."""
    _, amps = cycle_amplitudes(t, x, level=float(np.mean(x[len(x) // 2:])))
    if len(amps) < first + span + width:
        raise MeasureError(f"{len(amps)} cycles, need {first + span + width}")
    early = np.mean(amps[first:first + width])
    late = np.mean(amps[first + span:first + span + width])
    if early <= 0:
        raise MeasureError("zero amplitude at the start")
    return (late / early - 1) * 100


def swing_pct(t, x, vdd, last_cycles, ref=None):
    """Worst swing of a clock over its last cycles, in % of vdd: the lowest high level less the
    highest low level (each cycle's max and min). `ref` gives the cycles (default: x itself)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    edges = crossings(t, x if ref is None else ref, vdd / 2 if ref is None else None)
    if len(edges) < last_cycles + 1:
        raise MeasureError(f"{len(edges) - 1} clock cycles, need {last_cycles}")
    highs, lows = [], []
    for a, b in zip(edges[-1 - last_cycles:-1], edges[-last_cycles:]):
        sel = (t >= a) & (t <= b)
        highs.append(np.max(x[sel]))
        lows.append(np.min(x[sel]))
    return (min(highs) - max(lows)) / vdd * 100


def mean_over(t, y, t0, t1):
    """Time average of y from t0 to t1 (trapezoids, on a non-uniform grid)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0}..{t1} outside the run {t[0]}..{t[-1]}")
    grid = np.linspace(t0, t1, 20001)
    return float(np.trapezoid(np.interp(grid, t, y), grid) / (t1 - t0))


def fundamental(t, x, f, t0, t1):
    """Complex amplitude of x at f over [t0, t1] (a whole number of cycles is best):
    x ~ Re(A e^{j w t}); |A| is the peak of the fundamental."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window {t0}..{t1} outside the run {t[0]}..{t[-1]}")
    grid = np.linspace(t0, t1, 40001)
    xs = np.interp(grid, t, x)
    xs = xs - np.trapezoid(xs, grid) / (t1 - t0)
    w = 2 * math.pi * f
    return 2 * np.trapezoid(xs * np.exp(-1j * w * grid), grid) / (t1 - t0)


def phase_deg(t, x, y, f, t0, t1):
    """Phase of y's fundamental against x's at f, degrees, positive when y leads."""
    ax = fundamental(t, x, f, t0, t1)
    ay = fundamental(t, y, f, t0, t1)
    if abs(ax) == 0 or abs(ay) == 0:
        raise MeasureError("no fundamental")
    ph = math.degrees(np.angle(ay / ax))
    return 180.0 if ph == -180.0 else ph


def loop_figures(path, vdd, last_cycles=100):
    """Figures of the closed-loop bench from its wrdata file of v(d), v(clk), i(vdd), i(motional)."""
    t, (d, clk, idd, im) = load(path, 4)
    # The drive's DC level settles during the run: its cycles are taken about a moving mean.
    td, dd = detrended(t, d, 1 / F0_HZ)
    f = frequency(td, dd, last_cycles)
    edges = crossings(td, dd, 0.0)
    t_end = edges[-1]
    t_start = edges[-1 - last_cycles]
    first = t < t[0] + 1.0 / F0_HZ
    return {
        "growth_pct": growth_pct(td, dd, first=5, span=400),
        "freq_err_ppm": (f / F0_HZ - 1) * 1e6,
        "clk_swing_pct": swing_pct(t, clk, vdd, last_cycles),
        # The supply source's current is negative when it delivers.
        "idd_ma": -mean_over(t, idd, t_start, t_end) * 1e3,
        "d_amp_end_mv": float(np.mean(cycle_amplitudes(td, dd, 0.0)[1][-10:])) * 1e3,
        "im1_na": float(np.max(np.abs(im[first]))) * 1e9,
    }


RM_OHM = 698e3


def trip_from_legs(amplitudes, over):
    """Amplitude at which `over` (detector minus reference, rising with amplitude) crosses zero,
    interpolated linearly between the legs; fails if it never crosses or crosses twice."""
    signs = [o > 0 for o in over]
    if any(signs[k] and not signs[k + 1] for k in range(len(signs) - 1)):
        raise MeasureError("the detector's excess falls again with amplitude")
    if all(signs) or not any(signs):
        raise MeasureError("the detector's excess does not cross zero within the legs")
    k = signs.index(True)
    a0, a1, o0, o1 = amplitudes[k - 1], amplitudes[k], over[k - 1], over[k]
    return a0 + (a1 - a0) * (0 - o0) / (o1 - o0)


def excursions(t, x, t0, t1):
    """Highest and lowest excursions of x about its mean over [t0, t1], both as positive
    numbers when x crosses its mean."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 4:
        raise MeasureError("fewer than 4 samples in the window")
    mean = mean_over(t, x, t0, t1)
    return float(np.max(x[sel]) - mean), float(mean - np.min(x[sel]))


def crest(t, x, t0, t1):
    """Largest excursion of x from its mean over [t0, t1], either way."""
    return max(excursions(t, x, t0, t1))


TRIP_TARGET_V = 0.2


def upward_peak(t, x, t0, t1):
    """Highest excursion of x above its mean over [t0, t1]."""
    return excursions(t, x, t0, t1)[0]


def settled_point(currents, fundamentals):
    """Where the large-signal transimpedance (fundamental over current) falls to Rm, by
    log-log interpolation between the legs; returns (index of the leg above it, fraction of
    the way to the next leg in log current, settled amplitude in volts)."""
    tz = [v / i for v, i in zip(fundamentals, currents)]
    if tz[0] <= RM_OHM:
        raise MeasureError(f"the smallest input already gives {tz[0]:.4g} ohm, below Rm")
    for k in range(1, len(tz)):
        if tz[k] <= RM_OHM:
            a, b = math.log(tz[k - 1] / RM_OHM), math.log(tz[k] / RM_OHM)
            frac = a / (a - b)
            i_set = math.exp(math.log(currents[k - 1]) + frac * math.log(currents[k] / currents[k - 1]))
            return k - 1, frac, i_set * RM_OHM
    raise MeasureError("the transimpedance stays above Rm at the largest input: no limit found")


def ltz_figures(path, currents, cycles=34, with_trip=False, rest_path=None):
    """Describing function of the chain: the drive's fundamental for each input current
    amplitude (the first N columns of `path`, in the order of `currents`), the settled amplitude
    where the large-signal transimpedance falls to Rm, and the saturated drive (largest input).
    Also the least ratio of adjacent legs' fundamentals (below 1 is a fold-over), the largest
    crest of D about its mean over the legs, and, with `rest_path` (the legs' operating points),
    the mean of D less its rest level at the settled point, interpolated as the amplitude is.
    With with_trip, the file holds N more columns, each leg's detector output less its
    reference (pk - ref): where that crosses zero, interpolated in the drive's fundamental, is
    the trip with the limited wave; the settled amplitude is then not asked for. The upward
    peak at a 200 mV fundamental is printed beside it: the sine trip that the detector would
    need for a 200 mV trip on this wave."""
    currents = [float(c) for c in currents]
    if any(b <= a for a, b in zip(currents, currents[1:])) or currents[0] <= 0:
        raise MeasureError("input currents must rise and be positive")
    n = len(currents)
    t, cols = load(path, 2 * n if with_trip else n)
    t1 = t[-1]
    t0 = t1 - cycles / F0_HZ
    vd = [abs(fundamental(t, x, F0_HZ, t0, t1)) for x in cols[:n]]
    tz = [v / i for v, i in zip(vd, currents)]
    figures = {}
    for k, (i, v, z) in enumerate(zip(currents, vd, tz)):
        figures[f"ltz_vd_mv_{k}"] = v * 1e3
        figures[f"ltz_dbohm_{k}"] = 20 * math.log10(z)
    if with_trip:
        # The detector reads the upward peak: the sine trip that would put the trip at a
        # 200 mV fundamental is the upward peak of the leg whose fundamental is 200 mV.
        peaks = [upward_peak(t, x, t0, t1) for x in cols[:n]]
        for k, p in enumerate(peaks):
            figures[f"peak_up_mv_{k}"] = p * 1e3
        if vd[0] <= TRIP_TARGET_V <= vd[-1] and all(b > a for a, b in zip(vd, vd[1:])):
            figures["sine_trip_for_200_mv"] = float(np.interp(TRIP_TARGET_V, vd, peaks)) * 1e3
        over = [mean_over(t, x, t0, t1) for x in cols[n:]]
        for k, o in enumerate(over):
            figures[f"det_excess_mv_{k}"] = o * 1e3
        figures["det_excess_max_mv"] = max(over) * 1e3
        if all(o <= 0 for o in over):
            # The detector never reaches its reference: no trip in the legs' range. The trip's
            # figure is not printed, so its row fails as unmeasured; the excess says by how much.
            return figures
        figures["trip_limited_mv"] = trip_from_legs(vd, over) * 1e3
        return figures
    figures["sat_drive_mv"] = vd[-1] * 1e3
    crests = [crest(t, x, t0, t1) for x in cols[:n]]
    figures["crest_mv"] = crests[-1] * 1e3
    figures["crest_max_mv"] = max(crests) * 1e3
    figures["fund_ratio_min"] = min(b / a for a, b in zip(vd, vd[1:])) if n > 1 else 1.0
    k, frac, settled = settled_point(currents, vd)
    figures["settled_mv"] = settled * 1e3
    figures["x_small"] = tz[0] / RM_OHM
    if rest_path is not None:
        rest = load_rest(rest_path, n)
        shift = [mean_over(t, x, t0, t1) - r for x, r in zip(cols[:n], rest)]
        for j, sh in enumerate(shift):
            figures[f"mean_shift_mv_{j}"] = sh * 1e3
        figures["mean_shift_mv"] = (shift[k] + frac * (shift[k + 1] - shift[k])) * 1e3
    return figures


def read_code_tz(path):
    """The `code k tz_dbohm T ...` lines that the AC part of a bench echoes: {code: ohm}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    tz = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0] == "code" and words[2] == "tz_dbohm":
                try:
                    tz[int(words[1])] = 10 ** (float(words[3]) / 20)
                except ValueError:
                    raise MeasureError(f"{path}: garbled line: {line.strip()[:60]}")
    if not tz:
        raise MeasureError(f"{path}: no code lines")
    return tz


def crossing(codes, loop_gains, drives, current, trip=0.2):
    """Where calibration crosses the trip. `drives` are the fundamentals at D of consecutive
    `codes` (rising), each driven at the same input `current`, chosen as trip / Rm: a code whose
    fundamental there reaches the trip has a large-signal transimpedance of at least Rm at the
    trip, so its settled amplitude reaches the trip. Returns (the lowest such code's small-signal
    loop gain x, the step in settled amplitude from the code below it, as a fraction).
    The settled amplitudes come from the normalised describing function N(A) = (V / I) / Tz(0)
    that the codes trace together (the limit sits at the output, so N is nearly the same at
    every code): the settled A of a code solves N(A) = 1 / x, interpolated between the points."""
    if len(codes) < 2 or any(b != a + 1 for a, b in zip(codes, codes[1:])):
        raise MeasureError("the codes must be consecutive and rising")
    if not (len(loop_gains) == len(drives) == len(codes)):
        raise MeasureError("one loop gain and one drive a code")
    if current <= 0 or any(x <= 0 for x in loop_gains):
        raise MeasureError("current and loop gains must be positive")
    above = [v >= trip for v in drives]
    if any(above[k] and not above[k + 1] for k in range(len(above) - 1)):
        raise MeasureError("the drive at the trip current falls with the code")
    if not any(above):
        raise MeasureError("no code reaches the trip")
    k = above.index(True)
    if k == 0:
        raise MeasureError("the lowest code run already reaches the trip: the code below is unknown")
    points = sorted((v, (v / current) / (x * RM_OHM)) for v, x in zip(drives, loop_gains))
    amps = np.array([p[0] for p in points])
    gains = np.array([p[1] for p in points])
    if np.any(np.diff(gains) >= 0):
        raise MeasureError("the describing function does not fall with amplitude")

    def settled(x):
        # np.interp needs rising abscissae: N falls with A.
        target = 1.0 / x
        if target > gains[0] or target < gains[-1]:
            j = 0 if target > gains[0] else len(gains) - 2
            slope = (amps[j + 1] - amps[j]) / (gains[j + 1] - gains[j])
            return amps[j] + slope * (target - gains[j])
        return float(np.interp(target, gains[::-1], amps[::-1]))

    return loop_gains[k], settled(loop_gains[k]) / settled(loop_gains[k - 1]) - 1


def cross_figures(ac_path, large_path, codes, current, trip=0.2, cycles=34):
    """Figures of the crossing bench: x at each code from the AC run (x = Tz / Rm), the drive
    of each large-signal code at `current`, the x of the lowest code that reaches the trip and
    the step in settled amplitude from the code below."""
    codes = [int(c) for c in codes]
    current = float(current)
    tz = read_code_tz(ac_path)
    missing = [c for c in codes if c not in tz]
    if missing:
        raise MeasureError(f"no transimpedance for codes {missing}")
    t, cols = load(large_path, len(codes))
    t1 = t[-1]
    t0 = t1 - cycles / F0_HZ
    figures = {f"x_code_{c}": z / RM_OHM for c, z in sorted(tz.items())}
    drives = [abs(fundamental(t, x, F0_HZ, t0, t1)) for x in cols]
    for c, v in zip(codes, drives):
        figures[f"drive_mv_code_{c}"] = v * 1e3
    x, step = crossing(codes, [tz[c] / RM_OHM for c in codes], drives, current, trip)
    figures["x_cross"] = x
    figures["step_cross_pct"] = step * 100
    return figures


def settle_time(path, columns, tol, period=None, offset=0.0):
    """Latest time at which any column lies more than tol from its final value; the run must
    end with every column settled for at least its last tenth. With a period, the columns are
    sampled at offset + k * period only (a clocked circuit's nodes, read where the clock reads
    them, so that a disturbance that each clock edge makes and that decays before the next
    reading is not counted)."""
    t, cols = load(path, columns)
    if period is not None:
        if not (0 < period < (t[-1] - t[0]) / 10):
            raise MeasureError("the sampling period must give at least 10 samples")
        grid = np.arange(t[0] + offset, t[-1], period)
        grid = grid[grid >= t[0]]
        cols = [np.interp(grid, t, x) for x in cols]
        t = grid
    latest = t[0]
    for k, x in enumerate(cols):
        out = np.nonzero(np.abs(x - x[-1]) > tol)[0]
        if out.size:
            last = t[min(out[-1] + 1, len(t) - 1)]
            if last > t[0] + 0.9 * (t[-1] - t[0]):
                raise MeasureError(f"column {k + 1} has not settled by the end of the run")
            latest = max(latest, last)
    return latest


def code_changes(t, code, hold=0.5e-6):
    """(time, code) at the start and at each change of the code, a level rounded to the nearest
    whole number. A level that holds for less than `hold` seconds is taken for an edge."""
    t = np.asarray(t, float)
    level = np.rint(np.asarray(code, float)).astype(int)
    edges = np.nonzero(np.diff(level))[0] + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((t[edges], [np.inf]))
    changes = []
    for k, end in zip(starts, ends):
        if end - t[k] < hold:
            continue
        if not changes or changes[-1][1] != level[k]:
            changes.append((float(t[k]), int(level[k])))
    if not changes:
        raise MeasureError("the code never holds")
    return changes


def first_rise(t, x, level):
    """Time at which x first rises through level, interpolated; None if it never does."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    idx = np.nonzero((x[:-1] < level) & (x[1:] >= level))[0]
    if idx.size == 0:
        return None
    k = idx[0]
    return float(t[k] + (level - x[k]) / (x[k + 1] - x[k]) * (t[k + 1] - t[k]))


def calrun_record(drive_path, slow_path, vdd, plateau_end=5e-6):
    """The calibration run's waveforms, code changes and plateaus. `drive_path` holds v(d);
    `slow_path` holds pk, ref, above, lock and the code (number of gain lines high) on a uniform
    grid. Each code's plateau is read over its last `plateau_end` seconds: the fundamental at D,
    the detector's pk - ref and the share of time that `above` is high."""
    t, (d,) = load(drive_path, 1)
    ts, (pk, ref, above, lock, code) = load(slow_path, 5)
    changes = code_changes(ts, code)
    t_end = min(t[-1], ts[-1])
    span = round(plateau_end * F0_HZ) / F0_HZ
    plateaus = []
    ends = [c[0] for c in changes[1:]] + [t_end]
    for (start, level), end in zip(changes, ends):
        if end - start < span:
            continue
        amplitude = abs(fundamental(t, d, F0_HZ, end - span, end))
        excess = mean_over(ts, pk - ref, end - span, end)
        high = mean_over(ts, (above > vdd / 2).astype(float), end - span, end)
        plateaus.append((start, end, level, amplitude, excess, high))
    return {"t": t, "d": d, "ts": ts, "lock": lock, "t_end": t_end,
            "changes": changes, "plateaus": plateaus}


def calrun_figures(record, vdd, window=10e-6):
    """Figures of the calibration run from its record. Enable is at t = 0. frozen_mv is the
    fundamental at D over the last `window` of the run, frozen_drift_mv its change from the
    window before, both after lock. The trip is where pk - ref crosses zero against the
    plateaus' fundamentals, when two plateaus straddle it."""
    t, d, t_end, changes = record["t"], record["d"], record["t_end"], record["changes"]
    t_lock = first_rise(record["ts"], record["lock"], vdd / 2)
    if t_lock is None:
        raise MeasureError("lock never rises")
    after = [c for c in changes if c[0] > t_lock]
    if after:
        raise MeasureError(f"the code moves after lock: {after[0][1]} at {after[0][0] * 1e6:.2f} us")
    if t_end - 2 * window < t_lock:
        raise MeasureError(f"lock at {t_lock * 1e6:.1f} us leaves less than two windows in the run")
    span = round(window * F0_HZ) / F0_HZ
    last = abs(fundamental(t, d, F0_HZ, t_end - span, t_end))
    before = abs(fundamental(t, d, F0_HZ, t_end - 2 * span, t_end - span))
    figures = {
        "frozen_code": changes[-1][1],
        "lock_us": t_lock * 1e6,
        "frozen_mv": last * 1e3,
        "frozen_drift_mv": (last - before) * 1e3,
    }
    ordered = sorted((p[3], p[4]) for p in record["plateaus"])
    if len(ordered) > 1:
        try:
            figures["trip_mv"] = trip_from_legs(*zip(*ordered)) * 1e3
        except MeasureError:
            pass
    return figures


def calrun_report(record):
    """Lines of the code against time and of each plateau, for the run's log."""
    lines = ["code against time (us):"]
    lines += [f"  {start * 1e6:8.2f}  {level:2d}" for start, level in record["changes"]]
    lines.append("plateaus, read over the last 5 us of each:")
    lines.append("  from (us)  to (us)  code  D (mV)  pk - ref (mV)  above (%)")
    for start, end, level, amplitude, excess, high in record["plateaus"]:
        lines.append(f"  {start * 1e6:9.2f} {end * 1e6:8.2f}  {level:4d}  {amplitude * 1e3:6.1f}"
                     f"  {excess * 1e3:13.2f}  {high * 100:9.0f}")
    return lines


def cal_outcome(t, env, lock, bits, vdd, en_at, after_lock, stop, window=20e-6):
    """Lock time from enable, frozen amplitude and final code of a calibration record on a
    uniform grid (env, the lock flag and the code's bits, most significant first). The frozen
    amplitude is the mean of env over the last `window`, and only once lock has risen and held
    over that window; without lock it is None, so that a run that never locks gives no frozen
    figure. A locked run that ends short of `after_lock` past lock, and short of its `stop`,
    raises."""
    t = np.asarray(t, float)
    code = 0
    for bit in bits:
        code = 2 * code + int(np.asarray(bit, float)[-1] > vdd / 2)
    t_lock = first_rise(t, lock, vdd / 2)
    if t_lock is None:
        return None, None, code
    if t[-1] < min(t_lock + after_lock, stop) - 2e-6:
        raise MeasureError(f"the record ends {(t[-1] - t_lock) * 1e6:.1f} us after lock, "
                           f"short of {after_lock * 1e6:.0f} us")
    held = np.asarray(lock, float)[t >= t[-1] - window]
    if t_lock > t[-1] - window or np.any(held < vdd / 2):
        return t_lock - en_at, None, code
    return t_lock - en_at, mean_over(t, env, t[-1] - window, t[-1]), code


def main(argv):
    shapes = {"loop": (3,), "ltz": (4, 5), "triplim": (4,), "settle": (5, 7), "cross": (6, 7),
              "calrun": (4,)}
    if len(argv) < 2 or len(argv) not in shapes.get(argv[1], ()):
        print(__doc__)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("measure: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    def here(name):
        if not os.path.isabs(name) and "SIGNOFF_DIR" in os.environ:
            return os.path.join(os.environ["SIGNOFF_DIR"], name)
        return name

    path = here(argv[2])
    try:
        if argv[1] == "loop":
            figures = loop_figures(path, vdd)
        elif argv[1] == "ltz":
            rest = here(argv[4]) if len(argv) == 5 else None
            figures = ltz_figures(path, argv[3].split(","), rest_path=rest)
        elif argv[1] == "triplim":
            figures = ltz_figures(path, argv[3].split(","), with_trip=True)
        elif argv[1] == "calrun":
            # The code's record is printed first, so a run that never locks still shows it.
            record = calrun_record(path, here(argv[3]), vdd)
            print("\n".join(calrun_report(record)))
            figures = calrun_figures(record, vdd)
        elif argv[1] == "cross":
            trip = float(argv[6]) if len(argv) == 7 else 0.2
            figures = cross_figures(path, here(argv[3]), argv[4].split(","), argv[5], trip)
        else:
            clocked = [float(a) for a in argv[5:7]]
            figures = {"settle_us": settle_time(path, int(argv[3]), float(argv[4]), *clocked) * 1e6}
    except MeasureError as err:
        print(f"measure: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
