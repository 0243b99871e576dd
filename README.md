# jesfast-capless-ldo

jesfast-capless-ldo is an output-capacitorless low-dropout regulator on IHP SG13G2 for the core of a
microcontroller. It takes the 2.7 to 3.6 V input rail to a trimmed 1.20 V and holds the core rail
through 0.5 to 5 mA load steps with 1 ns edges, with only the core's 200 pF of on-chip decoupling at
its output. The loop is compensated by current-buffer Miller compensation: a cap_cmim capacitor
senses VOUT into the source of a common-gate NMOS, whose drain current enters the diode side of the
error amplifier's mirror. A 5-bit successive-approximation search in SystemVerilog sets an rppd trim
divider at start-up. Thin-oxide circuits run from a separate 1.2 V bias rail (VDD).

```
 VIN ──┬──────────────┬──────────────────────┬──────────────┐
       │ ldo_enable   │ ldo_pass             │              │
       │ switch       │ MD : MP = 1 : 4      │ G clamp      │
       └───── G ──────┴──────┐               VOUT ──┬── bleed, core load, 200 pF
                          ldo_gain                  │
                     MC (HV cascode)                │
                     MG ◄─ level shift ◄── A1       │
                     (start-up clamp until run)│    │
 VREF ─► ldo_soft ─► ldo_ota (degenerated pair)┤    │
          (7/8 VREF   ▲ VFB  D ◄── ldo_cbuf: MCG ◄─ X ─ Cm
           until run) │      ▲ PMOS source at D     │
                      │      └─ ldo_aux (integrator, pair steered on VREF into D, preset until run)
     ldo_trimdiv (rppd, 32 taps, TG tree) ◄─────────┤
          ▲ t0..t4                                  │
     ldo_sensediv (2/3) ◄───────────────────────────┘
          │ VSNS                  VREF (matched RC)
     ldo_comp (StrongARM) ── cmp ──► ldo_trim (SAR, rtl/) ──► t0..t4, cmp_en, ready
     ldo_ovp (VFB well above VREF: holds MG's gate low and the integrator still)
     ldo_bias (constant gm, bias_ok, en_int, run about 1 us later) + ldo_vindet (vin_ok)
     + ldo_vddmon (VDD above 22/17 of VREF, 1.035 V)
```

## Results

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | Status | Netlist |
|---|---|---|---|---|---|---|---|
| droop, 0.5 to 5 mA in 1 ns, 200 pF | at most 150 mV | 101.6 | 86.65 | 124.4 | 140.4 | met | extracted core |
| overshoot, 5 to 0.5 mA in 1 ns, 200 pF | at most 150 mV | 99.14 | 83.83 | 121 | 141.2 | met | extracted core |
| droop at typical (stretch) | at most 100 mV | 101.6 |  |  |  | missed, stretch | extracted core |
| loop phase margin, 0.1 to 5 mA | at least 45 deg | 70.43 | 62.19 | 76.93 | 84.03 | met | extracted core |
| enable to VOUT within 1.20 V +-20 mV, after trim | at most 10 us | 4.65 | 5.787 | 5.256 | 4.63 | met | extracted core |
| abs(VOUT - 1.20 V) at 1 mA after trim, with mismatch | at most 20 mV | 6.351 |  |  |  | met | extracted core |
| VOUT - 1.20 V at 1 mA before trim, with mismatch (printed) | none | -7.655 to 19.27 |  |  |  | printed | extracted core |
| VOUT change from 0.1 to 5 mA | at most 8 mV | 0.32 | 0.21 | 0.61 | 0.78 | met | extracted core |
| VOUT at 1 mA, mid-scale code, typical | 1.19 to 1.21 V | 1.203 |  |  |  | met | extracted core |
| VOUT at 1 mA, mid-scale code, every corner (inside the trim range) | 1.17 to 1.23 V | 1.203 | 1.196 | 1.213 | 1.203 | met | extracted core |
| VIN rejection at 100 kHz, 5 mA | at least 30 dB | 67.94 | 65.42 | 67.86 | 58.09 | met | extracted core |
| VIN plus VDD current less the load, at 0.1 mA | at most 0.8 mA | 0.7544 |  |  |  | met | extracted core |
| VOUT shift at 5 mA when VIN falls to 1.6 V (stretch) | at most 20 mV | 0.046 | 0.039 | 0.082 | 0.192 | met, stretch | extracted core |
| bias current at 90% of final after enable or a slow VDD ramp | at most 2 us | 0.1025 | 0.1395 | 0.238 | 0.2083 | met | blocks |
| model droop against the transistors | at most 15 % | 12.71 |  |  |  | met | model |
| share of mismatch draws within 20 mV after trim (model) | at least 99 % | 100 |  |  |  | met | model |
| trim logic bench failures | at most 0 | 0 |  |  |  | met | RTL |
| unknown outputs after reset | at most 0 | 0 |  |  |  | met | RTL |
| routing and DRC violations of the trim logic | at most 0 | 0 |  |  |  | met | flow |
| worst setup slack, slow and fast | at least 0 ns | 9.631 |  |  |  | met | flow |
| worst hold slack, slow and fast | at least 0 ns | 0.0813 |  |  |  | met | flow |
| time from each load edge until VOUT stays within 10 mV of its final level | at most 2 us | 0.4885 | 0.5665 | 0.4482 | 0.5587 | met | extracted core |
| phase margin of the auxiliary integrator's loop at 0.5 and 5 mA, broken at the integrator, main loop closed | at least 45 deg | 64.4 | 62.92 | 64.25 | 64.62 | met | blocks |
| conductance at A1 at 0.5 mA, loop open at MG's gate | at most 1 uS | 4.719 | 3.623 | 6.755 | 7.123 | missed | blocks |
| conductance at A1 at 5 mA, loop open at MG's gate | at most 1 uS | 4.588 | 4.19 | 6.079 | 13.83 | missed | blocks |
| least current in the error amplifier's mirror on the 5 to 0.5 mA edge | at least 30 uA | 73.82 | 37.8 | 124.7 | 113.9 | met | blocks |
| least vds above saturation of the devices at A1, at the shift and of MG, at 0.1 and 5 mA with codes 0 and 31 | at least 30 mV | 33 | -3.5 | 24.3 | -34.6 | missed | blocks |
| change of the level shift from VDD 1.08 to 1.32 V | at most 20 mV | 1.6 | 9.4 | 6.4 | 17.1 | met | blocks |
| auxiliary correction needed at D at 0.1 and 5 mA, against the most that its source gives | at most 80 % | 45.9 | 33.5 | 65.7 | 62.4 | met | blocks |
| least auxiliary correction needed at D at 0.1 and 5 mA, above the least that its source gives, against that need | at least 20 % | 100 | 100 | 100 | 93.8 | met | blocks |
| VOUT back within 20 mV of its value before, after 1 us pulled to 1.8 V through 100 Ohm at 1 mA | at most 5 us | 0.3992 | 0.4869 | 0.3284 | 0.3541 | met | extracted core |
| lowest VOUT after the same pull is released | at least 1.05 V | 1.141 | 1.126 | 1.162 | 1.155 | met | extracted core |
| VOUT above its setting where the overvoltage path lets go, at code 16 | at least 120 mV | 181.6 | 141.7 | 219.5 | 215.4 | met | blocks |
| VOUT above its setting where the overvoltage path trips, at code 16 | at most 250 mV | 182.3 | 142.6 | 220.1 | 215.9 | met | blocks |
| rising edges of ov on one slow pass through the trip | at most 1 | 1 | 1 | 1 | 1 | met | blocks |
| VDD at which the supply monitor releases, rising on a slow ramp | 1 to 1.07 V | 1.037 to 1.053 |  |  |  | met | schematic |
| rising less falling trip of the supply monitor | 5 to 30 mV | 17.68 | 18.2 | 16.91 | 16.91 | met | schematic |
| comparator offset through both RC inputs | -4.5 to 4.5 mV | -1.742 to 3.257 |  |  |  | met | schematic |
| highest VOUT during start-up and trim | at most 1.32 V | 1.359 |  |  |  | missed | extracted core |
| abs(VOUT - 1.20 V) after trim when VIN arrives after VDD and enable | at most 20 mV | 1.782 | 1.686 | 2.385 | 4.21 | met | extracted core |
| highest VOUT when VIN arrives after VDD and enable | at most 1.32 V | 1.218 | 1.229 | 1.274 | 1.221 | met | extracted core |
| largest VIN - G on a 20 us VDD ramp with VIN present and en tied to VDD, until en_int rises | at most 0.2 V | 0.0003887 | 0.0007879 | 0.0007778 | 0.0009782 | met | extracted core |
| highest VOUT on the same VDD ramp, until en_int rises | at most 0.3 V | 8.835e-05 | 0.0001496 | 7.29e-05 | 6.577e-05 | met | extracted core |
| highest VOUT on the same VDD ramp, through the trim search | at most 1.32 V | 1.218 | 1.229 | 1.235 | 1.221 | met | extracted core |
| abs(VOUT - 1.20 V) after the search that follows the same VDD ramp | at most 20 mV | 1.741 | 1.48 | 2.434 | 4.243 | met | extracted core |
| highest VOUT when en returns 0.3 us after falling, VOUT still charged | at most 1.32 V | 1.218 | 1.23 | 1.265 | 1.221 | met | extracted core |
| abs(VOUT - 1.20 V) after the search that follows a re-enable | at most 20 mV | 4.163 | 1.634 | 2.15 | 3.961 | met | extracted core |
| droop of the core alone (signoff/loop.toml) | at most 150 mV | 91.7 | 79.62 | 111 | 123.8 | met | extracted core |

At ff with the fast corner's passives and -40 C, where no locked corner lies, three project rows
hold the load regulation, VOUT at code 16 and the auxiliary correction's floor at both ends of VDD
and VIN:

| Row | Limit | VDD 1.08 V, VIN 2.7 V | 1.08 V, 3.6 V | 1.32 V, 2.7 V | 1.32 V, 3.6 V | Status | Netlist |
|---|---|---|---|---|---|---|---|
| VOUT change from 0.1 to 5 mA, ff at -40 C, VDD 1.08 and 1.32 V, VIN 2.7 and 3.6 V | at most 8 mV |  |  |  |  | met | extracted core |
| VOUT at 1 mA, mid-scale code, ff at -40 C, both ends of VDD and VIN (inside the trim range) | 1.17 to 1.23 V |  |  |  |  | met | extracted core |
| room above the least auxiliary correction, against the least need, ff at -40 C, VDD 1.08 and 1.32 V, VIN 2.7 and 3.6 V | at least 20 % |  |  |  |  | met | blocks |

Every figure is from the `.ci/run` on a fresh clone of commit 635e22b (`signoff run
signoff/ldo.toml` and `signoff run signoff/loop.toml`), with an empty HOME, which took 21 min 46 s of wall
time and 140 CPU-minutes on 8 cores. The corners are tt, ss_cold (1.08 V, -40 C, VIN 2.7 V),
ff_hot (1.32 V, 85 C, VIN 3.6 V) and ff_hot_low (1.08 V, 85 C, VIN 2.7 V). A row of one figure is
taken at tt, with mismatch where the row names samples (the worst of 8 samples is given). "Extracted
core" means that the drawn core `ldo_loop` was simulated as Magic extracted it from the GDS, with its
wiring capacitance, and the blocks outside it (`ldo_vindet`, `ldo_vddmon`, `ldo_soft`, the trim
divider, the sense divider and the comparator) from their schematics; signoff's table calls such a
mixed run "schematic". "Blocks" is a bench on the core's block schematics. The model rows compare the
Verilog-A model with the extracted core at tt, and the logic rows come from Icarus and the stock
OpenROAD flow.

The misses stand on `signoff/pending` with their causes. The conductance at A1 and the window at A1
(the margins of A1's devices at 1.08 V) are missed after three recorded attempts each. One of the 8
mismatch samples at tt peaks at 1.359 V during start-up, in the first rise before the hand-over,
which the start-up clamp does not limit; no attempt has been made on it yet. At the crossing points
of the specification's ranges (`make crossings` on commit 635e22b, doc/design_notes.rst) every
crossing regulates and starts within its limits, including ff at -40 C at both supply ends; one
`dc` run there (fs, 85 C, 1.08 V) stopped with a time step too small in its power-up and gave no
figure. Each run leaves its own table in `build/signoff/NAME/spec/table.md`.

`doc/datasheet.rst` gives the same rows by section, the ports and the operating conditions, and the
trim logic's current (5.1 uA at 4 MHz, from the flow's power report).

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Icarus Verilog, OpenVAF, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` and the
IHP SG13G2 kit under `$PDK_ROOT`. `make plots` also needs matplotlib. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

    make            # start-up and load step at typical, with their figures
    make test       # what CI runs: build, signoff run on every configuration, pytest
    make layout     # GDS of the drawn blocks and the core ldo_loop under build/gds
    make layout-png PNG_CELL=ldo_pass PNG=build/ldo_pass.png   # a picture of one cell
    make crossings  # outside CI: the shortest benches where the specification's ranges cross
    make flow       # the trim logic through the stock OpenROAD flow, under build/flow
    make logic-bench  # the trim logic's testbench and reset test
    make plots      # the datasheet's plots, from signoff sim runs under build/plots

`make build` compiles the trim logic for ngspice's d_cosim and the Verilog-A model
`model/ldo.va` with OpenVAF, checks that the trim divider's
netlist is what `cells/gen_trimdiv.py` writes, and draws the core with KLayout from the kit's
PCells. The GDS is never committed. `signoff/ldo.toml` simulates the whole regulator with the core
(`ldo_loop`) as extracted from that GDS, and `signoff/loop.toml` checks the core alone: DRC, LVS,
extraction, and its load step with 200 pF outside. `doc/plots/ldo_loop_layout.png` is drawn by
`make layout-png`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one analog block per SPICE file; `ldo_loop.spice` and `ldo_top.spice` only instantiate blocks |
| rtl/ | the trim search, `ldo_trim.sv` |
| tb/ | the trim logic's self-checking testbench and reset test |
| model/ | the Verilog-A model of the regulator, whose parameters `benches/model.py` measures |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the trim logic |
| benches/ | ngspice testbenches, the d_cosim wrapper and the loop-margin script |
| layout/ | the KLayout script that draws the core from the kit's PCells, a picture renderer, and `check_rules.py`, which measures the kit's LU.b and wide-metal spacing rules on a drawn cell |
| signoff/ | `ldo.toml` and `loop.toml` with their locked limits, `crossings/` for the crossing runs, and `pending` |
| tests/ | pytest for the scripts and the layout, and the planted faults |
| doc/ | datasheet, design review, design notes, layout notes, and the plots with their script |
