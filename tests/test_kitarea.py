"""Kit equivalent area tests"""

import re
from pathlib import Path

import pytest

from sluice import kit
from sluice.kitarea import (Equivalent, KitAreaError, cell_area, compare, main,
                            map_equivalent, parse_stat)

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("C2X1", "C2P1X1", "RSLATRX1", "DRORX1")

STAT = """
6. Printing statistics.

=== C2X1 ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
        5        - wires
        3        - ports
        3   23.587 cells
        2   14.515   sg13g2_nand2_1
        1    9.072   sg13g2_o21ai_1

   Chip area for module '\\C2X1': 23.587200
     of which used for sequential elements: 0.000000 (0.00%)
"""


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def kit_sizes():
    """Width and height of every kit cell, read from the kit's LEF."""
    lef = kit.kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    sizes = {}
    for name, width, height in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S):
        sizes[name] = (float(width), float(height))
    return sizes


# Mapping

@pytest.mark.parametrize("cell", CELLS)
def test_area_equals_kit_lef_sizes(cell, tmp_path):
    equivalent = map_equivalent(cell, ROOT / "cells" / cell / "kit_equivalent.v", tmp_path)
    sizes = kit_sizes()

    # Hand sum of the mapped cells' footprints from the kit LEF, a second source to Liberty's area
    by_hand = sum(count * sizes[name][0] * sizes[name][1]
                  for name, count in equivalent.kit_cells.items())
    print(f"{cell}: {equivalent.describe()}, Yosys {equivalent.area_um2:.4f} um2, "
          f"LEF sizes {by_hand:.4f} um2")
    assert equivalent.area_um2 == pytest.approx(by_hand, abs=1e-4)


def test_c2x1_maps_to_nand_and_o21ai(tmp_path):
    equivalent = map_equivalent("C2X1", ROOT / "cells" / "C2X1" / "kit_equivalent.v", tmp_path)
    print(f"C2X1: {equivalent.describe()}")
    assert equivalent.kit_cells == {"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1}

    # Two 1.92 um and one 2.40 um cell, each 3.78 um high
    assert equivalent.area_um2 == pytest.approx((2 * 1.92 + 2.40) * 3.78, abs=1e-4)


def test_cell_area_from_lef():
    width, area = cell_area("C2X1", ROOT / "lef" / "C2X1.lef")
    print(f"C2X1 LEF: {width} nm wide, {area} um2")
    assert width == 8 * 480
    assert area == pytest.approx(3.84 * 3.78, abs=1e-6)


@pytest.mark.parametrize("area, held", [(14.5152, True), (14.5153, False), (7.2576, True)])
def test_area_limit(area, held):
    # The limit of doc/spec.rst: no more area than the kit equivalent, equal area allowed
    equivalent = Equivalent("RSLATRX1", 14.5152, {"sg13g2_nor2_1": 2})
    if held:
        assert compare("RSLATRX1", area, equivalent) == pytest.approx(area / 14.5152)
    else:
        with pytest.raises(KitAreaError) as error:
            compare("RSLATRX1", area, equivalent)
        print(f"{area} um2: {error.value}")
        assert "more than the 14.5152 um2 of its kit equivalent" in str(error.value)


def test_command_prints_every_cell(capsys):
    assert main([*CELLS, "--cells-dir", str(ROOT / "cells"), "--lef", str(ROOT / "lef")]) == 0
    output = capsys.readouterr().out
    print(output)
    for cell in CELLS:
        assert re.search(rf"^{cell} ", output, re.M)


# Bad input

def test_missing_verilog_fails(tmp_path):
    verilog = tmp_path / "kit_equivalent.v"
    with pytest.raises(KitAreaError) as error:
        map_equivalent("C2X1", verilog, tmp_path)
    print(f"missing Verilog: {error.value}")
    assert str(error.value).startswith("C2X1: ") and str(verilog) in str(error.value)


def test_garbled_verilog_fails(tmp_path):
    verilog = tmp_path / "kit_equivalent.v"
    verilog.write_text("module C2X1 (input A, output Z) assign Z = ; endmodule\n")
    with pytest.raises(KitAreaError) as error:
        map_equivalent("C2X1", verilog, tmp_path)
    print(f"garbled Verilog: {error.value}")
    assert "yosys failed" in str(error.value) and str(verilog) in str(error.value)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitAreaError) as error:
        map_equivalent("C2X1", ROOT / "cells" / "C2X1" / "kit_equivalent.v", tmp_path)
    print(f"no yosys: {error.value}")
    assert "yosys is not on the PATH" in str(error.value)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(KitAreaError) as error:
        cell_area("C2X1", tmp_path / "C2X1.lef")
    print(f"missing LEF: {error.value}")
    assert "C2X1" in str(error.value) and "not found" in str(error.value)


# Report reading

def test_report_parses():
    equivalent = parse_stat(STAT, "C2X1", "stat")
    assert equivalent.kit_cells == {"sg13g2_nand2_1": 2, "sg13g2_o21ai_1": 1}
    assert equivalent.area_um2 == 23.5872


@pytest.mark.parametrize("old, new, problem", [
    ("=== C2X1 ===", "=== OTHER ===", "no statistics of module C2X1"),
    ("        1    9.072   sg13g2_o21ai_1", "        1    9.072   $_OR_", "not a kit cell"),
    ("        1    9.072   sg13g2_o21ai_1", "        1    9.072   sg13g2_o21ai_1 x", "not understood"),
    ("        3   23.587 cells", "        4   23.587 cells", "lists 3 kit cells but counts 4"),
    ("23.587200", "23.597200", "gives the cells 23.5870 um2 but the module 23.5972 um2"),
    ("14.515   sg13g2", "14.525   sg13g2", "gives its kit cells in sum 23.5970 um2"),
    ("'\\C2X1': 23", "'\\OTHER': 23", "given for module OTHER"),
])
def test_garbled_report_fails(old, new, problem):
    text = STAT.replace(old, new)
    assert text != STAT
    with pytest.raises(KitAreaError) as error:
        parse_stat(text, "C2X1", "stat")
    print(f"{new!r}: {error.value}")
    assert str(error.value).startswith("C2X1: stat") and problem in str(error.value)


def test_report_without_kit_cells_fails():
    text = "\n".join(line for line in STAT.splitlines() if "sg13g2_" not in line)
    with pytest.raises(KitAreaError) as error:
        parse_stat(text, "C2X1", "stat")
    print(f"no kit cells: {error.value}")
    assert "lists no kit cells" in str(error.value)


def test_truncated_report_fails():
    text = STAT.split("   Chip area")[0]
    with pytest.raises(KitAreaError) as error:
        parse_stat(text, "C2X1", "stat")
    print(f"truncated: {error.value}")
    assert "ends before the chip area" in str(error.value)


@pytest.mark.parametrize("area, held", [("23.587500", True), ("23.587600", False),
                                        ("23.586500", True), ("23.586400", False)])
def test_rounding_limit(area, held):
    # The printed total of 23.587 um2 stands for 23.5865 to 23.5875 um2
    text = STAT.replace("23.587200", area)
    if held:
        assert parse_stat(text, "C2X1", "stat").area_um2 == float(area)
    else:
        with pytest.raises(KitAreaError):
            parse_stat(text, "C2X1", "stat")
