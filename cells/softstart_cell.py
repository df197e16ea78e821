# ----------------------------------------------------------------------------
# softstart_cell.py      types out the softstart schematic and symbol
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from xschem_writer import Cell

# tau is 1 + Cr/Cs cycles: ramp_units of 30 um against one Cs of cs_side
P = dict(
    ramp_units=4,
    cs_side=5.25,
    csd_side=14.5,
    rail_units=25,
    raild_units=7,
    ref_unit_l=22.35,
    sense_unit_l=111.8,
    bias_r_l=419.0,
    pass_w=100.0, pass_ng=20,
    diode_w=1.0,
    tail_w=6.0,
    bypass_w=120.0,
    header_w=10.0,
    sink_ratio=16,
)

RHIGH_W = 0.8


class SoftstartCell(Cell):
    def __init__(self, name):
        super().__init__(name)
        self.resistors = []

    def rhigh(self, name, top, bottom, l, w=RHIGH_W, note=""):
        self.resistors.append((name, top, bottom, dict(w=w, l=l), note))

    def write_sch(self, path, header_text):
        # The base writer knows MOS and capacitors only, so the rhigh
        # instances go in a block of their own above the header.
        super().write_sch(path, header_text)
        x0, y0 = 120, -1200
        out = ["T {rhigh dividers and bias} 0 %d 0 0 0.4 0.4 {}" % (y0 - 100)]
        for index, (name, top, bottom, params, note) in enumerate(self.resistors):
            x = x0 + (index % 12) * 160
            y = y0 + (index // 12) * 200
            out.append("C {sg13g2_pr/rhigh.sym} %d %d 0 0 {name=%s\nw=%gu\nl=%gu\nmodel=rhigh\nbody=VSS\n"
                       "spiceprefix=X\nb=0\nm=1\n}" % (x, y, name, params["w"], params["l"]))
            out.append("C {devices/lab_pin.sym} %d %d 0 0 {name=lr%da sig_type=std_logic lab=%s}" % (
                x, y - 30, index, top))
            out.append("C {devices/lab_pin.sym} %d %d 0 0 {name=lr%db sig_type=std_logic lab=%s}" % (
                x, y + 30, index, bottom))
            if note:
                out.append("T {%s} %d %d 0 0 0.18 0.18 {}" % (note, x - 40, y + 50))
        with open(path, "a") as f:
            f.write("\n".join(out) + "\n")


def softstart(p=P):
    c = SoftstartCell("softstart")
    for name, d in [("PHA", "in"), ("PHB", "in"), ("UP", "in"), ("PARK", "in"), ("RAIL", "out"),
                    ("RAILD", "out"), ("DONE", "out"), ("ZERO", "out"), ("VDD", "inout"), ("VSS", "inout")]:
        c.port(name, d)

    c.group("input inverters")
    c.inv("UP", "UP", "up_b", 0.5, 1.0, note="minimum load on the port")
    c.inv("PK", "PARK", "park_b", 0.5, 1.0, note="minimum load on the port")

    c.group("switched-capacitor target")
    # Series switches stand in for gate logic. The park_b device keeps REF
    # off Cs while the reset switch holds Cs at VSS.
    c.nmos("MNRA", "cs", "PHA", "ref_a", 0.3, note="Cs to REF in PHA while UP")
    c.nmos("MNRB", "ref_a", "UP", "ref_b", 0.3, note="small, low injection")
    c.nmos("MNRC", "ref_b", "park_b", "ref", 0.3, note="small, low injection")
    c.nmos("MNGA", "cs", "PHA", "gnd_a", 0.3, note="Cs to VSS in PHA while not UP")
    c.nmos("MNGB", "gnd_a", "up_b", "VSS", 0.3, note="small, low injection")
    c.nmos("MNSA", "cs", "PHB", "share_a", 0.3, note="Cs to target in PHB")
    c.nmos("MNSB", "share_a", "park_b", "target", 0.3, note="share off while parked")
    c.nmos("MNCS", "cs", "PARK", "VSS", 0.3, note="clears Cs while parked")
    c.nmos("MNDA", "csd", "PHA", "down_a", 0.3, note="Csd to VSS in PHA while not UP")
    c.nmos("MNDB", "down_a", "up_b", "VSS", 0.3, note="small, low injection")
    c.nmos("MNDC", "csd", "PHB", "down_c", 0.3, note="Csd to target in PHB while not UP")
    c.nmos("MNDD", "down_c", "up_b", "target", 0.3, note="small, low injection")
    c.nmos("MNTR", "target", "PARK", "VSS", 1.0, note="clears Cr in 50 ns")
    c.cmim("CS", "cs", "VSS", p["cs_side"], p["cs_side"], note="one step of the ramp, tau about 125 cycles")
    c.cmim("CSD", "csd", "VSS", p["csd_side"], p["csd_side"], note="with Cs, tau about 16 cycles going down")
    c.cmim_array("CR", "target", "VSS", p["ramp_units"], note="Cr, 5.4 pF")

    c.group("reference divider")
    # taps at 1, 8 and 10 of 30 units: zref, tfull, ref
    for name, top, bottom, units in (("RREF1", "zref", "VSS", 1), ("RREF2", "tfull", "zref", 7),
                                     ("RREF3", "ref", "tfull", 2), ("RREF4", "VDD", "ref", 20)):
        c.rhigh(name, top, bottom, units * p["ref_unit_l"], note="%d x 40 kOhm" % units)
    c.cmim("CREF", "ref", "VSS", 28.0, 28.0, note="holds REF while Cs charges")
    c.cmim("CZREF", "zref", "VSS", 10.0, 10.0, note="filters clock coupling")
    c.cmim("CTFULL", "tfull", "VSS", 10.0, 10.0, note="filters clock coupling")

    c.group("bias")
    c.pmos("MPB", "pbias", "pbias", "VDD", 2.0, l=1.0, note="1 uA reference diode")
    c.rhigh("RB", "pbias", "VSS", p["bias_r_l"], note="750 kOhm sets 1 uA")
    c.cmim("CPB", "pbias", "VDD", 10.0, 10.0, note="quiets the bias")

    c.group("error amplifier")
    c.pmos("MPT", "tail_on", "pbias", "VDD", p["tail_w"], l=1.0, ng=2, note="3 uA tail")
    c.pmos("MPTD", "tail_run", "DONE", "tail_on", 2.0, note="tail off once done")
    c.pmos("MPTP", "tail", "PARK", "tail_run", 2.0, note="tail off while parked")
    c.pmos("MPIN1", "d1", "target", "tail", 10.0, l=1.0, ng=2, b="tail", note="weak inversion, gm/I fixed")
    c.pmos("MPIN2", "d2", "sense", "tail", 10.0, l=1.0, ng=2, b="tail", note="weak inversion, gm/I fixed")
    c.nmos("MN1", "d1", "d1", "VSS", 2.0, l=2.0, note="mirror, long L")
    c.nmos("MN3", "e1", "d1", "VSS", 2.0, l=2.0, note="mirror, long L")
    c.pmos("MP3", "e1", "e1", "VDD", 2.0, l=1.0, note="returns target branch")
    c.pmos("MP4", "gate", "e1", "VDD", 6.0, l=1.0, ng=2, note="3x, pushes target branch into G")
    c.nmos("MN2", "d2", "d2", "VSS", 2.0, l=2.0, note="mirror, long L")
    c.nmos("MN4", "gate", "d2", "VSS", 5.0, l=2.0, ng=2, note="2.5x, cancels the drain-voltage error of MP4")

    c.group("pass device and rail")
    c.pmos("MPD", "gate", "gate", "VDD", p["diode_w"], note="unit of the pass mirror")
    c.pmos("MPASS", "RAIL", "gate", "VDD", p["pass_w"], ng=p["pass_ng"], note="K = 100 times MPD")
    c.pmos("MPGP", "gate", "park_b", "VDD", 1.0, note="pass off while parked")
    c.nmos("MNRP", "RAIL", "PARK", "VSS", 4.0, note="rail to VSS while parked")
    c.cmim_array("CRAIL", "RAIL", "VSS", p["rail_units"], note="34 pF, 10 pC edge droops 0.29 V")
    c.cpara("CWRAIL", "RAIL", "30f", note="300 um of wide Metal2 rail")

    c.group("rail sink while ramping down")
    # An unloaded chain draws nothing from RAIL and pushes charge back into
    # it, so without a sink RAIL stays near VDD until the park drops it in
    # one step. The sink copies the target branch, 28 to 86 uA over the
    # corners once the target leads RAIL down. Twice as strong, RAIL outran
    # the chain at fast and a stage's input switches locked off.
    c.nmos("MNSKU", "RAIL", "up_b", "sink", 4.0, note="sink only while UP is low")
    c.nmos("MNSK", "sink", "sink_gate", "VSS", 2.0 * p["sink_ratio"], l=2.0, ng=p["sink_ratio"],
           note="%d times MN1, off once the tail is parked" % p["sink_ratio"])
    c.nmos("MNSGN", "sink_gate", "up_b", "d1", 0.5, note="gate on d1 only while UP is low")
    c.pmos("MPSGP", "sink_gate", "UP", "d1", 0.5, note="passes d1 near its NMOS threshold")
    c.nmos("MNSGZ", "sink_gate", "UP", "VSS", 0.5, note="gate held off while UP is high")

    c.group("rail sense")
    # RAIL over 3.75, as 4 of 15 units of 200 kOhm
    for name, top, bottom, units in (("RS1", "sense", "VSS", 4.0), ("RS2", "sense_mid", "sense", 5.5),
                                     ("RS3", "RAIL", "sense_mid", 5.5)):
        c.rhigh(name, top, bottom, units * p["sense_unit_l"], note="%g x 200 kOhm" % units)
    c.cmim("CST", "RAIL", "sense", 11.5, 11.5, note="compensates the divider")
    c.cmim("CSB", "sense", "VSS", 18.0, 18.0, note="with MPIN2 gate, 11 to 4")

    c.group("full detector and bypass header")
    # Once the target passes tfull the bypass gate is pulled down by a copy
    # of the zero detector's branch current, so it falls by 25 to 50 mV per
    # cycle and the bypass closes over some tens of cycles.
    c.pmos("MPFT", "tail_f", "pbias", "VDD", 0.5, l=1.0, note="0.25 uA, slow target needs no speed")
    c.pmos("MPF1", "full_d", "target", "tail_f", 2.0, l=1.0, b="tail_f", note="long L for matching")
    c.pmos("MPF2", "full", "tfull", "tail_f", 2.0, l=1.0, b="tail_f", note="long L for matching")
    c.nmos("MNF1", "full_d", "full_d", "VSS", 1.0, l=1.0, note="long L for matching")
    c.nmos("MNF2", "full", "full_d", "VSS", 1.0, l=1.0, note="long L for matching")
    c.nmos("MNBD", "bypass_gate", "full", "bypass_sink", 0.3, note="pull-down on while full")
    c.nmos("MNBL", "bypass_sink", "zero_d", "VSS", 0.8, l=1.0, note="0.2 uA, 0.8 of the zero branch")
    c.pmos("MPBU", "bypass_gate", "UP", "VDD", 1.0, note="opens the bypass in 10 ns")
    c.pmos("MPBP", "bypass_gate", "park_b", "VDD", 1.0, note="opens the bypass in 10 ns")
    c.cmim("CBG", "bypass_gate", "VDD", 25.0, 25.0, note="with the MPBY gate, 1.2 pF")
    c.pmos("MPBY", "RAIL", "bypass_gate", "VDD", p["bypass_w"], ng=24, note="bypass, RAIL at VDD when done")
    c.pmos("MPDN", "DONE", "bypass_gate", "VDD", 0.3, l=2.0, note="weak P: trips near VDD/3")
    c.nmos("MNDN", "DONE", "bypass_gate", "VSS", 2.0, note="strong N: trips near VDD/3")

    c.group("zero detector")
    c.pmos("MPZT", "tail_z", "pbias", "VDD", 0.5, l=1.0, note="0.25 uA, slow target needs no speed")
    c.pmos("MPZ1", "zero_d", "zref", "tail_z", 2.0, l=1.0, b="tail_z", note="long L for matching")
    c.pmos("MPZ2", "zero_c", "target", "tail_z", 2.0, l=1.0, b="tail_z", note="long L for matching")
    c.nmos("MNZ1", "zero_d", "zero_d", "VSS", 1.0, l=1.0, note="long L for matching")
    c.nmos("MNZ2", "zero_c", "zero_d", "VSS", 1.0, l=1.0, note="long L for matching")
    c.pmos("MPZ3", "above_zero", "pbias", "VDD", 0.5, l=1.0, note="0.25 uA, second stage load")
    c.nmos("MNZ3", "above_zero", "zero_c", "VSS", 2.0, l=0.5, note="second stage, rail-to-rail")
    c.nmos("MNZP", "above_zero", "PARK", "VSS", 0.5, note="ZERO while parked")
    c.inv("ZO", "above_zero", "ZERO", 0.5, 1.0, note="output drive")

    c.group("doubler rail header")
    # The header gate starts at VDD and loses about 1/22 of its voltage to the
    # cleared Cq in every PHA while UP, so the step count sets the ramp.
    c.pmos("MPHD", "RAILD", "raild_gate", "VDD", p["header_w"], ng=2, note="30 uA with a few mV drop")
    c.pmos("MPHU", "raild_gate", "park_b", "VDD", 0.5, note="header off while parked")
    c.nmos("MNHP", "RAILD", "PARK", "VSS", 1.0, note="RAILD to VSS while parked")
    c.nmos("MNQA", "raild_gate", "PHA", "step_a", 0.3, note="Cq onto the gate in PHA while UP")
    c.nmos("MNQB", "step_a", "UP", "step_b", 0.3, note="small, low injection")
    c.nmos("MNQC", "step_b", "park_b", "charge_q", 0.3, note="off while parked")
    c.nmos("MNQD", "charge_q", "PHB", "VSS", 0.3, note="clears Cq in PHB")
    c.nmos("MNQE", "charge_q", "PARK", "VSS", 0.3, note="clears Cq while parked")
    c.cmim("CQ", "charge_q", "VSS", 4.5, 4.5, note="1/40 of the gate node")
    c.cmim("CHG", "raild_gate", "VDD", 28.3, 28.3, note="gate node, 1/40 step with Cq")
    c.cmim_array("CRAILD", "RAILD", "VSS", p["raild_units"], note="9.5 pF, 2 pC edge droops 0.2 V")
    return c


BANNER = "%s   %s\n(written by softstart_cell.py, do not edit by hand)"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    cell = softstart()
    cell.write_sch(folder / "softstart.sch", BANNER % ("softstart.sch", "soft-start rail regulator, bypass and doubler rail"))
    cell.write_sym(folder / "softstart.sym")
