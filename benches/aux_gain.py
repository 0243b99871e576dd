"""Loop gain of the auxiliary integrator by Tian's method, with the main loop closed.

The auxiliary loop runs from VFB through ldo_aux's pair onto its integrating capacitor (vint), through the
correction source into D, and back to VFB through the main loop. It is broken between vint and the gate of
the correction's driver, a gate that loads vint with a few femtofarads. The bench copies the netlist with a
series probe source and a shunt probe current source at that point inside ldo_aux, settles the circuit
from power-up at each load level of the load step, and runs the two ac analyses of benches/loop_gain.py
around each operating point."""

import os
import re
from pathlib import Path

import loop_gain
import loop_margin

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "loop_gain_circuit.inc"
DRIVER = re.compile(r"(?m)^(xmo\s+\S+\s+)vint(\s)")
PROBE = "xloop.xaux"
LOADS = {"light": "0.5m", "heavy": "5m"}


CORE = re.compile(r"(?ims)^\.subckt\s+ldo_loop\s.*?^\.ends\b[^\n]*")
CORE_CELLS = ["ldo_loop", "ldo_bias", "ldo_ota", "ldo_aux", "ldo_cbuf", "ldo_gain", "ldo_ovp", "ldo_pass",
              "ldo_enable"]


def with_blocks(netlist):
    """The netlist with the core from its blocks' schematics where it holds the core only as drawn.

    The extracted core is one flat subcircuit, in which the integrator has no place to break."""
    if re.search(r"(?im)^\.subckt\s+ldo_aux\s", netlist):
        return netlist
    if not CORE.search(netlist):
        raise ValueError("no subcircuit ldo_loop or ldo_aux in the netlist")
    print("note: the extracted core has no ldo_aux to break, so the loop is taken on the core's schematics")
    cells = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CORE_CELLS)
    return CORE.sub(lambda match: cells, netlist, count=1)


def broken(netlist):
    """The netlist with ldo_aux's correction driver fed from vintb, and the probes between vint and vintb."""
    match = re.search(r"(?ims)^\.subckt\s+ldo_aux\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise ValueError("no subcircuit ldo_aux in the netlist")
    body, count = DRIVER.subn(r"\1vintb\2", match[0])
    if count != 1:
        raise ValueError(f"expected one correction driver xmo on vint in ldo_aux, found {count}")
    probes = "vprobe vintb vint dc 0 ac 1\niprobe 0 vintb dc 0 ac 0\n"
    body = re.sub(r"(?im)^\.ends\b", probes + ".ends", body, count=1)
    return netlist[:match.start()] + body + netlist[match.end():]


def deck(title, netlist, sources, control, nodesets=""):
    return loop_gain.deck(title, sources, control, nodesets, circuit=CIRCUIT, netlist=netlist)


def level(folder, netlist, name, load):
    ramped = "\n".join([
        "vvin vin 0 pwl(0 0 0.2u {vin})",
        "vvdd vdd 0 pwl(0 0 0.2u {vdd})",
        "ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"iload vout 0 pwl(0 0 3u 0 3.5u {load})",
    ])
    loop_gain.run(folder, f"settle_{name}", deck(f"auxiliary loop at {load} A, settling from power-up", netlist,
                  ramped, loop_gain.settle_control(f"settle_{name}.raw")))
    voltages = loop_gain.last_voltages(folder / f"settle_{name}.raw")

    # tian's two runs, voltage then current injection. The main loop's own probe stays in at 0 V
    # with no ac drive, so that loop is closed.
    steady = "\n".join(["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}", "ven en_src 0 {vdd}", f"iload vout 0 {load}"])
    control = "\n".join([
        f"save v({PROBE}.vint) v({PROBE}.vintb) i(v.{PROBE}.vprobe)",
        "alter @vprobe[acmag]=0",
        "op",
        "ac dec 20 1 1g",
        f"alter @i.{PROBE}.iprobe[acmag]=1",
        f"alter @v.{PROBE}.vprobe[acmag]=0",
        "ac dec 20 1 1g",
        f"wrdata loop.txt ac1.v({PROBE}.vint) ac1.v({PROBE}.vintb) ac2.i(v.{PROBE}.vprobe)",
    ])
    sub = folder / name
    sub.mkdir(exist_ok=True)
    log = loop_gain.run(sub, "loop", deck(f"auxiliary loop gain at {load} A", netlist, steady, control,
                        loop_gain.nodesets(voltages)))
    if "Transient op" in log:
        print(f"note: the operating point at {load} A converged only by ngspice's transient fallback")
    frequency, v_out, v_in, i_probe = loop_margin.read(sub / "loop.txt")
    found = loop_margin.margins(frequency, loop_margin.return_ratio(v_out, v_in, i_probe))
    if not found:
        raise SystemExit(f"the auxiliary loop gain at {load} A never crosses unity in the swept band")
    return min(found, key=lambda pair: pair[1]), len(found)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = folder / "aux_broken.spice"
    netlist.write_text(broken(with_blocks(Path(os.environ["SIGNOFF_NETLIST"]).read_text())))
    worst = None
    for name, load in LOADS.items():
        (at, margin), crossings = level(folder, netlist, name, load)
        print(f"aux_pm_{name}_deg = {margin:.2f}")
        print(f"aux_crossover_{name}_mhz = {at / 1e6:.4f}")
        print(f"aux_crossings_{name} = {crossings}")
        worst = margin if worst is None else min(worst, margin)
    print(f"aux_pm_deg = {worst:.2f}")


if __name__ == "__main__":
    main()
