# kanboost

kanboost is a four-stage charge pump hard macro on IHP SG13G2. From one 1.2 V
rail it holds at least 3.8 V at 5 uA with thin-oxide sg13_lv devices only, and
with VDD within 1.08 to 1.32 V and the clock running, no gate oxide sees more
than 1.1 times the supply from enable through steady state. A re-enable from
park with only 50 pF and the divider on the output exceeds this bound. Every
pump stage is built from PMOS switches on cap_cmim. The input switch of each
branch is driven by a 0 to 2VDD gate clock from a cross-coupled doubler, and
its gate-restore switch has its gate on the stage input, so the gate's low
level is referred to IN. The pump clocks run from a regulated rail whose
amplitude rises as an exponential counted in clock cycles, with a time constant
set by a capacitor ratio, and the doubler runs from a second rail that comes up
within about 16 to 24 cycles. A lost clock parks the macro. An rhigh divider
and a two-stage comparator raise TRIP when the output passes 3.6 V.

## 1. Block diagram

```
CLK ─┐  ┌───────┐ CKA, CKB (0 to RAIL)     ┌────────┐  ┌────────┐  ┌────────┐  ┌────────┐
EN ──┴─►│ ckdrv │─────────────────────────►│ stage1 │─►│ stage2 │─►│ stage3 │─►│ stage4 │──┬─► VOUT
        │       │ CKDA, CKDB, PDA, PDB     └────────┘  └────────┘  └────────┘  └────────┘  │
        └───┬───┘──────────►┌─────┐  GPA, GPB (0 to 2 RAILD) to every stage               │
  UP, PARK  │  RAIL, RAILD  │ dbl │                                                      │
        ┌───▼───────┐──────►└─────┘                           ┌──────┐  tap  ┌─────────┐  │
        │ softstart │                               VREF ────►│ comp │◄──────│ divider │◄─┘
        └───────────┘                                         └──┬───┘       └─────────┘
                                                          TRIP ◄─┘
```

The leaf cells are xschem schematics in `cells/`. ckdrv and dbl are typed out
by `cells/clock_cells.py` and softstart by `cells/softstart_cell.py`, and
they say so in their banners. The levels above them
(`netlist/det.spice`, `netlist/kanboost.spice`) are hand-written SPICE. The
plan as built is in `doc/architecture.rst`.

## 2. Results

The table below gives every locked row of the specification and the rows of
the project's own. The stage and the doubler are drawn, so every macro
bench simulates their extracted netlists (capacitance only) with the other
cells as schematics, which carry the kit's junction estimates and estimated
wire loads. CI-14 is the clean-clone `.ci/run` of commit 423dae0 on 8 cores
(105.0 minutes, SIGNOFF OPEN), and every figure below comes from it. The
datasheet, `doc/datasheet.rst`, gives the same results with the model's
fitted parameters, the test mode's registers and the layouts.

| row | limit | figure | view | run |
|---|---|---|---|---|
| unloaded_output | at least 0.90 of 5 VDD, tt | 0.9861 | extracted stage and dbl | steady_unloaded, tt |
| loaded_output | at least 3.8 V | 5.036 V slow, 5.711 V tt, 6.304 V fast | extracted stage and dbl | steady_loaded |
| supply_current | at most 160 uA, tt | 58.85 uA | extracted stage and dbl | idd, tt (steady_loaded's run) |
| efficiency (stretch) | at least 0.30, tt | 0.405 | extracted stage and dbl | idd, tt (steady_loaded's run) |
| rise_time | at most 40 us | 29.9 us slow, 30.3 us tt, 34.3 us fast | extracted stage and dbl | startup |
| function_typical | trip within 240 cycles, tt | 107.2 cycles | extracted stage and dbl | startup, tt |
| function | trip within 240 cycles | 142.8 slow, 107.2 tt, 84.7 fast | extracted stage and dbl | startup |
| stress_gate_source | at most 1.10 VDD | 1.0922 slow, 1.0547 tt, 1.0653 fast | extracted stage and dbl | startup |
| stress_gate_drain | at most 1.10 VDD | 1.0922 slow, 1.0547 tt, 1.0526 fast | extracted stage and dbl | startup |
| stress_gate_well | at most 1.10 VDD | 1.0918 slow, 1.0545 tt, 1.0523 fast | extracted stage and dbl | startup |
| restart_gate_source | at most 1.10 VDD | 1.0623 slow, 1.0508 tt, 1.0653 fast | extracted stage and dbl | restart |
| restart_gate_drain | at most 1.10 VDD | 1.0549 slow, 1.0412 tt, 1.0322 fast | extracted stage and dbl | restart |
| restart_gate_well | at most 1.10 VDD | 1.0588 slow, 1.0556 tt, 1.0566 fast | extracted stage and dbl | restart |
| forward_bias (own) | at most 0.3 V | unmet: 0.971 V slow, 0.882 V tt, 0.855 V fast | extracted stage and dbl | startup |
| bypass_closed (own) | 1 | 1 at every corner | extracted stage and dbl | startup |
| startup_count, startup_pass (own) | 1 to 240 cycles; 1 | 142 slow, 107 tt, 84 fast; 1 at every corner | extracted stage and dbl, tmode in Icarus | startup |
| en_before_clk rows (own) | parked; at most 0.15 VDD | parked; 0.088 slow, 0.086 tt, 0.130 fast | extracted stage and dbl | en_before_clk |
| clock_pause rows (own) | parked; rail at most 0.1 VDD; at most 0.15 VDD | parked; rail 0.000; 0.088 slow, 0.085 tt, 0.085 fast | extracted stage and dbl | clock_pause |
| clock_pause_stress (own) | at most 1.10 VDD | unmet: 1.3220 slow, 1.3782 tt, 1.4033 fast (56 cycles after the clock returns) | extracted stage and dbl | clock_pause |
| steady stress, no shunt elements (own) | at most 1.10 VDD, fast | gate-source 1.0696, gate-drain 1.0254, gate-well 1.0570 | extracted stage and dbl | steady_stress, fast |
| disable rows, 5 uA (own) | parked; rails at most 0.1 VDD | parked at every corner; rails 0.000 | extracted stage and dbl | park_reenable up to 14 us |
| disable stress, 5 uA (own) | at most 1.10 VDD | gate-source 1.0840 slow, 1.0726 tt, 1.0669 fast; gate-drain 1.0840 slow, 1.0726 tt, 1.0669 fast; gate-well 1.0836 slow, 1.0720 tt, 1.0659 fast | extracted stage and dbl | park_reenable up to 14 us |
| unloaded disable rows (own) | parked; at most 1.10 VDD | parked at every corner; gate-source 1.0479 slow, 1.0500 tt, 1.0649 fast; gate-drain 1.0456 slow, 1.0325 tt, 1.0490 fast; gate-well 1.0450 slow, 1.0318 tt, 1.0313 fast | extracted stage and dbl | disable_unloaded |
| reenable rows, 5 uA (own) | parked before EN; running after EN | parked and running at every corner | extracted stage and dbl | park_reenable |
| reenable stress, 5 uA (own) | at most 1.10 VDD | gate-source 1.0840 slow, 1.0726 tt, 1.0669 fast; gate-drain 1.0840 slow, 1.0726 tt, 1.0669 fast; gate-well 1.0836 slow, 1.0720 tt, 1.0659 fast | extracted stage and dbl | park_reenable |
| phase_gaps (own) | at least 1 ns | 2.12 to 2.31 ns slow, 1.68 to 1.82 ns tt, 1.53 to 1.64 ns fast (10 samples each) | extracted dbl, schematic ckdrv | phases |
| trip_chatter (own) | 1 edge | 1 at every corner | schematic | trip_ripple |
| softstart_phase_margin (own) | at least 45 deg | 76.3 deg slow, 73.1 deg tt, 76.7 deg fast | schematic | softstart_stability |
| trip_point | 3.48 to 3.72 V | 3.595 to 3.665 V slow, 3.586 to 3.655 V tt, 3.581 to 3.645 V fast (0.5 V/us, 40 samples each) | schematic | trip |
| trip_slow_ramp (own) | 3.48 to 3.72 V | 3.605 V slow, 3.602 V tt, 3.597 V fast | schematic | trip |
| divider_current | at most 1 uA | 0.451 uA slow, 0.600 uA tt, 0.916 uA fast | schematic | trip |
| stage_chain_output (stage.toml) | at least 3.8 V | 5.099 V slow, 5.751 V tt, 6.365 V fast | extracted stage | stage_chain |
| dbl_gate_swing (dbl.toml) | at least 1.9 VDD | 1.984 slow, 1.985 tt, 1.986 fast | extracted dbl | dbl_block |
| model_agreement | at most 80 mV | 17.67 mV slow, 0.36 mV tt, 0.62 mV fast | model against extracted stage and dbl | model |
| model_rout (own) | at most 70 kOhm, slow | 55.97 kOhm | extracted stage | model, slow |
| logic_bench | 0 failures | 0 of 20 cases | RTL and model | logic |
| logic_reset | 0 unknown outputs | 0 of 9 output bits | RTL | logic |
| setup_slack | at least 0 ns | 24.21 ns (slow, 5% derate) | routed tmode | flow |
| hold_slack | at least 0 ns | 0.104 ns (fast, 5% derate) | routed tmode | flow |
| route_violations | 0 | 0 | routed tmode | flow |

The stress peaks of the start-up come on stage 2 at the bypass hand-over at
slow and tt and on the doubler at fast, where each pump clock edge kicks GP
above its doubler node (doc/failures.rst, notes 26 and 29). The restart's
gate-source peak comes on a doubler device at EN at slow, and at tt and
fast on a doubler device near the end of the unloaded enable run (the
worst-device lines of CI-14). Rows still open, with their best figures and
reasons, are listed in `signoff/pending`, which the sign-off run prints. The
crossings are in `doc/crossings.rst`, and the layouts in section 3.6 of
`doc/architecture.rst`.

## 3. Commands

The main job runs the whole macro from enable at typical, prints its figures
and writes a plot of VOUT, TRIP and RAIL to `doc/startup_tt.png` (the committed
plot is from a run of commit b7589f9, extracted stage and dbl):

```
make startup
```

The tests, which `.ci/run` calls, draw the stage and the doubler
(`layout/layout.mk`), compile the test-mode logic for the co-simulation, run
the pytest tests of the measurement and rule code, lint the logic
(`make logic-lint`), measure the project's own layout rules on both layouts
(`make rules`), and then run the sign-off of `signoff/stage.toml`, `signoff/dbl.toml` and
`signoff/kanboost.toml`, in that order:

```
make test
```

Outside CI, `make stage-stress` judges stage 2 of the four-stage chain of
`benches/stage_block.sp` at every corner (in CI it runs under the planted
restore-gate fault), `make logic-bench` runs the test-mode bench and reset
test in Icarus, `make flow` runs the stock OpenROAD flow on the test-mode
logic, `make model` runs the model bench at typical, `make model-rout` fits
the output resistance at slow alone (in CI it runs under the planted
capacitor fault), `make datasheet-plots` redraws the datasheet's plots from
a whole sign-off run, and `make crossings` runs each block's shortest bench
at the crossings of the specification's ranges.

## 4. Tools

The project needs ngspice 45 with its d_cosim code model for Icarus, xschem,
Magic, Icarus Verilog 13, Verilator, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow), the IHP
SG13G2 kit under `PDK_ROOT`, GNU make and patch, Python 3.11 with numpy, pytest, matplotlib
and the klayout module (`requirements.txt`), and `signoff`, the project's sign-off command. Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## 5. Simulation settings

Every macro bench runs gear integration at reltol 1e-4 with the KLU solver,
a 10 uV node tolerance, 1 fF of wiring and 10 GOhm of leakage on every node
(ngspice's cshunt and rshunt) and up to 100 iterations a time point
(`benches/settings.spice`). steady_stress runs without cshunt and rshunt,
which the extracted cells' floating nodes do not have (note 48). The macro
benches run through
`benches/spicerun.py`, which runs with a 7 ns maximum time step, repeats a
run that stops with timestep too small at 5 ns and then 3 ns, and prints the
number of attempts (`doc/failures.rst`, note 18). Each bench runs one ngspice
at a time, because runs beyond the sign-off's count of cores took about 1.6
times the processor time each (note 50). The restart bench is the one
exception: its unloaded enable from rest, the longest run, has its disable
and early re-enable from the preset steady state beside it, because the
sign-off starts it at slow and fast only once its first runs have ended.
steady_loaded, the model bench and idd share one run
of the preset macro at 5 uA at each corner. The start-up run carries tmode
in Icarus with ngspice's xtrtol at 20, because ngspice otherwise cuts the
truncation error tolerance to 1 once XSPICE devices are present. The 5 uA
load is a current sink with the compliance of a real one, so it fades out
below about 0.2 V instead of pulling the resting output negative.
