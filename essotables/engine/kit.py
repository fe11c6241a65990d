"""Process kit and corners"""

import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
KIT = "sky130A"
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

# IBIS column of each process corner
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def column(self) -> str:
        return COLUMNS[self.process]


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    model_library: Path
    version: str


def find_kit(name: str = KIT, pdk_root: str | None = None) -> Kit:
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found in PDK_ROOT={pdk_root}")
    model_library = root / MODEL_LIBRARY
    if not model_library.is_file():
        raise KitError(f"model library {model_library} is missing from kit {name}")
    return Kit(name, root, model_library, _version(root))


def _version(root: Path) -> str:
    # take the device model commit from the kit's own record
    nodeinfo = root / ".config" / "nodeinfo.json"
    try:
        info = json.loads(nodeinfo.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"cannot read the kit version from {nodeinfo}: {error}") from error
    commit = _find_key(info, "sky130_fd_pr")
    if not commit:
        raise KitError(f"{nodeinfo} names no sky130_fd_pr version")
    return f"sky130_fd_pr {commit}"


def _find_key(node, key):
    if isinstance(node, dict):
        if isinstance(node.get(key), str):
            return node[key]
        for value in node.values():
            found = _find_key(value, key)
            if found:
                return found
    return None


def limits_path(library: str) -> Path:
    return ROOT / "signoff" / f"{library}.limits.toml"


def read_corners(library: str = "esso_io_1v8", path: Path | None = None) -> list[Corner]:
    path = path or limits_path(library)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"cannot read the corners of {library} from {path}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise KitError(f"{path}: a [[corner]] has no {error.args[0]}") from error
        if corner.process not in COLUMNS:
            raise KitError(f"{path}: corner {corner.name} has process {corner.process}, not one of tt, ss, ff")
        corners.append(corner)
    if not corners:
        raise KitError(f"{path} lists no [[corner]]")
    return corners


def corner_by_name(name: str, library: str = "esso_io_1v8") -> Corner:
    corners = read_corners(library)
    for corner in corners:
        if name in (corner.name, corner.process):
            return corner
    known = ", ".join(corner.name for corner in corners)
    raise KitError(f"unknown corner {name!r} for {library}; known: {known}")
