# ----------------------------------------------------------------------------
# clock_cells.py         types out the ckdrv and dbl schematics
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from xschem_writer import Cell

P = dict(
    dly_l=1.5, dly_wn=0.3, dly_wp=0.6,
    head_w=8.0, bypass_w=120.0, ckp_w=120.0, ckn_w=60.0,
    cs_w=7.6, cr_w=73.0, leak_n=6,
    cd_w=100.0,
)


def ckdrv(p=P):
    c = Cell("ckdrv")
    for name, d in [("CLK", "in"), ("EN", "in"), ("CKA", "out"), ("CKB", "out"), ("CKDA", "out"),
                    ("CKDB", "out"), ("PDA", "out"), ("PDB", "out"), ("VDD", "inout"), ("VSS", "inout")]:
        c.port(name, d)

    c.group("input buffers")
    c.inv("CLK1", "CLK", "clock_b", 0.5, 1.0, note="input buffer, minimum load on CLK")
    c.inv("CLK2", "clock_b", "clock", 0.5, 1.0, note="input buffer")
    c.inv("EN1", "EN", "enable_b", 0.5, 1.0, note="input buffer, minimum load on EN")
    c.inv("EN2", "enable_b", "enable", 0.5, 1.0, note="input buffer")

    c.group("header detector and run gate")
    c.pmos("MPON", "ramp_low", "ramp", "VDD", 2.0, note="strong P, weak N: trips near VDD-|Vtp|")
    c.nmos("MNON", "ramp_low", "ramp", "VSS", 0.15, l=4.0, note="weak pull-down sets high threshold")
    c.inv("ON1", "ramp_low", "header_off", 0.5, 1.0, note="sharpens slow detector edge")
    c.inv("ON2", "header_off", "header_on", 0.5, 1.0, note="sharpens slow detector edge")
    c.inv("ON3", "header_on", "header_off_sharp", 0.5, 1.0, note="sharpens slow detector edge")
    c.nand2("RUN", "enable_b", "header_off_sharp", "run", 0.5, 1.0, note="run = EN or header on")
    c.nand2("STA", "clock", "run", "start_a", 0.5, 1.0, note="clock gate, phase A")
    c.nand2("STB", "clock_b", "run", "start_b", 0.5, 1.0, note="clock gate, phase B")

    c.group("park sequencing")
    c.inv("PK", "run", "park", 0.5, 1.0, note="park signal")
    c.inv("PKD1", "park", "park_d1", p["dly_wn"], p["dly_wp"], l=p["dly_l"], note="long L delays the second park edge")
    c.inv("PKD2", "park_d1", "park_d2", p["dly_wn"], p["dly_wp"], l=p["dly_l"], note="long L delays the second park edge")
    c.inv("PKD3", "park_d2", "park_d3", p["dly_wn"], p["dly_wp"], l=p["dly_l"], note="long L delays the second park edge")
    c.inv("PKD4", "park_d3", "park_late", p["dly_wn"], p["dly_wp"], l=p["dly_l"], note="long L delays the second park edge")
    c.nor2("PKOR", "park", "park_late", "park_any_b", 0.5, 2.0, note="CKD held low from the first park edge")
    c.inv("PKORI", "park_any_b", "park_any", 0.5, 1.0, note="CKD held low from the first park edge")
    c.nand2("PKAND", "park", "park_late", "park_all_b", 0.5, 1.0, note="PD held high from the second park edge")

    for ph, other in (("a", "b"), ("b", "a")):
        P_ = ph.upper()
        c.group("phase %s delay chain" % P_)
        c.inv("FB%sa" % P_, "active_" + other, "feedback_%s1" % ph, p["dly_wn"], p["dly_wp"], l=p["dly_l"],
              note="covers the slow rise of the other CK")
        c.inv("FB%sb" % P_, "feedback_%s1" % ph, "feedback_" + ph, p["dly_wn"], p["dly_wp"], l=p["dly_l"],
              note="covers the slow rise of the other CK")
        c.nor2("SET" + P_, "start_" + ph, "feedback_" + ph, "set_" + ph, 0.5, 2.0,
               note="non-overlap latch, waits for other CK high")
        prev = "set_" + ph
        for k in (1, 2, 3):
            mid = "delay_%s%d" % (ph, k)
            tap = "tap_%s%d" % (ph, k)
            c.inv("D%s%da" % (P_, k), prev, mid, p["dly_wn"], p["dly_wp"], l=p["dly_l"],
                  note="long L sets the 1 ns gap at ff")
            c.inv("D%s%db" % (P_, k), mid, tap, p["dly_wn"], p["dly_wp"], l=p["dly_l"],
                  note="long L sets the 1 ns gap at ff")
            c.cpara("CW%s%d" % (P_, k), tap, "2f", note="20 um of Metal1, 0.1 fF/um")
            prev = tap

        c.group("phase %s drivers" % P_)
        t1, t2, t3 = "tap_%s1" % ph, "tap_%s2" % ph, "tap_%s3" % ph
        c.nor2("CK" + P_, t1, t3, "ck_%s0" % ph, 0.5, 2.0, note="CK low from tap1 to tap3")
        c.inv("CK%s1" % P_, "ck_%s0" % ph, "ck_%s1" % ph, 1.0, 2.0, note="taper x4")
        c.inv("CK%s2" % P_, "ck_%s1" % ph, "ck_%s2" % ph, 4.0, 8.0, ngn=1, ngp=2, note="taper x4")
        c.inv("CK%s3" % P_, "ck_%s2" % ph, "active_" + ph, 16.0, 32.0, ngn=4, ngp=8, note="taper x4")
        c.pmos("MPCK" + P_, "CK" + P_, "active_" + ph, "rail", p["ckp_w"], ng=24,
               note="pull-up to rail, 5 ns rise into 49 pF")
        c.nmos("MNCK" + P_, "CK" + P_, "active_" + ph, "VSS", p["ckn_w"], ng=12,
               note="pull-down, 4 ns fall into 49 pF")
        c.cpara("CWCK" + P_, "CK" + P_, "20f", note="200 um of Metal2 to the pump")
        c.nor2("CKD%s1" % P_, t2, "park_any", "ckd_%s1" % ph, 1.0, 4.0,
               note="parked CKD is low, so no doubler node is pushed below VDD at the next start")
        c.inv("CKD%s2" % P_, "ckd_%s1" % ph, "ckd_%s2" % ph, 4.0, 8.0, ngp=2, note="taper x4")
        c.inv("CKD%s3" % P_, "ckd_%s2" % ph, "CKD" + P_, 20.0, 40.0, ngn=4, ngp=8,
              note="drives 15 pF doubler capacitor")
        c.cpara("CWCKD" + P_, "CKD" + P_, "10f", note="100 um of Metal2 to dbl")
        c.nand2("PD" + P_, t1, t3, "pd_%s0" % ph, 0.5, 1.0, note="PD high from tap3 to tap1")
        c.nand2("PD%s1" % P_, "pd_%s0" % ph, "park_all_b", "pd_%s1" % ph, 0.5, 1.0,
                note="parked PD is high, GP held low")
        c.inv("PD%s2" % P_, "pd_%s1" % ph, "pd_%s2" % ph, 1.0, 2.0, note="matches CK driver delay")
        c.inv("PD%s3" % P_, "pd_%s2" % ph, "PD" + P_, 2.0, 4.0, note="drives dbl pull-down gate")
        c.cpara("CWPD" + P_, "PD" + P_, "10f", note="100 um of Metal2 to dbl")
        c.cpara("CWACT" + P_, "active_" + ph, "10f", note="100 um of Metal2 to the feedback gate")

    c.group("soft start ramp")
    c.pmos("MPT1", "target_p", "enable", "VDD", 0.5, note="charges Cs to VDD while EN low")
    c.pmos("MPT2", "charge", "pd_a0", "target_p", 0.5, note="on in phase A only")
    c.nmos("MNT2", "charge", "pd_a1", "target_n", 0.3, note="on in phase A only")
    c.nmos("MNT1", "target_n", "enable", "VSS", 0.3, note="discharges Cs while EN high")
    c.nmos("MNTG", "charge", "pd_b1", "ramp", 0.15, note="small switch limits charge injection")
    c.pmos("MPTG", "charge", "pd_b0", "ramp", 0.15, note="small switch limits charge injection")
    c.cmim("CS", "charge", "VDD", p["cs_w"], p["cs_w"], note="moves the ramp about 1 percent per cycle")
    c.cmim("CR", "ramp", "VDD", p["cr_w"], p["cr_w"], note="8 pF ramp, referred to VDD like the header")
    c.pmos("MPPARK", "ramp", "run", "VDD", 0.5, note="closes the header once parked")
    node = "VDD"
    for k in range(p["leak_n"]):
        nxt = "ramp" if k == p["leak_n"] - 1 else "leak_%d" % (k + 1)
        c.pmos("MPLK%d" % (k + 1), nxt, "VSS", node, 0.15, l=20.0, note="leak stack, about 50 nA")
        node = nxt
    c.cpara("CWRAMP", "ramp", "5f", note="50 um of Metal1")

    c.group("headers")
    c.pmos("MPH", "rail", "ramp", "VDD", p["head_w"], ng=2,
           note="ramp header, small so the gate window is wide")
    c.nmos("MNFULL", "ramp_high", "ramp", "VSS", 4.0, note="strong N, weak P: trips near Vtn")
    c.pmos("MPFULL", "ramp_high", "ramp", "VDD", 0.15, l=4.0, note="weak pull-up sets low threshold")
    c.inv("FU1", "ramp_high", "full", 0.5, 1.0, note="sharpens slow detector edge")
    c.inv("FU2", "full", "full_b", 1.0, 2.0, note="taper x4")
    c.inv("FU3", "full_b", "bypass_b", 4.0, 8.0, ngp=2, note="drives 120 um bypass gate")
    c.pmos("MPBY", "rail", "bypass_b", "VDD", p["bypass_w"], ng=24,
           note="bypass header, full edges once ramp is done")
    c.nmos("MNRAIL", "rail", "park", "VSS", 1.0, note="holds the rail at VSS while parked")
    c.cpara("CWRAIL", "rail", "30f", note="300 um of wide Metal2 rail")
    return c


def dbl(p=P):
    c = Cell("dbl")
    for name, d in [("CKDA", "in"), ("CKDB", "in"), ("PDA", "in"), ("PDB", "in"), ("CKP", "out"),
                    ("CKPB", "out"), ("GPA", "out"), ("GPB", "out"), ("VDD", "inout"), ("VSS", "inout")]:
        c.port(name, d)
    c.group("park detect")
    c.nand2("PKD", "PDA", "PDB", "parked_b", 0.5, 1.0, note="PDA and PDB are high together only while parked")
    c.inv("PKI", "parked_b", "parked", 0.5, 1.0, note="park detect")

    for ph, node, other, gp, pd in (("A", "CKP", "B", "GPA", "PDA"), ("B", "CKPB", "A", "GPB", "PDB")):
        aux = "aux_" + ph.lower()
        aux_o = "aux_" + other.lower()
        c.group("phase %s doubler" % ph)
        c.cmim("CD" + ph, node, "CKD" + ph, p["cd_w"], p["cd_w"],
               note="15 pF keeps GP droop below 0.05 VDD")
        c.cpara("CW" + node, node, "30f", note="n-well of MO%sP plus 100 um Metal2" % ph)
        c.cpara("CB" + node, "CKD" + ph, "70f", note="bottom plate, 10000 um2 x 0.007 fF/um2")
        c.nmos("MPRE" + ph, node, aux, "VDD", 4.0, note="restores %s to VDD each low half-cycle" % node)
        c.nor2("AX" + ph, "CKD" + ph, "parked", "ckd_" + ph.lower() + "_b", 1.0, 4.0,
               note="complement of CKD clocks the auxiliary doubler, held low while parked")
        c.cmim("CX" + ph, aux, "ckd_" + ph.lower() + "_b", 8.0, 8.0,
               note="100 fF, 20x the MPRE%s gate" % ph)
        c.nmos("MAUX" + ph, aux, aux_o, "VDD", 0.5, note="refills the auxiliary node")
        c.cpara("CW" + aux, aux, "3f", note="30 um of Metal1")
        c.group("phase %s gate clock output" % ph)
        c.pmos("MO%sP" % ph, gp, "VDD", node, 6.0, b=node, note="charges 0.3 pF in under 1 ns")
        c.nmos("MO%sC" % ph, gp, "VDD", "cas_" + ph.lower(), 3.0, note="cascode keeps VGD within VDD")
        c.nmos("MO%sS" % ph, "cas_" + ph.lower(), pd, "VSS", 3.0, note="pulls 0.3 pF to VSS in about 2 ns")
        c.cpara("CW" + gp, gp, "20f", note="200 um of Metal2 inside dbl")
    return c


BANNER = "%s   %s\n(written by clock_cells.py, do not edit by hand)"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for cell, about in ((ckdrv(), "pump clock phases, soft start and drivers"), (dbl(), "voltage doubler and gate clock outputs")):
        cell.write_sch(folder / f"{cell.name}.sch", BANNER % (f"{cell.name}.sch", about))
        cell.write_sym(folder / f"{cell.name}.sym")

