"""Shared test views"""

import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from sluice.characterise.setup import corner_of, read_setup
from sluice.layout.__main__ import draw_cell
from sluice.lef import write_lef
from sluice.netlist import netlist_cell

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


@pytest.fixture(scope="session")
def setup():
    """Corners, cells and simulator options of the sign-off configuration."""
    return read_setup(ROOT / "signoff" / "sluice.toml")


@pytest.fixture(scope="session")
def typical(setup):
    return corner_of(setup, "tt_1p20V_25C")


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Netlist of any cell, written once for the whole test run."""
    folder = tmp_path_factory.mktemp("netlists")
    made = {}

    def netlist(name):
        if name not in made:
            print(f"netlisting {name}")
            made[name] = netlist_cell(name, CELLS, folder)
        return made[name]
    return netlist


@pytest.fixture(scope="session")
def c2x1_netlist(netlists):
    return netlists("C2X1")


@pytest.fixture(scope="session")
def c2x1_views(tmp_path_factory, c2x1_netlist):
    """C2X1 drawn and written to LEF once for the whole test run."""
    folder = tmp_path_factory.mktemp("views")
    gds = folder / "C2X1.gds"
    print("drawing C2X1")
    draw_cell("C2X1", c2x1_netlist, CELLS / "C2X1" / "floorplan.py", gds)
    print("writing the C2X1 LEF")
    lef = write_lef("C2X1", gds, c2x1_netlist, folder / "C2X1.lef")
    return SimpleNamespace(netlist=c2x1_netlist, gds=gds, lef=lef)


@pytest.fixture(scope="session")
def c2x1_extracted(tmp_path_factory, c2x1_views):
    """The netlist that signoff extract writes from the drawn C2X1, in a project of its own."""
    root = tmp_path_factory.mktemp("extract")
    for folder in ("signoff", "build/netlist", "build/gds"):
        (root / folder).mkdir(parents=True)
    shutil.copy(c2x1_views.netlist, root / "build" / "netlist" / "C2X1.spice")
    shutil.copy(c2x1_views.gds, root / "build" / "gds" / "C2X1.gds")
    (root / "signoff" / "extract.toml").write_text(
        'kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["C2X1"]\n'
        'schematic = "build/netlist/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n')
    print("extracting C2X1 with signoff extract")
    result = subprocess.run(["signoff", "extract", "signoff/extract.toml", "C2X1"], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return root / "build" / "extracted" / "C2X1.spice"
