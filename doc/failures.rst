.. ---------------------------------------------------------------------------
.. failures.rst          design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each note gives the failing case, its cause and the fix that went into the
design, with the run that showed it.

1. Stage output floats while both pump nodes are high
-----------------------------------------------------

In the gap where CKA and CKB are both high, both output switches M5 are off
and the next stage's input switches are off too, so the inter-stage node has
no DC path. The rising B, GB and WB nodes couple about 0.145 V onto it, and
the gate-to-well voltage of M3 (gate on IN, well on OUT) reached 1.110 VDD at
typical, unloaded, in a four-stage bench of the stage alone with clocks from
PWL sources (schematic, tt). A 0.5 pF cap_cmim (CH) from OUT to IN in every
stage holds the node, and the same bench then peaks at 1.017 VDD.

2. Doubler node pushed below ground at the first edge after a rest
------------------------------------------------------------------

The first cut parked the phases with CKDA and CKDB high. Over a long rest
the doubler nodes CKP and CKPB and the auxiliary nodes leak down from their
driven levels (0.64 V and 0.48 V in the operating point of a ckdrv and dbl
bench at typical), and the first falling CKD edge then pushes them about
VDD lower, below ground. The precharge NMOS saw 1.97 VDD gate to drain and
the GP output PMOS 1.36 VDD gate to source (ckdrv and dbl bench, tt, schematic).
The phases now park with CKD low and PD high, sequenced so that CKD falls
before PD rises and PD falls before CKD rises, and the auxiliary doubler's
clocks are held low while parked (PDA and PDB both high). Every node of dbl
therefore only rises at the first edge after a rest.

3. Soft-start ramp too steep on a strong header
-----------------------------------------------

A gate ramp that moves a fixed fraction per cycle on a 60 um header changes
the CKA amplitude over only about 0.15 V of gate voltage, so the amplitude
went from 10% to 90% in about 5 cycles (header characterisation, tt,
schematic). The ramp now drives a small 8 um header, which spreads the
amplitude over about 60 cycles, and a 120 um bypass header closes once the
ramp is near VSS. The cost is about 58 cycles after EN before the amplitude
starts to rise.

4. Doubler capacitor too small for the gate-clock load
------------------------------------------------------

GP swings 2VDD, so its droop is about (2 C_GP + C_par)/C_D times VDD. The
planned 7.5 pF per side gives about 0.1 VDD by hand. Each side now has
15 pF, and the droop is 0.045 VDD at typical (ckdrv and dbl bench, tt,
schematic).

5. Resting output pulled negative by an ideal load
--------------------------------------------------

An ideal 5 uA source on VOUT pulled the resting output to -1.96 V before EN,
because the pump had not started and nothing else held the node (startup
trial, tt, schematic). The load is now a sink with the compliance of a real
current source, which fades out below about 0.2 V.

6. Steady-state presets lost with uic
-------------------------------------

With uic, each capacitor starts at the difference of its preset nodes, and
cap_cmim has an inner node between its series resistor and its plate that
no preset reaches. The stage nodes therefore came up far from their presets
(stage 4's A at 1.69 V instead of 4.58 V) and VOUT fell by 0.8 V before it
recovered (steady_loaded trial, tt, schematic). The steady benches now hold
the presets through the operating point instead. That operating point did
not converge at the slow corner until every node got 10 GOhm of leakage to
ground (rshunt).

7. Timestep too small on the logic nodes of ckdrv
-------------------------------------------------

Whole-macro runs stopped with timestep too small at input-buffer and latch
nodes of ckdrv, at varying times 5 to 8 ns after a clock edge. Trapezoidal
integration rang point to point on those nodes, damped (xmu 0.4) or not,
with the sparse and the KLU solver, and gear at the default reltol failed
too.
Gear at reltol 1e-4 with 1 fF on every node (cshunt) and up to 100
iterations a time point ran clean, at about three times the run time of gear
at the default reltol in these trials. A relaxed truncation tolerance (trtol 20) recovers 30%
of the time points.

8. Oxide stress in the first cycles after enable
------------------------------------------------

In a short run of the startup deck (tt, 2 us after EN, schematic) the peaks
were 1.28 VDD gate to source on stage 1's M1, 1.46 VDD gate to drain on the
doubler precharge NMOS, and a 0.94 V forward bias of M3's drain into its
well. At rest nothing holds the auxiliary doubler nodes, so they leak to
0 V, and the first CKD edge drives CKP 1.8 V above a precharge gate still at
0 V. The stage gates are swung by S from rest levels that M3 never
restored, and the inter-stage nodes rest near 0.4 V, below the GA nodes
that GP lifts. This is not fixed yet. The stress rows stay in
signoff/pending, with keepers for the rest levels, a smaller S and a soft
start tied to the output as the planned fixes. Notes 10 to 13 give the fixes that followed.

9. Start-up current limited by the output switch at slow
--------------------------------------------------------

The off output switch sees kp VDD + I/(2 f Cp). With the drawn kp of about
0.99 instead of the planned 0.97, a stage can carry only about 10 uA at the
slow corner before that reaches 1.1 VDD (four-stage stage bench with PWL
clocks: 1.054 VDD at 5 uA and 1.106 VDD at 10 uA, slow, schematic). A rise
within 40 us needs about 11 uA through the last stage and more through the
first, which also charges the pump capacitors downstream. This is not fixed
yet and is part of the soft-start work listed in signoff/pending. Note 10
gives the fix.

10. Open-loop header ramp moves with process
--------------------------------------------

The header of note 3 turns the cycle-counted ramp into a clock amplitude
through its own current, which spreads about 32 times between slow and fast.
At slow the amplitude crept up by 0.013 V a cycle and then jumped by 0.23 V
in two cycles as the bypass closed, and stage 2's M5 reached 1.56 VDD
(startup, slow, clean-clone run of f22a74f). The pump clock rail is now
regulated (softstart cell): a switched-capacitor target rises by a fixed
fraction of its distance to the final value every cycle, with a time constant
of about 94 cycles set by a capacitor ratio, and a current-mirror regulator
makes the rail follow it. The bypass header closes in steps once the target
is near its end.

11. Gate clocks ramped with the pump clocks starve the input switch
-------------------------------------------------------------------

With the doubler on the pump clock rail, the gate swing is about S times the
rail fraction, and the input switch needs a swing above 2 \|Vtp\|, about
1.04 V at slow. M1 stayed off for most of the ramp, the inter-stage nodes
swung by 1 V a cycle, stage 3's M3 reached 1.164 VDD and a p+ junction was
forward-biased by 0.91 V (four stages with the real doubler and an ideal
exponential rail, slow, study bench outside the project). The doubler now runs
from its own rail RAILD, which comes up within about 20 cycles of enable,
while the pump clock amplitude is still below 0.25 VDD. The gate clocks then
swing fully for the rest of the ramp, which is safe because C1 now limits S to
at most 1.05 VDD at cap wcs (S of 1.03 to 1.04 VDD at every corner, four-stage
block bench).

12. Auxiliary doubler stalls on a low rail
------------------------------------------

With the whole doubler on a reduced rail, its refill and precharge NMOS need
the auxiliary swing to exceed their threshold with the rail as source-bulk
bias. At slow this failed with RAILD near 0.85 VDD: CKP's low level sat at
0.2 to 0.4 V instead of RAILD, and the precharge NMOS saw 1.227 VDD gate to
drain (study bench, slow). The auxiliary doubler is now clocked at full VDD
from PDA and PDB, gated low while parked, so its swing is VDD at any RAILD.
PD is high only while its CKD is low, with the phase gaps, so no precharge
device conducts while its doubler node is high.

13. Shared keeper node tied the doubler nodes together
------------------------------------------------------

A first cut of the parked keepers shared one cascode source node among CKP,
CKPB and both auxiliary nodes. While those nodes sat below VDD - Vt the
cascodes conducted and joined them, an auxiliary node was pulled below ground
by 0.57 V and a keeper cascode saw 1.55 VDD (study bench, tt). Each node now
has its own two-device keeper.

14. Timestep too small on slow delay-chain edges
------------------------------------------------

A leaner clock driver with single L = 3 um inverters as delay taps stopped
with timestep too small every 40 to 170 cycles, always while a tap output
was in mid-transition (study runs at all three corners, with and without the
KLU solver and a 10 uV node tolerance). The taps are now two inverters of
L = 1.5 um each, as in the first design, with a minimum-length inverter to
square the edge (L = 2 um taps stopped the same way). Note 18 gives what
remained.

15. Doubler clock fell too soon after the pump clock
----------------------------------------------------

In the leaner clock driver, CKD was taken from the squared, inverted second
tap through one more gate than before, and the gap from CKA falling to CKDA
falling shrank to 0.27 ns at tt, 0.19 ns at slow and -0.13 ns with ss
transistors against wcs capacitors (phases bench, no mismatch). That gap is
the window in which M3 restores GA before GP falls. CKD is now taken before
the tap's squaring inverter through a NOR and one taper stage, as in the
first design, and the second tap is twice as long as the others (four
L = 1.5 um inverters), so CKD falls 3.0 to 3.4 ns after CK while every other
gap stays at least 1.6 ns at every corner and crossing (phases bench).

16. Pump clock line floating on a low rail
------------------------------------------

With RAIL below \|Vtp\| the PMOS pull-up of a pump clock driver cannot turn
on, so a line in its high state floated. On enable the lines were kicked to
0.32 V by the driver's own gate edge and later to 0.22 V with RAIL at
0.015 V (en_before_clk bench, tt). An NMOS beside each pull-up PMOS, driven
from the complement of its gate, now holds the line on RAIL at any level.

17. Keeper release on a rail detector oscillated
------------------------------------------------

Holding the doubler keepers until RAILD passed about 0.4 V made a loop:
the released doubler loaded RAILD below the detector's threshold, which
engaged the keepers again. RAILD hovered at 0.40 to 0.46 V, every falling
auxiliary clock pushed a held node about VDD below ground (a keeper cascode
saw 1.7 VDD, clock_pause bench, tt) and the start-up run stopped with
timestep too small (startup bench, tt and fast). The keepers and auxiliary
clocks are released at unpark again, and the CKD drivers got an NMOS half in
their pull-up, which removes the floating CKD edge that the detector was
meant to cover.

18. Timestep too small remains, now and then
--------------------------------------------

After the delay taps went back to L = 1.5 um inverters, whole-macro runs
still stopped with timestep too small about once in 50 to 200 cycles, at a
different time with every change of setting, and each time ngspice named a
bench input node (clk, en or vref) while a delay-chain output was in
mid-transition (startup at fast stopped at 48.9 us, clock_pause at tt at
5.0 us). No solver or tolerance setting removed it in these runs, and the
cause was not found. The macro benches therefore run through
benches/spicerun.py, which runs with a 7 ns maximum time step and repeats a
stopped run at 5 ns and then 3 ns. That changes only the step
sequence, not a tolerance. Every bench prints its number of attempts, and a
run that stops on all three fails. The root cause is listed in
signoff/pending (timestep).

19. Runner limit cut the restart run short
------------------------------------------

The first version of benches/spicerun.py stopped ngspice after one hour of
its own. In the clean-clone run of e61b3bb the restart run at tt reached
120.9 of 126 us in that hour under the load of eight parallel runs and was
stopped, so the restart rows had no value. The runner now leaves the limit to
the bench's minutes in the sign-off configuration (100 for restart). The
same run's startup at fast stopped with timestep too small at 48.9 us with a
10 ns maximum step, the same point as in an earlier run, so the first attempt
now uses 7 ns.

20. Block decks ran at their own temperature
--------------------------------------------

softstart_stability, softstart_ramp and stage_block carried a ``.temp 27``
card of their own, which overrode the corner's temperature. The landing run
of cdc9449 refused softstart_phase_margin at slow because its run was at
27 C, not 0 C. The cards are gone, so each corner runs at its own
temperature. The phase margin at slow is 76.3 deg at 0 C (single-corner
``signoff sim`` run of ef804ea), against 75.5 deg at 27 C before.

21. A looser relative tolerance moved the stress figures
--------------------------------------------------------

The landing run of cdc9449 took 93 minutes, of which the restart bench took
about an hour per corner (467,771 time points for 504 cycles at slow, 3.9
iterations a point). To shorten it, the clock_pause bench at tt was run with
reltol 1e-3 and 3e-4 in place of 1e-4, otherwise unchanged. At 1e-3 the run
took 2.4 minutes instead of 6.3, but the peak gate-drain ratio moved from
1.2512 to 1.7346, far beyond the 5 mV allowed for a relaxed setting. At 3e-4
every attempt stopped with timestep too small. The tolerance stays at 1e-4,
and the CI time stays listed in signoff/pending (ci_time).

22. Doubler precharge gate lagged a fast RAILD ramp
---------------------------------------------------

The landing run of cdc9449 gave stress_gate_drain 1.1195 VDD at fast, on
the precharge NMOS MPREA of dbl at 8.14 us, in the ninth cycle after EN
(startup, schematic, single-corner ``signoff sim`` at fast, worst device
printed by the run; the restart row showed the same 1.1196). At fast the
RAILD header gate, stepped by 1/22 of VDD a cycle, brought RAILD from 0.04 V
to 1.25 V in five cycles, up to 0.35 V a cycle. The auxiliary node aux_a is
set to RAILD only while aux_b is high, in the PDB pulse, so after PDA fell
it sat about 0.24 V below the RAILD of that cycle, and CKP then rose to
2 RAILD against it. CHG went from 20 x 20 um to 28.3 x 28.3 um, so each
step is 1/40 of VDD and RAILD comes up in about 16 cycles at fast and 24 at
tt. Over the first 7 us after EN the peak of CKP less aux_a (either phase)
fell to 1.026 VDD at fast and 0.993 VDD at tt (the startup deck cut at
13 us, run by hand on the cells of this change).

23. Gate wiring of the drawn stage at the slow corner
-----------------------------------------------------

The first layout of the stage carried 14 fF of wiring on GA, against the
4 fF that the schematic estimated, and the four extracted stages in a chain
(stage_chain) collapsed at slow to 3.6 V and still falling, because the
gate swing S is divided by GA's load against C1. The gate routing was
shortened to 8.2 fF (GA) and 8.5 fF (GB), about 3 fF of which is the kit
generator's own gate bars and guard ring. With GA's extracted capacitance
scaled by hand, the chain held 5.12 V at about 7 fF, 4.88 V at about
10 fF and kept falling at about 12 fF, so the margin at slow is thin and
any later change of the GA route must be rerun at slow.

24. Track coupling in the first dbl layout
------------------------------------------

The first dbl layout ran its nets on long parallel tracks across the whole
260 um row. In the clean-clone run of 41191b5, which simulated the extracted
dbl for the first time, the start-up gave 1.134 VDD at slow and 1.112 VDD at
tt on the gate of X28 (MPAXAB) and 1.126 VDD at slow on X39 (MNPKI), both
on parked_b at the moment of unpark (6.003 us). parked_b, driven by a
0.5 um NMOS and a 1 um PMOS, coupled 10.7 fF to aux_b and 7.8 fF to PDA and
was kicked about 0.14 V below VSS; aux_a and aux_b also coupled 11 fF to
each other. The layout was redrawn with phase A the mirror image of phase
B, so the nets that cross between the phases stay short, and with VSS
shield tracks between signal tracks. parked and parked_b now couple at most
0.5 fF to any switching net, aux_a and aux_b at most 1.7 fF, and the cell
grew from 124.5 to 142.1 um in height (sign-off of signoff/dbl.toml and the
extracted netlist's coupling capacitors).

25. Loaded steady state at slow had not settled in 120 cycles
-------------------------------------------------------------

With the drawn stages, the steady_loaded bench at slow printed a drift of
9.2 mV between its last two 20-cycle windows (clean-clone run of 41191b5),
so loaded_output had no value there. A 200-cycle run of the same deck by
hand showed VOUT dropping from its preset to 4.87 V in the first 20 cycles
and then recovering to 5.047 V, with window-to-window drifts of 9.2, 4.7,
2.4, 1.2 and 0.6 mV from 120 cycles on. The bench now runs 160 cycles and
reads its last two windows from 120 cycles.

26. Gate clock kicked above the doubler node on the pump edge
-------------------------------------------------------------

In the clean-clone run of d9b4333, the first with the redrawn dbl, the
start-up at fast gave stress_gate_source 1.1072 VDD on X23 of the extracted
dbl (MOBP) at 63.51 us, and 1.0858 VDD at tt on the same device. When CKB
rises, every stage's B node lifts GB by about 0.95 V, and the four C1
capacitors couple that into GPB, which is already high. GPB rose to
2.760 V, 0.14 V above CKPB (2.619 V), before MOBP pulled it back within
about 0.2 ns. MOBP's gate sits on RAILD (1.30 V), so its gate to GPB reached
1.46 V, and the cascode MOBC (gate on VDD) saw 1.091 VDD. The same kick was
there on the schematic, which carried 20 fF of estimated wiring on GPB
inside dbl where the drawn GPB has 8.3 fF: MOBP's gate to GPB reached
1.089 VDD at fast (startup, single-corner run of cdc9449's cells). A
fixed load on GP, a stronger MOAP and MOBP, or a clamp of GP to its doubler
node were the candidates. Note 29 gives the fix.

27. The longer loaded steady bench ran out of minutes at fast
-------------------------------------------------------------

In the same run, steady_loaded at fast stopped with timestep too small at
37.6 of 40 us after 23 minutes under the load of eight runs, and its second
attempt was stopped by the bench's 30-minute limit at 10.5 us, so
loaded_output had no value at fast. The bench now has 90 minutes, which
holds a repeat at the smaller step.

28. Clock-pause stress script looked for a gate swing that was not there
------------------------------------------------------------------------

The clock_pause bench restarts the macro from park 5.6 us before its end.
With RAILD now coming up in 16 to 24 cycles, the gate clocks were not yet
at full swing in its last 20 cycles, and its post script, which also
measured the gate swing S of every stage there, stopped with "no falling
edge of GP in the window" at tt and slow (clean-clone run of d9b4333), so
the clock_pause rows had no value there. S is a start-up figure and no
clock_pause row reads it, so the post script now takes --stress-only for
that bench. Run again on the raw files of that run, it gives the stress
figures listed in signoff/pending.

29. Gate clock kick fixed by a wider output PMOS
-----------------------------------------------

The kick of note 26 was reproduced in 24 cycles of the preset macro at fast
(the steady_loaded deck cut at 6 us, extracted stage and dbl): the peak of
GPB over RAILD was 1.461 V, of which about 0.13 V came from GPB rising above
CKPB on the CKB edge and about 0.05 V from RAILD drooping on the CKPB edge.
With MOAP and MOBP widened in the extracted netlist the peak fell to 1.406 V
at 12 um and 1.385 V at 18 um. Both are now 12 um in the schematic and the
layout. With the redrawn dbl (38395 um2, 636.9 fF of wiring,
dbl_gate_swing 1.984 at fast) the start-up at fast gave stress_gate_source
1.0653, stress_gate_drain 1.0527 and stress_gate_well 1.0523 VDD
(signoff sim of the startup bench at fast, 37 minutes), against 1.1072 before.
The phase gaps at fast were 1.526 to 1.639 ns over 10 samples (phases,
schematic dbl), the same as before to 0.01 ns.

30. Pump clock rail stayed up after EN fell
-------------------------------------------

In the restart bench the pump clock rail was still at 0.93 to 0.94 of VDD
when EN rose again 3.5 us after it fell (clean-clone run of d9b4333), so
the re-enable did not start from clocks about halfway down. The pass PMOS
of the rail regulator can only source, and with the output up the pump
draws little charge from RAIL, so RAIL fell by about 0.01 VDD per
microsecond while the target fell with its 16-cycle time constant.

An NMOS sink that copied the amplifier's target branch while UP was low
was tried. In the preset macro at fast with EN falling at 1 us (hand runs,
8 us), RAIL 3.5 us after EN fell was 1.161 V with no sink, 0.965 V with a
copy of 8 and 0.583 V (0.44 VDD) with a copy of 32. The new disable_park
bench then showed the cost. With the sink, the pump clocks fell faster than
the loaded chain could follow: N1 dropped from 2.47 V to 1.45 V while N2
stayed at 3.77 V, and in park stage 2's devices with their gate on IN saw
1.747 VDD, gate to well 1.758 VDD (disable_park, signoff sim at fast on
142aca6). Without the sink the same run peaked at 1.0705 VDD on stage 1 and
parked after 34.6 cycles. The sink was withdrawn. A rail that follows the
target down needs the chain to be unloaded or discharged in step with it,
so the restart depth stays open (restart_depth in signoff/pending).

31. Loaded steady run at fast stopped in every attempt
------------------------------------------------------

A signoff sim of steady_loaded at fast on the cells of 22292b2 stopped with
timestep too small in all three attempts: at 37.6 us with a 7 ns maximum
step (as in the clean-clone run of d9b4333), at 16.9 us with 5 ns and at
2.63 us with 3 ns, so loaded_output had no value at fast. The node named
was EN twice and VREF once. Rerun from the same cells to 4 us with a 3 ns
step, the stop at 2.63 us went away with any one of 100 fF on EN, 1 Ohm
sources on EN and VREF, trtol 7, gmin 1e-11, vntol 1e-6 or the sparse
solver in place of KLU, and stayed with maxord 2. With 1 Ohm sources and a
5 ns step the run stopped at 2.64 us on VREF instead, so the named node is
not the cause, and where a run stops follows its step sequence. The cause
is still not found (the timestep item in signoff/pending). The bench now
stops every 20 cycles from cycle 80 and ends once the last two 20-cycle
means of VOUT agree within 5 mV, so at tt and fast it runs fewer cycles
than the 160 that slow needs, and each attempt is shorter.

The same stops reach the restart bench, whose run takes about 70 minutes
at each corner. Its first attempt at fast stopped at 57.3 us after about
25 minutes (signoff sim on 142aca6), and a repeat from the start would
have run past both the bench's 100 minutes and CI's hard limit. The restart
bench now starts its second attempt, with the smaller step, beside the
first. The first attempt's result is kept whenever it ends cleanly, so the
figures do not depend on which run finishes first.

32. Forward bias in the first cycles after enable
-------------------------------------------------

The startup bench gives a 0.971 V forward bias of stage 1's A and GA into
their well on N1 at slow (14.5 us, extracted stage and dbl, clean-clone run of
b75631e). At rest N1 is 0.37 V while A sits at VDD through M1, and each pump
edge then lifts A by the clock amplitude while N1 cannot follow. A study deck
outside the project reproduced it: four schematic stages at slow with the
macro's RAIL and RAILD profiles as behavioural clock amplitudes through 20 Ohm
per stage, 50 pF, the 5 uA sink and 3.6 MOhm, run 60 cycles past EN, gave
0.923 V on stage 1's M3A at 13.9 us. Three stage changes were tried there,
each also run in a copy of the stage_chain bench at slow (baseline
vout_min_v 5.151 V, steady oxide 1.054 VDD).

The first was a rest keeper, a 1 um diode-connected PMOS from IN to OUT with
its well on OUT. In the 4 us of rest it lifted N1 only to 0.62 V, because
stage 2's M1 ties N1 to about 24 pF of pump capacitance, and the peak fell to
0.844 V. The second added 40 um diode-connected PMOS from A and B to OUT, with
gate and well on OUT, and clamps from GA and GB to OUT. The peak fell to
0.569 V, but the clamps saw 1.577 VDD in steady state, because GA swings
about 0.68 V below IN. The third widened the A and B diodes to 400 um and
reached 0.529 V (0.455 V on stages 1 to 3), with 1.173 VDD on stage 1's M3A
gate to well from the coupling of the wide gates into N1.

The limit is not reached because the pump must move charge while its clock
amplitude is below the output switch's threshold. M5's gate drive equals the
amplitude, and at slow it passes 31 nA at 0.3 V, 0.59 uA at 0.4 V and 6.7 uA
at 0.5 V (dc runs, ss, 0 C, 0.3 V across). Once VOUT passes 0.2 V the sink
takes its 5 uA, which with the 50 pF charge needs about 10 uA through every
stage, so until RAIL passes about 0.5 V the charge goes through a junction or
a new device. A diode-connected PMOS passes 77 nA per 10 um at 0.3 V, so
holding 0.3 V would take millimetres of diode per branch, with microamps of
leakage at fast. The row stays unmet with its best figure, 0.971 V at slow on
the drawn design (forward_bias in signoff/pending). A and B diodes of a few
tens of um without the GA and GB clamps can be expected to give about 0.45 to
0.57 V, which is inferred from the second and third runs and was not run,
neither in the study deck nor on the macro.

33. Re-enable from park with the chain still charged
----------------------------------------------------

The new park_reenable bench parks the loaded macro through EN low and ZERO
and raises EN again at 14 us, 12 to 13 cycles into park, with VOUT still at
4.27 V (tt). The soft start then begins again from zero amplitude, and RAILD
reaches full swing within about 20 cycles, while RAIL is only 0.25 V. At tt
N1 falls from 1.91 V to 1.45 V as GP comes up (18.5 to 20.5 us), and at
23.5 us N2 jumps from 2.73 V to 3.03 V while N3 falls from 3.48 V to 3.20 V.
Stage 2's M5B then sees 1.205 VDD gate to drain (park_reenable, extracted
stage and dbl, tt; 1.203 VDD at fast, 1.080 VDD at slow, where the peak is at
EN low). The parked stage has A on IN and B on OUT. Once the gate clocks
swing fully, each input switch turns on in its low phase while the output
switch of the same branch, whose gate is the other pump node at only IN plus
the small amplitude, is still on because OUT stands about 0.87 V above IN.
Charge then flows back from each output to its input, unevenly along the
chain. The clock_pause peak at fast (stage 2, 20.9 us, 18 cycles after the
clock returns, clean-clone run of b75631e) has the same shape: N1 falls from
2.05 V to 1.53 V as RAILD comes up while N2 stays near 3.2 V.

This is not fixed. A fix needs the gate clocks held back, or their swing
scaled, while the pump amplitude is below the chain's stage step less
|Vtp|, without losing the early full gate swing that a start from rest needs
(note 11), or a soft start that resumes at an amplitude set by the output.
The rows are listed in signoff/pending.

34. Pump chain stepped down at a clock-loss park
------------------------------------------------

In the clock_pause bench at slow the peak was 1.322 VDD on stage 4's M3A and
Mb2A (gate on IN, drain on A) at 7.150 us, 0.23 us after PARK rose at
6.917 us (signoff sim on 0c7f9c5). CLK had stopped low, so CKA and GPA were
high and CKB and GPB low. At the park, the 4 um rail NMOS pulled RAIL from
1.08 V to 0.1 V in about 40 ns, and both pump clocks, released to their
parked high state, fell with it. CKA fell by 1.08 V while B was still low,
so every output switch M5A stayed on and each inter-stage node followed its
A node down, while VOUT, on 50 pF, fell by only 0.2 V. N3 went from 3.918 V
to 3.218 V and stage 4's A was held at VOUT (4.646 V) through M5A, 1.428 V
above N3.

Two changes were tried. Parking both pump clocks high after a normal
half-cycle end, with a 27 uA sink on RAIL, removed the step, but both pump
nodes of stage 4 then floated while N3 followed VOUT down through the CH
capacitors, and stage 4's B reached 1.46 VDD above N3 after the clock
returned (hand run of the clock_pause deck, slow). The second left the
phases where a lost clock stopped them, so the low pump clock stayed low,
and with EN high let only a 12 uA sink discharge RAIL. From the park to the
end of the pause no device then exceeded 1.031 VDD at any corner (signoff
sim of the 22 us clock_pause deck). A fresh review of that change
(doc/design_review.rst, section 9) showed that it strands the B nodes at
their OUT level, and runs of the clock_pause deck extended to 56 cycles after the
clock returns bore it out: 1.350, 1.375 and 1.409 VDD at slow, tt and fast
on the restart, against the figures of the unchanged design in
signoff/pending. With the output unloaded the same pause gave 1.676 VDD at
tt against 1.470 VDD unchanged, and EN falling 4 cycles before the clock
stops gave 1.223 VDD against 1.204 VDD (hand runs of variants of the deck,
tt, extracted stage and dbl). The change was withdrawn.

The clock_pause deck now runs 56 cycles after the clock returns, because
the restart from a charged chain (note 33) peaks after the 22 us at which
it used to end. The unloaded pause and the clock lost before ZERO have no
bench in CI and are listed in signoff/pending (clock_loss_cases).

35. Soft start resumed from the output's level shorted the chain
----------------------------------------------------------------

The first attempt at the re-enable rows (note 33) let the ramp capacitor Cr
follow the divider tap less one NMOS Vgs while parked, through a 1 um x 1 um
follower from VDD and a long-L sink, so that a re-enable resumes at a pump
amplitude near the chain's own instead of zero. In park_reenable at tt the
tap was at 0.710 V and Cr at 0.148 V when EN rose, and RAIL came up to
0.58 V within a cycle. It made every figure worse: 1.984, 1.894 and 1.952
VDD gate to source at tt, fast and slow (signoff sim of park_reenable, study
clone of a781842 with the follower, extracted stage and dbl), and 2.765 and
2.133 VDD in clock_pause at tt and fast. At tt and fast each of these peaks
is on stage 1's output switch M5B; the device of the slow peak was not read.

The runs showed the cause, which also lies under note 33. Both gate clocks
are parked low, and the branch whose pump node was low at the park keeps
its gate node there: stage 1's GA rested at 0.39 V with A on IN at 1.2 V
through the whole park (10.85 to 14 us, tt). Its restore device M3A pulls GA
up only once A rises above IN by |Vtp|, which the input switch M1A, held on
by that low GA, prevents. So until the gate clock swing, which comes up over
16 to 24 cycles with RAILD, lifts GA above A, each input switch conducts in
both phases; the pump clocks then move charge back along the chain (at tt N1
rose from 1.67 V to 2.57 V while N2 fell to 2.58 V, 14 to 18.5 us), and the
gate swing arriving on those equalised nodes gives the peak. The sooner the
pump amplitude comes up, the more charge moves, which is why the preset is
worse than the unchanged ramp from zero.

The change was not kept. A fix needs the gate nodes held off while parked,
that is, gate clocks that park at a level above their low one, so that
every switch is open through the park and through the first cycles after
it, or a gate swing that comes up with the pump amplitude without a step.
The doubler parks CKP and CKPB at VSS, so neither is a change to the soft
start alone. reenable_gate_source, _drain and _well, clock_pause_stress and
rest_state stay in signoff/pending.

36. Doubler rail kept and an unpark count: the first edge after a park
----------------------------------------------------------------------

Three further attempts at the re-enable rows followed note 35, each a
signoff sim of park_reenable (and of clock_pause at tt) in a study clone of
a781842, extracted stage and dbl. None was kept.

The second attempt kept RAILD at VDD through park, with the follower of note
35, so the gate clocks swing fully from the first cycle. The stages then
stayed within 1.074, 1.071 and 1.117 VDD at tt, fast and slow, but the
doubler's precharge NMOS MPREA and MPREB reached 1.281, 1.285 and 1.286 VDD
gate to source in the first cycle after EN: the auxiliary node aux_a, held
at VSS while parked, was at 0.16 V when CKDA lifted CKP from 0.49 V to
1.68 V (tt, 14.14 us). clock_pause at tt gave 2.097 VDD on stage 2's M5,
because the follower preset Cr at or above its final level, so RAIL was at
VDD within 0.1 us of the clock's return while GPB reached only 0.37 V.

The third added an unpark count to ckdrv: after a park, PD runs alone while
CKD and the soft start stay parked, until a node that loses half its charge
to a small switched capacitor on each PDA pulse falls below a weak-P
inverter's threshold, so the doubler precharges on RAILD first. The
follower's preset was still too high at fast, where Cr reached 0.41 V and
RAIL 1.31 V, and stage 4's M5 saw 1.420 VDD at the first pump edge
(14.64 us); slow gave 1.195 VDD on stage 2's M5 (14.39 us). The tt run was
removed before it ended. The startup deck at slow on these cells gave
1.175 VDD on MPREA at 6.40 us.

The fourth set the resumed level by a capacitor ratio: one of the four
units of Cr samples the divider tap while parked and joins the other three
on leaving park, so the target resumes at TAP/4. With the count of the
third attempt it gave 1.128 VDD at tt and 1.174 VDD at slow, both on MPREA
at the end of the count (14.27 and 14.40 us): the count ended as the second
PDA pulse began, after one full PD cycle, and CKP had reached only 0.97 V
when CKDA first rose (slow). The fast run of this step was not completed.
With a 2 to 1 capacitor ratio in the count, so that it runs three PDA
pulses, every device stayed within 1.091 VDD at slow (MPREA at 14.27 us),
but fast gave 1.210 VDD on stage 2's M5A at the first pump edge after the
count (14.89 us, RAIL 0.72 V), clock_pause at tt gave 1.456 VDD on the same
device, and park_reenable and disable_park at tt stopped with timestep too
small at 10.80 us, at the park entry, in two attempts each.

The fourth attempt showed why no resumed amplitude serves. Parked, each
stage rests with one pump node on IN and the other on OUT (at stage 2, fast,
B on N1 at 1.84 V and A on N2 at 2.82 V). The first rise of the pump clock
of the node resting on OUT lifts that node by the amplitude a while the
other node falls back to IN, so that branch's output switch sees the stage
step plus a, where running it sees about a. That needs
a at most 1.1 VDD less the step, 0.48 V at fast with a 0.97 V step, while a
start without the backflow of note 33 needs a above the step less |Vtp|,
about 0.6 V there (an estimate, with |Vtp| taken as about 0.35 V at fast). A fix must leave both pump nodes of a stage at one level
while parked, or make the first edge after a park lower the node that rests
on OUT. reenable_gate_source, _drain and _well, clock_pause_stress and
rest_state stay in signoff/pending.

37. Test-mode count one short, and re-armed by a reset release
--------------------------------------------------------------

The first cut of tmode cleared the count at arming and added one on every
later edge, so a trip between the k-th and (k+1)-th CLK edge after EN
latched k - 1, and a trip at 241 cycles passed. Its EN synchroniser also
reset low, so a reset released with EN still high looked like an EN rise
and armed a new count on a half-charged output (COUNT 46, PASS 1 in the
reset-mid-count case). The self-checking bench failed 14 of its 20 cases on
it (tb/run_logic.py). The count now starts at 1 at arming, and the EN
synchroniser and its edge flop reset as if EN were high, so only an EN rise
seen after reset arms a count. The bench then gave no failures.

38. Test mode latched nothing beside the macro
----------------------------------------------

The first co-simulation of tmode in ngspice (d_cosim with Icarus) kept
COUNT and PASS at 0 through a trip 76 cycles after EN, where Icarus alone
latched the count. The input bridges had a band between 0.4 and 0.8 V in
which they give an unknown level, so every CLK edge reached the logic as two
rising edges (0 to X and X to 1) and the EN edge as an unknown, which left
the arming flop unknown and the count never armed (hand deck of tmode with
bench sources). The bridges of the start-up bench now switch at VDD/2 with
no unknown band.

39. Model output rose from the supply at zero pump amplitude
------------------------------------------------------------

The first model let the chain conduct from zero pump amplitude, so VOUT
started from about VDD at EN and its 10 to 90% rise took 42 to 44 us, over
the 40 us limit, where the transistors rise in 29.9 to 34.3 us (start-up
bench, CI-6). The transistor start-up holds VOUT at 0 V until RAIL reaches
about 0.3 VDD, because each output switch has the other branch's pump node
on its gate and stays off until the pump clock amplitude passes its
threshold. The model now keeps the chain open while the amplitude is at or
below VSWITCH = 0.54 V, and its rise and trip cycle then fall within 8% and
11% of the transistors' at every corner (signoff sim of the model bench,
6ddb959 and 6b2bfc9). VSWITCH is one value chosen against the start-up
bench, not fitted from a block run at each corner, and is listed in
signoff/pending (model_switch_threshold).

40. Unloaded disable parked under a charged chain
-------------------------------------------------

The disable_unloaded bench runs EN low from steady state with the clock
running and only 50 pF and the divider on VOUT. On the cells of 98e1d2e the
macro parked after 35.2 cycles at tt with RAIL still at 0.87 VDD and VOUT at
5.44 V. At the park RAIL and the high pump clock fell by about 1 V within
40 ns, each inter-stage node followed its pump nodes down by about 0.52 V
while VOUT on 50 pF fell by 0.2 V, and stage 4 was left with 1.37 V from IN
to OUT. Stage 4's M3B saw 1.143 VDD gate to source and stage 1's M3A
1.169 VDD gate to well at tt, and the peaks were 1.263 VDD at slow and
1.120 VDD (gate to well 1.168) at fast, all within 0.1 us of PARK (signoff
sim of disable_unloaded at each corner on 5b6f40d). With 5 uA the load pulls
RAIL down with the chain before the park, so disable_park passed (1.0796,
1.0745 and 1.0705 VDD). The pass PMOS of the rail regulator can only source,
and an unloaded chain draws no charge from RAIL on the way down but returns
charge into it once the amplitude falls below the stage step.

An NMOS sink on RAIL that copies the amplifier's target branch while UP is
low was tried at 8, 16 and 32 times the branch, and at 20 and 24 times at
fast, each added to the soft start's netlist in hand runs of the preset
disable decks (extracted stage and dbl). With 8 times the branch the parks
came at 0.59 to 0.75 VDD of RAIL and every device stayed within 1.087 VDD
unloaded and 1.081 VDD with 5 uA, the thin case being the park step at slow.
With 32 times RAIL reached 0.32 and 0.41 VDD at the park at tt and slow, but
at fast it fell from 1.32 V to 0.79 V in 12 cycles while the stage steps
were still about 1.08 V. Stage 1 then discharged into VDD (N1 fell from
2.41 V to 1.83 V within 1 us) while N2 rose from 3.51 V to 4.13 V, because
stage 2's pump nodes stood more than \|Vtp\| above the falling N1, so its M3
held GA and GB on them and its input switches stayed off. Stage 2's M3A
reached 2.013 VDD gate to source in park. The same 32-times sink with 5 uA
stayed within 1.065 VDD at fast, so on the present cells it is the unloaded
chain, not the loaded one of note 30, that limits how fast RAIL may fall.
With 16 times, and also with 20 and 24 times at fast, no stage locked.

The sink of 16 times (MNSK) was kept. With RAIL at 0.8 V and the target well
below it, it draws 28, 49 and 86 uA at slow, tt and fast (operating point of
the soft-start cell alone), so at fast the 24-times sink that still passed
drew about 129 uA and the 32-times sink that locked about 172 uA. The sink
has no park switch, because the amplifier's tail is off while parked.
Signoff sim of each disable bench on the kept cells (681d906) gave the
figures below (extracted stage and dbl). Every peak now comes within 0.15 us
of EN falling, except a gate-drain peak of 1.034 VDD at the park at fast.

========================  ==========  ==========  ==========
figure                    slow        tt          fast
========================  ==========  ==========  ==========
unloaded peak (VDD)       1.0453      1.0501      1.0650
RAIL at park (VDD)        0.648       0.584       0.401
cycles to park, unloaded  35.8        35.2        34.6
loaded peak (VDD)         1.0840      1.0725      1.0668
========================  ==========  ==========  ==========

The re-enable from park moved with the sink, because the parked rest state
depends on the charge left in each stage. park_reenable gave 1.0840, 1.2113
and 1.0668 VDD at slow, tt and fast (signoff sim, 681d906), against 1.080,
1.205 and 1.203 before. With a park switch added to the sink, the same bench
at tt stopped with timestep too small at the park at a 7 ns step and gave
1.0725 VDD at 5 ns, with N2 resting 0.4 V lower. The re-enable figure
follows the parked rest state (note 36), so that form is no fix of the
re-enable rows, which stay in signoff/pending.

41. Restart bench at fast ran out of its minutes
------------------------------------------------

On the cells of 681d906 the restart bench at fast stopped with timestep too
small in both paired attempts, at 74.26 us with a 7 ns maximum step and at
42.88 us with 5 ns, and the 3 ns attempt that followed had reached 73.4 of
126 us when the bench's 100 minutes ran out (signoff sim, cells of
681d906). The restart rows had no value at fast. In hand runs of the
same deck at fast a 6 ns step stopped at 72.26 us, and a 4 ns step ran
through in 88 minutes with 498,818 time points, against 485,015 for the
7 ns run at tt, so the step cap hardly sets the run time. Each stop came 5
to 11 ns after a CLK edge with a delay-chain output in mid-transition, as in
note 18. The paired attempt now uses 4 ns and runs at normal priority, as it
did in CI-7, instead of 5 ns at the lowest priority, which had never been
timed in a whole run. The 4 ns step was chosen from these runs, so any later
change of the cells can move every stop again (timestep in signoff/pending).

42. CI ran past its hard limit
------------------------------

The clean-clone CI of 3bfab0a was stopped at its 120 minutes in the sign-off
of signoff/kanboost.toml, after stage and dbl had passed. On the cells of
681d906 the whole restart run at fast stops at 74.26 us with a 7 ns step
(note 41), so its figures rested on the paired 4 ns attempt, which took 88
minutes alone in a hand run, ran at normal priority beside every other run,
and started with the restart runs at slow and fast about 13 minutes in. The
new disable_unloaded bench added three runs of about 9 minutes.

The part of the whole run after EN fell never set a restart figure. From
74 us to the end its peaks were 1.0510, 1.0235 and 1.0514 VDD (gate-source,
gate-drain, gate-well) at tt and 1.0324, 1.0310 and 1.0501 VDD at slow,
against 1.0514, 1.0511 and 1.0557 and 1.0639, 1.0626 and 1.0588 over the
whole run, whose peaks came at EN (a doubler keeper at 6.0 us) and in the
settled state just before EN fell (benches/stress.py over the raw files of
the signoff sim runs on 681d906).

The restart bench is now two runs side by side. restart_enable.sp runs the
unloaded macro from rest to 68 us after EN, the same step sequence as the
first 74 us of the whole run, where the 7 ns attempt ran through at every
corner. restart_reenable.sp disables the preset unloaded macro after 8
cycles, re-enables it 14 cycles later and runs 82 cycles on. The enable
run's paired attempt is back at the lowest priority, so it takes only idle
cores. Signoff sim of the restart bench at each corner on dd73b30 ran every
deck through at its first attempt and gave the same figures as the whole
run at slow and tt, and 1.0654, 1.0348 and 1.0566 VDD at fast against
1.0654, 1.0355 and 1.0566 from the 4 ns hand run. The re-enable runs peak
within 0.15 us of EN falling (1.0453, 1.0501 and 1.0650 VDD at slow, tt and
fast) and re-enable with RAIL at 0.785, 0.754 and 0.686 VDD, against 0.805,
0.751 and 0.664 in the whole run. The enable runs took 40 to 43 minutes and
the re-enable runs 19 to 21 minutes, with the nine decks and up to five
hand runs sharing eight cores.

43. The rail sink's gate slowed the restart from park
-----------------------------------------------------

The clean-clone CI of 618b1eb (CI-8) missed two rows that CI-7 had met:
the pump clock amplitude over the first 8 cycles of a clock that starts
after EN (en_before_clk) gave 0.191, 0.142 and 0.212 VDD at tt, slow and
fast, against 0.086, 0.088 and 0.130 in CI-7, and the same amplitude after a
clock pause (clock_pause) 0.158, 0.094 and 0.174 VDD, against 0.085, 0.088
and 0.085, with a limit of 0.15. In both benches EN stays high, so UP is high
and the sink's switch MNSKU is off. The sink device MNSK, 32 um by 2 um with
its gate on the amplifier's mirror node d1, had 16 times the gate area of
the mirror diode on that node, so after a park d1 came up slowly and the
regulator let RAIL overshoot its target in the first cycles.

Two forms were run in hand runs of signoff sim at fast (and en_before_clk at
tt) on the cells of 618b1eb. With MNSK at 16 um by 1 um, a quarter of the
gate area, en_before_clk gave 0.0857 VDD at tt and 0.1302 at fast, and the
disable_unloaded bench at fast parked with RAIL at 0.434 VDD against 0.401,
a weaker sink. With MNSK's gate switched to d1 only while UP is low (an NMOS
and a PMOS of 0.5 um in parallel) and held at VSS by a third 0.5 um NMOS
otherwise, en_before_clk gave 0.0857 VDD at tt and 0.1293 at fast, and
disable_unloaded at fast gave 1.0650, 1.0322 and 1.0313 VDD with RAIL at
0.400 VDD at the park, against 1.0650, 1.0337 and 1.0313 and 0.401 before.
The switched gate was kept, so the sink draws what it did while UP is low.

44. Start-up run at tt ran out of its minutes
---------------------------------------------

In CI-8 the start-up run at tt, which carried tmode in Icarus through
d_cosim, reached 74.9 of 76 us when the bench's 100 minutes ran out, so
every row of the start-up bench had no value at tt, and the whole CI took
105 minutes. In CI-7 the same run had taken 90 minutes. The co-simulation
nearly triples the time points of a whole-macro run (ci_time in
signoff/pending), and the start-up run was the longest of the sign-off.

The start-up bench now runs at tt two decks side by side that include the
same macro and sources (benches/startup.spice): startup.sp without the
logic, to 76 us, and tmode_run.sp with tmode in Icarus, from rest to 152
cycles after EN (44 us), which ends once the detector has tripped (about
107 cycles) and tmode has latched COUNT and PASS. COUNT and PASS are read
from the second run, the other figures from the first. At slow and fast the
bench runs startup.sp alone, as before. The start-up run's second attempt
now starts beside the first at the lowest priority, as the restart bench's
does.

45. Model bench ran out of its minutes at fast
----------------------------------------------

On the cells of 725a31b the preset whole macro at 5 uA stops at fast at
21.26 us with a 7 ns step and at 18.26 us with 5 ns, in the steady_loaded
bench and in the model bench's loaded run alike, and runs through at 3 ns
(steady_loaded in CI-9, the clean-clone run of f6be907). The model bench
runs its block decks first and its loaded run after them, so in CI-9 its
third attempt at fast started 28 minutes into the bench's 40 and had
reached 11 of about 25 us after 8 minutes. The bench now has 90 minutes,
as steady_loaded has.

46. Re-enable rows listed as unmet after they were met
------------------------------------------------------

CI-9 gave the reenable rows 1.0841, 1.0726 and 1.0669 VDD at slow, tt and
fast, every peak 0.14 us after EN fell, and the clean-clone CI of a1a79fa
met them too, so its sign-off failed on the three pending rows with nothing
failing under them. No change had been aimed at the re-enable.
benches/stress.py over CI-9's raw files from EN rising at 14 us on gave
1.064, 1.052 and 1.037 VDD on a doubler device at the EN edge, and 0.73 VDD
on stage 2's M3B, which had peaked at 1.211 VDD in CI-8 (618b1eb, the sink
with its gate fixed on d1). The switched sink gate of note 43 is the only
change to the cells between the two runs; how it removed the stage 2 peak
was not found.

Hand runs of the bench at tt with EN rising at 12, 13, 15 and 16 us gave
1.2011, 1.2076, 1.2128 and 1.2107 VDD on stage 2's M3B and Mb2B, but they
ran signoff sim in a working tree whose generated netlists dated from before
725a31b, so they simulated the sink with its gate fixed on d1 and say
nothing of the current cells. A commit that moved the bench to 15 us on the
strength of them gave 1.0841, 1.0726 and 1.0669 VDD at slow, tt and fast in
its clean-clone CI, within the limit again, and the bench is back at 14 us.
The rows are met; the instants other than 14 and 15 us have not been run on
the current cells (reenable_instant in signoff/pending).

47. CI ran past its hard limit again
------------------------------------

The clean-clone CI of 74a74bc took 125.3 minutes (54,140 CPU seconds, 719%
of one core), against 113.9 for CI-9 on nearly the same work; the sign-off
of signoff/kanboost.toml alone took 7198 s. The runs that log their own
time gave 4824 s for the test-mode run at tt, 3400 to 3900 s for each
start-up and restart enable run and 1370 to 1600 s for each restart
re-enable run. Two cuts followed. At fast the preset loaded macro stops at
21.26 us with a 7 ns step and at 18.26 us with 5 ns (note 45), and those two
attempts took 20 and 19 minutes of steady_loaded's 61 in that run, so
steady_loaded and the model bench's loaded run now start at 3 ns at fast
(spicerun --fast-3n); the other corners keep 7, 5 and 3 ns. tmode latched
COUNT and PASS by 33.5 us in that run, so tmode_run.sp now ends at 38 us,
128 cycles after EN, instead of 44 us.

48. Doubler keeper switch above 1.1 VDD in steady state
-------------------------------------------------------

While the pump runs, parked is low, and the node between each keeper's
cascode (gate on VDD) and its switch floated. Leakage held it about 0.2 V
below VDD, and every rise of the doubler node coupled about 0.3 V more onto
its 1 fF through the cascode and 0.29 fF of wiring beside CKPB. The switch's
gate sits at VSS, so MKCKPBS reached 1.103 VDD at fast. The benches missed
it because benches/settings.spice puts 1 fF and 10 GOhm on every node, which
halve the coupled step and pull the level down, and the start-up deck ends
before the node settles at fast.

benches/steady_stress.sp runs the preset macro, unloaded, for 80 cycles with
no cshunt or rshunt and reads the stress over the last 40. On the cells of
535f8cf it gave 1.1029 VDD gate-source on MKCKPBS at fast (signoff sim,
post-processed by benches/stress.py because the run was repeated, see
below). At slow its preset operating point does not converge without rshunt
(three attempts), so the rows run at fast.

A first fix, a 0.15 um PMOS from each keeper node to RAILD with its gate on
parked, gave 1.0700 VDD in the same bench at fast, but it drained the
auxiliary nodes while RAILD ramps. A cascode conducts from its doubler or
auxiliary node into the keeper node while RAILD is below about VDD less a
threshold, and the PMOS took that charge into RAILD. The doubler alone with
its extracted layout, RAIL ramped from 0 to VDD in 4 us at fast and no
shunt elements (a hand deck), drove aux_a to -0.60 V, where the floating
keepers left it at -0.007 V. The fix kept is a PMOS from each keeper node to
VDD, gated by hold_b, a NAND of RAILD and parked_b whose RAILD input has a
4 um PMOS against two 0.15 um NMOS in series, so hold_b falls only once
RAILD passes about 0.6 VDD. The same hand deck then left aux_a at -0.005 V
and within 0.07 V of its floating-keeper waveform. At 0.15 um the pull-up
let the keeper node rise 0.09 V above VDD at the doubler edges in
disable_unloaded at fast (1.0673 VDD on the pull-up), so it is 0.5 um.

The repeated run came from benches/spicerun.py, which took any "singular
matrix" in the log as a stopped run. Without rshunt the operating point
meets a singular matrix that dynamic gmin stepping then solves, so every
attempt of steady_stress was taken as stopped. A singular matrix now stops a
run only in the transient, in a log with no transient progress, or in an
operating point that stepping did not solve (tests/test_spicerun.py).

49. Steady-state bench ran out of its minutes in CI
---------------------------------------------------

In the clean-clone CI of 535f8cf the steady_unloaded run at tt had not
finished after its 30 minutes, beside the start-up and restart runs, so
unloaded_output gave no value, and idd took 27 of its 30. Both now have 60
minutes.

50. CI ran past its hard limit with the keeper pull-ups
-------------------------------------------------------

The landing CI of b77f142 was stopped at 120 minutes in the sign-off of
signoff/kanboost.toml, and CI-12, the clean-clone run of 97191b6 with the
same cells, had taken 156.9 minutes (67,691 processor seconds). Its start-up
run at fast took 5488 s of analysis time for the same 287,817 time points
that a hand run beside seven other runs made in 3546 s.

The sign-off gives each bench one of the machine's eight cores, but the
benches started more ngspice runs than that: the restart bench ran its
re-enable deck beside its enable, the start-up bench ran the test-mode run
beside its own at tt, the model bench ran the loaded macro beside its block
runs, and the start-up and restart benches started each second attempt
beside the first at the lowest priority. At the start of CI-12 about 20
ngspice processes ran on eight cores. Copies of one 6.5 us start-up deck
(hand runs, four other runs on the machine) took 38.9 s of analysis time
alone, 42.6 s each with four at once and 63.0 s each with eight at once.
With more runs than cores, each run took about 1.6 times the processor time
for the same work.

The test-mode run also cost far more than its length. ngspice cuts the
truncation error tolerance to 1 wherever XSPICE devices are present, so the
one adc_bridge raised the time points of an 8 us start-up run from 7081 to
18,343 (hand runs at tt, the same with only the clock bridged, only the
other inputs bridged, or a 0.3 to 0.7 VDD input band). With xtrtol at the
tolerance of the other runs (20) the same run made 7088 time points.

The benches now start one ngspice at a time: a stopped run is repeated
after it ends, and the model bench runs its block fits after the macro. The
restart bench alone keeps its re-enable deck beside its enable. The
sign-off starts runs in the order of the rows, so the restart runs at slow
and fast start only once the steady-state runs have ended, 24 minutes into
the clean-clone CI of d2f8e10. There, with the re-enable deck after the
enable, they had covered 46 and 43 of their 100 us after 36 minutes, which
at that rate ends the sign-off's runs about 105 minutes after it started
(an estimate from their progress); that CI was stopped for this change. tmode runs in the start-up run itself at every corner
with xtrtol 20, in place of a run of its own at tt (the co-simulation ran
at slow and fast in 9 us hand runs, COUNT rising every cycle from EN).
steady_loaded, idd and the model bench ran the same preset macro at 5 uA,
so the first of them to reach it at a corner makes the run and the others
read its log (spicerun.py --shared, keyed by the deck with its header and
cells read in). The disable rows at 5 uA are read from the first 14 us of
park_reenable, whose first 14 us were disable_park's run, so disable_park
is gone.

CI-14, the clean-clone run of 423dae0 with these changes, took 105.0 minutes
(46,897 processor seconds) and met every row that CI-12 met. The sign-off
starts runs in the order of the rows, and there the 30 phase samples took
the free cores before clock_pause, park_reenable and disable_unloaded, which
started only 82 to 94 minutes into the sign-off and were the last runs. The
rows of the project's own now list the longest runs first and the phase
samples last. CI stays above its 30-minute aim and close to its hard limit
(ci_time in signoff/pending).

51. Oxide claim stated without its conditions
---------------------------------------------

The README and the datasheet said, with no condition, that no gate oxide
sees more than 1.1 times the supply. Removing VDD from steady state with
VOUT charged and restoring it overstresses the pump far beyond that, as N1
collapses with the supply while stage 2's pump nodes stay up on their
capacitors. No bench of the project ramps the supply while enabled. The
claim now holds for VDD within 1.08 to 1.32 V with the clock running, from
enable through steady state, and the operating conditions say that removing
or restoring VDD while VOUT is charged overstresses the pump (supply_droop
in signoff/pending). The architecture's restart row now gives the bench's
re-enable as it runs: EN high again 3.5 us after it fell, with the pump
clock rail at 0.69 to 0.78 of VDD (rail_at_reenable_ratio 0.785, 0.754 and
0.686 at slow, tt and fast in hand runs of the re-enable deck cut at 6 us on
the cells of b77f142, as in signoff sim on dd73b30). The 0.93 to 0.94 of
note 30 was measured before the rail sink.
