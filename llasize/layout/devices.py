# Devices and unit cells from the sizing file

import math
from dataclasses import dataclass

from llasize import LlasizeError
from llasize.kits import device_entry
from llasize.sizing import read_sizing as read_sizing_file


class LayoutError(LlasizeError):
    """A sizing file or kit description that the layout generator cannot draw."""


@dataclass(frozen=True)
class UnitCell:
    """One drawn cell shape: type, finger width, length and fingers per cell."""

    type: str
    finger_w: float
    l: float
    fingers: int
    split: bool
    vt: str = ""

    @property
    def flavour(self):
        return f"{self.type}_{self.vt}" if self.vt else self.type

    @property
    def name(self):
        text = f"{self.flavour}_w{self.finger_w:g}_l{self.l:g}_f{self.fingers}"
        if self.split:
            text += "_split"
        return text.replace(".", "p")

    @property
    def outer_source(self):
        """True when the cell has a source strip at both ends, which an even number of fingers gives."""
        return not self.split and self.fingers % 2 == 0

    @property
    def magic_name(self):
        """Name of the Magic cell, one finger when the unit is split."""
        fingers = 1 if self.split else self.fingers
        text = f"{self.flavour}_w{self.finger_w:g}_l{self.l:g}_f{fingers}"
        if self.outer_source:
            text += "_sds"
        return text.replace(".", "p")


@dataclass
class Device:
    name: str
    type: str
    w: float
    l: float
    nf: int
    units: int
    group: str
    d: str
    g: str
    s: str
    b: str
    vt: str = ""
    unit: UnitCell = None


def read_sizing(path):
    """Devices of a sizing file, each with the unit cell it is drawn from."""
    try:
        data = read_sizing_file(path)
    except LlasizeError as error:
        raise LayoutError(str(error)) from None
    entries = data["device"]

    devices = []
    for entry in entries:
        if entry["type"] not in ("nmos", "pmos"):
            raise LayoutError(f"device {entry['name']} has type {entry['type']}, the layout draws nmos and pmos")
        device = Device(
            name=entry["name"],
            type=entry["type"],
            w=float(entry["w"]),
            l=float(entry["l"]),
            nf=int(entry["nf"]),
            units=int(entry.get("units", 1)),
            group=entry.get("group", ""),
            d=entry["d"],
            g=entry["g"],
            s=entry["s"],
            b=entry["b"],
            vt=entry.get("vt", ""),
        )
        if device.units < 1 or device.nf < device.units or device.nf % device.units:
            raise LayoutError(f"device {device.name}: nf = {device.nf} does not split into {device.units} units")
        devices.append(device)
    return data, devices


def layout_weights(data, devices, path="sizing file"):
    """Wiring weights per net from the sizing file's [layout.weights] table, each a net of the devices."""
    weights = data.get("layout", {}).get("weights", {})
    if not isinstance(weights, dict):
        raise LayoutError(f"{path}: [layout.weights] must be a table of net = weight")
    nets = {getattr(device, terminal) for device in devices for terminal in ("d", "g", "s", "b")}
    for net, value in weights.items():
        if net not in nets:
            raise LayoutError(f"{path}: [layout.weights] names {net}, which is no net of the devices")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise LayoutError(f"{path}: [layout.weights] gives {net} = {value!r}, not a weight of 0 or more")
    return {net: float(value) for net, value in weights.items()}


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def assign_units(devices, kit):
    """Give every device its unit cell and check it against the kit minimums."""
    grid = kit.get("grid_um", 0.005)
    split_below = float(kit["magic"].get("alternating_contacts_below_l", 0.0))
    for device in devices:
        limits = device_entry(kit, device.type, device.vt)
        fingers = device.nf // device.units
        finger_w = snap(device.w / device.nf, grid)
        if finger_w < limits["w_min"] - 1e-9:
            raise LayoutError(f"device {device.name}: finger width {finger_w} um is below the kit minimum {limits['w_min']} um")
        if device.l < limits["l_min"] - 1e-9:
            raise LayoutError(f"device {device.name}: length {device.l} um is below the kit minimum {limits['l_min']} um")
        if not math.isclose(finger_w * device.nf, device.w, abs_tol=grid * device.nf):
            raise LayoutError(f"device {device.name}: w = {device.w} um is not a whole number of grid steps per finger")
        split = fingers > 1 and device.l < split_below
        device.unit = UnitCell(device.type, finger_w, snap(device.l, grid), fingers, split, device.vt)
    return devices


def rails(devices):
    """Ground and supply nets, taken from the NMOS and PMOS body nets."""
    bodies = {}
    for device in devices:
        bodies.setdefault(device.type, set()).add(device.b)
    for kind, nets in bodies.items():
        if len(nets) > 1:
            raise LayoutError(f"{kind} devices have bodies on {', '.join(sorted(nets))}, the layout ties every {kind} body to one rail")
    ground = next(iter(bodies.get("nmos", {"vss"})))
    supply = next(iter(bodies.get("pmos", {"vdd"})))
    return ground, supply


def dummy_unit(device):
    """One-finger cell of the device's finger width and length, for the row end dummies."""
    unit = device.unit
    return UnitCell(unit.type, unit.finger_w, unit.l, 1, False, unit.vt)


def all_units(devices):
    """Every unit cell the block needs, the end dummies included."""
    units = {device.unit.name: device.unit for device in devices}
    for device in devices:
        if device.group:
            dummy = dummy_unit(device)
            units[dummy.name] = dummy
    return list(units.values())
