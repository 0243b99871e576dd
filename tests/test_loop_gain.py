import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_gain  # noqa: E402


def rawfile(path, names, points):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


NAMES = [("time", "time"), ("v(vout)", "voltage"), ("xloop.a1", "voltage"), ("i(vvin)", "current"),
         ("xloop.xm1.n#i1", "voltage")]


def test_last_point_is_taken(tmp_path):
    path = rawfile(tmp_path / "a.raw", NAMES, [[0, 0.0, 0.0, 0.0, 0.0], [1e-6, 1.2, 0.65, -1e-3, 0.3]])
    assert loop_gain.last_voltages(path) == {"vout": pytest.approx(1.2), "xloop.a1": pytest.approx(0.65)}


def test_first_point_is_not_taken(tmp_path):
    path = rawfile(tmp_path / "a.raw", NAMES, [[0, 1.2, 0.65, 0.0, 0.0], [1e-6, 0.6, 0.3, 0.0, 0.0]])
    assert loop_gain.last_voltages(path)["vout"] == pytest.approx(0.6)


def test_nodesets_name_every_node(tmp_path):
    text = loop_gain.nodesets({"vout": 1.2, "xloop.a1": 0.65})
    assert text.split("\n") == [".nodeset v(vout)=1.2", ".nodeset v(xloop.a1)=0.65"]


def test_cut_file_fails(tmp_path):
    path = rawfile(tmp_path / "a.raw", NAMES, [[0, 0.0, 0.0, 0.0, 0.0], [1e-6, 1.2, 0.65, -1e-3, 0.3]])
    path.write_text(path.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError):
        loop_gain.last_voltages(path)


def test_binary_or_empty_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: test\nNo. Variables: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(vout)\tvoltage\nBinary:\n")
    with pytest.raises(ValueError):
        loop_gain.last_voltages(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_gain.last_voltages(tmp_path / "absent.raw")
