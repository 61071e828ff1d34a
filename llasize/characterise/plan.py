"""Characterisation plan of a kit."""

from dataclasses import dataclass
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import device_entry
from llasize.spec import SpecError, read_corner, read_toml

PLAN_KEYS = ("gmid_width_um", "lengths_um", "vgs_step_v", "vsb_points", "ac_frequency_hz", "ron_lengths_um",
             "mismatch_vgs_step_v", "instance", "op_name", "transistors", "resistors")
MIN_GEOMETRIES = 6


class CharacteriseError(LlasizeError):
    """A characterisation that cannot be planned, run or fitted."""


@dataclass(frozen=True)
class Transistor:
    key: str
    model: str
    polarity: str
    geometries: tuple
    cross_wide: tuple
    cross_narrow: tuple

    @property
    def short(self):
        return short_name(self.model)


@dataclass(frozen=True)
class Resistor:
    model: str
    geometries: tuple
    instance: str
    cross: tuple

    @property
    def short(self):
        return short_name(self.model)


@dataclass(frozen=True)
class Plan:
    kit: dict
    corners: tuple
    gmid_width_um: float
    lengths_um: tuple
    vgs_step_v: float
    vsb_points: int
    ac_frequency_hz: float
    ron_lengths_um: tuple
    mismatch_vgs_step_v: float
    instance: str
    op_name: str
    transistors: tuple
    resistors: tuple
    samples: int

    @property
    def typical(self):
        for corner in self.corners:
            if corner.process == "tt":
                return corner
        raise CharacteriseError(f"kit {self.kit['name']} has no locked corner of process tt for the mismatch decks")

    def transistor(self, key):
        for transistor in self.transistors:
            if key in (transistor.key, transistor.model, transistor.short):
                return transistor
        raise CharacteriseError(f"kit {self.kit['name']} characterises no transistor {key}")

    def resistor(self, model):
        for resistor in self.resistors:
            if model in (resistor.model, resistor.short):
                return resistor
        raise CharacteriseError(f"kit {self.kit['name']} characterises no resistor {model}")


def short_name(model):
    """Model name without the kit's library prefix (sky130_fd_pr__nfet_01v8 gives nfet_01v8)."""
    return model.split("__")[-1]


def geometry_list(value, where):
    if not isinstance(value, list) or not value:
        raise CharacteriseError(f"{where} must be a list of [W, L] pairs in um")
    geometries = []
    for pair in value:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(size, (int, float)) and not isinstance(size, bool) and size > 0 for size in pair)):
            raise CharacteriseError(f"{where}: {pair!r} is not a [W, L] pair of positive sizes in um")
        geometries.append((float(pair[0]), float(pair[1])))
    if len(set(geometries)) != len(geometries):
        raise CharacteriseError(f"{where} lists a geometry twice")
    return tuple(geometries)


def locked_corners(kit_name, root):
    """Corners of every locked limits file of the kit, each name once with one process, supply and temperature."""
    paths = sorted(Path(root, "signoff").glob(f"*_{kit_name}.limits.toml"))
    if not paths:
        raise CharacteriseError(f"no locked limits file signoff/*_{kit_name}.limits.toml under {Path(root).resolve()}")
    corners = {}
    for path in paths:
        try:
            entries = read_toml(path, "limits file").get("corner", [])
            read = [read_corner(entry, path, None) for entry in entries]
        except SpecError as error:
            raise CharacteriseError(str(error)) from None
        if not read:
            raise CharacteriseError(f"{path}: no [[corner]] entries")
        for corner in read:
            known = corners.get(corner.name)
            condition = (corner.process, corner.vdd, corner.temp, corner.res)
            if known is not None and (known.process, known.vdd, known.temp, known.res) != condition:
                raise CharacteriseError(f"{path}: corner {corner.name} differs from the same corner of another limits file")
            corners.setdefault(corner.name, corner)
    return tuple(corners.values())


def load_plan(kit, root=".", samples=40):
    """Characterisation plan from the kit file's [characterise] section and the locked corners."""
    name = kit["name"]
    section = kit.get("characterise")
    if not isinstance(section, dict):
        raise CharacteriseError(f"kit {name} has no [characterise] section")
    missing = [key for key in PLAN_KEYS if key not in section]
    if missing:
        raise CharacteriseError(f"kit {name} [characterise] lacks {', '.join(missing)}")
    if samples < 2:
        raise CharacteriseError(f"{samples} mismatch samples cannot give a sigma")

    # Read the transistors
    transistors = []
    for key, entry in section["transistors"].items():
        device = device_entry(kit, key)
        where = f"kit {name} [characterise.transistors.{key}]"
        geometries = geometry_list(entry.get("geometries"), where + " geometries")
        if len(geometries) < MIN_GEOMETRIES:
            raise CharacteriseError(f"{where} lists {len(geometries)} geometries, at least {MIN_GEOMETRIES} are needed")
        cross = [geometry_list([entry.get(kind)], f"{where} {kind}")[0] for kind in ("cross_wide", "cross_narrow")]
        transistors.append(Transistor(key, device["model"], "p" if key.startswith("p") else "n", geometries, *cross))

    # Read the resistors, one per model
    resistors = []
    for index, entry in enumerate(section["resistors"]):
        where = f"kit {name} [[characterise.resistors]] entry {index + 1}"
        models = entry.get("models")
        if not isinstance(models, list) or not models:
            raise CharacteriseError(f"{where} lists no models")
        if "widths_um" in entry:
            if len(entry["widths_um"]) != len(models):
                raise CharacteriseError(f"{where} needs one width per model")
            for model, width in zip(models, entry["widths_um"]):
                geometries = geometry_list([[width, length] for length in entry.get("lengths_um", [])], where)
                cross = geometry_list([[width, entry.get("cross_length_um")]], where + " cross_length_um")[0]
                resistors.append(Resistor(model, geometries, entry["instance"], cross))
        else:
            geometries = geometry_list(entry.get("geometries"), where + " geometries")
            cross = geometry_list([entry.get("cross")], where + " cross")[0]
            resistors += [Resistor(model, geometries, entry["instance"], cross) for model in models]
    for resistor in resistors:
        if len(resistor.geometries) < MIN_GEOMETRIES:
            raise CharacteriseError(f"kit {name} resistor {resistor.model} has {len(resistor.geometries)} geometries, "
                                    f"at least {MIN_GEOMETRIES} are needed")

    return Plan(
        kit=kit, corners=locked_corners(name, root),
        gmid_width_um=float(section["gmid_width_um"]), lengths_um=tuple(float(x) for x in section["lengths_um"]),
        vgs_step_v=float(section["vgs_step_v"]), vsb_points=int(section["vsb_points"]),
        ac_frequency_hz=float(section["ac_frequency_hz"]),
        ron_lengths_um=tuple(float(x) for x in section["ron_lengths_um"]),
        mismatch_vgs_step_v=float(section["mismatch_vgs_step_v"]), instance=section["instance"],
        op_name=section["op_name"], transistors=tuple(transistors), resistors=tuple(resistors), samples=samples,
    )
