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
                      │      └─ ldo_aux (integrator, PMOS mirror into D, preset until run)
     ldo_trimdiv (rppd, 32 taps, TG tree) ◄─────────┤
          ▲ t0..t4                                  │
     ldo_sensediv (2/3) ◄───────────────────────────┘
          │ VSNS                  VREF (matched RC)
     ldo_comp (StrongARM) ── cmp ──► ldo_trim (SAR, rtl/) ──► t0..t4, cmp_en, ready
     ldo_bias (constant gm, bias_ok, vdd_ok, en_int, run about 1 us later) + ldo_vindet (vin_ok)
```

## Results

| Row | Limit | Worst | Where | Status | Netlist |
|---|---|---|---|---|---|
| droop, 0.5 to 5 mA in 1 ns, 200 pF | at most 150 mV | 136.8 mV | ff_hot | met | core extracted |
| overshoot, 5 to 0.5 mA in 1 ns | at most 150 mV | 131.9 mV | ff_hot | met | core extracted |
| droop of the core alone (signoff/loop.toml) | at most 150 mV | 125.8 mV | ff_hot | met | core extracted |
| phase margin, 0.1 to 5 mA | at least 45 deg | 61.71 deg | ss_cold iload=0.005 | met | core extracted |
| enable to VOUT within 1.20 V +-20 mV | at most 10 us | 5.384 us | ss_cold | met | core extracted |
| VOUT error after trim, 8 mismatch samples | at most 20 mV | 3.873 mV | tt sample 7 | met | core extracted |
| VOUT error before trim, 8 samples (printed) | none | -3.108 to 6.035 mV | tt | printed | core extracted |
| load regulation, 0.1 to 5 mA | at most 8 mV | 1.2 mV | ff_hot | met | core extracted |
| VOUT at 1 mA, code 16, typical | 1.19 to 1.21 V | 1.202 V | tt | met | core extracted |
| VOUT at 1 mA, code 16, every corner | 1.17 to 1.23 V | 1.204 V | ss_cold | met | core extracted |
| VIN rejection, 100 kHz, 5 mA | at least 30 dB | 77.56 dB | ff_hot | met | core extracted |
| quiescent current at 0.1 mA | at most 0.8 mA | 0.7401 mA | tt | met | core extracted |
| VOUT shift at VIN = 1.6 V, 5 mA (stretch) | at most 20 mV | 0.2 mV | ff_hot | met | core extracted |
| bias start-up | at most 2 us | 0.238 us | ff_hot | met | schematic |
| comparator offset, 8 samples | -4.5 to 4.5 mV | 3.257 mV | tt sample 2 | met | schematic |
| peak VOUT at start-up, 8 samples at tt | at most 1.32 V | 1.298 V | tt sample 8 | met | core extracted |
| trim error with VIN arriving last | at most 20 mV | 1.583 mV | ff_hot | met | core extracted |
| peak VOUT with VIN arriving last | at most 1.32 V | 1.239 V | ff_hot | met | core extracted |
| peak VOUT on re-enable with VOUT charged | at most 1.32 V | 1.238 V | ff_hot | met | core extracted |
| trim error after re-enable | at most 20 mV | 1.24 mV | ss_cold | met | core extracted |
| VIN - G on a 10 us VDD ramp | at most 0.2 V | 0.0012 V | ss_cold | met | core extracted |
| VOUT on a 10 us VDD ramp | at most 0.3 V | 0.00018 V | ss_cold | met | core extracted |
| droop at typical (stretch) | at most 100 mV | 106.1 mV | tt | missed | core extracted |
| conductance at A1, 0.5 mA | at most 1 uS | 4.577 uS | ff_hot | missed | schematic blocks |
| conductance at A1, 5 mA | at most 1 uS | 4.915 uS | ff_hot | missed | schematic blocks |
| mirror current on the return edge | at least 30 uA | 36.61 uA | ss_cold | met | schematic blocks |
| model droop against the transistors | at most 15 % | 14.89 % | tt | met | model |
| trim yield, 1000 model draws (stretch) | at least 99 % | 100 % | tt | met | model |
| trim logic bench failures | 0 | 0 | Icarus | met | RTL |
| unknown outputs after reset | 0 | 0 | Icarus | met | RTL |
| routing and DRC violations of the trim logic | 0 | 0 | routed | met | flow |
| worst setup slack, slow and fast, 5% derate | at least 0 ns | 9.63 ns | slow | met | flow |
| worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.081 ns | fast | met | flow |

Every figure is from the `.ci/run` on a fresh clone of commit ddef5f8 (`signoff run
signoff/ldo.toml` and `signoff run signoff/loop.toml`, 24 min 52 s of wall time on 8 cores), at the
corners tt, ss_cold (1.08 V, -40 C, VIN 2.7 V) and ff_hot (1.32 V, 85 C, VIN 3.6 V). "Core
extracted" means that the drawn core `ldo_loop` was simulated as Magic extracted it from the GDS,
with its wiring capacitance, and the blocks outside it (`ldo_vindet`, `ldo_soft`, the trim divider,
the sense divider and the comparator) from their schematics; signoff's table calls such a mixed run
"schematic". "Schematic blocks" is the block bench on the core's schematics. The core alone
overshoots by 94.7, 76.4 and 120.4 mV at tt, ss_cold and ff_hot (`loop_step`, printed). The model
rows compare the Verilog-A model with the extracted core at tt, and the logic rows come from Icarus
and the stock OpenROAD flow. The conductance at A1 is missed with three recorded attempts,
and start-up over mismatch at ff_hot, which the row does not sample, peaks at up to 1.539 V on the schematic.
`signoff/pending` lists every open item with its figure, and each run leaves its own table in
`build/signoff/NAME/spec/table.md`.

`doc/datasheet.rst` gives every row with its source and run, the ports and the operating
conditions, and the trim logic's current (5.1 uA at 4 MHz, from the flow's power report).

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
