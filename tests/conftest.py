"""Shared test views"""

import fcntl
import os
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


def shared_folder(tmp_path_factory, name, build):
    """A folder that BUILD fills once for the whole run, whichever test worker asks first."""
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent
    folder = root / name
    done = folder / ".done"

    # Wait out a build under way in another worker, and build again after one that failed
    with open(root / f"{name}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            print(f"reusing {name}")
        else:
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir()
            build(folder)
            done.touch()
    return folder


@pytest.fixture(scope="session")
def c2x1_views(tmp_path_factory):
    """C2X1 netlisted, drawn and written to LEF once for the whole test run."""
    def build(folder):
        print("netlisting C2X1")
        netlist = netlist_cell("C2X1", CELLS, folder)
        print("drawing C2X1")
        draw_cell("C2X1", netlist, CELLS / "C2X1" / "floorplan.py", folder / "C2X1.gds")
        print("writing the C2X1 LEF")
        write_lef("C2X1", folder / "C2X1.gds", netlist, folder / "C2X1.lef")

    folder = shared_folder(tmp_path_factory, "views", build)
    return SimpleNamespace(netlist=folder / "C2X1.spice", gds=folder / "C2X1.gds", lef=folder / "C2X1.lef")


@pytest.fixture(scope="session")
def c2x1_extracted(tmp_path_factory, c2x1_views):
    """The netlist that signoff extract writes from the drawn C2X1, in a project of its own."""
    def build(root):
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

    return shared_folder(tmp_path_factory, "extract", build) / "build" / "extracted" / "C2X1.spice"
