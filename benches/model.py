"""Verilog-A model of the regulator, its parameters measured on the blocks at the corner in hand.

The blocks are settled at 0.5 and 5 mA, and small-signal runs around each operating point give the
lumped values of the loop's equations. The model's load step is then compared with the transistors'
at the same corner, and the model runs the trim search over mismatch draws whose spread is measured
on the auxiliary pair and the comparator with the kit's mismatch models."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import a1_block
import loop_gain

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "a1_block_circuit.inc"
LOOP = ROOT / "benches" / "loop_gain_circuit.inc"
COMPARATOR = ROOT / "benches" / "comp.sp"

LIGHT = 0.5e-3
HEAVY = 5e-3
REFERENCE = 0.8
TARGET = 1.2
WINDOW = 0.02
MID_CODE = 16
BITS = 5

# counted draws, fixed seeds
CIRCUIT_SEEDS = range(1, 9)
MODEL_DRAWS = 1000
WORKERS = 3
DRAW_SEED = 20261224

OPEN_NETS = ("a1", "g", "d")
SIGNED = ("mirror_ratio_slope",)

FREQUENCIES = [float(10 ** (3 + k / 3)) for k in range(19)]

DEVICES = {
    "mg": "@n.xgain.xmg.nsg13_lv_nmos",
    "md": "@n.xpass.xmd.nsg13_hv_pmos",
    "mp": "@n.xpass.xmp.nsg13_hv_pmos",
    "mirror": "@n.xota.xm4c.nsg13_lv_pmos",
    "mcg": "@n.xcbuf.xmcg.nsg13_lv_nmos",
    "mc": "@n.xgain.xmc.nsg13_hv_nmos",
}


def figure(log, name):
    """The one value that a run echoed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = ...', found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    return value


def admittance(path, columns):
    """Complex columns of a wrdata file, as {name: array over frequency}, with the frequencies."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 * len(columns) or len(rows) != len(FREQUENCIES):
        raise ValueError(f"{path}: expected {len(FREQUENCIES)} rows of {len(columns)} complex columns")
    frequency = rows[:, 0]
    if not np.allclose(frequency, FREQUENCIES, rtol=1e-6):
        raise ValueError(f"{path}: frequencies differ from {FREQUENCIES}")
    values = {name: rows[:, 3 * k + 1] + 1j * rows[:, 3 * k + 2] for k, name in enumerate(columns)}
    for name, value in values.items():
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{path}: {name} is not finite")
    return values


def at(frequency):
    return int(np.argmin(np.abs(np.log(np.array(FREQUENCIES) / frequency))))


def power_law(current_low, gm_low, current_high, swing):
    """Exponent p of gm = gm_low (i / current_low) ^ p that carries the current from current_low to
    current_high over a gate swing, i = current_low (1 + (1 - p) gm_low / current_low v) ^ (1 / (1 - p)).

    The swing sets p rather than the gm at the high current, because the load step needs the voltage
    that the stage must move. p is found by bisection between 0 (gm constant) and 0.999."""
    if min(current_low, gm_low, swing) <= 0 or current_high <= current_low:
        raise ValueError("a gm law needs a positive gm, a rising current and a positive swing")

    def current(exponent):
        return current_low * (1 + (1 - exponent) * gm_low / current_low * swing) ** (1 / (1 - exponent))

    low, high = 0.0, 0.999
    if not current(low) <= current_high <= current(high):
        raise ValueError(f"no gm law between 0 and 0.999 carries {current_low:g} A to {current_high:g} A over {swing:g} V")
    for _ in range(60):
        middle = (low + high) / 2
        if current(middle) < current_high:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def open_core(folder):
    """A copy of the core from the netlist with a1, g and d brought out as ports, and its bench circuit.

    The extracted core keeps the schematic's net names, so its capacitances reach the small-signal runs."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"(?ims)^\.subckt\s+ldo_loop\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError("the netlist holds no ldo_loop")
    ports, body = found[1].split(), found[2]
    for net in OPEN_NETS:
        if not re.search(rf"(?m)\s{net}(\s|$)", body):
            raise ValueError(f"the core's netlist has no net {net}")
    (folder / "core_open.spice").write_text("\n".join([
        f".subckt ldo_loop_open {' '.join(ports + list(OPEN_NETS))}", body.rstrip(), ".ends ldo_loop_open", ""]))
    circuit = LOOP.read_text()
    circuit, count = re.subn(r"(?m)^(xloop .*) ldo_loop$", rf"\1 {' '.join(OPEN_NETS)} ldo_loop_open", circuit)
    if count != 1:
        raise ValueError(f"{LOOP.name} has no single instance of ldo_loop")
    circuit = re.sub(r"(?m)^[vi]probe .*$", "", circuit)
    (folder / "core_circuit.inc").write_text(f'.include "{folder / "core_open.spice"}"\n{circuit}')
    return folder / "core_circuit.inc"


def settle(folder, name, load, circuit=BLOCKS):
    sources = a1_block.ramp(f"0 0 3u 0 3.5u {load}")
    # steps of at most 10 ns, because with 20 ns the blocks' power-up stops at vin_ok at ss_cold
    control = f"set filetype=ascii\ntran 5n 10u 9.9u 10n uic\nwrite settle_{name}.raw"
    loop_gain.run(folder, f"settle_{name}", loop_gain.deck(f"settling at {load} A", sources, control, circuit=circuit))
    return loop_gain.last_voltages(folder / f"settle_{name}.raw")


def measure_level(folder, name, load, core):
    """Operating point of the blocks, and three small-signal runs on the core, at one load.

    The devices' currents and conductances come from the blocks' schematics, where each device has its
    name. The small-signal runs take the core as the netlist holds it:
    forward: vout driven, a1 held, current into a1 (error amplifier, cm path and the integrator)
    a1: vout held, current injected at a1 (conductance and capacitance at a1, level shift)
    gate: vout and a1 held, current injected at g (diode, gate capacitance, pass gm and cgd)
    lsh: vout and a1 held, current injected at lsh (the shift's conductance and capacitance)
    The holding and driving capacitors are 1 F, so every run keeps the loop's own dc point."""
    steady = ["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}", "ven en_src 0 {vdd}", f"iload vout 0 {load}",
              "vjoin mgg lsh dc 0 ac 0"]
    quantities = []
    for device, path in DEVICES.items():
        for value in ("ids", "gm", "gmb", "gds"):
            quantities.append((f"{device}_{value}", f"{path}[{value}]"))
    quantities += [("vout", "v(vout)"), ("vfb", "v(vfb)"), ("vref", "v(vref_ss)"), ("vin", "v(vin)"), ("vg", "v(g)"),
                   ("va1", "v(a1)"), ("vlsh", "v(lsh)")]
    control = ["op"]
    for label, expression in quantities:
        control += [f"let q_{label} = {expression}", f'echo "{label} = $&q_{label}"']
    voltages = settle(folder, name, load)
    log = loop_gain.run(folder, f"op_{name}", loop_gain.deck(f"blocks at {load} A", "\n".join(steady),
                        "\n".join(control), loop_gain.nodesets(voltages), circuit=BLOCKS))
    if "Transient op" in log:
        print(f"note: the blocks' operating point at {load} A converged only by ngspice's transient fallback")
    level = {label: figure(log, label) for label, _ in quantities}
    level["load"] = float(load.replace("m", "e-3"))
    level["voltages"] = voltages

    sources = "\n".join(steady + [
        "vdrive drive 0 dc 0 ac 0", "cdrive drive vout 1e-18",
        "cvout vout vh 1e-18", "vhold vh 0 0",
        "ca1 a1 ah 1e-18", "vha ah 0 0",
        "ia1 0 a1 dc 0 ac 0", "ig 0 g dc 0 ac 0", "ilsh 0 lsh dc 0 ac 0",
        "cg g gh 1e-18", "vgh gh 0 0",
    ])
    points = f"ac dec 3 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    control = [
        "alter cdrive = 1", "alter ca1 = 1", "alter @vdrive[acmag]=1", points,
        f"wrdata forward_{name}.txt i(vha)",
        "alter cdrive = 1e-18", "alter ca1 = 1e-18", "alter @vdrive[acmag]=0",
        "alter cvout = 1", "alter @ia1[acmag]=1", points,
        f"wrdata a1_{name}.txt v(a1) v(lsh)",
        "alter ca1 = 1", "alter @ia1[acmag]=0", "alter @ig[acmag]=1", points,
        f"wrdata gate_{name}.txt v(g) i(vhold)",
        "alter @ig[acmag]=0", "alter @ilsh[acmag]=1", points,
        f"wrdata lsh_{name}.txt v(lsh)",
        "alter @ilsh[acmag]=0", "alter cg = 1", "alter @vjoin[acmag]=1", points,
        f"wrdata cascode_{name}.txt i(vgh)",
    ]
    voltages = settle(folder, f"core_{name}", load, core)
    log = loop_gain.run(folder, f"small_{name}", loop_gain.deck(f"small-signal runs on the core at {load} A", sources,
                        "\n".join(control), loop_gain.nodesets(voltages), circuit=core))
    if "Transient op" in log:
        print(f"note: the core's operating point at {load} A converged only by ngspice's transient fallback")
    level["forward"] = admittance(folder / f"forward_{name}.txt", ["i"])["i"]
    a1 = admittance(folder / f"a1_{name}.txt", ["v", "shift"])
    level["a1"] = 1 / a1["v"]
    level["shift"] = a1["shift"] / a1["v"]
    gate = admittance(folder / f"gate_{name}.txt", ["v", "i"])
    level["gate"] = 1 / gate["v"]
    level["transfer"] = gate["i"] / gate["v"]
    level["lsh"] = 1 / admittance(folder / f"lsh_{name}.txt", ["v"])["v"]
    level["cascode"] = admittance(folder / f"cascode_{name}.txt", ["i"])["i"]
    return level


def fit_forward(forward, top=1.01e8):
    """Error amplifier, cm path and auxiliary integrator from the current into a held a1 per volt at vout.

    y = -a - j w cm / (1 + j w lag) - b / (1 + j w tau), fitted by least squares relative to |y| up to
    top, with lag and tau searched on grids of 20 points a decade. Returns a and b (vout to a1, so beta
    is in them), cm, lag and tau."""
    frequency = np.array(FREQUENCIES)
    use = frequency <= top
    omega = 2 * np.pi * frequency[use]
    forward = np.asarray(forward)[use]
    weight = 1 / np.abs(forward)
    target = forward * weight
    vector = np.concatenate([target.real, target.imag])
    best = None
    for lag in np.logspace(-11, -8, 61):
        for tau in np.logspace(-8, -3, 101):
            basis = np.stack([-np.ones_like(omega), -1j * omega / (1 + 1j * omega * lag),
                              -1 / (1 + 1j * omega * tau)], 1) * weight[:, None]
            matrix = np.vstack([basis.real, basis.imag])
            solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
            residual = float(np.sum((matrix @ solution - vector) ** 2))
            if best is None or residual < best[0]:
                best = (residual, lag, tau, solution)
    residual, lag, tau, (amplifier, miller, aux) = best
    if residual > 0.01 * len(omega):
        raise ValueError(f"the forward admittance does not fit the loop's form (residual {residual:.3g})")
    return amplifier, miller, lag, aux, tau


def shift_transfer(network, omega):
    """v(lsh)/v(a1) of the lumped shift: resistance and bypass from a1 to lsh, conductance and
    capacitance from lsh to ground."""
    resistance, conductance, bypass, gate = network
    return (1 / resistance + 1j * omega * bypass) / (1 / resistance + conductance + 1j * omega * (bypass + gate))


def shift_admittance(network, omega):
    """Admittance that the lumped shift adds at a1, lsh in series to ground."""
    resistance, conductance, bypass, gate = network
    return 1 / (1 / (1 / resistance + 1j * omega * bypass) + 1 / (conductance + 1j * omega * gate))


def shift_network(ratio, admittance, top=1.01e8, tolerance=0.01):
    """Level shift as a resistance and its bypass from a1 to lsh, and the sink's conductance and mg's
    gate from lsh to ground.

    The admittance at lsh with a1 held gives the sums, the conductance at 1 kHz and the capacitance
    as its mean up to top. v(lsh)/v(a1) with a1 driven splits them, at 1 kHz for the conductances
    and over the top decade for the capacitances. The lumped transfer must then follow the measured
    one within tolerance up to top. Returns resistance, conductance, bypass and gate capacitance."""
    ratio, admittance = np.asarray(ratio), np.asarray(admittance)
    omega = 2 * np.pi * np.array(FREQUENCIES)
    use = omega <= 2 * np.pi * top
    passed = float(ratio[0].real)
    divider = float(np.mean(ratio[omega >= omega[-1] / 10].real))
    if not 0 < passed < 1:
        raise ValueError(f"the level shift passes {passed:.3f} of a1 at low frequency")
    if not 0 < divider < 1:
        raise ValueError(f"the level shift passes {divider:.3f} of a1 at high frequency")
    total = float(admittance[0].real)
    capacitance = float(np.mean(admittance[use].imag / omega[use]))
    if total <= 0 or capacitance <= 0:
        raise ValueError(f"lsh shows {total:.3g} S and {capacitance:.3g} F to ground with a1 held")
    network = (1 / (passed * total), (1 - passed) * total, divider * capacitance, (1 - divider) * capacitance)
    deviation = float(np.max(np.abs(shift_transfer(network, omega[use]) - ratio[use])))
    if deviation > tolerance:
        raise ValueError(f"the level shift departs from its lumped network by {deviation:.4f} of a1")
    return network


def parameters(light, heavy):
    """Model parameters from the two operating points, at the light load where the step starts."""
    beta = light["vfb"] / light["vout"]
    omega = 2 * math.pi * np.array(FREQUENCIES)
    high = at(1e7)

    amplifier, miller, lag, aux, aux_time = fit_forward(light["forward"])
    buffer_gm = light["mcg_gm"] + light["mcg_gmb"] + light["mcg_gds"]

    # level shift, the mean of both loads, and a1 less the shift's own path
    network = np.mean([shift_network(level["shift"], level["lsh"]) for level in (light, heavy)], axis=0)
    a1 = light["a1"] - shift_admittance(network, omega)
    a1_capacitance = a1[at(1e8)].imag / omega[at(1e8)]

    # g swings across both loads, so its capacitances are the mean of the two
    gate_total = np.mean([level["gate"][high].imag for level in (light, heavy)]) / omega[high]
    gate_drain = np.mean([level["transfer"][high].imag for level in (light, heavy)]) / omega[high]

    # the gain stage's gm as g sees it through the cascode, in the core
    mg = [abs(light["mg_ids"]), -light["cascode"][high].real, abs(heavy["mg_ids"]), heavy["vlsh"] - light["vlsh"]]
    md = [abs(light["md_ids"]), light["md_gm"], abs(heavy["md_ids"]), light["vg"] - heavy["vg"]]
    pass_current = abs(light["mp_ids"])
    values = {
        "feedback_ratio": beta,
        "reference_nominal": REFERENCE,
        "amplifier_gm": amplifier / beta,
        "a1_conductance": a1[at(1e3)].real,
        "a1_capacitance": a1_capacitance,
        "shift_resistance": network[0],
        "shift_conductance": network[1],
        "shift_capacitance": network[2],
        "gain_capacitance": network[3],
        "mirror_current": abs(light["mirror_ids"]),
        "miller_capacitance": miller,
        "buffer_gm": buffer_gm,
        "buffer_capacitance": lag * buffer_gm - miller,
        "aux_gm": aux / beta,
        "aux_time": aux_time,
        "gain_current": mg[0],
        "gain_gm": mg[1],
        "gain_exponent": power_law(*mg),
        "gate_current": md[0],
        "gate_gm": md[1],
        "gate_exponent": power_law(*md),
        "gate_capacitance": gate_total - gate_drain,
        "gate_drain_capacitance": gate_drain,
        "mirror_ratio": pass_current / md[0],
        "mirror_ratio_slope": (abs(heavy["mp_ids"]) / md[2] - pass_current / md[0]) / md[3],
        "pass_conductance": abs(light["mp_gds"]),
        "pass_drop": light["vin"] - light["vout"],
        "bleed_conductance": (pass_current - light["load"]) / light["vout"],
    }
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0 and name not in SIGNED:
            raise ValueError(f"model parameter {name} = {value:g} is not positive")
    return values


def trim_law(folder):
    """Feedback ratio step and sense ratio from the trim and sense dividers, vout forced to 1.20 V."""
    sources = "\n".join([
        "vsupply vdd 0 {vdd}", "vforce vout 0 1.2",
        "xdut vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv",
        "xsense vout vsns 0 ldo_sensediv",
        "cload vfb 0 0.3p",
    ] + [f"vt{bit} t{bit} 0 0" for bit in range(BITS)])
    control = ["option reltol=1e-7 vntol=1e-10 abstol=1e-15"]
    for code in (0, MID_CODE, 2 ** BITS - 1):
        for bit in range(BITS):
            control.append(f"alter @vt{bit}[dc] = {'vdd_level' if code >> bit & 1 else '0'}")
        control += ["op", f"let ratio{code} = v(vfb) / v(vout)", f'echo "ratio{code} = $&ratio{code}"']
    control += ["let sense = v(vsns) / v(vout)", 'echo "sense = $&sense"']
    text = "\n".join([
        "trim and sense dividers at three codes",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        ".csparam vdd_level={vdd}",
        sources, ".control", "\n".join(control), ".endc", ".end", "",
    ])
    log = loop_gain.run(folder, "dividers", text)
    ratios = [figure(log, f"ratio{code}") for code in (0, MID_CODE, 2 ** BITS - 1)]
    step = REFERENCE * (1 / ratios[2] - 1 / ratios[0]) / (2 ** BITS - 1)
    if step <= 0:
        raise ValueError("the trim step does not raise vout as the code counts up")
    return step, figure(log, "sense")


def model_card(values):
    return ".model ldomodel ldo " + " ".join(f"{name}={value:.6g}" for name, value in sorted(values.items()))


def model_step(folder, values):
    text = "\n".join([
        "model load step 0.5 to 5 mA in 1 ns",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        model_card(values),
        f"n1 vin vout vref 0 ldomodel code={MID_CODE} offset=0",
        "vin vin 0 {vin}",
        f"vref vref 0 {REFERENCE}",
        "xcl vout 0 cap_cmim w=365u l=365u",
        f"iload vout 0 pwl(0 {LIGHT} 1u {LIGHT} 1.001u {HEAVY} 3u {HEAVY})",
        ".control",
        "tran 0.1n 3u 0 0.5n",
        "meas tran before avg v(vout) from=0.8u to=1u",
        "meas tran lowest min v(vout) from=1u to=3u",
        "let droop = 1000 * (before - lowest)",
        'echo "droop_mv = $&droop"',
        ".endc", ".end", "",
    ])
    return figure(loop_gain.run(folder, "model_step", text), "droop_mv")


def transistor_step(folder):
    """The load step of the load_step bench on the core as the netlist holds it, shortened after the step."""
    sources = "\n".join([
        "vvin vin 0 pwl(0 0 0.2u {vin})",
        "vvdd vdd 0 pwl(0 0 0.2u {vdd})",
        "ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"iload vout 0 pwl(0 0 3u 0 3.5u {LIGHT} 6u {LIGHT} 6.001u {HEAVY} 7u {HEAVY})",
    ])
    control = "\n".join([
        "save v(vout)",
        "tran 1n 7u 0 5n uic",
        "meas tran before avg v(vout) from=5.8u to=6u",
        "meas tran lowest min v(vout) from=6u to=7u",
        "let droop = 1000 * (before - lowest)",
        'echo "droop_mv = $&droop"',
        'echo "vout_v = $&before"',
    ])
    log = loop_gain.run(folder, "transistor_step", loop_gain.deck("transistor load step", sources, control, circuit=LOOP))
    return figure(log, "droop_mv"), figure(log, "vout_v")


def droop_error_pct(model_mv, transistor_mv):
    """Signed error of the model's droop as a share of the transistors' droop."""
    if not (math.isfinite(model_mv) and math.isfinite(transistor_mv)) or transistor_mv <= 0 or model_mv <= 0:
        raise ValueError(f"droops must be positive, got model {model_mv} and transistors {transistor_mv} mV")
    return 100 * (model_mv - transistor_mv) / transistor_mv


def mismatch_header(seed):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    changed, count = re.subn(r"(?im)^(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text)
    if count != 2:
        raise ValueError("the header does not name the two MOS corner sections")
    changed, count = re.subn(r"(?im)^(\.option .*\bseed=)\d+", rf"\g<1>{seed}", changed)
    if count != 1:
        raise ValueError("the header sets no seed")
    return changed


def aux_deck(title, header, level, vfb, control):
    """The auxiliary amplifier alone, biased and loaded at d as the settled blocks hold it."""
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{ROOT / "cells" / "ldo_aux.spice"}"',
        "vvdd vdd 0 {vdd}",
        f"vnb nbias 0 {level['nbias']:.9g}",
        f"vpb pbias 0 {level['pbias']:.9g}",
        f"vd d 0 {level['d']:.9g}",
        f"vref vref 0 {level['vref_ss']:.9g}",
        f"vset vset 0 {level['vref']:.9g}",
        f"vfb vfb 0 {vfb:.9g}",
        "vrun run 0 {vdd}",
        "xaux vdd 0 vref vfb d nbias pbias run 0 vset ldo_aux",
        ".control", *control, ".endc", ".end", "",
    ])


def aux_current(folder, level):
    """Current that the auxiliary amplifier sources into d at the settled point."""
    control = ["op", "let current = -i(vd)", 'echo "current_a = $&current"']
    text = aux_deck("auxiliary current at the settled point", os.environ["SIGNOFF_HEADER"], level, level["vfb"], control)
    return figure(loop_gain.run(folder, "aux_current", text), "current_a")


def aux_offset(folder, seed, level):
    """Input offset of the auxiliary pair: vfb - vref at which it delivers its settled current into d."""
    name = f"aux_{seed}"
    header = folder / f"{name}.header"
    header.write_text(mismatch_header(seed) if seed else Path(os.environ["SIGNOFF_HEADER"]).read_text())
    control = [
        f"dc vfb {level['vref_ss'] - 0.03:.6f} {level['vref_ss'] + 0.03:.6f} 0.0001",
        "let current = -i(vd)",
        f"meas dc crossing when current={level['aux_current']:.9g}",
        "let offset = crossing - v(vref)[0]",
        'echo "offset_v = $&offset"',
    ]
    text = aux_deck("auxiliary pair offset", header, level, level["vref_ss"], control)
    return figure(loop_gain.run(folder, name, text), "offset_v")


def comparator_offset(folder, seed):
    """The comparator bench's offset at its input, in mV, under one mismatch seed."""
    name = f"comp_{seed}"
    (folder / f"{name}.header").write_text(mismatch_header(seed))
    body = COMPARATOR.read_text().split("\n", 1)[1]
    text = "\n".join([
        "comparator offset under mismatch",
        f'.include "{folder / (name + ".header")}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        body,
    ])
    return figure(loop_gain.run(folder, name, text), "offset_mv")


def spread(values):
    """Mean and sample standard deviation of a counted set of draws."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("a spread needs at least three finite values")
    return float(values.mean()), float(values.std(ddof=1))


def trim_search(folder, values, offsets, trips):
    """The five-bit search on the model, every draw an instance of its own.

    A draw's offset moves vfb, and its trip is the output at which its comparator flips. Each trial
    code is one operating point of all the instances, and a high comparator clears the bit."""
    if len(offsets) != len(trips) or not len(offsets):
        raise ValueError("each draw needs an offset and a trip")
    codes = np.zeros(len(offsets), dtype=int)
    for step in range(BITS + 1):
        bit = 2 ** (BITS - 1 - step) if step < BITS else 0
        trial = codes + bit
        lines = [f"n{k} vin vout{k} vref 0 ldomodel code={code} offset={offset:.9g}\nr{k} vout{k} 0 {TARGET / 1e-3:g}"
                 for k, (code, offset) in enumerate(zip(trial, offsets))]
        text = "\n".join([
            f"model trim search, trial {step}",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"',
            model_card(values),
            *lines,
            "vin vin 0 {vin}",
            f"vref vref 0 {REFERENCE}",
            ".control", "set filetype=ascii", "op", f"write trial_{step}.raw", ".endc", ".end", "",
        ])
        loop_gain.run(folder, f"trial_{step}", text)
        found = loop_gain.last_voltages(folder / f"trial_{step}.raw")
        try:
            vout = np.array([found[f"vout{k}"] for k in range(len(offsets))])
        except KeyError as missing:
            raise ValueError(f"trial {step} wrote no voltage for {missing}") from None
        if step == BITS:
            return vout
        high = vout > np.asarray(trips)
        codes = np.where(high, codes, trial)


def yield_pct(final, target=TARGET, window=WINDOW):
    """Share of draws whose trimmed output lies within the window around the target."""
    final = np.asarray(final, dtype=float)
    if final.size == 0 or not np.all(np.isfinite(final)):
        raise ValueError("no finite trimmed outputs")
    return 100 * float(np.mean(np.abs(final - target) <= window))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        transistors = pool.submit(transistor_step, folder)

        core = open_core(folder)
        light = measure_level(folder, "light", f"{LIGHT:g}", core)
        heavy = measure_level(folder, "heavy", f"{HEAVY:g}", core)
        values = parameters(light, heavy)
        values["trim_step"], sense = trim_law(folder)
        (folder / "model_card.txt").write_text(model_card(values) + "\n")
        model_mv = model_step(folder, values)

        # untrimmed offset: the transistors' own error at code 16 plus the auxiliary pair's spread
        settled = dict(light["voltages"])
        settled["aux_current"] = aux_current(folder, settled)
        comparator = list(pool.map(lambda seed: comparator_offset(folder, seed), CIRCUIT_SEEDS))
        aux = [aux_offset(folder, seed, settled) for seed in CIRCUIT_SEEDS]
        transistor_mv, vout = transistors.result()

    error = droop_error_pct(model_mv, transistor_mv)
    print(f"model_droop_mv = {model_mv:.2f}")
    print(f"transistor_droop_mv = {transistor_mv:.2f}")
    print(f"droop_error_signed_pct = {error:.2f}")
    print(f"droop_error_pct = {abs(error):.2f}")

    _, aux_sigma = spread(aux)
    _, comparator_sigma = spread(comparator)
    systematic = vout * values["feedback_ratio"] - REFERENCE
    print(f"aux_sigma_mv = {1000 * aux_sigma:.3f}")
    print(f"comparator_sigma_mv = {comparator_sigma:.3f}")

    draws = np.random.default_rng(DRAW_SEED)
    offsets = systematic + aux_sigma * draws.standard_normal(MODEL_DRAWS)
    trips = (REFERENCE + 1e-3 * comparator_sigma * draws.standard_normal(MODEL_DRAWS)) / sense
    final = trim_search(folder, values, offsets, trips)
    print(f"trim_draws = {MODEL_DRAWS}")
    print(f"trim_worst_mv = {1000 * float(np.max(np.abs(final - TARGET))):.3f}")
    print(f"trim_yield_pct = {yield_pct(final):.2f}")


if __name__ == "__main__":
    main()
