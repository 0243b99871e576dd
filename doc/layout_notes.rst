Layout notes
============

The core is drawn by ``layout/ldo_loop.py``, which places the kit's PCells (library SG13_dev) one
at a time and wires them with rectangles. ``make layout`` runs it in KLayout with ``KLAYOUT_PATH``
set to the kit's KLayout folder, and writes ``build/gds/ldo_loop.gds`` together with one GDS per
drawn block. Only ``ldo_pass`` and ``ldo_cbuf`` are drawn so far, and ``ldo_loop`` places them
side by side without wiring. Each block's sizes are variables beside its drawing function, copied
from its SPICE file.

ldo_pass
--------

MP and MD are 75 fingers of 10 um in two rows that face each other across the shared vin strap.
Fingers pair up on shared drains, and each MD pair takes a slot spread evenly along its row. The
odd fifteenth MD finger ends a diffusion with its drain at the middle of the upper row, because the
layout match drops a dummy only when all four of its terminals are on one net. Each row ends in a
dummy finger tied to vin. The script prints the centroids, which lie 0.41 um apart along the rows
and 0.39 um apart across them (eight MD fingers in the lower row, seven in the upper).

Drains and sources reach 6 um wide straps in metal2 and metal3, kept 0.6 um apart. The vout straps
join on the right in metal3, where the port is, and vin leaves on the left. An n+ ring ties the
array's well to vin, each clamp diode sits in its own well tied to its source, and a p+ ring
surrounds all of it together with the bleed resistor and its switch, whose sources sit on a tie row.

ldo_cbuf
--------

Cm and the bias cap are on the left, their top plates on TopMetal1. MCG and its sink are side by
side, with the sink on the block's right edge for the A1 sink of ``ldo_ota``. The replica rppd, its
diode and its source lie under them, and a tie row between the two rows carries vss.

Kit facts
---------

Bent rppd
   The kit's rppd model counts each bend as 2 w / 1.85 + ps, while the layout match counts
   2 w + ps, so a bent PCell cannot agree with both. With b = 3 the drawn bleed passed the match
   and simulated at 3218 Ohm against 3932 Ohm for the straight 60.4 um resistor. Resistors are
   therefore straight segments in series, linked in metal1. Their extra contact ends add 1.3% to the bleed (3984 Ohm) and 1.4% to the replica
   resistor (49.59 kOhm against 48.89 kOhm), by ``op`` in ngspice at 27 C.

Diffusion breaks
   Two pmosHV PCells 0.6 um apart leave their pSD 0.24 um apart (pSD.b), so one pSD covers a
   whole row.

Strips and vias
   A PCell's source and drain strips are 0.16 um of Metal1. A Via1 on them needs a 0.21 um band
   (0.01 um at the sides, 0.05 um at the ends), and strap ends must clear the outer vias by
   0.05 um (M2.c1).

Resistor bodies in the extraction
   Magic gives the body of every rppd a net of its own that carries the body's capacitance to the
   substrate (about 6 fF for each bleed segment) and connects to nothing else, and ``signoff``
   ties each such net off through 1e15 Ohm. That capacitance therefore loads neither end of the
   resistor in the extracted netlist.

Repeated shapes
   The lv pmos PCell draws its strips and gate twice, so the script drops repeated shapes before
   it counts strips.

Checks
------

The commands below were run on the GDS that ``make layout`` writes. The kit's deck was run as
``python3 run_drc.py --path=build/gds/CELL.gds --topcell=CELL --mp=1 --no_density`` and once with
``--antenna_only``. The layout match and extraction ran through ``signoff extract`` and
``signoff run --only drc,lvs,pex`` on a configuration of kind analog under ``build/``, with
``layout = "build/gds/{cell}.gds"`` and ``schematic = "cells/{cell}.spice"``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Kit deck
     - Layout match
     - Wiring capacitance
   * - ldo_pass
     - 49.88 x 51.32 um
     - no error, no antenna error
     - matches once ``cw_g`` is left out
     - 215 fF (g 106 fF, vin 144 fF, vout 97 fF)
   * - ldo_cbuf
     - 37.49 x 37.04 um
     - no error, no antenna error
     - matches
     - 56 fF (x 15 fF, vcg 10 fF)

``signoff run`` refuses ``cells/ldo_pass.spice`` as long as it holds the ideal capacitor
``cw_g``, while ``signoff extract`` matches it. The layout match does not compare junction areas.
The drawn areas and perimeters, as Magic extracts them, differ from ``cells/ldo_pass.spice`` for
three devices. ``ldo_cbuf`` agrees with its netlist.

.. list-table::
   :header-rows: 1

   * - Device
     - Netlist
     - Drawn
   * - xmp
     - as=117p ps=643.4u
     - as=114p ps=622.8u (ad and pd agree)
   * - xmd
     - as=30p ps=166u
     - as=28.5p ps=155.7u (ad and pd agree)
   * - xmb
     - as=4.56p ps=27.4u
     - as=6.8p ps=41.36u (ad and pd agree)

Not checked yet: metal current density against the process specification, density rules, and any
simulation of the extracted blocks.
