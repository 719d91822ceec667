"""Corners and simulator settings"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/sluice.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SetupError(Exception):
    """The sign-off configuration is missing or does not give what characterisation needs."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: tuple = ()

    # Time scale of the sweeps against the reference corner (pace.py)
    pace: int = 1


@dataclass
class Setup:
    corners: dict
    options: str
    cells: list


def read_setup(path=CONFIG):
    """Corners, cells and the [spice] options of the sign-off configuration."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"{path} not found")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path} cannot be read ({error})") from None

    corners = {}
    for entry in values.get("corner", []):
        where = f"{path} corner {entry.get('name', '?')}"
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            tuple(entry.get("lib", ())))
        except (KeyError, TypeError, ValueError):
            raise SetupError(f"{where} needs a name, process, vdd and temp") from None
        if corner.process not in PROCESSES:
            raise SetupError(f"{where}: process {corner.process} is not one of {', '.join(PROCESSES)}")
        corners[corner.name] = corner
    if not corners:
        raise SetupError(f"{path} has no [[corner]]")

    options = values.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise SetupError(f"{path} has no [spice] options, which every simulation must share")
    cells = values.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells:
        raise SetupError(f"{path} lists no [library] cells")
    return Setup(corners, options.strip(), cells)


def corner_of(setup, name):
    if name not in setup.corners:
        raise SetupError(f"corner {name} is not in the sign-off configuration "
                         f"(it has {', '.join(setup.corners)})")
    return setup.corners[name]


def corners_of(setup, names, config):
    """The named corners, or every corner with a lib when none is named."""
    corners = [corner_of(setup, name) for name in names] if names else \
        [corner for corner in setup.corners.values() if corner.lib]
    if not corners:
        raise SetupError(f"{config} has no corner with a lib")
    return corners
