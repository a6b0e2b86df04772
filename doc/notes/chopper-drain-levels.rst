Output chopper between unequal drain levels
===========================================

Symptom
-------
With the load mirror inside the output chopper (see "Load mirror outside the output chopper"), the
residual offset of chopamp was a constant of the circuit rather than of its mismatch. The nominal
circuit gave -252 uV in the first chopofs bench (whole sensor, tt, fast) and -257 uV in the bench on
chopamp alone, while the mismatch samples spread only 13 to 41 uV (sigma) around a mean that grew
with temperature. The frozen offset of the nominal circuit is 10 uV, so chopping did not leave a
fraction of an offset: it made one.

Cause
-----
The output chopper joins each drain of the input pair to the mirror's diode node ND in one half
period and to the Miller node NO in the other. ND is set by the load's VGS at half the tail
current, NO by the VGS of the second-stage transistor M5 at its own current. With M5 at 4u/3u
(L = 3 um against 30 um for the loads) NO sat 10.8 mV above ND at tt. At every swap the drain that
becomes the output must move from V(ND) to V(NO), and that charge comes out of NO through the
Miller capacitor. At two swaps a period this is a dc current into NO proportional to the chopper
frequency and to V(NO) - V(ND), which the loop cancels with an input offset. The same drain step
also reaches the pair's gates through their gate-drain capacitance, and the input chopper hands
that charge to INP with the same sign at every swap.

The ratio of residual to V(NO) - V(ND) is about -24 uV per mV at tt in fast mode. Read as a gain,
it says that the swapped drain capacitance acts as a switched capacitor from NO to ND (roughly
1 Mohm at 1 MHz) that leaves the first stage a gain near 40 with the chopper running, which fits
the slow settling of a weak bench servo below; this reading was not checked by a run of its own.
The drain step depends only on the bias of the two stages, so every sample carries it. Mismatch of
M5 (12 um2) and of the mirrors that feed the two stages moves V(NO) - V(ND) from sample to sample,
and the two VGS of unlike devices drift apart with temperature.

Fix
---
M5 is built like the loads: L = 30 um at the same current density, 38.8u/30u for its 6 uA against
10u/30u for each load's 1.5 uA. At equal density (40 um) NO still sat 4.8 mV below ND, because M5's
drain is at OUT, about 1.3 V above the loads' drains, and its drain voltage lowers its VGS. That
difference stays within 4.4 to 5.5 mV over the three corners, so M5 is 3 % narrower than four loads.
V(NO) - V(ND) is then +0.27 to +0.31 mV in fast mode and -0.21 to -0.26 mV in low power at the
three corners, against +10.8 mV (fast) and +14.2 mV (low power) at tt before. Its power-down switch
M5EN is twice as wide as MLEN (20 um) so that both sources sit equally high above VSS. The input
pair and the loads keep their 300 um2.

M5 adds about 1100 um2 of gate to NO. For the loop's phase margin the second stage was later
doubled at the same current density (M5 as eight 9.7u/30u units at 12 uA, M5EN 40 um), which keeps
V(NO) - V(ND) as it is here (design note "Loop phase margin read from a voltage ratio"). The margins
that loopstab gave for this fix came from the voltage ratio alone, which overstates them.

Runs
----
Every run below is the chopofs bench on chopamp alone (``benches/chopofs.sp``), run by hand on the
nominal circuit at tt in fast mode unless the table says otherwise, with the servo gain at 0.3 and
24 settling periods. The variant netlists changed only the devices named. V(NO) - V(ND) comes from
the operating point with the chopper held.

====================  ==============================================  ================  ==============
run                   change                                          V(NO) - V(ND)     residual
====================  ==============================================  ================  ==============
first circuit         none (M5 4u/3u, M5EN 4u/0.45u)                  +10.8 mV          -257.4 uV
ideal output          SO1 to SO4 as ideal switches (1 kohm)           +10.8 mV          -265.1 uV
output gap            ideal SO switches, break before make            +10.8 mV          -174.5 uV
output overlap        ideal SO switches, make before break            +10.8 mV          -430.5 uV
ideal input           input NMOS as ideal switches, PMOS removed      +10.8 mV          -197.9 uV
half frequency        chopper at 500 kHz, fast-mode bias              +10.8 mV          -124.5 uV
M5 wider              M5 5.4u/3u                                      -36.2 mV          +395.9 uV
M5 of load units      M5 40u/30u, M5EN 20u                            -4.8 mV           +67.7 uV
same, ss_cold                                                         -4.4 mV           +44.6 uV
same, ff_hot                                                          -5.5 mV           +107.2 uV
fix                   M5 38.8u/30u, M5EN 20u                          +0.31 mV          -8.1 uV
first circuit         reltol 1e-5                                     +10.8 mV          -258.8 uV
fix                   reltol 1e-5                                     +0.31 mV          -8.07 uV
====================  ==============================================  ================  ==============

The bench runs at reltol 1e-4. The two runs at 1e-5 moved the residual by 1.4 uV and 0.03 uV, so
the figure is converged at the bench's tolerance.

Ideal switches on either chopper leave most of the residual, so the switches' own charge is not its
source. Halving the chopper frequency halves it, and it follows V(NO) - V(ND) through zero as M5
is changed. Junction leakage of the switches at 105 C, the switch sizes and the dead-time mismatch
were not run on their own: after the fix the residual at ff_hot is under 10 uV, which bounds all
three there. The window difference of the phases is 0.30 to 0.40 ns in every run.

The servo gain was chosen on the first circuit: at 0.03 the per-period mean was still moving by
2.6 uV a period after 100 periods (-223.6 uV), at 0.1 it reached -253.8 uV after 58 periods, at 0.3
it settled to -257.4 uV within 0.1 uV by the 20th period, and at 1 it rang before settling to the
same value.

Result
------
The fixed schematic, nominal circuit, from the runs by hand above:

=========  ===============  ===============
corner     fast             low power
=========  ===============  ===============
tt         -8.1 uV          +0.33 uV
ss_cold    -5.6 uV          +0.43 uV
ff_hot     -9.7 uV          +1.56 uV
=========  ===============  ===============

The mismatch samples, ``signoff sim signoff/chopamp.toml chopofs -j 2`` on the fixed schematic (20
samples at each corner and speed, with the logic-pin wiring of "Logic pins of the chopofs bench"):

=========  ==========  =====  =========  ========  ================  ================
corner     speed       ended  mean       sigma     |mean| + 3 sigma  frozen, 3 sigma
=========  ==========  =====  =========  ========  ================  ================
tt         fast        20/20   -4.6 uV   16.3 uV   53.6 uV           2.32 mV
tt         low power   20/20   +0.5 uV    8.4 uV   25.7 uV           2.19 mV
ss_cold    fast        20/20   -4.0 uV   11.8 uV   39.3 uV           2.28 mV
ss_cold    low power   20/20    0.0 uV    6.5 uV   19.7 uV           2.19 mV
ff_hot     fast        20/20   -3.5 uV   22.5 uV   70.9 uV           2.37 mV
ff_hot     low power   20/20   +4.4 uV   12.5 uV   41.8 uV           2.32 mV
=========  ==========  =====  =========  ========  ================  ================

All 120 runs ended. The frozen column is |mean| + 3 sigma of the frozen offset in the same runs.
A run takes about 80 s in fast mode and 50 s in low power on one thread. The residual meets the
specification's 60 uV everywhere except ff_hot in fast mode, at 70.9 uV.

The spread has the same cause as the constant. On the 20 samples at ff_hot in fast mode, V(NO) -
V(ND) from the operating point with the chopper held (0.90 mV sigma) and the residual correlate
with -0.91, at -22.6 uV per mV. With MT and M6 drawn at four times their area (4u/8u units, same
W/L) the same operating points give 0.49 mV sigma, so the current ratio of the two PMOS mirrors is
the larger share. That change was not simulated in transient and is not in the schematic.
