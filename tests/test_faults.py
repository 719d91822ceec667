"""Planted fault tests"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sluice.layout.__main__ import draw_cell
from sluice.netlist import netlist_cell, read_netlist

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# Each planted fault, the cell it patches and what the patch does to its netlist
PLANTED = {
    "rs_set_dominant": ("RSLATRX1", {"MP1": ("source", "stack_p"), "MN2": ("drain", "nq")}),
    "c2p1_swapped": ("C2P1X1", {"MP1": ("gate", "BP"), "MP2": ("gate", "A"), "MN1": ("gate", "BP"), "MN2": ("gate", "A")}),
}


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def patched_cells(name, folder):
    """A copy of the cells folder with the fault's patch applied."""
    cells = folder / "cells"
    shutil.copytree(ROOT / "cells", cells)
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{name}.patch")],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return cells


def test_every_fault_is_listed():
    config = tomllib.loads((ROOT / "signoff" / "sluice.toml").read_text())
    listed = {Path(entry["patch"]).stem: entry for entry in config.get("fault", []) if "patch" in entry}
    print(f"faults in signoff/sluice.toml: {', '.join(sorted(listed))}")
    assert set(listed) == set(PLANTED)
    for name, (cell, _) in PLANTED.items():
        assert listed[name]["fails"] == f"logic:{cell}"
        assert cell in listed[name]["build"]


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_patch_says_it_is_a_deliberate_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[:3]
    assert first[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_patched_cell_reconnects_and_draws(name, tmp_path, netlists):
    """The patched netlist keeps every device, moves only the named terminals, and routes at the recorded setting."""
    cell, moves = PLANTED[name]
    cells = patched_cells(name, tmp_path)
    print(f"netlisting the {name} copy of {cell}")
    patched = read_netlist(netlist_cell(cell, cells, tmp_path / "netlist"), cell)
    clean = read_netlist(netlists(cell), cell)
    before = {device.name: device for device in clean.devices}
    after = {device.name: device for device in patched.devices}
    assert set(before) == set(after)
    for device_name, device in after.items():
        for terminal in ("drain", "gate", "source", "bulk"):
            expected = moves.get(device_name, (None, None))
            wanted = expected[1] if expected[0] == terminal else getattr(before[device_name], terminal)
            assert getattr(device, terminal) == wanted, f"{device_name} {terminal}"
        assert (device.w_nm, device.l_nm) == (before[device_name].w_nm, before[device_name].l_nm)

    print(f"drawing the {name} copy of {cell} at its recorded floorplan")
    gds = tmp_path / f"{cell}.gds"
    draw_cell(cell, tmp_path / "netlist" / f"{cell}.spice", cells / cell / "floorplan.py", gds)
    assert gds.is_file()
