.. ---------------------------------------------------------------------------
.. design_review.rst     faults found in the plan and where they are covered
.. ---------------------------------------------------------------------------

Design review
=============

1. First review of the plan
---------------------------

The plan was read before any design work by reviewers who had only the
specification and the plan. The faults they showed and their fixes are
listed below. The result column gives the figure from the run named in it
(schematic). CI-1 is the clean-clone run of commit 2df4108.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
     - result at typical
   * - R1
     - Output switches see kp VDD + I/(2 f Cp) across the oxide, 1.5 to
       1.8 VDD in the first cycles after enable without a soft start.
     - blocker
     - Soft start counted in clock cycles in ckdrv, Cp of 12 pF per branch.
     - stress rows from the startup bench at 5 uA and unloaded, per-device
       peaks in its log
     - unmet: 1.28 VDD on stage 1 M1 in the first cycles after EN (startup cut to 8 us, tt), listed; steady state at most 1.058 VDD (stage stress test, slow)
   * - R2
     - With the gate restored to IN + \|Vtp\| and then swung by S, M1's well
       floats above IN and gate-to-well reaches 1.2 to 1.3 VDD.
     - blocker
     - Mb1 with its gate on GA ties the well to IN while M1 conducts.
     - stress_gate_well, single-stage stress test
     - unmet at start-up: 1.28 VDD gate to well on stage 1 M1 (startup cut to 8 us, tt), listed; within 1.1 VDD in steady state (stage stress test)
   * - R3
     - CKDA and CKDB are high together in the gaps, both precharge NMOS
       conduct with 2VDD on their gates and the doubler nodes lose charge.
     - major
     - Precharge NMOS gated by an auxiliary doubler clocked by the
       complements of CKDA and CKDB.
     - stress rows (doubler devices included), supply_current, S per stage
     - unmet at start-up: the precharge NMOS sees 1.46 VDD at the first CKD edge after rest (startup cut to 8 us, tt), listed; 52.2 uA supply (idd, tt, CI-1)
   * - R4
     - Steady benches read an output that has not settled (tau of 40 to 55
       cycles at slow).
     - major
     - Every pump node and VOUT preset, 120 cycles, a drift above 5 mV
       between the last two 20-cycle windows voids the figure.
     - drift printed by steady_unloaded, steady_loaded and idd
     - drift at most 0.63 mV in every steady run (CI-1)
   * - R5
     - Test mode passes with TRIP already high at enable.
     - major
     - TM sampled at EN rising, TRIP high at arming latches COUNT = 0 and
       PASS = 0, matched synchronisers.
     - logic bench sequences
     - not built yet, listed in signoff/pending
   * - R6
     - Sign-off run exceeds 30 minutes.
     - major
     - Both loads in one startup run per corner, faults on short benches,
       bench minutes from timed typical runs.
     - CI time recorded with every change
     - not met: CI-1 took 84 minutes on 8 cores, of which one 320-cycle startup run took about 30 minutes, listed (ci_time)
   * - R7
     - Half-size pump capacitor fault not caught by the model agreement.
     - major
     - Fault judged on the fitted Rout at slow.
     - capacitor fault
     - not built yet, listed in signoff/pending
   * - R8
     - Rout budget of 200 kOhm misses 3.8 V at slow.
     - minor
     - Rout at slow at most 160 kOhm.
     - loaded_output at slow
     - 5.105 V at slow (steady_loaded, CI-1); Rout about 46 kOhm at slow from the unloaded and loaded steady runs
   * - R9
     - Divider ratio error understated (6.6 mV at 3 sigma, not 2 mV).
     - minor
     - Offset and ratio together at most 12 mV at 3 sigma.
     - trip_point with 40 mismatch samples at every corner
     - 3.5769 to 3.6271 V over 40 samples at tt, sigma 12.5 mV at the output (trip, CI-1). The row then ran its samples at tt only, not at every corner as this line once said; it now runs 40 samples at each of the three corners (see T3 below)
   * - R10
     - Early in start-up B rises about kp VDD above OUT and forward-biases
       M5's p+ junction into its well.
     - minor
     - Bounded by the soft start.
     - forward bias printed by the startup bench (project check 0.3 V)
     - unmet: 1.28 VDD on stage 1 M1 in the first cycles after EN (startup cut to 8 us, tt), listed; steady state at most 1.058 VDD (stage stress test, slow)

2. Second review of the plan
----------------------------

A second reading of the plan and the specification, with no simulation,
gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - S1
     - A soft start timed in microseconds runs out while CLK is not yet
       running, so EN before CLK, or a clock that pauses with EN high,
       starts the pump at full swing into empty stages.
     - blocker
     - The ramp advances only by clock cycles, and a leak returns it toward
       VDD while the clock is stopped.
     - EN before CLK: the ramp is still at 1.19 V when CLK starts 19 us after EN, and CKA peaks at 3.5 mV over the first 8 cycles (make case-en-before-clk, tt). Clock pause still open: after 40 us the ramp is back only to 0.26 V and CKA resumes at 1.20 V (make case-clock-pause, tt), listed (clock_pause)
   * - S2
     - Disabling pulls both pump clocks to 0 at once, every M5 conducts
       backwards and stage 4's M3 sees about 1.4 V, and an early re-enable
       starts from that state.
     - blocker
     - On EN low the ramp closes the header by clock cycles while the
       phases keep running, and the phases park only once it has closed.
     - ckdrv and dbl bench at tt: after EN falls the CKA high level steps down from 1.16 V to 0.13 V over 35 cycles, at most 0.061 VDD a cycle, and the phases park at cycle 80. The whole-macro disable and early re-enable run is not built yet, listed (disable_reenable)
   * - S3
     - The extracted rows pass on schematics, because no configuration
       checks or extracts the layouts.
     - major
     - Kind analog configurations for stage and dbl, with startup and
       steady_loaded on their extracted netlists.
     - not built yet, listed in signoff/pending (layout_stage, layout_dbl,
       extracted_rows)

3. Review of the changed architecture
-------------------------------------

The architecture changed in four places after simulation: a hold capacitor
CH per stage, a soft start counted in clock cycles with a ramp header and a
bypass header, a parked state with CKD low and PD high, and doubler
capacitors of 15 pF per side. The changed plan (doc/architecture.rst) was
read, with the specification alone, by a reviewer who had no part in it and
who ran only short single-branch checks. The faults shown are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - C1
     - The gate swing S of about 1.25 VDD lands across M1 whenever the pump
       node's low level sits 0.3 to 0.55 V above IN, because M3 then neither
       restores GA to IN + \|Vtp\| nor ties it to A. A re-enable with charge
       left in the stages sweeps through that window (1.36 V gate to drain
       at typical against 1.32 V, single-branch check).
     - blocker
     - Size C1 for S of at most 1.05 VDD at cap wcs and confirm M1 still
       refills A at slow. Not done yet.
     - listed in signoff/pending (gate_swing_window); the startup bench
       shows 1.28 VDD on M1 in the first cycles after EN at typical
   * - C2
     - The soft start is open loop, and the ramp header's current at a given
       cycle spreads about 32 times from slow to fast, so no fixed ramp rate
       keeps kp a + I R1 under 1.1 VDD at fast and still trips within 240
       cycles at slow.
     - major
     - Refer the off-level of each output switch to OUT, or regulate the
       driver rail from the first stage's gain. Not done yet.
     - listed in signoff/pending (soft_start_target); stress rows from the
       startup bench
   * - C3
     - A clock stop with EN high leaves the soft start open for about 100 us
       while the loaded output droops about 0.1 V/us, and the doubler nodes
       frozen high leak down.
     - major
     - A clock-loss detector that forces the parked state and resets the
       ramp. Not done yet.
     - make case-clock-pause: ramp back only to 0.26 V after 40 us, CKA
       resumes at 1.20 V (tt); listed in signoff/pending (clock_pause)
   * - C4
     - The stage departs from two sentences of the specification (output
       switch gate on IN, n-well on the output node) without saying so.
     - major
     - The departures and their reasons are now written out in
       doc/architecture.rst, section 6.
     - document
   * - C5
     - One park delay tap per gate releases CKD before PD on start.
     - minor
     - Already as built: CKD is gated by the OR of the two park edges and
       PD by their AND.
     - cells/clock_cells.py
   * - C6
     - The ramp leak sets a floor of about 0.14 V under the running ramp, so
       the bypass detector's threshold must sit above it at the largest
       leak.
     - minor
     - Bound the leak over 0 to 85 C and state the threshold. Not done yet.
     - steady benches reach full amplitude at every corner
   * - C7
     - A re-enable while VOUT is still above 3.6 V finds TRIP high at once.
     - minor
     - Belongs to the test-mode logic (R5), which latches PASS = 0 when
       TRIP is high at arming.
     - not built yet, listed in signoff/pending (logic)
   * - C8
     - No bench runs disable and re-enable or a clock stop, and the stage
       stress test judges stage 2 only, from a preset state.
     - minor
     - Review case benches for EN before CLK and a clock pause were added;
       disable and re-enable is still missing.
     - listed in signoff/pending (disable_reenable)
   * - C9
     - The startup deck's CPU time alone fills the 30-minute aim.
     - minor
     - Not fixed; the sign-off run is over the aim.
     - listed in signoff/pending (ci_time)


4. Review findings of the soft-start study
------------------------------------------

A study bench outside the project drove four schematic stages with ideal
clock sources whose amplitude followed a chosen profile, and compared the
results with the macro as built (clean-clone run of f22a74f). Its findings
and what became of them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - F1
     - At slow, CKA's high level crept up 0.013 V a cycle and then stepped
       by 0.23 V in two cycles as the bypass header closed, and stage 2's M5
       reached 1.56 VDD.
     - blocker
     - The pump clock rail is regulated to a switched-capacitor target whose
       time constant is a capacitor ratio, and the bypass closes in steps of
       about 0.01 VDD (doc/failures.rst, note 10).
     - stress rows from startup and restart at every corner;
       softstart_ramp bench: hand-over steps 0.0094 to 0.0110 VDD
   * - F2
     - Gate clocks at full swing from enable put stage 1's M1, M3 and Mb1 at
       1.20 to 1.24 VDD in the first two cycles, with S of about 1.25 VDD.
     - major
     - C1 now limits S to 1.03 to 1.04 VDD at every corner, which bounds the
       voltage across M1 whatever the rest state. The gate clocks are not
       ramped with the pump clocks, because that starved M1 (failures, note
       11); the doubler has its own rail RAILD, which comes up in 10 to 22
       cycles.
     - stress rows; four-stage block bench: S of 1.028 to 1.040 VDD
   * - F3
     - The output switch's peak follows the ramp rate late in the ramp; only
       a time constant of about 64 cycles stayed within 1.1 VDD at slow.
     - major
     - Time constant of about 125 cycles toward 1.25 VDD, which reaches VDD
       after about 200 cycles and trips within 240 cycles at slow.
     - stress, rise_time and function rows at every corner
   * - F4
     - CKA spans -0.129 V to 1.136 V on 1.08 V because the pump nodes kick
       the clock line.
     - minor
     - The CK pull-up now has an NMOS half, so a line is never left floating
       on a low rail. The remaining kick is part of every stress figure.
     - phases bench (ck_low_v), stress rows
   * - F5
     - The whole macro takes about 3.7 s a cycle, and ckdrv holds 176 of its
       270 MOS.
     - major
     - Not reduced: ckdrv lost the old ramp but gained a clock-loss
       detector and an NMOS pull-up per pump clock, and the delay taps went
       back to proven inverters (failures, note 14). The time is listed
       as ci_time.
     - CI time in the README

5. Review of the soft-start architecture
----------------------------------------

The changed plan (doc/architecture.rst, with the regulated rail, RAILD, the
clock-loss park and the new detector) was read, with the specification
alone, by a reviewer who had no part in it. It worked the cases by hand and
ran only single-device checks. The faults it showed are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - D1
     - A clock pause shorter than the clock-loss time-out resumes at full
       amplitude after VOUT has sagged at about 0.09 V/us (5 uA into 62 pF),
       and stage 4's M5 passes 1.1 VDD after about 0.6 us at slow. The
       first-cut time-out of 6 to 80 cycles allowed that.
     - blocker
     - The time-out is now 2.2 cycles after the last CLK rise at slow and at
       fast (0.6 pF against a 0.5 uA leak), so a pause either ends within
       about 0.55 us or parks the macro and restarts from zero.
     - clock_pause bench: a one-pulse gap and a 10 us stop, stress judged
       through both
   * - D2
     - Near the end of the ramp stage 1 also carries the charge for the pump
       capacitors downstream, about 9.4 uA at slow, and a bypass step adds
       kp times its size on the next edge: about 1.09 to 1.11 VDD by hand.
     - major
     - Time constant raised to about 125 cycles, bypass steps about
       0.01 VDD. The margin is what the startup bench shows.
     - stress_gate_source and stress_gate_drain at every corner
   * - D3
     - The plan said CKD uses the first of two delayed park edges, which on
       unpark would release CKD before PD.
     - minor
     - The circuit already gates CKD with the OR of the two park edges and PD
       with their AND, so PD is released first; the text now says so.
     - phases bench, restart bench
   * - D4
     - The plan had no CPU budget; about 1.6 s a cycle by hand puts the
       restart bench alone near 17 minutes a corner.
     - major
     - The measured times are in the README. The restart bench runs the
       unloaded enable from rest beside the disable and early re-enable
       from the preset steady state (doc/failures.rst, note 42).
     - ci_time row in signoff/pending

6. Detector and device-size repairs
-----------------------------------

The cases below were shown at review of the first transistor-level macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - T1
     - The trip bench ramped VOUT at 0.01 V/us, but the pump passes 3.6 V at
       about 0.2 to 0.5 V/us, where the built detector tripped at 3.80 to
       3.96 V, 0.5 to 0.9 us late, about half of it the divider tap's lag.
     - major
     - The divider is compensated with cap_cmim (top and bottom time
       constants equal), the comparator was made faster and given a small
       hysteresis, and trip.sp ramps at 0.5 V/us as well as 0.01 V/us.
     - trip_point (0.5 V/us) and trip_slow_ramp rows, trip_chatter row
   * - T2
     - C3 (89.4 um a side), the doubler's CD (100 um) and the old ramp
       capacitor exceeded MIM.g and the 30 um limit of Magic's generator.
     - major
     - Every cap_cmim is now a repeated unit of at most 30 x 30 um.
     - schematics; plate parasitics estimated again
   * - T3
     - R9 claimed trip mismatch at every corner, but the row ran its
       samples at tt only.
     - minor
     - The locked trip_point row now runs 40 samples at each corner, and R9
       is corrected.
     - trip_point row
   * - T4
     - C6 cited the steady benches, whose preset has the bypass on from
       t = 0, so the ramp's end is never tested there; R10 cited a 0.3 V
       forward-bias check that no row judged.
     - minor
     - The startup bench prints the bypass state at its end (row
       bypass_closed), and forward_bias_peak_v has a row of its own at
       0.3 V.
     - bypass_closed and forward_bias rows

7. Review of the drawn blocks and the slower RAILD ramp
--------------------------------------------------------

After the RAILD step went to 1/40 of VDD and the stage and doubler were
drawn, the specification and doc/architecture.rst alone were given to a
fresh reviewer, who ran no simulation. Every number in the failing cases
below is the reviewer's estimate unless a run is named. The last column
says what this revision did with each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - V1
     - softstart pulls RAILD to VSS on PARK while dbl, which learns of the
       park only from PDA and PDB, may still be running, so a high
       auxiliary node is stranded about 0.85 VDD above a falling RAILD
       (estimate 1.8 to 1.9 VDD on the precharge NMOS). With 5 uA still
       loading VOUT after a park, stage 4's p+ nodes may forward-bias.
     - blocker (estimate)
     - Not changed in this revision. The clock_pause bench parks from full
       amplitude and peaks on stage 4 M3A and Mb2A, not on the precharge
       NMOS, so the estimate is not borne out there. disable_park and
       park_reenable later ran a park after EN low through ZERO and a
       re-enable from park (doc/failures.rst, note 33).
     - clock_pause_stress (unmet, listed); reenable_gate_source, _drain,
       _well (met since 725a31b, note 46); disable_park listed in
       signoff/pending
   * - V2
     - The window between S and the two thresholds that M1 needs is
       narrower than the MIM corner spread, so at ss, 0 C, 1.08 V and cap
       bcs the input switch could lose its drive.
     - major
     - Measured, not estimated: the extracted stage at passives_ss keeps
       0.62 V of least IN - GA, and startup at slow keeps 0.44 V or more
       (stage_block and startup).
     - doc/crossings.rst section 3; gate_swing_crossing listed
   * - V3
     - The 40 us rise row has little margin with a 125-cycle soft start
       (estimate 35 to 39 us).
     - major (estimate)
     - Measured rise is 29.9 us at slow and 30.3 us at tt (startup,
       clean-clone run of 41191b5) and 34.3 us at fast (startup, schematic
       dbl and stage, single-corner run of cdc9449).
     - rise_time row
   * - V4
     - A 1/40 gate step slows the header gate, but RAILD may still rise
       in a few cycles at the end of the ramp, which is what overstressed
       the precharge NMOS.
     - major
     - The largest CKP less aux_a over the ramp fell to 1.026 VDD at fast
       (failures note 22); a row on RAILD's largest step per half-cycle
       was not added.
     - stress_gate_drain at every corner
   * - V5
     - A supply droop of about 0.1 V within 2 us, or removing VDD while
       enabled, leaves about 2 VDD on stage 1 (M3 gate to well) because
       OUT1 cannot follow VDD down.
     - major
     - Not changed. Removing VDD from steady state with VOUT charged, and
       restoring it, overstresses the pump, and the datasheet says so and
       bounds its oxide claim to VDD within 1.08 to 1.32 V. No bench of
       the project ramps the supply while enabled; the stress count starts
       after the supply ramp.
     - supply_droop listed in signoff/pending
   * - V6
     - The extraction has no n-well junction capacitance, about 23 fF on
       each of WA and WB, so WA's lag and the forward bias of A into WA are
       optimistic.
     - major
     - Not changed; a post-extraction well capacitance was not added.
     - well_capacitance listed in signoff/pending
   * - V7
     - The model agreement row has no bench.
     - major
     - Part of the model, not built yet.
     - model listed in signoff/pending
   * - V8
     - The plan contradicted itself on the RAILD ramp (20 cycles), the
       soft-start time constant (94 cycles) and the clock-loss delay, did
       not list stage_block, and the stage stress test judges stage 2 only.
     - minor
     - doc/architecture.rst corrected. The stage stress test still judges
       stage 2 alone.
     - this document

8. Review of the wider gate clock PMOS and the soft-start rail sink
-------------------------------------------------------------------

The specification and doc/architecture.rst, describing the 12 um output
PMOS in dbl and a soft-start rail sink, were given to a fresh reviewer, who
ran no simulation. A second reviewer given the same two documents found
two more cases, listed as W9 and W10. Every number in the failing cases is
the reviewers' estimate unless a run is named. The sink was withdrawn
after the disable bench (failures note 30), so the findings on it are kept
with that as their answer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - W1
     - The kick margin on the GP output stage stays thin; two widths fit
       a fixed part of about 0.07 V that more width will not remove, and
       dbl_block cannot see the kick.
     - major (estimate)
     - Measured at fast after the change: 1.0653 VDD gate to source
       (startup, signoff sim on 142aca6), against 1.1072 before. No GP
       load capacitor or slower pump edge was added.
     - stress_gate_source and restart_gate_source at every corner
   * - W2
     - The sink (up to 96 uA) is smaller than the charge the unloaded pump
       returns into RAIL on the way down (about 165 uA), so RAIL would be
       at about 0.68 VDD, not halfway, 3.5 us after EN falls.
     - major (estimate)
     - Sink withdrawn. With it, RAIL was at 0.44 VDD 3.5 us after EN fell
       with 5 uA loaded at fast (hand run); the unloaded case was not run.
     - restart_depth listed in signoff/pending
   * - W3
     - No bench runs EN low through ZERO to park, and a park has no
       minimum length, so a runt park may leave RAILD ahead of a reset
       precharge gate.
     - major
     - disable_park added (EN low with the clock running and 5 uA, on to
       park). Without the sink it peaked at 1.0796 VDD at slow, 1.0745 at
       tt and 1.0705 at fast and parked after 35.8, 35.2 and 34.6 cycles
       (signoff sim on c2583cb); with the sink, 1.758 VDD at fast. No
       minimum park length was added, and a runt park has no bench.
     - disable_parked, disable_rail, disable_gate_source, _drain,
       _well; park_reenable then re-enables 12 to 13 cycles into park
       (reenable rows, met since 725a31b, doc/failures.rst notes 33 and 46);
       disable_park listed for the runt park
   * - W4
     - A supply rise from 1.08 to 1.32 V within about 1 us while running
       puts about 1.6 to 1.8 V on an output switch.
     - major (estimate)
     - Not changed. The datasheet must bound the supply slew while EN is
       high; no bench steps the supply.
     - supply_droop listed in signoff/pending
   * - W5
     - The model, model agreement, test-mode bench, reset test and slack
       have no bench, and the plan puts S up to 1.05 VDD against the
       wording that no gate oxide sees more than the supply.
     - major
     - The model and logic are not built yet. The 1.1 VDD row limit is
       the specification's own; the wording is not added as a departure.
     - model, logic and flow listed in signoff/pending
   * - W6
     - The sink loop was checked at 5 uA only, and sink and pass conduct
       together at balance.
     - minor (estimate)
     - Sink withdrawn.
     - none
   * - W7
     - Forward bias is judged only in startup, n+ nodes below VSS are not
       judged, and no bench runs a MIM corner with the stress.
     - minor (estimate)
     - The stress post script also reports forward bias for restart,
       clock_pause and disable_park, judged in startup only. MIM corners
       are run at the crossings on stage_block alone.
     - forward_bias (unmet, listed); gate_swing_crossing listed
   * - W8
     - The rise row has no budget of its own, and its margin may shrink
       at fast and hot corners.
     - minor (estimate)
     - Measured rise is 34.3 us at fast (startup, signoff sim on
       142aca6), 30.3 us at tt and 29.9 us at slow (CI-4).
     - rise_time row
   * - W9
     - A supply fall from 1.32 to 1.08 V while running leaves stage 1 at
       about 1.4 VDD until the load drains it.
     - major (estimate)
     - Not changed. The datasheet must ask for park before the supply
       falls; no bench steps the supply.
     - supply_droop listed in signoff/pending
   * - W10
     - While parked every stage's OUT is shorted to IN down to about
       |Vtp|, and a park too short to zero the target restarts at high
       amplitude on a lower output.
     - major (estimate)
     - disable_park shows the parked chain at fast (1.0705 VDD without
       the sink). park_reenable re-enables from park with the output still
       charged and peaks at 1.205 VDD at tt on stage 2's M5B, as the gate
       clocks come up long before the pump amplitude (doc/failures.rst,
       note 33). A park of a few cycles has no bench.
     - reenable_gate_source, _drain, _well (met since 725a31b, note 46);
       rest_state and disable_park listed in signoff/pending

9. Review of the frozen-phase park on a lost clock
--------------------------------------------------

The specification and doc/architecture.rst, describing a park on a lost
clock that left the pump clock phases where the clock stopped and let a
12 uA sink discharge RAIL while EN was high, were given to a fresh
reviewer, who ran no simulation. Every number in the failing cases is the
reviewer's estimate unless a run is named. The runs named below are hand
runs of variants of the clock_pause deck on the extracted stage and dbl
(doc/failures.rst, note 34). The change was withdrawn after them, so each
answer also says how the unchanged design fares.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - X1
     - A lost clock holds one pump clock low, so the output switches of
       stages 1 to 3 conduct in reverse as the other falls, and stage 4
       takes about 1.25 VDD between a falling N3 and a slow VOUT, most
       of all with no load.
     - blocker (estimate)
     - Change withdrawn. Unloaded pause at tt: 1.676 VDD with the change,
       1.470 VDD unchanged. The unchanged design still misses.
     - clock_loss_cases listed in signoff/pending; no CI bench
   * - X2
     - EN low followed by a lost clock before ZERO brings back the fast
       rail fall with one pump clock held low.
     - blocker (estimate)
     - Change withdrawn. EN falling 4 cycles before the clock stops, tt:
       1.223 VDD with the change, 1.204 VDD unchanged.
     - clock_loss_cases listed in signoff/pending; no CI bench
   * - X3
     - A returning clock restarts with the B nodes stranded at their OUT
       level, about 1.17 VDD near the end of the 22 us deck and 1.26 VDD
       later.
     - blocker (estimate)
     - Borne out: 1.350, 1.375 and 1.409 VDD at slow, tt and fast with
       the change over 56 cycles after the return. Change withdrawn, and
       clock_pause now runs those 56 cycles.
     - clock_pause_stress (unmet, listed)
   * - X4
     - The EN-low park pulls RAIL down at once from about 0.9 VDD with
       the chain charged; with the divider only about 1.35 VDD at tt.
     - major (estimate)
     - Not run with the divider only. With 5 uA, disable_park peaks at
       1.0745 VDD at tt. A rail sink that followed the target was tried
       and withdrawn (doc/failures.rst, note 30).
     - restart_depth and clock_loss_cases listed in signoff/pending
   * - X5
     - Parks and clock returns have few benches: one load, one stop
       level, a short window, and no forward bias row.
     - major
     - clock_pause extended to 56 cycles after the return, and
       park_reenable added. The other cases are listed, not benched.
     - clock_pause and reenable rows; clock_loss_cases listed
   * - X6
     - A long frozen park feeds the load through stage 4's p+ into its
       well, a vertical PNP into the substrate.
     - minor (estimate)
     - Change withdrawn. In the unchanged park stage 2's A also sat on
       IN through M1A (park_reenable, tt), so the case is not ruled out,
       and no row judges forward bias in park.
     - rest_state listed in signoff/pending
   * - X7
     - The clock-loss time-out of 2.2 cycles has no stated margin at the
       crossings or with mismatch.
     - minor
     - Not run at the crossings. It was measured at slow and fast only.
     - clock_loss_cases listed in signoff/pending

10. Review of the test-mode logic, the model and their benches
--------------------------------------------------------------

The specification and doc/architecture.rst, with the new sections on the
test-mode logic (3.7), the behavioural model (3.8) and the model, logic and
flow benches, were given to a fresh reviewer, who ran no simulation. Every
number in the failing cases is the reviewer's estimate unless a run is
named. The answers name what the benches as built do, which the plan did not
describe in full.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - L1
     - PASS at the 240-cycle boundary depends on where EN falls within a
       clock cycle, a one-cycle band, and a trip before the first edge
       reads as TRIP high at arming. The model alone trips after about
       87 to 121 cycles, so counts 239 to 241 and 255 are not reached.
     - major
     - PASS is kept as COUNT at most 240, the count of CLK edges between
       EN and TRIP, as the plan states. The bench places trips at 1, 239,
       240, 241 and 255 or more cycles by holding VREF high and dropping
       it inside the chosen cycle, and checks each against its own edge
       count. A trip before the first edge is treated as TRIP high at
       arming, as datasheet section 7 now states.
     - logic_bench, 0 failures of 20 cases (tb/run_logic.py, 9f74452)
   * - L2
     - EN dropped for a few cycles and raised again before park re-arms
       the count while the output is still climbing, which can give a
       false pass for a slow part.
     - major
     - Not fixed. Arming only from park needs ZERO into tmode, a change to
       the logic and the macro's ports.
     - tmode_rearm listed in signoff/pending
   * - L3
     - The model has no EN-low law of its own, so a re-enable follows
       waveforms the macro never makes.
     - major
     - Partly answered. The model's cycle count falls by one each cycle
       while EN is low, so the amplitude ramps down along the rising law
       rather than with the soft start's 16-cycle constant, and below
       VSWITCH VOUT discharges into the load and the divider. No re-enable
       run compares model and macro.
     - model_reenable listed in signoff/pending
   * - L4
     - VSWITCH is one value, not fitted from block runs at each corner.
     - major
     - Not fixed. It does not enter the loaded figure, where the amplitude
       is 1. The rise and trip cycle of the model fall within 8% and 11%
       of the transistors' (model bench, 6ddb959 and 6b2bfc9).
     - model_switch_threshold listed in signoff/pending
   * - L5
     - tmode runs beside the macro at typical only, so the whole circuit
       with its logic is not shown at slow and fast.
     - major
     - Fixed later. The co-simulation had taken 773,497 time points at tt
       against 284,162 without (signoff sim, 5ab1db6, against CI-6),
       because ngspice cuts the truncation error tolerance to 1 once
       XSPICE devices are present. With xtrtol 20 an 8 us run made 7088
       time points against 7081 without the logic (hand runs), and tmode
       now runs in the start-up run at every corner
       (doc/failures.rst, note 50).
     - startup_count and startup_pass at every corner
   * - L6
     - The plan lists no logic fault and no circuit fault that moves a
       model figure.
     - major
     - The configuration has both. counter_wraps (a counter that wraps)
       fails logic_bench, and pump_caps_halved fails the fitted output
       resistance row at slow (89.97 kOhm against at most 70). A flow
       fault with the clock period typed in microseconds fails
       setup_slack. The plan's verification section now lists them.
     - the faults of signoff/kanboost.toml, run in CI
   * - L7
     - The order of reset, clock, TM and EN that tmode needs is not
       stated. EN raised before the clock starts, or with the reset
       release, gives no count.
     - minor
     - Stated in datasheet section 7. Both cases read as a fail (COUNT 0,
       PASS 0), because the outputs reset to 0.
     - datasheet section 7
   * - L8
     - The model's TRIP changes on a clock edge, so the count could be
       decided by event order, and no TRIP pulse or chatter is ever
       presented.
     - minor
     - The bench clocks the model 1 ns after tmode, so a trip never races
       the sampling flop. The comparator's own chatter is judged on
       transistors (trip_chatter, one edge with 20 mV of 4 MHz ripple).
     - logic_bench; trip_chatter
   * - L9
     - RST_N has no reset synchroniser, so its release is an asynchronous
       path into every flop, and the constraints of the flow are not
       stated in the plan.
     - minor
     - The flow constrains EN, TM, TRIP and RST_N to a 25 ns maximum
       delay (flow/constraint.sdc), and the worst setup slack it reports
       is the recovery of RST_N, 24.21 ns at slow (flow/run_flow.py,
       e4f21fc). No reset synchroniser was added.
     - setup_slack; reset_release listed in signoff/pending

11. Review of the rail sink on the way down
-------------------------------------------

The fault in the first row was found after the plan was built. The
specification and doc/architecture.rst with the rail sink were then given
to a fresh reviewer, who ran a simplified chain deck of its own (the kit's
devices in the stages, ideal clocks and a behavioural rail) and no bench
of the project. Its numbers are estimates unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - D1
     - Unloaded disable parks with RAIL at 0.85 to 0.87 VDD, and the park step
       gives 1.263 VDD at slow.
     - blocker
     - Rail sink of 16 times the target branch while UP is low.
     - disable_unloaded rows, within 1.065 VDD
   * - D2
     - A clock lost with the output unloaded, with EN high or early in the
       ramp-down, parks with RAIL at 0.85 to 1.0 VDD, and stage 4 reaches
       1.18 VDD at fast and 1.36 VDD at slow in the reviewer's deck.
     - major (estimate)
     - Not changed. The sink acts only while UP is low and the clock runs,
       and the clock-loss park is the open case of failures note 34.
     - clock_loss_cases and clock_pause_stress listed in signoff/pending
   * - D3
     - The sink current is not bounded over corners, and at fast it may
       come within 10% of the strength that locked the chain.
     - major (estimate)
     - Measured on the cell alone: 28, 49 and 86 uA at slow, tt and fast.
       At fast the 24-times sink (about 129 uA) passed and the 32-times
       sink (about 172 uA) locked, both run at fast. A switched-capacitor
       sink would need about 15 pF for 49 uA and was not tried.
     - disable_unloaded rows and the disable rows (read from
       park_reenable) at every corner
   * - D4
     - With UP low the pass and the sink act in push-pull, and the
       stability bench covers UP high only.
     - minor
     - A hand run of the stability deck with UP low at -40, 0 and 50 uA
       gave at least 65.3 deg at tt, 74.3 at slow and 67.9 at fast. At
       slow the sink cannot take 40 uA, so that point has no crossing.
       Not added to CI.
     - none in CI
   * - D5
     - The restart bench re-enables with RAIL well above half, and EN
       rising just before ZERO restarts from RAIL at 0.40 to 0.65 VDD
       with no bench.
     - minor
     - The verification table gives the rail level the restart bench
       measures. EN rising just before ZERO is the short park that has no
       bench.
     - restart_depth and disable_park listed in signoff/pending
   * - D6
     - New text cites documents by file name and number.
     - minor
     - Outside documents are cited by title and section. The project's
       own files are referred to by path, as elsewhere in this document.
     - none

12. Review of the switched sink gate and the split benches
----------------------------------------------------------

The rail sink's gate switch (doc/failures.rst, note 43) and the split
start-up and restart benches (notes 42 and 44) were given, with the
specification and doc/architecture.rst, to a fresh reviewer, who read the
two documents only and ran nothing. Its numbers are hand estimates. The
runs named in the answers are the project's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - E1
     - When UP falls, the discharged sink gate shares charge with d1, so
       the regulator may jump at every disable, and EN falling during the
       ramp could then put about 1.33 VDD across an output switch.
     - major (estimate)
     - Not changed. The disable benches start from steady state, and
       their peaks did not move with the switch (hand run of
       disable_unloaded at fast: 1.0650, 1.0322, 1.0313 VDD). No bench
       lowers EN during the ramp.
     - disable rows at every corner; ramp_disable listed in signoff/pending
   * - E2
     - A re-enable from park with only 50 pF and the divider on the
       output exceeds 1.1 VDD as the chain rebalances from its parked
       rest state.
     - major
     - Not fixed; stated in README and datasheet; not run.
     - unloaded_reenable listed in signoff/pending
   * - E3
     - The test-mode logic runs on transistors at tt only, in a run
       beside the recorded one, which stops 128 cycles after EN.
     - major
     - Fixed later with L5: tmode runs in the start-up run itself at
       every corner, to its end. RST_N is released 8 cycles before EN.
     - startup_count and startup_pass at every corner
   * - E4
     - The cure of note 43 needs UP to rise before the amplifier's tail
       turns on at a start after a park.
     - major (estimate)
     - UP is EN through two inverters in ckdrv, and in en_before_clk and
       clock_pause EN stays high, so UP is high through the park and the
       switch is open. While parked with UP low the gate sits on d1 as it
       did before the switch.
     - en_before_clk_amplitude and clock_pause_amplitude; hand runs of
       en_before_clk gave 0.0857 VDD at tt and 0.1293 at fast
   * - E5
     - The regulator's stability with UP low and the switch in the sink
       path is not shown.
     - major (estimate)
     - The hand run of section 11 (D4) had the sink gate on d1 directly.
       Not run with the switch.
     - sink_switch listed in signoff/pending
   * - E6
     - At slow and 1.08 V both halves of the 0.5 um switch may conduct
       only weakly, so the sink may start late.
     - minor
     - Not swept. The disable benches at slow run with the switch.
     - disable_unloaded at slow; sink_switch listed in signoff/pending
   * - E7
     - The early re-enable run ends 82 cycles after re-enable, before the
       bypass closes.
     - minor
     - In the whole restart runs on 681d906 the part after EN fell set no
       peak up to 194 cycles after the re-enable (doc/failures.rst, note
       42), so the run ends once the re-enable transient has passed.
     - restart rows
   * - E8
     - The switch and its clamp may overlap at a UP edge, and the open
       switch leaks from d1 at fast and 85 C.
     - minor
     - Not run.
     - sink_switch listed in signoff/pending

13. Review of the doubler keeper pull-ups
-----------------------------------------

The fault in the first row was found after the plan was built. The plan
with keeper pull-ups was then given, with the specification, to a fresh
reviewer twice, first with the pull-ups to RAILD gated by parked and then
with the pull-ups of section 3.3 of doc/architecture.rst. Each read the two
documents only and ran nothing, so its numbers are estimates. Findings that
both reviews made are merged. The runs named in the answers are the
project's hand runs on the cells with the pull-ups.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by, result
   * - F1
     - The keeper node between cascode and switch floated while running,
       and doubler edges lifted it, giving MKCKPBS 1.103 VDD at fast
       without shunts.
     - major
     - 0.5 um PMOS pull-up to VDD, gated by hold_b
     - steady_gate rows, 1.070 VDD at fast
   * - G1
     - Pull-ups to RAILD, gated by parked, drain the doubler and auxiliary
       nodes through the cascodes while RAILD ramps, and drive the
       auxiliary nodes below VSS.
     - blocker
     - Confirmed by a hand deck of the extracted doubler with RAIL ramped
       at fast, which took aux_a to -0.60 V. The pull-ups go to VDD and
       are held off by hold_b until RAILD passes about 0.6 VDD, and the
       same deck then left aux_a at -0.005 V.
     - start-up rows; the ramp of aux_a in the hand deck only
   * - G2
     - hold_b, parked and parked_b are weakly driven, and an edge coupled
       onto hold_b could put more than 1.1 VDD on a pull-up.
     - major (estimate)
     - hold_b runs between VSS shields with guard lines along its gate
       stubs, and couples at most 0.66 fF to any switching net against
       about 38 fF to the supplies. In steady_stress at fast hold_b stayed
       within 16 mV of VSS and parked within 7 mV.
     - steady_gate rows at fast
   * - G3
     - The bench shows the fault at fast only, no planted fault guards the
       pull-ups, and no figure shows that the keeper nodes have settled.
     - major
     - Not built. The rows run at fast, where the keeper nodes couple and
       leak most. At slow the preset operating point does not converge
       without rshunt, and tt is left out for CI time.
     - shunt_elements and keeper_fault listed in signoff/pending
   * - G4
     - Every other bench keeps cshunt and rshunt, and the keeper nodes
       float until hold_b falls, so the ramp, park and re-enable are
       judged with elements the layout does not have.
     - major
     - Not changed. During the ramp the keeper nodes float as they did
       before the pull-ups.
     - shunt_elements listed in signoff/pending
   * - G5
     - The stress rows need the new devices in the extracted dbl, with
       their wells and hold_b's shielding drawn.
     - major
     - The pull-ups and the NAND are drawn by layout/dbl.tcl in the VDD
       well group of the device row. DRC and LVS pass (signoff/dbl.toml),
       layout/rules.py passes, and the macro benches run the new
       extraction.
     - dbl sign-off; section 3.6 of doc/architecture.rst
   * - G6
     - The NAND's threshold does not track the cascodes' turn-off, so for
       some cycles of the ramp VDD feeds the doubler and auxiliary nodes
       through a pull-up and its cascode.
     - minor (estimate)
     - The hand deck with RAIL ramped at fast left aux_a within 0.07 V of
       its floating-keeper waveform. A DC sweep of the NAND alone gave
       0.57 to 0.67 VDD over the device corners. Not run with mismatch or
       at the crossings.
     - start-up rows
   * - G7
     - A clock stop of about three cycles parks and restarts with RAILD
       near the NAND's threshold, and at park entry each pull-up meets its
       switch until hold_b rises.
     - minor
     - No bench parks for a few cycles. The park entry stayed within
       1.084 VDD at slow (disable_park) and 1.065 VDD at fast
       (disable_unloaded).
     - disable_park listed in signoff/pending
   * - G8
     - The NAND draws crowbar current while RAILD passes its threshold.
     - minor (estimate)
     - Not measured. In steady state RAILD stays above 0.96 VDD
       (steady_stress at tt and fast), where the NAND's PMOS on RAILD is
       off.
     - supply_current row (idd)
