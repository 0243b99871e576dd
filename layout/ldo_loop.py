import math
import os

import pya

LIBRARY = "SG13_dev"
GRID = 0.005

LAYER = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "thickox": (44, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

# cut size, space, space inside an array of more than three by three, enclosure below and above
CUT_RULE = {
    "cont": (0.16, 0.18, 0.20, 0.07, 0.05),
    "via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.42, 0.10, 0.42),
}

# wide lines keep this from everything on their layer
WIDE_SPACE = 0.6
# thick-oxide wells of different nets
WELL_SPACE = 1.8
# nwell and thick oxide beyond a tie or a thick-oxide device
WELL_MARGIN = 0.62
TOPMETAL_WIDTH = 2.0


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(snap(value) * 1000))


def microns(value):
    return f"{snap(value):.3f}u"


class Box:
    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def x(self):
        return (self.left + self.right) / 2

    @property
    def y(self):
        return (self.bottom + self.top) / 2


def around(x, y, width, height):
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Device:
    def __init__(self, cell, trans, instance):
        self.cell = cell
        self.trans = trans
        self.instance = instance

    def move(self, dx, dy):
        step = pya.DCplxTrans(1, 0, False, snap(dx), snap(dy))
        self.instance.transform(step)
        self.trans = step * self.trans

    def shapes(self, layer):
        index = self.cell.layout().find_layer(*LAYER[layer])
        if index is None:
            return []
        # some PCells draw a shape twice
        found = set()
        for shape in self.cell.shapes(index).each():
            box = shape.dbbox().transformed(self.trans)
            found.add((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)))
        return [Box(*corners) for corners in sorted(found)]

    def outline(self, layer):
        boxes = self.shapes(layer)
        merged = boxes[0]
        for box in boxes[1:]:
            merged = merged.joined(box)
        return merged

    @property
    def bounds(self):
        box = self.cell.dbbox().transformed(self.trans)
        return Box(box.left, box.bottom, box.right, box.top)

    @property
    def activ(self):
        return self.outline("activ")

    @property
    def strips(self):
        activ = self.activ
        return [box for box in self.shapes("metal1") if box.bottom <= activ.y <= box.top]

    @property
    def gates(self):
        return self.shapes("poly")


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.ports = {}
        self.columns = {}

    def rect(self, layer, box, datatype=None):
        number, kind = LAYER[layer]
        index = self.layout.layer(number, kind if datatype is None else datatype)
        self.cell.shapes(index).insert(pya.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)))

    def device(self, kind, x, y, rotation=0, mirror=False, **params):
        values = {name: microns(value) if isinstance(value, float) else str(value)
                  for name, value in params.items()}
        pcell = self.layout.create_cell(kind, LIBRARY, values)
        if pcell is None:
            raise RuntimeError(f"library {LIBRARY} has no {kind}: run KLayout with KLAYOUT_PATH set to the kit")
        trans = pya.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        instance = self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return Device(pcell, trans, instance)

    def place(self, drawing, x, y, mirror=False):
        trans = pya.DCplxTrans(1, 0, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(drawing.cell.cell_index(), trans))

    def wire(self, layer, points, width):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(layer, Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))

    def cuts(self, cut, box, enclosure_x, enclosure_y=None):
        enclosure_y = enclosure_x if enclosure_y is None else enclosure_y
        size, space, array_space, _, _ = CUT_RULE[cut]

        def fit(length, enclosure, gap):
            return int((length - 2 * enclosure + gap) / (size + gap) + 1e-6)

        columns, rows = fit(box.width, enclosure_x, space), fit(box.height, enclosure_y, space)
        if columns > 3 and rows > 3:
            space = array_space
            columns, rows = fit(box.width, enclosure_x, space), fit(box.height, enclosure_y, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"{self.name}: no room for {cut} in {box.width:.3f} x {box.height:.3f} um")
        pitch = size + space
        left = snap(box.x - (columns * pitch - space) / 2)
        bottom = snap(box.y - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(cut, Box(x, y, x + size, y + size))

    def vias(self, bottom, top, box):
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last):
            cut = CUTS[level]
            self.rect(METALS[level], box)
            self.rect(METALS[level + 1], box)
            self.cuts(cut, box, max(CUT_RULE[cut][3:]))

    def tap(self, kind, box):
        self.rect("activ", box)
        self.rect("metal1", box)
        self.cuts("cont", box, 0.07)
        if kind == "p":
            self.rect("psd", box.grown(0.03))

    def tie_row(self, box):
        if box.width >= box.height:
            return self.device("ptap1", box.left, box.bottom, w=float(box.width), l=float(box.height))
        return self.device("ptap1", box.right, box.bottom, rotation=90, w=float(box.height), l=float(box.width))

    def guard_ring(self, kind, inner, width):
        # the side contacts stop short of the corners, which the top and bottom rows own
        sides = [Box(inner.left - width, inner.bottom - width, inner.right + width, inner.bottom),
                 Box(inner.left - width, inner.top, inner.right + width, inner.top + width),
                 Box(inner.left - width, inner.bottom, inner.left, inner.top),
                 Box(inner.right, inner.bottom, inner.right + width, inner.top)]
        for index, side in enumerate(sides):
            self.rect("activ", side)
            self.rect("metal1", side)
            inset = 0.0 if index < 2 else 0.12
            self.cuts("cont", Box(side.left, side.bottom + inset, side.right, side.top - inset), 0.07)
        if kind == "p":
            outer, hole = inner.grown(width + 0.03), inner.grown(-0.03)
            for side in [Box(outer.left, outer.bottom, outer.right, hole.bottom),
                         Box(outer.left, hole.top, outer.right, outer.top),
                         Box(outer.left, hole.bottom, hole.left, hole.top),
                         Box(hole.right, hole.bottom, outer.right, hole.top)]:
                self.rect("psd", side)
        return inner.grown(width)

    def gate_strap(self, device, below=True):
        """poly bar across every finger on one side, contacted and strapped in metal1"""
        activ, gates = device.activ, device.gates
        sign = -1 if below else 1
        edge = activ.bottom if below else activ.top
        near, far = edge + sign * 0.18, edge + sign * 0.64
        left = min(gates[0].left, gates[0].x - 0.15)
        right = max(gates[-1].right, gates[-1].x + 0.15)
        self.rect("poly", Box(left, min(near, far), right, max(near, far)))
        middle = edge + sign * 0.41
        for gate in gates:
            self.rect("cont", around(gate.x, middle, 0.16, 0.16))
        strap = Box(gates[0].x - 0.13, min(edge + sign * 0.28, far), gates[-1].x + 0.13, max(edge + sign * 0.28, far))
        self.rect("metal1", strap)
        return strap

    def strip_vias(self, strips, bottom, top, layer="metal2"):
        """via columns on source or drain strips, joined by a strap on the layer above"""
        for strip in strips:
            band = Box(strip.x - 0.105, bottom, strip.x + 0.105, top)
            self.rect("metal1", band)
            self.cuts("via1", band, 0.01, 0.05)
        strap = Box(strips[0].x - 0.25, bottom, strips[-1].x + 0.25, top)
        self.rect("metal2", strap)
        if layer != "metal2":
            self.vias("metal2", layer, strap)
        return strap

    def diode(self, device, strip):
        """gate to drain over the top end of a single finger"""
        activ, gate = device.activ, device.gates[0]
        self.rect("poly", Box(gate.left, activ.top, gate.right, activ.top + 0.48))
        self.rect("poly", Box(min(gate.left, gate.x - 0.15), activ.top + 0.18, max(gate.right, gate.x + 0.15),
                              activ.top + 0.48))
        self.rect("cont", around(gate.x, activ.top + 0.33, 0.16, 0.16))
        bar = Box(min(gate.x - 0.13, strip.left), activ.top + 0.2, max(gate.x + 0.13, strip.right), activ.top + 0.56)
        self.rect("metal1", bar)
        self.rect("metal1", Box(strip.left, activ.top - 0.1, strip.right, bar.top))
        return bar

    def port(self, layer, name, box):
        number, _ = LAYER[layer]
        self.ports[name] = (layer, box)
        self.rect(layer, box)
        self.rect(layer, box, datatype=2)
        self.cell.shapes(self.layout.layer(number, 2)).insert(pya.Text(name, pya.Trans(nm(box.x), nm(box.y))))

    def outline(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)


def spread(count, among):
    """slots that hold the minority units, evenly spaced and rounded towards the middle"""
    middle = (among - 1) / 2
    slots = set()
    for index in range(count):
        place = (index + 0.5) * among / count - 0.5
        slots.add(math.floor(place) if place >= middle else math.ceil(place))
    return slots


def interdigitated_rows(main, minor, rows):
    """fingers of two devices that share source and well, row by row

    'p' is a main finger, 'd' a minor one, 'x' a dummy tied to the source and '|' a break
    in the diffusion. Fingers pair up on shared drains, so an odd minor finger ends a
    diffusion with its drain in the middle of the first row.
    """
    main_pairs, main_odd = divmod(main, 2)
    minor_pairs, minor_odd = divmod(minor, 2)
    if main_odd:
        raise ValueError("the main device needs an even finger count")
    layout = []
    for row in range(rows):
        mains = main_pairs // rows + (1 if row < main_pairs % rows else 0)
        minors = minor_pairs // rows + (1 if row >= rows - minor_pairs % rows else 0)
        slots = mains + minors
        places = spread(minors, slots) if minors else set()
        units = ["dd" if slot in places else "pp" for slot in range(slots)]
        half = len(units) // 2
        if row == 0 and minor_odd:
            layout.append("x" + "".join(units[:half]) + "d|x" + "".join(units[half:]) + "x")
        else:
            layout.append("x" + "".join(units) + "x")
    return layout


def strip_nets(segment, source, drains):
    nets = [source]
    for finger in segment:
        here = nets[-1]
        if finger == "x":
            if here != source:
                raise ValueError(f"dummy beside a drain in {segment}")
            nets.append(source)
        elif here == source:
            nets.append(drains[finger])
        elif here == drains[finger]:
            nets.append(source)
        else:
            raise ValueError(f"finger {finger} between {here} and another drain in {segment}")
    return nets


def resistor_chain(layout, name, width, length, segments, gap=0.6):
    """straight rppd segments in series, linked in metal1, both free ends on top

    Bent PCells are avoided: the kit's model counts each bend as 2 w / 1.85 + ps while
    the layout match counts 2 w + ps, so a bent resistor cannot satisfy both.
    """
    if segments % 2:
        raise ValueError("a chain with both ends on top needs an even segment count")
    chain = Drawing(layout, name)
    x = 0.0
    pieces = []
    for index in range(segments):
        piece = chain.device("rppd", 0.0, 0.0, w=width, l=snap(length / segments))
        piece.move(x - piece.bounds.left, -piece.bounds.bottom)
        pieces.append(sorted(piece.shapes("metal1"), key=lambda box: box.y))
        x = piece.bounds.right + gap
    for index, (left, right) in enumerate(zip(pieces, pieces[1:])):
        end = 0 if index % 2 == 0 else 1
        chain.rect("metal1", left[end].joined(right[end]))
    return chain, pieces[0][1], pieces[-1][1]


# rows of fingers for the ota and the auxiliary amplifier
ROW_GAP = 0.6            # between diffusions of one row
PAD = 0.5                # via stacks between metal1 and metal4
TRACK = 0.5              # metal3 risers and metal4 runs


class FingerRow:
    def __init__(self):
        self.strips = []
        self.fingers = []
        self.activs = []
        self.gate_straps = {}

    def nets(self, net):
        return [box for box, name in self.strips if name == net]

    def centroid(self, letter):
        gates = [box for box, name in self.fingers if name == letter]
        return len(gates), complex(sum(box.x for box in gates), len(gates) * self.activ.y)

    @property
    def activ(self):
        merged = self.activs[0]
        for box in self.activs[1:]:
            merged = merged.joined(box)
        return merged


def finger_row(block, kind, segments, finger, length, x, y, gates, gap=ROW_GAP):
    """fingers in one or more diffusions, each segment written as strip nets between finger letters

    gates maps a letter to its gate net and the side of its strap, "below" or "above". An 'x' is a
    dummy tied over its top end to the strips on both sides, which must be on the bulk net, so that
    the layout match drops it.
    """
    row = FingerRow()
    for segment in segments:
        tokens = segment.split()
        nets, letters = tokens[0::2], tokens[1::2]
        if len(nets) != len(letters) + 1:
            raise ValueError(f"segment '{segment}' must start and end on a strip")
        device = block.device(kind, x, y, w=finger * len(letters), l=length, ng=len(letters))
        strips, polys = device.strips, device.gates
        activ = device.activ
        row.activs.append(activ)
        row.strips += list(zip(strips, nets))
        row.fingers += list(zip(polys, letters))
        for index, letter in enumerate(letters):
            if letter != "x":
                continue
            if nets[index] != nets[index + 1]:
                raise ValueError(f"dummy between two nets in '{segment}'")
            gate, left, right = polys[index], strips[index], strips[index + 1]
            top = activ.top
            block.rect("poly", Box(min(gate.left, gate.x - 0.15), min(top + 0.18, gate.top),
                                   max(gate.right, gate.x + 0.15), top + 0.64))
            block.rect("cont", around(gate.x, top + 0.41, 0.16, 0.16))
            block.rect("metal1", Box(left.left, top + 0.28, right.right, top + 0.54))
            for strip in (left, right):
                block.rect("metal1", Box(strip.left, top - 0.1, strip.right, top + 0.54))

        # poly bars over live runs
        run = []
        for gate, letter in list(zip(polys, letters)) + [(None, None)]:
            if run and (letter is None or gates.get(letter) != gates[run[0][1]]):
                net, side = gates[run[0][1]]
                edge = activ.bottom if side == "below" else activ.top
                sign = -1 if side == "below" else 1
                first, last = run[0][0], run[-1][0]
                # a narrow finger's gate ends closer to its diffusion than the contacted heads
                near = first.bottom if side == "below" else first.top
                far = edge + sign * 0.64
                block.rect("poly", Box(min(first.left, first.x - 0.15), min(near, far),
                                       max(last.right, last.x + 0.15), max(near, far)))
                for poly, _ in run:
                    block.rect("cont", around(poly.x, edge + sign * 0.41, 0.16, 0.16))
                run = []
            if letter is not None and letter != "x":
                run.append((gate, letter))
        x = activ.right + gap

    # gate straps
    activ = row.activ
    for net, side in set(gates.values()):
        polys = [box for box, letter in row.fingers if gates.get(letter) == (net, side)]
        if not polys:
            continue
        if side == "below":
            strap = Box(polys[0].x - 0.13, activ.bottom - 1.0, polys[-1].x + 0.13, activ.bottom - 0.28)
        else:
            strap = Box(polys[0].x - 0.13, activ.top + 0.28, polys[-1].x + 0.13, activ.top + 1.0)
        block.rect("metal1", strap)
        row.gate_straps[net] = strap

    # one implant per row
    if kind == "pmos":
        block.rect("psd", Box(activ.left - 0.18, activ.bottom - 0.3, activ.right + 0.18, activ.top + 0.3))
    return row


def band(block, row, net, bottom, top):
    """via columns on every strip of a net, joined by metal2 at a height over the row's diffusion"""
    y = row.activ.bottom
    return block.strip_vias(row.nets(net), y + bottom, y + top)


def stack(block, x, y, bottom, top="metal3", size=PAD):
    box = around(x, y, size, size)
    block.vias(bottom, top, box)
    return box


def link(block, points, level, width=TRACK):
    """metal3 from each point to a metal4 run at height level

    A point is (x, y, layer). A point on metal4 is a cap landing, which has its own vias and
    must sit at height level.
    """
    xs, landed = [], set()
    for x, y, layer in points:
        xs.append(x)
        if layer == "metal4":
            landed.add(x)
            continue
        if layer != "metal3":
            stack(block, x, y, layer)
        block.wire("metal3", [(x, y), (x, level)], width)
    if max(xs) - min(xs) > 1e-6:
        for x in sorted(set(xs) - landed):
            stack(block, x, level, "metal3", "metal4")
        block.wire("metal4", [(min(xs), level), (max(xs), level)], width)


def report_centroids(name, rows, devices):
    """print the finger count and centroid of each device over one or more rows"""
    for letter, device in devices.items():
        count, total = 0, 0j
        for row in rows:
            fingers, position = row.centroid(letter)
            count, total = count + fingers, total + position
        centre = total / count
        print(f"{name} {device}: {count} fingers, centroid at {centre.real:.2f}, {centre.imag:.2f} um")


def place_chain(block, spec, name, x, y):
    """a resistor_chain placed with its lower left corner at x, y; gives its outline and both ends"""
    width, length, segments = spec
    chain, first, last = resistor_chain(block.layout, name, width, length, segments)
    block.place(chain, x, y)
    return shifted(chain.outline(), x, y), [shifted(first, x, y), shifted(last, x, y)]


def row_width(segments, length, gap=ROW_GAP):
    """diffusion length of a finger row, from the PCell's contacted pitch of l + 0.38 um"""
    total = 0.0
    for segment in segments:
        fingers = len(segment.split()) // 2
        total += fingers * (length + 0.38) + 0.3
    return total + gap * (len(segments) - 1)


def finger_tokens(fingers, source, drains, letters):
    """a finger string of interdigitated_rows written as strip nets between finger letters"""
    nets = strip_nets(fingers, source, drains)
    tokens = [nets[0]]
    for finger, net in zip(fingers, nets[1:]):
        tokens += [letters.get(finger, finger), net]
    return " ".join(tokens)


def riser(block, x, lower, upper):
    """metal3 at x between two pins, each given as its height and layer"""
    for y, layer in (lower, upper):
        if layer != "metal3":
            stack(block, x, y, layer)
    block.wire("metal3", [(x, lower[0]), (x, upper[0])], TRACK)


def to_rail(block, x, y, rail, layer="metal2"):
    """a metal3 drop from a pin to a supply strap"""
    stack(block, x, y, layer)
    block.wire("metal3", [(x, y), (x, rail)], TRACK)


def single_pins(block, row):
    """pins of a one-finger device: the left strip lifted over the top end, the right strip inside"""
    activ = row.activ
    (left, _), (right, _) = row.strips
    block.rect("metal1", Box(left.left, activ.top - 0.1, left.right, activ.top + 1.0))
    upper = stack(block, left.x, activ.top + 0.75, "metal1", "metal2")
    inner = block.strip_vias([right], activ.bottom + 0.05, min(activ.top - 0.05, activ.bottom + 0.45))
    return upper, inner


def strip_pad(block, strip, activ):
    """one via1 on a strip of a narrow finger, its metal1 run past the diffusion for the cut's enclosure"""
    band = Box(strip.x - 0.105, activ.bottom - 0.08, strip.x + 0.105, activ.top + 0.08)
    block.rect("metal1", band)
    block.cuts("via1", band, 0.01, 0.05)
    pad = Box(strip.x - 0.145, band.bottom, strip.x + 0.145, band.top)
    block.rect("metal2", pad)
    return pad


def pad_bar(block, pads, y, reach=None):
    """metal2 from each pad straight to a bar at height y, which runs on to reach if given"""
    for pad in pads:
        block.rect("metal2", Box(pad.left, min(pad.bottom, y - 0.15), pad.right, max(pad.top, y + 0.15)))
    xs = [pad.left for pad in pads] + [pad.right for pad in pads]
    if reach is not None:
        xs += [reach - 0.25, reach + 0.25]
    bar = Box(min(xs), y - 0.15, max(xs), y + 0.15)
    block.rect("metal2", bar)
    return bar


def side_port(block, name, left, y):
    """a metal3 port 1 um long from left, with a via up to the metal4 run that reaches it"""
    block.port("metal3", name, Box(left, y - TRACK / 2, left + 1.0, y + TRACK / 2))
    stack(block, left + 0.5, y, "metal3", "metal4")


# ldo_ota, as in cells/ldo_ota.spice (finger width and length)
OTA_PAIR = (0.25, 0.13)         # xm1, xm2, two fingers each in common centroid
OTA_TAIL = (4.0, 1.0)           # xmt1, xmt2, xmtd, four fingers each
OTA_MIRROR = (20.0, 0.2)        # xm3, xm4
OTA_CASCODE = (20.0, 0.5)       # xm3c, xm4c, eight fingers each
OTA_PAIR_ROW = ["vss x vss", "s1p A d", "a1 B s2p", "s2p B a1", "d A s1p", "vss x vss"]
# the tails' diode takes the ends of the row, two fingers on each side
OTA_TAIL_ROW = ["vss x vss D ntail D vss", "s1p A vss B s2p B vss A s1p A vss B s2p B vss A s1p",
                "vss D ntail D vss x vss"]
OTA_MIRROR_ROW = ["vdd x vdd A d3 A vdd B a4 B vdd B a4 B vdd A d3 A vdd x vdd"]
OTA_CASCODE_ROW = ["vdd x vdd", "d3 A d A d3 A d A d3", "a4 B a1 B a4 B a1 B a4", "a4 B a1 B a4 B a1 B a4",
                   "d3 A d A d3 A d A d3", "vdd x vdd"]
OTA_TAIL_FEED = (4.0, 2.0)      # xmtp, two fingers
OTA_SOURCE = (3.0, 0.5)         # xmsd, xmsr
OTA_SOURCE_FINGERS = (6, 2)
OTA_SOURCE_BIAS = (2.0, 2.0)    # xmsn, two fingers
OTA_SINK = (2.0, 2.0)           # xms
OTA_SINK_ROWS = (8, 9)          # fingers of xms in the lower and upper rows
OTA_SINK_CASCODE = (11.0, 0.5)  # xmsc, three fingers
OTA_VCN_FEED = (4.0, 2.0)       # xmnp
OTA_VCN_DIODE = (2.4, 0.5)      # xmnr
OTA_VCP_DIODE = (10.0, 0.5)     # xmpr
OTA_VCP_FEED = (2.0, 2.0)       # xmpn
OTA_HOLD_P = (1.0, 0.13)        # xmhi
OTA_HOLD_N = (0.5, 0.13)        # xmhn
OTA_HOLD = (1.0, 0.13)          # xmhd
OTA_XRD = (0.5, 300.0, 16)      # width, length and segments
OTA_XRN = (0.5, 86.0, 4)
OTA_XRP = (0.5, 84.0, 4)
OTA_CAP_SIDE = 7.0              # xcn, xcp
OTA_WIDTH = 73.28


def diode_tie(block, row, net, strips):
    """drain strips run down into the gate strap of their own row"""
    strap = row.gate_straps[net]
    for strip in strips:
        block.rect("metal1", Box(strip.left, strap.bottom, strip.right, row.activ.bottom + 0.1))
    block.rect("metal1", strap.joined(Box(strips[0].left, strap.bottom, strips[-1].right, strap.top)))


def supply_frame(block, right, top, middle_left, middle_y, well_left, well_bottom, well_tie_gap):
    """vss and vdd straps in metal3, a substrate tie row at the bottom and one across the middle, and an
    n-well over the upper half with a tie row at each end"""
    block.rect("metal3", Box(0.0, 0.0, right, 2.0))
    tie = Box(0.5, 0.6, right - 0.5, 1.38)
    block.tie_row(tie)
    block.vias("metal1", "metal3", tie)
    middle_tie = block.tie_row(Box(middle_left, middle_y, right - 0.5, middle_y + 0.78)).activ
    block.rect("nwell", Box(well_left, well_bottom, right, top))
    lower_well_tie = Box(well_left + 1.0, well_bottom + well_tie_gap, right - 1.0, well_bottom + well_tie_gap + 1.0)
    block.tap("n", lower_well_tie)
    well_tie = Box(well_left + 1.0, top - 1.5, right - 1.0, top - 0.5)
    block.tap("n", well_tie)
    block.rect("metal3", Box(0.0, top - 2.0, right, top))
    block.vias("metal1", "metal3", well_tie)
    return tie, middle_tie, lower_well_tie, well_tie


def draw_ota(layout):
    block = Drawing(layout, "ldo_ota")
    below, above = "below", "above"

    # lower band
    tier1, tier2, upper = 4.2, 18.0, 35.0
    x = 27.0
    vcp_feed = finger_row(block, "nmos", ["vss P vcp"], *OTA_VCP_FEED, x, tier1, {"P": ("nbias", below)})
    x = vcp_feed.activ.right + 1.4
    vcn_diode = finger_row(block, "nmos", ["rn R vcn"], *OTA_VCN_DIODE, x, tier1, {"R": ("vcn", below)})
    x = vcn_diode.activ.right + 1.4
    source_bias = finger_row(block, "nmos", ["vss N psrc N vss"], *OTA_SOURCE_BIAS, x, tier1,
                             {"N": ("nbias", below)})

    # a1 sink in two rows at the right edge, under its cascode and as near the buffer's sink as the tails allow
    right = OTA_WIDTH
    # the straps on the outer strips reach 0.1 um past the diffusion
    edge = right - 0.1
    sinks = []
    for fingers, y in zip(OTA_SINK_ROWS, (tier1 + 5.4, tier1 + 8.8)):
        nets = " S ".join("vss" if index % 2 == 0 else "s1" for index in range(fingers + 1))
        x = edge - row_width([nets], OTA_SINK[1])
        sinks.append(finger_row(block, "nmos", [nets], *OTA_SINK, x, y, {"S": ("nbias", below)}))

    cascode_segment = ["s1 C a1 C s1 C a1"]
    cascode_x = edge - row_width(cascode_segment, OTA_SINK_CASCODE[1])
    sink_cascode = finger_row(block, "nmos", cascode_segment, *OTA_SINK_CASCODE, cascode_x, tier1 + 12.8,
                              {"C": ("vcn", below)})
    tail_x = cascode_x - 3.2 - row_width(OTA_TAIL_ROW, OTA_TAIL[1])
    tails = finger_row(block, "nmos", OTA_TAIL_ROW, *OTA_TAIL, tail_x, tier2,
                       {"A": ("ntail", below), "B": ("ntail", below), "D": ("ntail", below)})
    pair_y = tier2 + 7.0
    pair_x = tails.activ.x - 3.6
    pair = finger_row(block, "nmos", OTA_PAIR_ROW, *OTA_PAIR, pair_x, pair_y,
                      {"A": ("vref", below), "B": ("vfb", above)})
    hold = finger_row(block, "nmos", ["a1 D vss"], *OTA_HOLD, pair_x - 1.6 - 0.81, pair_y + 1.65 - OTA_HOLD[0],
                      {"D": ("enb", below)})
    hold_n = finger_row(block, "nmos", ["vss H enb"], *OTA_HOLD_N, tail_x - 3.0, tier2, {"H": ("en_int", below)})

    # upper band in one well
    fingers = interdigitated_rows(*OTA_SOURCE_FINGERS, 1)[0]
    source_segment = finger_tokens(fingers, "vdd", {"p": "d", "d": "psrc"}, {"p": "P", "d": "R"})
    cascode_left = right - 0.8 - row_width(OTA_CASCODE_ROW, OTA_CASCODE[1])
    source_left = cascode_left - 1.5 - row_width([source_segment], OTA_SOURCE[1])
    mirror_left = source_left - 1.5 - row_width(OTA_MIRROR_ROW, OTA_MIRROR[1])
    mirror = finger_row(block, "pmos", OTA_MIRROR_ROW, *OTA_MIRROR, mirror_left, upper,
                        {"A": ("d", below), "B": ("d", below)})
    cascodes = finger_row(block, "pmos", OTA_CASCODE_ROW, *OTA_CASCODE, cascode_left, upper,
                          {"A": ("vcp", below), "B": ("vcp", below)})
    source = finger_row(block, "pmos", [source_segment], *OTA_SOURCE, source_left, upper,
                        {"P": ("psrc", below), "R": ("psrc", below)})
    # the wide gap keeps the vcn riser of xmnp clear of the rn riser under it
    x = mirror_left - 6.68 - (OTA_VCN_FEED[1] + 0.68)
    vcn_feed = finger_row(block, "pmos", ["vdd N vcn"], *OTA_VCN_FEED, x, upper, {"N": ("pbias", below)})
    tail_feed = finger_row(block, "pmos", ["vdd P ntail P vdd"], *OTA_TAIL_FEED, source_left + 3.4, upper + 4.6,
                           {"P": ("pbias", below)})
    x -= 2.0 + OTA_VCP_DIODE[1] + 0.68
    vcp_diode = finger_row(block, "pmos", ["rp P vcp"], *OTA_VCP_DIODE, x, upper, {"P": ("vcp", below)})
    x -= 2.0 + OTA_HOLD_P[1] + 0.68
    hold_p = finger_row(block, "pmos", ["vdd H enb"], *OTA_HOLD_P, x, upper, {"H": ("en_int", below)})
    block.rect("psd", Box(mirror.activ.left - 0.18, upper - 0.3, cascodes.activ.right + 0.18, upper + 20.3))
    report_centroids("ldo_ota", [pair], {"A": "xm1", "B": "xm2"})
    report_centroids("ldo_ota", [tails], {"A": "xmt1", "B": "xmt2", "D": "xmtd"})
    report_centroids("ldo_ota", [mirror], {"A": "xm3", "B": "xm4"})
    report_centroids("ldo_ota", [cascodes], {"A": "xm3c", "B": "xm4c"})
    report_centroids("ldo_ota", [source], {"P": "xmsd", "R": "xmsr"})

    # local diodes
    diode_tie(block, vcn_diode, "vcn", vcn_diode.nets("vcn"))
    diode_tie(block, vcp_diode, "vcp", vcp_diode.nets("vcp"))
    diode_tie(block, source, "psrc", source.nets("psrc"))
    diode_tie(block, tails, "ntail", tails.nets("ntail"))

    # resistors
    xrd_box, xrd = place_chain(block, OTA_XRD, "ldo_ota_xrd", 2.0, 3.0)
    xrn_box, xrn = place_chain(block, OTA_XRN, "ldo_ota_xrn", 2.0, upper - 2.6)
    xrp_box, xrp = place_chain(block, OTA_XRP, "ldo_ota_xrp", xrn_box.right + 1.0, upper - 2.6)
    well_left = hold_p.activ.left - 1.5

    # supply straps and ties
    top = upper + 23.2
    vss_rail, vdd_rail = 1.0, top - 1.0
    tie, middle_tie, lower_well_tie, well_tie = supply_frame(block, right, top, xrd_box.right + 1.0, 29.5,
                                                             well_left, 31.6, 0.6)

    # caps over the degeneration resistor
    cap_n = block.device("cmim", xrd_box.left + 1.0, 6.6, w=OTA_CAP_SIDE, l=OTA_CAP_SIDE)
    cap_p = block.device("cmim", xrd_box.left + 12.8, 6.6, w=OTA_CAP_SIDE, l=OTA_CAP_SIDE)
    vcn_landing = topmetal_tab(block, cap_n, "right", to="metal3")
    vcp_landing = topmetal_tab(block, cap_p, "right", to="metal3")
    vss_landing = bottom_tab(block, cap_n, cap_n.outline("metal5").bottom + 1.0, to="metal3")
    vdd_landing = bottom_tab(block, cap_p, cap_p.outline("metal5").bottom + 1.0, to="metal3")
    block.wire("metal3", [(vss_landing.x, vss_landing.y), (vss_landing.x, vss_rail)], 1.0)

    # bands over the rows
    sink_vss = [band(block, row, "vss", 0.2, 0.6) for row in sinks]
    sink_s1 = [band(block, row, "s1", 1.4, 1.8) for row in sinks]
    cascode_s1 = band(block, sink_cascode, "s1", 0.5, 1.1)
    cascode_a1 = band(block, sink_cascode, "a1", 6.0, 6.4)
    tail_s1p = band(block, tails, "s1p", 0.2, 0.6)
    tail_vss = band(block, tails, "vss", 1.2, 1.6)
    tail_s2p = band(block, tails, "s2p", 2.2, 2.6)
    tail_ntail = band(block, tails, "ntail", 3.2, 3.6)

    # the pair's strips are too short for bands: each gets one via, and the nets part above and below
    pads = {net: [strip_pad(block, strip, pair.activ) for strip in pair.nets(net)] for net in ("s1p", "d", "a1", "s2p")}
    pair_s1p = pad_bar(block, pads["s1p"], pair_y - 2.0)
    pair_d = pad_bar(block, pads["d"], pair_y - 1.3)
    pair_s2p = pad_bar(block, pads["s2p"], pair_y + 1.6)
    pair_a1 = pad_bar(block, pads["a1"], pair_y + 2.4)
    pair_dummies = [block.strip_vias(pair.nets("vss")[:2], pair_y - 0.08, pair_y + 0.38),
                    block.strip_vias(pair.nets("vss")[-2:], pair_y - 0.08, pair_y + 0.38)]
    bias_vss = band(block, source_bias, "vss", 0.2, 0.6)
    bias_psrc = band(block, source_bias, "psrc", 1.2, 1.6)
    feed_vss = band(block, vcp_feed, "vss", 0.2, 0.6)
    feed_vcp = band(block, vcp_feed, "vcp", 1.2, 1.6)
    vcn_rn = band(block, vcn_diode, "rn", 0.2, 0.6)
    vcn_drain = band(block, vcn_diode, "vcn", 1.4, 1.8)
    hold_n_vss, hold_n_enb = single_pins(block, hold_n)
    hold_a1, hold_vss = single_pins(block, hold)

    d_line = band(block, cascodes, "d", 1.0, 1.4)
    cascode_a1_band = band(block, cascodes, "a1", 2.2, 2.6)
    block.strip_vias(mirror.nets("d3") + cascodes.nets("d3"), upper + 10.0, upper + 10.6)
    block.strip_vias(mirror.nets("a4") + cascodes.nets("a4"), upper + 11.2, upper + 11.8)
    mirror_vdd = block.strip_vias(mirror.nets("vdd"), upper + 17.0, upper + 17.6)
    dummy_vdd = [block.strip_vias(cascodes.nets("vdd")[:2], upper + 17.0, upper + 17.6),
                 block.strip_vias(cascodes.nets("vdd")[-2:], upper + 17.0, upper + 17.6)]
    band(block, source, "d", 1.0, 1.4)
    source_psrc = band(block, source, "psrc", 0.2, 0.6)
    source_vdd = band(block, source, "vdd", 2.2, 2.6)
    vcp_rp, vcp_drain = single_pins(block, vcp_diode)
    vcn_vdd, vcn_drain_p = single_pins(block, vcn_feed)
    hold_p_vdd, hold_p_enb = single_pins(block, hold_p)

    feed_vdd = band(block, tail_feed, "vdd", 0.2, 0.6)
    feed_ntail = band(block, tail_feed, "ntail", 1.2, 1.6)

    # supplies
    for pin in sink_vss + [bias_vss, feed_vss, tail_vss]:
        to_rail(block, pin.left + 0.3, pin.y, vss_rail)
    to_rail(block, sink_vss[0].right - 0.3, sink_vss[0].y, vss_rail)
    for pin in pair_dummies:
        riser(block, pin.left + 0.3, (tail_vss.y, "metal2"), (pin.y, "metal2"))

    # the hold-down pair's sources join the dummies beside them
    block.rect("metal2", Box(hold_n_vss.left, hold_n_vss.bottom + 0.05, tail_vss.left + 0.5, tail_vss.top))
    block.rect("metal2", Box(hold_vss.left, hold_vss.bottom, pair_dummies[0].left + 0.5, hold_vss.top))
    block.rect("metal2", Box(pair_dummies[0].left, pair_dummies[0].top - 0.1, pair_dummies[0].left + 0.5,
                             hold_vss.top))
    for pin in [mirror_vdd, source_vdd, vcn_vdd, hold_p_vdd, feed_vdd] + dummy_vdd:
        to_rail(block, pin.left + 0.3, pin.y, vdd_rail)
    to_rail(block, right - 1.4, lower_well_tie.y, vdd_rail, "metal1")

    # middle ties to vss
    for strip in (pair.nets("vss")[0], pair.nets("vss")[-1]):
        block.rect("metal1", Box(strip.left, pair.activ.top + 0.28, strip.right, middle_tie.bottom + 0.1))
    to_rail(block, mirror_vdd.right - 0.3, mirror_vdd.y, vdd_rail)
    stack(block, xrp[0].x, xrp[0].y, "metal1")
    block.wire("metal3", [(xrp[0].x, xrp[0].y), (xrp[0].x, vdd_rail)], TRACK)
    block.rect("metal4", Box(vdd_landing.left, vdd_landing.y - TRACK / 2, well_left - 0.35, vdd_landing.y + TRACK / 2))
    stack(block, well_left - 0.6, vdd_landing.y, "metal3", "metal4")
    block.wire("metal3", [(well_left - 0.6, vdd_landing.y), (well_left - 0.6, vdd_rail)], TRACK)

    # d
    gate = mirror.gate_straps["d"]
    stack(block, gate.right - 0.3, gate.y, "metal1", "metal2")
    block.wire("metal2", [(gate.right - 0.3, gate.y), (gate.right - 0.3, d_line.y)], TRACK)
    block.rect("metal2", Box(gate.right - 0.55, d_line.bottom, right, d_line.top))
    block.port("metal2", "d", Box(right - 1.0, d_line.bottom, right, d_line.top))
    d_x = pair_d.right - 0.25
    riser(block, d_x, (pair_d.y, "metal2"), (d_line.y, "metal2"))

    # a1
    a1_x = cascode_x - 1.4
    block.rect("metal2", Box(cascode_a1_band.left, cascode_a1_band.bottom, a1_x + 0.3, cascode_a1_band.top))
    block.rect("metal2", Box(hold_a1.left, pair_a1.bottom, a1_x + 0.3, pair_a1.top))
    block.rect("metal2", Box(a1_x - 0.3, cascode_a1.bottom, cascode_a1.right, cascode_a1.top))
    for y in (cascode_a1.y, pair_a1.y, cascode_a1_band.y):
        stack(block, a1_x, y, "metal2")
    a1_y = 31.0
    block.wire("metal3", [(a1_x, cascode_a1.y), (a1_x, cascode_a1_band.y)], TRACK)
    block.wire("metal3", [(a1_x, a1_y), (right - TRACK / 2, a1_y)], TRACK)
    block.port("metal3", "a1", Box(right - 1.0, a1_y - TRACK / 2, right, a1_y + TRACK / 2))

    # sink to cascode
    s1_x = cascode_s1.left + 0.3
    riser(block, s1_x, (sink_s1[0].y, "metal2"), (cascode_s1.y, "metal2"))
    stack(block, s1_x, sink_s1[1].y, "metal2")

    # s1p and s2p
    s1p_x = pair_s1p.left + 0.15
    s2p_x = pair_s2p.x
    # as tall as the riser's pad, which would leave notches beside the strips' columns
    block.rect("metal2", pair_s2p.grown(0.0, 0.1))
    block.rect("metal2", Box(tail_s2p.left, tail_s2p.bottom, s2p_x + 0.25, tail_s2p.top))
    riser(block, s1p_x, (tail_s1p.y, "metal2"), (pair_s1p.y, "metal2"))
    riser(block, s2p_x, (tail_s2p.y, "metal2"), (pair_s2p.y, "metal2"))
    link(block, [(xrd[0].x, xrd[0].y, "metal1"), (s1p_x, 20.8, "metal3")], 20.8)
    link(block, [(xrd[1].x, xrd[1].y, "metal1"), (s2p_x, 21.6, "metal3")], 21.6)

    # vref and vfb
    gate = pair.gate_straps["vref"]
    link(block, [(s2p_x - 1.1, gate.y, "metal1"), (0.5, 22.4, "metal3")], 22.4)
    side_port(block, "vref", 0.0, 22.4)
    # the vfb strap runs out past the pair's d and s1p columns to a via of its own
    gate = pair.gate_straps["vfb"]
    vfb_x = pair_x + 1.35
    block.rect("metal1", Box(vfb_x - 0.35, gate.bottom, gate.right, gate.top))
    link(block, [(vfb_x, gate.y, "metal1"), (0.5, 28.6, "metal3")], 28.6)
    side_port(block, "vfb", 0.0, 28.6)

    # ntail
    ntail_x = feed_ntail.x
    block.rect("metal2", Box(min(ntail_x - 0.25, tail_ntail.left), tail_ntail.bottom, tail_ntail.right, tail_ntail.top))
    riser(block, ntail_x, (tail_ntail.y, "metal2"), (feed_ntail.y, "metal2"))

    # nbias
    nbias_y = 15.4
    points = [(vcp_feed.gate_straps["nbias"].left + 0.3, vcp_feed.gate_straps["nbias"].y, "metal1")]
    for row in [source_bias] + sinks:
        gate = row.gate_straps["nbias"]
        points.append((gate.left + 0.3, gate.y, "metal1"))
    link(block, points + [(0.5, nbias_y, "metal3")], nbias_y)
    side_port(block, "nbias", 0.0, nbias_y)

    # vcn
    vcn_y = 14.6
    gate = sink_cascode.gate_straps["vcn"]
    vcn_x = vcn_drain.x
    link(block, [(vcn_landing.x, vcn_landing.y, "metal3"), (vcn_x, vcn_drain.y, "metal2"),
                 (gate.right - 0.3, gate.y, "metal1"), (vcn_drain_p.x, vcn_drain_p.y, "metal2")], vcn_y)

    # vcp
    vcp_x = feed_vcp.x
    gate = cascodes.gate_straps["vcp"]
    link(block, [(vcp_landing.x, vcp_landing.y, "metal3"), (vcp_x, feed_vcp.y, "metal2"),
                 (vcp_drain.x, vcp_drain.y, "metal2"), ((d_x + a1_x) / 2, gate.y, "metal1")], 31.6)

    # rn and rp
    link(block, [(vcn_rn.x, vcn_rn.y, "metal2"), (xrn[0].x, xrn[0].y, "metal1")], 29.35)
    stack(block, xrn[1].x, xrn[1].y, "metal1")
    block.wire("metal3", [(xrn[1].x, xrn[1].y), (xrn[1].x, vss_rail)], TRACK)
    link(block, [(vcp_rp.x, vcp_rp.y, "metal2"), (xrp[1].x, xrp[1].y, "metal1")], 42.5)

    # psrc
    link(block, [(bias_psrc.x, bias_psrc.y, "metal2"), (source_psrc.right - 0.3, source_psrc.y, "metal2")], 30.1)

    # en_int and enb
    gate = hold_n.gate_straps["en_int"]
    turn = hold_n.activ.left - 2.0
    link(block, [(gate.x, gate.y, "metal1"), (turn, gate.y, "metal3")], 16.2)
    gate = hold_p.gate_straps["en_int"]
    block.rect("metal1", Box(gate.x - 0.85, gate.bottom, gate.right, gate.top))
    link(block, [(gate.x - 0.6, gate.y, "metal1"), (turn, 16.2, "metal3"), (0.5, 33.1, "metal3")], 33.1)
    side_port(block, "en_int", 0.0, 33.1)
    gate = hold.gate_straps["enb"]
    link(block, [(hold_n_enb.x, hold_n_enb.y, "metal2"), (hold_p_enb.x, hold_p_enb.y, "metal2"),
                 (gate.x, gate.y, "metal1")], 32.35)

    # pbias
    gate = vcn_feed.gate_straps["pbias"]
    feed_gate = tail_feed.gate_straps["pbias"]
    link(block, [(gate.x, gate.y, "metal1"), (feed_gate.right - 0.3, feed_gate.y, "metal1"),
                 (0.5, 33.85, "metal3")], 33.85)
    side_port(block, "pbias", 0.0, 33.85)

    block.port("metal3", "vss", Box(0.0, 0.0, right, 2.0))
    block.port("metal3", "vdd", Box(0.0, top - 2.0, right, top))
    return block


# ldo_aux, as in cells/ldo_aux.spice (finger width and length)
AUX_TAIL = (0.35, 40.0)         # xmt
AUX_PAIR = (0.25, 2.0)          # xm1, xm2, two fingers each in common centroid
AUX_MIRROR = (2.0, 4.0)         # xm3, xm4, two fingers each
AUX_PAIR_ROW = ["vss x vss", "da A tail B vamp B tail A da", "vss x vss"]
AUX_MIRROR_ROWS = (["vdd x vdd A da", "vamp B vdd x vdd"], ["vdd x vdd B vamp", "da A vdd x vdd"])
AUX_CAP_SIDE = 36.0             # xci
AUX_STEERING = (4.0, 1.0)       # xmo, xmr, two fingers each in common centroid
AUX_STEERING_ROW = ["vss x vss", "sa A vdd", "sb B pa B sb", "vdd A sa", "vss x vss"]
AUX_STEERING_TAIL = (2.0, 2.0)  # xmst
AUX_STEERING_TAIL_FINGERS = 4
AUX_GATE_CAP = (9.0, 6.0)       # xmcb
AUX_SOURCE_RESISTOR = (0.5, 4.0)  # xra, xrb
AUX_OUTPUT = (4.0, 0.5)         # xmpa, two fingers, and xmpb, four
AUX_OUTPUT_ROW = ["vdd x vdd B d B vdd A pa A vdd B d B vdd x vdd"]
AUX_HOLD_P = (1.0, 0.13)        # xmhi
AUX_HOLD_N = (0.5, 0.13)        # xmhn
AUX_TRANSFER_N = (2.0, 0.13)    # xmtn
AUX_TRANSFER_P = (2.0, 0.13)    # xmtp
AUX_SWITCH_P = (1.0, 0.13)      # xmsi, xmsv
AUX_SWITCH_N = (0.5, 0.13)      # xmsn, xmsa


def draw_aux(layout):
    block = Drawing(layout, "ldo_aux")
    below, above = "below", "above"
    left = 42.0

    # integrating cap
    cap = block.device("cmim", 1.1, 3.1, w=AUX_CAP_SIDE, l=AUX_CAP_SIDE)
    vint_landing = topmetal_tab(block, cap, "right", to="metal3")
    vss_landing = bottom_tab(block, cap, cap.outline("metal5").bottom + 1.0, to="metal3")

    # lower rows: the long tail under the pair and the run inverter, then the steering pair, its source
    # resistors and its tail
    tier1, tier2, tier3 = 4.2, 9.0, 16.5
    tail = finger_row(block, "nmos", ["tail T vss"], *AUX_TAIL, left, tier1, {"T": ("nbias", below)})
    pair_y = tier2 + 1.5
    pair = finger_row(block, "nmos", AUX_PAIR_ROW, *AUX_PAIR, left, pair_y,
                      {"A": ("vref", below), "B": ("vfb", above)})
    right = tail.activ.right + 1.0
    runb_x = left + 24.41
    hold_n = finger_row(block, "nmos", ["runb H vss"], *AUX_HOLD_N, runb_x - 0.15, tier2, {"H": ("run", below)})
    transfer_n = finger_row(block, "nmos", ["vint T vset"], *AUX_TRANSFER_N, left, tier3, {"T": ("runb", below)})
    steering = finger_row(block, "nmos", AUX_STEERING_ROW, *AUX_STEERING, left + 3.0, tier3,
                          {"A": ("vint", below), "B": ("vset", above)})

    # xra and xrb stand upright with their sa and sb ends level with the sa band, st below
    resistors = []
    x = steering.activ.right + 3.6
    for _ in range(2):
        resistor = block.device("rppd", x, 0.0, w=AUX_SOURCE_RESISTOR[0], l=AUX_SOURCE_RESISTOR[1])
        ends = sorted(resistor.shapes("metal1"), key=lambda box: box.y)
        resistor.move(0.0, tier3 + 0.4 - ends[1].y)
        resistors.append(sorted(resistor.shapes("metal1"), key=lambda box: box.y))
        x += resistor.bounds.width + 0.6
    (ra_st, ra_sa), (rb_st, rb_sb) = resistors
    tail_nets = " S ".join("vss" if index % 2 == 0 else "st" for index in range(AUX_STEERING_TAIL_FINGERS + 1))
    steering_tail = finger_row(block, "nmos", [tail_nets], *AUX_STEERING_TAIL, rb_st.right + 1.6, tier3,
                               {"S": ("nbias", below)})
    # xmcb stands under the steering tail, with its gate strap joined to the tail's
    gate_cap = finger_row(block, "nmos", ["vss C vss"], *AUX_GATE_CAP, hold_n.activ.right + 1.0,
                          tier3 - 1.9 - AUX_GATE_CAP[0], {"C": ("nbias", above)})
    block.rect("metal1", gate_cap.gate_straps["nbias"].joined(steering_tail.gate_straps["nbias"]))

    # upper rows
    upper = 32.0
    # the mirror's middle strips, where da and vamp change rows, stay over the pair's pads
    mirror_left = left + 4.0 * (8.0 - AUX_MIRROR[1]) / 2
    mirror_lower, mirror_upper = [finger_row(block, "pmos", segments, *AUX_MIRROR, mirror_left, upper + 4.0 * index,
                                             {"A": ("da", below), "B": ("da", below)})
                                  for index, segments in enumerate(AUX_MIRROR_ROWS)]
    # centred on the pa riser, which rises between xmr's drain and xmo's right-hand drain
    pa_x = (steering.nets("pa")[0].x + steering.nets("vdd")[-1].x) / 2
    output = finger_row(block, "pmos", AUX_OUTPUT_ROW, *AUX_OUTPUT, pa_x - row_width(AUX_OUTPUT_ROW, AUX_OUTPUT[1]) / 2,
                        upper + 8.0, {"A": ("pa", below), "B": ("pa", below)})
    transfer_p = finger_row(block, "pmos", ["vset T vint"], *AUX_TRANSFER_P, runb_x - 4.91, upper + 14.5,
                            {"T": ("run", below)})
    hold_p = finger_row(block, "pmos", ["vdd H runb"], *AUX_HOLD_P, runb_x - 0.66, upper + 14.5, {"H": ("run", below)})
    block.rect("psd", Box(mirror_left - 0.18, upper - 0.3, mirror_lower.activ.right + 0.18, upper + 6.3))
    report_centroids("ldo_aux", [pair], {"A": "xm1", "B": "xm2"})
    report_centroids("ldo_aux", [mirror_lower, mirror_upper], {"A": "xm3", "B": "xm4"})
    report_centroids("ldo_aux", [steering], {"A": "xmo", "B": "xmr"})
    report_centroids("ldo_aux", [output], {"A": "xmpa", "B": "xmpb"})

    diode_tie(block, output, "pa", output.nets("pa"))

    # supply straps and ties
    top = upper + 21.7
    vss_rail, vdd_rail = 1.0, top - 1.0
    well_left = left - 1.5
    tie, middle_tie, lower_well_tie, well_tie = supply_frame(block, right, top, left - 0.5, 26.3, well_left, 28.3,
                                                             0.7)
    block.wire("metal3", [(vss_landing.x, vss_landing.y), (vss_landing.x, vss_rail)], 1.0)

    # bands over the rows
    tail_drain, tail_source = [strip_pad(block, strip, tail.activ) for strip, _ in tail.strips]
    hold_n_runb, hold_n_vss = single_pins(block, hold_n)
    # one via on each of the pair's short strips, da and the tail below it, vamp above
    pads = {net: [strip_pad(block, strip, pair.activ) for strip in pair.nets(net)] for net in ("da", "tail", "vamp")}
    pair_dummies = [block.strip_vias(pair.nets("vss")[:2], pair_y - 0.08, pair_y + 0.38),
                    block.strip_vias(pair.nets("vss")[-2:], pair_y - 0.08, pair_y + 0.38)]
    transfer_n_vint, transfer_n_vset = single_pins(block, transfer_n)
    steering_sa = band(block, steering, "sa", 0.2, 0.6)
    steering_sb = band(block, steering, "sb", 1.2, 1.6)
    steering_pa = band(block, steering, "pa", 2.2, 2.6)
    steering_vdd = band(block, steering, "vdd", 3.2, 3.6)
    steering_st = band(block, steering_tail, "st", 0.2, 0.6)
    steering_tail_vss = band(block, steering_tail, "vss", 1.2, 1.6)
    gate_cap_vss = band(block, gate_cap, "vss", 2.8, 3.2)
    # the vdd bands stop short of the middle, where da and vamp change rows
    vdd_bands = []
    for row in (mirror_lower, mirror_upper):
        strips = row.nets("vdd")
        y = row.activ.bottom
        vdd_bands += [block.strip_vias(strips[:2], y + 0.2, y + 0.6), block.strip_vias(strips[2:], y + 0.2, y + 0.6)]
    lower_da = band(block, mirror_lower, "da", 1.2, 1.6)
    lower_vamp = band(block, mirror_lower, "vamp", 1.2, 1.6)
    upper_da = band(block, mirror_upper, "da", 1.2, 1.6)
    upper_vamp = band(block, mirror_upper, "vamp", 1.2, 1.6)
    pair_da = pad_bar(block, pads["da"], pair_y - 2.0, reach=lower_da.x)
    pair_tail = pad_bar(block, pads["tail"], pair_y - 1.3)
    pair_vamp = pad_bar(block, pads["vamp"], pair_y + 1.6, reach=lower_vamp.x)
    output_vdd = band(block, output, "vdd", 0.2, 0.6)
    output_d = band(block, output, "d", 1.2, 1.6)
    transfer_p_vset, transfer_p_vint = single_pins(block, transfer_p)
    hold_p_vdd, hold_p_runb = single_pins(block, hold_p)

    # supplies
    # the tail's source is at the right edge, where the side ports are, so it drops 2 um further in, on the
    # column that also ties the middle row to vss
    drop_x = tail_source.x - 2.0
    block.rect("metal2", Box(drop_x - 0.25, tail_source.y - 0.25, tail_source.right, tail_source.y + 0.25))
    to_rail(block, drop_x, tail_source.y, vss_rail)
    to_rail(block, drop_x, middle_tie.y, vss_rail, "metal1")
    for pin in [hold_n_vss] + pair_dummies:
        to_rail(block, pin.left + 0.3, pin.y, vss_rail)
    to_rail(block, steering_tail_vss.right - 0.3, steering_tail_vss.y, vss_rail)
    block.rect("metal2", Box(gate_cap_vss.left, gate_cap_vss.bottom, drop_x + 0.25, gate_cap_vss.top))
    to_rail(block, drop_x, gate_cap_vss.y, vss_rail)
    for strip in (steering.nets("vss")[0], steering.nets("vss")[-1]):
        block.rect("metal1", Box(strip.left, steering.activ.top + 0.28, strip.right, middle_tie.bottom + 0.1))
    for pin in vdd_bands[1::2]:
        to_rail(block, pin.right - 0.3, pin.y, vdd_rail)
    for pin in vdd_bands[0::2] + [output_vdd, hold_p_vdd]:
        to_rail(block, pin.left + 0.3, pin.y, vdd_rail)
    to_rail(block, steering_vdd.right - 0.3, steering_vdd.y, vdd_rail)
    to_rail(block, right - 1.8, lower_well_tie.y, vdd_rail, "metal1")

    # tail and nbias
    block.rect("metal2", Box(tail_drain.left, tail_drain.y - 0.25, pair_tail.x + 0.25, tail_drain.y + 0.25))
    riser(block, pair_tail.x, (tail_drain.y, "metal2"), (pair_tail.y, "metal2"))
    nbias_y = 2.6
    link(block, [(row.gate_straps["nbias"].x, row.gate_straps["nbias"].y, "metal1") for row in (tail, steering_tail)] +
         [(right - 0.5, nbias_y, "metal3")], nbias_y)
    side_port(block, "nbias", right - 1.0, nbias_y)

    # vref and vfb
    for net in ("vref", "vfb"):
        gate = pair.gate_straps[net]
        link(block, [(gate.right - 0.3, gate.y, "metal1"), (right - 0.5, gate.y, "metal3")], gate.y)
        side_port(block, net, right - 1.0, gate.y)

    # da
    da_x, da_upper_x = lower_da.x, upper_da.x
    turn = upper + 2.6
    for y, layer in ((pair_da.y, "metal2"), (mirror_lower.gate_straps["da"].y, "metal1"), (lower_da.y, "metal2")):
        stack(block, da_x, y, layer)
    for y, layer in ((mirror_upper.gate_straps["da"].y, "metal1"), (upper_da.y, "metal2")):
        stack(block, da_upper_x, y, layer)
    block.wire("metal3", [(da_x, pair_da.y), (da_x, turn), (da_upper_x, turn), (da_upper_x, upper_da.y)], TRACK)

    # vamp
    vamp_x, vamp_upper_x = lower_vamp.x, upper_vamp.x
    riser(block, vamp_x, (pair_vamp.y, "metal2"), (lower_vamp.y, "metal2"))
    between = upper + 2.3
    block.wire("metal2", [(vamp_x, lower_vamp.y), (vamp_x, between), (vamp_upper_x, between),
                          (vamp_upper_x, upper_vamp.y)], TRACK)

    # vint
    vint_y = vint_landing.y
    gate = steering.gate_straps["vint"]
    link(block, [(gate.left + 0.3, gate.y, "metal1"), (vint_landing.x, vint_y, "metal4")], vint_y)
    jog = vint_landing.x
    block.rect("metal2", Box(jog - 0.25, transfer_n_vint.bottom, transfer_n_vint.right, transfer_n_vint.top))
    stack(block, jog, transfer_n_vint.y, "metal2")
    block.wire("metal3", [(jog, transfer_n_vint.y), (jog, vint_landing.bottom + 0.3)], TRACK)

    # vset, from the side port to xmr's gate and both transfer devices
    vset_y = 23.1
    vset_x = transfer_p.activ.left - 0.6
    gate = steering.gate_straps["vset"]
    link(block, [(transfer_n_vset.x, transfer_n_vset.y, "metal2"), (gate.left + 0.3, gate.y, "metal1"),
                 (vset_x, vset_y, "metal3"), (right - 0.5, vset_y, "metal3")], vset_y)
    side_port(block, "vset", right - 1.0, vset_y)
    riser(block, vset_x, (vset_y, "metal3"), (transfer_p_vset.y, "metal2"))
    block.rect("metal2", Box(vset_x - 0.25, transfer_p_vset.bottom, transfer_p_vset.right, transfer_p_vset.top))

    # sa and sb to the tops of their resistors, st from the bottoms to the tail
    block.rect("metal2", Box(steering_sa.left, steering_sa.bottom, ra_sa.x + 0.25, steering_sa.top))
    stack(block, ra_sa.x, ra_sa.y, "metal1", "metal2")
    block.rect("metal2", Box(steering_sb.left, steering_sb.bottom, rb_sb.x + 0.25, steering_sb.top))
    stack(block, rb_sb.x, rb_sb.y, "metal1", "metal2")
    block.rect("metal2", Box(rb_sb.x - 0.25, rb_sb.y, rb_sb.x + 0.25, steering_sb.top))
    block.rect("metal1", ra_st.joined(rb_st))
    stack(block, rb_st.x, rb_st.y, "metal1", "metal2")
    st_x = rb_st.x + 1.0
    block.wire("metal2", [(rb_st.x, rb_st.y), (st_x, rb_st.y), (st_x, steering_st.y)], TRACK)
    block.rect("metal2", Box(st_x - 0.25, steering_st.bottom, steering_st.right, steering_st.top))

    # pa
    gate = output.gate_straps["pa"]
    block.rect("metal2", Box(steering_pa.left, steering_pa.y - 0.25, pa_x + 0.25, steering_pa.y + 0.25))
    riser(block, pa_x, (steering_pa.y, "metal2"), (gate.y, "metal1"))

    # runb
    riser(block, runb_x, (hold_n_runb.y, "metal2"), (hold_p_runb.y, "metal2"))
    gate = transfer_n.gate_straps["runb"]
    link(block, [(gate.x, gate.y, "metal1"), (runb_x, 14.8, "metal3")], 14.8)

    # run
    gates = [row.gate_straps["run"] for row in (transfer_p, hold_p)]
    run_x = (transfer_p.activ.right + hold_p.activ.left) / 2
    bar = Box(gates[0].left, gates[0].bottom, gates[1].right, gates[0].top)
    block.rect("metal1", bar)
    stack(block, run_x, bar.y, "metal1")
    gate = hold_n.gate_straps["run"]
    block.rect("metal1", Box(gate.x - 1.25, gate.bottom, gate.right, gate.top))
    run_y = 7.0
    link(block, [(run_x, bar.y, "metal3"), (gate.x - 1.0, gate.y, "metal1"), (right - 0.5, run_y, "metal3")], run_y)
    side_port(block, "run", right - 1.0, run_y)

    # d, and pbias on its own
    d_y = output_d.y
    link(block, [(output_d.x, d_y, "metal2"), (right - 0.5, d_y, "metal3")], d_y)
    side_port(block, "d", right - 1.0, d_y)
    side_port(block, "pbias", right - 1.0, 24.0)

    # ov switch over the integrating cap: xmsi and xmsn invert ov, xmsv and xmsa join vamp to vint
    switch_x, switch_y = 33.0, 48.4
    inverter_p = finger_row(block, "pmos", ["vdd I ovb"], *AUX_SWITCH_P, switch_x, switch_y, {"I": ("ov", below)})
    gate_p = finger_row(block, "pmos", ["vint S vamp"], *AUX_SWITCH_P, switch_x + 2.5, switch_y, {"S": ("ov", above)})
    inverter_n = finger_row(block, "nmos", ["vss N ovb"], *AUX_SWITCH_N, switch_x, switch_y - 4.4,
                            {"N": ("ov", above)})
    gate_n = finger_row(block, "nmos", ["vint S vamp"], *AUX_SWITCH_N, switch_x + 2.5, switch_y - 4.4,
                        {"S": ("ovb", above)})
    block.rect("nwell", Box(switch_x - 0.5, switch_y - 0.7, well_left + 0.1, top))
    switch_tap = Box(switch_x - 0.1, well_tie.bottom, well_tie.left, well_tie.top)
    block.tap("n", switch_tap)
    block.vias("metal1", "metal3", switch_tap)
    for strip in inverter_p.nets("vdd"):
        block.rect("metal1", Box(strip.left, inverter_p.activ.top - 0.1, strip.right, switch_tap.bottom + 0.1))

    # ov from the top edge to all three gates
    upper_gate, lower_gate = inverter_p.gate_straps["ov"], inverter_n.gate_straps["ov"]
    block.rect("metal1", Box(upper_gate.left, lower_gate.bottom, upper_gate.right, upper_gate.top))
    ov_x, ov_y = switch_x - 0.7, (lower_gate.top + upper_gate.bottom) / 2
    block.rect("metal1", Box(ov_x - 0.2, ov_y - 0.15, upper_gate.right, ov_y + 0.15))
    stack(block, ov_x, ov_y, "metal1", "metal2", size=0.4)
    block.rect("metal2", Box(ov_x - 0.15, ov_y, ov_x + 0.15, top))
    block.port("metal2", "ov", Box(ov_x - 0.15, top - 1.0, ov_x + 0.15, top))
    gate = gate_p.gate_straps["ov"]
    stack(block, gate.x, gate.y, "metal1", "metal2", size=0.3)
    block.rect("metal2", Box(ov_x - 0.15, gate.y - 0.15, gate.x + 0.15, gate.y + 0.15))

    # ovb from both drains to xmsa's gate, between the rows
    drains = [strip_pad(block, row.nets("ovb")[0], row.activ) for row in (inverter_p, inverter_n)]
    block.rect("metal2", Box(drains[1].left, drains[1].bottom, drains[0].right, drains[0].top))
    gate = gate_n.gate_straps["ovb"]
    stack(block, gate.x, gate.y, "metal1", "metal2", size=0.3)
    block.rect("metal2", Box(drains[0].left, gate.y - 0.15, gate.x + 0.15, gate.y + 0.15))

    # xmsn's source to the middle tie, with a tie of its own beside it
    source = inverter_n.nets("vss")[0]
    vss_y, vss_x = inverter_n.activ.bottom - 1.0, switch_x + 6.3
    block.rect("metal1", Box(source.left, vss_y - 0.15, source.right, inverter_n.activ.bottom + 0.1))
    block.tie_row(Box(source.right + 0.6, vss_y - 0.4, vss_x - 0.6, vss_y + 0.3))
    block.wire("metal1", [(source.x, vss_y), (vss_x, vss_y), (vss_x, middle_tie.y), (middle_tie.left + 0.3,
                                                                                   middle_tie.y)], 0.3)

    # vint on the left strips, down into a tab of the cap's top plate just below
    vint_x = gate_p.nets("vint")[0].x - 0.55
    switch_vamp_x = gate_p.nets("vamp")[0].x + 0.55
    for row in (gate_p, gate_n):
        for net, x in (("vint", vint_x), ("vamp", switch_vamp_x)):
            pad = strip_pad(block, row.nets(net)[0], row.activ)
            block.rect("metal2", Box(min(pad.left, x - 0.25), row.activ.y - 0.25, max(pad.right, x + 0.25),
                                     row.activ.y + 0.25))
            stack(block, x, row.activ.y, "metal2")
    vint_tab = topmetal_tab(block, cap, "up", to="metal3", x=vint_x)
    block.wire("metal3", [(vint_x, gate_p.activ.y), (vint_x, vint_tab.y)], TRACK)

    # xmtp's vint over the output row
    vint_top_y = switch_y - 3.4
    link(block, [(transfer_p_vint.x, transfer_p_vint.y, "metal2"), (vint_x, vint_top_y, "metal3")], vint_top_y)

    # vamp down left of the well to its riser under the mirror
    vamp_y, vamp_drop_x = upper - 2.0, left - 1.9
    block.wire("metal3", [(switch_vamp_x, gate_p.activ.y), (switch_vamp_x, gate_n.activ.y),
                          (vamp_drop_x, gate_n.activ.y), (vamp_drop_x, vamp_y)], TRACK)
    link(block, [(vamp_drop_x, vamp_y, "metal3"), (vamp_x, vamp_y, "metal3")], vamp_y)

    block.port("metal3", "vss", Box(0.0, 0.0, right, 2.0))
    block.port("metal3", "vdd", Box(0.0, top - 2.0, right, top))
    return block


# ldo_pass, as in cells/ldo_pass.spice
PASS_FINGER = 10.0       # w / ng of xmp and xmd
PASS_LENGTH = 0.45
PASS_MAIN = 60           # xmp, drain vout
PASS_MIRROR = 15         # xmd, drain g
PASS_ROWS = 2
PASS_ROW_GAP = 1.6
PASS_BREAK = 0.6
CLAMP_WIDTH = 2.0
CLAMP_LENGTH = 0.45
CLAMP_COUNT = 4          # xmc1 to xmc4, from vin down to g
BLEED_WIDTH = 4.0
BLEED_LENGTH = 60.4
BLEED_SEGMENTS = 4
SWITCH_WIDTH = 20.0
SWITCH_LENGTH = 0.13
SWITCH_FINGERS = 2


def pass_row(layout, name, fingers):
    """one row of the pass pair, gate strap below and source strap above"""
    row = Drawing(layout, name)
    drains = {"p": "vout", "d": "g"}
    x = 0.0
    strips, gates = [], []
    for segment in fingers.split("|"):
        device = row.device("pmosHV", x, 0.0, w=PASS_FINGER * len(segment), l=PASS_LENGTH, ng=len(segment))
        # each finger keeps the strip on its left
        gates += list(zip(device.gates, segment, device.strips))
        strips += list(zip(device.strips, strip_nets(segment, "vin", drains)))
        x = device.activ.right + PASS_BREAK
    left, right = strips[0][0].left, strips[-1][0].right
    top, half = PASS_FINGER, PASS_FINGER / 2

    # one implant over the breaks too
    row.rect("psd", Box(left - 0.25, -0.4, right + 0.25, top + 0.4))

    # gate bar under the live fingers
    run = []
    for gate, finger, _ in gates + [(None, "x", None)]:
        if finger != "x":
            run.append(gate)
            continue
        if run:
            row.rect("poly", Box(run[0].left, -0.64, run[-1].right, -0.18))
            for poly in run:
                row.rect("cont", around(poly.x, -0.41, 0.16, 0.16))
        run = []
    strap = Box(left, -1.2, right, -0.28)
    row.rect("metal1", strap)

    # dummies tied to the source over the far end
    for gate, finger, strip in gates:
        if finger != "x":
            continue
        row.rect("poly", Box(gate.left, top + 0.18, gate.right, top + 0.64))
        row.rect("cont", around(gate.x, top + 0.41, 0.16, 0.16))
        row.rect("metal1", Box(min(strip.left, gate.x - 0.13), top + 0.28, max(strip.right, gate.x + 0.13), top + 0.54))
        row.rect("metal1", Box(strip.left, top - 0.1, strip.right, top + 0.54))

    # mirror drains to the gate strap, the rest to the wide straps
    for strip, net in strips:
        if net == "g":
            row.rect("metal1", Box(strip.left, strap.top - 0.1, strip.right, 0.1))
            continue
        band = Box(strip.x - 0.105, 0.15, strip.x + 0.105, half - 0.45) if net == "vout" else \
            Box(strip.x - 0.105, half + 0.45, strip.x + 0.105, top - 0.15)
        row.rect("metal1", band)
        row.cuts("via1", band, 0.01, 0.05)

    vout = Box(strips[0][0].x - 0.3, strap.bottom, strips[-1][0].x + 0.3, half - 0.3)
    vin = Box(vout.left, half + 0.3, vout.right, top + PASS_ROW_GAP / 2)
    for metal in ("metal2", "metal3"):
        row.rect(metal, vout)
        row.rect(metal, vin)
    row.cuts("via2", vout, 0.05)
    row.cuts("via2", Box(vin.left, vin.bottom, vin.right, vin.top - 0.1), 0.05)
    return row, strips, gates, vout


def clamp_cell(layout):
    """one thick-oxide diode in its own well, the well tied to its source"""
    clamp = Drawing(layout, "ldo_pass_clamp")
    device = clamp.device("pmosHV", 0.0, 0.0, w=CLAMP_WIDTH, l=CLAMP_LENGTH, ng=1)
    activ = device.activ
    source, drain = device.strips
    tie = Box(activ.left - 0.86, activ.bottom, activ.left - 0.46, activ.top)
    clamp.tap("n", tie)
    drain_bar = clamp.diode(device, drain)
    source_bar = Box(tie.left, activ.bottom - 0.6, source.right, activ.bottom - 0.24)
    clamp.rect("metal1", source_bar)
    clamp.rect("metal1", Box(source.left, source_bar.bottom, source.right, activ.bottom + 0.1))
    clamp.rect("metal1", Box(tie.left, source_bar.bottom, tie.right, tie.bottom + 0.1))
    well = Box(tie.left - WELL_MARGIN, source_bar.bottom - 0.3, activ.right + WELL_MARGIN, drain_bar.top + 0.5)
    clamp.rect("nwell", well)
    clamp.rect("thickox", well)
    return clamp, well, source_bar, drain_bar


def shifted(box, x, y):
    return Box(box.left + x, box.bottom + y, box.right + x, box.top + y)


def centroids(rows):
    """finger count and centroid of each device, from the drawn gates of every row"""
    sums = {}
    for gates, x, y in rows:
        for gate, finger, _ in gates:
            if finger == "x":
                continue
            total = sums.setdefault(finger, [0, 0.0])
            total[0] += 1
            total[1] += complex(gate.x + x, y)
    return {finger: (count, position / count) for finger, (count, position) in sums.items()}


def draw_pass(layout):
    block = Drawing(layout, "ldo_pass")
    rows = interdigitated_rows(PASS_MAIN, PASS_MIRROR, PASS_ROWS)
    if len(rows) != 2:
        raise ValueError("the pass array is drawn as two rows facing each other")

    # two rows face each other across the shared source strap
    mirror_y = 2 * PASS_FINGER + PASS_ROW_GAP
    upper, upper_strips, upper_gates, upper_strap = pass_row(layout, "ldo_pass_upper", rows[0])
    lower, lower_strips, lower_gates, lower_strap = pass_row(layout, "ldo_pass_lower", rows[1])
    upper_length = upper_strips[-1][0].right
    lower_length = lower_strips[-1][0].right
    upper_x = max(0.0, (lower_length - upper_length) / 2)
    lower_x = max(0.0, (upper_length - lower_length) / 2)
    strap_left = min(upper_strap.left + upper_x, lower_strap.left + lower_x)
    strap_right = max(upper_strap.right + upper_x, lower_strap.right + lower_x)
    block.place(upper, upper_x, mirror_y, mirror=True)
    block.place(lower, lower_x, 0.0)
    found = centroids([(upper_gates, upper_x, mirror_y - PASS_FINGER / 2), (lower_gates, lower_x, PASS_FINGER / 2)])
    print("ldo_pass rows:", rows[0], "over", rows[1])
    for finger, name in (("p", "xmp"), ("d", "xmd")):
        count, centre = found[finger]
        print(f"ldo_pass {name}: {count} fingers, centroid at {centre.real:.2f}, {centre.imag:.2f} um")
    right = max(upper_x + upper_length, lower_x + lower_length)
    array = Box(0.0, -1.2, right, mirror_y + 1.2)

    # gate straps joined on the left
    gate_bar = Box(-1.5, array.bottom, -0.9, array.top)
    block.rect("metal1", gate_bar)
    block.rect("metal1", Box(gate_bar.left, -1.2, lower_x + 0.2, -0.28))
    block.rect("metal1", Box(gate_bar.left, mirror_y + 0.28, upper_x + 0.2, mirror_y + 1.2))

    # well ties all round, and the well
    ring = block.guard_ring("n", Box(gate_bar.left - 1.0, array.bottom - 1.0, array.right + 1.0, array.top + 1.0), 0.6)
    well = ring.grown(WELL_MARGIN)
    block.rect("nwell", well)
    block.rect("thickox", well)

    # source strap out to the ties on the right
    vin_strap = Box(strap_right - 1.0, PASS_FINGER / 2 + 0.3, ring.right, mirror_y - PASS_FINGER / 2 - 0.3)
    block.rect("metal2", vin_strap)
    block.vias("metal1", "metal2", Box(ring.right - 0.6, vin_strap.bottom, ring.right, vin_strap.top))

    # vout straps joined on the right in metal3, vin leaves on the left
    vout_bar = Box(ring.right + WIDE_SPACE, array.bottom, ring.right + WIDE_SPACE + 4.0, array.top)
    block.rect("metal3", vout_bar)
    block.rect("metal3", Box(lower_strap.right + lower_x - 1.0, array.bottom, vout_bar.right, PASS_FINGER / 2 - 0.3))
    block.rect("metal3", Box(upper_strap.right + upper_x - 1.0, mirror_y - PASS_FINGER / 2 + 0.3, vout_bar.right,
                             array.top))
    vin_bar = Box(well.left - 4.0, vin_strap.bottom, strap_left + 1.0, vin_strap.top)
    block.rect("metal3", vin_bar)

    # clamp diodes below the array, each in its own well
    clamp, clamp_well, clamp_source, clamp_drain = clamp_cell(layout)
    y = well.bottom - WELL_SPACE - clamp_well.top
    x = well.left + 2.0 - clamp_well.left
    placed = []
    for _ in range(CLAMP_COUNT):
        block.place(clamp, x, y)
        placed.append((shifted(clamp_well, x, y), shifted(clamp_source, x, y), shifted(clamp_drain, x, y)))
        x += clamp_well.width + WELL_SPACE
    band_top = well.bottom - WELL_SPACE
    clamp_bottom = min(box[0].bottom for box in placed)

    # the diodes in series, in metal2
    for (_, _, drain_bar), (_, source_bar, _) in zip(placed, placed[1:]):
        a = Box(drain_bar.right - 0.4, drain_bar.bottom, drain_bar.right, drain_bar.top)
        b = Box(source_bar.left, source_bar.bottom, source_bar.left + 0.4, source_bar.top)
        block.vias("metal1", "metal2", a)
        block.vias("metal1", "metal2", b)
        turn = a.right + 0.6
        block.wire("metal2", [(a.x, a.y), (turn, a.y), (turn, b.y), (b.x, b.y)], 0.3)

    # vin into the first, g out of the last
    first_source = placed[0][1]
    vin_tap = Box(first_source.left, first_source.bottom, first_source.left + 0.6, first_source.top)
    block.vias("metal1", "metal3", vin_tap)
    block.wire("metal3", [(vin_tap.x, vin_tap.y), (vin_bar.left + 1.0, vin_tap.y), (vin_bar.left + 1.0, vin_bar.y)], 1.0)
    block.port("metal3", "vin", Box(vin_bar.left, vin_bar.bottom, vin_bar.left + 2.0, vin_bar.top))
    last_drain = placed[-1][2]
    g_tap = Box(last_drain.right - 0.4, last_drain.bottom, last_drain.right, last_drain.top)
    block.vias("metal1", "metal2", g_tap)
    gate_tap = Box(gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.bottom + 0.6)
    block.vias("metal1", "metal2", gate_tap)
    route_y = band_top + WELL_SPACE / 2
    block.wire("metal2", [(gate_tap.x, gate_tap.y), (gate_tap.x, route_y), (g_tap.right + 0.8, route_y),
                          (g_tap.right + 0.8, g_tap.y), (g_tap.x, g_tap.y)], 0.4)
    block.port("metal2", "g", around(gate_tap.x, route_y, 0.4, 0.4))

    # bleed resistor under the vout bar, its ends on top, and the switch beside it
    chain, first, last = resistor_chain(layout, "ldo_pass_bleed", BLEED_WIDTH, BLEED_LENGTH, BLEED_SEGMENTS)
    outline = chain.outline()
    resistor_top = band_top - 1.0
    dx, dy = vout_bar.right - outline.right, resistor_top - outline.top
    block.place(chain, dx, dy)
    bleed = shifted(outline, dx, dy)
    ends = [shifted(first, dx, dy), shifted(last, dx, dy)]
    switch = block.device("nmos", ends[0].left - 3.0 - 1.32, clamp_bottom - 1.5 - PASS_FINGER,
                          w=SWITCH_WIDTH, l=SWITCH_LENGTH, ng=SWITCH_FINGERS)
    source_left, drain, source_right = switch.strips
    enable = block.gate_strap(switch, below=True)

    # vout down the right side, nb across to the switch drain
    block.vias("metal1", "metal3", ends[-1])
    block.rect("metal3", Box(vout_bar.left, ends[-1].bottom, vout_bar.right, vout_bar.bottom))
    block.rect("metal3", Box(ends[-1].left, ends[-1].bottom, vout_bar.right, ends[-1].top))
    block.port("metal3", "vout", Box(vout_bar.left, vout_bar.y - 1.0, vout_bar.right, vout_bar.y + 1.0))
    nb = Box(drain.left, ends[0].bottom, ends[0].right, ends[0].top)
    block.rect("metal1", nb)
    block.rect("metal1", Box(drain.left, switch.activ.top - 0.1, drain.right, nb.top))

    # switch sources onto a tie row, enable out in metal2
    activ = switch.activ
    tie = block.tie_row(Box(activ.left - 2.0, activ.bottom, activ.left - 1.22, activ.top)).activ
    sources = block.strip_vias([source_left, source_right], activ.bottom + 0.3, activ.bottom + 2.0)
    block.rect("metal2", Box(tie.left, sources.bottom, sources.right, sources.top))
    block.vias("metal1", "metal2", Box(tie.left, sources.bottom, tie.right, sources.top))
    enable_tap = Box(enable.left, enable.bottom, enable.right, enable.top)
    block.vias("metal1", "metal2", enable_tap)
    block.port("metal2", "en_int", Box(enable_tap.left, enable_tap.bottom - 1.0, enable_tap.right, enable_tap.top))

    # substrate ring round everything, vss taken off its bottom side
    inner = Box(well.left - 1.0, min(enable.bottom, bleed.bottom) - 1.5, vout_bar.right + 1.0,
                well.top + 1.0)
    outer = block.guard_ring("p", inner, 0.6)
    vss_tap = Box(tie.left, outer.bottom, tie.right + 1.0, inner.bottom)
    block.vias("metal1", "metal2", vss_tap)
    block.rect("metal2", Box(tie.left, vss_tap.bottom, tie.right, sources.top))
    block.port("metal2", "vss", vss_tap)
    return block


# ldo_bias, as in cells/ldo_bias.spice
BIAS_SWITCH_N = dict(w=0.5, l=0.13)   # xi1n, xd1, xd4, xr5, xb5, xb7n, xv6n, xd8n, xa12, xa13, xa14n, xh5n
BIAS_LOGIC_N = dict(w=1.0, l=0.13)    # xa5 to xa8, xd7, xa9n, xh3
BIAS_LOGIC_P = dict(w=1.0, l=0.13)    # xi1p, xr1, xb7p, xv6p, xa1 to xa4, xd6, xd8p, xa14p, xh2, xh5p
BIAS_SWITCH_P = dict(w=0.5, l=0.13)   # xd2, xd3, xb4, xv4
BIAS_WIDE_P = dict(w=2.0, l=0.13)     # xa9p, xa10, xa11
BIAS_UNIT_N = dict(w=2.0, l=2.0)      # xm1, xm2a to xm2d, xm5, xr4
BIAS_UNIT_P = dict(w=4.0, l=2.0)      # xm3, xm4, xm6, xd5
START_PULLUP = dict(w=0.5, l=10.0)    # xs1
START_SENSE = dict(w=1.0, l=1.0)      # xs2
START_SWITCH = dict(w=1.0, l=0.5)     # xs3
OK_SOURCE = dict(w=2.0, l=2.0)        # xb1
OK_SINK = dict(w=1.55, l=2.0)         # xb2
OK_EXTRA = dict(w=0.5, l=4.0)         # xb3
SLOW_INVERTER = dict(w=0.5, l=0.5)    # xb6p, xb6n, xv5p, xv5n
SUPPLY_SOURCE = dict(w=0.7, l=2.0)    # xv1
SUPPLY_SINK = dict(w=0.5, l=2.0)      # xv2
TRICKLE = dict(w=0.5, l=8.0)          # xv3, xh1
TIMER_INVERTER = dict(w=0.5, l=1.0)   # xh4p, xh4n
CORE_RESISTOR_WIDTH = 0.5             # xrs
CORE_RESISTOR_LENGTH = 40.0
REFERENCE_WIDTH = 0.5                 # xr2 and xr3 in series through rm
REFERENCE_LENGTH = 760.0
DELAY_SIDE = 30.0                     # xcd
HANDOVER_SIDE = 14.0                  # xch

# name: kind, drain, gate, source, size
BIAS_DEVICES = {
    "xi1p": ("p", "enb", "en", "vdd", BIAS_LOGIC_P),
    "xi1n": ("n", "enb", "en", "vss", BIAS_SWITCH_N),
    "xm1": ("n", "nbias", "nbias", "vss", BIAS_UNIT_N),
    "xm2a": ("n", "pc", "nbias", "ns", BIAS_UNIT_N),
    "xm2b": ("n", "pc", "nbias", "ns", BIAS_UNIT_N),
    "xm2c": ("n", "pc", "nbias", "ns", BIAS_UNIT_N),
    "xm2d": ("n", "pc", "nbias", "ns", BIAS_UNIT_N),
    "xm3": ("p", "nbias", "pc", "vdd", BIAS_UNIT_P),
    "xm4": ("p", "pc", "pc", "vdd", BIAS_UNIT_P),
    "xm5": ("n", "pbias", "nbias", "vss", BIAS_UNIT_N),
    "xm6": ("p", "pbias", "pbias", "vdd", BIAS_UNIT_P),
    "xs1": ("p", "su", "enb", "vdd", START_PULLUP),
    "xs2": ("n", "su", "nbias", "vss", START_SENSE),
    "xs3": ("n", "pc", "su", "nbias", START_SWITCH),
    "xd1": ("n", "nbias", "enb", "vss", BIAS_SWITCH_N),
    "xd2": ("p", "pc", "en", "vdd", BIAS_SWITCH_P),
    "xd3": ("p", "pbias", "en", "vdd", BIAS_SWITCH_P),
    "xd4": ("n", "su", "enb", "vss", BIAS_SWITCH_N),
    "xr1": ("p", "rt", "enb", "vdd", BIAS_LOGIC_P),
    "xr4": ("n", "r", "r", "vss", BIAS_UNIT_N),
    "xr5": ("n", "r", "enb", "vss", BIAS_SWITCH_N),
    "xb1": ("p", "c", "pbias", "vdd", OK_SOURCE),
    "xb2": ("n", "c", "r", "vss", OK_SINK),
    "xb3": ("p", "bh", "pbias", "vdd", OK_EXTRA),
    "xb4": ("p", "c", "okb", "bh", BIAS_SWITCH_P),
    "xb5": ("n", "c", "enb", "vss", BIAS_SWITCH_N),
    "xb6p": ("p", "okb", "c", "vdd", SLOW_INVERTER),
    "xb6n": ("n", "okb", "c", "vss", SLOW_INVERTER),
    "xb7p": ("p", "bias_ok", "okb", "vdd", BIAS_LOGIC_P),
    "xb7n": ("n", "bias_ok", "okb", "vss", BIAS_SWITCH_N),
    "xv1": ("p", "v", "nbias", "vdd", SUPPLY_SOURCE),
    "xv2": ("n", "v", "nbias", "vss", SUPPLY_SINK),
    "xv3": ("p", "vh", "nbias", "vdd", TRICKLE),
    "xv4": ("p", "v", "vokb", "vh", BIAS_SWITCH_P),
    "xv5p": ("p", "vokb", "v", "vdd", SLOW_INVERTER),
    "xv5n": ("n", "vokb", "v", "vss", SLOW_INVERTER),
    "xv6p": ("p", "vdd_ok", "vokb", "vdd", BIAS_LOGIC_P),
    "xv6n": ("n", "vdd_ok", "vokb", "vss", BIAS_SWITCH_N),
    "xa1": ("p", "na", "en", "vdd", BIAS_LOGIC_P),
    "xa2": ("p", "na", "vdd_ok", "vdd", BIAS_LOGIC_P),
    "xa3": ("p", "na", "bias_ok", "vdd", BIAS_LOGIC_P),
    "xa4": ("p", "na", "vin_ok", "vdd", BIAS_LOGIC_P),
    "xa5": ("n", "na", "en", "a1", BIAS_LOGIC_N),
    "xa6": ("n", "a1", "vdd_ok", "a2", BIAS_LOGIC_N),
    "xa7": ("n", "a2", "bias_ok", "a3", BIAS_LOGIC_N),
    "xa8": ("n", "a3", "vin_ok", "vss", BIAS_LOGIC_N),
    "xd5": ("p", "dc", "pbias", "vdd", BIAS_UNIT_P),
    "xd6": ("p", "dly", "na", "dc", BIAS_LOGIC_P),
    "xd7": ("n", "dly", "na", "vss", BIAS_LOGIC_N),
    "xd8p": ("p", "dlyb", "dly", "vdd", BIAS_LOGIC_P),
    "xd8n": ("n", "dlyb", "dly", "vss", BIAS_SWITCH_N),
    "xa10": ("p", "no1", "na", "vdd", BIAS_WIDE_P),
    "xa11": ("p", "nor", "dlyb", "no1", BIAS_WIDE_P),
    "xa12": ("n", "nor", "na", "vss", BIAS_SWITCH_N),
    "xa13": ("n", "nor", "dlyb", "vss", BIAS_SWITCH_N),
    "xa14p": ("p", "nq", "nor", "vdd", BIAS_LOGIC_P),
    "xa14n": ("n", "nq", "nor", "vss", BIAS_SWITCH_N),
    "xa9p": ("p", "en_int", "nq", "vdd", BIAS_WIDE_P),
    "xa9n": ("n", "en_int", "nq", "vss", BIAS_LOGIC_N),
    "xh1": ("p", "hc", "pbias", "vdd", TRICKLE),
    "xh2": ("p", "hd", "nq", "hc", BIAS_LOGIC_P),
    "xh3": ("n", "hd", "nq", "vss", BIAS_LOGIC_N),
    "xh4p": ("p", "hdb", "hd", "vdd", TIMER_INVERTER),
    "xh4n": ("n", "hdb", "hd", "vss", TIMER_INVERTER),
    "xh5p": ("p", "run", "hdb", "vdd", BIAS_LOGIC_P),
    "xh5n": ("n", "run", "hdb", "vss", BIAS_SWITCH_N),
    "dummy_n": ("n", "vss", "vss", "vss", BIAS_UNIT_N),
    "dummy_p": ("p", "vdd", "vdd", "vdd", BIAS_UNIT_P),
}

# columns of (pmos, nmos), pair by pair from the bottom; each pair is an n row and a p row
# whose gates face each other across a gate channel
BIAS_PAIRS = [
    [("xr1", "xr4"), (None, "xr5"), ("xi1p", "xi1n"), ("xd2", "xs3"), ("xd3", "xd1"), (None, "xs2"), (None, "xd4"),
     (None, "dummy_n"), ("dummy_p", "xm2a"), ("xm3", "xm2b"), ("xm6", "xm1"), ("xd5", "xm5"), ("xm4", "xm2c"),
     ("dummy_p", "xm2d"), (None, "dummy_n")],
    [("xb1", "xb2"), ("xb3", "xb5"), ("xb4", None), ("xb6p", "xb6n"), ("xb7p", "xb7n"), ("xs1", None),
     ("xv1", "xv2"), ("xv3", None), ("xv4", None), ("xv5p", "xv5n"), ("xv6p", "xv6n")],
    [("xh1", None), ("xh2", "xh3"), ("xh4p", "xh4n"), ("xh5p", "xh5n"), ("xd6", "xd7"), ("xd8p", "xd8n"),
     ("xa1", "xa5"), ("xa2", "xa6"), ("xa3", "xa7"), ("xa4", "xa8"), ("xa10", "xa12"), ("xa11", "xa13"),
     ("xa14p", "xa14n"), ("xa9p", "xa9n")],
]
BIAS_PORTS = ["en", "vin_ok", "en_int", "run", "nbias", "pbias"]
BIAS_MATCHED = [("xm2a", "xm2b", "xm2c", "xm2d"), ("xm1", "xm5"), ("xm3", "xm4"), ("xm6", "xd5")]

BIAS_SLOT_GAP = 0.6
BIAS_GATE_OFFSET = 0.4
BIAS_TRACK_PITCH = 0.56
BIAS_COLUMN_PITCH = 0.6
BIAS_TIE_HEIGHT = 1.0


class BiasChannel:
    """a band of metal2 tracks, one for each net, reached by stubs from the rows on either side"""

    def __init__(self, nets, bottom, margin):
        self.nets = sorted(nets)
        self.tracks = {net: bottom + margin + index * BIAS_TRACK_PITCH for index, net in enumerate(self.nets)}
        self.top = bottom + 2 * margin + max(len(self.nets) - 1, 0) * BIAS_TRACK_PITCH
        self.pins = {net: [] for net in self.nets}

    def draw(self, drawing):
        for net in self.nets:
            low, high = min(self.pins[net]) - 0.15, max(self.pins[net]) + 0.15
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            y = self.tracks[net]
            drawing.rect("metal2", Box(low, y - 0.15, high, y + 0.15))


def row_supply(kind):
    return "vdd" if kind == "p" else "vss"


def row_stub(drawing, x, start, end):
    drawing.rect("metal1", Box(x - 0.105, min(start, end), x + 0.105, max(start, end)))


def stub_to_track(drawing, channel, net, x, start):
    y = channel.tracks[net]
    row_stub(drawing, x, start, y + (0.145 if y > start else -0.145))
    drawing.rect("via1", around(x, y, 0.19, 0.19))
    channel.pins[net].append(x)


def reach_track(drawing, channel, net, x):
    """a via2 from a metal3 wire at x down onto the net's track, which is stretched to meet it"""
    drawing.rect("via2", around(x, channel.tracks[net], 0.19, 0.19))
    channel.pins[net].append(x)


def bias_rows(block):
    """devices of every row, centred on columns that both rows of a pair share"""
    rows = []
    for index, pair in enumerate(BIAS_PAIRS):
        found = {"p": [], "n": []}
        x = 0.0
        for column in pair:
            devices = []
            for name in column:
                if name is None:
                    continue
                kind, _, _, _, size = BIAS_DEVICES[name]
                devices.append((name, block.device("pmos" if kind == "p" else "nmos", 0.0, 0.0, **size)))
            width = max(device.activ.width for _, device in devices)
            for name, device in devices:
                found[BIAS_DEVICES[name][0]].append((name, device, x + width / 2))
            x += width + BIAS_SLOT_GAP
        order = ("n", "p") if index % 2 == 0 else ("p", "n")
        for kind, up in zip(order, (True, False)):
            height = max(BIAS_DEVICES[name][4]["w"] for name, _, _ in found[kind])
            rows.append(dict(kind=kind, up=up, devices=found[kind], height=height))
    return rows


def bias_stack(rows):
    """heights of ties, channels and rows, bottom to top; each pair is mirrored about the tie below it"""

    def sd_nets(row):
        nets = set()
        for name, _, _ in row["devices"]:
            kind, drain, _, source, _ = BIAS_DEVICES[name]
            nets |= {drain, source} - {row_supply(kind)}
        return nets

    ties = [("vss", 0.0)]
    channels = []
    y = BIAS_TIE_HEIGHT
    for lower, upper in zip(rows[0::2], rows[1::2]):
        lower["sd"] = BiasChannel(sd_nets(lower), y, 0.6)
        lower["edge"] = lower["sd"].top + lower["height"]
        gate_nets = {BIAS_DEVICES[name][2] for row in (lower, upper) for name, _, _ in row["devices"]
                     if not name.startswith("dummy")}
        lower["gate"] = upper["gate"] = BiasChannel(gate_nets, lower["edge"], 0.9)
        upper["edge"] = lower["gate"].top
        upper["sd"] = BiasChannel(sd_nets(upper), upper["edge"] + upper["height"], 0.6)
        y = upper["sd"].top
        if len(channels) == 3:
            y = max(y, BIAS_TIE_HEIGHT / 2 + CORE_RESISTOR_LENGTH + 1.6)
        channels += [lower["sd"], lower["gate"], upper["sd"]]
        ties.append((row_supply(upper["kind"]), y))
        y += BIAS_TIE_HEIGHT
    return ties, channels


def bias_device(block, row, name, device, tie):
    kind, drain, gate_net, source, _ = BIAS_DEVICES[name]
    sign = 1 if row["up"] else -1
    edge = row["edge"]
    activ, gate = device.activ, device.gates[0]
    strips = sorted(device.strips, key=lambda box: box.x)
    far = activ.bottom if row["up"] else activ.top
    if name.startswith("dummy"):
        # gate contacted on the tie side and shorted to both strips, so the match drops it
        outer = far - sign * 0.55
        block.rect("poly", Box(gate.left, min(far, outer), gate.right, max(far, outer)))
        block.rect("cont", around(gate.x, far - sign * 0.40, 0.16, 0.16))
        block.rect("metal1", Box(strips[0].left, min(far + sign * 0.1, tie.y), strips[-1].right,
                                 max(far + sign * 0.1, tie.y)))
        return

    # gate contact off centre, left for a pmos and right for an nmos, so facing gates never meet
    x = gate.x + (-BIAS_GATE_OFFSET if kind == "p" else BIAS_GATE_OFFSET)
    near, outer = edge + sign * 0.25, edge + sign * 0.55
    block.rect("poly", Box(gate.left, min(edge, outer), gate.right, max(edge, outer)))
    block.rect("poly", Box(min(gate.left, x - 0.15), min(near, outer), max(gate.right, x + 0.15), max(near, outer)))
    block.rect("cont", around(x, edge + sign * 0.40, 0.16, 0.16))
    stub_to_track(block, row["gate"], gate_net, x, edge + sign * 0.27)

    for strip, net in zip(strips, (source, drain)):
        if net == row_supply(kind):
            row_stub(block, strip.x, far + sign * 0.1, tie.y)
        else:
            stub_to_track(block, row["sd"], net, strip.x, far + sign * 0.1)


def resistor_link(block, channel, net, end):
    """a resistor's end up to metal3 and along it to the net's track"""
    landing = Box(end.left, end.bottom, end.right, end.top + 0.25)
    block.vias("metal1", "metal3", landing)
    y = channel.tracks[net]
    block.rect("metal3", Box(end.x - 0.15, min(y - 0.15, landing.bottom), end.x + 0.15, max(y + 0.15, landing.top)))
    reach_track(block, channel, net, end.x)


def cap_link(block, cap, channel, net, vss_y):
    """top plate to the net's track beside the cap, bottom plate down a metal3 wire to vss at vss_y"""
    plate, bottom = cap.outline("topmetal1"), cap.outline("metal5")
    y = channel.tracks[net]
    landing = Box(bottom.right + WIDE_SPACE, y - 1.0, bottom.right + WIDE_SPACE + 2.2, y + 1.0)
    block.rect("topmetal1", Box(plate.right - 1.0, landing.bottom, landing.right, landing.top))
    block.vias("metal3", "topmetal1", landing)
    reach_track(block, channel, net, landing.left + 0.3)
    vss_landing = bottom_tab(block, cap, bottom.bottom + 1.0, to="metal3")
    x = vss_landing.x
    wire = Box(x - 0.3, min(vss_y - 0.3, vss_landing.bottom), x + 0.3, max(vss_y + 0.3, vss_landing.top))
    if wire.top + WIDE_SPACE > landing.bottom:
        raise ValueError(f"{net} track too low beside its cap")
    block.rect("metal3", wire)
    return Box(x - 0.3, vss_y - 0.3, x + 0.3, vss_y + 0.3)


def draw_bias(layout):
    block = Drawing(layout, "ldo_bias")
    rows = bias_rows(block)
    tie_levels, channels = bias_stack(rows)

    # rows onto their gate edges
    for row in rows:
        for name, device, centre in row["devices"]:
            activ = device.activ
            device.move(centre - activ.x, row["edge"] - (activ.top if row["up"] else activ.bottom))
    centres = {name: device.gates[0].x for row in rows for name, device, _ in row["devices"]}
    for group in BIAS_MATCHED:
        centre = sum(centres[name] for name in group) / len(group)
        print(f"ldo_bias {', '.join(group)}: centroid at {centre:.2f} um")
    bounds = [device.bounds for row in rows for _, device, _ in row["devices"]]
    left = min(box.left for box in bounds) - 1.0
    right = max(box.right for box in bounds) + 1.0
    ties = [(net, Box(left, y, right, y + BIAS_TIE_HEIGHT)) for net, y in tie_levels]
    for index, row in enumerate(rows):
        row["tie"] = ties[index // 2 + (0 if row["up"] else 1)][1]

    for row in rows:
        for name, device, _ in row["devices"]:
            bias_device(block, row, name, device, row["tie"])
    for row in rows:
        if row["kind"] != "p":
            continue
        implant = row["devices"][0][1].outline("psd")
        for _, device, _ in row["devices"][1:]:
            implant = implant.joined(device.outline("psd"))
        block.rect("psd", implant)
        tie = row["tie"]
        if row["up"]:
            block.rect("nwell", Box(left, tie.bottom - 0.31, right, row["edge"] + 0.31))
        else:
            block.rect("nwell", Box(left, row["edge"] - 0.31, right, tie.top + 0.31))
    for net, box in ties:
        if net == "vss":
            block.tie_row(box)
        else:
            block.tap("n", Box(box.left + 0.4, box.bottom, box.right - 0.4, box.top))

    def channel_of(net, among, highest=False):
        found = [channel for channel in among if net in channel.nets]
        return max(found, key=lambda channel: channel.tracks[net]) if highest else found[0]

    # inner column: the timer cap beside the hand-over devices, the core resistor under it
    lower_channels, upper_channels = channels[:6], channels[6:]
    low_tie, mid_tie, top_tie = ties[0][1], ties[2][1], ties[3][1]
    handover = block.device("cmim", 0.0, 0.0, w=HANDOVER_SIDE, l=HANDOVER_SIDE)
    plate = handover.outline("metal5")
    lowest, highest = mid_tie.top + 1.5, top_tie.bottom - 1.5 - plate.height
    candidates = [channel for channel in upper_channels if "hd" in channel.nets]
    for channel in sorted(candidates, key=lambda channel: -channel.tracks["hd"]):
        y = channel.tracks["hd"]
        bottom = min(max(y - plate.height / 2, lowest), highest)
        if bottom + 3.6 <= y <= bottom + plate.height - 1.0:
            break
    else:
        raise ValueError("no hd track beside the timer cap")
    handover.move(left - 1.5 - 2.2 - WIDE_SPACE - plate.right, bottom - plate.bottom)
    plate = handover.outline("metal5")
    feet = [cap_link(block, handover, channel, "hd", mid_tie.y)]

    # one straight segment, because every contact end adds to the resistance that sets the core current
    core = block.device("rppd", 0.0, 0.0, w=CORE_RESISTOR_WIDTH, l=CORE_RESISTOR_LENGTH)
    ground = min(core.shapes("metal1"), key=lambda box: box.y)
    core.move(left - 2.0 - core.bounds.right, low_tie.y - ground.y)
    ground, top_end = sorted(core.shapes("metal1"), key=lambda box: box.y)
    outline = core.bounds
    if top_end.top + 0.25 + 0.6 > mid_tie.bottom:
        raise ValueError("no room for the core resistor under the middle tie")
    block.cuts("via1", ground, 0.05)
    resistor_link(block, channel_of("ns", lower_channels), "ns", top_end)
    inner = min(plate.left, outline.left) - 2.0

    # outer column: the delay cap, the reference resistor under it
    delay = block.device("cmim", 0.0, 0.0, w=DELAY_SIDE, l=DELAY_SIDE)
    plate = delay.outline("metal5")
    delay.move(inner - 2.2 - WIDE_SPACE - plate.right, top_tie.bottom - 1.5 - plate.top)
    plate = delay.outline("metal5")
    feet.append(cap_link(block, delay, channel_of("dly", upper_channels, highest=True), "dly", mid_tie.y))
    block.rect("metal1", Box(feet[-1].left, mid_tie.bottom, mid_tie.left + 0.4, mid_tie.top))
    for foot in feet:
        block.vias("metal1", "metal3", Box(foot.left, mid_tie.bottom, foot.right, mid_tie.top))

    height = plate.bottom - low_tie.top - 4.3
    segments = 2 * math.ceil(REFERENCE_LENGTH / height / 2)
    chain, first, last = resistor_chain(layout, "ldo_bias_reference", REFERENCE_WIDTH, REFERENCE_LENGTH, segments)
    outline = chain.outline()
    dx, dy = inner - outline.right, plate.bottom - 1.5 - outline.top
    block.place(chain, dx, dy)
    resistor_link(block, channel_of("r", lower_channels), "r", shifted(last, dx, dy))
    resistor_link(block, channel_of("rt", lower_channels), "rt", shifted(first, dx, dy))
    outer_left = min(plate.left, shifted(outline, dx, dy).left) - 1.0

    # supplies and the ports that span pairs on a spine at the right, other nets on a column near their pins
    places = {}
    for channel in channels:
        for net in channel.nets:
            places.setdefault(net, []).append(channel)
    shared = [net for net in sorted(places) if len(places[net]) > 1]
    order = ["vdd", "vss"] + [net for net in BIAS_PORTS if net in shared]
    columns = {net: right + 1.0 + index * BIAS_COLUMN_PITCH for index, net in enumerate(order)}
    outer_right = right + 1.0 + len(order) * BIAS_COLUMN_PITCH + 0.6
    for net in ("vdd", "vss"):
        x = columns[net]
        boxes = [box for tie_net, box in ties if tie_net == net]
        for box in boxes:
            block.rect("metal1", Box(box.right - 0.4, box.bottom, x + 0.15, box.top))
            block.vias("metal1", "metal3", Box(x - 0.15, box.bottom, x + 0.15, box.top))
        block.rect("metal3", Box(x - 0.15, boxes[0].bottom, x + 0.15, boxes[-1].top))
    taken = []
    for net in shared:
        ys = [channel.tracks[net] for channel in places[net]]
        low, high = min(ys) - 0.15, max(ys) + 0.15
        if net in columns:
            x = columns[net]
        else:
            pins = [x for channel in places[net] for x in channel.pins[net]]
            start = snap(sum(pins) / len(pins))
            steps = [start + BIAS_COLUMN_PITCH * (step // 2 + 1) * (1 if step % 2 else -1) for step in range(200)]
            x = next(x for x in [start] + steps if left + 0.3 <= x <= right - 0.3 and
                     all(abs(x - other) >= BIAS_COLUMN_PITCH - 1e-6 or high + 0.3 < bottom or low - 0.3 > top
                         for other, bottom, top in taken))
            taken.append((x, low, high))
        block.rect("metal3", Box(x - 0.15, low, x + 0.15, high))
        for channel in places[net]:
            reach_track(block, channel, net, x)

    # signal ports on the right edge, each at the end of one of its tracks
    for net in BIAS_PORTS:
        channel = places[net][0]
        channel.pins[net].append(outer_right - 0.15)
        y = channel.tracks[net]
        block.port("metal2", net, Box(outer_right - 0.6, y - 0.15, outer_right, y + 0.15))
    for channel in channels:
        channel.draw(block)

    # supply straps along the bottom and top edges
    for tie, net, bottom, top in ((low_tie, "vss", -0.31, 0.0), (top_tie, "vdd", 0.0, 0.31)):
        strap = Box(outer_left, tie.bottom + bottom, outer_right, tie.top + top)
        block.rect("metal2", strap)
        block.cuts("via1", Box(tie.left + 0.4, tie.bottom, tie.right - 0.4, tie.top), 0.05)
        block.port("metal2", net, strap)
    return block


# ldo_cbuf, as in cells/ldo_cbuf.spice
MILLER_SIDE = 23.1        # xcm
BIAS_CAP_SIDE = 10.0      # xcb
BUFFER = dict(w=20.0, l=0.13, ng=2)        # xmcg
SINK = dict(w=28.0, l=2.0, ng=14)          # xmb, one of two rows in parallel
SINK_ROW_GAP = 1.0
REPLICA_SOURCE = dict(w=4.0, l=2.0, ng=1)  # xmbp
REPLICA_DIODE = dict(w=1.0, l=0.13, ng=1)  # xmbr
REPLICA_WIDTH = 0.5       # xrb
REPLICA_LENGTH = 96.0
REPLICA_SEGMENTS = 6


def topmetal_tab(drawing, cap, direction, to="metal2", x=None):
    """a topmetal1 tab out of a cap's top plate, with vias down beyond its bottom plate"""
    plate, bottom = cap.outline("topmetal1"), cap.outline("metal5")
    half = TOPMETAL_WIDTH / 2
    if direction == "up":
        x = plate.x if x is None else x
        landing = Box(x - half, bottom.top + WIDE_SPACE, x + half, bottom.top + WIDE_SPACE + 2.2)
        tab = Box(landing.left, plate.top - 1.0, landing.right, landing.top)
    else:
        landing = Box(bottom.right + WIDE_SPACE, plate.y - half, bottom.right + WIDE_SPACE + 2.2, plate.y + half)
        tab = Box(plate.right - 1.0, landing.bottom, landing.right, landing.top)
    drawing.rect("topmetal1", tab)
    drawing.vias(to, "topmetal1", landing)
    return landing


def bottom_tab(drawing, cap, y, to="metal2"):
    """vias down from a landing beside a cap's bottom plate, at height y"""
    plate = cap.outline("metal5")
    landing = Box(plate.right, y - 1.0, plate.right + 2.2, y + 1.0)
    drawing.vias(to, "metal5", landing)
    return landing


def draw_cbuf(layout):
    block = Drawing(layout, "ldo_cbuf")

    # caps on the left, the miller cap above the bias cap
    miller = block.device("cmim", 0.0, 0.0, w=MILLER_SIDE, l=MILLER_SIDE)
    bias_cap = block.device("cmim", 0.0, 0.0, w=BIAS_CAP_SIDE, l=BIAS_CAP_SIDE)
    bias_cap.move(0.0, miller.outline("metal5").bottom - 2.0 - bias_cap.outline("metal5").top)
    vout = topmetal_tab(block, miller, "up", to="metal3")
    block.port("metal3", "vout", vout)

    # buffer and sink side by side, the sink on the block's right edge in two rows
    devices_x = miller.outline("metal5").right + 4.5
    devices_y = 5.0
    buffer = block.device("nmos", devices_x, devices_y, **BUFFER)
    lower = block.device("nmos", buffer.activ.right + 3.0, devices_y, **SINK)
    upper = block.device("nmos", buffer.activ.right + 3.0, devices_y, **SINK)
    upper.move(0.0, lower.activ.top + SINK_ROW_GAP - upper.activ.bottom)
    buffer_source = [buffer.strips[0], buffer.strips[-1]]

    # x from the miller cap's bottom plate to the buffer source and the drains, which face each other
    x_strap = block.strip_vias(buffer_source + upper.strips[1::2], upper.activ.bottom + 0.05,
                               upper.activ.bottom + 0.8)
    lower_x = block.strip_vias(lower.strips[1::2], lower.activ.top - 0.8, lower.activ.top - 0.05)
    block.rect("metal2", Box(lower_x.right - 0.5, lower_x.bottom, lower_x.right, x_strap.top))
    x_landing = bottom_tab(block, miller, x_strap.y)
    block.rect("metal2", Box(x_landing.left, x_strap.bottom, x_strap.left + 0.3, x_strap.top))

    # d straight up in metal3
    top = buffer.activ.top
    d_band = block.strip_vias([buffer.strips[1]], devices_y + 0.3, devices_y + 2.2, layer="metal3")
    d_top = max(vout.top, top + 2.0)
    block.rect("metal3", Box(d_band.left, d_band.bottom, d_band.right, d_top))
    block.port("metal3", "d", Box(d_band.left, d_top - 1.0, d_band.right, d_top))

    # sink gates joined on the right
    nbias = block.gate_strap(lower)
    upper_gate = block.gate_strap(upper, below=False)
    bar = Box(lower.activ.right + 0.4, nbias.bottom, lower.activ.right + 0.8, upper_gate.top)
    block.rect("metal1", bar)
    block.rect("metal1", Box(nbias.right - 0.2, nbias.bottom, bar.right, nbias.top))
    block.rect("metal1", Box(upper_gate.right - 0.2, upper_gate.bottom, bar.right, upper_gate.top))
    nbias_tap = Box(nbias.left, nbias.bottom, nbias.left + 1.0, nbias.top)
    block.vias("metal1", "metal2", nbias_tap)
    block.port("metal2", "nbias", Box(nbias_tap.left, nbias_tap.bottom - 0.8, nbias_tap.right, nbias_tap.top))

    # sources on the outer halves, joined in metal3 on the right
    vss_strap = block.strip_vias(lower.strips[0::2], lower.activ.bottom + 0.05, lower.activ.bottom + 0.8)
    upper_vss = block.strip_vias(upper.strips[0::2], upper.activ.top - 0.8, upper.activ.top - 0.05)
    for strap in (vss_strap, upper_vss):
        block.vias("metal2", "metal3", Box(strap.right - 0.6, strap.bottom, strap.right, strap.top))
    block.rect("metal3", Box(vss_strap.right - 0.6, vss_strap.bottom, vss_strap.right, upper_vss.top))

    # ties under both devices carry vss
    vcg_gate = block.gate_strap(buffer)
    tie_top = min(nbias.bottom, vcg_gate.bottom) - 1.2
    tie = block.tie_row(Box(buffer.activ.left - 2.5, tie_top - 0.78, lower.activ.right, tie_top)).activ
    vss_drop = Box(vss_strap.right - 1.2, tie.bottom, vss_strap.right, vss_strap.top)
    block.rect("metal2", vss_drop)
    block.vias("metal1", "metal2", Box(vss_drop.left, tie.bottom, vss_drop.right, tie.top))

    # replica: the rppd under the buffer with its ends on top, the source and diode under the sink
    chain, first, last = resistor_chain(layout, "ldo_cbuf_replica", REPLICA_WIDTH, REPLICA_LENGTH, REPLICA_SEGMENTS)
    outline = chain.outline()
    dx, dy = buffer.activ.left - outline.left, tie.bottom - 1.5 - outline.top
    block.place(chain, dx, dy)
    replica = shifted(outline, dx, dy)
    ends = [shifted(first, dx, dy), shifted(last, dx, dy)]
    block.rect("metal1", Box(ends[0].left, ends[0].bottom, ends[0].right, tie.y))

    # the source's well tie runs under it, so the well stays inside the sink's width
    source = block.device("pmos", 0.0, 0.0, **REPLICA_SOURCE)
    source.move(lower.activ.right - 0.5 - source.activ.right, tie.bottom - 2.2 - source.activ.top)
    source_activ = source.activ
    vdd_strip, vcg_strip = source.strips
    well_tie = Box(source_activ.left, source_activ.bottom - 0.86, source_activ.right, source_activ.bottom - 0.46)
    block.tap("n", well_tie)
    block.rect("metal1", Box(vdd_strip.left, well_tie.top - 0.1, vdd_strip.right, source_activ.bottom + 0.1))
    pbias = block.gate_strap(source, below=False)
    block.rect("nwell", Box(source_activ.left - 0.31, well_tie.bottom - 0.31, source_activ.right + 0.31,
                            pbias.top + 0.31))
    vdd_tap = Box(well_tie.left, well_tie.bottom, well_tie.left + 0.8, well_tie.top)
    block.vias("metal1", "metal2", vdd_tap)
    block.port("metal2", "vdd", Box(vdd_tap.left - 0.8, vdd_tap.bottom, vdd_tap.right, vdd_tap.top))
    pbias_tap = Box(pbias.left - 0.6, pbias.bottom, pbias.right, pbias.top)
    block.vias("metal1", "metal2", pbias_tap)
    block.port("metal2", "pbias", Box(pbias_tap.left - 0.8, pbias_tap.bottom, pbias_tap.right, pbias_tap.top))

    diode = block.device("nmos", 0.0, 0.0, **REPLICA_DIODE)
    diode.move(source_activ.left - diode.activ.left, well_tie.bottom - 2.5 - diode.activ.top)
    diode_source, diode_drain = diode.strips
    diode_bar = block.diode(diode, diode_drain)
    r_band = block.strip_vias([diode_source], diode.activ.bottom + 0.2, diode.activ.top - 0.2)
    r_tap = Box(ends[-1].left, ends[-1].bottom, ends[-1].right, ends[-1].top)
    block.vias("metal1", "metal2", r_tap)
    block.wire("metal2", [(r_tap.x, r_tap.y), (r_tap.x, r_band.y), (r_band.left + 0.15, r_band.y)], 0.3)

    # vcg joins the buffer gate, the diode, the source drain and the bias cap's top plate
    vcg_y = diode.activ.bottom - 1.5
    vcg_band = block.strip_vias([vcg_strip], source_activ.bottom + 0.3, source_activ.top - 0.3)
    diode_tap = Box(diode_bar.right - 0.4, diode_bar.bottom, diode_bar.right + 0.2, diode_bar.top)
    block.vias("metal1", "metal2", diode_tap)
    block.wire("metal2", [(vcg_band.x, vcg_band.y), (vcg_band.x + 0.8, vcg_band.y),
                          (vcg_band.x + 0.8, diode_tap.y), (diode_tap.x, diode_tap.y)], 0.4)
    gate_tap = Box(vcg_gate.left, vcg_gate.bottom, vcg_gate.left + 0.6, vcg_gate.top)
    block.vias("metal1", "metal2", gate_tap)
    cap_landing = topmetal_tab(block, bias_cap, "right")
    block.wire("metal2", [(cap_landing.x, cap_landing.y), (cap_landing.x, vcg_y), (diode_tap.right + 0.4, vcg_y),
                          (diode_tap.right + 0.4, diode_tap.y)], 0.4)
    block.rect("metal2", Box(diode_tap.left, diode_tap.bottom, diode_tap.right + 0.6, diode_tap.top))
    block.wire("metal2", [(gate_tap.x, gate_tap.y), (gate_tap.x - 1.2, gate_tap.y), (gate_tap.x - 1.2, vcg_y)], 0.4)

    # bias cap's bottom plate up to the ties in metal3
    vss_landing = bottom_tab(block, bias_cap, bias_cap.outline("metal5").bottom + 1.0, to="metal3")
    riser = (cap_landing.right + replica.left) / 2
    block.wire("metal3", [(vss_landing.x, vss_landing.y), (riser, vss_landing.y), (riser, tie.y),
                          (tie.left + 0.6, tie.y)], 1.0)
    block.vias("metal1", "metal3", Box(tie.left, tie.bottom, tie.left + 1.2, tie.top))
    block.port("metal2", "vss", Box(vss_drop.left, vss_drop.bottom, vss_drop.right, vss_drop.bottom + 1.0))
    return block


# rows of devices between channels of metal3 tracks, joined by metal4 risers
TRACK_WIDTH = 0.3
ROW_TRACK_PITCH = 0.7
RISER_PITCH = 0.8
CHANNEL_MARGIN = 0.5
STUB = 0.21
ITEM_GAP = 1.0
GROUP_GAP = 3.0
STACK_ROW_GAP = 1.0
RING_WIDTH = 0.6
RING_MARGIN = 0.6
TIE_ROW_HEIGHT = 0.78


def mos(kind, drain, gate, source, w, l, ng=1):
    return dict(item="mos", kind=kind, nets=(drain, gate, source), size=dict(w=w, l=l, ng=ng))


def resistor(first, second, w, l, segments):
    return dict(item="resistor", nets=(first, second), w=w, l=l, segments=segments)


def capacitor(top, bottom, side):
    return dict(item="capacitor", nets=(top, bottom), side=side)


class RowChannel:
    def __init__(self):
        self.nets = []
        self.terminals = []

    def add(self, net, x, y):
        if net not in self.nets:
            self.nets.append(net)
        self.terminals.append((net, x, y))

    @property
    def height(self):
        if not self.nets:
            return 0.0
        return 2 * CHANNEL_MARGIN + (len(self.nets) - 1) * ROW_TRACK_PITCH + TRACK_WIDTH

    def place(self, bottom):
        self.bottom = bottom
        self.tracks = {net: bottom + CHANNEL_MARGIN + TRACK_WIDTH / 2 + index * ROW_TRACK_PITCH
                       for index, net in enumerate(self.nets)}
        self.spans = {}
        for net, x, _ in self.terminals:
            left, right = self.spans.get(net, (x, x))
            self.spans[net] = (min(left, x), max(right, x))

    def track(self, net, left, right):
        y = self.tracks[net]
        return Box(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


class Stack:
    """rows of devices, bottom first, each with a channel for its gates and ties below and one for its strips above"""

    def __init__(self, layout, name):
        self.block = Drawing(layout, name)
        self.layout = layout
        self.channels = []
        self.extent = None
        self.y = 0.0
        self.resistors = 0
        self.keepouts = []

    def grow(self, box):
        self.extent = box if self.extent is None else self.extent.joined(box)

    def item(self, spec, x, base, below, above):
        """place one item with its lowest device edge at base, and register its terminals"""
        block = self.block
        if spec["item"] == "mos":
            drain, gate, source = spec["nets"]
            device = block.device(spec["kind"], x, base, **spec["size"])
            device.move(x - device.bounds.left, 0.0)
            activ = device.activ
            for index, strip in enumerate(device.strips):
                band = Box(strip.x - STUB / 2, max(activ.bottom, activ.top - 1.0) + 0.02, strip.x + STUB / 2,
                           activ.top - 0.02)
                block.rect("metal1", band)
                block.cuts("via1", band, 0.01, 0.05)
                above.add(source if index % 2 == 0 else drain, strip.x, band.bottom)
            strap = block.gate_strap(device)
            block.cuts("via1", Box(strap.x - STUB / 2, strap.bottom, strap.x + STUB / 2, strap.top), 0.01, 0.05)
            below.add(gate, strap.x, strap.top)
            return device, device.bounds.joined(strap)
        if spec["item"] == "resistor":
            first, second = spec["nets"]
            self.resistors += 1
            name = f"{self.block.name}_resistor{self.resistors}"
            chain, head, tail = resistor_chain(self.layout, name, spec["w"], spec["l"], spec["segments"])
            outline = chain.outline()
            dx, dy = x - outline.left, base - outline.bottom
            block.place(chain, dx, dy)
            for net, end in ((first, shifted(head, dx, dy)), (second, shifted(tail, dx, dy))):
                block.vias("metal1", "metal2", end)
                above.add(net, end.x, end.bottom)
            return None, shifted(outline, dx, dy)
        top_net, bottom_net = spec["nets"]
        cap = block.device("cmim", 0.0, 0.0, w=spec["side"], l=spec["side"])
        cap.move(x - cap.outline("metal5").left, base - cap.outline("metal5").bottom)
        plate = cap.outline("metal5")
        landing = topmetal_tab(block, cap, "up")
        bottom = bottom_tab(block, cap, plate.top - 1.0)
        above.add(top_net, landing.x, landing.bottom)
        above.add(bottom_net, bottom.x, bottom.bottom)
        self.keepouts += [plate.joined(landing).joined(bottom)]
        return cap, plate.joined(landing).joined(bottom)

    def group(self, kind, specs, tie, x, base, below, above, tie_bottom):
        """place one group of items from x and give its wells, rings and ties; returns the group's outline"""
        block = self.block
        placed = []
        for spec in specs:
            device, box = self.item(spec, x, base, below, above)
            placed.append((spec, device, box))
            x = box.right + ITEM_GAP + (2 * WELL_MARGIN + 0.5 if kind == "own" else 0.0)
        items = placed[0][2]
        for _, _, box in placed[1:]:
            items = items.joined(box)
        region = items

        if kind == "own":
            wells = []
            for spec, device, box in placed:
                activ = device.activ
                source = device.strips[0]
                tap = Box(activ.left - 0.86, activ.bottom, activ.left - 0.46, activ.top)
                block.tap("n", tap)
                bar = Box(tap.left, activ.top + 0.24, source.right, activ.top + 0.6)
                block.rect("metal1", bar)
                block.rect("metal1", Box(source.left, activ.top - 0.1, source.right, bar.top))
                block.rect("metal1", Box(tap.left, tap.top - 0.1, tap.right, bar.top))
                well = Box(tap.left, box.bottom, box.right, bar.top).grown(WELL_MARGIN)
                block.rect("nwell", well)
                block.rect("thickox", well)
                wells.append(well)
            region = wells[0]
            for well in wells[1:]:
                region = region.joined(well)
            region = block.guard_ring("p", region.grown(1.0), RING_WIDTH)
        elif kind == "nhv":
            region = block.guard_ring("p", items.grown(RING_MARGIN), RING_WIDTH)
            block.rect("thickox", region.grown(WELL_MARGIN))
        elif kind == "phv":
            inner = block.guard_ring("n", items.grown(RING_MARGIN), RING_WIDTH)
            well = inner.grown(WELL_MARGIN)
            block.rect("nwell", well)
            block.rect("thickox", well)
            region = block.guard_ring("p", well.grown(1.0), RING_WIDTH)
            well_tie = Box(inner.left, inner.top - RING_WIDTH, inner.left + RING_WIDTH, inner.top)
            block.vias("metal1", "metal2", well_tie)
            above.add(tie, well_tie.x, well_tie.bottom)
        if kind in ("own", "nhv", "phv"):
            ring_tie = Box(region.left, region.bottom, region.left + RING_WIDTH, region.bottom + RING_WIDTH)
            block.vias("metal1", "metal2", ring_tie)
            below.add("vss", ring_tie.x, ring_tie.top)

        if kind in ("n", "p", "rwell"):
            tie_box = Box(items.left, tie_bottom, items.right, tie_bottom + (TIE_ROW_HEIGHT if kind == "n" else 1.0))
            if kind == "n":
                block.tie_row(tie_box)
            else:
                block.tap("n", tie_box)
            tap = Box(tie_box.left, tie_box.bottom, tie_box.left + 0.6, tie_box.top)
            block.vias("metal1", "metal2", tap)
            below.add("vss" if kind == "n" else tie, tap.x, tap.bottom)
            region = region.joined(tie_box)
            if kind != "n":
                activ = [device.activ for _, device, _ in placed if device is not None]
                cover = items if not activ else activ[0]
                for box in activ[1:]:
                    cover = cover.joined(box)
                well = Box(min(tie_box.left, cover.left) - WELL_MARGIN, tie_box.bottom - WELL_MARGIN,
                           max(tie_box.right, cover.right) + WELL_MARGIN, max(cover.top, items.top) + WELL_MARGIN)
                block.rect("nwell", well)
                region = region.joined(well)
        return region

    def row(self, *groups, lead=()):
        """groups of (kind, items, tie) side by side between one channel below and one above

        kind: n (substrate tie row), p (well at tie, tie row), nhv (p+ ring), phv (well at tie, n+ and p+
        rings), own (each device in its own well tied to its source, p+ ring), rwell (well at tie under
        passives), passive (no tie). The nets in lead take the lowest tracks of the channel above.
        """
        below, above = RowChannel(), RowChannel()
        above.nets += list(lead)
        depth = {"nhv": RING_MARGIN + RING_WIDTH, "phv": 2 * RING_MARGIN + 2 * RING_WIDTH + WELL_MARGIN + 1.0,
                 "own": 2 * WELL_MARGIN + RING_WIDTH + 1.0}
        ring_depth = max(depth.get(kind, 0.0) for kind, _, _ in groups)

        # the gate channel's nets are known before placing, the ties' first
        for kind, specs, tie in groups:
            ground = "vss" if kind in ("n", "nhv", "phv", "own") else tie
            if kind != "passive" and ground not in below.nets:
                below.nets.append(ground)
        for kind, specs, tie in groups:
            for spec in specs:
                if spec["item"] == "mos" and spec["nets"][1] not in below.nets:
                    below.nets.append(spec["nets"][1])

        tie_bottom = self.y
        if any(kind in ("n", "p", "rwell") for kind, _, _ in groups):
            self.y += 1.3
        channel_bottom = self.y
        self.y += below.height + ring_depth
        if any(kind not in ("passive", "rwell") for kind, _, _ in groups):
            self.y += 0.7

        # rings, wells and thick oxide reach this far left of a group's first item
        reach = {"p": 0.7, "rwell": 0.7, "nhv": 1.9, "phv": 3.5, "own": 2.5}
        x = 0.0
        region = None
        for kind, specs, tie in groups:
            outline = self.group(kind, specs, tie, x + reach.get(kind, 0.0), self.y, below, above, tie_bottom)
            region = outline if region is None else region.joined(outline)
            x = outline.right + GROUP_GAP

        below.place(channel_bottom)
        if below.nets:
            self.channels.append(below)
        self.y = region.top + 0.3
        above.place(self.y)
        if above.nets:
            self.channels.append(above)
        self.y += above.height + STACK_ROW_GAP
        self.grow(region)

    def finish(self, ports, right=()):
        """tracks, stubs and risers, then each port on its own metal2 column down to the bottom edge

        The columns of ports stand left of the rows, those of right beside their right edge.
        """
        block = self.block
        shared = []
        for channel in self.channels:
            for net in channel.nets:
                if net not in shared and sum(net in other.nets for other in self.channels) > 1:
                    shared.append(net)

        # each riser near the middle of its net's terminals, clear of the risers beside it and of cap landings
        risers = {}
        taken = []
        for net in shared:
            ys = [channel.tracks[net] for channel in self.channels if net in channel.nets]
            low, high = min(ys) - 1.0, max(ys) + 1.0
            xs = sorted(x for channel in self.channels for name, x, _ in channel.terminals if name == net)
            target = xs[len(xs) // 2]
            for step in range(1000):
                x = target + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1)
                if all(abs(x - other) >= RISER_PITCH or high < other_low or low > other_high
                       for other, other_low, other_high in taken) and \
                        not any(box.left - 0.5 < x < box.right + 0.5 and box.bottom < high and box.top > low
                                for box in self.keepouts):
                    break
            risers[net] = x
            taken.append((x, low, high))
        columns = {net: self.extent.left - 1.0 - index * RISER_PITCH for index, net in enumerate(ports)}
        columns.update({net: self.extent.right + 1.0 + index * RISER_PITCH for index, net in enumerate(right)})
        bottom = min([self.extent.bottom] + [channel.bottom for channel in self.channels]) - 1.0

        lowest = {}
        for channel in reversed(self.channels):
            for net in channel.nets:
                lowest[net] = channel
        for channel in self.channels:
            for net in channel.nets:
                low, high = channel.spans.get(net, (None, None))
                if low is None:
                    raise ValueError(f"{block.name}: net {net} has a track but no terminal")
                low, high = low - 0.3, high + 0.3
                if net in risers:
                    low, high = min(low, risers[net] - 0.3), max(high, risers[net] + 0.3)
                column = columns.get(net) if lowest[net] is channel else None
                if column is not None:
                    low, high = min(low, column - 0.3), max(high, column + 0.3)
                track = channel.track(net, low, high)
                block.rect("metal3", track)
                for x, layer, cut in ((risers.get(net), "metal4", "via3"), (column, "metal2", "via2")):
                    if x is not None:
                        block.rect(layer, Box(x - TRACK_WIDTH / 2, track.bottom, x + TRACK_WIDTH / 2, track.top))
                        block.cuts(cut, Box(x - TRACK_WIDTH / 2, track.bottom, x + TRACK_WIDTH / 2, track.top), 0.05)
            for net, x, y in channel.terminals:
                track = channel.track(net, x - STUB / 2, x + STUB / 2)
                stub = Box(x - STUB / 2, min(y, track.bottom), x + STUB / 2, max(y, track.top))
                block.rect("metal2", stub)
                block.cuts("via2", Box(stub.left, track.bottom, stub.right, track.top), 0.01, 0.05)
        for net, x in risers.items():
            ys = [channel.tracks[net] for channel in self.channels if net in channel.nets]
            block.rect("metal4", Box(x - TRACK_WIDTH / 2, min(ys) - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2,
                                     max(ys) + TRACK_WIDTH / 2))

        # a port that no device uses keeps a short column of its own
        for net, x in columns.items():
            ys = [channel.tracks[net] for channel in self.channels if net in channel.nets] or [bottom + 1.5]
            column = Box(x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2, min(ys) + TRACK_WIDTH / 2)
            block.rect("metal2", column)
            block.columns[net] = column
            block.port("metal2", net, Box(column.left, bottom, column.right, bottom + 1.0))
        return block


# ldo_gain, as in cells/ldo_gain.spice
SHIFT = resistor("a1", "lsh", 0.5, 100.0, 4)                   # xrsh
REFERENCE = resistor("nf", "nfe", 0.5, 70.0, 4)               # xrf
BYPASS_SIDE = 37.0                                            # xcsh
CASCODE_CAP_SIDE = 15.0                                       # xccas
GAIN_CASCODE = mos("nmosHV", "g", "vcas", "smc", 40.0, 0.45, 4)  # xmc
GAIN_HV_NMOS = [
    mos("nmosHV", "sp", "vdd", "sr", 2.0, 0.45),              # xmsc2
    mos("nmosHV", "vcas", "vcas", "sd", 2.0, 0.45),           # xmd1
    mos("nmosHV", "sd", "sd", "vss", 2.0, 0.45),              # xmd2
]
GAIN_HV_PMOS = [
    mos("pmosHV", "sp", "sp", "vin", 4.0, 1.0),               # xmsp
    mos("pmosHV", "vcas", "sp", "vin", 4.0, 1.0),             # xmsm
]
GAIN_SINKS = [
    mos("nmos", "nl", "nl", "vss", 40.0, 4.0, 4),             # xmrl
    mos("nmos", "lsh", "nl", "vss", 40.0, 4.0, 4),            # xmss
    mos("nmos", "smc", "mgg", "vss", 64.0, 0.13, 8),          # xmg
]
GAIN_NMOS = [
    mos("nmos", "pc", "vref", "nf", 2.0, 0.13),               # xmf
    mos("nmos", "nfe", "en_int", "vss", 2.0, 0.13),           # xmfe
    mos("nmos", "nl", "nbias", "vss", 2.6, 2.0),              # xmoff
    mos("nmos", "sr", "nbias", "vss", 2.0, 2.0),              # xmsr
    mos("nmos", "plocal", "nbias", "vss", 2.0, 2.0),          # xmnl
    mos("nmos", "p", "nbias", "vss", 2.0, 2.0),               # xmck
    mos("nmos", "q", "q", "vss", 1.0, 0.13),                  # xmcr
    mos("nmos", "runb", "run", "vss", 0.5, 0.13),             # xmcj
    mos("nmos", "enb", "en_int", "vss", 0.5, 0.13),           # xmhn
    mos("nmos", "lsh", "enb", "vss", 1.0, 0.13),              # xmhd
]
GAIN_PMOS = [
    mos("pmos", "pc", "pc", "vdd", 8.0, 1.0, 2),              # xmrp
    mos("pmos", "nl", "pc", "vdd", 8.0, 1.0, 2),              # xmrq
    mos("pmos", "plocal", "plocal", "vdd", 4.0, 2.0),         # xmpl
    mos("pmos", "qs", "plocal", "vdd", 20.0, 2.0, 5),         # xmcs
    mos("pmos", "q", "run", "qs", 2.0, 0.13),                 # xmce
    mos("pmos", "q", "p", "p", 1.0, 0.13),                    # xmcf
    mos("pmos", "p", "runb", "vdd", 1.0, 0.13),               # xmco
    mos("pmos", "lsh", "p", "vss", 1.0, 0.13),                # xmcl
    mos("pmos", "runb", "run", "vdd", 1.0, 0.13),             # xmci
    mos("pmos", "enb", "en_int", "vdd", 1.0, 0.13),           # xmhi
]
# a1 runs between the supplies, away from g, whose swing it would feel through the column's side
GAIN_PORTS = ["vdd", "a1", "vss", "nbias", "pbias", "en_int", "run", "g", "vin", "lsh", "mgg", "vref"]


def draw_gain(layout):
    stack = Stack(layout, "ldo_gain")
    stack.row(("passive", [capacitor("a1", "lsh", BYPASS_SIDE), capacitor("vcas", "vss", CASCODE_CAP_SIDE),
                           SHIFT, REFERENCE], None))
    stack.row(("n", GAIN_SINKS, None))
    stack.row(("n", GAIN_NMOS, None), ("nhv", [GAIN_CASCODE] + GAIN_HV_NMOS, None), ("phv", GAIN_HV_PMOS, "vin"))
    stack.row(("p", GAIN_PMOS, "vdd"))
    return stack.finish(GAIN_PORTS)


# ldo_enable, as in cells/ldo_enable.spice
PULL_UP = resistor("vin", "sw", 0.5, 292.0, 4)                # xr1
BIAS_STRING = [resistor("vin", "rb", 0.5, 1950.0, 26),        # xrb1
               resistor("rb", "vb", 0.5, 1950.0, 26)]         # xrb2
ENABLE_HV_NMOS = [
    mos("nmosHV", "hold", "hold", "vss", 1.0, 2.0),           # xb1
    mos("nmosHV", "hold", "en_int", "vss", 1.0, 1.0),         # xl1
    mos("nmosHV", "sw", "vb", "x", 1.0, 0.45),                # xn2
    mos("nmosHV", "x", "hold", "vss", 24.0, 2.0, 2),          # xn1
]
ENABLE_HV_PMOS = [
    mos("pmosHV", "g", "sw", "vin", 2.0, 0.45),               # xs1
    mos("pmosHV", "cm", "cm", "vin", 2.0, 0.45),              # xc1
]
ENABLE_OWN_WELLS = [
    mos("pmosHV", "sw", "sw", "cm", 2.0, 0.45),               # xc2
    mos("pmosHV", "hold", "hold", "vb", 1.0, 2.0),            # xb2
]
ENABLE_PORTS = ["vdd", "vss", "en_int", "g", "vin"]


def draw_enable(layout):
    stack = Stack(layout, "ldo_enable")
    stack.row(("nhv", ENABLE_HV_NMOS, None), ("phv", ENABLE_HV_PMOS, "vin"), ("own", ENABLE_OWN_WELLS, None))
    stack.row(("rwell", [PULL_UP] + BIAS_STRING, "vin"))
    return stack.finish(ENABLE_PORTS)


# ldo_ovp, as in cells/ldo_ovp.spice
# xma is drawn in two parts on either side of xmb, which the layout match merges
OVP_NMOS = [
    mos("nmos", "da", "vref", "tail", 8.0, 0.5, 4),           # xma, four of seven fingers
    mos("nmos", "det", "vfb", "tail", 2.0, 0.5),              # xmb
    mos("nmos", "da", "vref", "tail", 6.0, 0.5, 3),           # xma, the other three
    mos("nmos", "tail", "nbias", "nt", 2.0, 2.0),             # xmt
    mos("nmos", "nt", "nbias", "vss", 2.0, 2.0),              # xmt2
    mos("nmos", "det2", "nbias", "vss", 2.0, 2.0),            # xms
    mos("nmos", "plocal", "nbias", "nl", 2.0, 2.0),           # xmnl
    mos("nmos", "nl", "nbias", "vss", 2.0, 2.0),              # xmnm
    mos("nmos", "ovn", "det2", "ng", 0.5, 0.5),               # xgna
    mos("nmos", "ng", "en_int", "vss", 0.5, 0.13),            # xgnb
    mos("nmos", "ov", "ovn", "vss", 0.5, 0.13),               # xgin
    mos("nmos", "ovb", "ov", "vss", 0.5, 0.13),               # xgjn
    mos("nmos", "sg", "ovb", "vss", 0.5, 0.13),               # xmsd
    mos("nmos", "ai", "sg", "vss", 32.0, 0.13, 4),            # xmim
    mos("nmos", "sg", "ov", "lsh", 0.5, 0.13),                # xmsg
    mos("nmos", "a1", "ov", "ai", 0.5, 0.13),                 # xmix
]
OVP_A1_PMOS = [mos("pmos", "a1", "ovb", "ai", 1.0, 0.13)]     # xmiy
OVP_PMOS = [
    mos("pmos", "da", "da", "vdd", 2.0, 2.0),                 # xmpd
    mos("pmos", "det", "da", "vdd", 8.0, 2.0, 4),             # xmpc
    mos("pmos", "det2", "det", "vdd", 4.0, 0.13, 4),          # xmo
    mos("pmos", "ovn", "det2", "vdd", 0.5, 0.5),              # xgpa
    mos("pmos", "ovn", "en_int", "vdd", 1.0, 0.13),           # xgpb
    mos("pmos", "ov", "ovn", "vdd", 1.0, 0.13),               # xgip
    mos("pmos", "ovb", "ov", "vdd", 1.0, 0.13),               # xgjp
    mos("pmos", "plocal", "plocal", "vdd", 2.0, 2.0),         # xmpl
    mos("pmos", "is", "plocal", "vdd", 16.0, 2.0, 8),         # xmis
    mos("pmos", "ai", "ovb", "is", 1.0, 0.13),                # xmiw
]
# a1 and lsh leave on the right, next to the gain cell, and ov on the left, over the switches of ldo_aux
OVP_LEFT_PORTS = ["ov"]
OVP_RIGHT_PORTS = ["vss", "vdd", "en_int", "nbias", "vfb", "vref", "lsh", "a1"]


def draw_ovp(layout):
    stack = Stack(layout, "ldo_ovp")
    # the transmission gate on a1 stands at the right end of the lower row, so that a1 stays in one channel
    stack.row(("n", OVP_NMOS, None), ("p", OVP_A1_PMOS, "vdd"), lead=["a1", "lsh"])
    stack.row(("p", OVP_PMOS, "vdd"))
    return stack.finish(OVP_LEFT_PORTS, right=OVP_RIGHT_PORTS)


# ldo_loop, as in cells/ldo_loop.spice
# blocks still to come are given their expected size, so that the others keep their places
RESERVED = {"ldo_ota": (60.0, 60.0), "ldo_aux": (60.0, 50.0), "ldo_bias": (80.0, 60.0)}
LOWER_ROW = ["ldo_bias", "ldo_ota", "ldo_cbuf", "ldo_pass"]
UPPER_ROW = ["ldo_aux", "ldo_gain", "ldo_enable"]
# ldo_ovp stands on ldo_aux, so that ov drops straight onto the auxiliary amplifier's switches and the
# columns of a1 and lsh come down beside the gain cell's
OVP_LIFT = 3.0
FLIPPED = ["ldo_cbuf"]          # its sink faces the A1 sink on ldo_ota's right edge
BLOCK_GAP = 5.0
BIAS_GAP = 16.0                 # the side ports of ldo_bias and ldo_ota turn up in this gap
AUX_GAP = 9.0                   # and those of ldo_aux turn down in this one
BUS_MARGIN = 2.0
BUS_SPACE = 0.6
SUPPLY_WIDTH = 4.0
SIGNAL_WIDTH = 0.5
VIN_WIDTH = 6.0
# bus tracks from the bottom, with their widths
BUS = [("vss", SUPPLY_WIDTH), ("vout", 1.0), ("d", SIGNAL_WIDTH), ("a1", SIGNAL_WIDTH), ("nbias", SIGNAL_WIDTH),
       ("pbias", SIGNAL_WIDTH), ("en_int", SIGNAL_WIDTH), ("run", SIGNAL_WIDTH), ("g", 1.0),
       ("vref", SIGNAL_WIDTH), ("vref_ss", SIGNAL_WIDTH), ("vfb", SIGNAL_WIDTH), ("en", SIGNAL_WIDTH),
       ("vin_ok", SIGNAL_WIDTH), ("lsh", SIGNAL_WIDTH), ("mgg", SIGNAL_WIDTH),
       ("vdd", SUPPLY_WIDTH)]
LOOP_PORTS = ["vin", "vdd", "vss", "en", "vin_ok", "vref", "vref_ss", "vfb", "vout", "en_int", "run", "lsh", "mgg"]
# the amplifiers compare against the soft-started reference, the level shift follows the pin
SOFT_STARTED = {"vref": "vref_ss"}
# the auxiliary amplifier's steering pair sets the correction against the pin
AUX_TRACKS = dict(SOFT_STARTED, vset="vref")


class Placed:
    """a block placed in the core, its ports in the core's coordinates"""

    def __init__(self, top, drawing, x, y, flipped=False):
        box = drawing.outline()
        self.drawing = drawing
        if flipped:
            self.trans = pya.DCplxTrans(1, 180, True, snap(x + box.right), snap(y - box.bottom))
        else:
            self.trans = pya.DCplxTrans(1, 0, False, snap(x - box.left), snap(y - box.bottom))
        top.cell.insert(pya.DCellInstArray(drawing.cell.cell_index(), self.trans))
        self.box = Box(x, y, x + box.width, y + box.height)

    def port(self, name):
        layer, box = self.drawing.ports[name]
        moved = pya.DBox(box.left, box.bottom, box.right, box.top).transformed(self.trans)
        return layer, Box(moved.left, moved.bottom, moved.right, moved.top)


def stack_pad(top, layer, x, y, upper="metal4", size=0.6):
    """vias from a port's layer up to a pad on the upper layer"""
    pad = around(x, y, size, size)
    top.vias(layer, upper, pad)
    return pad


def draw_loop(layout, blocks):
    top = Drawing(layout, "ldo_loop")
    drawn = {block.name: block for block in blocks}
    placed = {}
    boxes = {}

    # lower row, tops facing the bus
    x = 0.0
    for name in LOWER_ROW:
        if name in drawn:
            placed[name] = Placed(top, drawn[name], x, 0.0, flipped=name in FLIPPED)
            boxes[name] = placed[name].box
        else:
            width, height = RESERVED[name]
            boxes[name] = Box(x, 0.0, x + width, height)
        x = boxes[name].right + (BIAS_GAP if name == "ldo_bias" else BLOCK_GAP)
    lower_top = max(box.top for box in boxes.values())

    # bus tracks, then the vin band under the upper row
    tracks = {}
    y = lower_top + BUS_MARGIN
    for net, width in BUS:
        tracks[net] = Box(0.0, y, 0.0, y + width)
        y += width + BUS_SPACE
    band = Box(0.0, y + 1.0, 0.0, y + 1.0 + VIN_WIDTH)
    upper_bottom = band.top + BUS_MARGIN

    # upper row, the gain cell's a1 column over the right edge of ldo_ota, ldo_aux over ldo_ota
    gain = drawn.get("ldo_gain")
    if gain is not None:
        _, a1 = gain.ports["a1"]
        gain_left = boxes["ldo_ota"].right + 2.6 - (a1.x - gain.outline().left)
    else:
        gain_left = boxes["ldo_ota"].left
    widths = {name: (drawn[name].outline().width if name in drawn else RESERVED[name][0]) for name in UPPER_ROW}
    lefts = {"ldo_gain": gain_left,
             "ldo_aux": gain_left - AUX_GAP - widths["ldo_aux"],
             "ldo_enable": gain_left + widths["ldo_gain"] + BLOCK_GAP}
    for name in UPPER_ROW:
        if name in drawn:
            placed[name] = Placed(top, drawn[name], lefts[name], upper_bottom)
            boxes[name] = placed[name].box
        else:
            width, height = RESERVED[name]
            boxes[name] = Box(lefts[name], upper_bottom, lefts[name] + width, upper_bottom + height)

    # the overvoltage path over ldo_aux, its a1 column just left of the gain cell's port columns
    ovp = drawn.get("ldo_ovp")
    if ovp is not None and gain is not None:
        _, a1 = ovp.ports["a1"]
        ovp_left = boxes["ldo_gain"].left - 0.5 - (a1.x - ovp.outline().left)
        placed["ldo_ovp"] = Placed(top, ovp, ovp_left, boxes["ldo_aux"].top + OVP_LIFT)
        boxes["ldo_ovp"] = placed["ldo_ovp"].box
    left = min(box.left for box in boxes.values()) - 10.0
    right = max(box.right for box in boxes.values()) + 2.0

    reach = {net: [] for net in tracks}

    def drop(net, x, start):
        """metal2 straight from a port on a facing edge to its track"""
        track = tracks[net]
        top.rect("metal2", Box(x - 0.15, min(start, track.bottom), x + 0.15, max(start, track.top)))
        top.cuts("via2", Box(x - 0.15, track.bottom, x + 0.15, track.top), 0.05)
        reach[net].append(x)

    risers = []

    def riser(net, x, start):
        """metal4 straight from a pad to its track"""
        track = tracks[net]
        low, high = min(start, track.bottom), max(start, track.top)
        for other, other_x, other_low, other_high in risers:
            if other != net and abs(other_x - x) < 0.9 and low < other_high and high > other_low:
                raise ValueError(f"ldo_loop: the metal4 risers of {net} and {other} meet at x = {x:.2f} um")
        risers.append((net, x, low, high))
        top.rect("metal4", Box(x - 0.15, low, x + 0.15, high))
        top.cuts("via3", Box(x - 0.15, track.bottom, x + 0.15, track.top), 0.05)
        reach[net].append(x)

    # the gain and enable cells: every port is a metal2 column on the bottom edge, vin goes to the band
    vin_columns = []
    for name in ("ldo_gain", "ldo_enable"):
        if name not in placed:
            continue
        for net in placed[name].drawing.ports:
            _, box = placed[name].port(net)
            if net == "vin":
                top.rect("metal2", Box(box.left, band.y - 0.15, box.right, box.top))
                top.cuts("via2", Box(box.left, band.y - 0.15, box.right, band.y + 0.15), 0.05)
                top.vias("metal3", "topmetal1", around(box.x, band.y, 1.4, 1.4))
                vin_columns.append(box.x)
            else:
                drop(net, box.x, box.top)

    # the bias cell: supplies on its edges, signals on its right edge turn up beside it
    if "ldo_bias" in placed:
        bias = placed["ldo_bias"]
        _, vdd = bias.port("vdd")
        for x in (vdd.x - 20.0, vdd.x, vdd.x + 20.0):
            drop("vdd", x, vdd.y)
        for index, net in enumerate(BIAS_PORTS):
            layer, box = bias.port(net)
            x = bias.box.right + 1.0 + index * 1.2
            top.rect(layer, Box(box.left, box.bottom, x + 0.3, box.top))
            stack_pad(top, layer, x, box.y, size=0.6)
            riser(net, x, box.y)

    # the error amplifier: side ports turn up beside it, supplies on straps along its edges
    if "ldo_ota" in placed:
        ota = placed["ldo_ota"]
        sides = sorted((net for net in ota.drawing.ports if ota.port(net)[1].x < ota.box.x
                        and net not in ("vss", "vdd")), key=lambda net: -ota.port(net)[1].y)
        for index, net in enumerate(sides):
            layer, box = ota.port(net)
            x = ota.box.left - 1.0 - index * 1.2
            top.rect(layer, Box(x - 0.2, box.bottom, box.right, box.top))
            # en_int and pbias leave 0.75 um apart, too close for larger pads
            stack_pad(top, layer, x, box.y, size=0.4)
            riser(SOFT_STARTED.get(net, net), x, box.y)
        for index, net in enumerate(("d", "a1")):
            layer, box = ota.port(net)
            x = ota.box.right + 1.2 + index * 1.4
            top.rect(layer, Box(box.left, box.bottom, x + 0.3, box.top))
            stack_pad(top, layer, x, box.y)
            riser(net, x, box.y)
        _, vdd = ota.port("vdd")
        # clear of the risers that come down beside ldo_aux
        for x in (vdd.left + 5.0, vdd.x, vdd.x + 15.0):
            stack_pad(top, "metal3", x, vdd.y)
            riser("vdd", x, vdd.y)
        _, vss = ota.port("vss")
        top.rect("metal3", Box(vss.left + 1.0, -6.0, vss.right - 1.0, vss.top))

    # the auxiliary amplifier: signal ports turn down beside its right edge, vdd leaves on the left
    if "ldo_aux" in placed:
        aux = placed["ldo_aux"]
        sides = sorted((net for net in aux.drawing.ports if net not in ("vss", "vdd", "ov")),
                       key=lambda net: aux.port(net)[1].y)
        for index, net in enumerate(sides):
            layer, box = aux.port(net)
            x = aux.box.right + 1.0 + index * 1.2
            top.rect(layer, Box(box.left, box.bottom, x + 0.2, box.top))
            stack_pad(top, layer, x, box.y, size=0.4)
            riser(AUX_TRACKS.get(net, net), x, box.y)
        _, vss = aux.port("vss")
        for x in (vss.left + 5.0, vss.x, vss.right - 5.0):
            stack_pad(top, "metal3", x, vss.y)
            riser("vss", x, vss.y)
        _, vdd = aux.port("vdd")
        x = aux.box.left - 2.0
        top.rect("metal3", Box(x - 1.0, vdd.bottom, vdd.right, vdd.top))
        top.vias("metal3", "metal4", Box(x - 1.0, vdd.bottom, x + 1.0, vdd.top))
        track = tracks["vdd"]
        top.rect("metal4", Box(x - 1.0, track.bottom, x + 1.0, vdd.top))
        top.cuts("via3", Box(x - 1.0, track.bottom, x + 1.0, track.top), 0.05)
        reach["vdd"].append(x)

    # the overvoltage path: a1 and lsh join the gain cell's tracks beside its columns, ov drops onto
    # ldo_aux, the rest come down between ldo_aux and the gain cell
    if "ldo_ovp" in placed and "ldo_gain" in placed:
        ovp = placed["ldo_ovp"]
        gain_cell = placed["ldo_gain"]
        for net in ("a1", "lsh"):
            _, port = ovp.port(net)
            column = gain_cell.drawing.columns[net]
            moved = pya.DBox(column.left, column.bottom, column.right, column.top).transformed(gain_cell.trans)
            y = moved.top - TRACK_WIDTH / 2
            top.rect("metal2", Box(port.left, y - TRACK_WIDTH / 2, port.right, port.top))
            jog = Box(port.left, y - TRACK_WIDTH / 2, moved.right, y + TRACK_WIDTH / 2)
            top.rect("metal3", jog)
            top.cuts("via2", Box(port.left, jog.bottom, port.right, jog.top), 0.05)
        for net in OVP_RIGHT_PORTS:
            if net not in ("a1", "lsh"):
                _, port = ovp.port(net)
                drop(net, port.x, port.top)
        if "ldo_aux" in placed:
            _, start = ovp.port("ov")
            _, end = placed["ldo_aux"].port("ov")
            y = placed["ldo_aux"].box.top + OVP_LIFT / 2
            top.wire("metal2", [(start.x, start.top), (start.x, y), (end.x, y), (end.x, end.y)], TRACK_WIDTH)

    # the current buffer, its ports inside the cell; vout's landing already reaches metal4
    if "ldo_cbuf" in placed:
        cbuf = placed["ldo_cbuf"]
        _, vout = cbuf.port("vout")
        riser("vout", vout.x, vout.y)
        _, pbias = cbuf.port("pbias")
        for net in ("d", "nbias", "pbias", "vdd", "vss"):
            layer, box = cbuf.port(net)
            x = box.x
            # the vdd pad goes to the end of its port away from pbias
            if net == "vdd":
                x = box.left + 0.3 if abs(box.left - pbias.x) > abs(box.right - pbias.x) else box.right - 0.3
            stack_pad(top, layer, x, box.y)
            riser(net, x, box.y)

    # the pass device: vin on topmetal1, vout and the gate up in metal4, vss to the bottom strap
    bottom_strap = Box(left, -6.0, right, -2.0)
    if "ldo_pass" in placed:
        device = placed["ldo_pass"]
        for net in ("vout", "g", "en_int"):
            layer, box = device.port(net)
            stack_pad(top, layer, box.x, box.y)
            riser(net, box.x, box.y)
        _, vin = device.port("vin")
        top.vias("metal3", "topmetal1", vin)
        top.port("metal3", "vin", Box(vin.left, vin.y - 0.5, vin.right, vin.y + 0.5))
        vin_columns.append(vin.x)
        top.rect("topmetal1", Box(vin.x - VIN_WIDTH / 2, vin.y, vin.x + VIN_WIDTH / 2, band.top))
        _, vss = device.port("vss")
        top.rect("metal2", Box(vss.left, bottom_strap.bottom, vss.right, vss.top))
        top.cuts("via2", Box(vss.left, bottom_strap.bottom, vss.right, bottom_strap.top), 0.05)
    if vin_columns:
        top.rect("topmetal1", Box(min(vin_columns) - VIN_WIDTH / 2, band.bottom, max(vin_columns) + VIN_WIDTH / 2,
                                  band.top))

    # vss along the bottom, up the left side to the bus
    if "ldo_bias" in placed:
        _, vss = placed["ldo_bias"].port("vss")
        top.rect("metal2", Box(vss.left, bottom_strap.bottom, vss.right, vss.top))
        top.cuts("via2", Box(vss.left + 1.0, bottom_strap.bottom, vss.right - 1.0, bottom_strap.top), 0.05)
    top.rect("metal3", bottom_strap)
    side = Box(left, bottom_strap.bottom, left + SUPPLY_WIDTH, tracks["vss"].top)
    top.rect("metal4", side)
    top.cuts("via3", Box(side.left, bottom_strap.bottom, side.right, bottom_strap.top), 0.05)
    top.cuts("via3", Box(side.left, tracks["vss"].bottom, side.right, tracks["vss"].top), 0.05)

    # supplies from the left edge, every other track only between the columns that reach it, because
    # a signal track run out to the edge loads the gate of mg and the amplifier inputs
    for net, track in tracks.items():
        if not reach[net]:
            continue
        start = left if net in ("vss", "vdd") else min(reach[net]) - 0.5
        end = max(reach[net] + [left + SUPPLY_WIDTH]) + 0.5
        box = Box(start, track.bottom, end, track.top)
        top.rect("metal3", box)
        if net in LOOP_PORTS:
            top.port("metal3", net, Box(start, track.bottom, start + 1.0, track.top))
    for name, box in boxes.items():
        print(f"{name}: {box.width:.2f} x {box.height:.2f} um at {box.left:.2f}, {box.bottom:.2f}"
              + ("" if name in placed else " (reserved)"))
    return top


def main():
    out = globals().get("out", "build/gds")
    os.makedirs(out, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    blocks = [draw_pass(layout), draw_cbuf(layout), draw_gain(layout), draw_enable(layout), draw_bias(layout),
              draw_ota(layout), draw_aux(layout), draw_ovp(layout)]
    for block in blocks:
        box = block.outline()
        print(f"{block.name}: {box.width:.2f} x {box.height:.2f} um")
    top = draw_loop(layout, blocks)
    for drawing in blocks + [top]:
        options = pya.SaveLayoutOptions()
        options.select_cell(drawing.cell.cell_index())
        layout.write(os.path.join(out, f"{drawing.name}.gds"), options)


if __name__ == "__main__":
    main()
