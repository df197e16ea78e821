# ----------------------------------------------------------------------------
# test_plot_datasheet.py  cycle peaks and trip samples of the plots
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_datasheet  # noqa: E402

PERIOD = plot_datasheet.PERIOD


def test_cycle_peaks_take_each_cycle_maximum():
    time = np.arange(30) * PERIOD / 10
    trace = np.where(time < PERIOD, 1.0, 2.0)
    trace[15] = 3.0
    cycles, peaks = plot_datasheet.cycle_peaks(time, trace)
    assert list(cycles) == [0, 1, 2]
    assert list(peaks) == [1.0, 3.0, 2.0]


def test_cycle_peaks_in_both_orders():
    time = np.arange(8) * PERIOD / 4
    _, rising = plot_datasheet.cycle_peaks(time, np.arange(8.0))
    _, falling = plot_datasheet.cycle_peaks(time, np.arange(8.0)[::-1])
    assert list(rising) == [3.0, 7.0]
    assert list(falling) == [7.0, 3.0]


def write_values(path, corners):
    lines = ["row,where,value,unit,netlist", "loaded_output,tt,5.7,V,schematic"]
    for corner in corners:
        lines += [f"trip_point,{corner} sample {number},{3.6 + number / 1000},V,schematic" for number in (1, 2)]
    path.write_text("\n".join(lines) + "\n")


def test_trip_samples_by_corner(tmp_path):
    write_values(tmp_path / "values.csv", ("slow", "tt", "fast"))
    samples = plot_datasheet.trip_samples(tmp_path / "values.csv")
    assert samples["tt"] == pytest.approx([3.601, 3.602])
    assert len(samples["slow"]) == len(samples["fast"]) == 2


def test_trip_samples_missing_corner_fails(tmp_path):
    write_values(tmp_path / "values.csv", ("slow", "tt"))
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.trip_samples(tmp_path / "values.csv")


def test_missing_startup_run_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.startup_runs(tmp_path)
