#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_logic.py           test-mode bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ---- benches ---------------------------------------------------------------
# Every line a bench prints must be one of its report lines, its figure or
# the simulator's own finish line; anything else voids the run.
BENCHES = [
    {
        "top":     "tmode_tb",
        "sources": ["tb/tmode_tb.sv", "model/kanboost_model.sv", "rtl/tmode.sv"],
        "figure":  "failures",
        "report":  re.compile(r"^\w+ +(ok|FAIL) +trip +(none|\d+) +\S.*$"),
    },
    {
        "top":     "tmode_reset_tb",
        "sources": ["tb/tmode_reset_tb.sv", "rtl/tmode.sv"],
        "figure":  "unknown_outputs",
        "report":  re.compile(r"^(reset|released), .* \d+ unknown bits(,.*)?$"),
    },
]

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
TIMEOUT = 300  # s, a hang guard only; the benches end by edge counts


class LogicError(RuntimeError):
    pass


def run(command, timeout):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{' '.join(command)} timed out after {timeout} s") from error
    if done.returncode != 0:
        tail = (done.stderr or done.stdout).strip().splitlines()[-5:]
        raise LogicError(f"{' '.join(command)} exited {done.returncode}: " + " | ".join(tail))

    # Icarus reports an unsupported construct as a warning or 'sorry' and
    # goes on, so any diagnostic voids the run.
    if done.stderr.strip():
        tail = done.stderr.strip().splitlines()[-5:]
        raise LogicError(f"{' '.join(command)} wrote diagnostics: " + " | ".join(tail))
    return done.stdout


def read(text, bench):
    """The bench's figure and report lines from its simulator output."""
    name = bench["figure"]
    values = []
    reports = []
    finished = False
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if line.split(" ")[0] == name:
            match = re.fullmatch(rf"{name} = (\d+)", line)
            if not match:
                raise LogicError(f"{bench['top']}: garbled line '{line}'")
            values.append(int(match[1]))
        elif FINISH.match(line):
            finished = True
        elif bench["report"].match(line):
            if values:
                raise LogicError(f"{bench['top']}: report line after the figure: '{line}'")
            reports.append(line)
        else:
            raise LogicError(f"{bench['top']}: unparsed line '{line}'")

    if len(values) != 1:
        raise LogicError(f"{bench['top']}: {len(values)} lines of {name}, expected one")
    if not finished:
        raise LogicError(f"{bench['top']}: simulation did not reach its finish")
    if not reports:
        raise LogicError(f"{bench['top']}: no report lines")

    # The bench's failure count must agree with its own case lines.
    if name == "failures":
        failed = sum(" FAIL " in line for line in reports)
        if failed != values[0]:
            raise LogicError(f"{bench['top']}: {failed} FAIL lines but {name} = {values[0]}")
    return values[0], reports


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--timeout", type=float, default=TIMEOUT)
    args = parser.parse_args(argv)

    args.work.mkdir(parents=True, exist_ok=True)
    figures = []
    try:
        for bench in BENCHES:
            image = args.work / f"{bench['top']}.vvp"
            sources = [str(ROOT / source) for source in bench["sources"]]
            run([args.iverilog, "-g2012", "-Wall", "-s", bench["top"], "-o", str(image), *sources], args.timeout)
            value, reports = read(run([args.vvp, "-n", str(image)], args.timeout), bench)
            print("\n".join(reports))
            figures.append(f"{bench['figure']} = {value}")
    except LogicError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
