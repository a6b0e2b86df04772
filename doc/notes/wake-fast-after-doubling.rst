Fast wake-up after the second stage was doubled
===============================================

Symptom
-------
With chopamp's second stage doubled for the loop's phase margin, wake_fast in the sensor bench is
48.09 us at ff_hot, 48.05 us at tt and 49.02 us at ss_cold (clean-clone CI run of d4f16dc), against
the 40 us limit. ff_hot met the limit before the change, at 24.75 us (CI run of fe67115).

Cause
-----
Copies of the sensor bench's run folders (extracted ptat and chopamp, schematic of the other cells)
were run with the core's nodes saved. At tt, EN rises at 5 us with NO and PG preset at VDD. M5 turns
on hard before the bias exists and pulls PG from 3.3 V to 1.13 V by 6.5 us, 0.82 V below its
settled 1.95 V, so VPTAT sits near 2.9 V from 7 to 14 us. The loop brings VPTAT back to 1.95 V by
18 us. From there VOUT, PG, NO, ND, PB, PCAS and IBIAS approach their final values together with a
time constant of about 7 us (VPTAT 119 mV above final at 25 us, 14 mV at 40 us), and the one-period
mean of VOUT is within 2.5 mV of final at 48 us after EN. ff_hot follows the same course (PG down to
1.25 V against 2.24 V settled, VPTAT up to 3.26 V).

During the tail the loop moves PG far more slowly than the first stage's transconductance and the
Miller capacitor would give for the VB - VAM seen then (about 2 mV/us at 4 mV of error), so the tail
is not set by the crossover of 51 kHz that loopstab reports at tt in fast mode. Its origin was not
found. A preset that removes the overshoot shortens only the first 13 us; the tail alone then still
needs about 7 us per factor of e.

Attempts
--------
1. NO and ND preset to VSS in power-down (NMOS switches on ENHB in place of MPNO and MPND), and NO
   joined to ND through an NMOS switch while the start-up circuit's KICK node is high, so that the
   second stage starts balanced against its load. Run at the three corners on copies of the
   extracted chopamp: no wake-up within the 80 us record at any corner (75 us, the end of the
   record, at each). With NO floating low, the fall of PG coupled through the Miller capacitor
   drove NO and ND to -0.5 V, the second stage stayed off, its load pulled PG back up, and the
   start-up kick fired again at 14 us, as in the design note "Start-up relaxation without the Miller
   preset". Not kept.

2. M5EN switched by the start-up circuit's RUN instead of ENH, so that M5 cannot pull PG before
   the core runs (tt and ff_hot, copies of the extracted chopamp). The dip of PG shrank (least PG
   1.58 V at tt and 1.98 V at ff_hot), but the loop then swung back up to VPTAT 2.78 V at 14 us at
   tt and ran into the same tail: wake_fast 52.36 us at tt and 48.72 us at ff_hot. Not kept.
3. Attempt 2 with NO joined to ND while KICK is high. ff_hot gave 47.52 us. At tt the core never
   started (VOUT 1.9 mV at 80 us), a dead state. Not kept.

Three attempts leave ff_hot above 40 us. The row stays in ``signoff/pending`` with the figures of
the CI run of d4f16dc. The tail of about 7 us has to be understood before another preset is
drawn.
