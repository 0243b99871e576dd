Layout notes
============

The core is drawn by ``layout/ldo_loop.py``, which places the kit's PCells (library SG13_dev) one
at a time and wires them with rectangles. ``make layout`` runs it in KLayout with ``KLAYOUT_PATH``
set to the kit's KLayout folder, and writes ``build/gds/ldo_loop.gds`` together with one GDS per
drawn block. Each block's sizes are variables beside its drawing function, copied from its SPICE
file, with the instance names in comments.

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
side, with the sink on the block's right edge. The sink xmb is drawn as two rows of 14 fingers of
2 um, which the layout match merges into one device. The rows face each other with their drains,
which meet the sources of MCG on one metal2 strap (net x), and their sources lie on the outer
halves, joined in metal3 at the right end. Their gates are joined by a metal1 bar at the same end.
The replica rppd, its diode and its source lie under them, and a tie row between the two rows
carries vss. The core mirrors the cell, so that the sink stands beside the A1 sink of ``ldo_ota``.

Splitting xmb adds one source strip, so its drawn junctions are larger than in
``cells/ldo_cbuf.spice``: as + ad is 22.48 um² against 21.88 um², and ps + pd is 142.48 um against
137.88 um.

ldo_bias
--------

Every transistor is a single-finger PCell of its own. They stand in three pairs of rows, each pair
an nmos row and a pmos row whose gates face each other across a gate channel, and the pairs are
mirrored about tie rows that alternate between vss (p taps) and vdd (n taps in the well). The bottom
pair holds the bias core, the start-up, the power-down clamps, the enable inverter and the
reference switches. The middle pair holds the bias_ok and vdd_ok comparators and the start-up
pull-up xs1, and the top pair the en_int gate, the release delay and the hand-over timer. Both rows
of a pair share column centres. A pmos gate is contacted 0.4 um left of its column centre and an
nmos gate 0.4 um right of it, so stubs from facing gates never meet.

Each channel holds one metal2 track for every net that reaches it, and each source, drain and gate
reaches its track by a metal1 stub at its own x. Strips on vdd or vss run straight in metal1 to the
tie row instead. A net with tracks in more than one channel joins them with a metal3 column near
its pins. vdd, vss and the ports that span pairs use a spine of metal3 columns at the right edge,
where the middle tie rows join the straps.

The four nmos units xm2a to xm2d and the two single units xm1 and xm5 share one row as dummy,
xm2a, xm2b, xm1, xm5, xm2c, xm2d, dummy. The pmos row above them holds dummy, xm3, xm6, xd5, xm4,
dummy on the columns of xm2a to xm2d. Each of the four groups has its centroid on the same column
line, which ``make layout`` prints. A dummy has the size of its neighbours, and its gate is
contacted on the tie side and shorted to both strips, so the match drops it.

The passives stand in two columns left of the rows. The outer column holds the delay cap xcd over
the reference resistor, which is one chain of 26 straight segments of 29.23 um. The inner one
holds the timer cap xch beside xh1 and xh2 at the left end of the top pair, and the core
resistor xrs under it as one straight 40 um segment, because every extra contact end would add to
the resistance that sets the core current. Both cap bottom plates reach the middle vss tie in
metal3.

The block is 110.32 x 70.40 um. The ports are metal2, and the signal ports are track ends of
0.3 x 0.6 um at the right edge (x = 110.32 um from the left edge).

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Centre height above the bottom edge
   * - vss
     - bottom, a 1.31 um strap over the whole width
     - 0.66 um
   * - nbias
     - right
     - 2.47 um
   * - pbias
     - right
     - 3.59 um
   * - en
     - right
     - 8.77 um
   * - en_int
     - right
     - 46.81 um
   * - run
     - right
     - 50.17 um
   * - vin_ok
     - right
     - 58.83 um
   * - vdd
     - top, a 1.31 um strap over the whole width
     - 69.75 um

Rows of devices
---------------

``ldo_gain`` and ``ldo_enable`` are drawn by one row-drawing class (``Stack`` in the script). Devices stand
in rows, bottom first, and each row lies between a channel below, which carries its gates and
ties, and a channel above, which carries its sources and drains. Each channel holds one metal3
track of 0.3 um for every net that reaches it, and every strip, gate strap, resistor end and cap
landing reaches its track by a metal2 stub at its own x. A net with tracks in several channels
joins them with a metal4 riser near the middle of its terminals, clear of the other risers and of
cap landings. Every port is a metal2 column of 0.3 um at the left margin, which runs from the
net's lowest track to the bottom edge, so that the block can sit over a bus. A port that no device
uses (pbias of ``ldo_gain``, vdd of ``ldo_enable``) is a short column of its own.

A row holds one or more groups side by side, each of one kind:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Ties and wells
   * - n
     - thin nmos
     - ptap row under the gate channel, as wide as the group
   * - p
     - thin pmos
     - ntap row under the gate channel, one NWell over the row and its tie
   * - nhv
     - thick-oxide nmos
     - p+ guard ring to vss, ThickGateOx 0.62 um beyond the ring
   * - phv
     - thick-oxide pmos on vin
     - n+ ring to vin inside the well, p+ ring to vss 1 um outside it
   * - own
     - thick-oxide pmos whose bulk is its source
     - each device in its own well with a tap beside it, p+ ring to vss round the group
   * - rwell
     - rppd over an NWell
     - ntap row to the well's net under the resistors

ldo_gain
--------

The cell is 82.70 x 128.75 um and has four rows. The bottom row holds the passives: the bypass cap
xcsh (37 um), the cascode gate cap xccas (15 um), the level shift xrsh as four straight segments of
25 um and the follower's resistor xrf as four of 17.5 um. The second row holds the shift's sink,
with the diode xmrl and its copy xmss side by side, both 4 fingers of 10 um at l = 4 um, then MG
(8 fingers of 8 um). The third row holds the small thin nmos devices, among them the follower xmf,
its enable foot xmfe and the fixed part xmoff, then the thick-oxide nmos group (MC and the cascode
gate stack) in its ring and the two thick-oxide pmos of the gate stack in a vin well with both
rings. The top row holds every thin pmos, with the mirror xmrp and xmrq (2 fingers of 4 um each)
side by side, and the start-up clamp's local diode xmpl beside its source xmcs.

The ports are on the bottom edge, at these distances from the left edge: vref 0.30 um, mgg
1.10 um, lsh 1.90 um, vin 2.70 um, g 3.50 um, run 4.30 um, en_int 5.10 um, pbias 5.90 um, nbias
6.70 um, vss 7.50 um, a1 8.30 um and vdd 9.10 um. The a1 column runs between the two supply
columns. Beside the g column it coupled 5.8 fF from g to a1, and 6 fF there raised the droop of the
schematic at ff_hot from 113.6 mV to 118.0 mV.

ldo_enable
----------

The cell is 89.94 x 114.38 um. The lower row holds the thick-oxide nmos (xb1, xl1, xn2, xn1) in
their ring, the switch xs1 and the clamp diode xc1 in a vin well, and the diodes xc2 and xb2, each
in its own well tied to its source. The upper row holds the resistors over one NWell tied to vin:
the pull-up xr1 as four straight segments of 73 um and xrb1 and xrb2 as 26 segments of 75 um each.

The ports are on the bottom edge, at these distances from the left edge: vin 0.30 um, g 1.10 um,
en_int 1.90 um, vss 2.70 um and vdd 3.50 um.

ldo_ovp
-------

The cell is 66.00 x 52.43 um and has two rows. The lower row holds every thin nmos, then the
pmos half xmiy of the transmission gate on a1 in a well of its own, so that a1 stays in the lower
row's channel. From the left, the pair stands as four fingers of xma, xmb, and the other three
fingers of xma, which the layout match merges into one device. With one finger of xmb against seven
of xma no exact common centroid exists, and xmb's gate lies 0.69 um right of the centroid of
xma's. The pair's tail, the second stage's sink and the local diode's feed follow (five units of
2 by 2 um), then the gate's nmos, xmsd, the half replica xmim (four fingers of 8 um), xmsg and
xmix. The upper row holds the pmos: the mirror xmpd and xmpc side by side, xmo, the gate's pmos,
then the local diode xmpl beside its copy xmis (eight fingers of 2 um) and xmiw. a1 and lsh take
the lowest tracks over the lower row, which keeps their stubs from xmix, xmiy and xmsg short.

Unlike the other cells of the row-drawing class, the cell has port columns on both sides. ov
leaves on the left, over the switches of ``ldo_aux``, and every other port on the right, with a1
last. All ports are metal2 columns of 0.3 um that end at the bottom edge. pbias, which no device of
the path uses, is not a port of ``ldo_ovp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Distance of the column from the left edge (um)
   * - ov
     - 0.30
   * - vss
     - 60.10
   * - vdd
     - 60.90
   * - en_int
     - 61.70
   * - nbias
     - 62.50
   * - vfb
     - 63.30
   * - vref
     - 64.10
   * - lsh
     - 64.90
   * - a1
     - 65.70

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

Both input pairs are fingers of 0.25 um, which the PCell draws with contact heads of 0.3 um, and
their strips are too short for a band. Each strip gets one via of its own, with its metal1 run
0.08 um past the heads, and a metal2 column from it to a bar of its net above or below the row.
The nets that leave on the same side are nested, the inner strips on the nearer bar, so no column
crosses a bar of another net. The gate of such a finger ends 0.155 um from the heads instead of
0.18 um, and ``finger_row`` starts the poly bar at the gate's end.

ldo_ota
-------

The nmos devices fill the lower half and the pmos devices share one well in the upper half. The a1
sink xms is 17 fingers of 2 um at l = 2 um, the unit of the buffer sink xmb in ``ldo_cbuf``, with
its gates on nbias. It is drawn as two rows of 8 and 9 fingers at the right edge, directly under
its cascode xmsc (3 fingers of 11 um), which is as close to xmb as the tails and the pair beside
xmsc allow. In the core the upper row of xms lies 8.3 um below the lower row of xmb and 5.9 um to
the left of it. The degeneration resistor xrd is 16 segments of 18.75 um at the bottom left, with
xcn and xcp over it, and xrn and xrp (4 segments each) stand left of the well.

The pair xm1 and xm2 is two fingers of 0.25 um each, in four diffusions A B B A between two dummy
diffusions. The two devices share no net, so each finger has a diffusion of its own. The tails
xmt1 and xmt2 (4 fingers of 4 um at l = 1 um) are one diffusion ABBAABBA on shared vss strips,
and their diode xmtd takes two fingers at each end of the same row, beside the dummies, so that
all three share one centroid. Its feed xmtp (2 fingers of 4 um) stands in the well above the
source row. The mirror xm3 and xm4 is one diffusion x AA BB BB AA x on shared vdd strips, and the
cascodes (8 fingers of 20 um at l = 0.5 um) are four diffusions of four fingers, A B B A, on
shared drains. The source row xmsd and xmsr (six and two fingers of 3 um) is
``interdigitated_rows(6, 2, 1)`` and sits between the mirror and its cascodes, which keeps the d
run short. The script prints the centroids. The pair, tails, mirror and cascodes agree exactly,
and xmsr is 1.17 um from xmsd along the row.

The pair stands 3 um above the middle of the tails. s1p and d leave it below, a1 and s2p above.
a1 joins the cascodes, the pair, xmsc and the hold-down xmhd, and leaves on the right edge in
metal3. d runs in metal2 along the bottom of the upper rows from the mirror's gate strap over the
source row and the cascodes to the right edge. Most of their wiring capacitance is inside the
rows, where 20 um drain strips run beside the gates. The cell is 73.28 um wide, 2 um more than
before the cascodes were doubled, which keeps the columns of the left half where they were.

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
devices stand in rows beside it, nmos below and pmos above. The tail xmt, one finger 0.35 um wide
and 40 um long, takes the bottom row, with its drain at the left end under the pair and its
source at the right edge. Its strips are too short for a band, so each gets one via of its own,
as in the input pairs. The pair is one diffusion A B B A on shared tail strips, two fingers of
0.25 um at l = 2 um each, between dummy diffusions, on the row above. xm1 (A) takes vref and
xm2 (B) vfb. da and the tail leave the pair below and vamp above. The run inverter's nmos xmhn
stands on the pair's row to the right.

The third row holds the correction source. xmtn is at its left end, then the steering pair xmo
and xmr (two fingers of 4 um at l = 1 um each) as ``"sa A vdd", "sb B pa B sb", "vdd A sa"``
between dummy diffusions, so that xmr's fingers share their drain and each finger of xmo has a
diffusion of its own. The source resistors xra and xrb follow as two straight segments of 4 um
that stand upright, sa and sb at their tops and st joined at their bottoms, and then the steering
tail xmst (4 fingers of 2 um at l = 2 um). The steering pair's dummies reach the middle tie row
in metal1. xmo's drain rises in metal3 straight to the vdd strap, and pa rises beside it to the
output mirror.

The gate cap xmcb, one finger 9 um wide and 6 um long, stands under the steering tail and right of
xmhn, and its gate strap joins the tail's nbias strap in metal1. A metal2 band joins its two vss
strips to the column that drops the tail's source to the vss strap.

The mirror xm3 and xm4 is two rows of two fingers of 2 um at l = 4 um, x A | B x over x B | A x,
with each dummy sharing a vdd strip, so that both devices have their centroid at the middle of the
pair of rows. The rows start 8 um in from the pair's left end, so that their middle strips lie over
the pair's pads. da and vamp change rows there, da in metal3 and vamp in metal2. The output mirror xmpa and
xmpb (two and four fingers of 4 um at l = 0.5 um) is one diffusion x B B A A B B x on shared vdd
strips, centred above the pa riser. The script prints the centroids, and those of the pair, the
mirror, the steering pair and the output mirror agree exactly. xmtp and the run inverter's pmos
xmhi stand on the top row, with their gates joined on run, which drops between them to its port.

vset runs from its port in metal4 at 23.1 um to xmtn, to the gate strap of xmr and to a metal3
riser that reaches xmtp. xmo's gate takes vint in metal4 at the height of the cap's right-hand
landing, and xmtn joins that landing in metal3. The column that drops the tail's source to the
vss strap also ties the middle tie row to vss.

The transmission gate that opens the amplifier from the integrator during an overvoltage stands
over the integrating cap with the inverter that gives ovb, left of the well, in a well of their own
that joins it. xmsv stands beside xmsi and xmsa beside xmsn, each one finger with vint on its left
strip and vamp on its right. ov enters as a metal2 port on the top edge and reaches xmsv's gate over
the row, and ovb reaches xmsa's gate between the rows. vint drops in metal3 straight into a second
tab of the cap's top plate just below xmsa, and xmtp's vint joins that column in a metal4 run at
45.0 um over the output mirror. vamp comes down in metal3 left of the well and reaches the pair's
riser beside the mirror in a metal4 run at 30.0 um, clear of d and of the output row. xmsn has a
tie row beside it, and its source runs in metal1 to the left end of the middle tie row.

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
   * - vref
     - right
     - metal3
     - y 9.86
   * - vfb
     - right
     - metal3
     - y 11.44
   * - vset
     - right
     - metal3
     - y 23.1
   * - pbias
     - right
     - metal3
     - y 24.0
   * - d
     - right
     - metal3
     - y 41.4
   * - ov
     - top
     - metal2
     - x 32.3

ldo_loop
--------

The core is 383.54 x 242.85 um. The blocks stand in two rows on either side of a bus of metal3
tracks. The lower row holds, from the left, ``ldo_bias``, ``ldo_ota``, ``ldo_cbuf`` and
``ldo_pass``, with their bottom edges on one line. ``ldo_cbuf`` is mirrored, so that its sink xmb
stands 5 um from the A1 sink on the right edge of ``ldo_ota``, and its Cm lies next to
``ldo_pass``, which it shares vout with. The upper row holds ``ldo_aux`` over ``ldo_ota``, then
``ldo_gain`` and ``ldo_enable``. ``ldo_gain`` is placed so that its a1 column comes down on the
column that carries a1 up from ``ldo_ota``, 2.6 um right of that cell. MD stays among the fingers of
MP inside ``ldo_pass``. ``ldo_ovp`` stands 3 um over ``ldo_aux``, placed so that its a1 column is
0.5 um left of the port columns of ``ldo_gain``.

.. list-table::
   :header-rows: 1

   * - Block
     - Lower left corner in the core
     - Size
   * - ldo_bias
     - 0.00, 0.00 um
     - 110.32 x 70.40 um
   * - ldo_ota
     - 126.32, 0.00 um
     - 73.28 x 58.20 um
   * - ldo_cbuf (mirrored)
     - 204.60, 0.00 um
     - 65.24 x 40.54 um
   * - ldo_pass
     - 274.84, 0.00 um
     - 49.88 x 51.32 um
   * - ldo_aux
     - 101.22, 108.10 um
     - 83.68 x 53.70 um
   * - ldo_ovp
     - 127.70, 164.80 um
     - 66.00 x 52.43 um
   * - ldo_gain
     - 193.90, 108.10 um
     - 82.70 x 128.75 um
   * - ldo_enable
     - 281.60, 108.10 um
     - 89.94 x 114.38 um

The bus holds, from the bottom, vss and vdd as 4 um straps with every signal track of 0.5 um
(1 um for vout and g) between them, and above vdd a band of TopMetal1 6 um wide that carries vin.
Every connection is a straight run from a port to its track. The port columns of ``ldo_gain`` and
``ldo_enable`` continue down in metal2. Ports inside a block or on its side rise or fall in metal4
from a via stack on the port, after a short run in the port's own metal out to a free column
beside the block where needed. The side ports of ``ldo_bias`` and ``ldo_ota`` turn up in a 16 um
gap between them and those of ``ldo_aux`` turn down in a 9 um gap before ``ldo_gain``. vss and vdd
run on to the left edge. Every other track runs only between the columns that reach it, because
each signal track out to the edge added about 50 fF: with lsh, mgg, vref and vfb run out to the
edge, the droop of the extracted core at ff_hot was 156.2 mV, and 145.7 mV without.

The amplifiers compare against the soft-started reference, so the vref ports of ``ldo_ota`` and
``ldo_aux`` go to the vref_ss track, and the level shift's follower in ``ldo_gain`` takes vref on
a track of its own, which ``ldo_ovp`` shares. The vset port of ``ldo_aux``, which sets the steering
pair against the reference pin, goes to the vref track as well.

The overvoltage path needs no track of its own. ov runs in metal2 from the left column of
``ldo_ovp`` down to the port on the top edge of ``ldo_aux``. a1 and lsh come down in their metal2
columns and turn right in metal3 at the height of the gain cell's a1 and lsh tracks, which they
join beside its port columns, so they never reach the bus. The other columns of ``ldo_ovp``
continue down to the bus between ``ldo_aux`` and ``ldo_gain``, across the metal3 runs of
``ldo_aux``'s side ports.

vin reaches ``ldo_pass`` on TopMetal1, as a 6 um run from the band down to a via stack on the
pass cell's vin bar, and the band takes the vin columns of ``ldo_gain`` and ``ldo_enable``. A vss
strap along the bottom of the core joins the bottom straps of ``ldo_bias``, ``ldo_ota`` and
``ldo_pass``, and rises to the bus on a 4 um metal4 strap at the left edge.

Every port of the core is labelled on metal3 in the top cell, vss and vdd at the left edge, the
other ports at the left end of their tracks, and vin on the vin bar of ``ldo_pass``.

.. list-table::
   :header-rows: 1

   * - Port
     - Label, from the lower left corner of the core
   * - vss
     - 0.50, 80.40 um, 4 um strap
   * - vout
     - 268.84, 83.50 um
   * - en_int
     - 123.72, 89.25 um
   * - run
     - 124.92, 90.35 um
   * - vref
     - 200.70, 93.05 um
   * - vref_ss
     - 131.72, 94.15 um
   * - vfb
     - 132.92, 95.25 um
   * - en
     - 121.32, 96.35 um
   * - vin_ok
     - 122.52, 97.45 um
   * - lsh
     - 205.80, 98.55 um
   * - mgg
     - 205.00, 99.65 um
   * - vdd
     - 0.50, 102.50 um, 4 um strap
   * - vin
     - 285.84, 41.47 um, under the TopMetal1 run

A1 is the node that the wiring must spare. On the schematic at ff_hot, 50 fF more from a1 to
ground raised the droop from 113.6 mV to 126.3 mV, while 50 fF more on g left it at 113.6 mV. lsh
follows a1 through the bypass cap during a load step, so it counts nearly as much. On commit
860f7f3 the extracted core carries 74.2 fF on a1 and 74.6 fF on lsh (each the sum of every
capacitance that ``signoff extract`` gives between the net and another), of which 16.2 fF lie
between the two. The overvoltage path adds about 40 um of metal2 and metal3 to each, from
xmix, xmiy and xmsg down to the gain cell's tracks.

That wiring costs droop. On the extracted core, ``load_step`` gave 116.70 and 111.75 mV of droop
and overshoot at tt and 157.33 and 155.44 mV at ff_hot_low without the path (commit 5bd1aad,
which does not match its schematic), and 121.81 and 116.80 mV and 164.52 and 162.85 mV with it
(commit 860f7f3). ``loop_step`` gave 105.18 and 100.44 mV at tt without the path and 110.28 and
105.51 mV with it.

Substrate ties lie within 17.52 um of every N+ area outside a well across the core
(``layout/check_rules.py``, LU.b). ``make layout-png`` draws ``doc/plots/ldo_loop_layout.png``.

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

Series resistors in the match
   The layout match merges resistors in series before it compares them, so ``xr2`` and ``xr3`` of
   ``ldo_bias`` are drawn as one chain and their middle node ``rm`` has no shape. The chain's 26
   segments simulate at 389.6 kOhm against 386.2 kOhm for the two 380 um resistors (0.87% high,
   by ``op`` in ngspice at 27 C).

Pmos wells
   The lv pmos PCell draws its own NWell 0.31 um beyond its Activ. A row's well is drawn over the
   whole row and its tie, with its edge 0.31 um beyond the gate side of the row.

Lone via landings
   A square of metal2 0.3 um wide under a single Via2 is below the metal2 area of 0.144 um²
   (M2.d). A port column therefore lands on its net's lowest track only.

Resistors over a well
   rppd over an NWell passes the kit's deck and the layout match, which does not compare the body
   terminal. The well under the bias string of ``ldo_enable`` is tied to vin by an ntap row.

MIM size
   The kit's cmim allows at most 8 pF in one device (``cmim_maxC``), so the 200 pF of a testbench
   is 26 units of 71.55 um in parallel (7.69 pF each at 1.5 fF/um² and 0.04 fF/um).

Block subcircuits in the match
   ``signoff`` reads a cell's subcircuits only from its schematic files, not from
   ``[spice] include``. ``signoff/loop.toml`` therefore lists the blocks' files after
   ``cells/ldo_loop.spice``, which keeps no ``.include`` of its own because ``cells/ldo_top.spice``
   includes it in the benches of the whole regulator.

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
``--antenna_only``, or through ``signoff run --only drc`` where the table says so. The layout
match and extraction ran through ``signoff extract`` and ``signoff run --only drc,lvs,pex`` on a
configuration of kind analog under ``build/``, with ``layout = "build/gds/{cell}.gds"`` and
``schematic = "cells/{cell}.spice"``, and for the core through ``signoff/loop.toml``.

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
     - matches
     - 215 fF (g 106 fF, vin 144 fF, vout 97 fF)
   * - ldo_cbuf
     - 65.24 x 40.54 um
     - no error (``signoff``), antennas not run
     - matches
     - 89 fF (nbias 33 fF, x 26 fF, vcg 12 fF)
   * - ldo_gain
     - 82.70 x 128.75 um
     - no error in the core (``signoff``), antennas not run
     - matches in the core
     - not extracted alone since the level shift was referred to vref
   * - ldo_enable
     - 89.94 x 114.38 um
     - no error (``signoff``), antennas not run
     - matches
     - 595 fF (vin 478 fF, hold 28 fF, sw 23 fF, g 11 fF)
   * - ldo_bias
     - 110.32 x 70.40 um
     - no error, no antenna error
     - matches
     - 380 fF (pbias 52 fF, nbias 44 fF, dly 18 fF, hd 12 fF)
   * - ldo_ota
     - 73.28 x 58.20 um
     - no error, antennas not run since the redraw
     - matches in the core
     - not extracted alone since the redraw
   * - ldo_aux
     - 83.68 x 53.70 um
     - no error, no antenna error
     - matches
     - 117 fF (da 21 fF, vint 20 fF, nbias 18 fF, vamp 11 fF)
   * - ldo_ovp
     - 66.00 x 52.43 um
     - no error in the core (``signoff``), antennas not run
     - matches in the core
     - not extracted alone
   * - ldo_loop
     - 383.54 x 242.85 um
     - no error (``signoff``), antennas not run
     - matches
     - 2684 fF with the blocks on commit 860f7f3 (vin 678 fF, vdd 399 fF, g 165 fF, a1 74 fF)

The layout match does not compare junction areas. The drawn areas and perimeters, as Magic
extracts them, differ from ``cells/ldo_pass.spice`` for three devices and from
``cells/ldo_cbuf.spice`` for xmb (given in its section). ``ldo_bias``, ``ldo_gain`` and
``ldo_enable`` agree with their netlists within 1%, summed over the fingers of each device.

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
from their netlists, which give the outer strips to the sources. The two rows of xms add one outer
vss strip. The pair, the tails and the cascodes of ``ldo_ota`` have not been compared. Every device
of ``ldo_aux`` that is not in the table agrees with its netlist. Both strips of xmcb are on vss,
and Magic gives them as one junction of ad=3.06p and pd=18.68u with as and ps at zero, although
each drawn strip has the area and perimeter of the netlist.

.. list-table::
   :header-rows: 1

   * - Device
     - Netlist
     - Drawn
   * - ldo_ota xm3, xm4
     - as=21.2p ps=122.1u
     - as=15.2p ps=81.52u (ad and pd agree)
   * - ldo_ota xmsd
     - as=4.32p ps=26.88u
     - as=3.42p ps=20.28u (ad and pd agree)
   * - ldo_ota xmsr
     - as=2.04p ps=13.36u
     - as=1.14p ps=6.76u (ad and pd agree)
   * - ldo_ota xms
     - as=6.76p ps=42.76u
     - as=7.36p ps=47.36u (ad and pd agree)
   * - ldo_aux xm1
     - as=0.17p ps=2.36u ad=0.095p pd=1.26u
     - as=0.125p ps=1.48u ad=0.215p pd=2.68u
   * - ldo_aux xm2
     - as=0.17p ps=2.36u ad=0.095p pd=1.26u
     - as=0.125p ps=1.48u ad=0.125p pd=1.48u
   * - ldo_aux xm3, xm4 (two fingers of 2 um)
     - as=ad=1.36p ps=pd=8.68u
     - as=0.76p ps=4.76u ad=1.36p pd=9.36u
   * - ldo_aux xmo
     - ad=1.52p pd=8.76u
     - ad=2.72p pd=17.36u (as and ps agree)
   * - ldo_aux xmpa
     - as=2.72p ps=17.36u
     - as=1.52p ps=8.76u (ad and pd agree)
   * - ldo_aux xmpb
     - as=4.24p ps=26.12u
     - as=3.04p ps=17.52u (ad and pd agree)

``signoff run signoff/loop.toml`` simulates ``benches/loop_step.sp`` on the extracted core. On the
core as redrawn for the level shift on vref (``signoff sim signoff/loop.toml loop_step``, commit
6d70a8e) the droop is 104.96 mV at tt, 89.74 mV at ss_cold, 125.47 mV at ff_hot and 137.36 mV at
ff_hot_low, against 150 mV, and the overshoot 100.28 mV, 86.46 mV, 119.40 mV and 137.25 mV. The
planted fault ``tests/faults/loop_a1_via.patch`` fails the layout match.

Not checked yet: metal current density against the process specification, density rules, any
simulation of the extracted blocks one at a time, the antenna rules and the wiring capacitance of
the redrawn ``ldo_ota`` and ``ldo_gain`` on their own, and the drawn junctions of their redrawn rows
against their netlists.
