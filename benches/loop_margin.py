"""Phase margin of a loop measured by Tian's method, from the two ac runs of benches/loop_gain.sp."""

import math
import os
import sys

import numpy as np


def return_ratio(v_out, v_in, i_probe):
    """Tian's combination of the voltage run (v_out at the driver side, v_in at the driven side) and the current run
    (i_probe, the current that ngspice reports in the series probe source, from the driven node to the driver)."""
    if np.any(v_in == 0) or np.any(i_probe == 1):
        raise ValueError("the probe data hold a zero that no loop can give")
    t_v = -v_out / v_in
    t_i = i_probe / (1 - i_probe)
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def margins(frequency, ratio):
    """Phase margin in degrees at every unity crossing of |T|, lowest frequency first."""
    frequency = np.asarray(frequency, float)
    if frequency.ndim != 1 or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise and hold three points or more")
    if len(ratio) != len(frequency) or not np.all(np.isfinite(ratio)):
        raise ValueError("the loop data are not finite")
    magnitude = np.log10(np.abs(ratio))
    phase = np.unwrap(np.angle(ratio))
    # the phase at the lowest frequency is taken in (-270, 90] degrees, so two integrators start at -180
    # and a loop of positive feedback shows a negative margin
    phase -= 2 * math.pi * math.ceil((phase[0] - math.pi / 2) / (2 * math.pi))
    found = []
    above = magnitude >= 0
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        at = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((10 ** at, 180 + math.degrees(angle)))
    return found


def read(path):
    """Columns as ngspice's wrdata writes three complex vectors: frequency, real part and imaginary part of each."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 9:
        raise ValueError(f"{path}: expected 9 columns of wrdata, found {rows.shape[1]}")
    if not (np.array_equal(rows[:, 0], rows[:, 3]) and np.array_equal(rows[:, 0], rows[:, 6])):
        raise ValueError(f"{path}: the two ac runs have different frequencies")
    complex_of = lambda column: rows[:, column] + 1j * rows[:, column + 1]
    return rows[:, 0], complex_of(1), complex_of(4), complex_of(7)


def main(folder):
    frequency, v_out, v_in, i_probe = read(os.path.join(folder, "loop.txt"))
    found = margins(frequency, return_ratio(v_out, v_in, i_probe))
    if not found:
        raise SystemExit("the loop gain never crosses unity in the swept band")
    worst_at, worst = min(found, key=lambda pair: pair[1])
    print(f"pm_deg = {worst:.2f}")
    print(f"crossover_mhz = {worst_at / 1e6:.3f}")
    print(f"crossings = {len(found)}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
