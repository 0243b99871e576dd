"""Trim logic bench: the tap law of the trim divider under test, then the Icarus testbench of ldo_trim.

The divider is solved at each of the 32 codes with VOUT forced, and the loop relation VOUT(k) = VREF / (VFB / VOUT)
gives the regulated output at code k. The testbench reads those values in microvolts as its regulator model."""

import math
import os
import re
import subprocess
from pathlib import Path

import loop_gain

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "ldo_trim_tb.sv", ROOT / "rtl" / "ldo_trim.sv"]
TOP = "ldo_trim_tb"
VREF = 0.80
CODES = 32
FIGURES = ("failures", "unknown_outputs")

# ngspice names each vector by its plot when one print takes vectors from two plots
PLOT = r"(?:\w+\.)?"


def deck(header, netlist):
    bits = range(5)
    return "\n".join([
        "trim divider tap law for the logic bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "vsupply vdd 0 dc {vdd}",
        "vforce vout 0 dc 1.2",
        "xdivider vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv",
        "",
        "* code bits as 0 or 1 in c*, scaled to vdd at the gates",
        *[f"vc{bit} c{bit} 0 dc 0" for bit in bits],
        *[f"bt{bit} t{bit} 0 v = v(vdd) * v(c{bit})" for bit in bits],
        "",
        ".control",
        "* microvolts on 1.2 V need a far tighter tolerance than the default",
        "option reltol=1e-7 vntol=1e-10 abstol=1e-15",
        "set numdgt=12",
        "set num_threads=1",
        "let code = 0",
        f"repeat {CODES}",
        *[f"  let bit{bit} = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})" for bit in bits],
        *[f"  alter vc{bit} dc = $&bit{bit}" for bit in bits],
        "  op",
        f"  let vout_code = {VREF} * v(vout) / v(vfb)",
        "  print code vout_code",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])


def tap_law(log):
    """VOUT in volts for codes 0 to 31, from the code and vout_code pairs that the deck prints."""
    codes = re.findall(rf"(?m)^{PLOT}code = (.*)$", log)
    pairs = re.findall(rf"(?m)^{PLOT}code = (\S+)\s*\n\s*{PLOT}vout_code = (\S+)\s*$", log)
    if len(codes) != CODES or len(pairs) != CODES:
        raise ValueError(f"expected {CODES} code and vout_code pairs, found {len(pairs)} pairs in {len(codes)} codes")
    vouts = []
    for index, (code, vout) in enumerate(pairs):
        try:
            code, vout = float(code), float(vout)
        except ValueError:
            raise ValueError(f"unreadable pair {index}: code {code}, vout {vout}") from None
        if code != index:
            raise ValueError(f"pair {index} is for code {code:g}")
        if not math.isfinite(vout) or vout <= VREF:
            raise ValueError(f"code {index}: VOUT {vout} V is not above VREF")
        vouts.append(vout)
    return vouts


def table_hex(vouts):
    """One line of hex microvolts for each code; the search needs a table that rises at every code."""
    if len(vouts) != CODES:
        raise ValueError(f"expected {CODES} values, got {len(vouts)}")
    microvolts = [round(vout * 1e6) for vout in vouts]
    for code in range(1, CODES):
        if microvolts[code] <= microvolts[code - 1]:
            raise ValueError(f"VOUT does not rise from code {code - 1} to {code}: "
                             f"{microvolts[code - 1]} then {microvolts[code]} uV")
    return "".join(f"{value:08x}\n" for value in microvolts)


def figures(output):
    """The counts that the testbench printed, each exactly once as 'name = N'."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name} = (.*)$", output)
        if len(lines) != 1:
            raise ValueError(f"expected one line '{name} = N', found {len(lines)}")
        if not re.fullmatch(r"\d+\s*", lines[0]):
            raise ValueError(f"'{name} = {lines[0]}' is not a count")
        found[name] = int(lines[0])
    return found


def tool(folder, name, command):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"{command[0]} failed with exit code {done.returncode}; see {folder / name}.log")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = loop_gain.run(folder, "tap_law", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    table = folder / "vout_uv.hex"
    table.write_text(table_hex(tap_law(log)))

    program = folder / f"{TOP}.vvp"
    tool(folder, "iverilog", ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program), *map(str, SOURCES)])
    output = tool(folder, "vvp", ["vvp", "-n", str(program), f"+table={table}"])

    counts = figures(output)
    checked = re.search(r"(?m)^checked .*$", output)
    if checked:
        print(f"note: {checked.group(0)}")
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    main()
