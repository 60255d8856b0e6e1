"""Tests of bench cal's handling of large-signal legs whose transient stops."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import blocks  # noqa: E402
import cal  # noqa: E402
import measure  # noqa: E402

STOPPED = 'doAnalyses: TRAN:  Timestep too small; time = 1.13e-06: trouble with node "vref"\n'


def record(name, stop):
    """A leg's wrdata file from 1.9 us to `stop`."""
    t = np.linspace(1.9e-6, stop, 200)
    np.savetxt(f"{name}.txt", np.column_stack([t, 0.2 * np.sin(2e8 * t)]))


def test_whole_needs_the_window(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    record("df0", blocks.DF_STOP)
    record("df1", 2.147e-6)
    assert cal.whole("df0")
    assert not cal.whole("df1")
    assert not cal.whole("df2")


def test_stopped_reads_the_log(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("a.log").write_text("No. of Data Rows : 593\n" + STOPPED)
    Path("b.log").write_text("No. of Data Rows : 593\n")
    assert cal.stopped("a")
    assert not cal.stopped("b")
    assert not cal.stopped("c")


class FakeRuns:
    """Stands in for blocks.run: the first deck stops in its first leg and leaves the second
    leg's record; each later deck runs its one leg through."""

    def __init__(self, fail_first=True, stop_text=STOPPED):
        self.decks = []
        self.fail_first = fail_first
        self.stop_text = stop_text

    def __call__(self, name, text):
        self.decks.append((name, text))
        Path(f"{name}.log").write_text(self.stop_text if self.fail_first else "")
        legs = [line.split()[1][:-4] for line in text.splitlines() if line.startswith("wrdata")]
        if len(self.decks) == 1 and self.fail_first:
            record(legs[-1], blocks.DF_STOP)
        else:
            for leg in legs:
                record(leg, blocks.DF_STOP)
        return "value tz15 1000 -10\n"


def legs_and_env(tmp_path, monkeypatch, runs):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(blocks, "run", runs)
    monkeypatch.setattr(cal, "chain_deck", lambda title, control: control)
    return [("df0", 15, 1e-7), ("df1", 15, 3e-7)]


def test_a_stopped_leg_and_the_later_ones_run_again_at_half_the_step(tmp_path, monkeypatch):
    runs = FakeRuns()
    legs = legs_and_env(tmp_path, monkeypatch, runs)
    cal.run_legs("blocks_df", "t", legs, 1.2, complex(1000, -10), 2e-9)
    assert [name for name, _ in runs.decks] == ["blocks_df", "blocks_df_df0", "blocks_df_df1"]
    assert "2e-09" in runs.decks[0][1]
    assert all("1e-09" in text and "2e-09" not in text for _, text in runs.decks[1:])


def test_a_whole_deck_runs_once(tmp_path, monkeypatch):
    runs = FakeRuns(fail_first=False)
    legs = legs_and_env(tmp_path, monkeypatch, runs)
    cal.run_legs("blocks_df", "t", legs, 1.2, complex(1000, -10), 2e-9)
    assert len(runs.decks) == 1


def test_a_missing_record_without_a_stop_fails(tmp_path, monkeypatch):
    runs = FakeRuns(stop_text="No. of Data Rows : 593\n")
    legs = legs_and_env(tmp_path, monkeypatch, runs)
    with pytest.raises(measure.MeasureError):
        cal.run_legs("blocks_df", "t", legs, 1.2, complex(1000, -10), 2e-9)


def test_another_draw_in_a_retry_fails(tmp_path, monkeypatch):
    runs = FakeRuns()
    legs = legs_and_env(tmp_path, monkeypatch, runs)
    with pytest.raises(measure.MeasureError):
        cal.run_legs("blocks_df", "t", legs, 1.2, complex(1010, -10), 2e-9)


def test_a_failed_deck_that_stopped_runs_every_leg_again(tmp_path, monkeypatch):
    runs = FakeRuns()
    legs = legs_and_env(tmp_path, monkeypatch, runs)
    plain = runs.__call__

    def failing(name, text):
        plain(name, text)
        if len(runs.decks) == 1:
            raise measure.MeasureError(f"{name}: ngspice failed")
        return "value tz15 1000 -10\n"

    monkeypatch.setattr(blocks, "run", failing)
    cal.run_legs("blocks_df", "t", legs, 1.2, complex(1000, -10), 2e-9)
    assert [name for name, _ in runs.decks] == ["blocks_df", "blocks_df_df0", "blocks_df_df1"]
