"""Kit descriptions."""

import os
import tomllib
from pathlib import Path

from llasize import LlasizeError

KIT_FOLDER = Path(__file__).resolve().parent


class KitError(LlasizeError):
    """A kit that is not described or not installed on this machine."""


def kit_names():
    """Names of every kit that has a kit file."""
    return sorted(path.stem for path in KIT_FOLDER.glob("*.toml"))


def read_kit_file(name):
    """Kit file as written, with $PDK_ROOT left unexpanded."""
    path = KIT_FOLDER / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"kit '{name}' has no kit file")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"kit file {path.name} is not valid TOML: {error}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) if root else None


def kit_installed(name):
    root = pdk_root()
    if root is None:
        return False
    try:
        data = read_kit_file(name)
    except KitError:
        return False
    return bool(data.get("pdk")) and (root / data["pdk"]).is_dir()


def available_kits():
    """Kits that have a kit file and whose PDK folder is under $PDK_ROOT."""
    return [name for name in kit_names() if kit_installed(name)]


def expand(value, root):
    if isinstance(value, str):
        return value.replace("${PDK_ROOT}", root).replace("$PDK_ROOT", root)
    if isinstance(value, list):
        return [expand(item, root) for item in value]
    if isinstance(value, dict):
        return {key: expand(item, root) for key, item in value.items()}
    return value


def load_kit(name):
    """Kit description as a dict, with $PDK_ROOT expanded in every path.

    Raises KitError unless the kit file exists and its PDK folder is present
    under $PDK_ROOT.
    """
    here = ", ".join(available_kits()) or "none"
    if pdk_root() is None:
        raise KitError(f"kit '{name}' cannot be loaded: PDK_ROOT is not set (kits on this machine: {here})")
    if name not in kit_names():
        raise KitError(f"kit '{name}' is not on this machine (kits on this machine: {here})")

    data = read_kit_file(name)
    folder = pdk_root() / data.get("pdk", "")
    if not data.get("pdk") or not folder.is_dir():
        raise KitError(f"kit '{name}' is not on this machine, {folder} is missing (kits on this machine: {here})")

    kit = expand(data, str(pdk_root()))
    kit.setdefault("name", name)
    return kit


def device_entry(kit, kind, vt=""):
    """Kit entry of a transistor type, nmos or pmos, in its threshold flavour (lvt) or the standard one."""
    key = f"{kind}_{vt}" if vt else kind
    entry = kit.get("devices", {}).get(key)
    if entry is None:
        raise KitError(f"kit {kit.get('name', '?')} has no device {key}")
    return entry
