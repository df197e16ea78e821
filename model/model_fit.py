# ----------------------------------------------------------------------------
# model_fit.py           fits and readers of the model bench
# ----------------------------------------------------------------------------

import math
import re

import numpy as np

FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = (\S+)\s*$")
TRACE = re.compile(r"(?m)^cycle (\S+) en (\S+) vout (\S+)\s*$")


class FitError(ValueError):
    pass


# ---- log readers -----------------------------------------------------------

def figures(text):
    """Every figure printed as 'name = value'; a garbled value fails."""
    found = {}
    for name, word in FIGURE.findall(text):
        try:
            value = float(word)
        except ValueError:
            raise FitError(f"{name} is printed as {word!r}, not a number") from None
        if not math.isfinite(value):
            raise FitError(f"{name} is printed as {word}")
        found[name] = value
    return found


def figure(text, name):
    found = figures(text)
    if name not in found:
        raise FitError(f"the log prints no {name}")
    return found[name]


def trace(text):
    """Per-cycle lines of the model run, as arrays of cycle, EN and VOUT."""
    rows = TRACE.findall(text)
    if not rows:
        raise FitError("the model run printed no cycle lines")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise FitError("a cycle line of the model run is garbled") from None
    if not np.all(np.isfinite(table)):
        raise FitError("a cycle line of the model run holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) != 1):
        raise FitError("the cycle lines of the model run are not consecutive")
    return table[:, 0], table[:, 1], table[:, 2]


# ---- output level and resistance -------------------------------------------

def thevenin(load_a, level_a, load_b, level_b):
    """Open-circuit level and output resistance from the settled output at
    two loads, in A and V."""
    if not all(math.isfinite(value) for value in (load_a, level_a, load_b, level_b)):
        raise FitError("a load or level is not finite")
    if load_a <= 0 or load_b <= 0 or level_a <= 0 or level_b <= 0:
        raise FitError("loads and levels must be positive")
    if load_a == load_b:
        raise FitError("the two loads are equal, so they give no slope")
    resistance = (level_a - level_b) / (load_b - load_a)
    if resistance <= 0:
        raise FitError(f"the output rises with load ({level_a} V at {load_a} A, {level_b} V at {load_b} A)")
    return level_a + resistance * load_a, resistance


def loaded_level(open_circuit, resistance, load, divider):
    """Settled output of the Thevenin source into a current load and the divider."""
    conductance = 1.0 / resistance + 1.0 / divider
    return (open_circuit / resistance - load) / conductance


# ---- soft start ------------------------------------------------------------

def rail_per_cycle(time, rail, enable, period, cycles, lead=3e-9):
    """Rail level at the end of each of the first cycles after enable, read
    lead before the next clock rise, for cycles 1 to cycles."""
    time = np.asarray(time, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if time.size < 2 or time.size != rail.size:
        raise FitError("the rail record is empty or its vectors differ in length")
    instants = enable + np.arange(1, cycles + 1) * period - lead
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise FitError(f"the rail record ends at {time[-1]:.4g} s, before cycle {cycles} after enable")
    return np.interp(instants, time, rail)


def _law(cycles, amplitude, tau):
    """Least-squares gain and offset term of a = gain - term exp(-n/tau)."""
    basis = np.column_stack([np.ones_like(cycles), -np.exp(-cycles / tau)])
    solution, *_ = np.linalg.lstsq(basis, amplitude, rcond=None)
    error = float(np.sum((basis @ solution - amplitude) ** 2))
    return solution[0], solution[1], error


def fit_softstart(cycles, amplitude, upper=0.8, least_points=20):
    """NSS, GAIN and NDELAY of a(n) = GAIN (1 - exp(-(n - NDELAY)/NSS)),
    fitted to the amplitude (rail over VDD) of each cycle up to the first
    that reaches upper."""
    cycles = np.asarray(cycles, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if cycles.size != amplitude.size or not np.all(np.isfinite(amplitude)):
        raise FitError("the amplitude record is garbled")
    over = np.nonzero(amplitude >= upper)[0]
    end = over[0] if over.size else amplitude.size
    cycles, amplitude = cycles[:end], amplitude[:end]
    if cycles.size < least_points:
        raise FitError(f"only {cycles.size} cycles lie below {upper} of VDD, too few to fit")
    if amplitude[-1] - amplitude[0] < 0.25 * upper:
        raise FitError("the rail hardly rises over the record")

    # Golden-section search over the time constant, with gain and offset
    # solved exactly at each step.
    low, high = math.log(2.0), math.log(5000.0)
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    left = high - ratio * (high - low)
    right = low + ratio * (high - low)
    for _ in range(80):
        if _law(cycles, amplitude, math.exp(left))[2] < _law(cycles, amplitude, math.exp(right))[2]:
            high, right = right, left
            left = high - ratio * (high - low)
        else:
            low, left = left, right
            right = low + ratio * (high - low)
    tau = math.exp((low + high) / 2.0)
    if tau > 4000.0 or tau < 3.0:
        raise FitError(f"the fitted time constant, {tau:.4g} cycles, lies at the end of the search")
    gain, term, _ = _law(cycles, amplitude, tau)
    if gain <= 0 or term <= 0:
        raise FitError("the rail does not rise as a saturating exponential")
    return tau, gain, tau * math.log(term / gain)


# ---- model run -------------------------------------------------------------

def settled(vout, window=20, drift_limit=5e-3):
    """Mean of the last window cycles, once it lies within drift_limit of the
    window before."""
    vout = np.asarray(vout, dtype=float)
    if vout.size < 2 * window:
        raise FitError(f"the run holds {vout.size} cycles, fewer than two windows")
    last = float(np.mean(vout[-window:]))
    previous = float(np.mean(vout[-2 * window:-window]))
    if abs(last - previous) > drift_limit:
        raise FitError(f"VOUT drifted by {(last - previous) * 1e3:.3g} mV over the last window")
    return last


def crossing(cycles, values, level, start):
    """First cycle, interpolated, at or after start where values rise through level."""
    cycles = np.asarray(cycles, dtype=float)
    values = np.asarray(values, dtype=float)
    for index in range(1, cycles.size):
        if cycles[index] <= start:
            continue
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return cycles[index - 1] + share * (cycles[index] - cycles[index - 1])
    raise FitError(f"the record never rises through {level:.4g}")


def rise(cycles, enable, vout, window=20):
    """10-90% rise in cycles, as the start-up bench reads it: from the mean
    level over the window before enable to the mean of the last window."""
    cycles = np.asarray(cycles, dtype=float)
    vout = np.asarray(vout, dtype=float)
    on = np.nonzero(np.asarray(enable, dtype=float) > 0.5)[0]
    if on.size == 0 or on[0] < window:
        raise FitError(f"the run needs at least {window} cycles before enable")
    first = on[0]
    rest = float(np.mean(vout[first - window:first]))
    final = settled(vout, window)
    if final <= rest:
        raise FitError("VOUT does not rise after enable")
    start = cycles[first - 1]
    low = crossing(cycles, vout, rest + 0.1 * (final - rest), start)
    high = crossing(cycles, vout, rest + 0.9 * (final - rest), start)
    return high - low


def trip_cycles(enable_ns, trip_ns, period_ns):
    """Clock cycles from enable to TRIP."""
    if not all(math.isfinite(value) for value in (enable_ns, trip_ns, period_ns)) or period_ns <= 0:
        raise FitError("a time of the model run is garbled")
    if trip_ns <= enable_ns:
        raise FitError(f"TRIP rose at {trip_ns} ns, not after enable at {enable_ns} ns")
    return (trip_ns - enable_ns) / period_ns
