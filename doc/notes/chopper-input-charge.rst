Chopper input charge on VB
==========================

Symptom
-------
The first chopped transient of the ptat loop (input pair 20 um x 15 um, ideal phases, 1 MHz) settled
to an output error of -132 K at 27 C, with VB - VA at -35 mV on average and 56 mV peak to peak on
VPTAT. The same circuit with the chopper held in one phase was within 0.5 K.

Cause
-----
Two effects, both from the dead time between P1 and P2.

* The first version of the output chopper used the non-overlapping phases. While both phases were
  low the pair's drains floated, the tail node rose to VDD and pulled the floating gates with it.
  Each swap then dumped that charge into VB and VAM.
* The gate capacitance of the 300 um2 pair (about 1 pF) is swapped between VB and VAM every half
  period. VB sits behind R1 + 1/gm(Q2), about 180 kohm, so the average current of that charge is a
  large share of I_B (0.75 uA) and moves the ptat balance itself.

Fix
---
* The output chopper runs on Q and QB, taken from the divider through the delay cell, which switch
  as the new input phase starts and never leave the drains open.
* A 10 pF cap_cmim reservoir sits on each amplifier input inside chopamp, so the swapped gate charge
  is shared with a capacitor ten times larger instead of being drawn through 180 kohm.

With both changes the chopped loop settled within 0.1 K of the held-phase result in the same hand run
(27 C, tt, ideal phases). A pair of 8 um2 would also have worked, but DR10 keeps the large pair for the
noise estimate.
