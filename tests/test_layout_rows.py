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


CELLS = Path(__file__).resolve().parents[1] / "cells"
BIAS_SPICE = CELLS / "ldo_bias.spice"


def spice_value(text):
    scale = {"u": 1.0, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def netlist(path):
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        params = dict(field.split("=") for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        devices[fields[0]] = (nodes[:-1], nodes[-1], {key: spice_value(value) for key, value in params.items()})
    return devices


def bias_netlist():
    return netlist(BIAS_SPICE)


def test_bias_rows_hold_every_transistor_once():
    placed = [name for pair in layout.BIAS_PAIRS for column in pair for name in column
              if name and not name.startswith("dummy")]
    transistors = [name for name, (_, model, _) in bias_netlist().items() if "mos" in model]
    assert sorted(placed) == sorted(transistors)


def test_bias_devices_agree_with_the_netlist():
    for name, (nodes, model, params) in bias_netlist().items():
        if "mos" not in model:
            continue
        kind, drain, gate, source, size = layout.BIAS_DEVICES[name]
        assert model == ("sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos")
        assert nodes == [drain, gate, source, "vdd" if kind == "p" else "vss"], name
        assert abs(size["w"] - params["w"]) < 1e-9 and abs(size["l"] - params["l"]) < 1e-9, name


def test_bias_passives_agree_with_the_netlist():
    netlist = bias_netlist()
    assert netlist["xrs"][2] == {"w": layout.CORE_RESISTOR_WIDTH, "l": layout.CORE_RESISTOR_LENGTH}
    for name in ("xr2", "xr3"):
        assert netlist[name][2]["w"] == layout.REFERENCE_WIDTH
    assert netlist["xr2"][2]["l"] + netlist["xr3"][2]["l"] == layout.REFERENCE_LENGTH
    assert netlist["xcd"][2] == {"w": layout.DELAY_SIDE, "l": layout.DELAY_SIDE}
    assert netlist["xch"][2] == {"w": layout.HANDOVER_SIDE, "l": layout.HANDOVER_SIDE}


def test_bias_dummies_are_shorted_to_their_supply():
    for name, supply in (("dummy_n", "vss"), ("dummy_p", "vdd")):
        kind, drain, gate, source, _ = layout.BIAS_DEVICES[name]
        assert {drain, gate, source} == {supply}


def test_bias_mirror_groups_share_a_centroid():
    core = layout.BIAS_PAIRS[0]
    position = {name: index for index, column in enumerate(core) for name in column if name}
    centres = [sum(position[name] for name in group) / len(group) for group in layout.BIAS_MATCHED]
    assert max(centres) - min(centres) < 1e-9
    for group in layout.BIAS_MATCHED:
        widths = {layout.BIAS_DEVICES[name][4]["w"] for name in group}
        assert len(widths) == 1


FINGERED = [
    ("ldo_ota", "xms", layout.OTA_SINK, sum(layout.OTA_SINK_ROWS)),
    ("ldo_ota", "xmsd", layout.OTA_SOURCE, layout.OTA_SOURCE_FINGERS[0]),
    ("ldo_ota", "xmsr", layout.OTA_SOURCE, layout.OTA_SOURCE_FINGERS[1]),
    ("ldo_aux", "xmst", layout.AUX_STEERING_TAIL, layout.AUX_STEERING_TAIL_FINGERS),
    ("ldo_aux", "xmcb", layout.AUX_GATE_CAP, 1),
]


@pytest.mark.parametrize("cell, name, finger, count", FINGERED)
def test_fingered_devices_agree_with_the_netlist(cell, name, finger, count):
    _, _, params = netlist(CELLS / f"{cell}.spice")[name]
    width, length = finger
    assert params["ng"] == count
    assert width * count == pytest.approx(params["w"])
    assert length == pytest.approx(params["l"])

