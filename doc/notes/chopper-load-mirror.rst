Load mirror outside the output chopper
======================================

Symptom
-------
With the chopper running, the residual offset of the loop amplifier (chopofs) followed its frozen
offset sample by sample: at tt on the schematic, the residual was 0.9 (fast) and 0.7 (low power)
times the frozen offset, with a correlation of 0.87 and 0.86 over the samples that ran, and its
|mean| + 3 sigma was 1.9 mV fast and 1.4 mV in low power against the 60 uV of the chop_offset row.
Chopping removed only a small part of the offset.

Cause
-----
The output chopper sat between the drains of the input pair and the load mirror: the pair's drains
were swapped onto the mirror's diode node ND and output node NO. The mirror itself was fixed, ML1
always the diode and ML2 always the output, so its mismatch entered NO in the same sign in both
phases and was never chopped. The 300 um2 load is in strong inversion with a lower gm/ID than the
pair, and its offset referred to the input was the larger share of the frozen offset.

Fix
---
Each load transistor now sits on its own drain of the pair (ML1 on D1, ML2 on D2) with their gates
on ND, and the four output-chopper switches choose which drain is the diode side (joined to ND) and
which is the output (joined to NO). With Q high, D2 is the diode and D1 the output; with QB high, the
roles swap. The load mismatch then changes sign with the phase together with the pair's, and the
loop averages both out. The switches carry no dc current (the gates of the loads and of the second
stage draw none), so they add no offset of their own in the settled state.

Result
------
``signoff sim signoff/martemp.toml chopofs --corner tt`` on the schematic, 20 samples per speed;
runs that stopped in the simulator (see the note on clocked transients) give no figure:

============================  ==========================  ============================
figure (tt, schematic)        fast (10 samples ran)       low power (18 samples ran)
============================  ==========================  ============================
residual, mean                -259 uV                     -150 uV
residual, sigma               44 uV                       16 uV
residual, |mean| + 3 sigma    391 uV                      198 uV
frozen, |mean| + 3 sigma      1.67 mV                     1.52 mV
correlation with frozen       0.34                        0.14
============================  ==========================  ============================

The spread fell by a factor of 14 (fast) and 28 (low power). What remained was a systematic offset
of the same sign in every sample, still above the 60 uV of the row. Its cause, the step between the
levels of ND and NO that the output chopper puts on the pair's drains, and its fix are in
"Output chopper between unequal drain levels". The input-chopper switches at half their width
moved the fast residual of sample 1 from -237 uV to -212 uV (one run by hand on the deck that
signoff wrote), so their charge is a small part of it; the same run with half-width output-chopper
switches stopped in the simulator and gave no figure.
