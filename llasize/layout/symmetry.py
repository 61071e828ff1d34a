# Mirror partners of nets and devices

import math

from llasize.layout.devices import LayoutError, rails

LEFT, RIGHT, BOTH = "left", "right", "both"
OTHER_SIDE = {LEFT: RIGHT, RIGHT: LEFT, BOTH: BOTH}
TERMINALS = ("d", "g", "s", "b")


class Mirror:
    """Which nets and devices swap when the block is mirrored about its centre line.

    Two nets whose names differ only in a final p and n are partners (inp and inn). The p half is drawn left of
    the centre line and the n half right of it. A device whose nets stay the same under the swap sits on the
    centre line or in two halves that mirror each other.
    """

    def __init__(self, devices, weights=None):
        self.weights = dict(weights or {})
        nets = {getattr(device, terminal) for device in devices for terminal in TERMINALS}
        self.partner = {}
        for net in nets:
            if net.endswith("p") and net[:-1] + "n" in nets:
                self.partner[net] = net[:-1] + "n"
                self.partner[net[:-1] + "n"] = net
        ground, supply = rails(devices)
        self.rails = {ground, supply}
        self.rails_by_kind = {"nmos": ground, "pmos": supply}
        self.device_partner = {}
        self.left = []
        self.centre = []
        self.levels = self.signal_levels(devices)
        by_nets = {}
        for device in devices:
            by_nets.setdefault(self.signature(device), []).append(device)
        for device in devices:
            if self.swapped(device) in (self.signature(device), self.signature(device, True)):
                self.centre.append(device)
                continue
            matches = by_nets.get(self.swapped(device), []) + by_nets.get(self.swapped(device, True), [])
            matches = [other for other in matches if other is not device and self.same_size(device, other)]
            if not matches:
                raise LayoutError(f"device {device.name} has no mirror partner of the same size with {'/'.join(self.swapped(device))}")
            self.device_partner[device.name] = matches[0].name
            if self.on_left(device):
                self.left.append(device)

    def mirror(self, net):
        return self.partner.get(net, net)

    def signal_levels(self, devices):
        """Stage of every differential net behind the input pair, counted from 0 on the pair's drains."""
        levels = {}
        for device in devices:
            if device.group and self.kind(device.g) in ("p", "n"):
                for net in (device.d, device.s):
                    if self.kind(net) in ("p", "n"):
                        levels[net] = 0
        changed = True
        while changed:
            changed = False
            for device in devices:
                if device.g not in levels:
                    continue
                for net in (device.d, device.s):
                    if self.kind(net) in ("p", "n") and levels.get(net, math.inf) > levels[device.g] + 1:
                        levels[net] = levels[device.g] + 1
                        changed = True
        return levels

    def weight(self, net):
        """How much a unit of wiring on a net costs.

        A weight given for the net (or its mirror partner) in the sizing file wins. Otherwise the input pair's drains
        cost most and each later stage less, shared nets and the differential nets before the pair cost a little,
        and the rails nothing.
        """
        kind = self.kind(net)
        if kind == "rail":
            return 0.0
        for name in (net, self.mirror(net)):
            if name in self.weights:
                return self.weights[name]
        if net in self.levels:
            return 3.0 / (1 + self.levels[net] ** 2)
        return 0.3

    def kind(self, net):
        if net in self.rails:
            return "rail"
        if net in self.partner:
            return "p" if net.endswith("p") else "n"
        return "shared"

    def signature(self, device, exchange=False):
        d, g, s, b = (getattr(device, terminal) for terminal in TERMINALS)
        if exchange:
            d, s = s, d
        return (device.type, d, g, s, b)

    def swapped(self, device, exchange=False):
        kind, *nets = self.signature(device, exchange)
        return (kind, *(self.mirror(net) for net in nets))

    @staticmethod
    def same_size(one, other):
        return (one.w, one.l, one.nf, one.units, one.group) == (other.w, other.l, other.nf, other.units, other.group)

    def on_left(self, device):
        """The p half: the first differential net among drain, gate and source is a p net."""
        for terminal in ("d", "g", "s"):
            kind = self.kind(getattr(device, terminal))
            if kind in ("p", "n"):
                return kind == "p"
        return False

    def side(self, net, x, merged=False):
        """Side of a terminal at x: shared nets and merged rail tracks belong to both halves."""
        kind = self.kind(net)
        if kind == "shared" or (kind == "rail" and merged):
            return BOTH
        return LEFT if x < 0 else RIGHT

    def mirror_key(self, key):
        """Piece or spine key with the net and the side swapped."""
        *head, net, side = key
        return (*head, self.mirror(net), OTHER_SIDE[side])
