# ----------------------------------------------------------------------------
# test_model_fit.py      known-answer tests of the model fits
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import model_fit  # noqa: E402


def law(cycles, tau, gain, delay):
    return gain * (1.0 - np.exp(-(np.asarray(cycles, dtype=float) - delay) / tau))


# ---- log readers -----------------------------------------------------------

def test_figures_read_every_line():
    text = "noise\nvout_mean_v = 5.71745\ndrift_mv = -1.9e+00\ncpump_branch = 1.2e-11\n"
    assert model_fit.figures(text) == {"vout_mean_v": 5.71745, "drift_mv": -1.9, "cpump_branch": 1.2e-11}


def test_missing_figure_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.figure("drift_mv = 1.9\n", "vout_mean_v")


@pytest.mark.parametrize("word", ["5.7.1", "nan", "inf", "5,71"])
def test_garbled_figure_fails(word):
    with pytest.raises(model_fit.FitError):
        model_fit.figure(f"vout_mean_v = {word}\n", "vout_mean_v")


def test_trace_reads_cycles():
    cycles, enable, vout = model_fit.trace("cycle 1 en 0 vout 0.5\ncycle 2 en 1 vout 0.75\nenable_ns = 365\n")
    assert list(cycles) == [1, 2] and list(enable) == [0, 1] and list(vout) == [0.5, 0.75]


@pytest.mark.parametrize("text", ["", "enable_ns = 3\n", "cycle 1 en 0 vout x\n",
                                  "cycle 1 en 0 vout 0.5\ncycle 3 en 0 vout 0.5\n", "cycle 1 en 0 vout nan\n"])
def test_garbled_trace_fails(text):
    with pytest.raises(model_fit.FitError):
        model_fit.trace(text)


# ---- output level and resistance -------------------------------------------

def test_line_through_two_loads():
    # 6.0 V behind 40 kOhm: 5.9 V at 2.5 uA, 5.6 V at 10 uA
    open_circuit, resistance = model_fit.thevenin(2.5e-6, 5.9, 10e-6, 5.6)
    assert open_circuit == pytest.approx(6.0, abs=1e-9)
    assert resistance == pytest.approx(40e3, rel=1e-9)


def test_line_in_both_orders():
    forward = model_fit.thevenin(2.5e-6, 5.9, 10e-6, 5.6)
    backward = model_fit.thevenin(10e-6, 5.6, 2.5e-6, 5.9)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_line_with_levels_swapped_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.thevenin(2.5e-6, 5.6, 10e-6, 5.9)


@pytest.mark.parametrize("values", [(5e-6, 5.9, 5e-6, 5.6), (0.0, 5.9, 10e-6, 5.6), (2.5e-6, -1.0, 10e-6, 5.6),
                                    (2.5e-6, math.nan, 10e-6, 5.6)])
def test_line_from_bad_points_fails(values):
    with pytest.raises(model_fit.FitError):
        model_fit.thevenin(*values)


def test_loaded_level_with_divider():
    # 6 V behind 40 kOhm into 5 uA and 6 MOhm: (150u - 5u) / (25u + 1/6 u)
    level = model_fit.loaded_level(6.0, 40e3, 5e-6, 6e6)
    assert level == pytest.approx(145e-6 / (25e-6 + 1e-6 / 6.0), rel=1e-12)
    assert level == pytest.approx(5.7616, abs=1e-4)


# ---- soft start ------------------------------------------------------------

def test_known_exponential():
    cycles = np.arange(1, 231)
    tau, gain, delay = model_fit.fit_softstart(cycles, law(cycles, 125.0, 1.25, 2.0))
    assert tau == pytest.approx(125.0, rel=1e-4)
    assert gain == pytest.approx(1.25, rel=1e-4)
    assert delay == pytest.approx(2.0, abs=1e-3)


def test_exponential_with_negative_delay_and_other_constant():
    cycles = np.arange(1, 231)
    tau, gain, delay = model_fit.fit_softstart(cycles, law(cycles, 60.0, 1.1, -1.5))
    assert (tau, gain, delay) == pytest.approx((60.0, 1.1, -1.5), abs=1e-3)


def test_fit_stops_where_the_rail_saturates():
    # Clipped at 0.9 from cycle 160 on, like the bypass holding VDD; the
    # points past 0.8 are left out, so the clipping does not move the fit.
    cycles = np.arange(1, 231)
    amplitude = np.minimum(law(cycles, 125.0, 1.25, 2.0), 0.9)
    tau, gain, delay = model_fit.fit_softstart(cycles, amplitude)
    assert (tau, gain, delay) == pytest.approx((125.0, 1.25, 2.0), rel=1e-3, abs=1e-3)


def test_falling_rail_fails():
    cycles = np.arange(1, 231)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_softstart(cycles, 0.7 - law(cycles, 125.0, 0.5, 0.0))


@pytest.mark.parametrize("amplitude", [np.full(230, 0.2), np.full(230, 0.95), np.append(np.linspace(0, 0.5, 229), np.nan)])
def test_flat_saturated_or_garbled_rail_fails(amplitude):
    with pytest.raises(model_fit.FitError):
        model_fit.fit_softstart(np.arange(1, 231), amplitude)


def test_rail_read_before_each_clock_rise():
    time = np.linspace(0, 10e-6, 10001)
    rail = time * 1e5
    levels = model_fit.rail_per_cycle(time, rail, 1e-6, 250e-9, 4)
    assert levels == pytest.approx([(1e-6 + n * 250e-9 - 3e-9) * 1e5 for n in range(1, 5)], rel=1e-6)


def test_short_rail_record_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(model_fit.FitError):
        model_fit.rail_per_cycle(time, time, 1e-6, 250e-9, 40)


# ---- model run -------------------------------------------------------------

def test_settled_mean_and_drift():
    vout = np.concatenate([np.full(20, 5.0), np.full(20, 5.004)])
    assert model_fit.settled(vout) == pytest.approx(5.004)
    with pytest.raises(model_fit.FitError):
        model_fit.settled(np.concatenate([np.full(20, 5.0), np.full(20, 5.006)]))
    with pytest.raises(model_fit.FitError):
        model_fit.settled(np.full(30, 5.0))


def test_rise_of_a_known_exponential():
    # Rest 1 V for 40 cycles, then 1 + 4 (1 - exp(-n/30)): 10-90% is 30 ln 9 cycles.
    cycles = np.arange(1, 601)
    enable = (cycles > 40).astype(float)
    vout = np.where(cycles > 40, 1.0 + 4.0 * (1.0 - np.exp(-(cycles - 40) / 30.0)), 1.0)
    assert model_fit.rise(cycles, enable, vout) == pytest.approx(30.0 * math.log(9.0), rel=2e-3)


def test_rise_that_falls_fails():
    cycles = np.arange(1, 601)
    enable = (cycles > 40).astype(float)
    vout = np.where(cycles > 40, 1.0 - 0.5 * (1.0 - np.exp(-(cycles - 40) / 30.0)), 1.0)
    with pytest.raises(model_fit.FitError):
        model_fit.rise(cycles, enable, vout)


def test_trip_cycles():
    assert model_fit.trip_cycles(10115.0, 32875.0, 250.0) == pytest.approx(91.04)
    with pytest.raises(model_fit.FitError):
        model_fit.trip_cycles(32875.0, 10115.0, 250.0)
