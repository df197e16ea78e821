#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_post.py        stress figures of a start-up or restart run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402
import stress  # noqa: E402

STAGES = [f"xmacro.xst{number}" for number in range(1, 5)]

# Stress counts from the end of the supply ramp, so the rest state before EN
# is judged as well.
START = 2e-6


# tmode's outputs, as 1 V bits from the co-simulation
COUNT_BITS = [f"v(c{bit})" for bit in range(8)]


def test_mode(path):
    """COUNT and PASS latched at the end of a run, or None where the run
    carries no test-mode logic."""
    plot = rawfile.read(path)[0]
    names = COUNT_BITS + ["v(pass)"]
    present = [name in plot for name in names]
    if not any(present):
        return None
    if not all(present):
        raise stress.StressError(f"{path} holds only some of the test-mode outputs")
    levels = [float(plot[name][-1]) for name in names]
    if any(min(abs(level), abs(level - 1.0)) > 0.05 for level in levels):
        raise stress.StressError(f"a test-mode output of {path} ends between its levels: {levels}")
    bits = [round(level) for level in levels]
    return sum(bit << number for number, bit in enumerate(bits[:8])), bits[8]


def option(raws, name, count):
    """The values that follow an option, or None, and the other arguments."""
    if name not in raws:
        return None, raws
    at = raws.index(name)
    if at + count >= len(raws):
        raise stress.StressError(f"{name} needs {count} value{'s' if count > 1 else ''}")
    values = raws[at + 1:at + 1 + count]
    return (values[0] if count == 1 else values), raws[:at] + raws[at + 1 + count:]


def main(raws):
    # The gate swing needs the gate clocks at full swing at the end of the
    # run, which a run that restarts from park near its end does not give.
    stress_only = "--stress-only" in raws
    raws = [raw for raw in raws if raw != "--stress-only"]
    # --test-mode names the raw file of the run that carries tmode, which
    # must hold its outputs.
    test_raw, raws = option(raws, "--test-mode", 1)
    # --from sets the time from which stress counts, for a run that starts
    # from the preset steady state and must settle first.
    start, raws = option(raws, "--from", 1)
    start = START if start is None else float(start)
    # --until prints a second set of figures, named with a prefix, over the
    # part of the run up to a time, for a run whose first part is judged on
    # its own as well.
    until, raws = option(raws, "--until", 2)
    if not raws:
        raise stress.StressError("name the raw files of the run")
    folder = Path(os.environ["SIGNOFF_DIR"])
    arguments = ["--netlist", str(folder / "run.sp"), "--netlist", str(folder / "cells.spice"), "--top", "xmacro"]
    for raw in raws:
        arguments += ["--raw", str(folder / raw)]
    arguments += ["--vdd", os.environ["SIGNOFF_VDD"], "--start", str(start), "--scope", "xmacro.xdbl"]
    for stage in STAGES:
        arguments += ["--scope", stage]
        if not stress_only:
            arguments += ["--stage", stage]
    if not stress_only:
        arguments += ["--gate-line", "xmacro.gpa", "ga", "--gate-line", "xmacro.gpb", "gb"]
    status = stress.main(arguments)
    if until and status == 0:
        status = stress.main(arguments + ["--stop", str(float(until[0])), "--prefix", until[1]])
    if test_raw:
        latched = test_mode(folder / test_raw)
        if not latched:
            raise stress.StressError(f"{test_raw} holds no test-mode outputs")
        print(f"tm_count = {latched[0]}")
        print(f"tm_pass = {latched[1]}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (stress.StressError, rawfile.RawError, OSError, KeyError, ValueError) as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        sys.exit(1)
