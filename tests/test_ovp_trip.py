import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ovp_trip  # noqa: E402


def write_levels(path, levels):
    path.write_text("".join(f" {1e-9 * index:.6e}  {level:.6e}\n" for index, level in enumerate(levels)))
    return path


def test_rises_counts_rising_edges_only(tmp_path):
    clean = write_levels(tmp_path / "clean.txt", [0, 0, 0.3, 1.1, 1.1, 0.2, 0])
    chatter = write_levels(tmp_path / "chatter.txt", [0, 1.1, 0.1, 1.1, 0.2, 1.1, 0])
    assert ovp_trip.rises(clean) == 1
    assert ovp_trip.rises(chatter) == 3


def test_rises_is_zero_without_a_trip(tmp_path):
    assert ovp_trip.rises(write_levels(tmp_path / "low.txt", [0, 0.2, 0.4, 0.1])) == 0
    # a falling edge alone is not a rise
    assert ovp_trip.rises(write_levels(tmp_path / "fall.txt", [1.1, 1.1, 0])) == 0


def test_rises_refuses_an_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(SystemExit):
        ovp_trip.rises(empty)


def test_measures_reads_the_log():
    log = "\n".join([
        "vfb_rise            =  9.210000e-01",
        "vfb_fall            =  9.190000e-01",
        "idle                =  -4.700000e-06 from=  1.5e-06 to=  2.0e-06",
        "held                =  -2.900000e-05 from=  2.1e-05 to=  2.2e-05",
    ])
    found = ovp_trip.measures(log)
    assert found["vfb_rise"] == pytest.approx(0.921)
    assert found["vfb_fall"] == pytest.approx(0.919)
    assert found["idle"] == pytest.approx(-4.7e-6)


def test_measures_refuses_a_failed_measure():
    log = "\n".join([
        " meas tran vfb_rise find v(vfb) at=rise_at failed!",
        "vfb_fall            =  9.190000e-01",
        "idle                =  -4.700000e-06",
        "held                =  -2.900000e-05",
    ])
    with pytest.raises(SystemExit):
        ovp_trip.measures(log)
