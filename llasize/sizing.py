# Sizing files

import tomllib
from pathlib import Path

from llasize import LlasizeError

TERMINALS = ("d", "g", "s", "b")
DEVICE_KEYS = ("name", "type", "w", "l", "nf") + TERMINALS


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise LlasizeError(f"sizing file {path} not found")
    try:
        with path.open("rb") as handle:
            sizing = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise LlasizeError(f"sizing file {path} is not valid TOML ({error})") from None

    # Check the top keys
    for key in ("kit", "cell"):
        if not isinstance(sizing.get(key), str) or not sizing[key]:
            raise LlasizeError(f"sizing file {path} has no '{key}' name")
    devices = sizing.get("device")
    if not isinstance(devices, list) or not devices:
        raise LlasizeError(f"sizing file {path} has no [[device]] entries")

    # Check every device
    names = set()
    for index, device in enumerate(devices, start=1):
        label = device.get("name", f"number {index}")
        missing = [key for key in DEVICE_KEYS if key not in device]
        if missing:
            raise LlasizeError(f"sizing file {path}: device {label} has no {', '.join(missing)}")
        if device["name"] in names:
            raise LlasizeError(f"sizing file {path}: device {label} is listed twice")
        names.add(device["name"])
        for key in ("w", "l"):
            if not isinstance(device[key], (int, float)) or device[key] <= 0:
                raise LlasizeError(f"sizing file {path}: device {label} has {key} = {device[key]!r}, not a size in um")
        if not isinstance(device.get("vt", ""), str):
            raise LlasizeError(f"sizing file {path}: device {label} has vt = {device['vt']!r}, not a threshold flavour name")
        if not isinstance(device["nf"], int) or device["nf"] < 1:
            raise LlasizeError(f"sizing file {path}: device {label} has nf = {device['nf']!r}, not a finger count")
    return sizing
