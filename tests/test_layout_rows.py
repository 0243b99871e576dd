import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "ldo_loop.py"
spec = importlib.util.spec_from_file_location("ldo_loop_layout", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

DRAINS = {"p": "vout", "d": "g"}


def finger_positions(rows):
    """finger index along each row, with a break counted as one finger pitch"""
    found = {"p": [], "d": []}
    for row_index, row in enumerate(rows):
        position = 0
        for finger in row:
            if finger in found:
                found[finger].append((position, row_index))
            position += 1
    return found


def test_spread_is_even_and_symmetric():
    assert layout.spread(4, 19) == {2, 7, 11, 16}
    assert layout.spread(3, 18) == {3, 8, 14}
    assert layout.spread(1, 5) == {2}


def test_pass_rows_hold_every_finger_once():
    rows = layout.interdigitated_rows(60, 15, 2)
    text = "".join(rows)
    assert text.count("p") == 60
    assert text.count("d") == 15
    assert all(row.startswith("x") and row.endswith("x") for row in rows)


def test_pass_rows_give_legal_strips():
    for main, minor in ((60, 15), (60, 16), (40, 10), (8, 3)):
        for row in layout.interdigitated_rows(main, minor, 2):
            for segment in row.split("|"):
                nets = layout.strip_nets(segment, "vin", DRAINS)
                assert len(nets) == len(segment) + 1
                assert nets[0] == "vin"


def test_mirror_fingers_sit_among_the_main_ones():
    rows = layout.interdigitated_rows(60, 15, 2)
    positions = finger_positions(rows)
    main_x = sum(x for x, _ in positions["p"]) / len(positions["p"])
    minor_x = sum(x for x, _ in positions["d"]) / len(positions["d"])
    assert abs(main_x - minor_x) < 1.0
    for row in rows:
        assert "dddd" not in row


def test_odd_main_count_is_refused():
    with pytest.raises(ValueError):
        layout.interdigitated_rows(59, 15, 2)


def test_dummy_beside_a_drain_is_refused():
    with pytest.raises(ValueError):
        layout.strip_nets("xpx", "vin", DRAINS)
    with pytest.raises(ValueError):
        layout.strip_nets("pd", "vin", DRAINS)
