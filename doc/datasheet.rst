jesfast-capless-ldo
===================

jesfast-capless-ldo is an output-capacitorless low-dropout regulator on IHP SG13G2 that supplies the
core of a microcontroller. It takes the 2.7 to 3.6 V input rail to a trimmed 1.20 V and holds the core
rail within 150 mV through 0.5 to 5 mA load steps with 1 ns edges, using only the core's 200 pF of
on-chip decoupling. The loop is compensated by current-buffer Miller compensation, and a 5-bit
successive-approximation search sets the output at start-up.

Block diagram
-------------

.. code-block:: text

    VIN ──┬─────────────┬──────────────────────┬─────────────┐
          │ ldo_enable  │ ldo_pass             │ G clamp     │
          │ switch      │ MD : MP = 1 : 4      │             │
          └──── G ──────┴─────┐              VOUT ──┬── bleed, core load, 200 pF
                        ldo_gain: MC, MG            │
                        level shift ◄── A1          │
    VREF ─► ldo_soft ─► ldo_ota ────────┤           │
                        ▲ VFB   D ◄── ldo_cbuf: MCG ◄── X ── Cm
                        │       ▲ ldo_aux (integrator into D)
         ldo_trimdiv (32 taps) ◄────────────────────┤
              ▲ t0..t4                              │
         ldo_sensediv (2/3) ◄───────────────────────┘
              │ VSNS
         ldo_comp (StrongARM) ── cmp ──► ldo_trim (SAR) ──► t0..t4, cmp_en, ready

MP is the output of a 1:4 current mirror from the diode MD, so the gate node G is low in impedance.
The error amplifier ``ldo_ota`` drives A1, which a level shift carries to the gain stage MG. MG's
current flows through the thick-oxide cascode MC into MD. Cm senses VOUT into the source X of the
common-gate NMOS MCG, whose drain current enters the diode side D of the amplifier's PMOS mirror, so
a fall of VOUT raises A1 within a few nanoseconds. The slow auxiliary amplifier ``ldo_aux``
integrates the error at VFB and trims a current source at D, which sets the DC gain and the offset.
The level shift from A1 to MG's gate carries a current that a follower on the VREF pin sets, less a
fixed part, so it follows the thresholds and does not move with VDD. ``ldo_ovp`` compares VFB with
VREF apart from the main pair: whenever VOUT is more than about 140 to 220 mV above its setting it
holds MG's gate near its light-load point and opens the auxiliary amplifier from its integrating
capacitor, so no state with VOUT high keeps MG on. ``ldo_vddmon`` holds en_int and run until VDD is
above 22/17 of VREF (1.035 V). The drawn core ``ldo_loop`` holds every block from ``ldo_bias`` to
``ldo_enable`` and ``ldo_ovp``, and its picture is ``plots/ldo_loop_layout.png``.

.. image:: plots/ldo_loop_layout.png

Ports
-----

========== ========= ======================= ============================================================
Port       Direction Range                   Function
========== ========= ======================= ============================================================
vin        supply    2.7 to 3.6 V            input rail
vdd        supply    1.08 to 1.32 V          bias rail for the thin-oxide circuits and the trim logic
vss        ground    0 V
vout       output    1.20 V, 0.1 to 5 mA     core supply, 200 pF of core decoupling outside the IP
vref       input     0.80 V                  reference, through its source resistance
en         input     VDD logic               enable, active high
clk        input     4 MHz, VDD logic        comparator and trim logic clock
t0 to t4   input     VDD logic               trim code from ``ldo_trim``
cmp_en     input     VDD logic               comparator enable from ``ldo_trim``
cmp        output    VDD logic               high when VOUT is above 1.20 V
en_int     output    VDD logic               en, bias_ok, vin_ok and VDD above 1.035 V
run        output    VDD logic               hand-over of the soft start, the trim logic's reset
ready      output    VDD logic               from ``ldo_trim``, high when the search has ended
========== ========= ======================= ============================================================

Operating conditions
--------------------

======================= ========================== ===================================
Condition               Range                      Corner names in the tables below
======================= ========================== ===================================
VIN                     2.7 to 3.6 V               2.7 V at ss_cold and ff_hot_low, 3.6 V at ff_hot
VDD                     1.08 to 1.32 V             1.08 V at ss_cold and ff_hot_low, 1.32 V at ff_hot
temperature             -40 to 85 C                -40 C at ss_cold, 85 C at ff_hot and ff_hot_low
process                 tt, ss, ff                 passives wcs at ss_cold, bcs at ff_hot and ff_hot_low
load current            0.1 to 5 mA
load capacitance        200 pF (the core's)
clock                   4 MHz
======================= ========================== ===================================

The typical corner tt is 27 C, VDD 1.2 V and VIN 3.3 V. While disabled, G sits at VIN and VOUT at
0 V, so MP carries 3.6 V from gate to drain at the highest VIN.

Performance
-----------

Every row below holds at the three corners unless it names one. The source says whether the figure
comes from the extracted core (the drawn ``ldo_loop`` as Magic extracts it from the GDS, with its
wiring capacitance, and the blocks outside it from their schematics), from the schematics, or from
the Verilog-A model. Every figure is from the ``.ci/run`` on a fresh clone of commit ddef5f8, which runs ``signoff run``
on ``signoff/ldo.toml`` and ``signoff/loop.toml`` (24 min 52 s of wall time on 8 cores, with an
empty HOME). The column Run names it A.

Normal operation
~~~~~~~~~~~~~~~~

=============================================== ================= =============== =========== ========== ====
Row                                             Limit             Worst figure    Where       Source     Run
=============================================== ================= =============== =========== ========== ====
droop, 0.5 to 5 mA in 1 ns into 200 pF          at most 150 mV    136.8 mV        ff_hot      extracted  A
overshoot, 5 to 0.5 mA in 1 ns                  at most 150 mV    131.9 mV        ff_hot      extracted  A
droop of the core alone (``signoff/loop.toml``) at most 150 mV    125.8 mV        ff_hot      extracted  A
phase margin, 0.1 to 5 mA                       at least 45 deg   61.71 deg       ss_cold 5mA extracted  A
load regulation, 0.1 to 5 mA                    at most 8 mV      1.2 mV          ff_hot      extracted  A
VOUT at 1 mA, code 16, typical                  1.19 to 1.21 V    1.202 V         tt          extracted  A
VOUT at 1 mA, code 16                           1.17 to 1.23 V    1.204 V         ss_cold     extracted  A
VIN rejection at 100 kHz, 5 mA                  at least 30 dB    77.56 dB        ff_hot      extracted  A
quiescent current at 0.1 mA, both rails         at most 0.8 mA    0.7401 mA       tt          extracted  A
trim logic current at 4 MHz                     none              5.1 uA          fast        flow       A
conductance at A1, 0.5 mA                       at most 1 uS      4.577 uS        ff_hot      schematic  A
conductance at A1, 5 mA                         at most 1 uS      4.915 uS        ff_hot      schematic  A
mirror current on the 5 to 0.5 mA edge          at least 30 uA    36.61 uA        ss_cold     schematic  A
=============================================== ================= =============== =========== ========== ====

The conductance at A1 is missed at every corner. Three attempts to lower it are recorded in the
design notes, and droop, overshoot and load regulation are met with it. The trim logic's current is
the fast corner's power from the flow's report at 4 MHz (6.13 uW) over 1.20 V, with the flow's
default switching activity, and adds to the quiescent current above, which is taken without the
logic.

.. image:: plots/load_step.png

.. image:: plots/loop_gain.png

Start-up and trim
~~~~~~~~~~~~~~~~~

=============================================== ================= =============== =========== ========== ====
Row                                             Limit             Worst figure    Where       Source     Run
=============================================== ================= =============== =========== ========== ====
enable to VOUT within 1.20 V +-20 mV            at most 10 us     5.384 us        ss_cold     extracted  A
VOUT error after trim, 8 mismatch samples       at most 20 mV     3.873 mV        tt, 7       extracted  A
VOUT error before trim, 8 samples (printed)     none              -3.1 to 6.0 mV  tt          extracted  A
peak VOUT during start-up, 8 samples            at most 1.32 V    1.298 V         tt, 8       extracted  A
trim error with VIN arriving last               at most 20 mV     1.583 mV        ff_hot      extracted  A
peak VOUT with VIN arriving last                at most 1.32 V    1.239 V         ff_hot      extracted  A
bias start-up to 90%                            at most 2 us      0.238 us        ff_hot      schematic  A
comparator offset, 8 samples                    -4.5 to 4.5 mV    3.257 mV        tt, 2       schematic  A
trim yield, 1000 model draws (stretch)          at least 99 %     100 %           tt          model      A
=============================================== ================= =============== =========== ========== ====

The search runs from code 16 and keeps a bit while the comparator reads VOUT below 1.20 V, so it
ends on the highest code whose output is at or below 1.20 V, up to one step (2.5 mV) low. The trim
yield takes the untrimmed error of the transistors at code 16 and adds offsets drawn from the
spread that the model bench measures on the auxiliary pair (0.76 mV at VFB) and on the comparator
(0.50 mV at its input), each over 8 fixed seeds of the kit's mismatch models. The worst of the 1000
draws ends 4.3 mV from 1.20 V. Start-up over mismatch at ff_hot, which the locked row does not
sample, peaks at up to 1.539 V on the schematic, and is an open item.

.. image:: plots/startup.png

Enable and supplies
~~~~~~~~~~~~~~~~~~~

=============================================== ================= =============== =========== ========== ====
Row                                             Limit             Worst figure    Where       Source     Run
=============================================== ================= =============== =========== ========== ====
peak VOUT on re-enable, VOUT still charged      at most 1.32 V    1.238 V         ff_hot      extracted  A
trim error after re-enable                      at most 20 mV     1.24 mV         ss_cold     extracted  A
VIN - G on a 10 us VDD ramp                     at most 0.2 V     0.0012 V        ss_cold     extracted  A
VOUT on a 10 us VDD ramp                        at most 0.3 V     0.00018 V       ss_cold     extracted  A
=============================================== ================= =============== =========== ========== ====

Trim logic
~~~~~~~~~~

=============================================== ================= =============== =========== ========== ====
Row                                             Limit             Figure          Where       Source     Run
=============================================== ================= =============== =========== ========== ====
self-checking bench failures                    0                 0               Icarus      RTL        A
unknown outputs after reset, 200 trials         0                 0               Icarus      RTL        A
routing and DRC violations                      0                 0               routed      flow       A
worst setup slack, slow and fast, 5% derate     at least 0 ns     9.63 ns         slow        flow       A
worst hold slack, slow and fast, 5% derate      at least 0 ns     0.081 ns        fast        flow       A
=============================================== ================= =============== =========== ========== ====

The bench runs 1032 searches on the divider's own tap law, solved from the netlist at the 32 codes,
about a fifth of them cut short by a second reset, and 200 reset trials released at random clock
phases with fixed seeds. The violations count the router's DRC and antenna reports and the kit's
KLayout deck. The deck's whole-chip density rules (15 findings on the 0.1 mm block) are printed apart
and not counted, because the chip's fill sets them. The setup slack is that of the 10 ns bound on
the reset's release into the synchroniser.

Model
~~~~~

=============================================== ================= =============== =========== ========== ====
Row                                             Limit             Figure          Where       Source     Run
=============================================== ================= =============== =========== ========== ====
model droop against the transistors             at most 15 %      14.89 %         tt          model      A
=============================================== ================= =============== =========== ========== ====

The model ``model/ldo.va`` droops by 90.33 mV where the extracted transistors droop by 106.13 mV.
Its parameters are measured at the corner in hand: the currents and gm of the devices on the
blocks' schematics at 0.5 and 5 mA, and the admittances at A1, G and the level shift on the core as
the netlist holds it, with VOUT, A1 or G held. The model stays low because the transistors' G lags
MG's gate by 20 mV during the first 7 ns, which no lumped capacitance at G reproduces.

Stretch rows
~~~~~~~~~~~~

=============================================== ================= =============== =========== ========== ====
Row                                             Limit             Worst figure    Where       Source     Run
=============================================== ================= =============== =========== ========== ====
droop at typical                                at most 100 mV    106.1 mV        tt          extracted  A
VOUT shift at VIN = 1.6 V, 5 mA                 at most 20 mV     0.2 mV          ff_hot      extracted  A
trim yield                                      at least 99 %     100 %           tt          model      A
=============================================== ================= =============== =========== ========== ====

The droop at typical misses its stretch limit by 6 mV.

Plots
-----

``make plots`` runs the load step at the three corners, the loop gain at 0.1, 0.3, 1, 2 and 5 mA at
tt and the start-up at tt through ``signoff sim``, and ``plots/make_plots.py`` draws the pictures from
the waveforms that those benches write. The plots above come from ``make plots`` on commit 4c19aad.
