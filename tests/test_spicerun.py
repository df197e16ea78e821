# ----------------------------------------------------------------------------
# test_spicerun.py       step sequence and stall test of the macro runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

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
