Layout notes
============

The core is drawn by ``layout/ldo_loop.py``, which places the kit's PCells (library SG13_dev) one
at a time and wires them with rectangles. ``make layout`` runs it in KLayout with ``KLAYOUT_PATH``
set to the kit's KLayout folder, and writes ``build/gds/ldo_loop.gds`` together with one GDS per
drawn block. ``ldo_pass``, ``ldo_cbuf``, ``ldo_ota`` and ``ldo_aux`` are drawn so far, and
``ldo_loop`` places them side by side without wiring. Each block's sizes are variables beside its drawing function, copied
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

Rows and routing of ldo_ota and ldo_aux
---------------------------------------

Both amplifiers are drawn from rows of PCell fingers. A row is written as the nets of its strips
between finger letters, one string for each diffusion (``"s1p A vss B s2p B vss A s1p"``), and
``finger_row`` places one PCell for each diffusion. Live fingers get a poly bar and a metal1 gate
strap under or over the row, and an ``x`` is a dummy whose gate is tied over the top end to the
strips on both sides. A dummy must sit between two strips of the bulk net, so that all four of its
terminals are on one net and the layout match drops it. Where the end strips of a diffusion are
on other nets, the dummies are diffusions of their own.

Each net of a row is joined by a metal2 band at its own height over the diffusion. Metal3 runs
vertically and metal4 horizontally, so a net crosses every other net without a via, and the
routes are placed on distinct columns and heights by hand. The signal ports are 0.5 um metal3
shapes at the left or right edge, reached by metal4. vss and vdd are 2 um metal3 straps along the
bottom and top edges, over a ptap row and an n+ tie row. A second ptap row between the nmos and
pmos rows and a second n+ row at the bottom of the well are joined to vss and vdd in metal, because
a tie that reaches its supply only through the substrate or the well does little against latch-up.

ldo_ota
-------

The nmos devices fill the lower half and the pmos devices share one well in the upper half. The
a1 sink xms (11 fingers of 10 um) lies along the bottom on the right edge and its cascode xmsc
(3 fingers of 11 um) stands above it on the same edge, so that the sink of ``ldo_cbuf`` can be
placed beside it. The degeneration resistor xrd is 16 segments of 18.75 um at the bottom left,
with xcn and xcp over it, and xrn and xrp (4 segments each) stand left of the well.

The pair xm1 and xm2 is drawn as two fingers of 4 um each, in four diffusions A B B A between two
dummy diffusions. The two devices share no net, so each finger has a diffusion of its own. The tails are one diffusion A B B A
that shares its vss strips, between dummy diffusions. The mirror xm3 and xm4 is one diffusion
x AA BB BB AA x on shared vdd strips, and the cascodes are two-finger diffusions AA BB BB AA on
shared drains, so that d and a1 each have two strips. The source row xmsd and xmsr (six and two
fingers of 3 um) is ``interdigitated_rows(6, 2, 1)`` and sits between the mirror and its
cascodes, which keeps the d run short. The script prints the centroids. The pair, tails, mirror
and cascodes agree exactly, and xmsr is 1.17 um from xmsd along the row.

The pair is placed at the right end of the tails, next to the a1 riser between the tails and xmsc.
a1 joins the cascodes, the pair, xmsc and the hold-down xmhd, and leaves on the right edge in
metal3. d runs in metal2 along the bottom of the upper rows from the mirror's gate strap over the
source row and the cascodes to the right edge. Most of their wiring capacitance is inside the
rows, where 20 um drain strips run beside the gates.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
     - Position (um)
   * - vss
     - bottom
     - metal3
     - y 0 to 2, full width
   * - vdd
     - top
     - metal3
     - y 56.2 to 58.2, full width
   * - nbias
     - left
     - metal3
     - y 15.4
   * - vref
     - left
     - metal3
     - y 22.4
   * - vfb
     - left
     - metal3
     - y 28.6
   * - en_int
     - left
     - metal3
     - y 33.1
   * - pbias
     - left
     - metal3
     - y 33.85
   * - a1
     - right
     - metal3
     - y 31.0
   * - d
     - right
     - metal2
     - y 36.2

ldo_aux
-------

The integrating cap xci takes the left side, with its plates landed on its right, and the
devices stand in rows beside it, nmos below and pmos above. The pair xm1 and xm2 is one diffusion
A B B A on shared tail strips, two fingers of 4 um each, between dummy diffusions. The mirror xm3
and xm4 is two rows of two fingers of 2 um, x A | B x over x B | A x, with each dummy sharing a
vdd strip, so that both devices have their centroid at the middle of the pair of rows. da and
vint change rows there, da in metal3 and vint in metal2. The output mirror xmpa and xmpb is one
diffusion A B B A on shared vdd strips between dummy diffusions. All three centroids agree
exactly. xro and xrro (4 segments each) stand right of the preset diode.

pbias is a port of ``ldo_aux`` that no device uses. It is drawn as a lone metal3 port on the
right edge, which the layout match accepts.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
     - Position (um)
   * - vss
     - bottom
     - metal3
     - y 0 to 2, full width
   * - vdd
     - top
     - metal3
     - y 51.7 to 53.7, full width
   * - nbias
     - right
     - metal3
     - y 2.6
   * - run
     - right
     - metal3
     - y 7.0
   * - vfb
     - right
     - metal3
     - y 8.36
   * - vref
     - right
     - metal3
     - y 13.64
   * - pbias
     - right
     - metal3
     - y 24.0
   * - d
     - right
     - metal3
     - y 47.9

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

Contacted pitch
   The lv nmos and pmos PCells put fingers l + 0.38 um apart, with 0.15 um of diffusion beyond
   the outer strips, and their gates end 0.18 um beyond the diffusion. ``row_width`` uses this to
   place rows before they are drawn.

Notches at via pads
   A 0.5 um via pad on a 0.4 um wire leaves 0.05 um steps, and two of them facing each other make
   a notch under the 0.21 um of M3.b and M4.b. Risers and runs are as wide as the pads. A pad
   beside a 0.4 um band is joined to it by metal2 of the pad's full height (M2.b).

Cap landings
   A via stack placed inside a cap landing puts its Via3 too close to the landing's own array
   (V3.b, 0.22 um). Runs join a landing on metal4 without a via of their own. A top plate tab
   keeps 1.64 um from the next cap's top plate (TM1.b).

Unused ports
   A port with no device on it in the schematic matches a labelled metal shape that touches
   nothing.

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
   * - ldo_ota
     - 71.28 x 58.20 um
     - no error, no antenna error
     - matches
     - 329 fF (a1 14.5 fF, d 22.1 fF)
   * - ldo_aux
     - 83.38 x 53.70 um
     - no error, no antenna error
     - matches
     - 167 fF (vint 22.6 fF, da 23.1 fF, d 3.7 fF)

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

The common-centroid rows of ``ldo_ota`` and ``ldo_aux`` split or share diffusions differently
from their netlists, which give one finger for each pair device and the outer strips to the
sources. The devices not listed agree.

.. list-table::
   :header-rows: 1

   * - Device
     - Netlist
     - Drawn
   * - ldo_ota xm1, xm2 (two fingers of 4 um)
     - ps=pd=16.68u
     - ps=pd=17.36u (areas agree)
   * - ldo_ota xmt1
     - as=1.36p ps=9.36u ad=0.76p pd=4.76u
     - as=0.76p ps=4.76u ad=1.36p pd=9.36u
   * - ldo_ota xmt2
     - as=1.36p ps=9.36u
     - as=0.76p ps=4.76u (ad and pd agree)
   * - ldo_ota xm3, xm4
     - as=21.2p ps=122.1u
     - as=15.2p ps=81.52u (ad and pd agree)
   * - ldo_ota xm3c, xm4c
     - as=21.2p ps=122.1u
     - as=27.2p ps=162.7u (ad and pd agree)
   * - ldo_ota xmsd
     - as=4.32p ps=26.88u
     - as=3.42p ps=20.28u (ad and pd agree)
   * - ldo_ota xmsr
     - as=2.04p ps=13.36u
     - as=1.14p ps=6.76u (ad and pd agree)
   * - ldo_aux xm1 (two fingers of 4 um)
     - as=ad=2.72p ps=pd=16.68u
     - as=1.52p ps=8.76u ad=2.72p pd=17.36u
   * - ldo_aux xm2 (two fingers of 4 um)
     - as=ad=2.72p ps=pd=16.68u
     - as=ad=1.52p ps=pd=8.76u
   * - ldo_aux xm3, xm4 (two fingers of 2 um)
     - as=ad=1.36p ps=pd=8.68u
     - as=0.76p ps=4.76u ad=1.36p pd=9.36u
   * - ldo_aux xmpa
     - as=2.72p ps=17.36u ad=1.52p pd=8.76u
     - as=1.52p ps=8.76u ad=2.72p pd=17.36u
   * - ldo_aux xmpb
     - as=2.72p ps=17.36u
     - as=1.52p ps=8.76u (ad and pd agree)

Not checked yet: metal current density against the process specification, density rules, and any
simulation of the extracted blocks.
