Logic pins of the chopofs bench
===============================

The chopofs bench drives EN, SPEED and CLK of its level shifters from ideal sources through 1 kohm,
and each pin carries an estimated 50 fF of wiring to VSS.

Symptom
-------
Without the wiring, 7 of the 20 mismatch samples at tt in fast mode stopped with "timestep too
small" (``signoff sim signoff/chopamp.toml chopofs`` on the fixed schematic). Every stop came 0.6
to 0.72 ns into a rising CLK edge (2.5, 3.5, 8.0 and 15.5 us), and ngspice named a node of the EN
level shifter: the pin EN itself five times, ``xshift_en.latchb`` and ``xshift_en.inverted`` once
each. The same stop at a CLK edge, at the CLK pin, is listed in "Clocked transients stopping on the
mismatch samples" for the lvlshift and clkgen bench.

Cause
-----
Not established. Without wiring, each pin is 1 kohm into the gates of one lv inverter, a node with
a time constant of a few ps, far shorter than any step that the clock edges allow.

Fix
---
50 fF from each logic pin to VSS, an estimate of the wiring from the imager's logic and of the same
order as the estimated loads of the top level. The seven runs that had stopped, rerun by hand from
the decks that signoff wrote with only these three capacitors added, all ended (one was stopped by
hand to keep two simulations at a time, and ran in the whole set). The whole set of 120 runs with
the wiring is in "Output chopper between unequal drain levels".
