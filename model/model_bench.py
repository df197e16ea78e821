#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py         model fit at one corner and its agreement
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_fit  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CONFIG = ROOT / "signoff" / "kanboost.toml"
LIMITS = ROOT / "signoff" / "kanboost.limits.toml"

PERIOD = 250e-9
STAGES = 4
LOADS = {"chain_2u5": 2.5e-6, "chain_10u": 10e-6}
DIVIDER_LEVEL = 3.6
ENABLE = 4 * PERIOD
RAMP_CYCLES = 230
BLOCK_MINUTES = 20
ERROR = re.compile(r"(?mi)^(error|fatal)\b|: error")


class BenchError(RuntimeError):
    pass


# ---- decks -----------------------------------------------------------------

def deck(path, header, netlist, **params):
    """The deck with the corner's header and cells in front, and its own
    model and supply cards taken out. Each named .param must be there once."""
    title, body = spicerun.corner_free(path)
    for name, value in params.items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", body)
        if count != 1:
            raise BenchError(f"{path.name} sets {name} {count} times, not once")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def simulate(folder, name, text, minutes=BLOCK_MINUTES):
    """One ngspice run in a folder of its own; the log text."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spicerun.spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name} ran past {minutes} minutes, see {folder}") from None
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or spicerun.stalled(output) or ERROR.search(output):
        raise BenchError(f"{name} failed, see {folder / name}.log")
    return output


def macro(folder):
    """The whole macro preset at 5 uA, the run that steady_loaded and idd
    share at this corner, repeated with a smaller step if it stalls."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        text, attempts = spicerun.run_shared(folder, spicerun.compose(ROOT / "benches" / "steady_loaded.sp"),
                                             fast_first=True)
    except spicerun.RunError as error:
        raise BenchError(f"steady_loaded: {error}") from None
    if ERROR.search(text) or "vout_mean_v" not in text:
        raise BenchError(f"the loaded macro run failed, see {folder / 'run.log'}")
    return text, attempts


def pump_capacitance(folder, header, netlist):
    """One branch's pump capacitance (C3A, A to CKA) of the simulated stage
    at the corner, from an AC run of its own capacitor cards."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+stage\s.*?^\.ends", text)
    if not match:
        raise BenchError(f"{netlist} holds no stage subcircuit")
    cards = [line for line in match[0].split("\n")
             if re.match(r"(?i)^x\S*\s+a\s+cka\s+cap_cmim\s", line.strip())]
    if not cards:
        raise BenchError("the stage holds no cap_cmim from A to CKA")
    body = "\n".join(cards)
    output = simulate(folder, "pump_cap",
                      f"pump capacitance of one branch\n.include {header}\n"
                      f"Vck cka 0 dc 0 ac 1\nVa a 0 0\n{body}\n"
                      ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
                      "let cpump_branch = abs(i(va)) / (2 * pi * 1e6)\nprint cpump_branch\n.endc\n.end\n", 5)
    return model_fit.figure(output, "cpump_branch")


# ---- fits ------------------------------------------------------------------

def chain(folder, header, netlist):
    """Open-circuit level and output resistance of four stages with bench clocks."""
    levels = []
    for name, load in LOADS.items():
        output = simulate(folder / name, "chain_load",
                          deck(ROOT / "model" / "chain_load.sp", header, netlist, iload=f"{load:g}"))
        levels.append(model_fit.figure(output, "vout_mean_v"))
    load_a, load_b = LOADS.values()
    open_circuit, resistance = model_fit.thevenin(load_a, levels[0], load_b, levels[1])
    return open_circuit, resistance, levels


def softstart(folder, header, netlist, vdd):
    simulate(folder, "softstart_law", deck(ROOT / "model" / "softstart_law.sp", header, netlist))
    plot = rawfile.read(folder / "softstart_law.raw")[0]
    if "v(rail)" not in plot:
        raise BenchError("the soft-start run saved no RAIL")
    levels = model_fit.rail_per_cycle(plot["time"], plot["v(rail)"], ENABLE, PERIOD, RAMP_CYCLES)
    cycles = list(range(1, RAMP_CYCLES + 1))
    return model_fit.fit_softstart(cycles, levels / vdd)


def detector(folder, header, netlist):
    """Trip point on the slow ramp, where the comparator's delay adds nothing,
    and the divider's resistance from its current at 3.6 V."""
    output = simulate(folder, "trip", deck(ROOT / "benches" / "trip.sp", header, netlist))
    trip = model_fit.figure(output, "vtrip_slow_v")
    current = model_fit.figure(output, "idiv_ua") * 1e-6
    if current <= 0:
        raise BenchError("the divider current is not positive")
    return trip, DIVIDER_LEVEL / current


def model_run(folder, parameters):
    """The fitted model in Icarus from rest to steady state."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    options = [f"-Pmodel_run.{name}={value:.9g}" for name, value in parameters.items()]
    sources = [str(ROOT / "model" / "kanboost_model.sv"), str(ROOT / "model" / "model_run.sv")]
    try:
        subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", str(folder / "model_run.vvp"), *options, *sources],
                       check=True, capture_output=True, text=True, timeout=120)
        done = subprocess.run(["vvp", "-n", str(folder / "model_run.vvp")], check=True, capture_output=True,
                              text=True, timeout=300)
    except subprocess.CalledProcessError as error:
        raise BenchError(f"Icarus failed: {error.stderr.strip() or error.stdout.strip()}") from None
    except subprocess.TimeoutExpired:
        raise BenchError("the Icarus run timed out") from None
    (folder / "model_run.log").write_text(done.stdout)
    return done.stdout


# ---- corner outside the sign-off -------------------------------------------

def corner_header(folder, name):
    """Header of a corner of the locked limits, for runs outside the sign-off."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise BenchError(f"no corner {name} in {LIMITS.name}")
    corner = corners[name]
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, float(corner["vdd"])


def row_limit(name):
    for row in tomllib.loads(CONFIG.read_text()).get("spec", []):
        if row.get("name") == name:
            if "max" not in row:
                raise BenchError(f"the row {name} has no max")
            return float(row["max"])
    raise BenchError(f"{CONFIG.name} has no row {name}")


def rout_check(corner, netlist, row):
    """Fitted output resistance at one corner against a row's max, outside
    the sign-off."""
    folder = ROOT / "build" / "model" / f"rout_{corner}"
    header, _ = corner_header(folder, corner)
    limit = row_limit(row)
    _, resistance, levels = chain(folder, header, Path(netlist).resolve())
    figure = resistance / 1e3
    print(f"vout_2u5_v = {levels[0]:.5g}")
    print(f"vout_10u_v = {levels[1]:.5g}")
    print(f"rout_kohm = {figure:.5g}")
    if figure > limit:
        print(f"model rout: FAIL, {figure:.4g} kOhm at {corner} above the {row} max of {limit:g} kOhm")
        return 1
    print(f"model rout: pass, {figure:.4g} kOhm at {corner}, at most {limit:g} kOhm")
    return 0


# ---- bench -----------------------------------------------------------------

def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The macro run is steady_loaded's, which has most often ended by the
    # time this bench starts, so the block runs follow it.
    macro_text, attempts = macro(folder / "macro")
    open_circuit, resistance, levels = chain(folder, header, netlist)
    branch = pump_capacitance(folder / "pump_cap", header, netlist)
    tau, gain, delay = softstart(folder / "softstart", header, netlist, vdd)
    trip, divider = detector(folder / "trip", header, netlist)

    parameters = {"VDD": vdd, "VOC": open_circuit, "ROUT": resistance, "CPUMP": STAGES * branch,
                  "NSS": tau, "GAIN": gain, "NDELAY": delay, "VTRIP": trip, "RDIV": divider}
    text = model_run(folder / "icarus", parameters)
    cycles, enable, vout = model_fit.trace(text)
    model_level = model_fit.settled(vout)
    rise = model_fit.rise(cycles, enable, vout)
    tripped = model_fit.trip_cycles(model_fit.figure(text, "enable_ns"), model_fit.figure(text, "trip_ns"),
                                    PERIOD * 1e9)
    macro_level = model_fit.figure(macro_text, "vout_mean_v")

    figures = {
        "vout_2u5_v": levels[0],
        "vout_10u_v": levels[1],
        "voc_v": open_circuit,
        "rout_kohm": resistance / 1e3,
        "cpump_pf": STAGES * branch * 1e12,
        "nss_cycles": tau,
        "gain": gain,
        "ndelay_cycles": delay,
        "vtrip_v": trip,
        "rdiv_mohm": divider / 1e6,
        "vout_model_v": model_level,
        "vout_macro_v": macro_level,
        "macro_cycles_run": model_fit.figure(macro_text, "cycles_run"),
        "macro_attempts": attempts,
        "loaded_error_mv": abs(model_level - macro_level) * 1e3,
        "model_rise_us": rise * PERIOD * 1e6,
        "model_trip_cycles": tripped,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="model fit and agreement at one corner")
    parser.add_argument("--rout-only", metavar="CORNER",
                        help="fit the output resistance alone at this corner of the limits, outside the sign-off")
    parser.add_argument("--netlist", default="build/model/extracted/stage.spice",
                        help="stage netlist for --rout-only")
    parser.add_argument("--row", default="model_rout", help="row whose max --rout-only holds the figure to")
    args = parser.parse_args(argv)
    if args.rout_only:
        return rout_check(args.rout_only, ROOT / args.netlist, args.row)
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model_fit.FitError, rawfile.RawError, spicerun.RunError, OSError, KeyError,
            ValueError, tomllib.TOMLDecodeError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
