.. ---------------------------------------------------------------------------
.. datasheet.rst         kanboost charge pump macro datasheet
.. ---------------------------------------------------------------------------

kanboost charge pump macro
==========================

1. Description
--------------

kanboost is a four-stage charge pump hard macro on IHP SG13G2. From one 1.2
V rail it holds at least 3.8 V at 5 uA into 50 pF, built from thin-oxide
sg13_lv devices only. With VDD within 1.08 to 1.32 V and the clock running,
no gate oxide sees more than 1.1 times the supply from enable through steady
state. A re-enable from park with only 50 pF and the divider on the output
exceeds this bound. It biases the n-wells of an ECG patch's electrode input
protection and its lead-off current sources.

Every pump stage is built from PMOS switches on cap_cmim, with every n-well
on its own stage's node. The input switch of each branch is driven through a
small coupling capacitor by a gate clock that swings 0 to 2VDD, taken from a
cross-coupled doubler whose nodes swing VDD to 2VDD. The switch that restores
that gate has its own gate on the stage's IN node, so the gate's low level is
referred to IN and no oxide sees the doubled swing. The pump clocks run from
a regulated rail whose amplitude rises as an exponential counted in clock
cycles, so a start-up never kicks a pump node by more than a small part of
the supply. A lost clock parks the macro. An rhigh divider and a two-stage
comparator raise TRIP when the output passes 3.6 V, and a test mode counts
clock cycles from enable until TRIP.

2. Block diagram
----------------

The blocks and their connections are shown below.

::

   CLK ─┐  ┌───────┐ CKA, CKB (0 to RAIL)     ┌────────┐  ┌────────┐  ┌────────┐  ┌────────┐
   EN ──┴─►│ ckdrv │─────────────────────────►│ stage1 │─►│ stage2 │─►│ stage3 │─►│ stage4 │──┬─► VOUT
           │       │ CKDA, CKDB, PDA, PDB     └────────┘  └────────┘  └────────┘  └────────┘  │
           └───┬───┘──────────►┌─────┐  GPA, GPB (0 to 2 RAILD) to every stage               │
     UP, PARK  │  RAIL, RAILD  │ dbl │                                                      │
           ┌───▼───────┐──────►└─────┘                           ┌──────┐  tap  ┌─────────┐  │
           │ softstart │                               VREF ────►│ comp │◄──────│ divider │◄─┘
           └───────────┘                                         └──┬───┘       └─────────┘
                                                    TM, RST_N ─┐    │ TRIP
                                                    CLK, EN ──►tmode◄┘──► COUNT[7:0], PASS

The analog cells are xschem schematics, stage and dbl are drawn in Magic,
and tmode is synthesisable SystemVerilog. The design of each block is given
in doc/architecture.rst.

3. Ports
--------

The macro's ports are listed in the table below. Digital ports are in the
VDD domain.

==========  ====  ==========================================================
port        dir   description
==========  ====  ==========================================================
VDD, VSS    -     supply and ground
CLK         in    4 MHz clock, 50% duty
EN          in    pump enable, high runs the soft start and the clocks
VREF        in    0.6 V reference of the detector
VOUT        out   pump output, about 5 VDD unloaded
TRIP        out   detector output, high while VOUT is above 3.6 V
TM          in    test mode select, sampled when EN rises
RST_N       in    asynchronous reset of the test-mode logic, low active
COUNT[7:0]  out   clock cycles from EN to TRIP, saturating at 255
PASS        out   high when TRIP came within 240 cycles
==========  ====  ==========================================================

4. Operating conditions
-----------------------

The macro is specified over the conditions below. The three sign-off
corners combine them as given in the last column.

=================  ===============  ==========================================
quantity           range            corners (slow, tt, fast)
=================  ===============  ==========================================
supply VDD         1.08 to 1.32 V   1.08, 1.20, 1.32 V
temperature        0 to 85 C        0, 27, 85 C
MOS process        ss to ff         ss, tt, ff
MIM capacitance    bcs to wcs       bcs, typ, wcs
rhigh resistance   wcs to bcs       wcs, typ, bcs
clock              4 MHz, 50%       4 MHz
load               50 pF, 5 uA      50 pF, 5 uA (unloaded: 50 pF and the
                                    divider)
reference          0.6 V            0.6 V through 10 kOhm
=================  ===============  ==========================================

Removing or restoring VDD while VOUT is charged overstresses the pump.

5. Electrical characteristics
-----------------------------

The table below gives every row of the specification with its figure at the
three corners. Every macro figure comes from the whole macro in ngspice with
the extracted stage and dbl (capacitance only) and the other cells as
schematics with junction areas and estimated wire loads. The run is CI-14,
the clean-clone run of commit 423dae0 on 8 cores (sign-off of
signoff/kanboost.toml, SIGNOFF OPEN).

========================  ==================  =========  =========  =========  ==============
row                       limit               slow       tt         fast       bench
========================  ==================  =========  =========  =========  ==============
loaded output             at least 3.8 V      5.036 V    5.711 V    6.304 V    steady_loaded
unloaded output           at least 0.9 x 5VDD -          0.986      -          steady_unloaded
rise, 10 to 90%           at most 40 us       29.9 us    30.3 us    34.3 us    startup
trip from EN              at most 240 cycles  142.8      107.2      84.7       startup
gate-source peak          at most 1.1 VDD     1.092      1.055      1.065      startup
gate-drain peak           at most 1.1 VDD     1.092      1.055      1.053      startup
gate-well peak            at most 1.1 VDD     1.092      1.054      1.052      startup
restart gate-source       at most 1.1 VDD     1.062      1.051      1.065      restart
restart gate-drain        at most 1.1 VDD     1.055      1.041      1.032      restart
restart gate-well         at most 1.1 VDD     1.059      1.056      1.057      restart
trip point, 40 samples    3.48 to 3.72 V      3.595 to   3.586 to   3.581 to   trip
                                              3.665 V    3.655 V    3.645 V
divider current           at most 1 uA        0.451 uA   0.600 uA   0.916 uA   trip
supply current            at most 160 uA      -          58.85 uA   -          idd
efficiency (stretch)      at least 0.30       -          0.405      -          idd
========================  ==================  =========  =========  =========  ==============

The trip point is taken on the schematic detector with 40 mismatch samples at
each corner, and the stress peaks include every pump and doubler device from
the end of the supply ramp on. The stress peak at slow comes on stage 2 at the
soft start's bypass hand-over, and at fast on the doubler's output PMOS.

The test mode in the whole macro, the model and the logic are judged as
below, all in CI-14 (tmode in Icarus inside the start-up run at every
corner, extracted stage and dbl).

========================  ==================  ==========================================  ==============
row                       limit               figure                                      bench
========================  ==================  ==========================================  ==============
test-mode COUNT           1 to 240 cycles     142 slow, 107 tt, 84 fast                   startup
test-mode PASS            1                   1 at every corner                           startup
model agreement           at most 80 mV       17.7 mV slow, 0.4 mV tt, 0.6 mV fast        model
test-mode bench           0 failures          0 of 20 cases (Icarus)                      logic
reset test                0 unknown outputs   0 of 9 output bits (Icarus)                 logic
setup slack               at least 0 ns       24.21 ns (slow, recovery of RST_N)          flow
hold slack                at least 0 ns       0.104 ns (fast)                             flow
route violations          0                   0                                           flow
========================  ==================  ==========================================  ==============

6. Start-up and stress
----------------------

Figure 1 shows the output from enable at the three corners, and figure 2 the
largest gate-source or gate-drain voltage of any pump or doubler device in
each clock cycle of the same runs. Both are drawn by
benches/plot_datasheet.py (make datasheet-plots) from the start-up runs of
CI-6.

.. figure:: startup_corners.png

   Figure 1. VOUT into 50 pF and 5 uA, EN at 6 us.

.. figure:: stress_time.png

   Figure 2. Peak gate oxide stress in each clock cycle, over VDD.

Before EN the largest gate voltage is the supply itself, across the parked
devices. The peak just after EN comes while the gate clocks come up over 16
to 24 cycles, and the late rise at slow is the bypass header taking over RAIL
from the regulator. In steady state with 50 pF and the divider, and with no
shunt elements on any node, every device stays within 1.070 VDD at fast
over the last 40 of 80 cycles (steady_stress, CI-14).

When EN falls with the clock running, the bypass opens, the soft start
ramps the pump clock rail down and the macro parks after about 35 cycles. A
sink in the soft start brings RAIL down with the chain, so the macro parks
with RAIL at 0.40 to 0.65 VDD even with the output unloaded, and the park
step stays small. From EN low through park every device stays within 1.084
VDD with 5 uA and within 1.065 VDD with 50 pF and the divider only
(park_reenable up to 14 us and disable_unloaded, CI-14). EN rising again 12
cycles into park with 5 uA and the output still charged gives at most 1.064
VDD from EN on (park_reenable, CI-9). EN rising again from park with only
50 pF and the divider on the output overstresses the pump.

Figure 3 gives the trip point referred to the output over 40 mismatch
samples at each corner (trip bench, CI-6).

.. figure:: trip_histogram.png

   Figure 3. Detector trip point over mismatch.

7. Test mode
------------

When EN rises with TM high, the test-mode logic counts CLK cycles until TRIP
is seen high, and latches the count and a pass flag. EN, TM and TRIP each
pass through a two-flop synchroniser, so the latency of EN and TRIP cancels
in the count. A trip at k cycles is a TRIP that rises between the k-th and
the (k+1)-th rising CLK edge after EN rises. The outputs are listed below.

=========  =====  ===========================================================
register   width  content
=========  =====  ===========================================================
COUNT      8      min(k, 255), final three CLK edges after the trip
PASS       1      1 when 1 <= k <= 240
=========  =====  ===========================================================

The special cases are handled as below.

==================================  ==========================================
case                                result
==================================  ==========================================
TRIP already high when EN rises     COUNT 0, PASS 0 (output still charged, or
                                    VREF missing)
TM low when EN rises                no count, COUNT and PASS stay 0
TM rising after EN                  no effect on the running count
no trip within 255 cycles           COUNT 255, PASS 0
EN falls                            COUNT and PASS clear at the third CLK edge
RST_N low                           COUNT and PASS clear at once; after
                                    release EN must be seen low before an EN
                                    rise arms a count
==================================  ==========================================

COUNT counts up while the count runs, so it must be read once PASS has had
three CLK edges to settle after TRIP. A TRIP that rises before the first CLK
edge after EN is seen together with EN and reads as already high (COUNT 0,
PASS 0). CLK must run and RST_N be released with EN low for at least three
CLK edges before EN rises, and TM must be stable from two edges before EN
rises until the count is latched. Otherwise tmode does not arm, and COUNT
and PASS read 0, a fail. The bench tb/tmode_tb.sv runs each of
these sequences around the real-number model of section 8, and
tb/tmode_reset_tb.sv checks that no output is unknown after reset.

8. Behavioural model
--------------------

The model (model/kanboost_model.sv) is a real-number SystemVerilog model of
pump and detector, used by the test-mode bench and fitted at each corner by
the model bench (model/model_bench.py). It updates at every CLK edge.

The soft start sets the pump clock amplitude, as a fraction of VDD, after n
clock cycles with EN high:

::

   a(n) = min(1, GAIN (1 - exp(-(n - NDELAY) / NSS)))

The pump is open while a VDD is at or below VSWITCH, because each output
switch has the other branch's pump node on its gate. Above it, VOUT moves
toward the Thevenin level of pump, divider and load with

::

   Voc(a) = VDD + a (VOC - VDD)
   G      = 1/ROUT + 1/RDIV
   V_inf  = (Voc(a)/ROUT - ILOAD) / G
   tau    = (CL + CPUMP) / G

and TRIP is high while VOUT x 0.6 V / VTRIP is above VREF. While EN is low
the cycle count falls by one each cycle, so the amplitude ramps down.

VOC and ROUT come from four extracted stages with bench clocks at 2.5 and
10 uA, CPUMP is four times one branch's pump capacitance as simulated,
NSS, GAIN and NDELAY come from the soft-start cell's RAIL sampled once a
cycle, and VTRIP and RDIV from the detector bench. The model's loaded
output at 5 uA is compared with the whole macro preset at 5 uA, a load not
used in the fit. The fitted parameters are listed below (the model bench in
CI-14).

=========================  ==========  ==========  ==========
parameter                  slow        tt          fast
=========================  ==========  ==========  ==========
VOC (V)                    5.376       5.957       6.553
ROUT (kOhm)                55.97       40.25       36.57
CPUMP (pF)                 43.33       48.13       52.93
NSS (cycles)               120.2       122.6       124.3
GAIN                       1.178       1.192       1.193
NDELAY (cycles)            0.06        0.05        -1.29
VTRIP (V)                  3.605       3.602       3.597
RDIV (MOhm)                7.98        6.00        3.93
model VOUT at 5 uA (V)     5.0611      5.7171      6.3113
macro VOUT at 5 uA (V)     5.0435      5.7175      6.3107
error (mV)                 17.7        0.4         0.6
model rise (us)            29.7        29.8        31.7
model trip (cycles)        127.5       100.0       85.5
=========================  ==========  ==========  ==========

VSWITCH is 0.54 V at every corner. It is not fitted from a block run but
was chosen against the start-up bench, whose rise (29.9, 30.3 and 34.3 us)
and trip (142.8, 107.2 and 84.7 cycles) the model meets within 8% and 11%.
The fitted ROUT at slow is held to at most 70 kOhm (model_rout row), and a
stage with both pump capacitors at half size gives 89.97 kOhm there
(make model-rout on a copy of 6b2bfc9 with the planted fault).

9. Layout
---------

The stage and the doubler are drawn by Magic Tcl scripts from the kit's
device generators and signed off on their own (signoff/stage.toml and
signoff/dbl.toml, DRC and LVS). Their sizes, as extracted in the sign-off
runs of CI-6 (stage) and on the working tree of 535f8cf with the keeper
pull-ups (dbl), are listed below.

======  ================  ============  ======================================
cell    size (um)         wiring (fF)   content
======  ================  ============  ======================================
stage   211.4 x 113       339.7         two 3 x 3 arrays of 29.8 um pump
                                        capacitor units, CH between them
dbl     259.2 x 152.9     778.6         two 4 x 3 arrays, phase A the mirror
                                        of phase B, devices in one row below
======  ================  ============  ======================================

.. figure:: stage_layout.png

   Figure 4. Pump stage layout.

.. figure:: dbl_layout.png

   Figure 5. Doubler layout.

The test-mode logic goes through the kit's stock OpenROAD flow
(flow/run_flow.py, make flow), timed on the routed design at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.
It holds 93 cells, 17 of them flip-flops, on a die of 100.9 x 100.9 um.

.. figure:: tmode_layout.png

   Figure 6. Routed test-mode logic (make flow-png).

10. Open items
--------------

The rows below are not met. Each stays in signoff/pending with its best
figure and the attempts made (doc/failures.rst).

=====================  ==============  ======================================
row (own)              limit           best figure
=====================  ==============  ======================================
forward_bias           at most 0.3 V   0.971 V slow, 0.882 V tt, 0.855 V fast
clock_pause_stress     at most 1.1     1.322 slow, 1.379 tt, 1.403 fast
                       VDD
=====================  ==============  ======================================

The forward bias figures come from the clean-clone run of b75631e and the
clock-pause figures from signoff sim on 0c7f9c5.
The forward bias comes in the first cycles after EN, while the inter-stage
nodes rest below VDD. The clock-pause peaks come from a restart
with the chain still charged, because each parked stage rests with one pump
node on its input and the other on its output.
