"""Operating window at A1 and MG's gate, the level shift, and the auxiliary correction's headroom.

One transient on the blocks of the core steps through 0.1 and 5 mA at codes 0 and 31, then holds 0.1 mA
with VDD at 1.08 and at 1.32 V. At the end of each state it reads, for every device at A1, at the shift and
at MG, vds less PSP's saturation voltage. A second auxiliary amplifier with its input driven high sits on a
copy of D's voltage, so that its correction gives the most that the source can supply at that state, and a third
with its input driven low gives the least. The two copies have no integrating capacitor, so that their outputs
reach the amplifier's ends at once rather than slewing there on its small tail current."""

import os
import re
from pathlib import Path

import loop_gain

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "a1_block_circuit.inc"

# devices whose drain or source sits at a1 or lsh, with those stacked under them
DEVICES = {
    "m2": "xota.xm2.nsg13_lv_nmos",
    "m2_tail": "xota.xmt2.nsg13_lv_nmos",
    "m4": "xota.xm4.nsg13_lv_pmos",
    "m4c": "xota.xm4c.nsg13_lv_pmos",
    "sink": "xota.xms.nsg13_lv_nmos",
    "sink_cascode": "xota.xmsc.nsg13_lv_nmos",
    "shift_sink": "xgain.xmss.nsg13_lv_nmos",
    "mg": "xgain.xmg.nsg13_lv_nmos",
}

# state, load, code, end of the state in us; vdd None is the corner's own
STATES = [
    ("light_0", 0.1e-3, 0, 8, None),
    ("heavy_0", 5e-3, 0, 13, None),
    ("heavy_31", 5e-3, 31, 18, None),
    ("light_31", 0.1e-3, 31, 23, None),
    ("vdd_low", 0.1e-3, 31, 28, 1.08),
    ("vdd_high", 0.1e-3, 31, 33, 1.32),
]
MARGIN_STATES = STATES[:4]


def circuit():
    """The blocks of a1_block_circuit.inc, with the code pins driven from the bench."""
    text = CIRCUIT.read_text()
    text, count = re.subn(r"(?m)^rt[0-4] .*\n", "", text)
    if count != 5:
        raise SystemExit(f"{CIRCUIT}: expected five code-pin resistors, found {count}")
    text = text.replace("../cells/", f"{ROOT}/cells/")
    pins = "\n".join(f"bt{bit} t{bit} 0 v = v(vdd) * v(code{bit})" for bit in range(5))
    return text + pins + "\n" + copy_cell() + "\n"


def copy_cell():
    """ldo_aux without its integrating capacitor, as ldo_aux_copy."""
    text = (ROOT / "cells" / "ldo_aux.spice").read_text()
    cell = re.search(r"(?ims)^\.subckt\s+ldo_aux\s.*?^\.ends\b[^\n]*", text)
    if not cell:
        raise SystemExit("no subcircuit ldo_aux in cells/ldo_aux.spice")
    body, count = re.subn(r"(?m)^xci .*\n", "", cell[0])
    if count != 1:
        raise SystemExit(f"cells/ldo_aux.spice: expected one integrating capacitor xci, found {count}")
    return re.sub(r"\bldo_aux\b", "ldo_aux_copy", body)


def pwl(points):
    return "pwl(" + " ".join(f"{t}u {v}" for t, v in points) + ")"


def sources():
    load = [(0, 0), (3, 0), (3.5, STATES[0][1])]
    code = {bit: [(0, 0)] for bit in range(5)}
    supply = [(0, 0), (0.2, "{vdd}")]
    for (_, amps, value, end, vdd), (_, next_amps, next_value, _, next_vdd) in zip(STATES, STATES[1:]):
        load += [(end, amps), (end + 0.5, next_amps)]
        for bit in range(5):
            code[bit] += [(end, (value >> bit) & 1), (end + 0.1, (next_value >> bit) & 1)]
        supply += [(end, vdd or "{vdd}"), (end + 0.5, next_vdd or "{vdd}")]
    lines = [
        "vvin vin 0 pwl(0 0 0.2u {vin})",
        f"vvdd vdd 0 {pwl(supply)}",
        "ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"iload vout 0 {pwl(load)}",
        "vjoin lsh mgg 0",
        # most the correction can give, from a copy of the auxiliary amplifier held high
        "vfbhigh fbhigh 0 0.85",
        "ecopy dcopy 0 d 0 1",
        "xauxmax vdd 0 vref_ss fbhigh dcopy nbias pbias run 0 vref ldo_aux_copy",
        # and the least, from one held low
        "vfblow fblow 0 0.75",
        "ecopylow dlow 0 d 0 1",
        "xauxmin vdd 0 vref_ss fblow dlow nbias pbias run 0 vref ldo_aux_copy",
    ]
    lines += [f"vcode{bit} code{bit} 0 {pwl(code[bit])}" for bit in range(5)]
    return "\n".join(lines)


def control():
    saves = ["v(a1)", "v(lsh)", "v(vout)", "@n.xaux.xmpb.nsg13_lv_pmos[ids]", "i(ecopy)", "i(ecopylow)"]
    saves += [f"@n.{path}[vsat]" for path in DEVICES.values()]
    lines = [f"save {' '.join(saves)}", f"tran 5n {STATES[-1][3]}u 0 10n uic"]
    for name, _, _, end, _ in STATES:
        at = f"at={end - 0.01}u"
        lines += [f"meas tran a1_{name} find v(a1) {at}", f"meas tran lsh_{name} find v(lsh) {at}",
                  f"meas tran need_{name} find @n.xaux.xmpb.nsg13_lv_pmos[ids] {at}",
                  f"meas tran most_{name} find i(ecopy) {at}",
                  f"meas tran least_{name} find i(ecopylow) {at}"]
        for device, path in DEVICES.items():
            lines.append(f"meas tran vsat_{device}_{name} find @n.{path}[vsat] {at}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = loop_gain.deck("operating window at a1 and mg", sources(), control(), circuit=CIRCUIT)
    text = text.replace(f'.include "{CIRCUIT}"', circuit())
    log = loop_gain.run(folder, "window", text)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log)
              if re.match(r"(a1|lsh|need|most|least|vsat)_", name)}

    def value(name):
        if name not in values:
            raise SystemExit(f"no measure {name} in the log")
        return values[name]

    shift = {name: value(f"a1_{name}") - value(f"lsh_{name}") for name, *_ in STATES}
    margins = {device: min(value(f"vsat_{device}_{name}") for name, *_ in MARGIN_STATES) for device in DEVICES}
    need = max(abs(value(f"need_{name}")) for name, *_ in MARGIN_STATES)
    need_least = min(abs(value(f"need_{name}")) for name, *_ in MARGIN_STATES)
    least = max(abs(value(f"least_{name}")) for name, *_ in MARGIN_STATES)
    most = min(abs(value(f"most_{name}")) for name, *_ in MARGIN_STATES)

    for name, *_ in MARGIN_STATES:
        print(f"note: {name}: a1 {value(f'a1_{name}'):.4f} V, mg's gate {value(f'lsh_{name}'):.4f} V")
    for device, margin in margins.items():
        print(f"margin_{device}_mv = {1000 * margin:.1f}")
    print(f"margin_min_mv = {1000 * min(margins.values()):.1f}")
    print(f"shift_mv = {1000 * shift['light_0']:.1f}")
    print(f"shift_vdd_mv = {1000 * abs(shift['vdd_high'] - shift['vdd_low']):.1f}")
    print(f"aux_need_ua = {1e6 * need:.2f}")
    print(f"aux_most_ua = {1e6 * most:.2f}")
    print(f"aux_share_pct = {100 * need / most:.1f}")
    print(f"aux_least_ua = {1e6 * least:.2f}")
    print(f"aux_floor_room_ua = {1e6 * (need_least - least):.2f}")
    print(f"aux_floor_room_pct = {100 * (need_least - least) / need_least:.1f}")


if __name__ == "__main__":
    main()
