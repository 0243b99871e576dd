"""Trip points and supply current of the overvoltage path.

VFB is ramped at 10 mV/us through a 10 kOhm tap from VREF to 200 mV above it and back. The trips are
printed as VOUT above its setting, which is VFB's step times 3/2 at code 16, and rises counts the
rising edges of ov, which is 1 unless ov chatters."""

import os
import re
from pathlib import Path

import loop_gain

ROOT = Path(__file__).resolve().parents[1]
RATIO = 1.5
VREF = 0.8

CIRCUIT = f"""\
.include "{ROOT}/cells/ldo_bias.spice"
.include "{ROOT}/cells/ldo_ovp.spice"
xbias vdd 0 en supply_ok en_int run nbias pbias ldo_bias
xovp vdd_ovp 0 vref vfb a1 lsh nbias en_int ov ldo_ovp
"""

# a1 and mg's gate sit at their tt levels behind 100 kOhm, so the hold can move them
SOURCES = f"""\
vvdd vdd 0 pwl(0 0 0.2u {{vdd}})
vovp vdd_ovp vdd 0
rok vdd supply_ok 1k
ven en_src 0 pwl(0 0 0.5u 0 0.501u {{vdd}})
ren en_src en 1k
vref vref_src 0 {VREF}
rref vref_src vref 1k
vfb fb_src 0 pwl(0 {VREF} 2u {VREF} 22u {VREF + 0.2} 42u {VREF})
rfb fb_src vfb 10k
va1 a1_src 0 0.6
ra1 a1_src a1 100k
vlsh lsh_src 0 0.37
rlsh lsh_src lsh 100k
"""

CONTROL = """\
save v(vfb) v(ov) v(vdd) i(vovp)
tran 5n 42u 0 10n uic
meas tran rise_at when v(ov)=0.5 rise=1
meas tran fall_at when v(ov)=0.5 fall=1 td=22u
meas tran vfb_rise find v(vfb) at=rise_at
meas tran vfb_fall find v(vfb) at=fall_at
meas tran idle avg i(vovp) from=1.5u to=2u
meas tran held avg i(vovp) from=21u to=22u
wrdata ov.txt v(ov)
"""


def measures(log):
    values = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log))
    found = {}
    for name in ("vfb_rise", "vfb_fall", "idle", "held"):
        if name not in values:
            raise SystemExit(f"no measure {name} in the log")
        found[name] = float(values[name])
    return found


def rises(path, threshold=0.5):
    """Rising crossings of threshold in a two-column wrdata file."""
    levels = [float(line.split()[1]) for line in Path(path).read_text().split("\n") if line.strip()]
    if not levels:
        raise SystemExit(f"{path}: no samples")
    return sum(1 for before, after in zip(levels, levels[1:]) if before < threshold <= after)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    circuit = folder / "ovp_trip_circuit.inc"
    circuit.write_text(CIRCUIT)
    text = loop_gain.deck("overvoltage path trips on a slow vfb ramp", SOURCES, CONTROL, circuit=circuit)
    found = measures(loop_gain.run(folder, "ovp_trip", text))
    found["rises"] = rises(folder / "ov.txt")
    print(f"trip_rise_mv = {1000 * RATIO * (found['vfb_rise'] - VREF):.1f}")
    print(f"trip_fall_mv = {1000 * RATIO * (found['vfb_fall'] - VREF):.1f}")
    print(f"idle_ua = {-1e6 * found['idle']:.3f}")
    print(f"held_ua = {-1e6 * found['held']:.3f}")
    print(f"rises = {found['rises']}")


if __name__ == "__main__":
    main()
