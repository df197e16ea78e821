# ----------------------------------------------------------------------------
# test_spicerun.py       step sequence and stall test of the macro runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402


def test_fast_first_starts_at_three_ns_at_fast(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert spicerun.steps(fast_first=True) == ("3n",)
    assert spicerun.steps() == spicerun.MAX_STEPS


def test_fast_first_keeps_the_whole_sequence_elsewhere(monkeypatch):
    for corner in ("tt", "slow"):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert spicerun.steps(fast_first=True) == spicerun.MAX_STEPS


OPERATING_POINT = "Warning: singular matrix:  check node xmacro.gpa\n\nNote: Starting dynamic gmin stepping\n"
TRANSIENT = "Reference value :  1.00000e-08\nReference value :  2.00000e-08\n"


def test_singular_operating_point_solved_by_stepping_runs_on():
    log = OPERATING_POINT + "Note: Dynamic gmin stepping completed\n" + TRANSIENT
    assert not spicerun.stalled(log)


def test_singular_operating_point_left_unsolved_stops():
    log = OPERATING_POINT + "Note: Dynamic gmin stepping failed\n" + TRANSIENT
    assert spicerun.stalled(log)


def test_singular_matrix_in_the_transient_stops():
    log = TRANSIENT + "Warning: singular matrix:  check node xmacro.gpa\n" + TRANSIENT
    assert spicerun.stalled(log)


def test_singular_matrix_with_no_transient_progress_stops():
    assert spicerun.stalled(OPERATING_POINT + "Note: Dynamic gmin stepping completed\n")


def test_timestep_too_small_stops():
    assert spicerun.stalled(TRANSIENT + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n")


# ---- runs shared between benches -------------------------------------------

def fake_run(calls, fail=False):
    def run(folder, deck, name="run.sp", timeout=None, fast_first=False):
        calls.append(folder)
        if fail:
            raise spicerun.RunError("every attempt stopped")
        (folder / "run.log").write_text("vout_mean_v = 5.7\n")
        return "vout_mean_v = 5.7\n", 2
    return run


def bench_folder(tmp_path, monkeypatch, bench):
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return folder


def test_shared_run_is_made_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spicerun, "run", fake_run(calls))
    monkeypatch.setattr(spicerun, "spiceinit", lambda folder: None)
    deck = "title\ntran 1n 40u 0 10n\n.end\n"
    first = spicerun.run_shared(bench_folder(tmp_path, monkeypatch, "steady_loaded"), deck)
    folder = bench_folder(tmp_path, monkeypatch, "idd")
    second = spicerun.run_shared(folder, deck)
    assert len(calls) == 1
    assert first == second == ("vout_mean_v = 5.7\n", 2)
    assert (folder / "run.log").read_text() == "vout_mean_v = 5.7\n"


def test_other_deck_is_run_on_its_own(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spicerun, "run", fake_run(calls))
    monkeypatch.setattr(spicerun, "spiceinit", lambda folder: None)
    spicerun.run_shared(bench_folder(tmp_path, monkeypatch, "steady_loaded"), "title\nBload vout 0 i=5u\n.end\n")
    spicerun.run_shared(bench_folder(tmp_path, monkeypatch, "idd"), "title\nBload vout 0 i=10u\n.end\n")
    assert len(calls) == 2


def test_shared_key_reads_the_included_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    deck = f"title\n.include {cells}\n.end\n"
    cells.write_text(".subckt stage a b\n.ends\n")
    before = spicerun.shared_key(deck, ("7n",))
    cells.write_text(".subckt stage a b c\n.ends\n")
    assert spicerun.shared_key(deck, ("7n",)) != before
    assert spicerun.shared_key(deck, ("3n",)) != spicerun.shared_key(deck, ("7n",))


def test_shared_key_reads_past_the_bench_of_each_copy(tmp_path):
    decks = []
    for bench in ("steady_loaded", "idd"):
        folder = tmp_path / bench
        folder.mkdir()
        (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt stage a b\n.ends\n")
        decks.append(f"title\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n.end\n")
    assert spicerun.shared_key(decks[0], ("7n",)) == spicerun.shared_key(decks[1], ("7n",))
    (tmp_path / "idd" / "header.spice").write_text("* tt\n.temp 85\n.param vdd=1.2\n")
    assert spicerun.shared_key(decks[0], ("7n",)) != spicerun.shared_key(decks[1], ("7n",))


def test_failed_shared_run_is_made_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(spicerun, "run", fake_run(calls, fail=True))
    monkeypatch.setattr(spicerun, "spiceinit", lambda folder: None)
    deck = "title\n.end\n"
    for bench in ("steady_loaded", "idd"):
        with pytest.raises(spicerun.RunError):
            spicerun.run_shared(bench_folder(tmp_path, monkeypatch, bench), deck)
    assert len(calls) == 2
