# ----------------------------------------------------------------------------
# test_spicerun.py       the step sequence of the macro deck runs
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
