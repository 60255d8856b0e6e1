"""Tests of scripts/measure.py on synthetic waveforms with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

F = measure.F0_HZ
CASES = Path(__file__).resolve().parent / "cases"


def sine(cycles=50, amp=0.2, f=F, phase_deg=0.0, offset=0.6, per_cycle=500, env=None):
    t = np.arange(int(cycles * per_cycle) + 1) / (f * per_cycle)
    a = amp if env is None else amp * env(t)
    return t, offset + a * np.sin(2 * math.pi * f * t + math.radians(phase_deg))


def test_frequency_exact_and_sensitive():
    t, x = sine(cycles=120, f=F * (1 + 100e-6))
    f = measure.frequency(t, x, 100)
    assert abs((f / F - 1) * 1e6 - 100) < 1
    t, x = sine(cycles=120, f=F * (1 - 250e-6))
    assert abs((measure.frequency(t, x, 100) / F - 1) * 1e6 + 250) < 1


def test_frequency_needs_enough_cycles():
    t, x = sine(cycles=20)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, x, 100)


def test_amplitude_is_peak_not_peak_to_peak():
    t, x = sine(amp=0.2)
    _, amps = measure.cycle_amplitudes(t, x)
    assert np.all(np.abs(amps - 0.2) < 0.2 * 0.002)


def test_phase_sign_and_order():
    t, x = sine(cycles=20)
    _, y = sine(cycles=20, phase_deg=-30.0)  # y lags x by 30 degrees
    end = 20 / F
    assert measure.phase_deg(t, x, y, F, 0, end) == pytest.approx(-30.0, abs=0.1)
    assert measure.phase_deg(t, y, x, F, 0, end) == pytest.approx(30.0, abs=0.1)
    _, z = sine(cycles=20, phase_deg=180.0)
    assert abs(measure.phase_deg(t, x, z, F, 0, end)) == pytest.approx(180.0, abs=0.1)


def test_fundamental_of_a_square_wave():
    # A square wave of peak 1 has a fundamental of 4/pi.
    t, x = sine(cycles=20, amp=1.0, offset=0.0)
    sq = np.sign(x)
    a = measure.fundamental(t, sq, F, 0, 20 / F)
    assert abs(a) == pytest.approx(4 / math.pi, rel=0.01)


def test_growth_of_a_known_envelope():
    # e^(t/tau) over 400 cycles: growth = e^(400/(F tau)) - 1.
    tau = 400 / F / math.log(1.10)  # 10% over 400 cycles
    t, x = sine(cycles=430, per_cycle=100, env=lambda t: np.exp(t / tau))
    assert measure.growth_pct(t, x, first=10, span=400) == pytest.approx(10.0, abs=0.3)
    t, x = sine(cycles=430, per_cycle=100, env=lambda t: np.exp(-t / tau))
    assert measure.growth_pct(t, x, first=10, span=400) == pytest.approx(100 / 1.10 - 100, abs=0.3)


def test_swing_picks_the_worst_cycle_in_both_orders():
    vdd = 1.2
    t = np.arange(0, 9 * 500 + 1) / (F * 500)
    square = (np.sin(2 * math.pi * F * t) > 0).astype(float)
    for weak_first in (True, False):
        high = np.full_like(t, vdd)
        cycle = np.floor(t * F).astype(int)
        weak = 2 if weak_first else 7  # first or last of the last six cycles
        high[cycle == weak] = 0.9 * vdd  # one cycle reaches only 90%
        x = square * high
        assert measure.swing_pct(t, x, vdd, 6) == pytest.approx(90.0, abs=0.5)
        assert measure.swing_pct(t, x, vdd, 1) == pytest.approx(90.0 if not weak_first else 100.0, abs=0.5)


def test_mean_current():
    t = np.linspace(0, 1e-6, 1001)
    y = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * 5e6 * t)
    assert measure.mean_over(t, y, 0, 1e-6) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(t, y, 0, 2e-6)


def test_load_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 nan?\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1e-9 2 1e-9\n2e-9 3 2e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.load(short, 2)


def test_loop_figures_on_a_written_case(tmp_path):
    # A synthetic loop record: D grows 10% over 400 cycles at +50 ppm, a full-swing clock,
    # 1.1 mA drawn, a first-cycle motional current of 28.7 nA.
    f = F * (1 + 50e-6)
    tau = 400 / f / math.log(1.10)
    t, d = sine(cycles=425, per_cycle=100, f=f, env=lambda t: np.exp(t / tau))
    clk = 1.2 * (np.sin(2 * math.pi * f * t) > 0)
    idd = np.full_like(t, -1.1e-3)
    im = 28.7e-9 * np.sin(2 * math.pi * f * t) * np.exp(t / tau)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([t, d, t, clk, t, idd, t, im]))
    fig = measure.loop_figures(path, 1.2)
    assert fig["growth_pct"] == pytest.approx(10.0, abs=0.5)
    assert fig["freq_err_ppm"] == pytest.approx(50.0, abs=2)
    assert fig["clk_swing_pct"] == pytest.approx(100.0, abs=0.5)
    assert fig["idd_ma"] == pytest.approx(1.1, rel=1e-3)
    assert fig["im1_na"] == pytest.approx(28.7, rel=0.02)


def test_command_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "loop", str(tmp_path / "missing.txt")]) == 1


def test_ltz_finds_where_the_transimpedance_falls_to_rm(tmp_path):
    # A tanh limiter: v = 0.245 tanh(i * 1.5 Mohm / 0.245). Its describing function is
    # 1 - u^2/4 for a small peak u, and falls to 698/1500 of the small-signal value at
    # u = 2.531, a fundamental of 288.6 mV (found by bisection on the exact describing
    # function); the log-log interpolation between the columns is good to 3% here.
    currents = [0.05e-6, 0.1e-6, 0.15e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1e-6, 2e-6]
    t = np.arange(0, 60 * 400 + 1) / (F * 400)
    cols, over = [], []
    for i in currents:
        u = np.sin(2 * math.pi * F * t) * i * 1.5e6 / 0.245
        cols += [t, 0.7 + 0.245 * np.tanh(u)]
        # A detector whose excess over its reference is (peak - 0.2 V) / 2.
        over += [t, np.full_like(t, (0.245 * np.tanh(i * 1.5e6 / 0.245) - 0.2) / 2)]
    path = tmp_path / "ltz.txt"
    np.savetxt(path, np.column_stack(cols))
    fig = measure.ltz_figures(path, currents)
    u = 0.05e-6 * 1.5e6 / 0.245
    assert fig["ltz_dbohm_0"] == pytest.approx(20 * math.log10(1.5e6 * (1 - u * u / 4)), abs=0.02)
    assert fig["settled_mv"] == pytest.approx(288.6, rel=0.03)
    assert fig["sat_drive_mv"] > 0.245e3  # a saturated tanh has a fundamental of 4/pi * 0.245
    np.savetxt(path, np.column_stack(cols + over))
    trip = measure.ltz_figures(path, currents, with_trip=True)
    # The peak passes 0.2 V between the legs at 0.15 and 0.2 uA; interpolated in the fundamental.
    assert 150 < trip["trip_limited_mv"] < 230
    assert "settled_mv" not in trip
    # The tanh wave is symmetric: its upward peak at a 200 mV fundamental is the peak of
    # 0.245 tanh(u) whose fundamental is 200 mV, under 200 mV since the wave is squarer.
    assert 170 < trip["sine_trip_for_200_mv"] < 200
    # A detector that never reaches its reference gives no trip figure, and says by how much.
    low = [np.column_stack([t, np.full_like(t, -0.01 - 0.001 * k)]) for k in range(len(currents))]
    np.savetxt(path, np.column_stack(cols + [c for pair in low for c in pair.T]))
    none = measure.ltz_figures(path, currents, with_trip=True)
    assert "trip_limited_mv" not in none
    assert none["det_excess_max_mv"] == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        measure.ltz_figures(path, list(reversed(currents)))


def test_settle_takes_the_latest_column_in_both_orders(tmp_path):
    t = np.linspace(0, 500e-6, 5001)
    fast = 0.5 * (1 - np.exp(-t / 5e-6))      # within 2 mV after 5 us * ln(250) = 27.6 us
    slow = 0.8 * (1 - np.exp(-t / 20e-6))     # within 2 mV after 20 us * ln(400) = 119.8 us
    for first, second in ((fast, slow), (slow, fast)):
        path = tmp_path / "settle.txt"
        np.savetxt(path, np.column_stack([t, first, t, second]))
        assert measure.settle_time(path, 2, 2e-3) * 1e6 == pytest.approx(119.8, abs=0.3)
    never = 0.8 * (1 - np.exp(-t / 200e-6))
    np.savetxt(path, np.column_stack([t, fast, t, never]))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(path, 2, 2e-3)


def test_detrended_crossings_follow_a_drifting_level():
    # A 20 mV sine on a level that settles by 60 mV with a 5 us time constant: crossings of
    # the overall mean miss cycles, the detrended ones count every cycle.
    t, x = sine(cycles=420, amp=0.02, offset=0.0, per_cycle=200)
    x = x + 0.93 + 0.06 * (1 - np.exp(-t / 5e-6))
    assert len(measure.crossings(t, x)) < 400
    td, xd = measure.detrended(t, x, 1 / F)
    edges = measure.crossings(td, xd, 0.0)
    assert len(edges) >= 418
    f = measure.frequency(td, xd, 100)
    assert abs((f / F - 1) * 1e6) < 2


def test_trip_from_legs_both_orders_and_failures():
    assert measure.trip_from_legs([0.1, 0.2, 0.3], [-2.0, -1.0, 1.0]) == pytest.approx(0.25)
    assert measure.trip_from_legs([0.1, 0.2, 0.3], [-1.0, 1.0, 2.0]) == pytest.approx(0.15)
    with pytest.raises(measure.MeasureError):
        measure.trip_from_legs([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.trip_from_legs([0.1, 0.2, 0.3], [-1.0, 1.0, -1.0])


def test_settle_sampled_ignores_a_decaying_kick_but_not_a_late_step(tmp_path):
    # A node settled by 30 us, kicked by 5 mV at every 1 us clock edge, recovering in 0.3 us.
    t = np.linspace(0, 500e-6, 200001)
    x = 0.5 * (1 - np.exp(-t / 4e-6))
    phase = np.mod(t, 1e-6)
    x = x - 5e-3 * (phase < 0.3e-6)
    path = tmp_path / "kick.txt"
    np.savetxt(path, np.column_stack([t, x]))
    with pytest.raises(measure.MeasureError):
        measure.settle_time(path, 1, 2e-3)
    assert measure.settle_time(path, 1, 2e-3, 1e-6, 0.99e-6) * 1e6 == pytest.approx(22.0, abs=1.1)
    # A step of 10 mV at 300 us is still seen when sampled.
    y = x + 10e-3 * (t > 300e-6)
    np.savetxt(path, np.column_stack([t, y]))
    assert measure.settle_time(path, 1, 2e-3, 1e-6, 0.99e-6) * 1e6 == pytest.approx(300.0, abs=1.1)


def test_crest_takes_the_larger_side_in_both_orders():
    t, x = sine(cycles=20, amp=0.1, offset=0.8)
    clipped_high = np.minimum(x, 0.85)
    clipped_low = np.maximum(x, 0.75)
    end = 20 / F
    # One side reaches 0.1 V about the mean; the mean itself moves with the clip.
    for wave in (clipped_high, clipped_low):
        mean = measure.mean_over(t, wave, 0, end)
        expect = max(wave.max() - mean, mean - wave.min())
        assert measure.crest(t, wave, 0, end) == pytest.approx(expect, rel=1e-6)
        assert 0.085 < measure.crest(t, wave, 0, end) < 0.1
    assert measure.crest(t, x, 0, end) == pytest.approx(0.1, rel=2e-3)


def test_load_rest_reads_an_operating_point_row(tmp_path):
    path = tmp_path / "rest.txt"
    path.write_text(" 0.93 0.93 0.93 0.91\n")
    assert measure.load_rest(path, 2) == [0.93, 0.91]
    with pytest.raises(measure.MeasureError):
        measure.load_rest(path, 3)
    path.write_text(" 0.93 0.93\n 0.93 0.93\n")
    with pytest.raises(measure.MeasureError):
        measure.load_rest(path, 1)
    path.write_text(" 0.93 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.load_rest(path, 1)
    with pytest.raises(measure.MeasureError):
        measure.load_rest(tmp_path / "none.txt", 1)


def limiter_legs(currents, shift_per_volt=0.0, fold=False):
    """Columns of a tanh limiter, 0.195 tanh(i * 1.5 Mohm / 0.195), about a rest level of 0.9 V
    whose mean moves by shift_per_volt times the fundamental; with fold, the last leg's
    fundamental is made smaller than the one before."""
    t = np.arange(0, 60 * 400 + 1) / (F * 400)
    cols = []
    for k, i in enumerate(currents):
        u = np.sin(2 * math.pi * F * t) * i * 1.5e6 / 0.195
        v = 0.195 * np.tanh(u)
        if fold and k == len(currents) - 1:
            v = 0.5 * v
        cols += [t, 0.9 + v + shift_per_volt * 0.195 * np.tanh(i * 1.5e6 / 0.195)]
    return cols


def test_ltz_mean_shift_crest_and_fold_over(tmp_path):
    currents = [0.05e-6, 0.1e-6, 0.15e-6, 0.3e-6, 0.6e-6, 2e-6]
    path = tmp_path / "ltz.txt"
    rest = tmp_path / "rest.txt"
    rest.write_text(" ".join(["0.9 0.9"] * len(currents)) + "\n")
    # The mean falls by a tenth of the peak: -0.1 * 0.195 * tanh(i Rm-ish) at the settled point.
    np.savetxt(path, np.column_stack(limiter_legs(currents, shift_per_volt=-0.1)))
    fig = measure.ltz_figures(path, currents, rest_path=rest)
    assert fig["fund_ratio_min"] > 1.0
    # A saturated tanh: the crest is the ceiling, 195 mV, not twice it.
    assert fig["crest_max_mv"] == pytest.approx(195, rel=0.01)
    assert fig["crest_mv"] == pytest.approx(195, rel=0.01)
    # The mean shift is negative (not its magnitude) and near -0.1 of the peak there (about
    # 0.19 V of peak at the settled point, so -17 to -20 mV).
    assert -20.5 < fig["mean_shift_mv"] < -16
    np.savetxt(path, np.column_stack(limiter_legs(currents, shift_per_volt=+0.1)))
    up = measure.ltz_figures(path, currents, rest_path=rest)
    assert up["mean_shift_mv"] == pytest.approx(-fig["mean_shift_mv"], rel=1e-6)
    assert "mean_shift_mv" not in measure.ltz_figures(path, currents)
    # A fold-over in the last leg: the least ratio of adjacent legs is below 1.
    np.savetxt(path, np.column_stack(limiter_legs(currents, fold=True)))
    folded = measure.ltz_figures(path, currents)
    assert folded["fund_ratio_min"] == pytest.approx(0.5 * 248.3 / 248.2, rel=0.02)
    rest.write_text("0.9 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.ltz_figures(path, currents, rest_path=rest)


def tanh_drive(x, current, vs=0.195):
    """Fundamental of vs*tanh(u) for a sine of peak u = x * Rm * current / vs."""
    t = np.arange(0, 20 * 400) / (F * 400)
    u = x * measure.RM_OHM * current / vs
    wave = vs * np.tanh(u * np.sin(2 * math.pi * F * t))
    return abs(measure.fundamental(t, wave, F, t[0], t[-1]))


def tanh_settled(x, vs=0.195):
    """Settled amplitude of a tanh limiter at loop gain x, by bisection on its drive."""
    low, high = 1e-9, 2e-6
    for _ in range(60):
        mid = (low + high) / 2
        if tanh_drive(x, mid, vs) / mid > measure.RM_OHM:
            low = mid
        else:
            high = mid
    return tanh_drive(x, low, vs)


def test_crossing_picks_the_lowest_code_over_the_trip_in_both_orders():
    current = 0.2 / measure.RM_OHM
    xs = [1.30, 1.43, 1.57, 1.72]
    drives = [tanh_drive(x, current) for x in xs]
    # tanh with Vs = 195 mV reaches 200 mV near x = 1.5: the third code.
    x, step = measure.crossing([8, 9, 10, 11], xs, drives, current)
    assert x == pytest.approx(1.57)
    expect = tanh_settled(1.57) / tanh_settled(1.43) - 1
    assert step == pytest.approx(expect, abs=0.01)
    assert 0.05 < step < 0.12
    # A higher trip, with its own current, moves the crossing up one code.
    high = [tanh_drive(x, 0.21 / measure.RM_OHM) for x in xs]
    assert measure.crossing([8, 9, 10, 11], xs, high, 0.21 / measure.RM_OHM, trip=0.21)[0] == pytest.approx(1.72)
    with pytest.raises(measure.MeasureError):
        measure.crossing([8, 9, 10, 11], xs, drives, current, trip=0.15)   # code below unknown
    with pytest.raises(measure.MeasureError):
        measure.crossing([8, 9, 10, 11], xs, drives, current, trip=0.3)    # no crossing
    with pytest.raises(measure.MeasureError):
        measure.crossing([8, 9, 10, 11], xs, [d * (1.1 if k == 2 else 1) for k, d in enumerate(drives)][::-1],
                         current)                                            # falls with the code
    with pytest.raises(measure.MeasureError):
        measure.crossing([8, 10, 11, 12], xs, drives, current)


def test_cross_figures_on_a_written_case(tmp_path):
    xs = {8: 1.30, 9: 1.43, 10: 1.57, 11: 1.72}
    current = 0.2 / measure.RM_OHM
    t = np.arange(0, 60 * 400 + 1) / (F * 400)
    cols = []
    for code, x in xs.items():
        u = np.sin(2 * math.pi * F * t) * x * measure.RM_OHM * current / 0.195
        cols += [t, 0.9 + 0.195 * np.tanh(u)]
    large = tmp_path / "cross.txt"
    np.savetxt(large, np.column_stack(cols))
    ac = tmp_path / "ac.log"
    ac.write_text("".join(f"code {c} tz_dbohm {20 * math.log10(x * measure.RM_OHM):.4f}\n"
                          for c, x in xs.items()))
    fig = measure.cross_figures(ac, large, [8, 9, 10, 11], current)
    assert fig["x_cross"] == pytest.approx(1.57, rel=1e-3)
    assert fig["drive_mv_code_10"] > 200 > fig["drive_mv_code_9"]
    assert fig["step_cross_pct"] == pytest.approx((tanh_settled(1.57) / tanh_settled(1.43) - 1) * 100, abs=1)
    ac.write_text("code 8 tz_dbohm 123.0\n")
    with pytest.raises(measure.MeasureError):
        measure.cross_figures(ac, large, [8, 9, 10, 11], current)
    ac.write_text("code 8 tz_dbohm abc\n")
    with pytest.raises(measure.MeasureError):
        measure.cross_figures(ac, large, [8, 9, 10, 11], current)


def test_upward_peak_is_one_sided():
    t, x = sine(cycles=20, amp=0.1, offset=0.8)
    lopsided = np.minimum(x, 0.85)
    end = 20 / F
    mean = measure.mean_over(t, lopsided, 0, end)
    assert measure.upward_peak(t, lopsided, 0, end) == pytest.approx(0.85 - mean, rel=1e-6)
    assert measure.upward_peak(t, 1.6 - lopsided, 0, end) == pytest.approx(mean - lopsided.min(), rel=1e-6)
    assert measure.upward_peak(t, x, 0, end) == pytest.approx(0.1, rel=2e-3)


CALRUN_CODES = [(0.0, 15), (12e-6, 14), (24e-6, 13), (36e-6, 12), (48e-6, 11), (60e-6, 12)]


def calrun_amplitude(code):
    return 0.237 * 0.94 ** (15 - code)


def calrun_files(tmp_path, lock_at=72e-6, end=95e-6, moves_after_lock=False):
    """A calibration run with a 190 mV trip: codes 15 to 11 and back to 12, amplitudes
    237 mV * 0.94 per code down, pk - ref half the amplitude's excess over the trip."""
    codes = list(CALRUN_CODES)
    if moves_after_lock:
        codes.append((lock_at + 5e-6, 13))
    t = np.arange(int(end * F * 40) + 1) / (F * 40)
    level = np.zeros_like(t)
    for start, code in codes:
        level[t >= start] = code
    amplitude = calrun_amplitude(level)
    d = 0.6 + amplitude * np.sin(2 * math.pi * F * t)
    ts = np.arange(0, end, 10e-9)
    code = np.interp(ts, t, level)
    # A short wrong level on one edge, as the gain lines' sum may read while they switch
    code[(ts >= 24e-6) & (ts < 24.02e-6)] = 11.6
    excess = 0.5 * (calrun_amplitude(np.rint(code)) - 0.19)
    pk = 0.7 + excess
    ref = np.full_like(ts, 0.7)
    above = np.where(excess > 0, 1.2, 0.0)
    lock = np.where(ts >= lock_at, 1.2, 0.0)
    drive = tmp_path / "calrun_d.txt"
    slow = tmp_path / "calrun_slow.txt"
    np.savetxt(drive, np.column_stack([t, d]))
    np.savetxt(slow, np.column_stack([ts, pk, ts, ref, ts, above, ts, lock, ts, code]))
    return drive, slow


def test_calrun_code_lock_amplitude_and_trip(tmp_path):
    drive, slow = calrun_files(tmp_path)
    record = measure.calrun_record(drive, slow, 1.2)
    figures = measure.calrun_figures(record, 1.2)
    changes, plateaus = record["changes"], record["plateaus"]
    assert [c for _, c in changes] == [15, 14, 13, 12, 11, 12]
    assert [t for t, _ in changes] == pytest.approx([t for t, _ in CALRUN_CODES], abs=30e-9)
    assert figures["frozen_code"] == 12
    assert figures["lock_us"] == pytest.approx(72.0, abs=0.02)
    # Linear interpolation at 40 samples a cycle reads a sine 0.2% low.
    assert figures["frozen_mv"] == pytest.approx(calrun_amplitude(12) * 1e3, rel=3e-3)
    assert abs(figures["frozen_drift_mv"]) < 0.05
    assert figures["trip_mv"] == pytest.approx(190.0, rel=3e-3)
    assert [p[2] for p in plateaus] == [15, 14, 13, 12, 11, 12]
    assert [p[5] for p in plateaus] == pytest.approx([1, 1, 1, 1, 0, 1], abs=5e-3)
    lines = measure.calrun_report(record)
    assert [line.split()[1] for line in lines[1:7]] == ["15", "14", "13", "12", "11", "12"]


def test_calrun_fails_without_lock_or_with_a_moving_code(tmp_path):
    drive, slow = calrun_files(tmp_path, lock_at=1.0)
    with pytest.raises(measure.MeasureError, match="lock never rises"):
        measure.calrun_figures(measure.calrun_record(drive, slow, 1.2), 1.2)
    drive, slow = calrun_files(tmp_path, moves_after_lock=True)
    with pytest.raises(measure.MeasureError, match="moves after lock"):
        measure.calrun_figures(measure.calrun_record(drive, slow, 1.2), 1.2)
    drive, slow = calrun_files(tmp_path, lock_at=80e-6)
    with pytest.raises(measure.MeasureError, match="two windows"):
        measure.calrun_figures(measure.calrun_record(drive, slow, 1.2), 1.2)


def test_calrun_command_prints_figures_and_the_code(tmp_path, monkeypatch, capsys):
    drive, slow = calrun_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "calrun", str(drive), str(slow)]) == 0
    out = capsys.readouterr().out
    assert "frozen_code = 12" in out
    assert "code against time (us):" in out
    drive, slow = calrun_files(tmp_path, lock_at=1.0)
    assert measure.main(["measure.py", "calrun", str(drive), str(slow)]) == 1
    assert "code against time (us):" in capsys.readouterr().out


def cal_record(lock_at=None, end=1.2e-3, amp=0.21, drop_at=None):
    t = np.arange(0, end + 0.5e-6, 1e-6)
    env = np.where(t > 0.3e-3, amp, amp * t / 0.3e-3)
    lock = np.zeros_like(t) if lock_at is None else np.where(t >= lock_at, 1.2, 0.0)
    if drop_at is not None:
        lock = np.where(t >= drop_at, 0.0, lock)
    bits = [np.full_like(t, 1.2 * b) for b in (1, 1, 0, 0)]
    return t, env, lock, bits


def test_cal_outcome_locks_and_reads_the_frozen_amplitude():
    t, env, lock, bits = cal_record(lock_at=0.7e-3, amp=0.21)
    lock_time, frozen, code = measure.cal_outcome(t, env, lock, bits, 1.2, 1e-6, 0.5e-3, 8.5e-3)
    assert abs(lock_time - (0.7e-3 - 1e-6)) < 1.5e-6
    assert abs(frozen - 0.21) < 1e-9
    assert code == 12


def test_cal_outcome_gives_no_frozen_figure_without_lock():
    t, env, lock, bits = cal_record(lock_at=None)
    lock_time, frozen, code = measure.cal_outcome(t, env, lock, bits, 1.2, 1e-6, 0.5e-3, 8.5e-3)
    assert lock_time is None and frozen is None and code == 12


def test_cal_outcome_gives_no_frozen_figure_when_lock_falls():
    t, env, lock, bits = cal_record(lock_at=0.6e-3, drop_at=1.19e-3)
    _, frozen, _ = measure.cal_outcome(t, env, lock, bits, 1.2, 1e-6, 0.5e-3, 8.5e-3)
    assert frozen is None


def test_cal_outcome_fails_on_a_record_short_of_the_settle():
    t, env, lock, bits = cal_record(lock_at=1.0e-3, end=1.2e-3)
    with pytest.raises(measure.MeasureError):
        measure.cal_outcome(t, env, lock, bits, 1.2, 1e-6, 0.5e-3, 8.5e-3)


def test_cal_outcome_accepts_a_record_cut_at_its_stop():
    t, env, lock, bits = cal_record(lock_at=1.0e-3, end=1.2e-3)
    lock_time, frozen, _ = measure.cal_outcome(t, env, lock, bits, 1.2, 1e-6, 0.5e-3, 1.2e-3)
    assert abs(lock_time - 0.999e-3) < 1.5e-6 and abs(frozen - 0.21) < 1e-9
