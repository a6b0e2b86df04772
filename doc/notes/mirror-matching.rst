Mirror units too small for the error budget
===========================================

Symptom
-------
With the array at K1 = 81, the terr bench at ff_hot and 105 C gave a spread of 2.08 K (sigma of 30
mismatch samples) and |mean| + 3 sigma of 8.06 C, where the error budget expects about 1.1 K, most
of it from the HBT area draws (``signoff sim signoff/martemp.toml terr --corner ff_hot --samples 30
--at temp=105``, schematic).

Cause
-----
The mirror units were 2 um x 8 um (16 um2). The gain of the core is I_O/I_B x R2/R1, and leg B is a
single unit, so its threshold mismatch (4.5 mV um / 4 um, about 1.1 mV) reaches the gain almost
unaveraged: about 0.45 % of the current, or 1.7 K at 378 K. The budget holds this term to a sigma of
0.05 %.

Fix
---
Every mirror unit (legs A, B, O and the bias leg) is 10 um x 80 um (800 um2), at half the W/L and
so a higher overdrive. The cascodes keep 2 um x 2 um, because their mismatch hardly moves the leg
currents.

.. list-table:: terr at ff_hot and 105 C, 30 samples (schematic, sampled by signoff)
   :header-rows: 1

   * - mirror unit
     - sigma
     - abs(mean) + 3 sigma
   * - 2 um x 8 um
     - 2.08 K
     - 8.06 C
   * - 10 um x 80 um
     - 1.36 K
     - 5.63 C
   * - 20 um x 80 um
     - 1.34 K
     - 5.60 C

Doubling the unit again changed almost nothing, so the mirror no longer sets the spread. The deck
that ``signoff`` wrote for the 20 um x 80 um case, run by hand on seeds 1 to 30 with one kind of
mismatch at a time, splits the spread as follows:

.. list-table:: held-phase error at ff_hot and 105 C, seeds 1 to 30, one mismatch library at a time
   :header-rows: 1

   * - mismatch in
     - mean
     - sigma
   * - HBT only
     - 0.84 C
     - 0.99 K
   * - MOS only
     - 1.13 C
     - 0.15 K
   * - resistors and capacitors only
     - 1.13 C
     - 0.15 K

The HBT term agrees with the plan's T x 0.106 / sqrt(K1) / (NF ln 64) = 1.05 K. The sampled sigma
of 1.34 K with every library at once is larger than the root sum of squares of the three (1.01 K),
which is within what 30 samples can draw.

The larger gates load PG with about 14,000 um2 of gate. With the amplifier of the first circuit,
the loop's crossover at tt in fast mode fell from 65 kHz to 44 kHz. The phase margins that loopstab
gave then (70 to 57 deg at tt, 50 deg at ff_hot in fast mode) came from the voltage ratio alone,
which overstates them; this load, and the second stage that drives it, are the subject of the
design note "Loop phase margin read from a voltage ratio".
