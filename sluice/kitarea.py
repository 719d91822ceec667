"""Kit equivalent area"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .layout import template_values as template
from .lefcheck import LefError, read_lef

YOSYS_TIMEOUT = 120

# stat prints areas to three decimals, so each printed figure may differ by half a unit in the
# last place from the exact one
ROUNDING_UM2 = 0.0005


class KitAreaError(Exception):
    """The kit equivalent of a cell cannot be mapped or its report cannot be read."""


@dataclass
class Equivalent:
    cell: str
    area_um2: float
    kit_cells: dict = field(default_factory=dict)

    def describe(self):
        return ", ".join(f"{count} {name}" for name, count in sorted(self.kit_cells.items()))


COUNT_LINE = re.compile(r"^(\d+)\s+-\s+[a-z ]+$")
TOTAL_LINE = re.compile(r"^(\d+)\s+(\d+\.\d+)\s+cells$")
CELL_LINE = re.compile(r"^(\d+)\s+(\d+\.\d+)\s+(\S+)$")
CHIP_LINE = re.compile(r"^Chip area for module '\\(\S+)': (\d+\.\d+)$")


def parse_stat(text, cell, source):
    """Kit cells and area of one module from the report of Yosys's `stat -liberty`."""
    lines = text.splitlines()
    heading = f"=== {cell} ==="
    starts = [number for number, line in enumerate(lines) if line.strip() == heading]
    if not starts:
        raise KitAreaError(f"{cell}: {source} has no statistics of module {cell}")

    kit_cells = {}
    parts_um2 = 0.0
    total = None
    for number in range(starts[0] + 1, len(lines)):
        line = lines[number].strip()
        where = f"{cell}: {source} line {number + 1}"
        if not line or line[0] in "+|" or COUNT_LINE.match(line):
            continue
        match = CHIP_LINE.match(line)
        if match:
            if match.group(1) != cell:
                raise KitAreaError(f"{where}: the area is given for module {match.group(1)}")
            area = float(match.group(2))
            break
        match = TOTAL_LINE.match(line)
        if match:
            total = (int(match.group(1)), float(match.group(2)))
            continue
        match = CELL_LINE.match(line)
        if match:
            name = match.group(3)
            if not name.startswith(kit.CELL_PREFIX):
                raise KitAreaError(f"{where}: {name} is not a kit cell, so the mapping is incomplete")
            kit_cells[name] = kit_cells.get(name, 0) + int(match.group(1))
            parts_um2 += float(match.group(2))
            continue
        raise KitAreaError(f"{where}: '{line}' is not understood")
    else:
        raise KitAreaError(f"{cell}: {source} ends before the chip area of module {cell}")

    # Check the parts against the whole
    if not kit_cells or total is None:
        raise KitAreaError(f"{cell}: {source} lists no kit cells for module {cell}")
    if sum(kit_cells.values()) != total[0]:
        raise KitAreaError(f"{cell}: {source} lists {sum(kit_cells.values())} kit cells but "
                           f"counts {total[0]}")
    for label, figure, roundings in (("the cells", total[1], 1),
                                     ("its kit cells in sum", parts_um2, len(kit_cells))):
        if round(abs(figure - area), 6) > ROUNDING_UM2 * roundings:
            raise KitAreaError(f"{cell}: {source} gives {label} {figure:.4f} um2 but the module "
                               f"{area} um2")
    return Equivalent(cell, area, kit_cells)


def map_equivalent(cell, verilog, work):
    """Map the cell's kit_equivalent.v onto sg13g2_stdcell with Yosys and read the area."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise KitAreaError(f"{cell}: {verilog} not found")
    if shutil.which("yosys") is None:
        raise KitAreaError(f"{cell}: yosys is not on the PATH")
    liberty = kit.stdcell_liberty()
    stat = Path(work) / f"{cell}.stat"
    script = (f"read_verilog {verilog}; hierarchy -check -top {cell}; "
              f"synth -top {cell} -flatten; abc -liberty {liberty}; opt_clean; "
              f"tee -q -o {stat} stat -liberty {liberty}")
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise KitAreaError(f"{cell}: yosys did not finish {verilog} in {YOSYS_TIMEOUT} s") from None
    if result.returncode != 0:
        last = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise KitAreaError(f"{cell}: yosys failed on {verilog} (exit {result.returncode}): "
                           + " / ".join(last))
    if not stat.is_file():
        raise KitAreaError(f"{cell}: yosys wrote no statistics for {verilog}")
    return parse_stat(stat.read_text(), cell, stat)


def cell_area(cell, lef):
    """Width in nm and area in um2 from the cell's LEF SIZE."""
    try:
        macro = read_lef(lef, cell)
    except LefError as error:
        raise KitAreaError(str(error)) from None
    return macro.width, macro.width * macro.height / 1e6


def compare(cell, area_um2, equivalent):
    """Ratio of the cell's area to its kit equivalent's, which may not exceed one."""
    if round(area_um2, 4) > round(equivalent.area_um2, 4):
        raise KitAreaError(f"{cell}: {area_um2:.4f} um2 is more than the {equivalent.area_um2:.4f} "
                           f"um2 of its kit equivalent ({equivalent.describe()})")
    return area_um2 / equivalent.area_um2


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each cell's area with the kit cells "
                                                 "that Yosys maps its function onto")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lef", default="lef")
    arguments = parser.parse_args(argv)
    print(f"{'cell':10} {'sites':>5} {'um2':>7}  {'kit um2':>7}  {'ratio':>5}  kit equivalent")
    try:
        with tempfile.TemporaryDirectory(prefix="kitarea") as work:
            for cell in arguments.cells:
                width, area = cell_area(cell, Path(arguments.lef) / f"{cell}.lef")
                verilog = Path(arguments.cells_dir) / cell / "kit_equivalent.v"
                equivalent = map_equivalent(cell, verilog, work)
                ratio = compare(cell, area, equivalent)
                sites = width / template.SITE_WIDTH
                print(f"{cell:10} {sites:5.0f} {area:7.3f}  {equivalent.area_um2:7.3f}  "
                      f"{ratio:5.2f}  {equivalent.describe()}")
    except (KitAreaError, kit.KitError) as error:
        print(f"kitarea: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
