# ----------------------------------------------------------------------------
# test_logic_run.py      known-answer tests of the logic bench runner
# ----------------------------------------------------------------------------

import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import logic_outputs  # noqa: E402
import run_logic  # noqa: E402

BENCH, RESET = run_logic.BENCHES


# ---- reading ---------------------------------------------------------------

def test_bench_figure_and_cases():
    value, reports = run_logic.read(logic_outputs.BENCH_TWO_FAIL, BENCH)
    assert value == 2
    assert [line.split()[0] for line in reports] == ["nominal", "trip_at_240", "trip_at_241", "no_trip"]


def test_reset_figure():
    value, reports = run_logic.read(logic_outputs.RESET_ONE, RESET)
    assert value == 1
    assert len(reports) == 3


@pytest.mark.parametrize("count", ["0", "1", "3", "4"])
def test_failures_must_match_fail_lines(count):
    text = logic_outputs.BENCH_TWO_FAIL.replace("failures = 2", f"failures = {count}")
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, BENCH)


@pytest.mark.parametrize("line", ["failures = 2.0", "failures = two", "failures =", "failures = -2",
                                  "failures 2", "failures = 2 cases"])
def test_garbled_figure_fails(line):
    text = logic_outputs.BENCH_TWO_FAIL.replace("failures = 2", line)
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, BENCH)


def test_missing_figure_fails():
    text = logic_outputs.RESET_ONE.replace("unknown_outputs = 1\n", "")
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, RESET)


def test_repeated_figure_fails():
    text = logic_outputs.RESET_ONE.replace("unknown_outputs = 1\n", "unknown_outputs = 1\nunknown_outputs = 0\n")
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, RESET)


def test_other_bench_figure_fails():
    with pytest.raises(run_logic.LogicError):
        run_logic.read(logic_outputs.RESET_ONE, BENCH)


def test_unparsed_line_fails():
    text = "WARNING: tb/tmode_tb.sv:12: unexpected\n" + logic_outputs.BENCH_TWO_FAIL
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, BENCH)


def test_report_after_figure_fails():
    lines = logic_outputs.BENCH_TWO_FAIL.splitlines()
    lines.insert(5, lines[0])
    with pytest.raises(run_logic.LogicError):
        run_logic.read("\n".join(lines), BENCH)


def test_unfinished_run_fails():
    text = "\n".join(line for line in logic_outputs.BENCH_TWO_FAIL.splitlines() if "$finish" not in line)
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, BENCH)


def test_no_cases_fails():
    text = "failures = 0\ntb/tmode_tb.sv:389: $finish called at 3138895000 (1ps)\n"
    with pytest.raises(run_logic.LogicError):
        run_logic.read(text, BENCH)


# ---- whole run with a stand-in simulator -----------------------------------

def simulator(tmp_path, body):
    path = tmp_path / "vvp"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def canned(tmp_path):
    (tmp_path / "bench.txt").write_text(logic_outputs.BENCH_TWO_FAIL)
    (tmp_path / "reset.txt").write_text(logic_outputs.RESET_ONE)
    return f'case "$2" in\n  *tmode_reset_tb.vvp) cat {tmp_path}/reset.txt ;;\n  *) cat {tmp_path}/bench.txt ;;\nesac\n'


def test_run_prints_both_figures(tmp_path, capsys):
    vvp = simulator(tmp_path, canned(tmp_path))
    assert run_logic.main(["--work", str(tmp_path / "work"), "--vvp", vvp]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 2", "unknown_outputs = 1"]


@pytest.mark.parametrize("body", ["exit 0\n", "exit 1\n", "echo 'failures = 0'\n",
                                  "echo 'sorry: not supported' >&2\n"])
def test_failed_or_empty_simulation_fails(tmp_path, body):
    vvp = simulator(tmp_path, body)
    assert run_logic.main(["--work", str(tmp_path / "work"), "--vvp", vvp]) == 1


def test_simulator_diagnostic_fails(tmp_path):
    vvp = simulator(tmp_path, canned(tmp_path) + "echo 'warning: late event' >&2\n")
    assert run_logic.main(["--work", str(tmp_path / "work"), "--vvp", vvp]) == 1


def test_hung_simulation_fails(tmp_path):
    vvp = simulator(tmp_path, "sleep 5\n")
    assert run_logic.main(["--work", str(tmp_path / "work"), "--vvp", vvp, "--timeout", "1"]) == 1


def test_missing_compiler_fails(tmp_path):
    assert run_logic.main(["--work", str(tmp_path), "--iverilog", str(tmp_path / "absent-iverilog")]) == 1


def test_missing_source_fails(tmp_path, monkeypatch):
    bench = dict(BENCH, sources=["tb/tmode_tb.sv", "model/absent.sv"])
    monkeypatch.setattr(run_logic, "BENCHES", [bench, RESET])
    assert run_logic.main(["--work", str(tmp_path)]) == 1
