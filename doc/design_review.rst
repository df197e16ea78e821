.. ---------------------------------------------------------------------------
.. design_review.rst     faults found in the plan and where they are covered
.. ---------------------------------------------------------------------------

Design review
=============

1. First review of the plan
---------------------------

The plan was read before any design work by reviewers who had only the
specification and the plan. The faults they showed and their fixes are
listed below. The result column gives the figure at typical from the run
named in it (schematic).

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
     - RESULT_R1
   * - R2
     - With the gate restored to IN + \|Vtp\| and then swung by S, M1's well
       floats above IN and gate-to-well reaches 1.2 to 1.3 VDD.
     - blocker
     - Mb1 with its gate on GA ties the well to IN while M1 conducts.
     - stress_gate_well, single-stage stress test
     - RESULT_R2
   * - R3
     - CKDA and CKDB are high together in the gaps, both precharge NMOS
       conduct with 2VDD on their gates and the doubler nodes lose charge.
     - major
     - Precharge NMOS gated by an auxiliary doubler clocked by the
       complements of CKDA and CKDB.
     - stress rows (doubler devices included), supply_current, S per stage
     - RESULT_R3
   * - R4
     - Steady benches read an output that has not settled (tau of 40 to 55
       cycles at slow).
     - major
     - Every pump node and VOUT preset, 120 cycles, a drift above 5 mV
       between the last two 20-cycle windows voids the figure.
     - drift printed by steady_unloaded, steady_loaded and idd
     - RESULT_R4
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
     - RESULT_R6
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
     - RESULT_R8
   * - R9
     - Divider ratio error understated (6.6 mV at 3 sigma, not 2 mV).
     - minor
     - Offset and ratio together at most 12 mV at 3 sigma.
     - trip_point with 40 mismatch samples at every corner
     - RESULT_R9
   * - R10
     - Early in start-up B rises about kp VDD above OUT and forward-biases
       M5's p+ junction into its well.
     - minor
     - Bounded by the soft start.
     - forward bias printed by the startup bench (project check 0.3 V)
     - RESULT_R10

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
     - RESULT_S1
   * - S2
     - Disabling pulls both pump clocks to 0 at once, every M5 conducts
       backwards and stage 4's M3 sees about 1.4 V, and an early re-enable
       starts from that state.
     - blocker
     - On EN low the ramp closes the header by clock cycles while the
       phases keep running, and the phases park only once it has closed.
     - RESULT_S2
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

REVIEW3
