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
The source is a pair that steers four bias units between the integrator and the VREF pin, doubled
into D, so its range is a share of the bias unit, as the need at D is, at every corner.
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

Every figure is from the ``.ci/run`` on a fresh clone of commit 635e22b, which runs ``signoff
run`` on ``signoff/ldo.toml`` and ``signoff/loop.toml`` (21 min 46 s of wall time on 8 cores, with an
empty HOME). A row with a figure at tt only is specified there, or runs over 8 mismatch samples at
tt, and then gives the worst sample (the range for a printed row or a two-sided limit). The source
says whether the figure comes from the extracted core (the drawn ``ldo_loop`` as Magic extracts it
from the GDS, with its wiring capacitance, and the blocks outside it from their schematics), from
the core's block schematics, from the Verilog-A model, or from the logic's own tools. Every row that
is missed is listed on ``signoff/pending`` with its cause.

Normal operation
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - droop, 0.5 to 5 mA in 1 ns, 200 pF
     - at most 150 mV
     - 101.6
     - 86.65
     - 124.4
     - 140.4
     - met
     - extracted core
   * - overshoot, 5 to 0.5 mA in 1 ns, 200 pF
     - at most 150 mV
     - 99.14
     - 83.83
     - 121
     - 141.2
     - met
     - extracted core
   * - loop phase margin, 0.1 to 5 mA
     - at least 45 deg
     - 70.43
     - 62.19
     - 76.93
     - 84.03
     - met
     - extracted core
   * - VOUT change from 0.1 to 5 mA
     - at most 8 mV
     - 0.32
     - 0.21
     - 0.61
     - 0.78
     - met
     - extracted core
   * - VOUT at 1 mA, mid-scale code, typical
     - 1.19 to 1.21 V
     - 1.203
     -  
     -  
     -  
     - met
     - extracted core
   * - VOUT at 1 mA, mid-scale code, every corner (inside the trim range)
     - 1.17 to 1.23 V
     - 1.203
     - 1.196
     - 1.213
     - 1.203
     - met
     - extracted core
   * - VIN rejection at 100 kHz, 5 mA
     - at least 30 dB
     - 67.94
     - 65.42
     - 67.86
     - 58.09
     - met
     - extracted core
   * - VIN plus VDD current less the load, at 0.1 mA
     - at most 0.8 mA
     - 0.7544
     -  
     -  
     -  
     - met
     - extracted core
   * - time from each load edge until VOUT stays within 10 mV of its final level
     - at most 2 us
     - 0.4885
     - 0.5665
     - 0.4482
     - 0.5587
     - met
     - extracted core
   * - conductance at A1 at 0.5 mA, loop open at MG's gate
     - at most 1 uS
     - 4.719
     - 3.623
     - 6.755
     - 7.123
     - missed
     - blocks
   * - conductance at A1 at 5 mA, loop open at MG's gate
     - at most 1 uS
     - 4.588
     - 4.19
     - 6.079
     - 13.83
     - missed
     - blocks
   * - least current in the error amplifier's mirror on the 5 to 0.5 mA edge
     - at least 30 uA
     - 73.82
     - 37.8
     - 124.7
     - 113.9
     - met
     - blocks
   * - least vds above saturation of the devices at A1, at the shift and of MG, at 0.1 and 5 mA with codes 0 and 31
     - at least 30 mV
     - 33
     - -3.5
     - 24.3
     - -34.6
     - missed
     - blocks
   * - change of the level shift from VDD 1.08 to 1.32 V
     - at most 20 mV
     - 1.6
     - 9.4
     - 6.4
     - 17.1
     - met
     - blocks
   * - auxiliary correction needed at D at 0.1 and 5 mA, against the most that its source gives
     - at most 80 %
     - 45.9
     - 33.5
     - 65.7
     - 62.4
     - met
     - blocks
   * - least auxiliary correction needed at D at 0.1 and 5 mA, above the least that its source gives, against that need
     - at least 20 %
     - 100
     - 100
     - 100
     - 93.8
     - met
     - blocks
   * - phase margin of the auxiliary integrator's loop at 0.5 and 5 mA, broken at the integrator, main loop closed
     - at least 45 deg
     - 64.4
     - 62.92
     - 64.25
     - 64.62
     - met
     - blocks

At ff with the fast corner's passives and -40 C, where no locked corner lies, three project rows
hold the load regulation, VOUT at code 16 and the auxiliary correction's floor at both ends of VDD
and VIN:

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - VDD 1.08 V, VIN 2.7 V
     - 1.08 V, 3.6 V
     - 1.32 V, 2.7 V
     - 1.32 V, 3.6 V
     - Status
     - Source
   * - VOUT change from 0.1 to 5 mA, ff at -40 C, VDD 1.08 and 1.32 V, VIN 2.7 and 3.6 V
     - at most 8 mV
     - 0.31
     - 0.3
     - 0.24
     - 0.24
     - met
     - extracted core
   * - VOUT at 1 mA, mid-scale code, ff at -40 C, both ends of VDD and VIN (inside the trim range)
     - 1.17 to 1.23 V
     - 1.199
     - 1.199
     - 1.206
     - 1.206
     - met
     - extracted core
   * - room above the least auxiliary correction, against the least need, ff at -40 C, VDD 1.08 and 1.32 V, VIN 2.7 and 3.6 V
     - at least 20 %
     - 99.9
     - 99.9
     - 100
     - 100
     - met
     - blocks

The core alone (``signoff/loop.toml``, 200 pF outside) droops by 91.7, 79.62, 111 and
123.8 mV at the four corners against the same 150 mV. The conductance at A1 and the window at A1
are missed with three recorded attempts each (design notes). The window's margins above and below
A1 add to about 10 mV at 1.08 V, so M4's cascode leaves saturation at 5 mA at ff_hot_low. Every
load edge settles within 10 mV in 0.57 us at most. The trim logic's current is
the fast corner's power from the flow's report at 4 MHz (6.13 uW) over 1.20 V, 5.1 uA, and adds to
the quiescent current above, which is taken without the logic.

.. image:: plots/load_step.png

.. image:: plots/loop_gain.png

Overvoltage
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - VOUT back within 20 mV of its value before, after 1 us pulled to 1.8 V through 100 Ohm at 1 mA
     - at most 5 us
     - 0.3992
     - 0.4869
     - 0.3284
     - 0.3541
     - met
     - extracted core
   * - lowest VOUT after the same pull is released
     - at least 1.05 V
     - 1.141
     - 1.126
     - 1.162
     - 1.155
     - met
     - extracted core
   * - VOUT above its setting where the overvoltage path lets go, at code 16
     - at least 120 mV
     - 181.6
     - 141.7
     - 219.5
     - 215.4
     - met
     - blocks
   * - VOUT above its setting where the overvoltage path trips, at code 16
     - at most 250 mV
     - 182.3
     - 142.6
     - 220.1
     - 215.9
     - met
     - blocks
   * - rising edges of ov on one slow pass through the trip
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - met
     - blocks

``recovery`` pulls VOUT to 1.8 V through 100 Ohm for 1 us at 1 mA. VOUT returns within 0.49 us,
and after the release it dips to 1.126 V at the lowest (ss_cold). The path trips and lets go within 1 mV of each other (``ovp_trip``, one slow pass).

Start-up and trim
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - enable to VOUT within 1.20 V +-20 mV, after trim
     - at most 10 us
     - 4.65
     - 5.787
     - 5.256
     - 4.63
     - met
     - extracted core
   * - abs(VOUT - 1.20 V) at 1 mA after trim, with mismatch
     - at most 20 mV
     - 6.351
     -  
     -  
     -  
     - met
     - extracted core
   * - VOUT - 1.20 V at 1 mA before trim, with mismatch (printed)
     - none
     - -7.655 to 19.27
     -  
     -  
     -  
     - printed
     - extracted core
   * - highest VOUT during start-up and trim
     - at most 1.32 V
     - 1.359
     -  
     -  
     -  
     - missed
     - extracted core
   * - abs(VOUT - 1.20 V) after trim when VIN arrives after VDD and enable
     - at most 20 mV
     - 1.782
     - 1.686
     - 2.385
     - 4.21
     - met
     - extracted core
   * - highest VOUT when VIN arrives after VDD and enable
     - at most 1.32 V
     - 1.218
     - 1.229
     - 1.274
     - 1.221
     - met
     - extracted core
   * - bias current at 90% of final after enable or a slow VDD ramp
     - at most 2 us
     - 0.1025
     - 0.1395
     - 0.238
     - 0.2083
     - met
     - blocks
   * - comparator offset through both RC inputs
     - -4.5 to 4.5 mV
     - -1.742 to 3.257
     -  
     -  
     -  
     - met
     - schematic

The search runs from code 16 and keeps a bit while the comparator reads VOUT below 1.20 V, so it
ends on the highest code whose output is at or below 1.20 V, up to one step (2.5 mV) low. The
auxiliary pair's offset spread is 4.70 mV at VFB (model bench, 8 fixed seeds of the kit's mismatch
models), which puts the untrimmed error between -7.7 and 19.3 mV, well inside the trim range.
One of the 8 samples at tt peaks at 1.359 V in the first rise after en_int, before the hand-over,
and the row is missed. Over 8 samples at ff_hot, which the locked row does not sample, one peaked at
1.451 V on the schematic. The start-up clamp does not limit the pass current in that rise, and both
are open items.

.. image:: plots/startup.png

Enable and supplies
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - VDD at which the supply monitor releases, rising on a slow ramp
     - 1 to 1.07 V
     - 1.037 to 1.053
     -  
     -  
     -  
     - met
     - schematic
   * - rising less falling trip of the supply monitor
     - 5 to 30 mV
     - 17.68
     - 18.2
     - 16.91
     - 16.91
     - met
     - schematic
   * - largest VIN - G on a 20 us VDD ramp with VIN present and en tied to VDD, until en_int rises
     - at most 0.2 V
     - 0.0003887
     - 0.0007879
     - 0.0007778
     - 0.0009782
     - met
     - extracted core
   * - highest VOUT on the same VDD ramp, until en_int rises
     - at most 0.3 V
     - 8.835e-05
     - 0.0001496
     - 7.29e-05
     - 6.577e-05
     - met
     - extracted core
   * - highest VOUT on the same VDD ramp, through the trim search
     - at most 1.32 V
     - 1.218
     - 1.229
     - 1.235
     - 1.221
     - met
     - extracted core
   * - abs(VOUT - 1.20 V) after the search that follows the same VDD ramp
     - at most 20 mV
     - 1.741
     - 1.48
     - 2.434
     - 4.243
     - met
     - extracted core
   * - highest VOUT when en returns 0.3 us after falling, VOUT still charged
     - at most 1.32 V
     - 1.218
     - 1.23
     - 1.265
     - 1.221
     - met
     - extracted core
   * - abs(VOUT - 1.20 V) after the search that follows a re-enable
     - at most 20 mV
     - 4.163
     - 1.634
     - 2.15
     - 3.961
     - met
     - extracted core

The VDD ramp rises from 0 to the corner's VDD in 20 us with en tied to VDD, and ``ldo_vddmon``
holds en_int until VDD is above 1.035 V, so the search runs only once the loop regulates.

Trim logic
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - trim logic bench failures
     - at most 0
     - 0
     -  
     -  
     -  
     - met
     - RTL
   * - unknown outputs after reset
     - at most 0
     - 0
     -  
     -  
     -  
     - met
     - RTL
   * - routing and DRC violations of the trim logic
     - at most 0
     - 0
     -  
     -  
     -  
     - met
     - flow
   * - worst setup slack, slow and fast
     - at least 0 ns
     - 9.631
     -  
     -  
     -  
     - met
     - flow
   * - worst hold slack, slow and fast
     - at least 0 ns
     - 0.0813
     -  
     -  
     -  
     - met
     - flow

The bench runs 1032 searches on the divider's own tap law, solved from the netlist at the 32 codes,
about a fifth of them cut short by a second reset, and 200 reset trials released at random clock
phases with fixed seeds. The violations count the router's DRC and antenna reports and the kit's
KLayout deck. The deck's whole-chip density rules (15 findings on the 0.1 mm block) are printed apart
and not counted, because the chip's fill sets them. The setup slack is that of the 10 ns bound on
the reset's release into the synchroniser.

Model
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - model droop against the transistors
     - at most 15 %
     - 12.71
     -  
     -  
     -  
     - met
     - model
   * - share of mismatch draws within 20 mV after trim (model)
     - at least 99 %
     - 100
     -  
     -  
     -  
     - met
     - model

The model ``model/ldo.va`` droops by 88.71 mV where the extracted transistors droop by 101.63 mV at
tt. Its parameters are measured at the corner in hand: the currents and gm of the devices on the
blocks' schematics at 0.5 and 5 mA, and the admittances at A1, G, the level shift and lsh on the
core as the netlist holds it, with VOUT, A1 or G held. The model reads low. On an earlier core the
transistors' G lagged MG's gate by 20 mV during the first 7 ns, which no lumped capacitance at G
reproduces, and that lag has not been traced since. The
trim yield adds offsets drawn from the spreads of the auxiliary pair (4.70 mV) and the comparator
(0.50 mV) to the untrimmed error, and the worst of the 1000 draws ends 4.36 mV from 1.20 V. The
comparator's spread in these draws is narrower than its own row's samples (-1.742 to 3.257 mV), so
that worst draw understates the trimmed error. The transistors' own worst of 8 samples after trim
is 6.351 mV.

Stretch rows
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 9 8 8

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low
     - Status
     - Source
   * - droop at typical (stretch)
     - at most 100 mV
     - 101.6
     -  
     -  
     -  
     - missed, stretch
     - extracted core
   * - VOUT shift at 5 mA when VIN falls to 1.6 V (stretch)
     - at most 20 mV
     - 0.046
     - 0.039
     - 0.082
     - 0.192
     - met, stretch
     - extracted core

The droop at typical misses its stretch limit by 1.6 mV on the extracted core.

Plots
-----

``make plots`` runs the load step at the four corners, the loop gain at 0.1, 0.3, 1, 2 and 5 mA at
tt and the start-up at tt through ``signoff sim``, and ``plots/make_plots.py`` draws the pictures from
the waveforms that those benches write. The plots above come from ``make plots`` on commit 9b765d9,
whose circuit and benches are those of commit 34e2e32, before the auxiliary correction's steering
source, and have not been drawn again since.
