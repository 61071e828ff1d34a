# Mirrored rows of device cells

import itertools
from dataclasses import dataclass, field

from llasize.layout.devices import LayoutError, dummy_unit, rails


def union(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


@dataclass
class Item:
    """One placed unit, a device unit or a dummy, drawn as is, mirrored in x about its own centre line or flipped in y."""

    shape: object
    device: object
    nets: dict
    group: str
    row: str
    mirrored: bool = False
    flipped: bool = False
    x: float = 0.0
    y: float = 0.0

    @property
    def name(self):
        return self.device.name if self.device else "dummy"

    def local(self, box):
        x1, y1, x2, y2 = box
        if self.mirrored:
            x1, x2 = -x2, -x1
        if self.flipped:
            y1, y2 = -y2, -y1
        return (x1, y1, x2, y2)

    def place(self, box):
        """A box in the item's mirrored coordinates, moved to where the item is placed."""
        x1, y1, x2, y2 = box
        return (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y)

    def box(self, cell_box):
        """A box of the cell, mirrored with the item and moved to where the item is placed."""
        return self.place(self.local(cell_box))

    @property
    def stripes(self):
        """Source and drain strips from left to right in mirrored coordinates, each with its role."""
        pairs = [(self.local(box), role) for box, role in zip(self.shape.stripes, self.shape.roles)]
        return pairs[::-1] if self.mirrored else pairs

    @property
    def gate_bar(self):
        return self.local(union(self.shape.gates))


@dataclass
class Row:
    """One row of units, mirrored about x = 0 except for a unit on the centre line."""

    kind: str
    items: list
    segments: dict = field(default_factory=dict)


@dataclass
class RowPlan:
    """Devices of one row, or of the two rows of a cross-coupled quad, the second row at the bottom when swapped."""

    kind: str
    quad: tuple = None
    swap: bool = False
    centre: object = None
    inner: object = None
    halves: tuple = ()

    @property
    def rows(self):
        return 2 if self.quad else 1


def unit_items(device, count, shape, group, row, mirrored):
    nets = {"s": device.s, "d": device.d, "g": device.g}
    return [Item(shape, device, dict(nets), group, row, mirrored) for _ in range(count)]


def dummy_items(shape, group, row, rail):
    return [Item(shape, None, {"s": rail, "d": rail, "g": rail}, group, row)]


def source_inside(shape):
    """Whether a left-half unit is mirrored, so that a source strip faces the centre line."""
    return shape.roles[-1] != "s"


class RowBuilder:
    """Turns row plans into rows of placed items."""

    def __init__(self, mirror, devices, shapes, spacing, grid):
        self.mirror = mirror
        self.shapes = shapes
        self.spacing = spacing
        self.grid = grid
        ground, supply = rails(devices)
        self.rails = {"nmos": ground, "pmos": supply}
        self.by_name = {device.name: device for device in devices}

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 4)

    def partner(self, device):
        name = self.mirror.device_partner.get(device.name)
        return self.by_name[name] if name else device

    def rows(self, plan):
        if plan.quad:
            left, right = plan.quad
            group = left.group
            if left.units % 2:
                raise LayoutError(f"group {group}: a cross-coupled quad needs an even number of units, {left.name} has {left.units}")
            rows = [self.quad_row(plan.kind, group, f"{group}.1", left, right), self.quad_row(plan.kind, group, f"{group}.2", right, left)]
            return rows[::-1] if plan.swap else rows
        return [self.plain_row(plan)]

    def block(self, device, count, group, row):
        """Left and right items of a device drawn count times in each half."""
        shape = self.shapes[device.unit.name]
        flip = source_inside(shape)
        partner = self.partner(device)
        left = unit_items(device, count, shape, group, row, flip)
        right = unit_items(partner, count, self.shapes[partner.unit.name], group, row, not flip)
        return left, right

    def dummies(self, device, kind, group, row):
        shape = self.shapes[dummy_unit(device).name]
        left = dummy_items(shape, group, row, self.rails[kind])
        right = dummy_items(shape, group, row, self.rails[kind])
        right[0].mirrored = True
        return left, right

    def quad_row(self, kind, group, name, left_device, right_device):
        shape = self.shapes[left_device.unit.name]
        flip = source_inside(shape)
        count = left_device.units // 2
        left = unit_items(left_device, count, shape, group, name, flip)
        right = unit_items(right_device, count, self.shapes[right_device.unit.name], group, name, not flip)
        outer_left, outer_right = self.dummies(left_device, kind, group, name)
        row = self.arrange(kind, None, [left + outer_left], [right + outer_right])
        row.segments[name] = outer_left[::-1] + left[::-1] + right + outer_right
        return row

    def plain_row(self, plan):
        lefts, rights, middle = [], [], None
        segment = None
        device = plan.centre
        if device is not None:
            group = device.group
            row = group or ""
            shape = self.shapes[device.unit.name]
            if plan.inner is not None:
                middle = unit_items(plan.inner, 1, self.shapes[plan.inner.unit.name], plan.inner.group, row, False)[0]
            elif device.units % 2:
                middle = unit_items(device, 1, shape, group, row, False)[0]
            if device.units // 2:
                left, right = self.block(device, device.units // 2, group, row)
                lefts.append(left)
                rights.append(right)
            if group:
                outer_left, outer_right = self.dummies(device, plan.kind, group, row)
                lefts.append(outer_left)
                rights.append(outer_right)
                segment = (group, lefts[:], rights[:], middle)
        for device in plan.halves:
            left, right = self.block(device, device.units, "", "")
            lefts.append(left)
            rights.append(right)
        row = self.arrange(plan.kind, middle, lefts, rights)
        if segment:
            name, group_left, group_right, group_middle = segment
            inner = [item for block in group_left for item in block][::-1]
            outer = [item for block in group_right for item in block]
            row.segments[name] = inner + ([group_middle] if group_middle else []) + outer
        return row

    def arrange(self, kind, middle, lefts, rights):
        """Place the blocks outward from the centre line, the right half as the mirror image of the left, with the
        bottoms of the diffusions at y = 0."""
        items = []
        edge = -self.spacing / 2
        if middle is not None:
            diff = middle.local(middle.shape.diff)
            middle.x = self.snap(-(diff[0] + diff[2]) / 2)
            edge = middle.x + diff[0] - self.spacing
            items.append(middle)
        for left, right in zip(lefts, rights):
            for one, other in zip(left, right):
                diff = one.local(one.shape.diff)
                one.x = self.snap(edge - diff[2])
                other.x = -one.x
                edge = one.x + diff[0] - self.spacing
                items += [one, other]
        # Align the diffusion bottoms
        for item in items:
            item.y = self.snap(-item.shape.diff[1])
        items.sort(key=lambda item: item.x)
        return Row(kind, items)


# Floorplan search

def region_parts(kind, devices, mirror):
    """Quads, centred groups, other centred devices and left-half devices of one well type."""
    groups = {}
    for device in devices:
        if device.type == kind and device.group:
            groups.setdefault(device.group, []).append(device)
    quads, centred, singles, halves = [], [], [], []
    for name, members in groups.items():
        if len(members) == 2 and mirror.device_partner.get(members[0].name) == members[1].name:
            left = members[0] if members[0] in mirror.left else members[1]
            right = members[1] if left is members[0] else members[0]
            quads.append((left, right))
        elif len(members) == 1 and members[0] in mirror.centre:
            centred.append(members[0])
        else:
            raise LayoutError(f"group {name}: a matched group holds either two mirror partners or one device that is its own mirror image")
    for device in devices:
        if device.type != kind or device.group:
            continue
        if device in mirror.centre:
            singles.append(device)
        elif device in mirror.left:
            halves.append(device)
    return quads, centred, singles, halves


def region_plans(kind, devices, mirror):
    """Every order of rows and every way to share the half devices among the rows that can take them.

    The p half of a quad may sit in its lower or its upper row. A one-unit device on the centre line either has
    a row of its own or sits between the two halves of a centred group with an even number of units. In the
    second case one more row may be added for half devices.
    """
    quads, centred, singles, halves = region_parts(kind, devices, mirror)
    if not (quads or centred or singles or halves):
        return
    hosts_of = [[None] + [group for group in centred if group.units % 2 == 0] if single.units == 1 else [None] for single in singles]
    for homes in itertools.product(*hosts_of):
        taken = [home for home in homes if home is not None]
        if len(taken) != len(set(id(home) for home in taken)):
            continue
        inner = {id(home): single for single, home in zip(singles, homes) if home is not None}
        for swaps in itertools.product((False, True), repeat=len(quads)):
            units = [RowPlan(kind, quad=quad, swap=swap) for quad, swap in zip(quads, swaps)]
            units += [RowPlan(kind, centre=group, inner=inner.get(id(group))) for group in centred]
            units += [RowPlan(kind, centre=single) for single, home in zip(singles, homes) if home is None]
            hosted = any(unit.quad is None for unit in units)
            if hosted:
                yield from distributions(kind, units, halves)
            if halves and (inner or not hosted):
                yield from distributions(kind, units + [RowPlan(kind)], halves)


def distributions(kind, units, halves):
    hosts = sum(1 for unit in units if unit.quad is None)
    for order in itertools.permutations(range(len(units))):
        for sequence in itertools.permutations(halves):
            for cuts in itertools.combinations_with_replacement(range(len(halves) + 1), hosts - 1):
                bounds = (0, *cuts, len(halves))
                shares = iter(tuple(sequence[a:b]) for a, b in zip(bounds, bounds[1:]))
                plans = []
                for index in order:
                    unit = units[index]
                    if unit.quad:
                        plans.append(unit)
                        continue
                    share = next(shares)
                    if unit.centre is None and not share:
                        break
                    plans.append(RowPlan(kind, centre=unit.centre, inner=unit.inner, halves=share))
                else:
                    yield plans


def estimate(rows, mirror):
    """Weighted half-perimeter wire length of the stacked rows, with a small charge for area."""
    points = {}
    y = 0.0
    width = 0.0
    for kind in ("nmos", "pmos"):
        for row in rows[kind]:
            bottom = y
            top = y + max(item.shape.bbox[3] - item.shape.bbox[1] for item in row.items) + 1.2
            for item in row.items:
                for box, role in item.stripes:
                    points.setdefault(item.nets[role], []).append((item.x + centre(box)[0], top))
                points.setdefault(item.nets["g"], []).append((item.x + centre(item.gate_bar)[0], bottom))
                width = max(width, 2 * abs(item.x) + item.shape.bbox[2] - item.shape.bbox[0])
            y = top + 0.4
        y += 2.0
    cost = 0.0
    for net, spots in points.items():
        xs = [x for x, _ in spots]
        ys = [y for _, y in spots]
        cost += mirror.weight(net) * (max(xs) - min(xs) + max(ys) - min(ys))
    for kind in ("nmos", "pmos"):
        for row in rows[kind]:
            cost += middle_charge(row.items, mirror)
    return cost + 0.05 * width * y


def middle_charge(items, mirror):
    """Charge for differential devices in the row of a device on the centre line, whose drain sits on one side only."""
    charge = 0.0
    for middle in items:
        if middle.x != 0 or middle.device is None or middle.shape.roles == middle.shape.roles[::-1]:
            continue
        for item in items:
            if item is not middle and any(mirror.kind(net) in ("p", "n") and mirror.weight(net) > 1 for net in item.nets.values()):
                charge += 20.0 / (1.0 + abs(item.x)) ** 2
    return charge


def candidate_floorplans(builder, devices, count=4):
    """Row plans of both regions, bottom to top, best estimate first.

    The search improves one region at a time with the other held, and then offers the best few plans of each
    region against the other's best.
    """
    mirror = builder.mirror
    options = {kind: list(region_plans(kind, devices, mirror)) or [[]] for kind in ("nmos", "pmos")}
    chosen = {kind: options[kind][0] for kind in options}
    rows_of = {}

    def rows(plans):
        if id(plans) not in rows_of:
            rows_of[id(plans)] = [row for plan in plans for row in builder.rows(plan)]
        return rows_of[id(plans)]

    def ranked(kind, other_plans):
        other = "pmos" if kind == "nmos" else "nmos"
        scored = [(estimate({kind: rows(plans), other: rows(other_plans)}, mirror), index) for index, plans in enumerate(options[kind])]
        return [(score, options[kind][index]) for score, index in sorted(scored)]

    for _ in range(3):
        previous = dict(chosen)
        for kind in ("nmos", "pmos"):
            chosen[kind] = ranked(kind, chosen["pmos" if kind == "nmos" else "nmos"])[0][1]
        if all(chosen[kind] is previous[kind] for kind in chosen):
            break

    best = {kind: [plans for _, plans in ranked(kind, chosen["pmos" if kind == "nmos" else "nmos"])[:count]] for kind in chosen}
    return [{"nmos": nmos, "pmos": pmos} for nmos in best["nmos"] for pmos in best["pmos"]]
