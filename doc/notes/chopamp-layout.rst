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
     - x 152.0 to 280.0, y 9.5 to 140.3
     - ten rows of sg13_hv MOS in one ThickGateOx region

The rows of the transistor column, bottom up:

.. list-table::
   :header-rows: 1

   * - row
     - y (um)
     - x of the devices (um)
     - contents
   * - M5
     - 10.0 to 24.9
     - 154.6 to 277.4
     - M5 as four 9.7u/30u units
   * - enable
     - 24.9 to 40.9
     - 214.2 to 217.8
     - MLEN (10u/0.45u) and M5EN as two 10u/0.45u units
   * - loads
     - 40.9 to 62.9
     - 185.2 to 246.8
     - ML1 and ML2 as 5u/30u units in two rows
   * - output chopper
     - 62.9 to 72.3
     - 208.6 to 223.4
     - SO1, SO3, SO4 and SO2 (1u/0.45u)
   * - input chopper, NMOS
     - 72.3 to 81.7
     - 208.6 to 223.4
     - SIN1, SIN3, SIN4 and SIN2 (1u/0.45u)
   * - input chopper, PMOS
     - 83.2 to 92.6
     - 208.7 to 223.3
     - SIP1, SIP3, SIP4 and SIP2 (1u/0.4u), NWell on VDD
   * - pair
     - 93.8 to 127.4
     - 200.2 to 231.8
     - M1 and M2 as 10u/15u units in two rows, NWell on T
   * - tail
     - 128.6 to 139.8
     - 177.0 to 255.0
     - MT and M6 as twelve 2u/4u units, two dummies, then MPND, MPNO and MPO (1u/0.4u), NWell on VDD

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

The tail row interleaves MT and M6 on PB. Its drain columns are OUT, T, OUT, OUT, T and OUT, each
shared by the two units beside it, so the four MT units sit symmetric about the centre of the
strip. A dummy with every terminal on VDD closes each end. M5 has its four units on alternating OUT
and S5 columns.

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
     - 106.8, 93.0
   * - NO, ND
     - 253.7, 157.5

NO also carries CC's bottom plate and its Metal4 line, which ND has no counterpart for.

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
0.12 fF to INN.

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
the LVS matches. It holds 25 sg13_hv_pmos (the two tail dummies among them), 19 sg13_hv_nmos, five
cap_cmim (four 58u x 58u and one 68u x 68u), one rppd and 1,173 fF of wiring capacitance. The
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
figures are given under Clock coupling.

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

Design failures met
-------------------

The first drawing put the input pair in one NWell with the other PMOS rows, tied to VDD. The LVS
reported "port VDD also has 2 sg13_hv_pmos body" and left the schematic's net t unmatched, because
the schematic ties the bodies of M1 and M2 to T. The pair now has an NWell of its own with its tie
rows on T.

In the first build, Magic logged "Moving label ... from metal3 to via2" for seven port labels, which
had been placed at the middle of their spines, on a via. The script now puts each label in the
longest stretch of its spine between two taps, and makes every spine at least 2 um long.

No rule of the kit's DRC deck failed on any drawing.
