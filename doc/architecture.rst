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
sees more than the supply. The pump clocks run from a regulated rail RAIL
whose amplitude follows an exponential counted in clock cycles, with its time
constant set by a capacitor ratio. The doubler runs from a second rail RAILD
that comes up within about 16 cycles of enable at fast and 24 at typical. A detector compares a sixth
of the output with a 0.6 V reference.

The blocks and their connections are listed below.

============  ==============================================================
block         connections
============  ==============================================================
ckdrv         CLK, EN, ZERO in. CKA, CKB (pump clocks, 0 to RAIL) to every
              stage. CKDA, CKDB (0 to RAILD), PDA, PDB (0 to VDD) to dbl.
              UP and PARK to softstart.
softstart     PDA, PDB, UP, PARK in. RAIL and RAILD out, DONE and ZERO
              flags.
dbl           CKDA, CKDB, PDA, PDB in. GPA, GPB (gate clocks, 0 to
              2 RAILD) to every stage. CKP, CKPB are its doubler nodes.
stage 1 to 4  IN of stage 1 on VDD, OUT of stage k on IN of stage k + 1,
              OUT of stage 4 is VOUT. All share CKA, CKB, GPA, GPB.
det           divider from VOUT (tap at VOUT/6) and comparator against VREF,
              output TRIP.
============  ==============================================================

2. Ports
--------

The macro's ports are listed below. TM, RST_N, COUNT and PASS belong to the
test-mode logic (rtl/tmode.sv, section 3.7), which is synthesised on its own
and runs in Icarus beside the analog netlist in the start-up run at every
corner.

==========  ====  =========================================================
port        dir   description
==========  ====  =========================================================
CLK         in    4 MHz bench clock, 50% duty
EN          in    pump enable
VREF        in    0.6 V bench reference
VOUT        out   pump output, up to 5 VDD
TRIP        out   detector output, high when VOUT is above 3.6 V
VDD, VSS    -     1.08 to 1.32 V supply and ground
TM          in    test mode select, sampled when EN rises
RST_N       in    asynchronous reset of the test-mode logic, low active
COUNT[7:0]  out   cycles from EN to TRIP, saturating at 255
PASS        out   high when TRIP came within 240 cycles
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
C3A     cap_cmim      top A, bottom CKA            9 units of 29.8 x 29.8 um,
                                                   12.0 pF
C1A     cap_cmim      top GA, bottom GPA           3.5 x 3.5 um, 19 fF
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
so GA's low level is IN + \|Vtp\| - S whatever the load. C1 is sized so that
S stays at or below 1.05 VDD at cap wcs, which bounds the voltage across M1
even when A's low level sits above IN (a re-enable with charge left in the
stages). S is 1.03 to 1.04 VDD at every corner, and the input switch keeps
S - 2 \|Vtp\| of 0.075 V of overdrive at slow, enough to refill A to within
1 mV of IN (four-stage block bench, benches/stage_block.sp). Mb1 ties M1's
well to IN while M1 conducts, and Mb2 ties it to A while A is high. The off
output switch sees B - A of about kp a VDD + I/(2 f Cp), where a is the pump
clock amplitude over VDD and kp = Cp/(Cp + Ctop) is about 0.99.

3.2 Clock driver (ckdrv)
~~~~~~~~~~~~~~~~~~~~~~~~

Ports CLK EN ZERO CKA CKB CKDA CKDB PDA PDB UP PARK RAIL RAILD VDD VSS. It
contains the input buffers, a clock-loss detector, the run gate, a
non-overlap latch and a delay chain of long-channel inverters per phase,
tapered drivers and the park sequencing.

The edges of the A half-cycle come in this order: PDB falls, CKDB rises, CKB
rises, CKA falls, CKDA falls, PDA rises. The B half-cycle is its mirror. So
CKA and CKB are never low together while running, CKDA and CKDB are high
together only in the gaps, and PDx is high only while CKDx is low. Each gap
is at least 1 ns at every corner and with mismatch (phase_gaps row).

The CKA and CKB drivers (120 um PMOS, 60 um NMOS) run from RAIL and the CKDA
and CKDB drivers (40 um, 20 um) from RAILD. Each pump clock's pull-up has a
60 um NMOS beside its PMOS, because the PMOS alone cannot turn on while RAIL
is below \|Vtp\| and left the line floating there. PDA and PDB, and every gate
before the final drivers, run from VDD.

The macro runs while the clock is present and either EN is high or the soft
start has not yet ramped down to zero. Otherwise it parks. The clock-loss
detector keeps a 0.6 pF node charged by a short pulse at every CLK rise
against a leak of about 0.5 uA. When no CLK rise comes for about 2.2 cycles
(measured at slow and fast)
the node falls below mid-rail and the macro parks, so EN before CLK and a clock
that stops with EN high both park it, and a returning clock restarts the
soft start from zero. In the parked state CKD is low and PD is high, so GP is
held at 0. On parking, CKD falls before PD rises, and on starting, PD falls
before CKD rises, because CKD is held low by the OR of the park signal and
its delayed copy and PD is held high by their AND.

3.3 Doubler (dbl)
~~~~~~~~~~~~~~~~~

Ports CKDA CKDB PDA PDB CKP CKPB GPA GPB RAIL VDD VSS, with its RAIL port on
the macro's RAILD. CKDA drives CKP through 15 pF of cap_cmim (11 units of
30 x 30 um) and CKDB drives CKPB likewise, so CKP and CKPB swing from RAILD
to 2 RAILD. The precharge sg13_lv_nmos (RAILD to CKP, RAILD to CKPB) are
gated by an auxiliary cross-coupled doubler on 100 fF capacitors. The
auxiliary doubler is clocked at full VDD by PDA and PDB, gated low while
parked, so it refills and precharges at any RAILD, and no precharge device
conducts while its own doubler node is high.

Per phase a stacked output stage gives GP its 0 to 2 RAILD swing: a 12 um PMOS
from the doubler node to GP with its gate on RAILD and its well on the
doubler node, a 3 um NMOS cascode with its gate on VDD, and a 3 um NMOS
switch on PD. Each GP line drives the C1 capacitors of four stages, and
each pump clock edge kicks GP through them; the PMOS is wide enough to hold
GP within about 0.1 V of its doubler node there (doc/failures.rst, note 29). While
parked, RAILD is at VSS, and CKP, CKPB and both auxiliary nodes are held at
VSS, each by a cascoded NMOS keeper whose cascode has its gate on VDD.

While the pump runs, a 0.15 um PMOS holds the node between each cascode and
its switch at VDD. Left floating, that node was lifted by every rise of its
doubler node through the cascode and the wiring beside it, and put 1.10 VDD
on the switch at fast (doc/failures.rst, note 48). The four pull-ups share
one gate, hold_b, from a NAND of RAILD and parked_b. Its RAILD input has a
4 um PMOS against two 0.15 um NMOS in series, so hold_b falls only once
RAILD passes about 0.6 VDD (0.57 to 0.67 VDD in a DC sweep of the gate
alone over the device corners). Through most of the ramp a cascode whose
source sits near RAILD is on, and a pull-up would feed VDD into the
doubler and auxiliary nodes through it. A
pull-up to RAILD instead drained the auxiliary nodes during the ramp and
drove them 0.6 V below VSS.

The CKD drivers have an NMOS half in their pull-up like the pump clock drivers,
so CKD never floats while RAILD is low.

3.4 Soft start (softstart)
~~~~~~~~~~~~~~~~~~~~~~~~~~

Ports PHA PHB UP PARK RAIL RAILD DONE ZERO VDD VSS, with PHA and PHB on PDA
and PDB. A ramp capacitor of 5.4 pF is charged toward VDD/3 by a sharing
capacitor once per clock cycle while UP is high, so the target moves by a
fixed fraction of its remaining distance every cycle. The time constant,
about 125 cycles (118 to 126 at the four crossings, softstart_ramp), is the
capacitor ratio. While UP is low a second sharing capacitor joins the first
and the target falls with a time constant of about 16 cycles. A
current-mirror regulator (a 100 um pass PMOS that is 100 times a diode-connected
PMOS, fed by a weak-inversion PMOS pair) makes RAIL follow 3.75 times the
target, so RAIL would settle at 1.25 VDD and reaches VDD after about 200
cycles. The pump clock amplitude therefore rises as an exponential in clock
cycles that does not move with process or temperature. Once the target
passes 0.8 of its final value, a 120 um bypass header is closed by a 0.2 uA
pull-down on its gate over 20 to 40 cycles, so RAIL sits at VDD in steady
state with no step above 0.02 VDD, and DONE rises.

When UP falls the bypass opens at once, the target falls with its 16-cycle
time constant, and ZERO rises when the target falls below about 0.1 of its
final value, which lets ckdrv park after about 35 cycles. The pass PMOS can
only source, and an unloaded chain draws nothing from RAIL on the way down
but returns charge into it. So while UP is low an NMOS sink, 16 times the
amplifier's target branch, pulls RAIL down once the target leads it, with
28, 49 and 86 uA at slow, tt and fast (26 uA at tt where RAIL is 3.75 times
the target). RAIL then comes down as fast as the chain gives its charge back,
and the macro parks with RAIL at 0.40 to 0.65 VDD unloaded instead of near
VDD, which keeps the park step small. Each stage's input switch works only
while its pump node's low level stays within about \|Vtp\| of IN, so RAIL
must not fall faster than the chain, and a sink twice as strong let stage 1
discharge ahead of stage 2 at fast (doc/failures.rst, note 40). The sink
device's gate joins the amplifier's mirror node only while UP is low, and is
held at VSS otherwise: its gate area on that node slowed the regulator's
start after a park and doubled the pump clock amplitude of the first cycles
(note 43). The sink needs no park switch, because the amplifier's tail is
off while parked. The
regulator's phase margin with loads of 5 to 200 uA is given in the README
(softstart_stability row).

RAILD is fed by a PMOS header whose gate is stepped down by 1/40 of VDD
once per cycle by a small switched capacitor, so the doubler rail comes up
in about 16 cycles of UP at fast and 24 at typical, and stays up until
PARK. A faster ramp left the doubler's precharge gate behind RAILD and
overstressed the precharge NMOS (doc/failures.rst, note 22). While parked, both rails are pulled to
VSS and every internal node of the cell is held.

3.5 Detector
~~~~~~~~~~~~

The divider is six rhigh units of 1 MOhm (w 0.8 um, l 529.3 um), five above
the tap and one below, with a dummy at each end. It draws 0.6 uA at 3.6 V at
typical and at most 0.92 uA at res bcs and 85 C. Cap_cmim across the upper
five units (1.36 pF) and across the lowest unit (6.32 pF) make the two time
constants equal with the tap's own load, so the tap follows a fast output
ramp without lag (about 4 ns at 0.5 V/us).

The comparator runs from VDD. Its sg13_lv_nmos input pair (20 um by 1 um,
4 fingers each) sits in weak inversion with diode loads, and three mirrors
drive an output stage, a small gain stage and the output inverter. The gain
stage copies the output stage's devices, so it switches where the output
stage balances, and the systematic offset is under 1 mV. A small switched
current adds about 6 to 8 mV of hysteresis while TRIP is high, so 20 mV of
4 MHz ripple on the output does not make TRIP chatter. The bias comes from a
2.27 MOhm rhigh into a diode-connected NMOS, so the comparator has no
self-biased loop and needs no start-up circuit. Its delay is 29 to 84 ns.

3.6 Layout
~~~~~~~~~~

The stage and the doubler are drawn by Magic Tcl scripts (layout/stage.tcl,
layout/dbl.tcl) from the kit's device generators, and the macro benches
simulate their extracted netlists (capacitance only). Each is signed off on
its own by a configuration of kind analog with one row on the block alone.
The table below gives the two layouts as extracted by the sign-off of
signoff/stage.toml (clean-clone run of d9b4333) and signoff/dbl.toml (run
on the working tree of 535f8cf with the keeper pull-ups).

======  ================  ============  =======================================
cell    size (um)         wiring (fF)   floorplan
======  ================  ============  =======================================
stage   211.4 x 113       339.7         two 3 x 3 arrays of 29.8 um C3 units,
                                        branch B a shifted copy of branch A,
                                        CH between them
dbl     259.2 x 152.9     778.6         two 4 x 3 arrays (11 CD units and the
                                        8 um auxiliary capacitor), phase A the
                                        mirror image of phase B, devices in one
                                        row below with the park logic between
                                        the phases, VSS shields between tracks
======  ================  ============  =======================================

Every PMOS well sits on its own node: in the stage M1, Mb1 and Mb2 on WA
(WB) and M3 and M5 on OUT, in dbl the logic PMOS on VDD and MOAP (MOBP) on
CKP (CKPB). The wells that rise above VDD have a substrate guard ring, and
every N+ area lies within 20 um of a substrate tie. layout/rules.py measures
that distance (LU.b) and the wide-metal spacing rules on both layouts,
against known-answer cases in tests/test_rules.py. The kit's Magic
technology extracts no n-well junction capacitance, so about 23 fF on WA and
WB and 30 fF on OUT of each stage are missing from the extracted netlists.
GA's wiring sets the gate swing at slow (doc/failures.rst, note 23). In
dbl the weakly driven nets (parked, parked_b, hold_b, the keeper nodes)
and the bootstrapped aux_a and aux_b run beside VSS shields, so each
couples at most 2 fF to any switching net (doc/failures.rst, note 24).

3.7 Test-mode logic (tmode)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When EN rises with TM high, tmode counts CLK cycles until TRIP is seen high,
saturates at 255 and latches the count with PASS, which is set for a trip
within 240 cycles. EN, TM and TRIP each pass through a two-flop
synchroniser, so the latencies of EN and TRIP cancel, and a TRIP that rises
between the k-th and (k+1)-th CLK edge after EN latches k. A TRIP already
high at arming latches COUNT 0 and PASS 0. The EN synchroniser resets as if
EN were high, so a reset released in the middle of a start-up cannot arm a
count on a half-charged output. The register-level behaviour is tabled in
section 7 of doc/datasheet.rst.

3.8 Behavioural model
~~~~~~~~~~~~~~~~~~~~

The real-number model (model/kanboost_model.sv) steps at every CLK edge. The
pump clock amplitude follows the soft-start law a(n) = min(1, GAIN (1 -
exp(-(n - NDELAY)/NSS))) in cycles after EN. Above a switch threshold
VSWITCH of a VDD, VOUT moves toward the Thevenin level of the pump (VDD +
a (VOC - VDD) behind ROUT), the divider and the load, with tau = Rth (CL +
N Cp). Below it the chain is open, because each output switch has the other
branch's pump node on its gate, and the sink holds VOUT at 0 V. TRIP rises
at the fitted trip point. VSWITCH is 0.54 V at every corner and is not
fitted per corner (doc/failures.rst, note 39). The fit and its parameters
are in section 8 of doc/datasheet.rst.

4. Budgets
----------

The pump gains at most kp a VDD per stage less its switch drops. The chain's
output resistance is about N/(2 f Cp), about 42 kOhm, and the output settles
with tau = Rout (CL + N Cp), about 20 cycles. Each half-cycle a branch gives
up dA = I/(2 f Cp), and the off output switch sees kp a VDD + dA. With all
stages carrying the same current, this is about 2 kp a - (VOUT/VDD - 1)/N of
VDD, so a pump clock amplitude of up to about 0.5 VDD is safe from any state
of the output, and above that the output must keep up with the amplitude.
The soft start's time constant of about 125 cycles (118 to 126 at the
crossings) is about six times the output's own, which keeps it there at
every corner.

The supply budget at typical with 5 uA is about 30 uA of pump charge from
CKA and CKB, 6 uA into stage 1's input, about 30 uA in ckdrv and dbl with
their plate parasitics, a few uA in softstart and 3 uA in the comparator.

5. Verification
---------------

Each locked row has its bench, listed below with the benches of the
project's own rows. Figures print as name = value.

===================  =====================================================
bench                what it runs
===================  =====================================================
startup              the whole macro from rest, EN rising after 12 cycles,
                     50 pF and 5 uA, to steady state; rise, trip cycles,
                     stress peaks from the end of the supply ramp, S and
                     the least IN - GA per stage, the largest forward bias
                     of a p+ junction into its well, the bypass state at
                     the end; tmode runs in Icarus beside the macro and
                     latches COUNT and PASS
restart              two runs side by side, both unloaded (50 pF and the
                     divider): the whole macro from rest, EN rising
                     after 12 cycles, 272 cycles to steady state; and the
                     preset macro with EN falling after 8 cycles and high
                     again 3.5 us (14 cycles) after it fell, before the
                     park, with the pump clock rail still at 0.69 to 0.78
                     of VDD, and 82 cycles on; stress peaks over both runs
steady_unloaded      the whole macro, divider only, every pump node, VOUT
                     and the soft start preset, 120 cycles, read over the
                     last 20
steady_loaded        as above into 50 pF and 5 uA, from 80 to 160 cycles,
                     ending once two 20-cycle means agree within 5 mV;
                     least and mean output, mean supply current and
                     efficiency over the last 20 cycles
idd                  the run of steady_loaded at tt, which it shares
steady_stress        the preset macro with 50 pF and the divider at
                     fast, 80 cycles with no cshunt or rshunt on any node,
                     stress over the last 40
en_before_clk        the whole macro with EN 40 cycles before CLK starts
clock_pause          the preset macro with CLK stopped for 10 us and 56
                     cycles after it returns; park, restart amplitude and
                     stress
park_reenable        the preset macro into 5 uA with EN falling after 8
                     cycles and the clock running, through ZERO to park,
                     and EN rising again at 14 us, 12 to 13 cycles into
                     park with the output still charged, and 56 cycles
                     on; park and the rails before EN rises, run after it,
                     stress up to 14 us (the disable rows) and over the
                     whole run
disable_unloaded     the preset macro with 50 pF and the divider only and
                     EN falling after 8 cycles, 72 cycles; park, RAIL and
                     VOUT just before it, and stress
trip                 det alone, VOUT ramped through 3.6 V at 0.5 V/us and at
                     0.01 V/us through 1 kOhm, 40 mismatch samples at every
                     corner
trip_ripple          det alone, a slow ramp with 20 mV of 4 MHz ripple
softstart_stability  the rail regulator's loop gain with its real load
phases               ckdrv and dbl at full rails, the gaps between ordered
                     edges, 10 mismatch samples at every corner
stage_block          four stages with bench clocks, 100 cycles, output, S
                     and the least IN - GA per stage (outside CI; make
                     crossings runs it on the extracted stage)
stage_chain          four extracted stages with bench clocks into 50 pF
                     and 5 uA, 100 cycles, least output over the last 20
dbl_block            the extracted dbl with bench clocks into four stage
                     gate loads, 60 cycles, GPA swing over the last 20
model                per corner: four extracted stages with bench clocks
                     at 2.5 and 10 uA (VOC, ROUT), the soft-start cell's
                     RAIL once a cycle (NSS, GAIN, NDELAY), the detector
                     (VTRIP, RDIV), the model in Icarus at 5 uA against
                     the mean output of steady_loaded's run, which it
                     shares; loaded error and fitted parameters
logic                tmode and the model in Icarus, 20 sequences checked
                     against the bench's own count, and the reset test
flow                 tmode through the kit's stock OpenROAD flow, the
                     routed design timed at the slow and fast Liberty
                     corners with a 5% derate, route violations
stage stress         stage 2 of stage_block's chain on the schematic
                     stage, every net of its devices saved, judged over
                     the last 20 of 100 cycles at every corner, fails above
                     1.1 VDD; carries the restore-gate fault
===================  =====================================================

The 5 uA load is a current sink with the compliance of a real one: it fades
out below about 0.2 V instead of pulling the resting output negative.

Five faults are planted, each a patch applied to a copy. A restore switch
with its gate on A instead of IN fails the stage stress test, a stage well
tied to the wrong node fails LVS of the drawn stage, both pump capacitors
at half size fail the fitted output resistance at slow (model_rout), a
counter that wraps instead of saturating fails the test-mode bench, and a
clock period typed in microseconds fails the flow's setup slack.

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
