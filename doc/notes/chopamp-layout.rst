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
     - x 152.0 to 280.0, y 9.5 to 144.3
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
     - 40.9 to 66.1
     - 154.6 to 277.4
     - ML1 and ML2 as 5u/30u units in two rows, four dummies
   * - output chopper
     - 66.1 to 74.7
     - 208.6 to 223.4
     - SO1, SO3, SO4 and SO2 (1u/0.45u)
   * - input chopper, NMOS
     - 74.7 to 83.3
     - 208.6 to 223.4
     - SIN1, SIN3, SIN4 and SIN2 (1u/0.45u)
   * - input chopper, PMOS
     - 84.8 to 93.4
     - 208.7 to 223.3
     - SIP1, SIP3, SIP4 and SIP2 (1u/0.4u), NWell on VDD
   * - pair
     - 94.6 to 131.4
     - 184.6 to 247.4
     - M1 and M2 as 10u/15u units in two rows, four dummies, NWell on T
   * - tail
     - 132.6 to 143.8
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

The capacitors and RZ join the spines on Metal4 lines with a Via3 at the spine. A capacitor's top
plate reaches Metal4 through a TopVia1 and a Via4 on a Metal5 island outside the bottom plate. The
lower input units leave below the block and the upper ones above it, on lines that do not cross. The
VSS plate of the input units and CC's bottom plate (NO) each reach Metal4 through a Via4 on a tab
at their right side. CC's top plate runs on TopMetal1 to a via stack at the top end of RZ.

Matching
--------

The input pair is a cross-coupled quad. The lower row holds a dummy, M1, M2 and a dummy, and the
upper row a dummy, M2, M1 and a dummy. The two units of each device lie on a diagonal, so M1 and M2
share one centroid in both directions. The units of a row share the T diffusion at its centre. The
dummies are the size of the units and have gate, source and drain on the drain net beside them, so
each of D1 and D2 carries one dummy in each row. The LVS drops them as shorted devices.

The loads ML1 and ML2 are drawn in the same way, with 5u/30u units on the shared SL diffusion and
their gates on ND.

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
     - 127.5, 126.6
   * - D1, D2
     - 245.5, 244.4
   * - INP, INN
     - 89.6, 95.3
   * - NO, ND
     - 248.5, 192.1

NO also carries CC's bottom plate and its Metal4 line, which ND has no counterpart for.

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

Every label is in the top cell, on the net's Metal3 spine in the bus, in the schematic's order.

.. list-table::
   :header-rows: 1

   * - net
     - spine x (um)
   * - VSS, VDD
     - 128.5, 129.5
   * - ENH, ENHB
     - 130.5, 131.5
   * - PB
     - 132.5
   * - P1, P1B, P2, P2B
     - 133.5, 134.5, 135.5, 136.5
   * - Q, QB
     - 137.5, 138.5
   * - INP, INN
     - 139.5, 140.5
   * - OUT
     - 141.5

ENHB drives no device in the schematic. Its spine is a 10 um piece of Metal3 that carries only the
label.

Extraction
----------

``signoff extract signoff/chopamp.toml chopamp`` writes ``build/extracted/chopamp.spice``, which
the LVS matches. It holds 29 sg13_hv_pmos (6 of them dummies), 23 sg13_hv_nmos (4 dummies), five
cap_cmim (four 58u x 58u and one 68u x 68u), one rppd and 1,355 fF of wiring capacitance. The
dummies have source and drain on one net, so they carry no current in a simulation and only add
their junction and gate capacitance to D1, D2 and VDD.

Checks
------

Figures from ``signoff run signoff/chopamp.toml --only drc,lvs,pex -j 3`` on commit 0c76283 (8 s
wall), the layout built by ``make layout`` from the same commit:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit KLayout deck, one thread)
     - no violation
   * - lvs (Magic and netgen)
     - 28 devices and 14 ports match
   * - pex
     - 1,355 fF of wiring
   * - chopamp.area_um2
     - 59,690

The spec rows (chopofs on the extraction) were not run with this drawing.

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
