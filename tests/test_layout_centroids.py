import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "ldo_loop.py"
spec = importlib.util.spec_from_file_location("ldo_loop_centroids", SCRIPT)
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

CELLS = Path(__file__).resolve().parents[1] / "cells"
BULK = {"nmos": "vss", "pmos": "vdd"}

# kind, rows, finger length, and the cell and devices drawn as A and B
ROWS = {
    "ota pair": ("nmos", [layout.OTA_PAIR_ROW], layout.OTA_PAIR[1], ("ldo_ota", "xm1", "xm2")),
    "ota tails": ("nmos", [layout.OTA_TAIL_ROW], layout.OTA_TAIL[1], ("ldo_ota", "xmt1", "xmt2")),
    "ota mirror": ("pmos", [layout.OTA_MIRROR_ROW], layout.OTA_MIRROR[1], ("ldo_ota", "xm3", "xm4")),
    "ota cascodes": ("pmos", [layout.OTA_CASCODE_ROW], layout.OTA_CASCODE[1], ("ldo_ota", "xm3c", "xm4c")),
    "aux pair": ("nmos", [layout.AUX_PAIR_ROW], layout.AUX_PAIR[1], ("ldo_aux", "xm1", "xm2")),
    "aux mirror": ("pmos", list(layout.AUX_MIRROR_ROWS), layout.AUX_MIRROR[1], ("ldo_aux", "xm3", "xm4")),
    "aux steering pair": ("nmos", [layout.AUX_STEERING_ROW], layout.AUX_STEERING[1], ("ldo_aux", "xmo", "xmr")),
    "aux output": ("pmos", [layout.AUX_OUTPUT_ROW], layout.AUX_OUTPUT[1], ("ldo_aux", "xmpa", "xmpb")),
}


def finger_counts(cell):
    """ng of every device in a cell's netlist"""
    counts = {}
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x"):
            params = dict(field.split("=") for field in fields if "=" in field)
            counts[fields[0]] = int(params.get("ng", 1))
    return counts


def gate_centres(segments, length):
    """gate positions along a row, from the PCell's contacted pitch and the gap between diffusions"""
    centres = []
    start = 0.0
    for segment in segments:
        letters = segment.split()[1::2]
        for index, letter in enumerate(letters):
            centres.append((letter, start + 0.34 + length / 2 + index * (length + 0.38)))
        start += layout.row_width([segment], length) + layout.ROW_GAP
    return centres


@pytest.mark.parametrize("name", ROWS)
def test_rows_are_common_centroid(name):
    _, rows, length, (cell, device_a, device_b) = ROWS[name]
    sums = {}
    for height, segments in enumerate(rows):
        for letter, x in gate_centres(segments, length):
            if letter == "x":
                continue
            count, total = sums.get(letter, (0, 0j))
            sums[letter] = (count + 1, total + complex(x, height))
    (count_a, total_a), (count_b, total_b) = sums["A"], sums["B"]
    # the drawn fingers may split the netlist's, but keep its ratio
    counts = finger_counts(cell)
    assert count_a * counts[device_b] == count_b * counts[device_a]
    assert abs(total_a / count_a - total_b / count_b) < 1e-9


@pytest.mark.parametrize("name", ROWS)
def test_dummies_sit_between_bulk_strips(name):
    kind, rows, _, _ = ROWS[name]
    for segments in rows:
        for segment in segments:
            tokens = segment.split()
            for index in range(1, len(tokens), 2):
                if tokens[index] == "x":
                    assert tokens[index - 1] == tokens[index + 1] == BULK[kind]


def test_row_width_follows_the_pcell_pitch():
    assert layout.row_width(["vss T tail"], 20.0) == pytest.approx(20.68)
    assert layout.row_width(["vss N psrc N vss"], 2.0) == pytest.approx(5.06)
    assert layout.row_width(layout.OTA_PAIR_ROW, 0.13) == pytest.approx(6 * 0.81 + 5 * layout.ROW_GAP)


def test_source_row_tokens_keep_every_finger():
    fingers = layout.interdigitated_rows(6, 2, 1)[0]
    tokens = layout.finger_tokens(fingers, "vdd", {"p": "d", "d": "psrc"}, {"p": "P", "d": "R"}).split()
    letters = tokens[1::2]
    assert letters.count("P") == 6
    assert letters.count("R") == 2
    assert tokens[0] == tokens[-1] == "vdd"
