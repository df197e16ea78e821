# ----------------------------------------------------------------------------
# test_stress.py         known-answer tests of the stress measurement
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import rawfile  # noqa: E402
import rawwriter  # noqa: E402
import stress  # noqa: E402

CASE = ROOT / "tests" / "cases" / "two_level.spice"
TIME = np.linspace(0, 1e-6, 2001)


def waves(**nets):
    base = {"time": TIME}
    for net in ("vin", "vout", "gpin", "xtop.mid", "xtop.xa.g", "xtop.xb.g"):
        base[f"v({net})"] = np.zeros_like(TIME)
    for net, vector in nets.items():
        base[f"v({net.replace('__', '.')})"] = vector
    return base


def run(tmp_path, plot, *extra):
    path = tmp_path / "a.raw"
    rawwriter.write(path, plot)
    return stress.main(["--netlist", str(CASE), "--top", "xtop", "--raw", str(path), "--vdd", "1.2", *extra])


# ---- netlist ---------------------------------------------------------------

def test_hierarchy_names_follow_ngspice():
    found = {device.path: device for device in stress.devices([CASE.read_text()], "xtop")}
    assert sorted(found) == ["xtop.xa.xm1", "xtop.xa.xm2", "xtop.xb.xm1", "xtop.xb.xm2"]
    inner = found["xtop.xb.xm1"]
    assert (inner.drain, inner.gate, inner.source, inner.well) == ("vout", "xtop.xb.g", "xtop.mid", "xtop.mid")
    assert found["xtop.xa.xm2"].source == "0"


def test_missing_top_instance_fails():
    with pytest.raises(stress.StressError):
        stress.devices([CASE.read_text()], "xnone")


def test_undefined_cell_fails():
    with pytest.raises(stress.StressError):
        stress.devices(["xtop a b c lost\n"], "xtop")


def test_wrong_port_count_fails():
    with pytest.raises(stress.StressError):
        stress.devices([CASE.read_text().replace("xtop vin vout gpin pair", "xtop vin vout pair")], "xtop")


# ---- peaks -----------------------------------------------------------------

def test_known_peaks(tmp_path, capsys):
    gate = 1.3 * np.sin(2 * np.pi * 3e6 * TIME)
    run(tmp_path, waves(xtop__xa__g=gate, vin=np.full_like(TIME, 0.2)))
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # xa.xm1: gate g, source vin (0.2 V), drain mid (0 V): |VGS| peaks at 1.5 V
    assert float(figures["vgs_peak_ratio"]) == pytest.approx(1.5 / 1.2, rel=1e-3)
    assert float(figures["vgd_peak_ratio"]) == pytest.approx(1.3 / 1.2, rel=1e-3)
    assert "worst vgs at xtop.xa.xm1" in out


def test_forward_bias_sign(tmp_path, capsys):
    mid = np.full_like(TIME, 0.4)
    run(tmp_path, waves(xtop__mid=mid))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # xb.xm1 has its well on mid, xa.xm1 has its drain on mid and well on vin
    assert float(figures["forward_bias_peak_v"]) == pytest.approx(0.4, abs=1e-6)


def test_reverse_bias_is_negative():
    device = stress.Device("x", "sg13_lv_pmos", "d", "g", "s", "w")
    plot = {"time": TIME, "v(d)": np.zeros_like(TIME), "v(g)": np.zeros_like(TIME),
            "v(s)": np.zeros_like(TIME), "v(w)": np.full_like(TIME, 0.4)}
    assert stress.peaks(device, [plot])["forward"] == pytest.approx(-0.4)


@pytest.mark.parametrize("early, late", [(1.4, 1.0), (1.0, 1.4)])
def test_peak_time_follows_the_larger_pulse(early, late):
    device = stress.Device("x", "sg13_lv_pmos", "d", "g", "s", "w")
    gate = early * np.exp(-((TIME - 0.2e-6) / 20e-9) ** 2) + late * np.exp(-((TIME - 0.7e-6) / 20e-9) ** 2)
    zero = np.zeros_like(TIME)
    plot = {"time": TIME, "v(d)": zero, "v(g)": gate, "v(s)": zero, "v(w)": zero}
    figures = stress.peaks(device, [plot])
    assert figures["vgs"] == pytest.approx(max(early, late), rel=1e-3)
    assert figures["time"]["vgs"] == pytest.approx(0.2e-6 if early > late else 0.7e-6, abs=1e-9)


def test_peak_time_is_printed(tmp_path, capsys):
    gate = np.where(np.abs(TIME - 0.6e-6) < 0.25e-9, 1.3, 0.1)
    run(tmp_path, waves(xtop__xa__g=gate))
    assert "worst vgs at xtop.xa.xm1, 0.600 us" in capsys.readouterr().out


@pytest.mark.parametrize("stop, expected", [(0.5e-6, 1.0), (0.8e-6, 1.4)])
def test_stop_leaves_out_what_follows(tmp_path, capsys, stop, expected):
    gate = np.exp(-((TIME - 0.2e-6) / 20e-9) ** 2) + 1.4 * np.exp(-((TIME - 0.7e-6) / 20e-9) ** 2)
    run(tmp_path, waves(xtop__xa__g=gate), "--stop", str(stop), "--prefix", "disable_")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["disable_vgs_peak_ratio"]) == pytest.approx(expected / 1.2, rel=1e-3)
    assert "vgs_peak_ratio" not in figures


@pytest.mark.parametrize("first, second", [(1.1, 1.25), (1.25, 1.1)])
def test_worst_in_both_orders(tmp_path, capsys, first, second):
    run(tmp_path, waves(xtop__xa__g=np.linspace(0, first, TIME.size), xtop__xb__g=np.linspace(0, second, TIME.size)))
    out = capsys.readouterr().out
    expected = "xtop.xa.xm1" if first > second else "xtop.xb.xm1"
    assert f"worst vgs at {expected}" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["vgs_peak_ratio"]) == pytest.approx(max(first, second) / 1.2, rel=1e-3)


def test_peak_over_every_plot(tmp_path, capsys):
    low, high = tmp_path / "low.raw", tmp_path / "high.raw"
    rawwriter.write(low, waves(xtop__xa__g=np.full_like(TIME, 0.5)))
    rawwriter.write(high, waves(xtop__xa__g=np.full_like(TIME, 1.0)), binary=True)
    for order in ((low, high), (high, low)):
        stress.main(["--netlist", str(CASE), "--top", "xtop", "--raw", str(order[0]), "--raw", str(order[1]), "--vdd", "1.0"])
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(figures["vgs_peak_ratio"]) == pytest.approx(1.0)


def test_missing_node_fails(tmp_path):
    plot = waves()
    del plot["v(xtop.mid)"]
    with pytest.raises(stress.StressError):
        run(tmp_path, plot)


# ---- gate swing and drive --------------------------------------------------

def edges():
    gp = np.where((TIME % 250e-9) < 125e-9, 2.4, 0.0)
    gp = np.convolve(gp, np.ones(5) / 5, mode="same")
    return gp


def test_gate_swing_reads_the_falling_edge():
    gp = edges()
    # GA drops 1.4 V as GP falls and rises only 1.0 V as it rises, then is restored
    ga = np.empty_like(TIME)
    level = 2.0
    for index in range(TIME.size):
        if index and gp[index - 1] > 1.2 >= gp[index]:
            level -= 1.4
        elif index and gp[index - 1] < 1.2 <= gp[index]:
            level += 1.0
        if TIME[index] % 250e-9 > 60e-9 and TIME[index] % 250e-9 < 100e-9:
            level = 2.0
        ga[index] = level
    assert stress.gate_swing(TIME, gp, ga, 2.4) == pytest.approx(1.4, abs=0.01)


def test_gate_swing_without_edge_fails():
    with pytest.raises(stress.StressError):
        stress.gate_swing(TIME, np.full_like(TIME, 2.4), np.zeros_like(TIME), 2.4)


@pytest.mark.parametrize("lows", [(0.2, 0.6, 0.3, 0.4), (0.4, 0.3, 0.6, 0.2)])
def test_least_drive_picks_the_weakest_cycle(lows):
    period = 250e-9
    vin = np.full_like(TIME, 1.2)
    ga = np.full_like(TIME, 1.2)
    for cycle, low in enumerate(lows):
        ga[(TIME > cycle * period + 10e-9) & (TIME < cycle * period + 20e-9)] = low
    # the weakest cycle pulls GA down only to 0.6 V, so 0.6 V of drive
    assert stress.least_drive(TIME, vin, ga, period) == pytest.approx(0.6)


# ---- raw files and the command ---------------------------------------------

def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    rawwriter.write(path, waves(), binary=True)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: two\nBinary:\n")
    with pytest.raises((rawfile.RawError, ValueError)):
        rawfile.read(path)


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py"), "--netlist", str(CASE), "--top", "xtop",
                           "--raw", str(tmp_path / "none.raw"), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "_peak_ratio" not in done.stdout


def test_xschem_cell_cards_are_read():
    text = "** sch_path: x\n**.subckt cell a\n*+ b\nxm1 a b a b sg13_lv_pmos w=1u l=0.13u\n**.ends\n.end\n"
    found = stress.devices([text, "xtop n1 n2 cell\n"], "xtop")
    assert [(device.drain, device.gate) for device in found] == [("n1", "n2")]
