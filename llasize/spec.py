"""Sizing specification."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import read_kit_file

OPERATING_KEYS = ("vdd", "fclk", "vcm_min_of_vdd", "vcm_max_of_vdd", "cload", "source_ohm")
PREDICTION_KEYS = ("offset_sigma_factor", "decision_time_factor")
CORNER_KEYS = ("name", "process", "vdd", "temp")
CORNER_PARAMS = {"dtc": ("vcm", "fclk", "cload")}
ROW_KEYS = ("name", "figure")


class SpecError(LlasizeError):
    """A specification or limits file that cannot be read."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None
    cell: str | None = None
    about: str = ""


@dataclass
class Spec:
    path: Path
    limits_path: Path
    kit: str
    block: str
    operating: dict
    predictions: dict
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.limits_path}: no corner named '{name}'")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.limits_path}: no spec row named '{name}'")


def read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def read_study_file(path, entries, kinds):
    """A study file with a list of named entries under the key entries, and each key of kinds of its given type."""
    study = read_toml(path, "study file")
    for key, kind in kinds.items():
        if not isinstance(study.get(key), kind) or not study[key]:
            raise SpecError(f"study file {path} needs '{key}' ({'[[' + key + ']] entries' if kind is list else 'a ' + kind.__name__})")
    names = [entry.get("name") if isinstance(entry, dict) else None for entry in study[entries]]
    if not all(isinstance(name, str) and re.fullmatch(r"[\w.-]+", name) for name in names) or len(set(names)) != len(names):
        raise SpecError(f"study file {path}: every {entries} needs its own name of letters, digits, '.', '-' or '_'")
    return study


def require(table, keys, path, where=""):
    for key in keys:
        if key not in table:
            raise SpecError(f"{path}: missing key {where}{key}")


def number(value, path, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: {where} must be a number, not {value!r}")
    return float(value)


def read_corner(entry, path, block):
    where = f"corner '{entry.get('name', '?')}' "
    require(entry, CORNER_KEYS, path, where)
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{path}: {where}params must be a table")
    require(params, CORNER_PARAMS.get(block, ()), path, where + "params.")
    return Corner(
        name=entry["name"],
        process=entry["process"],
        vdd=number(entry["vdd"], path, where + "vdd"),
        temp=number(entry["temp"], path, where + "temp"),
        res=entry.get("res", "typ"),
        cap=entry.get("cap", "typ"),
        params={key: number(value, path, where + "params." + key) for key, value in params.items()},
    )


def read_row(entry, path):
    where = f"spec row '{entry.get('name', '?')}' "
    require(entry, ROW_KEYS, path, where)
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{path}: {where}has neither min nor max")
    return Row(
        name=entry["name"],
        figure=entry["figure"],
        min=number(entry["min"], path, where + "min") if "min" in entry else None,
        max=number(entry["max"], path, where + "max") if "max" in entry else None,
        unit=entry.get("unit", ""),
        stretch=bool(entry.get("stretch", False)),
        samples=entry.get("samples"),
        statistic=entry.get("statistic"),
        cell=entry.get("cell"),
        about=entry.get("about", ""),
    )


def load_spec(path, root="."):
    """Spec file and the locked limits file that it names, relative to root."""
    path = Path(path)
    data = read_toml(path, "spec file")
    require(data, ("kit", "block", "limits", "operating", "predictions"), path)
    require(data["operating"], OPERATING_KEYS, path, "operating.")
    require(data["predictions"], PREDICTION_KEYS, path, "predictions.")

    # Read the locked limits
    limits_path = Path(root) / data["limits"]
    if not limits_path.is_file():
        raise SpecError(f"{path}: limits file {data['limits']} not found")
    limits = read_toml(limits_path, "limits file")
    require(limits, ("kind", "kit", "corner", "spec"), limits_path)

    # Match the sign-off kit of the limits
    signoff_kit = read_kit_file(data["kit"]).get("signoff_kit", data["kit"])
    if limits["kit"] != signoff_kit:
        raise SpecError(f"{path}: kit {data['kit']} signs off as {signoff_kit}, but {data['limits']} is for {limits['kit']}")

    corners = [read_corner(entry, limits_path, data["block"]) for entry in limits["corner"]]
    rows = [read_row(entry, limits_path) for entry in limits["spec"]]
    if not corners:
        raise SpecError(f"{limits_path}: no corners")

    return Spec(
        path=path,
        limits_path=limits_path,
        kit=data["kit"],
        block=data["block"],
        operating={key: number(value, path, "operating." + key) for key, value in data["operating"].items()},
        predictions={key: number(value, path, "predictions." + key) for key, value in data["predictions"].items()},
        corners=corners,
        rows=rows,
    )
