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
