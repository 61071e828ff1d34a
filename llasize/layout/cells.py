# Device cells drawn by Magic

import os
import shutil
import subprocess
from pathlib import Path

from llasize.kits import device_entry
from llasize.layout.devices import LayoutError

SCRIPT = Path(__file__).resolve().parent / "magic" / "draw_devices.tcl"


def tcl_word(text):
    return "{" + str(text) + "}"


def write_jobs(units, kit, folder):
    """Write the Tcl job list that draw_devices.tcl sources."""
    magic = kit["magic"]
    lines = [f"set output_folder {tcl_word(folder)}", "set jobs {"]
    drawn = set()
    for unit in sorted(units, key=lambda item: item.name):
        if unit.magic_name in drawn:
            continue
        drawn.add(unit.magic_name)
        device = device_entry(kit, unit.type, unit.vt)
        fingers = 1 if unit.split else unit.fingers
        options = magic.get("unit_options", "")
        if unit.outer_source:
            if "unit_options_outer_source" not in magic:
                raise LayoutError(f"unit {unit.name} has its sources at both ends, and the kit file gives no unit_options_outer_source")
            options = magic["unit_options_outer_source"]
        parameters = f"w {unit.finger_w:g} l {unit.l:g} nf {fingers} m 1 {magic['draw_options']} {options}"
        lines.append(f"    {{{unit.magic_name} {device['magic_draw']} {device['magic_defaults']} {{{parameters.strip()}}}}}")
    lines.append("}")
    path = folder / "jobs.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path, sorted(drawn)


def draw_cells(units, kit, folder):
    """Run Magic once to draw every unit cell into folder, one GDS per cell."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    jobs, names = write_jobs(units, kit, folder)
    if not shutil.which("magic"):
        raise LayoutError("magic is not on PATH")
    rcfile = kit["magic"]["rcfile"]
    if not Path(rcfile).is_file():
        raise LayoutError(f"Magic rc file {rcfile} does not exist")

    # Run Magic inside the cell folder, because load and save use the working folder.
    environment = dict(os.environ, LLASIZE_CELL_JOBS=str(jobs))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(SCRIPT)]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)

    missing = [name for name in names if not (folder / f"{name}.gds").is_file()]
    if result.returncode != 0 or missing:
        raise LayoutError(f"Magic did not draw {', '.join(missing) or 'every cell'}, see {folder / 'magic.log'}")
    return {name: folder / f"{name}.gds" for name in names}
