"""Cell drawing command"""

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import kit
from ..netlist import NetlistError
from ..pinrule import PinRuleError, check_drawn, read_pending
from .compose import ComposedBuilder
from .draw import CellBuilder, route_cell
from .keepout import check_layout
from .place import LayoutError, read_floorplan


def write_gds(layout, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".tmp.gds")

    # Leave out the GDS time stamps, so that a redraw of the same cell is byte-identical
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(partial), options)
    partial.replace(out)


def draw_composed(cell, netlist, floorplan, out):
    """Draw each block, join them on the double-height frame, and write the cell."""
    start = time.time()
    builder = ComposedBuilder(cell, netlist, floorplan)
    builder.build()
    layout = builder.layout()
    check_layout(layout, cell, floorplan, builder.plan.rows)
    check_drawn(cell, builder.width, builder.netlist.ports, builder.final, floorplan, read_pending())
    if out is not None:
        write_gds(layout, out)
    print(f"layout {cell}: {out}, {builder.width / 1000:.2f} um wide "
          f"({builder.width // 480} sites), {builder.plan.rows} rows, {len(builder.placed)} blocks, "
          f"{time.time() - start:.1f} s")
    return builder


def draw_cell(cell, netlist, floorplan, out, slack=None):
    """Route on the coarse grid, then on the fine one, and write the first that succeeds."""
    if read_floorplan(floorplan, cell).get("rows", 1) != 1:
        return draw_composed(cell, netlist, floorplan, out)
    start = time.time()
    builder = route_cell(cell, netlist, floorplan, slack=slack)
    layout = builder.layout()
    check_layout(layout, cell, floorplan, 1)
    check_drawn(cell, builder.placement.width, builder.placement.ports, builder.final, floorplan, read_pending())
    if out is not None:
        write_gds(layout, out)
    width = builder.placement.width
    print(f"layout {cell}: {out}, {width / 1000:.2f} um wide ({width // 480} sites), "
          f"{'fine' if builder.fine else 'coarse'} grid, {builder.passes} routing passes, "
          f"{time.time() - start:.1f} s")
    return builder


def search(cell, netlist, floorplan):
    """Try the spare width after every column, to help choose spare_after."""
    if read_floorplan(floorplan, cell).get("rows", 1) != 1:
        print(f"search {cell}: composed of blocks; {floorplan} records its settings")
        return
    placement = CellBuilder(cell, netlist, floorplan).placement
    columns = max(gate.column for gate in placement.gates) + 1
    for column in range(1, columns):
        try:
            draw_cell(cell, netlist, floorplan, None, slack=column - 1)
            print(f"search {cell}: spare_after = {column} routes")
        except (LayoutError, PinRuleError) as error:
            print(f"search {cell}: spare_after = {column} fails ({str(error).splitlines()[-1].strip()})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cells from their netlists and floorplans")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--netlist", default="build/netlist")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--search", action="store_true",
                        help="report which spare_after settings route, and write nothing")
    arguments = parser.parse_args(argv)
    try:
        for cell in arguments.cells:
            netlist = Path(arguments.netlist) / f"{cell}.spice"
            floorplan = Path(arguments.cells_dir) / cell / "floorplan.py"
            if arguments.search:
                search(cell, netlist, floorplan)
            else:
                draw_cell(cell, netlist, floorplan, Path(arguments.out) / f"{cell}.gds")
    except (LayoutError, PinRuleError, NetlistError, kit.KitError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
