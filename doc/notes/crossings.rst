Crossing runs
=============

The crossings are the corners that the specification's ranges allow beyond the three locked ones:
ss at -40 C and ff at 105 C, both with the low supply (3.0 V, VDDD 1.08 V) and typical passives,
and ss and ff MOS at 27 C with the passives and HBTs at the opposite extreme (bcs with ss, wcs with
ff). ``crossings/crossings.toml`` runs slope, loop_pm, buffer_pm, supply_shift, chop_window,
chopofs on the nominal circuit, and the whole sensor from power-down at the two extreme CLK
waveforms (40 % duty with 10 ns edges, 60 % duty with 1 ns edges) at the two supply-low crossings.
Every cell is its schematic there, with the estimated wire loads of the top level. ``make
crossings`` runs it once, outside CI, and writes ``doc/crossings-table.md`` from signoff's table.

First run
---------
``make crossings`` on the circuit of commit 717d82a (2026-12-26, 41 core-minutes, 7.4 minutes on
8 cores): every row met except the two function rows, which had no figure because 6 of their 8
runs stopped with "timestep too small":

- ss, 3.0 V, -40 C: all four runs, in an npn13G2 unit of Q1, at 7.3 and 27.6 us in fast mode and
  at 120 and 211 us in low power.
- ff, 3.0 V, 105 C: the low-power run at 40 % duty and the fast run at 60 % duty, in Q1 as well.

Worst figures of the rows that were met: slope 5.017 mV/K (ff MOS with wcs passives, low power),
loop_pm 59.2 deg (ff, 3.0 V, 105 C, fast, from the voltage ratio alone that loopstab then took),
buffer_pm 67.2 deg (ss with bcs passives, low power), supply_shift 0.0098 C, chop_window 0.56 ns,
chop_offset of the nominal circuit -22.5 uV (ff, 3.0 V, 105 C, fast); the two function runs that
ended gave 0.26 and 0.47 C.

Mending
-------
The fast run at ss, 3.0 V, -40 C, 40 % duty, 10 ns edges, run by hand from its deck, stopped at
7.308 us as in the crossing run, and ended with ngspice's truncation-error factor at 7 in place of
the fixture's 40 (error 0.093 C) and also with reltol 1e-4 (0.091 C). The same crossing runs with
the start-up circuit of design note "Start-up kick firing again in low power at ss_cold", still at
trtol 40, stopped again (all four at ss, -40 C, in Q1; two at ff, 105 C, in the EN level shifter),
so the start-up change alone does not mend them. With the function bench at trtol 7 and its
low-power reading moved after the 400 us wake-up limit (``signoff sim crossings/crossings.toml
function`` at each of the two corners), all four runs at ss, -40 C ended (0.060 to 0.144 C) and
the two at ff, 105 C with 1 ns edges ended (0.258 and 0.444 C), while both at ff, 105 C with 10 ns
edges stopped in Q1, 1.8 us (fast) and 4.7 us (low power) after EN. Each of those two, run by hand
from its deck, ended at trtol 1 (0.259 and 0.444 C, 707 and 745 s) and at trtol 7 with reltol 1e-4
(0.259 and 0.444 C, 843 and 855 s). The function bench now runs at trtol 1. The crossing table is
rewritten by ``make crossings`` on the committed circuit (below).

Second run
----------
``make crossings`` on the circuit of commit 6780389 (2026-12-26, function at trtol 1, 17 minutes
on 8 cores, 125 core-minutes): SIGNOFF PASS, every run ended and every row met; the table in
``doc/crossings-table.md`` is this run's. The function rows gave 0.057 to 0.444 C (worst ff,
3.0 V, 105 C, low power, both CLK waveforms). loop_pm is 59.0 deg at its worst (ff, 3.0 V, 105 C,
fast), from the voltage ratio alone and supply_shift -0.072 C (ss, 3.0 V, -40 C, low power, 0.00045 C in the first run). The two
function cases that needed trtol 1 (ff, 3.0 V, 105 C, 10 ns edges) are not rows of the project's
configuration, whose CI is already over its budget; they are listed in ``signoff/pending``.
