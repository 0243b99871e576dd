"""The trim logic through the stock OpenROAD flow, with its output loads measured on the analog blocks.

The gate charge that each of t0..t4 and cmp_en draws on a full swing is simulated on the netlists of
ldo_trimdiv and ldo_comp, and written into the set_load lines of the SDC that the flow reads."""

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = Path("ihp-sg13g2") / "ldo_trim" / "base"

# ldo_trim port, node in the load deck
PINS = {"t[0]": "t0", "t[1]": "t1", "t[2]": "t2", "t[3]": "t3", "t[4]": "t4", "cmp_en": "cmp_en"}

# The KLayout deck's whole-chip density rules are left out of the count: a 0.1 mm block cannot
# reach a global Activ or metal density, which the chip's own fill sets.
CHIP_DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d",
    *(f"M{layer}.j/k" for layer in range(1, 6)),
    *(f"M{layer}Fil.h/k" for layer in range(1, 6)),
}

SUPPLY_V = 1.20
EDGE_NS = 0.2
SOURCE_OHM = 100


class ReportError(ValueError):
    pass


def load_deck(header, netlist):
    sources = []
    measures = []
    for index, node in enumerate(PINS.values()):
        rise = 10 + 20 * index
        fall = 130 + 20 * index
        sources += [
            f"vload_{node} drive_{node} 0 pwl(0 0 {rise}n 0 {rise + EDGE_NS}n {{vdd}} "
            f"{fall}n {{vdd}} {fall + EDGE_NS}n 0)",
            f"rload_{node} drive_{node} {node} {SOURCE_OHM}",
        ]
        for edge, start in (("rise", rise), ("fall", fall)):
            name = f"q_{node}_{edge}"
            measures += [
                f"meas tran {name} integ i(vload_{node}) from={start - 1}n to={start + 15}n",
                f'echo "{name} = $&{name}"',
            ]
    return "\n".join([
        "gate charge of the trim logic's loads",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".csparam supply={vdd}",
        "",
        "vsupply vdd 0 dc {vdd}",
        "vforce vforce 0 dc 1.2",
        "rforce vforce vout 10",
        "xdiv vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv",
        "cvfb vfb 0 0.3p",
        "",
        "* clk high holds the comparator in precharge, as it is whenever cmp_en moves",
        "vclk clk 0 dc {vdd}",
        "vsns vsns 0 dc 0.8",
        "vref vref 0 dc 0.8",
        "xcomp vdd 0 clk cmp_en vsns vref cmp ldo_comp",
        "",
        "* one pin at a time swings 0 to vdd and back",
        *sources,
        "",
        ".control",
        "tran 0.1n 250n",
        *measures,
        'echo "supply_v = $&supply"',
        ".endc",
        ".end",
        "",
    ])


def echoed(log):
    """Every 'name = number' line of an ngspice log."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        if name in found:
            raise ReportError(f"'{name}' printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"'{name}' is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise ReportError(f"'{name}' is not finite")
    return found


def pin_loads_pf(figures):
    """Capacitance of each pin in pF: the larger of the charges drawn on a rising and a falling edge, over vdd."""
    if "supply_v" not in figures or figures["supply_v"] <= 0:
        raise ReportError("no positive supply_v in the load run")
    supply = figures["supply_v"]
    loads = {}
    for port, node in PINS.items():
        charges = {}
        for edge in ("rise", "fall"):
            name = f"q_{node}_{edge}"
            if name not in figures:
                raise ReportError(f"no charge {name} in the load run")
            charges[edge] = figures[name]
        # the source delivers the charge on the rising edge and takes it back on the falling edge
        if charges["rise"] >= 0 or charges["fall"] <= 0:
            raise ReportError(f"charges of {node} have the wrong sign: {charges}")
        loads[port] = max(-charges["rise"], charges["fall"]) / supply * 1e12
    return loads


def sdc_with_loads(text, loads):
    for port, load in loads.items():
        pattern = re.compile(rf"(?m)^set_load\s+\S+\s+(\[get_ports\s+(?:\{{{re.escape(port)}\}}|{re.escape(port)})\]\s*)$")
        if len(pattern.findall(text)) != 1:
            raise ReportError(f"the SDC needs exactly one set_load line for {port}")
        text = pattern.sub(lambda match: f"set_load {load:.5f} {match[1]}", text)
    return text


def metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


def metric(values, key, kind=float):
    if key not in values:
        raise ReportError(f"metric {key} is missing")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise ReportError(f"metric {key} is not a count: {value!r}")
    return kind(value)


def route_violations(values):
    """Detailed routing's final DRC count and the nets that its antenna check still flags."""
    counts = [metric(values, key, int) for key in
              ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")]
    if min(counts) < 0:
        raise ReportError(f"negative violation count in {counts}")
    return sum(counts)


def klayout_findings(path):
    """Findings of the KLayout deck by rule, each item counted with its multiplicity."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path}: not a KLayout report database")
    findings = {}
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise ReportError(f"{path}: an item without a rule")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.isdigit():
            raise ReportError(f"{path}: multiplicity {multiplicity!r} of {rule}")
        findings[rule] = findings.get(rule, 0) + int(multiplicity)
    return findings


def layout_violations(findings):
    """KLayout findings split into those counted and those of the whole-chip density rules."""
    density = sum(count for rule, count in findings.items() if rule in CHIP_DENSITY_RULES)
    return sum(findings.values()) - density, density


def worst_slacks(values):
    """Setup and hold worst slack in ns over every corner of the final timing."""
    slacks = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        slack = metric(values, key)
        # OpenSTA gives 1e30 where nothing is constrained
        if abs(slack) >= 1e29:
            raise ReportError(f"metric {key} = {slack}: no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def corner_power_w(text):
    """Total power in W of each corner in the power section of the final report."""
    section = re.search(r"(?ms)^finish report_power\n-+\n(.*?)(?:^=+$|\Z)", text)
    if not section:
        raise ReportError("the final report has no report_power section")
    power = {}
    for corner, table in re.findall(r"(?ms)^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", section[1]):
        total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$", table)
        if not total:
            raise ReportError(f"no Total line for corner {corner}")
        try:
            parts = [float(value) for value in total.groups()]
        except ValueError:
            raise ReportError(f"garbled Total line for corner {corner}") from None
        if min(parts) < 0 or not math.isclose(sum(parts[:3]), parts[3], rel_tol=0.02, abs_tol=1e-10):
            raise ReportError(f"Total line of corner {corner} does not add up: {parts}")
        if corner in power:
            raise ReportError(f"corner {corner} reported twice")
        power[corner] = parts[3]
    for corner in ("slow", "fast"):
        if corner not in power:
            raise ReportError(f"no power for corner {corner}")
    return power


def logic_current_ua(power):
    """The larger corner's power over the typical supply."""
    return max(power.values()) / SUPPLY_V * 1e6


def run(command, log, **options):
    done = subprocess.run(command, capture_output=True, text=True, **options)
    Path(log).write_text(done.stdout + done.stderr)
    return done


def measure_loads(folder):
    deck = folder / "loads.sp"
    deck.write_text(load_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    done = run(["ngspice", "-b", deck.name], folder / "loads.log", cwd=folder,
               env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    trouble = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|timestep too small|aborted", line)]
    if done.returncode != 0 or trouble:
        raise ReportError(f"ngspice failed on the loads: {(trouble or [f'exit code {done.returncode}'])[0].strip()}")
    return pin_loads_pf(echoed(log))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    loads = measure_loads(folder)
    for port, load in loads.items():
        print(f"load_{PINS[port]}_ff = {load * 1e3:.3f}")

    sdc = folder / "ldo_trim.sdc"
    sdc.write_text(sdc_with_loads((FLOW / "ldo_trim.sdc").read_text(), loads))
    work = folder / "flow"
    done = run([str(FLOW / "run.sh"), str(work), str(sdc)], folder / "flow.log")
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().split("\n")[-5:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))

    # counted: detailed routing's DRC and antenna checks (5_2_route.json) and the KLayout deck (6_drc.lyrdb)
    findings = klayout_findings(work / "reports" / DESIGN / "6_drc.lyrdb")
    layout, density = layout_violations(findings)
    violations = route_violations(metrics(work / "logs" / DESIGN / "5_2_route.json")) + layout
    # timing after routing, both corners, from the final metrics (6_report.json)
    setup, hold = worst_slacks(metrics(work / "logs" / DESIGN / "6_report.json"))
    # power of both corners from the final report (6_finish.rpt)
    power = corner_power_w((work / "reports" / DESIGN / "6_finish.rpt").read_text())

    print(f"violations = {violations}")
    print(f"chip_density_findings = {density}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, watts in sorted(power.items()):
        print(f"power_{corner}_uw = {watts * 1e6:.3f}")
    print(f"logic_current_ua = {logic_current_ua(power):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, KeyError) as error:
        sys.exit(f"flow: {error}")
