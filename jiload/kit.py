# ---------------------------------------------------------------------------
# kit.py  Paths into the process kit
# ---------------------------------------------------------------------------

import os
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
KITS = ("sky130A",)


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit="sky130A"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; Jiload supports {', '.join(KITS)}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit folder {path} is missing")
    return path


def library_dir(kit="sky130A"):
    return kit_dir(kit) / "libs.ref" / LIBRARY


def combined_models(kit="sky130A"):
    return kit_dir(kit) / "libs.tech" / "combined"


def magicrc(kit="sky130A"):
    return kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"


def mag_path(kit="sky130A"):
    return library_dir(kit) / "mag"


def kit_liberty(corner, kit="sky130A"):
    return library_dir(kit) / "lib" / corner.kit_lib


def kit_lef(kit="sky130A"):
    return library_dir(kit) / "lef" / f"{LIBRARY}.lef"


def kit_verilog(kit="sky130A"):
    return library_dir(kit) / "verilog" / f"{LIBRARY}.v"


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def short_name(cell):
    prefix = LIBRARY + "__"
    return cell[len(prefix):] if cell.startswith(prefix) else cell
