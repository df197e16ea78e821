#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress.py              oxide stress peaks from transient waveforms
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rawfile  # noqa: E402

KIT_MOS = re.compile(r"sg13_(lv|hv)_(p|n)mos$", re.I)
KIT_PASSIVE = re.compile(r"(cap_cmim|cap_rfcmim|cparasitic|rhigh|rppd|rsil|ntap1|ptap1|dantenna|dpantenna)$", re.I)
GROUND = ("0", "gnd")


class StressError(ValueError):
    pass


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    well: str

    @property
    def pmos(self):
        return "pmos" in self.model.lower()


# ---- netlist ---------------------------------------------------------------

def _cards(text):
    # xschem comments out the .subckt and .ends cards of the cell it netlists
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    text = re.sub(r"(?m)(^\.subckt[^\n]*\n(?:\*\+[^\n]*\n)*)", lambda match: match[1].replace("\n*+", "\n+"), text)
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _positional(words):
    kept = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        kept.append(word)
    return kept


def parse(texts):
    """Subcircuit definitions and top-level instances of SPICE texts."""
    subcircuits, top, inside = {}, [], None
    for text in texts:
        control = False
        for card in _cards(text):
            words = card.split()
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            if control:
                continue
            if first == ".subckt":
                if len(words) < 2:
                    raise StressError(f"garbled card: {card}")
                inside = words[1].lower()
                subcircuits[inside] = {"ports": [port.lower() for port in _positional(words[2:])], "instances": []}
            elif first == ".ends":
                inside = None
            elif first[0] == "x":
                nodes = _positional(words)
                if len(nodes) < 3:
                    raise StressError(f"garbled instance: {card}")
                entry = (nodes[0].lower(), [node.lower() for node in nodes[1:-1]], nodes[-1].lower())
                (subcircuits[inside]["instances"] if inside else top).append(entry)
    return subcircuits, top


def devices(texts, top_name):
    """Every kit MOS under the top-level instance top_name, with its nets named as ngspice names them."""
    subcircuits, top = parse(texts)
    found = [entry for entry in top if entry[0] == top_name.lower()]
    if not found:
        raise StressError(f"no top-level instance {top_name}")
    result = []

    def expand(path, nodes, name):
        if KIT_MOS.match(name):
            if len(nodes) != 4:
                raise StressError(f"{path} has {len(nodes)} nodes, a MOS has 4")
            result.append(Device(path, name, *nodes))
            return
        if KIT_PASSIVE.match(name):
            return
        if name not in subcircuits:
            raise StressError(f"{path} uses {name}, which no netlist defines")
        cell = subcircuits[name]
        if len(cell["ports"]) != len(nodes):
            raise StressError(f"{path} gives {len(nodes)} nodes to {name}, which has {len(cell['ports'])} ports")
        nets = dict(zip(cell["ports"], nodes))
        for instance, inner, child in cell["instances"]:
            mapped = [nets.get(net, net if net in GROUND else f"{path}.{net}") for net in inner]
            expand(f"{path}.{instance}", mapped, child)

    instance, nodes, name = found[0]
    expand(instance, nodes, name)
    if not result:
        raise StressError(f"{top_name} holds no MOS")
    return result


# ---- waveforms -------------------------------------------------------------

def voltage(plot, net):
    if net in GROUND:
        return np.zeros_like(plot["time"])
    key = f"v({net})"
    if key not in plot:
        raise StressError(f"the waveform has no {key}")
    return plot[key]


def peaks(device, plots):
    """Peak |VGS|, |VGD|, |VGW| and the largest forward bias of a p+ junction into its well."""
    figures = {"vgs": 0.0, "vgd": 0.0, "vgw": 0.0, "forward": -np.inf}
    times = dict.fromkeys(figures, 0.0)

    def keep(key, trace, time):
        at = int(np.argmax(trace))
        if trace[at] > figures[key]:
            figures[key], times[key] = float(trace[at]), float(time[at])

    for plot in plots:
        drain, gate, source, well = (voltage(plot, net) for net in (device.drain, device.gate, device.source, device.well))
        if len(plot["time"]) < 2:
            raise StressError("a waveform with fewer than two points")
        keep("vgs", np.abs(gate - source), plot["time"])
        keep("vgd", np.abs(gate - drain), plot["time"])
        if device.pmos:
            keep("vgw", np.abs(gate - well), plot["time"])
            keep("forward", np.maximum(drain, source) - well, plot["time"])
    figures["time"] = times
    return figures


def worst(table, key):
    """The device with the largest figure, and that figure."""
    name = max(table, key=lambda path: table[path][key])
    return name, table[name][key]


def gate_swing(time, gp, ga, high):
    """Mean drop of GA across the falling edges of GP, whose high level is high."""
    above = gp > 0.9 * high
    below = gp < 0.1 * high
    drops = []
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    for start in falling:
        after = np.flatnonzero(below[start:])
        if not after.size:
            continue
        end = start + after[0]
        settle = np.flatnonzero(time >= time[end] + 0.5e-9)
        if not settle.size:
            continue
        drops.append(ga[start] - ga[settle[0]])
    if not drops:
        raise StressError("no falling edge of GP in the window")
    return float(np.mean(drops))


def least_drive(time, vin, ga, period):
    """Least over whole clock cycles of the per-cycle peak of IN - GA."""
    cycles = int((time[-1] - time[0]) // period)
    if cycles < 1:
        raise StressError("window shorter than one clock cycle")
    values = []
    for cycle in range(cycles):
        inside = (time >= time[0] + cycle * period) & (time < time[0] + (cycle + 1) * period)
        values.append(float(np.max(vin[inside] - ga[inside])))
    return min(values)


def window(plot, start, stop):
    inside = (plot["time"] >= start) & (plot["time"] <= stop)
    return {name: vector[inside] for name, vector in plot.items()}


# ---- command line ----------------------------------------------------------

def save_cards(found):
    """.save cards for every net that a MOS under the instance touches."""
    nets = dict.fromkeys(net for device in found for net in (device.drain, device.gate, device.source, device.well) if net not in GROUND)
    return [f".save v({net})" for net in nets]


def main(argv=None):
    parser = argparse.ArgumentParser(description="oxide stress peaks of every MOS under one instance")
    parser.add_argument("--netlist", action="append", required=True)
    parser.add_argument("--top", required=True, help="top-level instance, such as xmacro")
    parser.add_argument("--instance", help="a top-level instance card to add, for a cell used alone")
    parser.add_argument("--save-cards", action="store_true", help="print .save cards for every MOS net and stop")
    parser.add_argument("--raw", action="append", default=[])
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--start", type=float, default=0.0, help="time from which stress counts")
    parser.add_argument("--stop", type=float, help="time up to which stress counts (default: the end)")
    parser.add_argument("--scope", action="append", default=[], help="instance paths judged (default: all)")
    parser.add_argument("--stage", action="append", default=[], help="stage instance path for S and IN - GA")
    parser.add_argument("--gate-line", nargs=2, action="append", default=[], metavar=("GP", "GA"),
                        help="gate clock net and the branch's gate net inside each stage")
    parser.add_argument("--period", type=float, default=250e-9)
    parser.add_argument("--cycles", type=int, default=20, help="cycles at the end of the first plot for S")
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)

    texts = [Path(path).read_text(errors="replace") for path in args.netlist] + [args.instance or ""]
    found = devices(texts, args.top)
    if args.save_cards:
        print("\n".join(save_cards(found)))
        return 0
    if not args.raw or args.vdd is None or args.vdd <= 0:
        raise StressError("give --raw and a positive --vdd")
    scopes = [scope.lower() for scope in args.scope]
    judged = [device for device in found if not scopes or any(device.path.lower().startswith(scope + ".") for scope in scopes)]
    if not judged:
        raise StressError("no device lies in the scopes given")
    plots = [window(plot, args.start, plot["time"][-1] if args.stop is None else args.stop)
             for path in args.raw for plot in rawfile.read(path)]

    table = {device.path: peaks(device, plots) for device in judged}
    for device in judged:
        figures = table[device.path]
        line = f"device {device.path:<28} {device.model:<14} vgs {figures['vgs'] / args.vdd:6.3f}  vgd {figures['vgd'] / args.vdd:6.3f}"
        if device.pmos:
            line += f"  vgw {figures['vgw'] / args.vdd:6.3f}  forward {figures['forward']:7.3f} V"
        print(line)

    for key in ("vgs", "vgd"):
        name, value = worst(table, key)
        print(f"worst {key} at {name}, {table[name]['time'][key] * 1e6:.3f} us")
        print(f"{args.prefix}{key}_peak_ratio = {value / args.vdd:.4f}")
    pmos = {path: figures for path, figures in table.items() if figures["forward"] > -np.inf}
    if pmos:
        name, value = worst(pmos, "vgw")
        print(f"worst vgw at {name}, {table[name]['time']['vgw'] * 1e6:.3f} us")
        print(f"{args.prefix}vgw_peak_ratio = {value / args.vdd:.4f}")
        name, value = worst(pmos, "forward")
        print(f"worst forward bias at {name}, {table[name]['time']['forward'] * 1e6:.3f} us")
        print(f"{args.prefix}forward_bias_peak_v = {value:.4f}")

    first = plots[0]
    end = first["time"][-1]
    tail = window(first, end - args.cycles * args.period, end)
    for number, stage in enumerate(args.stage, start=1):
        for gp, ga in args.gate_line:
            gp_net = gp.lower() if "." in gp else f"{stage}.{gp}".lower()
            ga_net = f"{stage}.{ga}".lower()
            swing = gate_swing(tail["time"], voltage(tail, gp_net), voltage(tail, ga_net), 2 * args.vdd)
            inputs = [device.source for device in found if device.path.lower().startswith(stage.lower() + ".") and device.gate == ga_net]
            if not inputs:
                raise StressError(f"no switch in {stage} has its gate on {ga_net}")
            drive = least_drive(tail["time"], voltage(tail, inputs[0]), voltage(tail, ga_net), args.period)
            print(f"stage{number}_{ga.lower()}_swing_v = {swing:.4f}")
            print(f"stage{number}_{ga.lower()}_least_drive_v = {drive:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StressError, rawfile.RawError, OSError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        sys.exit(1)
