#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spicerun.py            macro deck runs with a repeat on a stalled step
# ----------------------------------------------------------------------------

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The PSP models stop the macro now and then with timestep too small on a
# small logic node. Such a run is repeated with a smaller maximum time step,
# which changes only the step sequence, and every attempt is reported. The
# run has no time limit of its own; the bench's minutes in the sign-off
# configuration bound it.
MAX_STEPS = ("7n", "5n", "3n")

# The preset macro at 5 uA stops at fast at 21.26 us with a 7 ns step and at
# 18.26 us with 5 ns on the cells of 725a31b (doc/failures.rst, notes 45 and
# 47), so its runs at fast start at 3 ns; the other corners keep the whole
# sequence.
FAST_FIRST_STEP = "3n"

STOPPED = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|no simulations run")
SINGULAR = re.compile(r"(?i)singular matrix")
STEPPING_DONE = re.compile(r"(?i)(gmin|source) stepping completed")
PROGRESS = "Reference value"
FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TRAN = re.compile(r"(?m)^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)\s*$")


class RunError(RuntimeError):
    pass


def inline(path):
    """The deck with its .include files read in, as ngspice would read them."""
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        lines += inline((path.parent / match[1]).resolve()).split("\n") if match else [line]
    return "\n".join(lines)


def corner_free(path):
    """Title and body of a deck with its own model, supply and end cards taken out."""
    title, body = inline(path).split("\n", 1)
    return title, re.sub(r"(?mi)^\.(lib\s|param vdd=|end\s*$).*$", "", body)


def spiceinit(folder):
    init = (MODELS / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def _start(folder, deck, step, name):
    (folder / name).write_text(TRAN.sub(lambda match: match[1] + step, deck, count=1))
    log = open(folder / f"{Path(name).stem}.log", "w")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    return process, log


def stalled(text):
    """Whether an ngspice log shows a run that stopped. A singular matrix in
    the operating point that gmin or source stepping then solves is a node
    with no DC path (steady_stress runs with no rshunt); one in the transient,
    or in a log with no transient progress, stops the run."""
    if STOPPED.search(text):
        return True
    operating_point, progress, transient = text.partition(PROGRESS)
    if not progress:
        return bool(SINGULAR.search(text))
    if SINGULAR.search(transient):
        return True
    return bool(SINGULAR.search(operating_point)) and not STEPPING_DONE.search(operating_point)


def _finish(folder, process, log, name, timeout=None):
    """Whether the run ended cleanly, and its log text. A run past its
    timeout is killed and the time-out raised."""
    try:
        returncode = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise
    finally:
        log.close()
    text = (folder / f"{Path(name).stem}.log").read_text(errors="replace")
    return returncode == 0 and not stalled(text), text


def steps(fast_first=False):
    """The maximum steps to try in turn: from FAST_FIRST_STEP on at fast
    where the bench asks for it, else the whole sequence."""
    if fast_first and os.environ.get("SIGNOFF_CORNER") == "fast":
        return MAX_STEPS[MAX_STEPS.index(FAST_FIRST_STEP):]
    return MAX_STEPS


def run(folder, deck, name="run.sp", timeout=None, fast_first=False):
    """Runs deck text in folder, repeating a stalled run with a smaller step; the log text and attempts."""
    if not TRAN.search(deck):
        raise RunError("the deck has no tran card of the form tran STEP STOP START MAXSTEP")
    for attempt, step in enumerate(steps(fast_first), start=1):
        clean, text = _finish(folder, *_start(folder, deck, step, name), name, timeout)
        if clean:
            return text, attempt
        print(f"attempt {attempt} with maximum step {step} stopped, see {folder / f'{Path(name).stem}.log'}", file=sys.stderr)
        (folder / f"{Path(name).stem}.attempt{attempt}.log").write_text(text)
    raise RunError(f"every attempt stopped, see {folder}")


# ---- runs shared between benches -------------------------------------------
# steady_loaded, idd and the model bench all need the preset macro at 5 uA at
# their corner. The first bench to reach a deck runs it under a lock in the
# sign-off run's own folder, and the others read its log once it ends. The
# key holds the deck with its header and cells read in, so a bench that
# simulates anything else runs on its own. Each bench has its own copy of
# the header and cells, whose first comment names the bench, so the key
# reads them without their paths and comment lines.

def shared_key(deck, step_sequence):
    pieces = []
    for line in deck.split("\n"):
        match = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if match:
            text = Path(match[1]).read_text(errors="replace")
            line = "\n".join(card for card in text.split("\n") if not card.startswith("*"))
        pieces.append(line)
    pieces.append(" ".join(step_sequence))
    return hashlib.sha256("\n".join(pieces).encode()).hexdigest()[:20]


def run_shared(folder, deck, fast_first=False):
    """As run, once for every bench of one sign-off run that asks for the
    same deck at the same corner; the log is copied into folder as well."""
    store = Path(os.environ["SIGNOFF_DIR"]).resolve().parents[1] / ".shared" / shared_key(deck, steps(fast_first))
    store.mkdir(parents=True, exist_ok=True)
    result = store / "result.json"
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not result.exists():
            spiceinit(store)
            text, attempts = run(store, deck, fast_first=fast_first)
            result.write_text(json.dumps({"attempts": attempts, "bench": os.environ.get("SIGNOFF_DIR", "")}))
        recorded = json.loads(result.read_text())
    text = (store / "run.log").read_text(errors="replace")
    (folder / "run.log").write_text(text)
    print(f"shared run {store.name}, first made for {recorded['bench']}", file=sys.stderr)
    return text, recorded["attempts"]


def compose(path):
    """A deck at the corner of the sign-off run: the corner's models,
    temperature and supply come from its header."""
    title, body = corner_free(path)
    body = body.replace("$ROOT", str(ROOT))
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}\n.end\n")


def main(argv):
    """Command bench of the sign-off: deck, then an optional post command and its arguments."""
    # --fast-3n starts the run at FAST_FIRST_STEP at the fast corner.
    fast_first = bool(argv) and argv[0] == "--fast-3n"
    argv = argv[1:] if fast_first else argv
    # --shared takes the run from another bench of the same sign-off run
    # that asked for the same deck, or makes it for both.
    shared = bool(argv) and argv[0] == "--shared"
    argv = argv[1:] if shared else argv
    # --beside runs a second deck at the same time, in a folder of its own
    # named after it; the post command reads its files there. Only the
    # restart bench does so, because its enable from rest is the longest run
    # of the sign-off and starts late; every other bench runs one ngspice at
    # a time, since runs beyond the sign-off's count of cores took 1.6 times
    # the processor time (doc/failures.rst, note 50).
    beside = None
    if len(argv) > 1 and argv[0] == "--beside":
        beside = ROOT / argv[1]
        argv = argv[2:]
    if not argv:
        raise RunError("name the deck")
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = compose(ROOT / argv[0])
    spiceinit(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        if shared:
            first = pool.submit(run_shared, folder, deck, fast_first)
        else:
            first = pool.submit(run, folder, deck, fast_first=fast_first)
        second = None
        if beside:
            beside_folder = folder / beside.stem
            shutil.rmtree(beside_folder, ignore_errors=True)
            beside_folder.mkdir()
            spiceinit(beside_folder)
            second = pool.submit(run, beside_folder, compose(beside))
        # Both runs end before either result is read, so a failed one never
        # leaves the other running.
        errors = [first.exception(), second.exception() if second else None]
    for error in errors:
        if error:
            raise error
    text, attempts = first.result()
    for name, value in FIGURE.findall(text):
        print(f"{name} = {value}")
    print(f"attempts = {attempts}")
    if second:
        text, attempts = second.result()
        for name, value in FIGURE.findall(text):
            print(f"{name} = {value}")
        print(f"{beside.stem}_attempts = {attempts}")
    if len(argv) > 1:
        post = subprocess.run([sys.executable, str(ROOT / argv[1]), *argv[2:]], cwd=ROOT)
        if post.returncode != 0:
            raise RunError("the post command failed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"spicerun: error: {error}", file=sys.stderr)
        sys.exit(1)
