Drawn ptat core
===============

The ptat cell is drawn by one Magic script, ``layout/ptat.tcl``. ``make layout`` runs it in batch
with the PDK's Magic technology and writes ``build/layout/ptat.gds`` (and ``ptat.mag``) in about
4 s. The npn13G2 units are the kit's own cell from ``sg13g2_pr.gds``, read after
``gds readonly true`` so that the GDS keeps the kit's layers. Everything else is painted by the
script.

.. image:: ../img/ptat_layout.png

Floorplan
---------

The cell is 342.0 um by 250.9 um (85,800 um2).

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
     - x 41.8 to 184.4, y 232.5 to 253.7
     - 18 cascoded PMOS units and 4 dummy units in one NWell with its tie ring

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

The mirror has two rows of eleven columns. Each column holds a stacked unit in each row: one active
strip with the PG gate (W/L 2u/8u) and the PCAS gate (2u/2u), so each cascode sits beside its
mirror device and the node between them (a, b, o, i) is one contacted diffusion. The gates run
through both rows as continuous poly stripes.

.. list-table::
   :header-rows: 1

   * - row
     - columns 0 to 10
   * - upper
     - D A O A O I O A O A D
   * - lower
     - D A O A O B O A O A D

A and O are placed about the centre of the block and B and I take the centre column. The dummy
columns (D) have every terminal on VDD. The LVS drops them as shorted dummies, and the extraction
keeps them as eight devices that carry no current. The whole block is one ThickGateOx region inside
an hv NWell tie ring with contacts all along it. Eight Metal2 tracks between the rows carry the
inner nodes and the leg outputs. VA, VB and VPTAT drop on Metal3 to the channel.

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
     - a mirror source strap
   * - VSS
     - Metal2
     - left VSS bar of the array
   * - PG, PCAS
     - Metal2
     - gate lines of the mirror
   * - IBIAS
     - Metal2
     - IBIAS track of the mirror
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
dummies), 168 rsil, one rppd and 7,969 fF of wiring capacitance (q2 1.63 pF and va 0.37 pF of it).
Resistor bodies and the dummy poly strips are floating nodes, which signoff ties to ground through
1e15 ohm.

Checks
------

Figures from ``signoff run signoff/ptat.toml -j 2`` on commit 4307edf (147 s wall), the layout
built by ``make layout`` from the same commit:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc (kit KLayout deck, one thread)
     - no violation
   * - lvs (Magic and netgen)
     - 769 devices and 8 ports match
   * - pex
     - 7,969 fF of wiring
   * - hbt_junction (junction bench on the extraction)
     - 0.679 V at tt, 0.771 V at ss_cold, 0.564 V at ff_hot (limit 1.5 V)
   * - ptat.area_um2
     - 85,802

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
