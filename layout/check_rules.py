import math
import sys
from pathlib import Path

import klayout.db as db

# drawing layers of the kit's map
LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# (space, width, run) in um: the space applies beside a line wider than width over a run longer than run
WIDE_RULES = {
    "metal1": [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)],
    "metal2": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "metal3": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "metal4": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "metal5": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "topmetal2": [(5.0, 5.0, 50.0)],
}

DISK_SIDES = 128


class RuleError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"cell {cell_name} is not in {path}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    judged = ["activ"] + list(WIDE_RULES)
    if all(regions[name].is_empty() for name in judged):
        raise RuleError(f"cell {cell_name} has no Activ and no Metal1 to Metal5 or TopMetal2 to judge")
    return regions, layout.dbu


def disk(radius):
    # the polygon lies inside the circle, so a distance is over-estimated by at most 0.03%
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ])


def beyond(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius)).merged()


def latchup(regions, dbu):
    # N+ and contacted ties in the substrate
    activ, nwell = regions["activ"], regions["nwell"]
    nplus = activ - regions["psd"] - regions["nsd_block"] - nwell
    pplus = (activ & regions["psd"]) - nwell
    ties = pplus.interacting(pplus & regions["cont"])

    if nplus.is_empty():
        return ties.count(), 0, 0.0
    # N+ with no tie anywhere has no finite distance, and prints as inf
    if ties.is_empty():
        return 0, nplus.count(), math.inf

    violations = beyond(nplus, ties, round(TIE_REACH_UM / dbu)).count()

    # bisect for the smallest reach that covers every part of N+
    box = nplus.bbox() + ties.bbox()
    near, far = 0, 2 * math.ceil(math.hypot(box.width(), box.height()))
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(nplus, ties, middle).is_empty():
            far = middle
        else:
            near = middle
    return ties.count(), violations, far * dbu


def wide_spacing(metal, rules, dbu):
    markers = db.Region()
    for space, width, run in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # shielding is off because each wide line's own edges would hide a facing wide line; a line seen
        # through a nearer neighbour only adds a marker that merges with the neighbour's own
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        markers += pairs.polygons()
    return markers.merged().count()


def main(argv):
    if len(argv) != 3:
        raise RuleError("usage: check_rules.py GDS CELL")
    regions, dbu = load(argv[1], argv[2])

    # latch-up
    ties, violations, worst = latchup(regions, dbu)
    print(f"lu_b_ties = {ties}")
    print(f"lu_b_violations = {violations}")
    print(f"lu_b_worst_um = {worst:.3f}")

    # wide-metal spacing
    total = 0
    for name, rules in WIDE_RULES.items():
        count = wide_spacing(regions[name], rules, dbu)
        total += count
        print(f"wide_space_{name} = {count}")
    print(f"wide_space_violations = {total}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuleError as error:
        sys.exit(f"check_rules: {error}")
