"""Datasheet plots from the waveforms that a signoff sim run leaves in its run folders.

Usage: make_plots.py RUN_FOLDER OUTPUT_FOLDER. RUN_FOLDER holds the --out folders load, loop and startup
of the signoff sim runs of `make plots`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop_margin  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low")
LOADS = ("0.0001", "0.0003", "0.001", "0.002", "0.005")
STEP_AT = 6e-6
RETURN_AT = 9e-6


def columns(path, count):
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {count} time and value pairs")
    return rows[:, 0], [rows[:, 2 * k + 1] for k in range(count)]


def load_step(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        time, (vout,) = columns(run / "load" / "spec" / "load_step" / corner / "load_step_vout.txt", 1)
        for axis, edge in zip(axes, (STEP_AT, RETURN_AT)):
            window = (time > edge - 0.1e-6) & (time < edge + 1e-6)
            axis.plot(1e9 * (time[window] - edge), vout[window], label=corner)
    axes[0].set_title("0.5 to 5 mA")
    axes[1].set_title("5 to 0.5 mA")
    for axis in axes:
        axis.set_xlabel("time from the edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    axes[1].legend()
    figure.tight_layout()
    figure.savefig(output / "load_step.png", dpi=90)


def loop_gain(run, output, corner="tt"):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for load in LOADS:
        frequency, v_out, v_in, i_probe = loop_margin.read(run / "loop" / "spec" / "loop_gain" / f"{corner}_iload_{load}" / "loop.txt")
        ratio = loop_margin.return_ratio(v_out, v_in, i_probe)
        label = f"{1e3 * float(load):g} mA"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(ratio)), label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), label=label)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"loop gain at {corner}, broken at the gate of MG")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output / "loop_gain.png", dpi=90)


def startup(run, output, corner="tt"):
    time, (vout, ready, *bits) = columns(run / "startup" / "spec" / "startup" / corner / "startup_waves.txt", 7)
    high = np.array(bits) > 0.6
    code = sum(high[k].astype(int) << k for k in range(5))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, height_ratios=[2, 1])
    top.plot(1e6 * time, vout)
    top.axhspan(1.18, 1.22, color="green", alpha=0.15)
    top.set_ylabel("VOUT (V)")
    top.set_title(f"start-up and trim search at {corner}, 1.2 kOhm load")
    bottom.step(1e6 * time, code, where="post", label="code")
    bottom.plot(1e6 * time, 31 * (ready > 0.6), label="ready (31 = high)")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "startup.png", dpi=90)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    load_step(run, output)
    loop_gain(run, output)
    startup(run, output)


if __name__ == "__main__":
    main()
