Drawn loop amplifier
====================

The chopamp cell is drawn by one Magic script, ``layout/chopamp.tcl``. ``make layout`` runs it in
batch with the PDK's Magic technology and writes ``build/layout/chopamp.gds`` (and ``chopamp.mag``)
in under a second. Every shape is painted by the script. No kit cell or PCell is used.

.. image:: ../img/chopamp_layout.png

Floorplan
---------

The cell is 278.6 um by 214.25 um (59,690 um2). The capacitors and RZ are placed on the left, the
transistors in one column on the right, and a bus of Metal3 spines between them.

.. list-table::
   :header-rows: 1

   * - block
     - place (um)
     - contents
   * - input capacitors
     - x 1.4 to 121.6, y 13.4 to 133.6
     - CINP and CINN as four 58 x 58 um cap_cmim units at 61 um pitch on one VSS plate
   * - CC
     - x 1.4 to 70.6, y 146.4 to 215.6
     - one 68 x 68 um cap_cmim, bottom plate on NO
   * - RZ
     - x 82.0, y 161.0 to 209.0
     - straight rppd, w 0.5 um, l 48 um
   * - bus
     - x 128.3 to 150.7
     - 23 Metal3 spines at 1 um pitch, one for each net
   * - transistor column
     - x 152.0 to 280.0, y 9.5 to 155.2
     - eleven rows of sg13_hv MOS in one ThickGateOx region

The rows of the transistor column, bottom up:

.. list-table::
   :header-rows: 1

   * - row
     - y (um)
     - x of the devices (um)
     - contents
   * - M5
     - 10.0 to 39.8
     - 154.6 to 277.4
     - M5 as eight 9.7u/30u units in two rows
   * - enable
     - 39.8 to 55.8
     - 213.2 to 218.8
     - MLEN (10u/0.45u) and M5EN as four 10u/0.45u units
   * - loads
     - 55.8 to 77.8
     - 185.2 to 246.8
     - ML1 and ML2 as 5u/30u units in two rows
   * - output chopper
     - 77.8 to 87.2
     - 208.6 to 223.4
     - SO1, SO3, SO4 and SO2 (1u/0.45u)
   * - input chopper, NMOS
     - 87.2 to 96.6
     - 208.6 to 223.4
     - SIN1, SIN3, SIN4 and SIN2 (1u/0.45u)
   * - input chopper, PMOS
     - 98.1 to 107.5
     - 208.7 to 223.3
     - SIP1, SIP3, SIP4 and SIP2 (1u/0.4u), NWell on VDD
   * - pair
     - 108.7 to 142.3
     - 200.2 to 231.8
     - M1 and M2 as 10u/15u units in two rows, NWell on T
   * - tail
     - 143.5 to 154.7
     - 158.6 to 273.4
     - MT and M6 as twenty 2u/4u units, two dummies, then MPND, MPNO and MPO (1u/0.4u), NWell on VDD

Rows and routing
----------------

Every row is built the same way from its base upwards: a contacted tie row across the whole column,
the Metal2 tracks of the gate nets, the devices, and the Metal2 tracks of the diffusion nets. Tracks
are 0.4 um wide at 0.8 um pitch. Each device is a strip of diffusion with its gates side by side.
Every contacted diffusion column rises on Metal1 to its net's track, and every gate is contacted on
poly below the diffusion and drops on Metal1 to its track. The tracks run left into the bus, where a
Via2 joins each to its net's spine. Every track of a channel runs to the last stub of that channel,
so the nets of a switch pair carry the same length of Metal2.

The Metal2 of each tie row runs from the tie's spine to the right edge of the column and shields
the tracks of one row from those of the next. The three switch rows also have a Metal2 line on the
tie's net between the gate tracks and the diffusion tracks (see Clock coupling).

The capacitors and RZ join the spines on Metal4 lines with a Via3 at the spine. A capacitor's top
plate reaches Metal4 through a TopVia1 and a Via4 on a Metal5 island outside the bottom plate. The
lower input units leave below the block and the upper ones above it, on lines that do not cross. The
VSS plate of the input units and CC's bottom plate (NO) each reach Metal4 through a Via4 on a tab
at their right side. CC's top plate runs on TopMetal1 to a via stack at the top end of RZ.

Matching
--------

The input pair is a cross-coupled quad. The lower row holds M1 and M2, and the upper row M2 and M1.
The two units of each device lie on a diagonal, so M1 and M2 share one centroid in both directions.
The units of a row share the T diffusion at its centre. The pair has no end dummies. A dummy with
its gate on D1 or D2 adds its gate capacitance to the drain, and the output chopper turns the charge
it takes at every clock edge into a residual offset of about 1 mV.

The loads ML1 and ML2 are drawn in the same way, with 5u/30u units on the shared SL diffusion, their
gates on ND and no dummies.

The tail row interleaves MT and M6 on PB. Its drain columns are OUT, OUT, T, OUT, OUT, OUT, OUT, T,
OUT and OUT, each shared by the two units beside it, so the four MT units sit symmetric about the
centre of the strip. A dummy with every terminal on VDD closes each end. M5 has its eight units in
two rows of four, on alternating OUT and S5 columns. They keep the 9.7 um width of the loads' VGS
match (design note "Output chopper between unequal drain levels"): four units of 19.4 um at the
same current density put NO 2.7 mV below ND.

Each chopper row holds four identical single-gate switches, 3 um apart and all in the same
orientation, with the input (or drain) side on the left. The switches of a pair, driven by the same
phase, take mirror positions in the row: the outer two (SIN1 and SIN2 on P1, SO1 and SO2 on Q) and
the inner two (SIN3 and SIN4 on P2, SO3 and SO4 on QB). The PMOS half of the input chopper is a
copy of the NMOS row.

The four input units are crossed over: INP takes the lower left and upper right units, INN the
lower right and upper left.

The extraction gives the nets of each pair nearly the same wiring capacitance:

.. list-table::
   :header-rows: 1

   * - nets
     - wiring (fF)
   * - G1, G2
     - 112.7, 111.8
   * - D1, D2
     - 98.1, 102.5
   * - INP, INN
     - 107.4, 93.1
   * - NO, ND
     - 402.2, 161.9

NO also carries CC's bottom plate and its Metal4 line, and its tracks to the two M5 rows, which ND
has no counterpart for.

Clock coupling
--------------

Charge from a clock phase into D1 or D2, or into G1 or G2, that does not cancel between the phase
and its complement is demodulated by the output chopper into an offset. At about 10 uA/V of
first-stage gm, 3 fC per transition gives about 0.6 mV. The nets of each pair must therefore see
the same wiring capacitance to every phase. ``make coupling`` extracts the cell and prints these
capacitances with ``layout/coupling.py``.

In the drawing of a0cac0b, D1 had 1.21 fF to QB against 0.08 fF on D2. In each switch row the gate
tracks and the diffusion tracks ran side by side from the bus to the switches, 2.9 um apart. The
switches take only the middle 15 um of the column, so for about 70 um nothing lay between the two
channels, and the top gate track faced the first diffusion track: QB and D1 in the output chopper
row, P2 and INP in the NMOS input chopper row, P2B and INP in the PMOS one. Cut into pieces in the
extraction, the QB track showed the coupling spread evenly along that run (about 14 aF/um). Two
spines added more. QB's spine lay beside INP's, and OUT's beside INN's (8.2 fF) and G1's (2.2 fF).

Each switch row now has a Metal2 line on the tie's net between its gate and diffusion tracks, which
makes the column 2.4 um taller. The Metal2 of the tie rows starts at the tie's spine rather than at
the column edge, because the tracks of neighbouring rows also face each other in the bus gap. In
the bus, VSS lies between QB and INP, and OUT is the last spine.

Wiring capacitance in fF from ``make coupling``, before (a0cac0b) and after (01cb6e5):

=======  =====  =====  =====  =====  =====  =====
a0cac0b  P1     P1B    P2     P2B    Q      QB
=======  =====  =====  =====  =====  =====  =====
INP      0.100  0.104  1.319  1.324  0.071  0.208
INN      0.068  0.229  0.075  0.073  0.046  0.046
G1       0.023  0.067  0.031  0.075  0.000  0.000
G2       0.022  0.072  0.026  0.076  0.000  0.000
D1       0.064  0.051  0.054  0.051  0.280  1.208
D2       0.078  0.045  0.045  0.045  0.066  0.075
NO       0.045  0.045  0.045  0.045  0.066  0.075
ND       0.169  0.055  0.055  0.055  0.086  0.089
=======  =====  =====  =====  =====  =====  =====

=======  =====  =====  =====  =====  =====  =====
01cb6e5  P1     P1B    P2     P2B    Q      QB
=======  =====  =====  =====  =====  =====  =====
INP      0.061  0.074  0.075  0.108  0.038  0.045
INN      0.069  0.058  0.083  0.073  0.047  0.054
G1       0.022  0.059  0.030  0.073  0.000  0.000
G2       0.021  0.064  0.026  0.075  0.000  0.000
D1       0.047  0.044  0.054  0.051  0.070  0.084
D2       0.039  0.038  0.045  0.045  0.060  0.075
NO       0.039  0.038  0.045  0.045  0.060  0.075
ND       0.047  0.046  0.053  0.053  0.078  0.086
=======  =====  =====  =====  =====  =====  =====

Every difference within a pair is now below 0.04 fF. OUT couples 0.23 fF to each of G1 and G2 and
0.12 fF to INN. ``make coupling`` on the drawing with the doubled second stage (commit d4f16dc)
prints the same table to the last digit.

``signoff sim signoff/chopamp.toml chopofs --corner ff_hot --samples 8 --at speed=1 -j 3`` gives
the chopped residual below in uV (offset_uv of each run). The layout column is the run on 01cb6e5, and
the schematic column the same command with ``--schematic`` on b996d33, whose schematic is the same.

======  =========  ======
sample  schematic  layout
======  =========  ======
1       -44.0      23.2
2       11.0       82.8
3       -3.7       58.7
4       53.0       19.3
5       -30.3      60.5
6       7.9        -131.4
7       -53.1      -113.8
8       6.4        -44.3
mean    -6.6       -5.6
sigma   34.6       81.8
row     -110.3     -250.9
======  =========  ======

The mean residual is near zero on the layout, against -140 to -610 uV per run with the drawing of
a0cac0b. The row (mean and three sigma) misses its limit of 60 uV on the schematic as well. The
spread from sample to sample is larger on the layout. The differences left in the tables would
shift every sample alike, so they do not explain it.

Ties and wells
--------------

Each NMOS row has a contacted tie row on VSS (hv P+ diffusion, 0.5 um wide) across the column at
its base. The largest distance from N+ diffusion outside an NWell to a tie is 7.75 um, in the enable
row, whose 10 um diffusions lie between two tie rows.

The PMOS rows sit in three NWells, 1 um apart. The input chopper's and the tail row's wells are tied
to VDD. The pair's well holds its two rows and is tied to T, because M1 and M2 have their bodies on
T in the schematic. Each PMOS row has an N+ tie row across the column at its base.

Ports
-----

Every label is in the top cell, on the net's Metal3 spine in the bus.

.. list-table::
   :header-rows: 1

   * - net
     - spine x (um)
   * - VDD
     - 128.5
   * - ENH, ENHB
     - 129.5, 130.5
   * - PB
     - 131.5
   * - P1, P1B, P2, P2B
     - 132.5, 133.5, 134.5, 135.5
   * - Q, QB
     - 136.5, 137.5
   * - VSS
     - 138.5
   * - INP, INN
     - 139.5, 140.5
   * - OUT
     - 150.5

ENHB drives no device in the schematic. Its spine is a 10 um piece of Metal3 that carries only the
label.

Extraction
----------

``signoff extract signoff/chopamp.toml chopamp`` writes ``build/extracted/chopamp.spice``, which
the LVS matches. It holds 33 sg13_hv_pmos (the two tail dummies among them), 25 sg13_hv_nmos, five
cap_cmim (four 58u x 58u and one 68u x 68u), one rppd and 1,385 fF of wiring capacitance. The
dummies have every terminal on VDD, so they carry no current in a simulation.

Checks
------

Figures from ``signoff run signoff/chopamp.toml --only drc,lvs,pex -j 3`` on commit 01cb6e5 (10 s
wall), the layout built by ``make layout`` from the same commit:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit KLayout deck, one thread)
     - no violation
   * - lvs (Magic and netgen)
     - 42 devices and 24 nets match uniquely
   * - pex
     - 1,173 fF of wiring
   * - chopamp.area_um2
     - 59,690

``signoff run signoff/chopamp.toml --only faults -j 3`` on the same commit passes. The planted
fault (``tests/faults/chopper_gate_phase.patch``, SIN4 on P1) is caught by the LVS. The chopofs
figures of that commit, whose bench still held lvlshift, clkgen and bias, are given under Clock
coupling, and those of the present bench under Offset bench of the amplifier alone.

``make rules`` measures two of the kit's rules on the built GDS with ``layout/rules.py``:

.. list-table::
   :header-rows: 1

   * - check
     - worst figure
     - limit
   * - LU.b, N+ outside NWell to a substrate tie
     - 7.75 um at (214.22, 33.40)
     - at most 20 um
   * - M1.e, Metal1 beside lines wider than 0.3 um
     - nothing within 0.66 um
     - at least 0.22 um
   * - Mn.e, Metal2 beside lines wider than 0.39 um
     - 0.40 um
     - at least 0.24 um
   * - Mn.e, Metal3
     - 0.60 um
     - at least 0.24 um
   * - Mn.e, Metal4 and Metal5
     - nothing within 0.72 um
     - at least 0.24 um
   * - Mn.f, Metal5 beside lines wider than 10 um
     - nothing within 1.8 um
     - at least 0.6 um
   * - M1.f, Mn.f on Metal2 to Metal4, TM2.bR
     - no such line
     - 0.6 um, 5 um

Offset bench of the amplifier alone
-----------------------------------

``signoff/chopamp.toml`` holds chopamp and no other cell of the sensor, so its chop_offset row is
judged on the extraction. Its bench ``chopofs`` (``benches/chopofs_alone.sp``) drives the pins of
the cell as lvlshift, clkgen and bias drive them in martemp's chopofs bench, which keeps those
three cells as schematics. The inputs, the servo and the PG load are the same in both benches.

.. list-table::
   :header-rows: 1

   * - pin
     - bench drive
   * - P1, P1B, P2, P2B, Q, QB
     - PULSE from VSS to VDD through 1 kohm, 40 fF of wiring; each ramp is set so that the 10-90 %
       edge at the pin equals clkgen's
   * - ENH, ENHB
     - VDD and VSS through 1 kohm, 60 fF of wiring
   * - PB
     - the current that bias sinks from PB, into one 2u/4u sg13_hv_pmos diode in fast mode and
       into that unit and seven more behind a 2u/0.4u switch in low power, as in bias; 80 fF of
       wiring
   * - INP
     - the servo through 180 kohm of rsil
   * - INN
     - the core's common level through 180 kohm of rsil
   * - OUT
     - gates of 18 mirror units (10u/80u) and 80 fF

The corner reaches the deck only through its supply, so the deck picks each corner's values by
VDD (3.0, 3.3 or 3.6 V). A run at another supply, for example ``--at vdd=3.0`` at tt, therefore
takes the edges and times of ss_cold.

What the bench copies was read on the nominal circuit at each corner from a copy of martemp's
chopofs deck with save and wrdata lines added (``signoff sim`` of that copy with ``--corner
tt,ss_cold,ff_hot --samples 0``, once in each speed, on d93fba9, extracted chopamp, schematic
lvlshift, clkgen and bias). The 10-90 % edges, the dead times and the timing of Q and QB agree
between the two speeds within 5 ps, so one set a corner serves both.

=========  ============  =============  =============  =================  ===============
corner     edges (ns)    P1 off to P2   P2 off to P1   PB, fast / low     bias current,
                         on (ns)        on (ns)        power (V)          fast / low (nA)
=========  ============  =============  =============  =================  ===============
tt         0.22 to 0.37  15.63          15.17          2.3229 / 2.5621    760.6 / 762.3
ss_cold    0.24 to 0.37  17.68          17.21          1.9361 / 2.1444    758.1 / 759.4
ff_hot     0.21 to 0.41  13.95          13.43          2.7271 / 3.0047    763.2 / 766.7
=========  ============  =============  =============  =================  ===============

The slowest edges are the falls of P1B and both edges of QB. Q and QB change with the phase that
opens: Q rises 0.33 to 0.39 ns and QB falls 0.12 to 0.22 ns after P1 rises, and both change 0.01
to 0.26 ns before P2 rises. The P1 window is 0.41 to 0.46 ns longer than the P2 window.
Between edges the phases lie at VDD and VSS and the enables at VDD (ENH) and VSS (ENHB). At each
edge the other phases are kicked for well under a nanosecond, by up to 116 mV below VSS and 100 mV
above VDD in the sensor and up to 138 mV and 148 mV on the bench. The kicks are not copied. The
bias current is the one that gives the measured PB in a dc sweep of the same diode, and is the
0.75 uA of IBIAS through bias's NMOS mirror. The same save lines on the bench give edges within
6 ps and times within 7 ps of the sensor's at every corner.

The operating point with P1 held gives the frozen offset. The transient then starts in the middle
of a P1 phase from the mean state of the chopped loop, which ``.ic`` sets from that operating point
after an ``alterparam`` and ``reset`` (the sample is kept): INP at INN, OUT moved by the frozen
offset over the servo gain, and NO unchanged. What is left to settle is the residual itself, which
the servo brings in through the 1.9 us of the input RC. On the nominal circuit, in runs of 60
periods (fast) and 24 periods (low power) from this start (copies of the deck with longer records,
not kept), the mean over the four periods of the window lies within 1 % of the start error from its
final value after 28 periods in fast mode and 12 in low power, where the deck opens its window. On
the 20 samples at tt in fast mode, 60 settling periods move offset_uv by at most 0.57 uV against
28. A run whose window halves differ by more than 5 uV prints no offset. The deck sets no tolerance
of its own and runs at the options of the configuration with ngspice's default truncation-error
factor, where martemp's chopofs sets 15.

A start from two held periods, as in martemp's chopofs, leaves part of the frozen offset in the
window. The same 20 samples at tt in fast mode, started that way and read after 18 periods (a copy
of the deck without the ``.ic`` start, not kept), moved by -17.9 uV per mV of frozen offset (34 uV
at most), and 7 of the 20 runs had window halves 5 to 18 uV apart.

The nominal circuit gives the residual below in uV (``signoff sim signoff/chopamp.toml chopofs
--corner tt,ss_cold,ff_hot --samples 0 --at speed=1,0`` on the extraction, and for martemp
``signoff sim signoff/martemp.toml chopofs --corner tt --samples 0 --at speed=1,0`` and the copy
with save lines above at ss_cold and ff_hot, which prints the same offset):

=========  ==========  ===========  ===============  ================
corner     fast alone  fast martemp low power alone  low power martemp
=========  ==========  ===========  ===============  ================
tt         -19.48      -20.15       +6.22            +5.96
ss_cold    -6.61       -7.02        +8.46            +8.14
ff_hot     -40.76      -41.12       +3.72            +3.45
=========  ==========  ===========  ===============  ================

The mismatch samples, ``signoff sim signoff/chopamp.toml chopofs --corner tt,ss_cold,ff_hot -j 2``
on the extraction with the deck of af13686 (20 samples at each corner and speed):

=========  ==========  =====  =========  ========  ================  ================
corner     speed       ended  mean       sigma     |mean| + 3 sigma  frozen, 3 sigma
=========  ==========  =====  =========  ========  ================  ================
tt         fast        20/20  -15.9 uV   76.8 uV   246.3 uV          2.43 mV
tt         low power   20/20   +6.3 uV   31.1 uV    99.7 uV          2.32 mV
ss_cold    fast        20/20   -4.1 uV   66.2 uV   202.8 uV          2.35 mV
ss_cold    low power   20/20   +8.0 uV   26.9 uV    88.7 uV          2.21 mV
ff_hot     fast        20/20  -34.9 uV   93.0 uV   313.8 uV          2.47 mV
ff_hot     low power   20/20   +7.0 uV   36.4 uV   116.3 uV          2.39 mV
=========  ==========  =====  =========  ========  ================  ================

Every run ended, and no window's halves differed by more than 1.1 uV. The row misses its 60 uV at
every corner and speed. The residual correlates with the frozen offset (0.44 to 0.47) at 44 to 58
uV per mV in fast mode and 19 to 22 uV per mV in low power. Forty samples at tt in fast mode
(``--samples 40 --at speed=1``, with 24 settling periods) give a sigma of 82 uV. The 120 runs took
9 minutes on two threads of a loaded machine, 9 to 15 s a run in fast mode and 5 to 9 s in low
power (18.1 core-minutes, against 105.2 for martemp's chopofs).

A sample draws different mismatch here than in martemp's chopofs, whose other cells take their
draws first, and martemp's 20 samples at tt in fast mode give 177.6 uV (mean +17.0 uV, sigma 53.5
uV, CI run of 6780389, and ``signoff sim signoff/martemp.toml chopofs --corner tt --samples 20 --at
speed=1`` on d93fba9). With the chopamp instance placed first in copies of both decks (not kept),
both benches draw the same chopamp: the frozen offsets agree within 2 uV, and the 20 samples at tt
in fast mode give 259.5 uV alone (sigma 80.6 uV) and 256.3 uV in martemp's chopofs (sigma 80.9 uV).
offset_uv differs by 25.3 uV at most. The difference follows the frozen offset at -15.6 uV per mV,
the settling error of martemp's held start, and what remains is 4.4 uV rms (12.2 uV at most).

Design failures met
-------------------

The first drawing put the input pair in one NWell with the other PMOS rows, tied to VDD. The LVS
reported "port VDD also has 2 sg13_hv_pmos body" and left the schematic's net t unmatched, because
the schematic ties the bodies of M1 and M2 to T. The pair now has an NWell of its own with its tie
rows on T.

In the first build, Magic logged "Moving label ... from metal3 to via2" for seven port labels, which
had been placed at the middle of their spines, on a via. The script now puts each label in the
longest stretch of its spine between two taps, and makes every spine at least 2 um long.

In the first low-power runs of the bench on the amplifier alone, P1 closed 485 ns into each 4 us
half period, because its closing time was written as a time and not from the half period. The
edges read back from the bench showed it, and the closing time now counts from the half period.
A ``.func`` call inside a ``?:`` of a ``.param`` stopped ngspice with "Undefined parameter", so the
bias current has one parameter for each speed.

No rule of the kit's DRC deck failed on any drawing.
