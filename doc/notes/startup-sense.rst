Start-up kick firing again in low power at ss_cold
==================================================

Symptom
-------
The wake row in low power (wake_lp) had no figure at ss_cold in any CI run: the 255 us record ended
with the output still moving (50.8 mV over its last two chopper periods in the clean-clone CI run
of 8c15df0). The wake deck of that corner, run by hand for 705 us (commit 03b8609, schematic of the
undrawn cells, extracted ptat and chopamp), shows no slow settling but a lasting swing: from
240 us on, the one-period averages of VOUT move between 1.08 and 1.27 V (the settled value is
1.16 V, so about +-20 C), in a pattern that repeats about every three chopper periods (24 us), and
the run stopped at 563.7 us with "timestep too small" in one npn13G2 unit of Q1.

Cause
-----
The same deck with the core's nodes saved (205 us) shows a relaxation between the loop and the
start-up circuit. In the cycle read in detail (120 to 145 us), the amplifier, slewing at the
low-power tail current, raises PG by about 12 mV/us whatever the sign of VB - VAM; VPTAT passes its
settled value and falls on, to 0.71 V at 134 us. The start-up circuit sensed VPTAT with one NMOS (1u/1u) against a 0.25 uA
load, so it counted the core as stopped below about one threshold voltage, near 0.8 V at ss and
-40 C, only 0.35 V under the settled 1.165 V. The kick fired again (PG fell by 0.29 V within 1 us
at 134.5 us), VPTAT jumped to 2.0 V, and the cycle repeated. VB - VAM swung by +-25 to 38 mV over
each cycle. The dip itself is the large-signal slew of the low-power loop (design review FC6); the
kick turned it into a lasting oscillation.

Fix
---
The start-up circuit now senses the core's current rather than VPTAT: MSENSE takes its gate from
IBIAS, the gate of the bias block's diode MN0 (2u/8u), which carries ptat's bias leg, a mirror unit
like every leg of the core. MSENSE (16u/8u) mirrors that leg eight times against the 0.25 uA load,
so the kick ends once the leg passes about 4 % of its 0.75 uA, far below any state the settling
loop passes through, and a stopped core (no current in any leg) still fires it. The start-up
cell's VPTAT pin became IBIAS; martemp's top level connects it.

A trial that pulled the bias line PB down with the kick as well, so that the amplifier would have
its tail current from EN on, was worse: the second stage's load, biased from PB, held PG up, and at
ss_cold in fast mode the core did not start until 28 us after EN. It was not kept.

Runs
----
Wake deck at ss_cold run by hand with the core's nodes saved (the circuit of commit 717d82a, changed
in a copy of the run's netlist; schematic of the undrawn cells, extracted ptat and chopamp), with
MSENSE at 8u/8u, four times the leg:

- low power, 305 us: VPTAT overshoots to 2.70 V and dips to 0.28 V at 90 us without a kick (the
  one-period average of IBIAS stays above 0.76 V, against 0.91 V settled), then settles at
  1.1637 V by 200 us; wake_us 272.4 (limit 400), and the run took 3.5 minutes, against 35 minutes
  for the oscillating 563 us of the old circuit.
- fast mode, 55 us: wake_us 45.9, against 44.97 before (the kick does not act in fast mode after the
  first capture; the overshoot of FC6 is unchanged).

The eight-fold mirror was then chosen to double the margin at the 0.76 V dip. On the committed
circuit (commit 6780389), ``signoff sim signoff/martemp.toml wake --corner C`` at each corner gave
wake_fast 45.68 us at ss_cold, 40.11 us at tt and 29.34 us at ff_hot (44.97, 39.8 and 34.8 us in
the CI run of 8c15df0), and wake_lp 286.6 us at ss_cold with the record now 425 us long, 197.7 us
at tt and 160.1 us at ff_hot (not measured, 207.4 and 160.4 us before). The figures of the
clean-clone CI run are in the README's results.
