"""Loop gain by Tian's method at the gate of MG, from an operating point found by a power-up transient.

The whole circuit's operating point does not converge by gmin or source stepping, so a transient from
power-up settles the circuit first, and its last node voltages are given to the ac run as .nodeset."""

import os
import re
import subprocess
import sys
from pathlib import Path

import loop_margin

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "loop_gain_circuit.inc"


def settle_control(raw, stop_us=5):
    """A power-up transient that writes only its last 0.1 us, whose last point is read back.

    The load is on from 3.5 us, so at 5 us the circuit is close enough to seed an operating point. Runs that
    take the voltages themselves as a bias settle for longer."""
    return f"set filetype=ascii\ntran 5n {stop_us}u {stop_us - 0.1:g}u 5n uic\nwrite {raw}"


def deck(title, sources, control, nodesets="", circuit=CIRCUIT, netlist=None):
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{netlist or os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{circuit}"',
        sources,
        nodesets,
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or trouble:
        raise SystemExit(f"ngspice failed in {name}: {(trouble or [f'exit code {done.returncode}'])[0].strip()}")
    return log


def last_voltages(path):
    """Node voltages at the last point of an ascii rawfile, by node name."""
    text = Path(path).read_text()
    head, _, body = text.partition("Values:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    variables = re.search(r"(?ms)^Variables:\n(.*)", head)
    if not count or not variables or not body.strip():
        raise ValueError(f"{path}: not an ascii rawfile with values")
    count = int(count[1])
    names = []
    for line in variables[1].strip().split("\n")[:count]:
        words = line.split()
        if len(words) < 3:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append((words[1], words[2]))
    numbers = body.split()
    points = len(numbers) // (count + 1)
    if points < 1 or len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers do not make whole points of {count} variables")
    last = numbers[-count:]
    found = {}
    for (name, kind), value in zip(names, last):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and (match or "(" not in name):
            node = match[1] if match else name
            if "#" not in node:
                found[node] = float(value)
    if not found:
        raise ValueError(f"{path}: no node voltages")
    return found


def nodesets(voltages):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items()) if node != "0")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    load = os.environ["SIGNOFF_ILOAD"]

    ramped = "\n".join([
        "vvin vin 0 pwl(0 0 0.2u {vin})",
        "vvdd vdd 0 pwl(0 0 0.2u {vdd})",
        "ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})",
        f"iload vout 0 pwl(0 0 3u 0 3.5u {load})",
    ])
    run(folder, "settle", deck("loop gain, settling from power-up", ramped, settle_control("settle.raw")))
    voltages = last_voltages(folder / "settle.raw")

    steady = "\n".join(["vvin vin 0 {vin}", "vvdd vdd 0 {vdd}", "ven en_src 0 {vdd}", f"iload vout 0 {load}"])
    control = "\n".join([
        "save v(lsh) v(mgg) i(vprobe)",
        "op",
        "ac dec 20 1k 10g",
        "alter iprobe acmag=1",
        "alter vprobe acmag=0",
        "ac dec 20 1k 10g",
        "wrdata loop.txt ac1.v(lsh) ac1.v(mgg) ac2.i(vprobe)",
    ])
    log = run(folder, "loop", deck("loop gain by tian's method", steady, control, nodesets(voltages)))
    if "Transient op" in log:
        print("note: the operating point of the ac run converged only by ngspice's transient fallback")
    loop_margin.main(str(folder))


if __name__ == "__main__":
    main()
