.. ---------------------------------------------------------------------------
.. architecture.rst      kanboost architecture as built
.. ---------------------------------------------------------------------------

kanboost architecture
=====================

1. Design
---------

kanboost is a four-stage charge pump macro on IHP SG13G2 that lifts a 1.2 V
rail to at least 3.8 V at 5 uA with thin-oxide sg13_lv devices only. Every
pump stage is built from PMOS switches on cap_cmim. The gate of each input
switch is driven through a small coupling capacitor by a gate clock that
swings 0 to 2VDD, and the switch that restores that gate has its own gate on
the stage's IN node, so the gate's low level is referred to IN and no oxide
sees more than the supply. A soft start, counted in clock cycles, ramps the
pump clock amplitude after enable. A detector compares a sixth of the output
with a 0.6 V reference.

The blocks and their connections are listed below.

============  ==============================================================
block         connections
============  ==============================================================
ckdrv         CLK, EN in. CKA, CKB (pump clocks, soft-started 0 to VDD) to
              every stage. CKDA, CKDB, PDA, PDB (0 to VDD) to dbl.
dbl           CKDA, CKDB, PDA, PDB in. GPA, GPB (gate clocks, 0 to 2VDD) to
              every stage. CKP, CKPB are its doubler nodes (VDD to 2VDD).
stage 1 to 4  IN of stage 1 on VDD, OUT of stage k on IN of stage k + 1,
              OUT of stage 4 is VOUT. All share CKA, CKB, GPA, GPB.
det           divider from VOUT (tap at VOUT/6) and comparator against VREF,
              output TRIP.
============  ==============================================================

2. Ports
--------

The macro's ports are listed below. TM, COUNT and PASS belong to the
test-mode logic, which is not part of this netlist yet.

==========  ====  =========================================================
port        dir   description
==========  ====  =========================================================
CLK         in    4 MHz bench clock, 50% duty
EN          in    pump enable
VREF        in    0.6 V bench reference
VOUT        out   pump output, up to 5 VDD
TRIP        out   detector output, high when VOUT is above 3.6 V
VDD, VSS    -     1.08 to 1.32 V supply and ground
==========  ====  =========================================================

3. Blocks
---------

3.1 Pump stage
~~~~~~~~~~~~~~

Ports IN OUT CKA CKB GPA GPB VSS. VSS carries only the estimated parasitic
capacitors of the stage. Each branch holds the devices below, and branch B
mirrors branch A with CKB, GPB and the nodes B, GB, WB.

======  ============  ===========================  ===========================
device  type          drain, gate, source; well    size
======  ============  ===========================  ===========================
C3A     cap_cmim      top A, bottom CKA            89.4 x 89.4 um, 12 pF
C1A     cap_cmim      top GA, bottom GPA           4.3 x 4.3 um, 28 fF
M1A     sg13_lv_pmos  A, GA, IN; well WA           10 um, 4 fingers
M3A     sg13_lv_pmos  GA, IN, A; well OUT          2 um, 2 fingers
M5A     sg13_lv_pmos  OUT, B, A; well OUT          4 um, 2 fingers
Mb1A    sg13_lv_pmos  WA, GA, IN; well WA          1 um
Mb2A    sg13_lv_pmos  WA, IN, A; well WA           1 um
CH      cap_cmim      top OUT, bottom IN           18.2 x 18.2 um, 0.5 pF
======  ============  ===========================  ===========================

Every MOS has L = 0.13 um. CH is shared by both branches. It holds OUT in the
gaps where both pump nodes are high, both output switches are off and the
next stage's input switches are off too. Without it, the rising B, GB and WB
nodes couple about 0.15 V onto OUT and M3's gate-to-well voltage (gate on
IN, well on OUT) exceeds 1.1 VDD.

In the gap after CKA falls, M3 pulls GA down to IN + \|Vtp\|, because A is
already low and M3's gate is on IN. GPA then drops GA by the gate swing S,
so GA's low level is IN + \|Vtp\| - S whatever the load. S is about 1.5 V at
typical. Mb1 ties M1's well to IN while M1 conducts, and Mb2 ties it to A
while A is high. The off output switch sees B - A of about kp VDD + I/(2 f
Cp), where kp = Cp/(Cp + Ctop) is about 0.99 with the drawn parasitics.

3.2 Clock driver (ckdrv)
~~~~~~~~~~~~~~~~~~~~~~~~

Ports CLK EN CKA CKB CKDA CKDB PDA PDB VDD VSS. All of it is drawn from
sg13_lv transistors and cap_cmim. It contains the input buffers, a run gate,
a non-overlap latch and a delay chain of long-channel inverters per phase,
tapered drivers, the soft start, and the park sequencing.

The edges of the A half-cycle come in this order: PDB falls, CKDB rises, CKB
rises, CKA falls, CKDA falls, PDA rises. The B half-cycle is its mirror. So
CKA and CKB are never low together while running, CKDA and CKDB are high
together only in the gaps, and PDx is high only while CKDx is low. Each gap
is at least 1.5 ns at the fast corner.

The CKA and CKB drivers (120 um PMOS, 60 um NMOS) run from a rail fed by two
headers. A small ramp header (8 um) has its gate on an 8 pF ramp capacitor
referred to VDD. Every clock cycle a switched capacitor of about 88 fF moves
the ramp about 1% toward its target, VSS while EN is high and VDD while EN
is low, so the soft start advances by clock cycles, never by time. A detector
on the ramp turns on a 120 um bypass header once the ramp is near VSS, which
gives full edges in steady state. A leak of about 50 nA pulls the ramp back
toward VDD while the clock is stopped.

The phases run while EN is high or while the ramp header is still on. Once
EN is low and the header has closed, the phases park. In the parked state
CKD is low and PD is high, so GP is held at 0 and both doubler nodes rest at
their low level. On parking, CKD falls before PD rises, and on starting, PD
falls before CKD rises, because the CKD gate uses the first of two delayed
park edges and the PD gate the second. The rail is held at VSS while parked.

3.3 Doubler (dbl)
~~~~~~~~~~~~~~~~~

Ports CKDA CKDB PDA PDB CKP CKPB GPA GPB VDD VSS. CKDA drives CKP through a
15 pF cap_cmim and CKDB drives CKPB likewise, so CKP and CKPB swing VDD to
2VDD. The precharge sg13_lv_nmos (VDD to CKP, VDD to CKPB) are gated by an
auxiliary cross-coupled doubler on 100 fF capacitors. Its clocks are the
complements of CKDA and CKDB, gated low while parked (PDA and PDB both high,
which happens only in the parked state). So no precharge device conducts
while its own node is high, and no auxiliary node is pushed below VDD at the
first edge after a long rest.

Per phase a stacked output stage gives GP its 0 to 2VDD swing: a 6 um PMOS
from the doubler node to GP with its gate on VDD and its well on the doubler
node, a 3 um NMOS cascode with its gate on VDD, and a 3 um NMOS switch on PD.
Each GP line drives the C1 capacitors of four stages. The GP droop is about
0.045 VDD at typical.

3.4 Detector
~~~~~~~~~~~~

The divider is six rhigh units of 1 MOhm (w 0.8 um, l 529.3 um), five above
the tap and one below, with a dummy at each end. It draws 0.6 uA at 3.6 V at
typical and at most 0.92 uA at res bcs and 85 C. The comparator runs from
VDD: an sg13_lv_nmos input pair in weak inversion (20 um by 1 um each) with
a PMOS mirror load, a PMOS second stage with an NMOS sink, and an output
inverter. Its bias comes from a 2.27 MOhm rhigh into a diode-connected NMOS,
so it has no self-biased loop and needs no start-up circuit. TRIP rises when
the tap rises above VREF.

4. Budgets
----------

The pump gains at most kp VDD per stage less its switch drops. The chain's
output resistance is about N/(2 f Cp), about 42 kOhm, and the output settles
with tau = Rout (CL + N Cp). Each half-cycle a branch gives up dA = I/(2 f
Cp), and the off output switch sees kp VDD + dA, which must stay under 1.1
VDD. With kp about 0.99 this leaves 0.12 V at slow (1.08 V, cap bcs), which
is about 10 uA through a stage. During start-up each stage also carries the
charge of the pump capacitors downstream of it, so the soft start must keep
the clock amplitude low while the output is far below its final value.

The supply budget at typical with 5 uA is about 30 uA of pump charge from
CKA and CKB, 6 uA into stage 1's input, about 30 uA in ckdrv and dbl with
their plate parasitics, and 3 uA in the comparator.

5. Verification
---------------

Each locked row has its bench, listed below. Figures print as name = value.

================  ========================================================
bench             what it runs
================  ========================================================
startup           the whole macro from rest, EN rising after 64 cycles,
                  50 pF, 320 cycles at 5 uA and then 320 cycles unloaded
                  from rest again in the same deck; rise, trip cycles,
                  stress peaks over both runs from the end of the supply
                  ramp, S and the least IN - GA per stage, the largest
                  forward bias of a p+ junction into its well
steady_unloaded   the whole macro, divider only, every pump node and VOUT
                  preset, 120 cycles, read over the last 20
steady_loaded     as above into 50 pF and 5 uA
idd               as above, mean supply current and efficiency
trip              det alone, VOUT ramped 3.4 to 3.8 V at 0.01 V/us through
                  1 kOhm, 40 mismatch samples
stage stress      stage 2 judged inside the pump with the real ckdrv and
                  dbl, preset near steady state, 40 cycles at every corner,
                  fails above 1.1 VDD; carries the restore-gate fault
================  ========================================================

The 5 uA load is a current sink with the compliance of a real one: it fades
out below about 0.2 V instead of pulling the resting output negative.

6. Departures from the specification's wording
----------------------------------------------

The specification's rows are kept whole. Three phrases of its description
are met differently, because taken word for word they fail a row.

.. list-table::
   :header-rows: 1

   * - phrase
     - taken literally
     - here
   * - n-well tied to its stage's output node
     - a conducting input switch has its gate about VDD + \|Vtp\| below a
       well on OUT, so gate-to-well reaches about 1.5 VDD
     - M3 and M5 have their wells on OUT; M1's well is tied to IN while it
       conducts and to A while A is high (Mb1, Mb2)
   * - CKP, CKPB swing from VDD to 2VDD (as the gate drive)
     - a coupled swing of VDD limits each stage to about VDD - \|Vtp\|,
       about 77% of 5 VDD unloaded at typical
     - CKP and CKPB stay the doubler nodes; a stacked output stage in dbl
       makes GPA and GPB swing 0 to 2VDD
   * - each output switch's gate goes to its stage's IN node
     - a switch from A to OUT with its gate on IN conducts from OUT back
       into A in every charge phase
     - the switch whose gate is on IN is the gate-restore switch M3, as in
       the gate-oxide overstress paper (section II.A)
