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
                                             │      │
 VREF ─► ldo_ota (5T, degenerated pair) ─────┤      │
          ▲ VFB     ▲ D ◄── ldo_cbuf: MCG ◄─ X ─ Cm ┤
          │         └──── ldo_aux (integrator) ─► A1│
     ldo_trimdiv (rppd, 32 taps, TG tree) ◄─────────┤
          ▲ t0..t4                                  │
     ldo_sensediv (2/3) ◄───────────────────────────┘
          │ VSNS                  VREF (matched RC)
     ldo_comp (StrongARM) ── cmp ──► ldo_trim (SAR, rtl/) ──► t0..t4, cmp_en, ready
     ldo_bias (constant gm, bias_ok, vdd_ok) + ldo_vindet (vin_ok) ── en_int
```

## Results

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is listed in
`signoff/pending`.

    make          # start-up and load step at typical, with their figures
    make test     # what CI runs: build, signoff run on every configuration, pytest

`make build` compiles the trim logic for ngspice's d_cosim and checks that the trim divider's
netlist is what `cells/gen_trimdiv.py` writes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one analog block per SPICE file; `ldo_loop.spice` and `ldo_top.spice` only instantiate blocks |
| rtl/ | the trim search, `ldo_trim.sv` |
| benches/ | ngspice testbenches, the d_cosim wrapper and the loop-margin script |
| signoff/ | `ldo.toml`, the locked `ldo.limits.toml`, and `pending` |
| tests/ | pytest for the scripts, and the planted faults |
| doc/ | design review and design notes |
