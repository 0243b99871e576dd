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

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| droop, 0.5 to 5 mA in 1 ns, 200 pF | at most 150 mV | 248.8 mV | ff_hot | missed (188.1 mV at tt) |
| overshoot, 5 to 0.5 mA in 1 ns | at most 150 mV | 215.0 mV | ff_hot | missed (181.9 mV at tt) |
| phase margin, 0.1 to 5 mA | at least 45 deg | 53.0 deg | ff_hot, 0.1 mA | met (81.3 deg at tt) |
| enable to VOUT within 1.20 V +-20 mV | at most 10 us | 3.86 us | tt | met |
| VOUT error after trim, 8 mismatch samples | at most 20 mV | 6.2 mV | tt sample 6 | met |
| VOUT error before trim, 8 samples (printed) | none | -13.5 to -0.5 mV | tt | printed |
| load regulation, 0.1 to 5 mA | at most 8 mV | 58.5 mV | ss_cold | missed (5.7 mV at tt) |
| VOUT at 1 mA, code 16, typical | 1.19 to 1.21 V | 1.1961 V | tt | met |
| VOUT at 1 mA, code 16, every corner | 1.17 to 1.23 V | 1.1827 V | ss_cold | met |
| VIN rejection, 100 kHz, 5 mA | at least 30 dB | 49.2 dB | ss_cold | met (64.1 dB at tt) |
| quiescent current at 0.1 mA | at most 0.8 mA | 0.729 mA | tt | met |
| VOUT shift at VIN = 1.6 V, 5 mA (stretch) | at most 20 mV | 19.1 mV | ss_cold | met |
| bias start-up | at most 2 us | 0.222 us | ff_hot | met |
| comparator offset, 8 samples | -4.5 to 4.5 mV | 3.26 mV | tt sample 2 | met |
| peak VOUT at start-up | at most 1.32 V | 1.84 V | ff_hot | missed (1.31 V at tt) |
| trim error with VIN arriving last | at most 20 mV | 2.2 mV | ss_cold | met |
| peak VOUT with VIN arriving last | at most 1.32 V | 1.57 V | ff_hot | missed (1.30 V at tt) |

Every figure is from the schematic (no layout is drawn yet), from the `signoff run signoff/ldo.toml`
that `.ci/run` made on a fresh clone of commit c7403be, at the corners tt, ss_cold (1.08 V, -40 C,
VIN 2.7 V) and ff_hot (1.32 V, 85 C, VIN 3.6 V). The model, logic and flow rows are not built yet.
`signoff/pending` lists every open item with its figure, and each run leaves its own table in
`build/signoff/ldo/spec/table.md`.

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

    make            # start-up and load step at typical, with their figures
    make test       # what CI runs: build, signoff run on every configuration, pytest
    make layout     # GDS of the drawn blocks and the core ldo_loop under build/gds
    make layout-png PNG_CELL=ldo_pass PNG=build/ldo_pass.png   # a picture of one cell
    make crossings  # outside CI: the shortest benches where the specification's ranges cross

`make build` compiles the trim logic for ngspice's d_cosim, checks that the trim divider's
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
| benches/ | ngspice testbenches, the d_cosim wrapper and the loop-margin script |
| layout/ | the KLayout script that draws the core from the kit's PCells, a picture renderer, and `check_rules.py`, which measures the kit's LU.b and wide-metal spacing rules on a drawn cell |
| signoff/ | `ldo.toml` and `loop.toml` with their locked limits, `crossings/` for the crossing runs, and `pending` |
| tests/ | pytest for the scripts and the layout, and the planted faults |
| doc/ | design review, design notes, layout notes, and the layout picture |
