"""Conductance at A1 and the current in the error amplifier's mirror, on the blocks of the core.

Each load level is settled by a power-up transient, whose last node voltages seed the operating point of
an ac run. In that run MG's gate is held by a large capacitor behind a large inductor, so the loop is open
above a few hertz while its DC bias is undisturbed, and a unit current injected at A1 gives A1's admittance."""

import os
import re
from pathlib import Path

import numpy as np

import loop_gain

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "a1_block_circuit.inc"
MIRROR = "@n.xota.xm4c.nsg13_lv_pmos[ids]"


def deck(title, sources, control, nodesets=""):
    return loop_gain.deck(title, sources, control, nodesets, circuit=CIRCUIT)


def conductance_us(path):
    """Real part of 1/V(a1) at the lowest frequency, in uS, for a unit current injected at a1."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 or len(rows) < 2:
        raise ValueError(f"{path}: expected frequency, real and imaginary columns of v(a1)")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    voltage = rows[0, 1] + 1j * rows[0, 2]
    if voltage == 0 or not np.isfinite(voltage):
        raise ValueError(f"{path}: no finite voltage at a1")
    return (1 / voltage).real * 1e6


def figure(log, name):
    """The one value that a deck echoed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = ...' in the log, found {len(found)}")
    return float(found[0])


def ramp(load_steps):
    return "\n".join([
        "vvin vin 0 pwl(0 0 0.2u {vin})",
        "vvdd vdd 0 pwl(0 0 0.2u {vdd})",
        "ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"iload vout 0 pwl({load_steps})",
        "vjoin lsh mgg 0",
    ])


def level(folder, name, load):
    loop_gain.run(folder, f"settle_{name}", deck(f"a1 at {load} A, settling from power-up",
                  ramp(f"0 0 3u 0 3.5u {load}"), loop_gain.settle_control(f"settle_{name}.raw")))
    voltages = loop_gain.last_voltages(folder / f"settle_{name}.raw")
    steady = "\n".join(["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}", "ven en_src 0 {vdd}", f"iload vout 0 {load}",
                        "lopen lsh mgg 1e12", "copen mgg 0 1", "iinject 0 a1 dc 0 ac 1"])
    control = "\n".join([
        "op",
        f"let mirror = 1e6 * {MIRROR}",
        'echo "mirror_ua = $&mirror"',
        "ac dec 10 10 1k",
        f"wrdata a1_{name}.txt v(a1)",
    ])
    log = loop_gain.run(folder, f"ac_{name}", deck(f"a1 admittance at {load} A", steady, control, loop_gain.nodesets(voltages)))
    if "Transient op" in log:
        print(f"note: the operating point at {load} A converged only by ngspice's transient fallback")
    return conductance_us(folder / f"a1_{name}.txt"), figure(log, "mirror_ua"), voltages


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    light, mirror, _ = level(folder, "light", "0.5m")
    heavy, _, settled = level(folder, "heavy", "5m")

    # return edge, 5 to 0.5 mA in 1 ns, from the operating point that the heavy level settled to
    steady = "\n".join(["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}", "ven en_src 0 {vdd}",
                        "iload vout 0 pwl(0 5m 0.1u 5m 0.101u 0.5m)", "vjoin lsh mgg 0"])
    control = "\n".join([
        f"save v(vout) {MIRROR}",
        "tran 0.1n 0.6u 0 0.5n",
        f"meas tran lowest min {MIRROR} from=0.09u to=0.6u",
        "let edge = 1e6 * lowest",
        'echo "mirror_edge_ua = $&edge"',
    ])
    log = loop_gain.run(folder, "edge", deck("mirror current on the return edge", steady, control,
                        loop_gain.nodesets(settled)))
    if "Transient op" in log:
        print("note: the operating point before the return edge converged only by ngspice's transient fallback")

    print(f"a1_light_us = {light:.4f}")
    print(f"a1_heavy_us = {heavy:.4f}")
    print(f"mirror_ua = {mirror:.3f}")
    print(f"mirror_edge_ua = {figure(log, 'mirror_edge_ua'):.3f}")


if __name__ == "__main__":
    main()
