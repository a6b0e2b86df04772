Loop phase margin read from a voltage ratio
===========================================

Symptom
-------
loopstab printed loop_pm as 63.7 to 84.4 deg over the three corners and both speeds (clean-clone CI
run of fe67115), from -V(PGA)/V(PG) with a voltage source between the amplifier output PGA and the
mirror gate PG. The loop had far less. With the loop closed and the chopper held in phase 1, a
1 mV step in series between PGA and PG made PGA ring at about 51 kHz at ff_hot in fast mode, each
extremum 0.40 of the one before, a damping factor near 0.28.

Cause
-----
A voltage ratio at a break is the loop gain only where the side that drives the break has a far
lower impedance than the side that loads it. At PGA the second stage (M5, then 38.8u/30u at 6 uA
in fast mode) drives the gates of the eighteen 10 um x 80 um mirror devices on PG, 14,400 um2 of
gate, and near the crossover its output impedance is comparable to that of the load. The same load
puts the second pole of the loop at PG, close to the crossover.

Bench
-----
loopstab makes two ac runs at its checked state. The first injects a voltage at the break and
gives Tv = -V(PGA)/V(PG). The second injects a current into the node between the amplifier side and
the mirror side and gives Ti, the part of that current which flows into the amplifier side over the
part which flows into the mirror side. The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), Middlebrook's
double injection, which holds whatever the impedances on either side. On a loop of controlled
sources with finite impedances on both sides of the break, run in a scratch deck, the combination
matched the analytic loop gain to 1e-12, where the voltage ratio alone was off by a factor of up
to 1e5.

Before any change to the circuit, the bench gave these margins (``signoff sim
signoff/martemp.toml loopstab --corner tt,ss_cold,ff_hot`` on d328184's circuit, extracted ptat and
chopamp, schematic of the other cells):

=======  ==========  ===========  ==========
corner   speed       margin       crossover
=======  ==========  ===========  ==========
ff_hot   fast        37.4 deg     48.2 kHz
ff_hot   low power   44.1 deg     15.3 kHz
tt       fast        48.9 deg     44.7 kHz
tt       low power   47.6 deg     14.8 kHz
ss_cold  fast        52.8 deg     43.1 kHz
ss_cold  low power   53.7 deg     13.6 kHz
=======  ==========  ===========  ==========

Fix
---
The second stage is doubled. M5 is eight 9.7u/30u units (77.6 um), M6 sixteen 2u/4u units, and
M5EN 40 um, so the second stage carries 12 uA in fast mode and 1.5 uA in low power. The current
density of M5 and M5EN stays that of the loads and MLEN, so V(NO) - V(ND) with phase 1 held is
+0.075 mV at tt and +0.477 mV at ff_hot in fast mode, as before the change. The gm of M5 doubles
against the same load on PG, and the crossover stays near 50 kHz in fast mode.

Four units of 19.4 um at the same current density were drawn first. They put NO 2.7 mV below ND,
and the low-power loop residual moved to 28 to 39 uV, so M5 keeps the unit width of the loads.

Runs
----
The trials below were made on copies of the run folders of loopstab and sensor, with the named
devices of the extracted chopamp edited, extracted ptat, schematic of the other cells. The margin
is the worst of the three corners in both speeds, the crossover is at ff_hot in fast mode, and
wake_fast is from the sensor deck at ff_hot and tt.

=============================  =============  ==========  ===============
change                         margin         crossover   wake_fast
=============================  =============  ==========  ===============
none                           37.4 deg       48.2 kHz    24.75 / 40.76 us
RZ 96 um (twice)               38.9 deg       48.8 kHz
RZ 150 um                      41.8 deg       49.4 kHz
CC 74 um (8.2 pF)              45.7 deg       44.0 kHz    42.69 / 37.84 us
CC 80 um (9.6 pF)              59.1 deg       37.8 kHz    52.79 / 52.97 us
second stage x 1.5             50.2 deg       50.9 kHz    41.58 / 40.48 us
second stage x 1.5, CC 74 um   56.6 deg       46.8 kHz    50.66 / 51.04 us
second stage x 2               57.8 deg       53.7 kHz
input reservoirs 20 um         50.1 deg       58.6 kHz
=============================  =============  ==========  ===============

In the loopstab trials the second stage was made 1.5 or 2 times as wide (M5 and M6), in the sensor
trials of x 1.5 units were added. The input reservoirs were cut only to see their own lag; they
stay at 58 um.

After the change, ``signoff sim signoff/martemp.toml loopstab --corner tt,ss_cold,ff_hot`` gives
(extracted ptat and chopamp, schematic of the other cells):

=======  ==========  ===========  ==========
corner   speed       margin       crossover
=======  ==========  ===========  ==========
ff_hot   fast        60.5 deg     53.9 kHz
ff_hot   low power   57.9 deg     17.1 kHz
tt       fast        65.8 deg     51.2 kHz
tt       low power   70.1 deg     14.3 kHz
ss_cold  fast        74.2 deg     48.4 kHz
ss_cold  low power   70.1 deg     14.5 kHz
=======  ==========  ===========  ==========

The same step as above at ff_hot in fast mode now rings with each extremum 0.16 of the one before.
At the four crossing corners beyond the locked ones (``signoff sim crossings/crossings.toml
loopstab``, schematic of every cell) the margin is 60.3 to 74.3 deg, worst at ff, 3.0 V, 105 C in
low power.

Wake-up
-------
``signoff sim signoff/martemp.toml sensor --corner tt,ss_cold,ff_hot`` on the changed circuit
gives wake_fast 49.02 us at ss_cold, 48.05 us at tt and 48.09 us at ff_hot, against 49.83, 40.76
and 24.75 us before (clean-clone CI run of fe67115). wake_lp is 244.56, 193.60 and 117.28 us
against 285.96, 198.36 and 160.12 us. In the fast-mode record at ff_hot, VOUT, NO, PG and PCAS
approach their final values together with a time constant of about 7 us from 22 us after EN on,
after the overshoot of design review FC6. The loop with 37 deg had swung back to within 0.5 C
sooner at ff_hot. The slow mode itself was not isolated, and the FC6 preset, which would remove
the overshoot that excites it, is not built.
