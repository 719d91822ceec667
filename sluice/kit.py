"""Process kit access"""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
CELL_PREFIX = "sg13g2_"


class KitError(Exception):
    """A kit file is missing or cannot be read."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path}: kit folder not found")
    return path


def kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"{path}: not found")
    return path


def stdcell_gds():
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def stdcell_liberty():
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def xschemrc():
    return kit_file("libs.tech", "xschem", "xschemrc")


def magicrc():
    return kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")


@lru_cache(maxsize=None)
def _rule_table():
    path = kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        return json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{path}: cannot read the rule table ({error})") from error


def rule(name):
    """A rule value from the kit's table, in nanometres (Cnt.a becomes Cnt_a)."""
    key = name.replace(".", "_")
    table = _rule_table()
    if key not in table:
        raise KitError(f"rule {name} is not in the kit's rule table")
    return round(float(table[key]) * 1000)


@lru_cache(maxsize=None)
def _layer_table():
    path = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")
    text = path.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", block)
        if name and source:
            table.setdefault(name.group(1).strip(), (int(source.group(1)), int(source.group(2))))
    if not table:
        raise KitError(f"{path}: no layers found")
    return table


def layer(name):
    """GDS layer and datatype of a kit layer, such as 'Metal1.pin'."""
    if "." not in name:
        name += ".drawing"
    table = _layer_table()
    if name not in table:
        raise KitError(f"layer {name} is not in the kit's layer table")
    return table[name]
