# Placement and routing of the device cells

import json
import math
from dataclasses import dataclass, field

import klayout.db as db

from llasize.layout.devices import LayoutError, all_units, dummy_unit, rails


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


@dataclass
class Item:
    """One placed unit, a device unit or a dummy."""

    shape: UnitShape
    device: object
    nets: dict
    group: str
    row: str
    x: float = 0.0
    y: float = 0.0

    @property
    def name(self):
        return self.device.name if self.device else "dummy"

    def box(self, local):
        x1, y1, x2, y2 = local
        return (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)


@dataclass
class Segment:
    items: list
    matched: bool
    name: str
    width: float = 0.0


@dataclass
class Band:
    type: str
    segments: list
    items: list = field(default_factory=list)
    gate_tracks: dict = field(default_factory=dict)
    sd_tracks: dict = field(default_factory=dict)
    bottom: float = 0.0
    top: float = 0.0


IMPLANT = {"nmos": "nsdm", "pmos": "psdm"}


def box_of(shape):
    box = shape.dbbox() if hasattr(shape, "dbbox") else shape
    return (round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4))


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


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
        """Via2 with met2 enclosure long in x and a square met3 pad."""
        half = self.rules["via2_size"] / 2
        side = half + self.rules["via2_enclosure"]
        end = half + self.rules["via2_end_enclosure"]
        self.rect("via2", x - half, y - half, x + half, y + half)
        self.rect("met2", x - end, y - side, x + end, y + side)

    def spine(self, x, y1, y2):
        """Met3 spine as wide as a via2 pad, lengthened to the minimum met3 area."""
        half = self.rules["via2_size"] / 2 + self.rules["met3_enclosure"]
        length = max(y2 - y1 + 2 * half, self.rules["met3_min_area"] / (2 * half))
        middle = (y1 + y2) / 2
        self.rect("met3", x - half, middle - length / 2, x + half, middle + length / 2)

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
        one = shapes_of_cell(drawing, magic, 1 if unit.split else unit.fingers, unit.type)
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
        )
    return shapes


def shapes_of_cell(drawing, cell, fingers, kind):
    met1 = [box_of(shape) for shape in cell.shapes(drawing.layer("met1")).each()]
    diff = [box_of(shape) for shape in cell.shapes(drawing.layer("diff")).each()]
    if not diff:
        raise LayoutError(f"cell {cell.name} has no diffusion")
    diffusion = union(diff)
    implants = [box_of(shape) for shape in cell.shapes(drawing.layer(IMPLANT[kind])).each()]
    implant = union(implants) if implants else diffusion
    stripes = sorted((b for b in met1 if b[1] < 0 < b[3] and b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
    gates = sorted((b for b in met1 if b[3] <= diffusion[1]), key=lambda b: b[0])
    if len(stripes) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(
            f"cell {cell.name}: expected {fingers + 1} source and drain strips and {fingers} gate pads on met1, "
            f"found {len(stripes)} and {len(gates)}; check unit_options in the kit file"
        )
    roles = ["s" if k % 2 == 0 else "d" for k in range(len(stripes))]
    bbox = box_of(cell.dbbox())
    return UnitShape(cell.cell_index(), bbox, diffusion, stripes, roles, gates, implant)


# Rows

def matched_order(members):
    """Units of a matched group in mirrored round-robin order (ABBA for two devices of two units)."""
    left = {device.name: device.units for device in members}
    order = []
    turn = 0
    while any(left.values()):
        sequence = members if turn % 2 == 0 else list(reversed(members))
        for device in sequence:
            if left[device.name]:
                order.append(device)
                left[device.name] -= 1
        turn += 1
    return order


def build_segments(devices, shapes, ground, supply):
    segments = {"nmos": [], "pmos": []}
    groups = {}
    for device in devices:
        if device.group:
            groups.setdefault(device.group, []).append(device)

    # Build each matched row with a dummy at both ends
    for name, members in groups.items():
        kinds = {device.type for device in members}
        if len(kinds) > 1:
            raise LayoutError(f"group {name} mixes nmos and pmos devices")
        kind = members[0].type
        rail = ground if kind == "nmos" else supply
        dummy_shape = shapes[dummy_unit(members[0]).name]
        dummy_nets = {"s": rail, "d": rail, "g": rail}
        items = [Item(dummy_shape, None, dummy_nets, name, name)]
        for device in matched_order(members):
            items.append(Item(shapes[device.unit.name], device, {"s": device.s, "d": device.d, "g": device.g}, name, name))
        items.append(Item(dummy_shape, None, dict(dummy_nets), name, name))
        segments[kind].append(Segment(items, True, name))

    # Keep the units of each other device together
    for device in devices:
        if device.group:
            continue
        items = [
            Item(shapes[device.unit.name], device, {"s": device.s, "d": device.d, "g": device.g}, "", "")
            for _ in range(device.units)
        ]
        segments[device.type].append(Segment(items, False, device.name))
    return segments


def lay_out_segment(segment, spacing):
    x = 0.0
    for item in segment.items:
        item.x = x - item.shape.diff[0]
        x = item.x + item.shape.diff[2] + spacing
    segment.width = x - spacing


def fill_bands(segments, kind, width):
    """Pack segments into bands no wider than width, matched rows first."""
    bands = []
    ordered = sorted((s for s in segments if s.matched), key=lambda s: -s.width) + [s for s in segments if not s.matched]
    used = []
    for segment in ordered:
        for k, band in enumerate(bands):
            if used[k] + segment.width <= width + 1e-9:
                band.segments.append(segment)
                used[k] += segment.width
                break
        else:
            bands.append(Band(kind, [segment]))
            used.append(segment.width)
    return bands


# Band routing

def arrange_band(band, spacing):
    """Put the segments of a band side by side from x = 0 and return the band width."""
    x = 0.0
    band.items = []
    for segment in band.segments:
        shift = x - (segment.items[0].x + segment.items[0].shape.diff[0])
        for item in segment.items:
            item.x += shift
            item.y = 0.0
            band.items.append(item)
        x += segment.width + spacing
    return x - spacing


def via_points(band):
    """X of every via that a band needs, keyed by role ("g" or "sd") and net."""
    points = {}
    for item in band.items:
        for stripe, role in zip(item.shape.stripes, item.shape.roles):
            points.setdefault(("sd", item.nets[role]), []).append(item.x + centre(stripe)[0])
        points.setdefault(("g", item.nets["g"]), []).append(item.x + centre(union(item.shape.gates))[0])
    return points


def choose_spines(drawing, bands, rail_nets, bounds):
    """Give every net with more than one track the x of its met3 spine.

    A spine goes where it lengthens the tracks of its net least, and the spines are then pushed apart to the met3 pitch.
    """
    rules = drawing.rules
    pitch = rules["via2_size"] + 2 * rules["met3_enclosure"] + rules["met3_spacing"]
    spans = {}
    for band in bands:
        for (role, net), xs in via_points(band).items():
            if net not in rail_nets:
                spans.setdefault(net, []).append((min(xs), max(xs)))

    # Find the best x of each spine on its own
    targets = {}
    for net, intervals in spans.items():
        if len(intervals) < 2:
            continue
        middle = sum(low + high for low, high in intervals) / (2 * len(intervals))
        options = [middle] + [value for interval in intervals for value in interval]
        scored = [(round(track_reach(x, intervals), 4), abs(x - middle), x) for x in options]
        targets[net] = drawing.snap(min(scored)[2])

    # Push the spines apart, left to right and then back from the right bound
    lower, upper = drawing.snap(bounds[0]), drawing.snap(bounds[1])
    order = sorted(targets, key=lambda n: (targets[n], n))
    placed = {}
    x = -math.inf
    for net in order:
        x = max(targets[net], x + pitch, lower)
        placed[net] = x
    limit = upper
    for net in reversed(order):
        placed[net] = min(placed[net], limit)
        limit = placed[net] - pitch
    if order and placed[order[0]] < lower:
        raise LayoutError(f"{len(order)} spines do not fit across the block")
    return {net: drawing.snap(x) for net, x in placed.items()}


def track_reach(x, intervals):
    """Total length by which the tracks of the intervals grow to reach x."""
    return sum(max(0.0, low - x) + max(0.0, x - high) for low, high in intervals)


def plan_tracks(band, rules, rail_nets, spine_x):
    """Give every net of a band a gate or source and drain track, and set the band's height."""
    pitch = rules["track_pitch"]
    pad = rules["via_size"] / 2 + rules["via_end_enclosure"]
    clear = pad * 2 + rules["wire_width"]

    # Span each net's vias and its spine
    spans = {"g": {}, "sd": {}}
    for (role, net), xs in via_points(band).items():
        if net in spine_x:
            xs = xs + [spine_x[net]]
        spans[role][net] = (min(xs), max(xs))

    gate_top = min(centre(gate)[1] for item in band.items for gate in item.shape.gates)
    stripe_bottom = max(stripe[1] for item in band.items for stripe in item.shape.stripes)
    sd_base = max(stripe_bottom + pad, gate_top + clear)
    band.gate_tracks = {net: gate_top - k * pitch for net, k in pack_tracks(spans["g"], rail_nets, rules).items()}
    band.sd_tracks = {net: sd_base + k * pitch for net, k in pack_tracks(spans["sd"], rail_nets, rules).items()}

    cells = union(item.box(item.shape.bbox) for item in band.items)
    margin = pad + rules["wire_width"] / 2
    band.bottom = min(cells[1] - rules["ring_clearance"] / 2, min(band.gate_tracks.values()) - margin)
    band.top = max(cells[3] + rules["ring_clearance"] / 2, max(band.sd_tracks.values()) + margin)


def pack_tracks(spans, rail_nets, rules):
    """Share tracks between nets whose spans clear each other, taking the nets by their left edge.

    Every span is widened by a via2 pad at each end. Rail spans run to the right edge, where their ring strap is.
    """
    reach = rules["via2_size"] / 2 + rules["via2_end_enclosure"]
    ends = []
    index = {}
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        low = spans[net][0] - reach
        high = math.inf if net in rail_nets else spans[net][1] + reach
        for k, right in enumerate(ends):
            if low - right >= rules["metal_spacing"]:
                ends[k] = high
                index[net] = k
                break
        else:
            index[net] = len(ends)
            ends.append(high)
    return index


def shift_band(band, dy):
    for item in band.items:
        item.y += dy
    band.gate_tracks = {net: y + dy for net, y in band.gate_tracks.items()}
    band.sd_tracks = {net: y + dy for net, y in band.sd_tracks.items()}
    band.bottom += dy
    band.top += dy


def draw_band(drawing, band, wires):
    """Draw stubs and vias of a band and collect the points each track must reach."""
    rules = drawing.rules
    half = rules["via_size"] / 2 + rules["via_enclosure"]
    pad = rules["via_size"] / 2 + rules["via_end_enclosure"]
    for item in band.items:
        drawing.top.insert(db.DCellInstArray(item.shape.cell, db.DTrans(drawing.snap(item.x), drawing.snap(item.y))))

        # Lift every source and drain strip to its track
        for stripe, role in zip(item.shape.stripes, item.shape.roles):
            x1, y1, x2, y2 = item.box(stripe)
            net = item.nets[role]
            y = band.sd_tracks[net]
            x = (x1 + x2) / 2
            if y + pad > y2:
                drawing.rect("met1", x - half, y2 - 0.01, x + half, y + pad)
            drawing.via(x, y)
            wires.setdefault((net, y), []).append(x)

        # Join the gate pads and drop them to the gate track
        bar = item.box(union(item.shape.gates))
        drawing.rect("met1", *bar)
        net = item.nets["g"]
        y = band.gate_tracks[net]
        x = (bar[0] + bar[2]) / 2
        if y >= bar[1]:
            # Turn the long met1 enclosure across a via that lands on the bar, so it keeps clear of the strips above.
            drawing.via(x, y, met1_across=True)
        else:
            drawing.rect("met1", x - half, y, x + half, bar[1] + 0.01)
            drawing.via(x, y)
        wires.setdefault((net, y), []).append(x)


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


# Guard rings

def draw_ring(drawing, inner, kind, net):
    """Draw a closed tap ring outside the inner box, in four overlapping sides."""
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
        for position in spaced(lower, upper, size, step):
            drawing.rect("licon", position, fixed - size / 2, position + size, fixed + size / 2)
    for lower, upper, fixed in ((y1 + size, y2 - size, outer[0] + width / 2), (y1 + size, y2 - size, x2 + width / 2)):
        for position in spaced(lower, upper, size, step):
            drawing.rect("licon", fixed - size / 2, position, fixed + size / 2, position + size)

    # Strap the right side on met1 for the rail ties
    strap = (x2, outer[1], outer[2], outer[3])
    drawing.rect("met1", *strap)
    for position in spaced(outer[1] + edge, outer[3] - edge, size, rules["mcon_pitch"]):
        drawing.rect("mcon", x2 + width / 2 - size / 2, position, x2 + width / 2 + size / 2, position + size)
    return {
        "type": kind,
        "net": net,
        "inner": rounded(inner),
        "outer": rounded(outer),
        "sides": [rounded(side) for side in shapes],
        "strap": rounded(strap),
    }


def rounded(box):
    return [round(value, 4) for value in box]


def spaced(lower, upper, size, step):
    count = int(math.floor((upper - lower - size) / step + 1e-9)) + 1
    if count < 1:
        return []
    start = lower + ((upper - lower) - (size + (count - 1) * step)) / 2
    return [start + k * step for k in range(count)]


# Whole block

def build_block(kit, devices, files, cell_name, ports, band_width=None):
    drawing = Drawing(kit, cell_name)
    rules = drawing.rules
    spacing = rules["device_spacing"]
    ground, supply = rails(devices)
    shapes = read_unit_shapes(drawing, all_units(devices), files)
    segments = build_segments(devices, shapes, ground, supply)
    for kind in segments:
        for segment in segments[kind]:
            lay_out_segment(segment, spacing)

    widest = max(segment.width for kind in segments for segment in segments[kind])
    width = max(band_width or 0.0, widest)
    bands = {kind: fill_bands(segments[kind], kind, width) for kind in ("nmos", "pmos")}
    widths = {}
    for kind in bands:
        for band in bands[kind]:
            widths[id(band)] = arrange_band(band, spacing)
    inner_width = max(widths.values())

    # Centre every band in the common width
    for kind in bands:
        for band in bands[kind]:
            offset = drawing.snap((inner_width - widths[id(band)]) / 2)
            for item in band.items:
                item.x += offset

    # Choose the spines, then the tracks that they join
    tap = rules["tap_width"]
    clearance = rules["ring_clearance"]
    left = -clearance
    right = inner_width + clearance
    inset = rules["via2_size"] / 2 + rules["via2_end_enclosure"]
    every_band = [band for kind in bands for band in bands[kind]]
    spine_x = choose_spines(drawing, every_band, (ground, supply), (left - tap + inset, right + tap - inset))
    for band in every_band:
        plan_tracks(band, rules, (ground, supply), spine_x)

    # Stack the NMOS region, then the PMOS region in its well
    well = rules["nwell_tap_enclosure"]
    regions = []
    y = 0.0
    for kind in ("nmos", "pmos"):
        if not bands[kind]:
            continue
        if regions:
            y += rules["well_spacing"] + (well if kind == "pmos" else 0.0)
        elif kind == "pmos":
            y += well
        bottom = y + tap
        y = bottom + clearance / 2
        for band in bands[kind]:
            shift_band(band, y - band.bottom)
            y = band.top
        top = y + clearance / 2
        regions.append((kind, bottom, top))
        y = top + tap + (well if kind == "pmos" else 0.0)

    wires = {}
    for kind in bands:
        for band in bands[kind]:
            draw_band(drawing, band, wires)
        draw_implant(drawing, bands[kind], kind)

    # Rings and the well
    rings = []
    nwell = None
    for kind, bottom, top in regions:
        if kind == "nmos":
            rings.append(draw_ring(drawing, (left, bottom, right, top), "ptap", ground))
        else:
            rings.append(draw_ring(drawing, (left, bottom, right, top), "ntap", supply))
            nwell = drawing.rect("nwell", left - tap - well, bottom - tap - well, right + tap + well, top + tap + well)
    ring_of = {ring["net"]: ring for ring in rings}

    # Tie the rail tracks to their ring straps
    end = rules["via_size"] / 2 + rules["via_end_enclosure"]
    side = rules["via_size"] / 2 + rules["via_enclosure"]
    wire = rules["wire_width"] / 2
    ends = {key: list(points) for key, points in wires.items()}
    for (net, y), points in ends.items():
        if net in ring_of:
            tie = ring_of[net]["strap"]
            tie_x = (tie[0] + tie[2]) / 2
            if not tie[1] + end < y < tie[3] - end:
                raise LayoutError(f"rail track {net} at y = {y:.3f} lies outside its ring")
            drawing.via(tie_x, y)
            points.append(tie_x)

    # Join the tracks of every other net with its spine
    channels = {}
    for net, y in ends:
        channels.setdefault(net, []).append(y)
    for net, x in spine_x.items():
        for y in channels[net]:
            drawing.via2(x, y)
            ends[(net, y)].append(x)
        drawing.spine(x, min(channels[net]), max(channels[net]))

    # Draw the tracks
    tracks = {}
    for (net, y), points in ends.items():
        track = drawing.rect("met2", min(points) - end, y - wire, max(points) + end, y + wire)
        tracks.setdefault(net, []).append(track)

        # Bridge via pads closer than the metal spacing, because the gap between them counts as a notch.
        reach = {drawing.snap(x): end for x in points}
        if net in spine_x:
            reach[drawing.snap(spine_x[net])] = rules["via2_size"] / 2 + rules["via2_end_enclosure"]
        points = sorted(reach)
        for a, b in zip(points, points[1:]):
            if b - a - reach[a] - reach[b] < rules["metal_spacing"]:
                drawing.rect("met2", a, y - side, b, y + side)

    # Label every port on met2
    labels = {}
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} is on no device terminal")
        track = min(tracks[port], key=lambda box: (box[0], box[1]))
        x, y = track[0] + end, (track[1] + track[3]) / 2
        drawing.rect("met2_pin", track[0], track[1], track[0] + 2 * end, track[3])
        drawing.text("met2_label", port, x, y)
        labels[port] = [round(x, 4), round(y, 4)]

    bbox = box_of(drawing.top.dbbox())
    device_map = {
        "cell": cell_name,
        "kit": kit["name"],
        "units": "um",
        "bbox": list(bbox),
        "area_um2": round((bbox[2] - bbox[0]) * (bbox[3] - bbox[1]), 3),
        "devices": [],
        "rows": [],
        "rings": rings,
        "nwell": list(nwell) if nwell else None,
        "ports": labels,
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
                    "box": rounded(item.box(item.shape.bbox)),
                    "diff": rounded(item.box(item.shape.diff)),
                    "nets": item.nets,
                })
            for segment in band.segments:
                if not segment.matched:
                    continue
                boxes = [item.box(item.shape.diff) for item in segment.items]
                row = union(boxes)
                device_map["rows"].append({
                    "name": segment.name,
                    "type": kind,
                    "box": rounded(row),
                    "centre": rounded(centre(row)),
                    "order": [item.name for item in segment.items],
                })
    return drawing, device_map


def write_block(drawing, device_map, gds_path, map_path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    drawing.layout.write(str(gds_path), options)
    map_path.write_text(json.dumps(device_map, indent=1) + "\n")
