Start-up relaxation without the Miller preset
=============================================

Symptom
-------
With the power-down preset of the Miller capacitor taken out (NO held at VSS instead of VDD), the
fast-mode wake-up at tt grew from 24 us to 52 us, and a chopped run of the loop stopped with
"timestep too small" in Q1 at 12.6 us.

Cause
-----
With NO low at wake-up the second stage is off, so its current-source load pulls PG back up to VDD
within 1 us of the start-up kick and turns the core off again. VPTAT then decays until the start-up
circuit kicks once more. The kick and the amplifier took turns for several microseconds (PG between
2.4 V and 3.2 V, PCAS between 1.4 V and 2.3 V), and the fast swings of VA in this relaxation stopped
the simulator in Q1.

Fix
---
The preset of the design review (DR7) was restored: power-down pulls NO and ND to VDD and opens the
sources of the first-stage load and of the second stage. At wake-up the second stage starts on and
pulls PG down together with the start-up kick, and the loop captures in one pass. The preset also
leaves the Miller capacitor near 0 V, so the low-power slew is short.
