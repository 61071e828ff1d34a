# Placement and routing of the device cells

import itertools
import json
import math
from dataclasses import dataclass, field

import klayout.db as db

from llasize.kits import device_entry

from llasize.layout.devices import LayoutError, all_units, rails
from llasize.layout.floorplan import RowBuilder, candidate_floorplans, centre, middle_charge, union
from llasize.layout.symmetry import BOTH, LEFT, RIGHT, Mirror


@dataclass
class UnitShape:
    """Geometry of one unit cell in its own coordinates, in um."""

    cell: int
    bbox: tuple
    diff: tuple
    stripes: list
    roles: list
    gates: list
    implant: tuple
    marker: tuple = None
    marker_layer: str = ""


@dataclass
class Band:
    """A row of units with its gate tracks below and its source and drain tracks above, or the other way up."""

    row: object
    index: int
    flipped: bool = False
    pieces: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    merged: set = field(default_factory=set)
    bottom: float = 0.0
    top: float = 0.0

    @property
    def items(self):
        return self.row.items

    @property
    def kind(self):
        return self.row.kind


@dataclass
class Spine:
    """Vertical met3 wire of one net on one side of the centre line."""

    net: str
    side: str
    x: float
    ys: list = field(default_factory=list)


IMPLANT = {"nmos": "nsdm", "pmos": "psdm"}


def box_of(shape):
    box = shape.dbbox() if hasattr(shape, "dbbox") else shape
    return (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))


def rounded(box):
    return [round(value, 4) for value in box]


class Drawing:
    """Top cell with the kit layers and the rules used to draw on them."""

    def __init__(self, kit, cell_name):
        self.kit = kit
        self.rules = kit["layers"]["rules"]
        self.grid = kit.get("grid_um", 0.005)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell_name)
        self.layers = {}

    def layer(self, name):
        if name not in self.layers:
            number, datatype = self.kit["layers"][name]
            self.layers[name] = self.layout.layer(number, datatype)
        return self.layers[name]

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 4)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(self.snap(min(x1, x2)), self.snap(min(y1, y2)), self.snap(max(x1, x2)), self.snap(max(y1, y2)))
        self.top.shapes(self.layer(name)).insert(box)
        return (box.left, box.bottom, box.right, box.top)

    def via(self, x, y, met1_across=False):
        """Via1 with met2 enclosure long in x and met1 enclosure long in y, or in x when met1_across."""
        half = self.rules["via_size"] / 2
        side = half + self.rules["via_enclosure"]
        end = half + self.rules["via_end_enclosure"]
        self.rect("via1", x - half, y - half, x + half, y + half)
        if met1_across:
            self.rect("met1", x - end, y - side, x + end, y + side)
        else:
            self.rect("met1", x - side, y - end, x + side, y + end)
        self.rect("met2", x - end, y - side, x + end, y + side)

    def via2(self, x, y):
        """Via2 with met2 enclosure long in x, on a spine that gives the met3."""
        half = self.rules["via2_size"] / 2
        side = half + self.rules["via2_enclosure"]
        end = half + self.rules["via2_end_enclosure"]
        self.rect("via2", x - half, y - half, x + half, y + half)
        self.rect("met2", x - end, y - side, x + end, y + side)

    @property
    def spine_half(self):
        return self.rules["via2_size"] / 2 + self.rules["met3_enclosure"]

    @property
    def spine_end(self):
        return self.rules["via3_size"] / 2 + self.rules["via3_end_enclosure"]

    @property
    def bridge_half(self):
        return self.rules["via3_size"] / 2 + self.rules["via3_enclosure"]

    @property
    def bridge_pitch(self):
        return 2 * self.bridge_half + self.rules["met4_spacing"]

    def spine(self, x, y1, y2):
        """Met3 spine as wide as a via2 pad, lengthened to the minimum met3 area."""
        half = self.spine_half
        length = max(y2 - y1 + 2 * self.spine_end, self.rules["met3_min_area"] / (2 * half))
        middle = (y1 + y2) / 2
        return self.rect("met3", x - half, middle - length / 2, x + half, middle + length / 2)

    def bridge(self, x1, x2, y):
        """Met4 bridge between two spines, with a via3 at each end."""
        half = self.rules["via3_size"] / 2
        for x in (x1, x2):
            self.rect("via3", x - half, y - half, x + half, y + half)
        reach = self.bridge_half
        return self.rect("met4", x1 - reach, y - reach, x2 + reach, y + reach)

    def shield(self, x1, x2, y):
        """Met4 rail line between two ring straps, tied down to the met1 of each strap."""
        for x in (x1, x2):
            self.via(x, y)
            self.via2(x, y)
            self.spine(x, y, y)
        return self.bridge(x1, x2, y)

    def text(self, name, label, x, y):
        self.top.shapes(self.layer(name)).insert(db.DText(label, db.DTrans(self.snap(x), self.snap(y))))


# Unit shapes

def read_unit_shapes(drawing, units, files):
    """Load every Magic cell and find its stripes and gate pads."""
    layout = drawing.layout
    loaded = {}
    for name, path in files.items():
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {name}")
        loaded[name] = cell

    shapes = {}
    for unit in units:
        if unit.name in shapes:
            continue
        magic = loaded[unit.magic_name]
        marker = device_entry(drawing.kit, unit.type, unit.vt).get("marker")
        one = shapes_of_cell(drawing, magic, 1 if unit.split else unit.fingers, unit.type, marker, unit.outer_source)
        if not unit.split:
            shapes[unit.name] = one
            continue

        # Tile one-finger cells side by side, each with its own diffusion
        pitch = (one.diff[2] - one.diff[0]) + drawing.rules["device_spacing"]
        pitch = drawing.snap(pitch)
        wrapper = layout.create_cell(unit.name)
        stripes, roles, gates = [], [], []
        offset = -pitch * (unit.fingers - 1) / 2
        for k in range(unit.fingers):
            dx = drawing.snap(offset + k * pitch)
            wrapper.insert(db.DCellInstArray(magic.cell_index(), db.DTrans(dx, 0.0)))
            stripes += [(b[0] + dx, b[1], b[2] + dx, b[3]) for b in one.stripes]
            roles += one.roles
            gates += [(b[0] + dx, b[1], b[2] + dx, b[3]) for b in one.gates]
        span = drawing.snap(offset)
        shapes[unit.name] = UnitShape(
            cell=wrapper.cell_index(),
            bbox=(one.bbox[0] + span, one.bbox[1], one.bbox[2] - span, one.bbox[3]),
            diff=(one.diff[0] + span, one.diff[1], one.diff[2] - span, one.diff[3]),
            stripes=stripes,
            roles=roles,
            gates=gates,
            implant=(one.implant[0] + span, one.implant[1], one.implant[2] - span, one.implant[3]),
            marker=(one.marker[0] + span, one.marker[1], one.marker[2] - span, one.marker[3]) if one.marker else None,
            marker_layer=one.marker_layer,
        )
    return shapes


def shapes_of_cell(drawing, cell, fingers, kind, marker=None, outer_source=False):
    met1 = [box_of(shape) for shape in cell.shapes(drawing.layer("met1")).each()]
    diff = [box_of(shape) for shape in cell.shapes(drawing.layer("diff")).each()]
    if not diff:
        raise LayoutError(f"cell {cell.name} has no diffusion")
    diffusion = union(diff)
    implants = [box_of(shape) for shape in cell.shapes(drawing.layer(IMPLANT[kind])).each()]
    implant = union(implants) if implants else diffusion
    stripes = sorted((b for b in met1 if b[1] < diffusion[3] and b[3] > diffusion[1]), key=lambda b: b[0])
    gates = sorted((b for b in met1 if b[3] <= diffusion[1]), key=lambda b: b[0])
    if len(stripes) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(
            f"cell {cell.name}: expected {fingers + 1} source and drain strips and {fingers} gate pads on met1, "
            f"found {len(stripes)} and {len(gates)}; check unit_options in the kit file"
        )
    # The generator puts its drain at the left, and the kit covers drains and sources differently. A cell drawn
    # with its sources outside takes the generator's drain strips as sources.
    outer, inner = ("s", "d") if outer_source else ("d", "s")
    roles = [outer if k % 2 == 0 else inner for k in range(len(stripes))]
    bbox = box_of(cell.dbbox())
    marks = [box_of(shape) for shape in cell.shapes(drawing.layer(marker)).each()] if marker else []
    if marker and not marks:
        raise LayoutError(f"cell {cell.name} has no {marker} marker")
    return UnitShape(cell.cell_index(), bbox, diffusion, stripes, roles, gates, implant, union(marks) if marks else None, marker or "")


# Pieces of nets

def terminals(band):
    """Every via a band needs: role ("g" or "sd"), net and x."""
    for item in band.items:
        for stripe, role in item.stripes:
            yield "sd", item.nets[role], item.x + centre(stripe)[0]
        yield "g", item.nets["g"], item.x + centre(item.gate_bar)[0]


def collect_pieces(band, mirror):
    """Group the vias of a band by role, net and side of the centre line."""
    band.pieces = {}
    for role, net, x in terminals(band):
        band.pieces.setdefault((role, net, mirror.side(net, x)), []).append(x)


def slot(band, role):
    """Place of a band's gate or source and drain tracks in the stack, counted in half rows from the bottom."""
    below = (role == "g") != band.flipped
    return 2 * band.index + (0 if below else 1)


def track_reach(x, intervals):
    """Total length by which the tracks of the intervals grow to reach x."""
    return sum(max(0.0, low - x) + max(0.0, x - high) for low, high in intervals)


def plan_spines(drawing, bands, mirror, lower, gap):
    """Give every net that spans more than one track its spines, and every net that crosses the centre line a channel.

    A differential net with tracks on both sides gets a spine on each side and a met4 bridge between them, in the
    channel below band k that its spines reach with the least extra length (the gap between the wells is
    preferred on a tie). Shared nets use the centre line where it is free and otherwise a spine on each side.
    Only the left half is planned, and the right half is its mirror image.
    """
    rules = drawing.rules
    pitch = 2 * drawing.spine_half + rules["met3_spacing"]
    pieces = {}
    for band in bands:
        for (role, net, side), xs in band.pieces.items():
            if mirror.kind(net) != "rail":
                pieces.setdefault((net, side), []).append((slot(band, role), min(xs), max(xs)))

    def slots(found):
        return min(found)[0], max(found)[0]

    def distance(place, reach):
        return max(0.0, reach[0] - place, place - reach[1])

    places = {k: 2.0 * k - 0.5 for k in range(1, len(bands))}
    if not places and any(side == RIGHT and mirror.kind(net) == "p" for net, side in pieces):
        raise LayoutError("a differential net crosses the centre line, which needs a channel between two rows")

    # Assign crossing pairs to channels
    channels = {}
    requests = []
    shared = []
    for net in sorted({net for net, _ in pieces}):
        kind = mirror.kind(net)
        if kind == "p":
            home, remote = pieces.get((net, LEFT), []), pieces.get((net, RIGHT), [])
            weight = mirror.weight(net)
            reaches = {LEFT: slots(home) if home else None, RIGHT: slots(remote) if remote else None}
            if home and remote:
                k = min(places, key=lambda k: (distance(places[k], reaches[LEFT]) + distance(places[k], reaches[RIGHT]), k != gap, k))
                channels.setdefault(k, []).append(net)
                reach = (min(reaches[LEFT][0], reaches[RIGHT][0], places[k]), max(reaches[LEFT][1], reaches[RIGHT][1], places[k]))
                reaches = {LEFT: reach, RIGHT: reach}
            if len(home) > 1 or (home and remote):
                requests.append(((net, LEFT), [p[1:] for p in home], reaches[LEFT], weight, bool(remote)))
            if len(remote) > 1 or (home and remote):
                mirrored = [(-high, -low) for _, low, high in remote]
                requests.append(((mirror.mirror(net), LEFT), mirrored, reaches[RIGHT], weight, bool(home)))
        elif kind == "shared" and len(pieces[(net, BOTH)]) > 1:
            shared.append(net)

    # Give the centre column to shared nets
    def apart(one, other):
        return one[1] + 2 <= other[0] or other[1] + 2 <= one[0]

    centre_nets = []
    for net in sorted(shared, key=lambda n: (-mirror.weight(n), slots(pieces[(n, BOTH)])[0] - slots(pieces[(n, BOTH)])[1], n)):
        reach = slots(pieces[(net, BOTH)])
        if all(apart(reach, slots(pieces[(other, BOTH)])) for other in centre_nets):
            centre_nets.append(net)
        else:
            intervals = [(low, high) for _, low, high in pieces[(net, BOTH)]]
            requests.append(((net, LEFT), intervals, reach, mirror.weight(net), False))

    # Place the left-half spines, heaviest first
    upper = -pitch if centre_nets else -pitch / 2
    columns = [upper - k * pitch for k in range(int((upper - lower) / pitch + 1e-9) + 1)]
    taken = {x: [] for x in columns}
    placed = {}
    for key, intervals, reach, weight, crossing in sorted(requests, key=lambda r: (-r[3], r[2][0] - r[2][1], r[0])):
        free = [x for x in columns if all(apart(reach, other) for other in taken[x])]
        if not free:
            names = ", ".join(f"{net} ({side})" for (net, side), *_ in requests)
            raise LayoutError(f"{len(requests)} spines do not fit in the left half of the block: {names}")
        x = min(free, key=lambda column: (track_reach(column, intervals) + (abs(column) if crossing else 0.0), -column))
        taken[x].append(reach)
        placed[key] = x

    spines = {}
    for key, x in placed.items():
        x = drawing.snap(x)
        spines[key] = Spine(key[0], LEFT, x)
        other = mirror.mirror_key(key)
        spines[other] = Spine(other[0], RIGHT, -x)
    for net in centre_nets:
        spines[(net, BOTH)] = Spine(net, BOTH, 0.0)
    return spines, channels


def spines_of(key, spines):
    """Spines that the track of a piece runs to."""
    role, net, side = key
    if side == BOTH:
        if (net, BOTH) in spines:
            return [spines[(net, BOTH)]]
        return [spines[(net, s)] for s in (LEFT, RIGHT) if (net, s) in spines]
    return [spines[(net, side)]] if (net, side) in spines else []


# Tracks

def plan_spans(drawing, band, mirror, spines, straps):
    """Span of every track of a band, made symmetric, with rail tracks running to their ring straps."""
    rules = drawing.rules
    pad = rules["via_size"] / 2 + rules["via_end_enclosure"]
    reach = rules["via2_size"] / 2 + rules["via2_end_enclosure"]
    spans = {}
    for key, xs in band.pieces.items():
        low, high = min(xs) - pad, max(xs) + pad
        for spine in spines_of(key, spines):
            low, high = min(low, spine.x - reach), max(high, spine.x + reach)
        if mirror.kind(key[1]) == "rail":
            if key[2] == LEFT:
                low = straps[LEFT] - pad
            else:
                high = straps[RIGHT] + pad
        spans[key] = (low, high)

    # Mirror the spans
    for key in list(spans):
        other = mirror.mirror_key(key)
        if other not in spans:
            spans[other] = (-spans[key][1], -spans[key][0])
            band.pieces[other] = []
    for key in list(spans):
        low, high = spans[key]
        other_low, other_high = spans[mirror.mirror_key(key)]
        spans[key] = (min(low, -other_high), max(high, -other_low))

    # Join rail halves that nearly touch
    for key in list(spans):
        role, net, side = key
        if side != LEFT or mirror.kind(net) != "rail":
            continue
        right = (role, net, RIGHT)
        if spans[right][0] - spans[key][1] < rules["metal_spacing"]:
            band.pieces[(role, net, BOTH)] = band.pieces.pop(key) + band.pieces.pop(right)
            spans[(role, net, BOTH)] = (spans.pop(key)[0], spans.pop(right)[1])
            band.merged.add((role, net))
    band.spans = spans


def pack_levels(spans, mirror, spacing):
    """Share track levels between pieces that clear each other, a piece and its mirror image always on one level."""
    groups, seen = [], set()
    for key in sorted(spans, key=lambda k: (spans[k][0], k)):
        if key in seen:
            continue
        other = mirror.mirror_key(key)
        members = [key] if other == key else [key, other]
        seen.update(members)
        groups.append(members)

    levels, index = [], {}
    for members in groups:
        boxes = [spans[key] for key in members]
        if len(boxes) == 2 and not clear(boxes[0], [boxes[1]], spacing):
            raise LayoutError(f"tracks of {members[0][1]} and {members[1][1]} overlap on the centre line")
        for k, used in enumerate(levels):
            if all(clear(box, used, spacing) for box in boxes):
                used.extend(boxes)
                break
        else:
            k = len(levels)
            levels.append(list(boxes))
        for key in members:
            index[key] = k
    return index


def clear(box, others, spacing):
    return all(box[0] - other[1] >= spacing - 1e-9 or other[0] - box[1] >= spacing - 1e-9 for other in others)


def plan_tracks(drawing, band, mirror):
    """Give every piece of a band its track and set the band's height, in the band's own coordinates.

    The tracks are planned with the gate tracks below the row, and a flipped band is then turned upside down.
    """
    rules = drawing.rules
    pitch = rules["track_pitch"]
    pad = rules["via_size"] / 2 + rules["via_end_enclosure"]
    clearance = pad * 2 + rules["wire_width"]

    gates = {key: span for key, span in band.spans.items() if key[0] == "g"}
    sds = {key: span for key, span in band.spans.items() if key[0] == "sd"}
    gate_top = min(centre(item.box(gate))[1] for item in band.items for gate in item.shape.gates)
    stripe_bottom = max(item.box(stripe)[1] for item in band.items for stripe in item.shape.stripes)
    sd_base = max(stripe_bottom + pad, gate_top + clearance)
    band.tracks = {key: gate_top - k * pitch for key, k in pack_levels(gates, mirror, rules["metal_spacing"]).items()}
    band.tracks.update({key: sd_base + k * pitch for key, k in pack_levels(sds, mirror, rules["metal_spacing"]).items()})

    cells = union(item.box(item.shape.bbox) for item in band.items)
    margin = pad + rules["wire_width"] / 2
    band.bottom = min(cells[1] - rules["ring_clearance"] / 2, min(band.tracks.values()) - margin)
    band.top = max(cells[3] + rules["ring_clearance"] / 2, max(band.tracks.values()) + margin)
    if band.flipped:
        for item in band.items:
            item.flipped = True
            item.y = -item.y
        band.tracks = {key: -y for key, y in band.tracks.items()}
        band.bottom, band.top = -band.top, -band.bottom


def shift_band(band, dy):
    for item in band.items:
        item.y += dy
    band.tracks = {key: y + dy for key, y in band.tracks.items()}
    band.bottom += dy
    band.top += dy


def piece_key(band, mirror, role, net, x):
    return (role, net, mirror.side(net, x, (role, net) in band.merged))


def draw_band(drawing, band, mirror):
    """Draw the cells of a band, run their strips and gates to the tracks and put a via1 on each."""
    rules = drawing.rules
    half = rules["via_size"] / 2 + rules["via_enclosure"]
    pad = rules["via_size"] / 2 + rules["via_end_enclosure"]
    orientation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90, (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}
    for item in band.items:
        transform = db.DTrans(orientation[(item.mirrored, item.flipped)], drawing.snap(item.x), drawing.snap(item.y))
        drawing.top.insert(db.DCellInstArray(item.shape.cell, transform))

        # Lift the strips to their tracks
        for stripe, role in item.stripes:
            x1, y1, x2, y2 = item.place(stripe)
            net = item.nets[role]
            x = (x1 + x2) / 2
            y = band.tracks[piece_key(band, mirror, "sd", net, x)]
            if y + pad > y2:
                drawing.rect("met1", x - half, y2 - 0.01, x + half, y + pad)
            elif y - pad < y1:
                drawing.rect("met1", x - half, y - pad, x + half, y1 + 0.01)
            drawing.via(x, y)

        # Drop the gates to their track
        bar = item.place(item.gate_bar)
        drawing.rect("met1", *bar)
        net = item.nets["g"]
        x = (bar[0] + bar[2]) / 2
        y = band.tracks[piece_key(band, mirror, "g", net, x)]
        if bar[1] <= y <= bar[3]:
            # Turn the long met1 enclosure across a via that lands on the bar, so it keeps clear of the strips.
            drawing.via(x, y, met1_across=True)
        elif y < bar[1]:
            drawing.rect("met1", x - half, y, x + half, bar[1] + 0.01)
            drawing.via(x, y)
        else:
            drawing.rect("met1", x - half, bar[3] - 0.01, x + half, y)
            drawing.via(x, y)


# Bridges

def channel_height(drawing, count):
    """Height of a channel that holds the bridges of count crossing pairs between two shields."""
    if not count:
        return 0.0
    return (2 * count + 1) * drawing.bridge_pitch + 2 * drawing.bridge_half


def place_bridges(drawing, channels, middles, spines, mirror, shield_nets):
    """Stack the met4 bridges of each channel around its middle, the pairs nested (dip, lp, ln, din), between two shields.

    Every spine of the channel's pairs is lengthened over the whole channel. A bridge then crosses the same
    spines and has the same neighbours as its partner, so the two see the same capacitance. The shields are rail
    lines on met4 that keep the bridges of one channel from coupling to those of another.
    """
    pitch = drawing.bridge_pitch
    bridges, shields = {}, []
    for place, nets in channels.items():
        order = sorted(nets) + [mirror.mirror(net) for net in reversed(sorted(nets))]
        lines = [drawing.snap(middles[place] + (k - (len(order) + 1) / 2) * pitch) for k in range(len(order) + 2)]
        shields += [(shield_nets[place][0], lines[0]), (shield_nets[place][1], lines[-1])]
        lines = lines[1:-1]
        for net, y in zip(order, lines):
            left, right = spines[(net, LEFT)].x, spines[(net, RIGHT)].x
            bridges[net] = (min(left, right), max(left, right), y)
        for net in order:
            for side in (LEFT, RIGHT):
                spines[(net, side)].ys += [lines[0], lines[-1]]
    return bridges, shields


# Implant

def draw_implant(drawing, bands, kind):
    """Cover every band with one implant box and join boxes that sit closer than the implant spacing."""
    boxes = sorted((union(item.box(item.shape.implant) for item in band.items) for band in bands), key=lambda box: box[1])
    merged = []
    for box in boxes:
        if merged and box[1] - merged[-1][3] < drawing.rules["implant_spacing"]:
            merged[-1] = union([merged[-1], box])
        else:
            merged.append(box)
    for box in merged:
        drawing.rect(IMPLANT[kind], *box)


def draw_markers(drawing, bands):
    """Cover each run of neighbouring units of one threshold flavour with one marker box, because the gaps
    between their own markers would be narrower than the marker spacing."""
    for band in bands:
        runs = []
        for item in sorted(band.items, key=lambda item: item.x):
            if item.shape.marker is None:
                runs.append(None)
                continue
            box = item.box(item.shape.marker)
            if runs and runs[-1] is not None:
                runs[-1] = union([runs[-1], box])
            else:
                runs.append(box)
        layers = {item.shape.marker_layer for item in band.items if item.shape.marker}
        if len(layers) > 1:
            raise LayoutError(f"a row mixes the threshold markers {', '.join(sorted(layers))}")
        for box in runs:
            if box is not None:
                drawing.rect(next(iter(layers)), *box)


# Guard rings

def draw_ring(drawing, inner, kind, net):
    """Draw a closed tap ring outside the inner box, in four overlapping sides, with a met1 strap on each upright side."""
    rules = drawing.rules
    width = rules["tap_width"]
    x1, y1, x2, y2 = inner
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], outer[1], x1, outer[3]),
        (x2, outer[1], outer[2], outer[3]),
    ]
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = rules["implant_enclosure"]
    shapes = []
    for side in sides:
        shapes.append(drawing.rect("tap", *side))
        drawing.rect("li1", *side)
        drawing.rect(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)

    # Contact the ring along every side
    size = rules["contact_size"]
    edge = rules["tap_contact_enclosure"]
    step = rules["licon_pitch"]
    for lower, upper, fixed in ((outer[0] + edge, outer[2] - edge, outer[1] + width / 2), (outer[0] + edge, outer[2] - edge, y2 + width / 2)):
        for position in spaced(lower, upper, size, step, drawing.grid):
            drawing.rect("licon", position, fixed - size / 2, position + size, fixed + size / 2)
    for lower, upper, fixed in ((y1 + size, y2 - size, outer[0] + width / 2), (y1 + size, y2 - size, x2 + width / 2)):
        for position in spaced(lower, upper, size, step, drawing.grid):
            drawing.rect("licon", fixed - size / 2, position, fixed + size / 2, position + size)

    # Strap both upright sides on met1 for the rail ties
    straps = {LEFT: (outer[0], outer[1], x1, outer[3]), RIGHT: (x2, outer[1], outer[2], outer[3])}
    for strap in straps.values():
        drawing.rect("met1", *strap)
        middle = (strap[0] + strap[2]) / 2
        for position in spaced(outer[1] + edge, outer[3] - edge, size, rules["mcon_pitch"], drawing.grid):
            drawing.rect("mcon", middle - size / 2, position, middle + size / 2, position + size)
    return {
        "type": kind,
        "net": net,
        "inner": rounded(inner),
        "outer": rounded(outer),
        "sides": [rounded(side) for side in shapes],
        "straps": {side: rounded(strap) for side, strap in straps.items()},
    }


def spaced(lower, upper, size, step, grid):
    """Positions of contacts of a size at a pitch, centred between lower and upper on the grid."""
    count = int(math.floor((upper - lower - size) / step + 1e-9)) + 1
    if count < 1:
        return []
    length = size + (count - 1) * step
    start = math.ceil((lower + (upper - lower - length) / 2) / grid - 1e-6) * grid
    if start + length > upper + 1e-9:
        start -= grid
    return [round(start + k * step, 4) for k in range(count)]


# Routing plan

@dataclass
class Plan:
    """Rows, tracks, spines and bridges of one floorplan, ready to draw."""

    bands: dict
    right: float
    spines: dict
    bridges: dict
    shields: list
    regions: list
    top: float


def route(drawing, rows, flips, mirror):
    """Route the rows of both regions, bottom to top, with the bands that flips names turned upside down."""
    rules = drawing.rules
    bands = {kind: [] for kind in ("nmos", "pmos")}
    for kind in ("nmos", "pmos"):
        for row in rows[kind]:
            index = len(bands["nmos"]) + len(bands["pmos"])
            bands[kind].append(Band(row, index, flipped=bool(flips[index])))
    every_band = bands["nmos"] + bands["pmos"]
    for band in every_band:
        collect_pieces(band, mirror)

    # Size the rings from the widest row
    half_width = max(max(abs(x) for x in item.box(item.shape.diff)[0::2]) for band in every_band for item in band.items)
    tap = rules["tap_width"]
    clearance = rules["ring_clearance"]
    right = drawing.snap(half_width + clearance)
    straps = {LEFT: -right - tap / 2, RIGHT: right + tap / 2}
    lower = straps[LEFT] + 2 * drawing.spine_half + rules["met3_spacing"]

    # Plan spines, channels and tracks
    gap = len(bands["nmos"]) if bands["nmos"] and bands["pmos"] else None
    spines, channels = plan_spines(drawing, every_band, mirror, lower, gap)
    for band in every_band:
        plan_spans(drawing, band, mirror, spines, straps)
        plan_tracks(drawing, band, mirror)

    # Stack the regions and channels
    well = rules["nwell_tap_enclosure"]
    heights = {place: channel_height(drawing, len(nets)) for place, nets in channels.items()}
    middles = {}
    regions = []
    y = 0.0
    for kind in ("nmos", "pmos"):
        if not bands[kind]:
            continue
        if regions:
            # Put the shields of a channel in the well gap on the two ring sides, where the straps can tie them.
            spacing = max(rules["well_spacing"] + well, heights.get(gap, 0.0) - 2 * drawing.bridge_half - tap)
            middles[gap] = y + spacing / 2
            y += spacing - (well if regions[-1][0] == "pmos" else 0.0)
        elif kind == "pmos":
            y += well
        bottom = y + tap
        y = bottom + clearance / 2
        for number, band in enumerate(bands[kind]):
            if number and band.index in heights:
                middles[band.index] = y + heights[band.index] / 2
                y += heights[band.index]
            shift_band(band, y - band.bottom)
            y = band.top
        top = y + clearance / 2
        regions.append((kind, bottom, top))
        y = top + tap + (well if kind == "pmos" else 0.0)

    # Extend the spines to tracks and bridges
    for band in every_band:
        for key, track in band.tracks.items():
            for spine in spines_of(key, spines):
                spine.ys.append(track)
    for key, spine in spines.items():
        partner = spines[mirror.mirror_key(key)]
        spine.ys = partner.ys = sorted(set(spine.ys) | set(partner.ys))
    rail = {kind: mirror.rails_by_kind[kind] for kind in bands}
    shield_nets = {band.index: (rail[band.kind], rail[band.kind]) for band in every_band}
    if gap is not None:
        shield_nets[gap] = (rail["nmos"], rail["pmos"])
    bridges, shields = place_bridges(drawing, channels, middles, spines, mirror, shield_nets)
    return Plan(bands, right, spines, bridges, shields, regions, y)


# Capacitance per um of each kind of wire, in fF, outside the device cells: a met2 track, a met3 spine, a met4 bridge
# between shields, and the extra on a wire for each um that runs beside a wire of another net at the minimum pitch.
# Fitted by python3 -m llasize.layout.wire_fit over 15 extracted floorplans of the SKY130 comparator (doc/dtc_sky130.md,
# Floorplan); the fit's constant of 0.63 fF per net is the same for every floorplan and is left out.
WIRE_FF_PER_UM = {"track": 0.047, "track_beside": 0.075, "spine": 0.165, "spine_beside": 0.071, "bridge": 0.407}


def wire_lengths(drawing, plan):
    """Length of each kind of wire of every net, in um, with the lengths that run beside a wire of another net."""
    lengths = {}

    def add(net, kind, length):
        lengths.setdefault(net, {kind: 0.0 for kind in WIRE_FF_PER_UM})[kind] += length

    # Tracks and their neighbours
    pitch = drawing.rules["track_pitch"]
    for kind in plan.bands:
        for band in plan.bands[kind]:
            tracks = [(key[1], band.tracks[key], band.spans[key]) for key in band.tracks]
            for net, y, (low, high) in tracks:
                add(net, "track", high - low)
            for a, (net, y, span) in enumerate(tracks):
                for other, other_y, other_span in tracks[a + 1:]:
                    if other != net and abs(abs(y - other_y) - pitch) < 1e-6:
                        overlap = max(0.0, min(span[1], other_span[1]) - max(span[0], other_span[0]))
                        add(net, "track_beside", overlap)
                        add(other, "track_beside", overlap)

    # Spines and their neighbours
    spines = list(plan.spines.values())
    pitch = 2 * drawing.spine_half + drawing.rules["met3_spacing"]
    for spine in spines:
        add(spine.net, "spine", max(spine.ys) - min(spine.ys))
    for a, one in enumerate(spines):
        for other in spines[a + 1:]:
            if abs(one.x - other.x) < pitch + 1e-6 and one.net != other.net:
                overlap = max(0.0, min(max(one.ys), max(other.ys)) - max(min(one.ys), min(other.ys)))
                add(one.net, "spine_beside", overlap)
                add(other.net, "spine_beside", overlap)
    for net, (x1, x2, y) in plan.bridges.items():
        add(net, "bridge", x2 - x1)
    return lengths


def wire_capacitance(lengths):
    """Estimated wiring capacitance of each net in fF from its wire lengths."""
    return {net: sum(WIRE_FF_PER_UM[kind] * length for kind, length in kinds.items()) for net, kinds in lengths.items()}


def routed_cost(drawing, plan, mirror):
    """Weighted estimate of the wiring capacitance of a plan, with charges for devices beside an asymmetric device
    on the centre line and for area."""
    capacitance = wire_capacitance(wire_lengths(drawing, plan))

    # Count a fF as 10 um of wire, the scale of the charges for area and for devices beside the centre line
    cost = 10.0 * sum(mirror.weight(net) * value for net, value in capacitance.items())
    for kind in plan.bands:
        for band in plan.bands[kind]:
            cost += middle_charge(band.items, mirror)
    area = 2 * (plan.right + drawing.rules["tap_width"]) * plan.top
    return cost + 0.05 * area


# Whole block

# NMOS and PMOS plans of the estimate that are routed against each other
CANDIDATES = 6


def routed_plans(drawing, builder, candidates, mirror):
    """Routed cost, candidate number and flips of every candidate in every orientation that can be routed."""
    found, failure = [], None
    for number, plans in enumerate(candidates):
        count = sum(plan.rows for kind in plans for plan in plans[kind])
        for flips in itertools.product((False, True), repeat=count):
            rows = {kind: [row for plan in plans[kind] for row in builder.rows(plan)] for kind in plans}
            try:
                plan = route(drawing, rows, flips, mirror)
            except LayoutError as error:
                failure = error
                continue
            found.append((routed_cost(drawing, plan, mirror), number, flips))
    if not found:
        raise LayoutError(f"no floorplan of the block could be routed: {failure}")
    return found


def build_block(kit, devices, files, cell_name, ports, log=None, weights=None):
    drawing = Drawing(kit, cell_name)
    rules = drawing.rules
    ground, supply = rails(devices)
    ports = list(ports)
    mirror = Mirror(devices, weights)
    shapes = read_unit_shapes(drawing, all_units(devices), files)
    builder = RowBuilder(mirror, devices, shapes, rules["device_spacing"], drawing.grid)

    # Route every candidate and orientation
    candidates = candidate_floorplans(builder, devices, count=CANDIDATES)
    best = min(routed_plans(drawing, builder, candidates, mirror))
    cost, number, flips = best
    plans = candidates[number]
    rows = {kind: [row for plan in plans[kind] for row in builder.rows(plan)] for kind in plans}
    plan = route(drawing, rows, flips, mirror)
    if log:
        flipped = [k for k, flip in enumerate(flips) if flip]
        log(f"layout: floorplan {number + 1} of {len(candidates)}, flipped rows {flipped}, cost {cost:.1f}")
    return drawing, draw_plan(drawing, plan, mirror, ports, cell_name, ground, supply)


def draw_plan(drawing, plan, mirror, ports, cell_name, ground, supply):
    """Draw a routed plan and return its device map."""
    rules = drawing.rules
    tap = rules["tap_width"]
    well = rules["nwell_tap_enclosure"]
    right = plan.right
    bands = plan.bands
    every_band = bands["nmos"] + bands["pmos"]
    spines = plan.spines
    for kind in bands:
        for band in bands[kind]:
            draw_band(drawing, band, mirror)
        draw_implant(drawing, bands[kind], kind)
        draw_markers(drawing, bands[kind])

    # Rings and the well
    rings = []
    nwell = None
    for kind, bottom, top in plan.regions:
        if kind == "nmos":
            rings.append(draw_ring(drawing, (-right, bottom, right, top), "ptap", ground))
        else:
            rings.append(draw_ring(drawing, (-right, bottom, right, top), "ntap", supply))
            nwell = drawing.rect("nwell", -right - tap - well, bottom - tap - well, right + tap + well, top + tap + well)
    ring_of = {ring["net"]: ring for ring in rings}

    # Draw tracks, via2s and rail ties
    end = rules["via_size"] / 2 + rules["via_end_enclosure"]
    side = rules["via_size"] / 2 + rules["via_enclosure"]
    wire = rules["wire_width"] / 2
    tracks = {}
    for band in every_band:
        for key, y in band.tracks.items():
            role, net, piece_side = key
            low, high = band.spans[key]
            track = drawing.rect("met2", low, y - wire, high, y + wire)
            tracks.setdefault(net, []).append(track)
            reach = {drawing.snap(x): end for x in band.pieces[key]}
            for spine in spines_of(key, spines):
                drawing.via2(spine.x, y)
                reach[drawing.snap(spine.x)] = rules["via2_size"] / 2 + rules["via2_end_enclosure"]
            if net in ring_of:
                for strap_side in ((LEFT, RIGHT) if piece_side == BOTH else (piece_side,)):
                    strap = ring_of[net]["straps"][strap_side]
                    if not strap[1] + end < y < strap[3] - end:
                        raise LayoutError(f"rail track {net} at y = {y:.3f} lies outside its ring")
                    tie = (strap[0] + strap[2]) / 2
                    drawing.via(tie, y)
                    reach[drawing.snap(tie)] = end

            # Bridge via pads closer than the metal spacing, because the gap between them counts as a notch.
            points = sorted(reach)
            for a, b in zip(points, points[1:]):
                if b - a - reach[a] - reach[b] < rules["metal_spacing"]:
                    drawing.rect("met2", a, y - side, b, y + side)

    spine_boxes = {}
    for key, spine in sorted(spines.items()):
        spine_boxes.setdefault(spine.net, []).append(drawing.spine(spine.x, min(spine.ys), max(spine.ys)))
    bridge_boxes = {net: drawing.bridge(x1, x2, y) for net, (x1, x2, y) in plan.bridges.items()}
    straps = (-right - tap / 2, right + tap / 2)
    shield_boxes = {}
    for net, y in plan.shields:
        shield_boxes.setdefault(net, []).append(drawing.shield(*straps, y))

    # Label the ports on met2
    labels = {}
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} is on no device terminal")
        if mirror.kind(port) in ("p", "n"):
            track = min(tracks[port], key=lambda box: (round(box[1], 4), abs(box[0] + box[2])))
            x = (track[0] + track[2]) / 2
        else:
            across = [box for box in tracks[port] if box[0] < -end and box[2] > end]
            if not across:
                raise LayoutError(f"port {port} has no track across the centre line to be labelled on")
            track = min(across, key=lambda box: round(box[1], 4))
            x = 0.0
        y = (track[1] + track[3]) / 2
        drawing.rect("met2_pin", x - end, track[1], x + end, track[3])
        drawing.text("met2_label", port, x, y)
        labels[port] = [round(x, 4), round(y, 4)]

    bbox = box_of(drawing.top.dbbox())
    device_map = {
        "cell": cell_name,
        "kit": drawing.kit["name"],
        "units": "um",
        "bbox": list(bbox),
        "area_um2": round((bbox[2] - bbox[0]) * (bbox[3] - bbox[1]), 3),
        "axis_x": 0.0,
        "devices": [],
        "rows": [],
        "rings": rings,
        "nwell": list(nwell) if nwell else None,
        "ports": labels,
        "tracks": {net: [rounded(box) for box in boxes] for net, boxes in sorted(tracks.items())},
        "spines": {net: [rounded(box) for box in boxes] for net, boxes in sorted(spine_boxes.items())},
        "bridges": {net: rounded(box) for net, box in sorted(bridge_boxes.items())},
        "shields": {net: [rounded(box) for box in boxes] for net, boxes in sorted(shield_boxes.items())},
        "partners": dict(sorted(mirror.device_partner.items())),
    }
    for kind in bands:
        for number, band in enumerate(bands[kind]):
            for item in band.items:
                device_map["devices"].append({
                    "device": item.name,
                    "dummy": item.device is None,
                    "type": kind,
                    "group": item.group,
                    "row": item.row,
                    "band": f"{kind}{number}",
                    "mirrored": item.mirrored,
                    "flipped": item.flipped,
                    "box": rounded(item.box(item.shape.bbox)),
                    "diff": rounded(item.box(item.shape.diff)),
                    "nets": item.nets,
                })
            for name, items in band.row.segments.items():
                boxes = [item.box(item.shape.diff) for item in items]
                row = union(boxes)
                device_map["rows"].append({
                    "name": name,
                    "group": items[0].group,
                    "type": kind,
                    "box": rounded(row),
                    "centre": rounded(centre(row)),
                    "order": [item.name for item in items],
                })
    return device_map


def write_block(drawing, device_map, gds_path, map_path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    drawing.layout.write(str(gds_path), options)
    map_path.write_text(json.dumps(device_map, indent=1) + "\n")
