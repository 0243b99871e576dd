import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_margin  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "loop_margin.py"


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def probe_runs(ratio, z_in=2e5, z_out=5e4):
    """The three probe vectors that ngspice would report for a loop of return ratio T, broken between a driver of
    output impedance z_out and a load of input impedance z_in."""
    gain = ratio * (z_in + z_out) / z_in
    t_v = gain + z_out / z_in
    t_i = (1 + gain) * z_in / z_out
    v_in = 1 / (1 + t_v)
    return -t_v * v_in, v_in, t_i / (1 + t_i)


def exact_margin(gain, first, second):
    """Crossover and phase margin of the two-pole loop, solved directly."""
    def magnitude(f):
        return gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) - 1
    low, high = first, second * gain
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if magnitude(mid) > 0 else (low, mid)
    return low, 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def write(folder, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(folder / "loop.txt", np.column_stack(columns))


FREQUENCY = np.logspace(3, 10, 561)


def test_two_pole_loop_recovered():
    ratio = two_pole(FREQUENCY, 1e4, 1e4, 50e6)
    recovered = loop_margin.return_ratio(*probe_runs(ratio))
    assert np.allclose(recovered, ratio, rtol=1e-9)
    found = loop_margin.margins(FREQUENCY, recovered)
    at, margin = exact_margin(1e4, 1e4, 50e6)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(at, rel=0.01)
    assert found[0][1] == pytest.approx(margin, abs=0.3)


def test_doubled_gain_moves_the_margin():
    single = loop_margin.margins(FREQUENCY, two_pole(FREQUENCY, 1e4, 1e4, 50e6))[0][1]
    double = loop_margin.margins(FREQUENCY, two_pole(FREQUENCY, 2e4, 1e4, 50e6))[0][1]
    assert double == pytest.approx(exact_margin(2e4, 1e4, 50e6)[1], abs=0.3)
    assert single - double > 5


def test_inverted_loop_has_no_margin():
    ratio = two_pole(FREQUENCY, 1e4, 1e4, 50e6)
    found = loop_margin.margins(FREQUENCY, loop_margin.return_ratio(*probe_runs(-ratio)))
    assert found[0][1] == pytest.approx(exact_margin(1e4, 1e4, 50e6)[1] - 180, abs=0.5)


def three_crossings(first, last):
    """A made-up loop whose |T| crosses unity at 1, 10 and 100 MHz, with the given margins at the outer two
    crossings and 60 degrees at the middle one."""
    x = np.log10(FREQUENCY)
    magnitude = 10 ** (2 * np.tanh(-(x - 6) * (x - 7) * (x - 8)))
    phase = np.interp(x, [3, 6, 7, 8, 10], [-10, first - 180, -120, last - 180, -200])
    return magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last", [(40, 70), (70, 40)])
def test_worst_crossing_is_taken_in_either_order(first, last, tmp_path):
    ratio = three_crossings(first, last)
    found = loop_margin.margins(FREQUENCY, ratio)
    assert [round(margin) for _, margin in found] == [first, 60, last]
    write(tmp_path, FREQUENCY, *probe_runs(ratio))
    out = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True, check=True).stdout
    assert float(out.split("pm_deg = ")[1].split()[0]) == pytest.approx(40, abs=0.5)
    assert "crossings = 3" in out


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


def test_garbled_columns_fail(tmp_path):
    (tmp_path / "loop.txt").write_text("1e3 1 2 3\n1e4 1 2 3\n")
    with pytest.raises(ValueError):
        loop_margin.read(tmp_path / "loop.txt")


def test_falling_frequencies_fail():
    ratio = two_pole(FREQUENCY, 1e4, 1e4, 50e6)
    with pytest.raises(ValueError):
        loop_margin.margins(FREQUENCY[::-1], ratio)


def test_no_crossing_fails(tmp_path):
    ratio = two_pole(FREQUENCY, 0.5, 1e4, 50e6)
    write(tmp_path, FREQUENCY, *probe_runs(ratio))
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
