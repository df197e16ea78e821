# ----------------------------------------------------------------------------
# test_startup_post.py   test-mode outputs read from a start-up run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import rawwriter  # noqa: E402
import startup_post  # noqa: E402
import stress  # noqa: E402

TIME = np.linspace(0, 1e-6, 11)


def outputs(count, passed, extra=None):
    vectors = {"time": TIME, "v(vout)": np.zeros_like(TIME)}
    for bit in range(8):
        level = float((count >> bit) & 1)
        vectors[f"v(c{bit})"] = np.concatenate([np.zeros(10), [level]])
    vectors["v(pass)"] = np.concatenate([np.zeros(10), [float(passed)]])
    vectors.update(extra or {})
    return vectors


@pytest.mark.parametrize("count, passed", [(107, 1), (0, 0), (255, 0), (1, 1), (128, 0)])
def test_count_and_pass_at_the_end(tmp_path, count, passed):
    rawwriter.write(tmp_path / "run.raw", outputs(count, passed))
    assert startup_post.test_mode(tmp_path / "run.raw") == (count, passed)


def test_bit_order_is_not_reversed(tmp_path):
    rawwriter.write(tmp_path / "run.raw", outputs(6, 1))
    assert startup_post.test_mode(tmp_path / "run.raw") == (6, 1)
    rawwriter.write(tmp_path / "run.raw", outputs(96, 1))
    assert startup_post.test_mode(tmp_path / "run.raw") == (96, 1)


def test_run_without_logic_gives_none(tmp_path):
    rawwriter.write(tmp_path / "run.raw", {"time": TIME, "v(vout)": np.zeros_like(TIME)})
    assert startup_post.test_mode(tmp_path / "run.raw") is None


def test_missing_bit_fails(tmp_path):
    vectors = outputs(3, 1)
    del vectors["v(c5)"]
    rawwriter.write(tmp_path / "run.raw", vectors)
    with pytest.raises(stress.StressError):
        startup_post.test_mode(tmp_path / "run.raw")


def test_level_between_rails_fails(tmp_path):
    vectors = outputs(3, 1)
    vectors["v(c0)"] = np.full_like(TIME, 0.5)
    rawwriter.write(tmp_path / "run.raw", vectors)
    with pytest.raises(stress.StressError):
        startup_post.test_mode(tmp_path / "run.raw")


def test_test_mode_flag_without_a_raw_file_fails():
    with pytest.raises(stress.StressError):
        startup_post.main(["startup.raw", "--test-mode"])


def test_until_needs_a_time_and_a_prefix():
    with pytest.raises(stress.StressError):
        startup_post.main(["reenable.raw", "--until", "14e-6"])


def test_option_takes_its_values_out():
    values, rest = startup_post.option(["--stress-only", "--until", "14e-6", "disable_", "reenable.raw"], "--until", 2)
    assert values == ["14e-6", "disable_"]
    assert rest == ["--stress-only", "reenable.raw"]
