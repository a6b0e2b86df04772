Drawn ptat core
===============

The ptat cell is drawn by one Magic script, ``layout/ptat.tcl``. ``make layout`` runs it in batch
with the PDK's Magic technology and writes ``build/layout/ptat.gds`` (and ``ptat.mag``) in about
5 s. The npn13G2 units are the kit's own cell from ``sg13g2_pr.gds``, read after
``gds readonly true`` so that the GDS keeps the kit's layers. Everything else is painted by the
script.

.. image:: ../img/ptat_layout.png

Floorplan
---------

The cell is 342.0 um by 366.9 um (125,477 um2).

.. list-table::
   :header-rows: 1

   * - block
     - place (um)
     - contents
   * - bipolar array
     - x 2.7 to 219.4, y 2.7 to 219.8
     - 29 x 29 units at 7.5 um pitch: 729 npn13G2 and a ring of 112 dummies
   * - R2T
     - x 223.5, y 184.8 to 213.9
     - the rppd segment of R2, w 0.5 um, l 28.3 um
   * - resistor block
     - x 226.3 to 343.0, y 3.2 to 252.2
     - 168 rsil strips of R1, R2 and RM and 4 dummy strips, 0.68 um pitch
   * - channel
     - y 221.5 to 230.5
     - Metal4 tracks q2, VA, VB, VPTAT and r2
   * - mirror
     - x 23.8 to 198.2, y 232.5 to 369.7
     - 18 cascoded PMOS units and 4 dummy units in one NWell with its tie ring

The mirror is placed above the array rather than beside the resistor block. From there the legs drop
5 to 10 um onto the channel tracks. Beside the resistor block, each leg would need about 120 um more
of channel track.

Bipolar array
-------------

The array holds 9 x 9 tiles of 3 x 3 units. Each tile has a Q1 unit at its centre and eight Q2
units around it, so Q1 (81 units) and Q2 (648 units) share one centroid, the centre of the array.
Every unit is a separate instance of the kit cell, so every unit is a separate device in the
extraction, each with its own mismatch draw.

In each unit, Metal1 straps join base and collector on both sides of the emitter, and a via stack
takes them to a Metal3 column line. Each column has a q2 line 1.5 um left of the unit centres, and
every third column also has a VA line 1.5 um right of them. The lines end on the q2 and VA tracks of
the channel. The emitters sit on Metal2 rows, which are joined at both sides of the array into the
VSS bars.

The kit cell's Activ ring carries no contacts. The script contacts it at the middle of each of its
four sides and ties the left and right contacts to the emitter row, so every unit has its own
substrate tie. The largest distance from N+ diffusion outside an NWell (the collector contacts) to a
tie is 2.1 um.

Each dummy is the kit cell flattened in Magic with the emitter and the base erased
(``npn13G2_dummy``). What remains (collector diffusion, contacted substrate ring and metals) is tied
to VSS and extracts as no device, so the dummies add nothing to a simulation.

Resistors
---------

R1, R2 and RM are straight rsil strips, 0.5 um wide, joined in series by Metal2 jumpers over their
heads. Each resistor has an even number of strips, so both of its ends leave at the top of the block.

The kit's rsil model adds 9 ohm at each contacted end, so every strip beyond the first adds
18 ohm, the resistance of 1.337 um of strip. Each resistor is therefore drawn 1.337 um shorter for
each extra strip. An ngspice operating point of the three chains against single strips of the
schematic's lengths (res_typ) gave the same resistance within 0.002 %. The ends have the body's
temperature coefficient, so this holds at every temperature. At the res corners the sheet
resistance moves and the ends do not, which changes each chain by under 0.08 % against the
schematic, alike for R1 and R2. The drawn totals are 0.54 % short of the schematic's l, inside the
1 % that the LVS allows.

.. list-table::
   :header-rows: 1

   * - resistor
     - nets
     - schematic l (mm)
     - strips
     - strip length (um)
     - drawn total (mm)
   * - R1
     - VB to q2
     - 10.640
     - 44
     - 240.51
     - 10.582
   * - R2
     - VPTAT to r2
     - 16.986
     - 70
     - 241.34
     - 16.894
   * - RM
     - VA to VAM
     - 12.900
     - 54
     - 237.58
     - 12.829

The first half of the sequence is spread by largest remainder (R1, R2 and RM as evenly as their
counts allow) and the second half is its mirror image, so the three resistors share the centroid of
the block. Two plain poly strips at each end of the block are the end dummies. They carry no
resistor marker, so they are not devices, and they float.

Mirror
------

The mirror is eleven strips of p-diffusion stacked at 12.3 um pitch. Each strip holds a left and a
right unit, which share the source contact at the centre of the strip. From the centre outwards a
unit has the PG gate (W/L 10u/80u, one straight gate 80 um along the strip), the contacted inner
node (a, b, o or i), a 2 um neck with the PCAS gate (2u/2u) and the contact of the leg output. Each
cascode is therefore in line with its mirror device, and the node between them is one contacted
diffusion.

.. list-table::
   :header-rows: 1

   * - half
     - strips 0 to 10, bottom to top
   * - left
     - D A O A O I O A O A D
   * - right
     - D A O A O B O A O A D

A and O are placed about the centre of the block, and I and B take the middle strip. The dummy
strips (D) are the size of the units and have every terminal on VDD. The LVS drops them as shorted
dummies, and the extraction keeps them as eight devices that carry no current.

The gates of each unit are contacted on poly flaps in the gap above its strip. Every gap also holds
an NWell tie row, so no P+ diffusion is more than about 6 um from a tie (LU.a allows 20 um). A
Metal1 spine at the centre of the block joins the sources, the tie rows and the tie ring. The whole
block is one ThickGateOx region inside the hv NWell.

Metal2 stubs take the inner nodes and the leg outputs to Metal3 tracks over the gates, seven in each
half (a, o, VA, VPTAT, VB or IBIAS, PG and PCAS). Metal4 lines across the block join the two halves'
tracks of PG, PCAS, a, o, VA and VPTAT. VA, VB and VPTAT drop from the right half onto the channel at
x 184.2 to 186.6, clear of the array's VA column lines.

Ports and probed nets
---------------------

Every label is in the top cell.

.. list-table::
   :header-rows: 1

   * - net
     - layer
     - where
   * - VDD
     - Metal1
     - the mirror's spine, on the lower side of its tie ring
   * - VSS
     - Metal2
     - left VSS bar of the array
   * - PG, PCAS
     - Metal4
     - the lines that join the mirror's halves
   * - IBIAS
     - Metal3
     - IBIAS track of the mirror's left half
   * - VB, VPTAT
     - Metal4
     - channel tracks
   * - VAM
     - Metal3
     - top end of RM
   * - VA, q2
     - Metal4
     - channel tracks (internal nets that benches probe)

Extraction
----------

``signoff extract signoff/ptat.toml ptat`` writes ``build/extracted/ptat.spice``. It holds 729
npn13G2 lines, each with ``nx=1`` (81 with base and collector on va, 648 on q2), counted with
``grep -ci npn13g2`` and sorted by their nets. None of them is merged or carries ``m``. The units
carry no ``selft=0``, which the schematic sets on every unit, so the extraction simulates each unit
with the model's self-heating on. The extraction also holds 44 sg13_hv_pmos (8 of them the VDD
dummies, four of 10u/80u and four of 2u/2u), 168 rsil, one rppd and 9,578 fF of wiring capacitance
(q2 1.63 pF and va 0.39 pF of it).
Resistor bodies and the dummy poly strips are floating nodes, which signoff ties to ground through
1e15 ohm.

The wiring capacitance of the port nets, summed over the extraction's coupling capacitors:

.. list-table::
   :header-rows: 1

   * - net
     - total (fF)
     - largest part (fF)
   * - PG
     - 1,747
     - 1,678 to VDD
   * - PCAS
     - 84.7
     - 52.6 to VDD
   * - VB
     - 29.0
     - 9.0 to VPTAT
   * - VPTAT
     - 65.4
     - 24.9 to va
   * - IBIAS
     - 16.9
     - 8.6 to PG
   * - VAM
     - 2.1
     - 0.8 to q2

The kit's Magic rules give poly area capacitance to every FET type too, so about 1.27 pF of PG's
figure is the area of the 18 mirror gates (14,400 um2 at 87.4 aF/um2) counted as poly over the
NWell. The device model already holds that gate capacitance, so a simulation of the extraction
counts it twice.

Checks
------

Figures from ``signoff run signoff/ptat.toml -j 2`` on commit cb75775 (25 min 16 s wall), the
layout built by ``make layout`` from the same commit:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit KLayout deck, one thread)
     - no violation
   * - lvs (Magic and netgen)
     - 769 devices and 8 ports match
   * - pex
     - 9,578 fF of wiring
   * - hbt_junction (junction bench on the extraction)
     - 0.662 V at tt, 0.758 V at ss_cold, 0.543 V at ff_hot (limit 1.5 V)
   * - ptat.area_um2
     - 125,477

The ff_hot run of the junction bench took 1,429 s of the 30 minutes that a run may take. The
previous drawing's extraction ran the same deck in 77 s. The time goes into the downward supply
sweep. The same deck on this extraction with ``selft=0`` added to the 729 npn13G2 lines ended in
41 s with the same 0.543 V. The previous drawing's extraction with only its mirror's W/L changed to
10u/80u was still in the downward sweep after 3 minutes, when it was stopped. The slow run therefore
comes from the self-heating that the extraction keeps together with the larger mirror, not from the
drawing.

``make rules`` runs ``layout/rules.py``, which measures two of the kit's rules on the built GDS
as a cross-check of the deck:

.. list-table::
   :header-rows: 1

   * - check
     - worst figure
     - limit
   * - LU.b, N+ outside NWell to a substrate tie
     - 2.10 um
     - at most 20 um
   * - M1.e, Metal1 beside lines wider than 0.3 um
     - 0.25 um
     - at least 0.22 um
   * - Mn.e, Metal2 beside lines wider than 0.39 um
     - 0.40 um
     - at least 0.24 um
   * - Mn.e, Metal3 and Metal4
     - nothing within 0.72 um
     - at least 0.24 um
   * - M1.f, Mn.f (lines wider than 10 um), TM2.bR
     - no such line
     - 0.6 um, 5 um

The deck's own LU.b only covers the N+ diffusion of NMOS transistors, of which the cell has none.

Design failures met
-------------------

R2T was no device at first. Magic writes no EXTBlock (111/0) over an rppd body, so the LVS found no
rppd and left r2 open. The script now adds EXTBlock 0.18 um beyond R2T's poly as a mask hint
(``MASKHINTS_EXTBLOCK``), which Magic writes into the GDS.

The first mirror failed TGO.e and TGO.f in the kit's deck (two of each). Magic's thick-oxide layer left 0.3 um slivers
between the tie ring and the rows of devices. A mask hint (``MASKHINTS_THKOX``) now makes the whole
block one ThickGateOx region.

When the GDS is written, Magic logs "2916 problems occurred", each a feedback entry "CIF error in
cell ptat, layer PSD: parent and child disagree on CIF". They lie where the script's substrate
contacts overlap the kit cell's ring. The pSD that Magic writes there passes the deck, so they are
left as they are.
