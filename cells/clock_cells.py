# ----------------------------------------------------------------------------
# clock_cells.py         types out the ckdrv and dbl schematics
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from xschem_writer import Cell

P = dict(
    dly_l=1.5, dly_wn=0.3, dly_wp=0.6,
    ckp_w=120.0, ckn_w=60.0,
    live_w=20.0, leak_n=2, leak_l=20.0,
    cd_units=11,
)


def ckdrv(p=P):
    c = Cell("ckdrv")
    for name, d in [("CLK", "in"), ("EN", "in"), ("ZERO", "in"), ("CKA", "out"), ("CKB", "out"), ("CKDA", "out"),
                    ("CKDB", "out"), ("PDA", "out"), ("PDB", "out"), ("UP", "out"), ("PARK", "out"),
                    ("RAIL", "inout"), ("RAILD", "inout"), ("VDD", "inout"), ("VSS", "inout")]:
        c.port(name, d)
    wn, wp, l = p["dly_wn"], p["dly_wp"], p["dly_l"]

    c.group("input buffers")
    c.inv("CLK1", "CLK", "clock_b", 0.5, 1.0, note="input buffer, minimum load on CLK")
    c.inv("CLK2", "clock_b", "clock", 0.5, 1.0, note="input buffer")
    c.inv("EN1", "EN", "enable_b", 0.5, 1.0, note="input buffer, minimum load on EN")
    c.inv("EN2", "enable_b", "UP", 0.5, 1.0, note="input buffer, drives softstart UP")

    c.group("clock-loss detector")
    c.inv("LV1", "clock", "clock_d1", wn, wp, l=l, note="long L sets the refresh pulse width")
    c.inv("LV2", "clock_d1", "clock_d2", wn, wp, l=l, note="long L sets the refresh pulse width")
    c.inv("LV3", "clock_d2", "clock_late_b", 0.5, 1.0, note="squares the edge")
    c.nand2("LVP", "clock", "clock_late_b", "refresh_b", 1.0, 2.0, note="low for about 1 ns after each CLK rise")
    c.pmos("MPLV", "live", "refresh_b", "VDD", 4.0, note="recharges 0.3 pF within the refresh pulse")
    c.cmim("CLV", "live", "VSS", p["live_w"], p["live_w"], note="0.6 pF against the leak trips in 2 to 3 clock periods")
    node = "live"
    for k in range(p["leak_n"]):
        nxt = "VSS" if k == p["leak_n"] - 1 else "leak_%d" % (k + 1)
        c.nmos("MNLK%d" % (k + 1), node, "VDD", nxt, 0.15, l=p["leak_l"], note="leak, about 0.5 uA at slow")
        node = nxt
    c.inv("LV4", "live", "lost", 0.5, 1.0, note="clock lost once live falls below mid-rail")
    c.inv("LV5", "lost", "live_ok", 0.5, 1.0, note="sharpens slow detector edge")

    c.group("run gate")
    c.nand2("HOLD", "enable_b", "ZERO", "hold", 0.5, 1.0, note="hold = EN or ramp not at zero")
    c.nand2("RUN", "hold", "live_ok", "PARK", 0.5, 1.0, note="park without a clock or once ramped down")
    c.inv("PK", "PARK", "run", 0.5, 1.0, note="run")

    c.group("park sequencing")
    c.inv("PKD1", "PARK", "park_d1", wn, wp, l=l, note="long L delays the second park edge")
    c.inv("PKD2", "park_d1", "park_late", wn, wp, l=l, note="long L delays the second park edge")
    c.nor2("PKOR", "PARK", "park_late", "park_any_b", 0.5, 2.0, note="CKD held low from the first park edge")
    c.inv("PKORI", "park_any_b", "park_any", 0.5, 1.0, note="CKD held low from the first park edge")
    c.nand2("PKAND", "PARK", "park_late", "park_all_b", 0.5, 1.0, note="PD held high from the second park edge")

    for ph, other, clock in (("a", "b", "clock"), ("b", "a", "clock_b")):
        P_ = ph.upper()
        c.group("phase %s delay chain" % P_)
        c.inv("FB%sa" % P_, "active_" + other, "other_delay_" + ph, wn, wp, l=l,
              note="covers the slow rise of the other CK")
        c.inv("FB%sb" % P_, "other_delay_" + ph, "other_delay_%s_b" % ph, wn, wp, l=l,
              note="covers the slow rise of the other CK")
        c.inv("FB%sc" % P_, "other_delay_%s_b" % ph, "other_high_" + ph, 0.5, 1.0, note="squares the edge")
        c.pmos("MPSET%sA" % P_, "set_%s_b" % ph, clock, "VDD", 1.0, note="set = clock, run and other CK high")
        c.pmos("MPSET%sB" % P_, "set_%s_b" % ph, "run", "VDD", 1.0, note="set = clock, run and other CK high")
        c.pmos("MPSET%sC" % P_, "set_%s_b" % ph, "other_high_" + ph, "VDD", 1.0,
               note="set = clock, run and other CK high")
        c.nmos("MNSET%sA" % P_, "set_%s_b" % ph, clock, "set_%s_n1" % ph, 0.75, note="set = clock, run and other CK high")
        c.nmos("MNSET%sB" % P_, "set_%s_n1" % ph, "run", "set_%s_n2" % ph, 0.75,
               note="set = clock, run and other CK high")
        c.nmos("MNSET%sC" % P_, "set_%s_n2" % ph, "other_high_" + ph, "VSS", 0.75,
               note="set = clock, run and other CK high")
        t1, t2b, t3 = "tap_%s1" % ph, "tap_%s2_b" % ph, "tap_%s3" % ph
        prev = "set_%s_b" % ph
        for k, tap in enumerate((t1, t2b, t3), start=1):
            c.inv("D%s%da" % (P_, k), prev, "delay_%s%d" % (ph, k), wn, wp, l=l, note="long L sets the 1 ns gap at ff")
            c.inv("D%s%db" % (P_, k), "delay_%s%d" % (ph, k), "delay_%s%d_b" % (ph, k), wn, wp, l=l,
                  note="long L sets the 1 ns gap at ff")
            if k == 2:
                # The second tap is twice as long, so CKD falls well after the
                # slower CK driver has pulled CK down.
                c.inv("D%s%dd" % (P_, k), "delay_%s%d_b" % (ph, k), "delay_%s%d_c" % (ph, k), wn, wp, l=l,
                      note="long L, second tap twice as long")
                c.inv("D%s%de" % (P_, k), "delay_%s%d_c" % (ph, k), "delay_%s%d_d" % (ph, k), wn, wp, l=l,
                      note="long L, second tap twice as long")
                c.inv("D%s%dc" % (P_, k), "delay_%s%d_d" % (ph, k), tap, 0.5, 1.0, note="squares the tap edge")
                prev = tap
                c.cpara("CW%s" % tap.upper().replace("_", ""), tap, "2f", note="20 um of Metal1, 0.1 fF/um")
                continue
            c.inv("D%s%dc" % (P_, k), "delay_%s%d_b" % (ph, k), tap, 0.5, 1.0, note="squares the tap edge")
            c.cpara("CW%s" % tap.upper().replace("_", ""), tap, "2f", note="20 um of Metal1, 0.1 fF/um")
            prev = tap

        c.group("phase %s drivers" % P_)
        c.nor2("CK" + P_, t1, t3, "ck_%s0" % ph, 0.5, 2.0, note="CK low from tap1 to tap3")
        c.inv("CK%s1" % P_, "ck_%s0" % ph, "ck_%s1" % ph, 2.0, 4.0, note="taper x6")
        c.inv("CK%s2" % P_, "ck_%s1" % ph, "ck_%s2" % ph, 4.0, 8.0, ngp=2, note="taper x2")
        c.inv("CK%s3" % P_, "ck_%s2" % ph, "active_" + ph, 16.0, 32.0, ngn=4, ngp=8, note="taper x4")
        c.pmos("MPCK" + P_, "CK" + P_, "active_" + ph, "RAIL", p["ckp_w"], ng=24,
               note="pull-up to the soft-start rail, 5 ns rise into 49 pF")
        c.nmos("MNCK" + P_, "CK" + P_, "active_" + ph, "VSS", p["ckn_w"], ng=12,
               note="pull-down, 4 ns fall into 49 pF")
        c.inv("CK%sN" % P_, "active_" + ph, "pull_up_" + ph, 8.0, 16.0, ngn=2, ngp=4,
              note="gate of the NMOS half of the pull-up")
        c.nmos("MNUP" + P_, "CK" + P_, "pull_up_" + ph, "RAIL", p["ckn_w"], ng=12,
               note="NMOS half of the pull-up, holds CK on a rail below |Vtp|")
        c.cpara("CWCK" + P_, "CK" + P_, "20f", note="200 um of Metal2 to the pump")
        c.nor2("CKD%s1" % P_, "delay_%s2_d" % ph, "park_any", "ckd_%s1" % ph, 1.0, 4.0,
               note="parked CKD is low, so no doubler node is pushed below its rail at the next start")
        c.inv("CKD%s2" % P_, "ckd_%s1" % ph, "ckd_%s2" % ph, 4.0, 8.0, ngp=2, note="taper x4")
        c.inv("CKD%s3" % P_, "ckd_%s2" % ph, "CKD" + P_, 20.0, 40.0, ngn=4, ngp=8, vdd="RAILD",
              note="drives 15 pF doubler capacitor from the doubler rail")
        c.inv("CKD%sN" % P_, "ckd_%s2" % ph, "ckd_pull_up_" + ph, 2.0, 4.0, note="gate of the NMOS half of the pull-up")
        c.nmos("MNUPD" + P_, "CKD" + P_, "ckd_pull_up_" + ph, "RAILD", 20.0, ng=4,
               note="NMOS half of the pull-up, holds CKD on a rail below |Vtp|")
        c.cpara("CWCKD" + P_, "CKD" + P_, "10f", note="100 um of Metal2 to dbl")
        c.nand2("PD" + P_, t1, t3, "pd_%s0" % ph, 0.5, 1.0, note="PD high from tap3 to tap1")
        c.nand2("PD%s1" % P_, "pd_%s0" % ph, "park_all_b", "pd_%s1" % ph, 0.5, 1.0,
                note="parked PD is high, GP held low")
        c.inv("PD%s2" % P_, "pd_%s1" % ph, "pd_%s2" % ph, 1.0, 2.0, note="matches CK driver delay")
        c.inv("PD%s3" % P_, "pd_%s2" % ph, "PD" + P_, 2.0, 4.0, note="drives dbl pull-down gate")
        c.cpara("CWPD" + P_, "PD" + P_, "10f", note="100 um of Metal2 to dbl")
        c.cpara("CWACT" + P_, "active_" + ph, "10f", note="100 um of Metal2 to the feedback gate")
    return c


def dbl(p=P):
    c = Cell("dbl")
    for name, d in [("CKDA", "in"), ("CKDB", "in"), ("PDA", "in"), ("PDB", "in"), ("CKP", "out"),
                    ("CKPB", "out"), ("GPA", "out"), ("GPB", "out"), ("RAIL", "inout"), ("VDD", "inout"),
                    ("VSS", "inout")]:
        c.port(name, d)
    c.group("park detect")
    c.nand2("PKD", "PDA", "PDB", "parked_b", 0.5, 1.0, note="PDA and PDB are high together only while parked")
    c.inv("PKI", "parked_b", "parked", 0.5, 1.0, note="park detect")
    c.pmos("MPHOLDA", "hold_b", "RAIL", "VDD", 4.0,
           note="holds the keeper pull-ups off until RAIL passes about 0.6 VDD")
    c.pmos("MPHOLDB", "hold_b", "parked_b", "VDD", 1.0, note="keeper pull-ups off while parked")
    c.nmos("MNHOLDA", "hold_b", "RAIL", "net_hold", 0.15, note="weak, for a high threshold on RAIL")
    c.nmos("MNHOLDB", "net_hold", "parked_b", "VSS", 0.15, note="weak, for a high threshold on RAIL")

    for ph, node, other, gp, pd in (("A", "CKP", "B", "GPA", "PDA"), ("B", "CKPB", "A", "GPB", "PDB")):
        aux = "aux_" + ph.lower()
        aux_o = "aux_" + other.lower()
        c.group("phase %s doubler" % ph)
        c.cmim_array("CD" + ph, node, "CKD" + ph, p["cd_units"],
                     note="11 units of 30 um, 15 pF keeps GP droop below 0.05 VDD")
        c.nmos("MPRE" + ph, node, aux, "RAIL", 4.0, note="restores %s to RAIL each low half-cycle" % node)
        c.nand2("AX" + ph, pd, "parked_b", "aux_clock_%s_b" % ph.lower(), 1.0, 2.0,
                note="PD clocks the auxiliary doubler at full VDD, held low while parked")
        c.inv("AX%sI" % ph, "aux_clock_%s_b" % ph.lower(), "ckd_" + ph.lower() + "_b", 1.0, 2.0,
              note="drives the 100 fF auxiliary capacitor")
        c.cmim("CX" + ph, aux, "ckd_" + ph.lower() + "_b", 8.0, 8.0,
               note="100 fF, 20x the MPRE%s gate" % ph)
        c.nmos("MAUX" + ph, aux, aux_o, "RAIL", 0.5, note="refills the auxiliary node")
        c.group("phase %s parked keepers" % ph)
        for net in (node, aux):
            tag = net.upper().replace("_", "")
            keep = "keep_" + net.lower()
            c.nmos("MK%sC" % tag, net, "VDD", keep, 0.3, note="cascode keeps VGD within VDD while %s runs" % net)
            c.nmos("MK%sS" % tag, keep, "parked", "VSS", 0.15, note="holds %s at VSS while parked" % net)
            c.pmos("MK%sP" % tag, keep, "hold_b", "VDD", 0.5,
                   note="holds the keeper node within 0.06 V of VDD at each edge of %s" % net)
        c.group("phase %s gate clock output" % ph)
        c.pmos("MO%sP" % ph, gp, "RAIL", node, 12.0, b=node,
               note="holds GP within 0.1 V of the doubler node when the stages kick it")
        c.nmos("MO%sC" % ph, gp, "VDD", "cas_" + ph.lower(), 3.0, note="cascode keeps VGD within VDD")
        c.nmos("MO%sS" % ph, "cas_" + ph.lower(), pd, "VSS", 3.0, note="pulls 0.3 pF to VSS in about 2 ns")
    return c


BANNER = "%s   %s\n(written by clock_cells.py, do not edit by hand)"


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for cell, about in ((ckdrv(), "pump clock phases, park logic and drivers"), (dbl(), "voltage doubler and gate clock outputs")):
        cell.write_sch(folder / f"{cell.name}.sch", BANNER % (f"{cell.name}.sch", about))
        cell.write_sym(folder / f"{cell.name}.sym")

