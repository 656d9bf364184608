=====================
dco layout
=====================

The dco is the only drawn block of the MDLL. It is drawn by layout/dco.py, a
klayout.db script that places every device as rectangles on the kit's layers
(``make layout`` writes build/gds/dco.gds, which is not committed). The
sign-off configuration signoff/dco.toml checks it as a block of kind analog,
and signoff/mdll.toml simulates its extraction in every bench. The other
blocks stay schematic.

1. Floorplan
============

The block is 116.0 um wide and 113.22 um tall (13134 um2). The regulator
dco_vrep fills the lower 116 x 80 um, and four rows of 5.12 um pitch lie
above it. From the bottom they are the replica path on VREP, its tap
restorers on VDD, the ring on VCTRL and the ring's tap restorers.

The ring row runs edge mux, stage 1 and stage 2 from left to right. The
replica row is the same drawing moved down by one row pitch: input stage,
replica stage 1 and replica stage 2, with the two reference inverters to
its left. Every device keeps its orientation, and the dummy restorers of
stage 1 and of the replica's first stage sit at the same place relative to
their stages, so each tap carries the same restorer load. The feedback legs
drop from both stage 2 rows at the same columns, and the mux input columns
are set so that each ring run to an A input equals the replica run to the
matching B input: PRE_P and REFR_P are 44.20 um, PRE_N and REFR_N 27.00 um.
The four feedback lanes run on met3 at 0.65 um pitch below the ring row, the
ring's pair nearest it (PRE_P, PRE_N, REFR_N, REFR_P from the top), with a
VSS shield on each side of every lane, five in all, tied to the VSS column.
Every mux input riser, of the ring and of the replica alike, runs on met2
between two VSS guards 0.6 um either side of it, from its lane to the ring's
VSS rail. REFR_P takes the lowest lane because its riser is the only mux
input column clear of the replica restorers' met2. PH_N crosses to stage 1
on met4 above the feedback lanes.

VCTRL and VREP are 2 um met4 straps above their rows, tapped down to the
rails. The DACs and vctrl_cap connect at the left end of the VCTRL strap on
the block edge (label VCTRL at x = 0.5 um, y = 105.94 um), and the fine
DAC's dump joins the VREP strap at its left end. Met3 columns for VSS, VDD
and VCTRL run down the right side of the rows to the regulator, and a 2 um
met4 drop brings VREP to it. Every substrate tap is VSS.

In the regulator the devices lie along its upper edge, next to the replica
row: the xhigh_po bias resistor, the bias mirror, the 20-finger pass
device, the amplifier's load pair and input pair side by side in one
orientation, and two NMOS rows that hold the tail and the 102-finger
bleed. The six MIMs (the Miller capacitor and five of the reservoir) form a
3 x 2 array below them. The drawing is shown below (made by ``make
layout-plot``).

.. image:: img/dco_layout.png

2. Checks
=========

The following table gives the block's checks (``signoff run
signoff/dco.toml``).

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - 0 markers
   * - DRC, Magic's full rules
     - 0 markers
   * - LVS, Magic extraction against circuits/dco.spice
     - match
   * - pex, capacitance only
     - 922.5 fF of wiring (dco.wiring_fF)
   * - fault_layout (REFR_N leg started on the wrong track)
     - caught by LVS

Antenna and density rules are not run.

3. Wiring against the schematic's estimates
===========================================

Until the block was drawn, the schematic carried an estimated wire load on
each net, and these were removed once the extraction carried the wiring.
The following table compares them with the extraction (``signoff extract
signoff/dco.toml dco``, capacitance to every other net summed). The four
feedback lanes are those of the shielded drawing, the other nets those of
the drawing before the shields, not read again since.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted
   * - PH_P
     - 5 fF
     - 7.29 fF
   * - PH_N
     - 5 fF
     - 9.98 fF
   * - PRE_P
     - 5 fF
     - 13.34 fF
   * - PRE_N
     - 5 fF
     - 9.51 fF
   * - REFR_P
     - 5 fF
     - 13.49 fF
   * - REFR_N
     - 5 fF
     - 9.34 fF
   * - D1_P
     - 5 fF
     - 6.65 fF
   * - D1_N
     - 5 fF
     - 5.46 fF
   * - Clocked inverter inner nodes PM, NM
     - 0.3 fF
     - 1.21 fF, 0.69 to 0.72 fF (first drawing)
   * - VREP
     - 10 fF
     - 637.0 fF, of which about 83 fF a MIM is Magic's count of the top
       plate over its bottom plate

The other estimates were 2 fF on PB, NB and G, 1 fF on TAIL and DA of the
regulator, 20 fF on each dummy restorer output, and 1 fF on A, B and OUTB
and 0.3 fF on XA and XB inside ring_restore. The ring nets carry 30 to 100 %
more than estimated, mostly because the edge mux is 32 um wide and PH_N and
PRE_P cross it. With all wiring removed the schematic and the extraction
run within 0.5 % of each other (1087 and 1092 MHz at tt on the first
drawing, in a diagnostic run with VCTRL pinned at 1.30 V that judges
nothing), so the devices and junctions match.
