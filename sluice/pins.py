"""Pin access check"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import kit
from .gds import read_cell
from .layout import template_values as template
from .netlist import NetlistError, read_netlist

M2_PITCH = 420
SUPPLIES = ("VDD", "VSS")
LEAST = 2


class PinError(Exception):
    """A pin is missing or too small for the router."""


def via_sites(region, width):
    """Via1 positions on Metal2 tracks (x = 0.42 k) that the Metal1 region can hold.

    A via needs its own width plus the Metal1 enclosure on every side, and the end cap on
    both sides of one axis. Two positions on one track count twice only when two vias fit
    there at the Via1 spacing.
    """
    via = kit.rule("V1.a")
    side = via // 2 + kit.rule("V1.c")
    end = via // 2 + kit.rule("V1.c1")
    pitch = via + kit.rule("V1.b")
    # Erode 1 nm short of the full enclosure so that an exact fit leaves a thin strip rather
    # than nothing; drawn edges sit on a 5 nm grid, so no real shortfall can hide in it.
    end, side = end - 1, side - 1
    centres = region.sized(-end, -side, 2) + region.sized(-side, -end, 2)
    centres.merge()
    if centres.is_empty():
        return []
    box = centres.bbox()
    sites = []
    for track in range(0, width + 1, M2_PITCH):
        if track < box.left or track > box.right:
            continue
        line = centres & db.Region(db.Box(track - 1, box.bottom - 1, track + 1, box.top + 1))
        for piece in line.merged().each():
            low, high = piece.bbox().bottom + 1, piece.bbox().top - 1
            y = low
            while y <= high:
                sites.append((track, y))
                y += pitch
    return sites


def pin_regions(layout, cell):
    """Metal1 pin shapes of each labelled port."""
    metal = db.Region(cell.shapes(layout.layer(*kit.layer("Metal1.pin"))))
    metal.merge()
    found = {}
    text = cell.shapes(layout.layer(*kit.layer("Metal1.text")))
    for shape in text.each():
        if not shape.is_text():
            continue
        position = shape.text_pos
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        found.setdefault(shape.text_string, db.Region())
        found[shape.text_string] += metal.interacting(probe)
    return found


def cell_width(layout, cell, cell_name, gds):
    """Width of the prBoundary, which must span whole sites and whole rows from the origin."""
    boundary = db.Region(cell.shapes(layout.layer(*kit.layer("prBoundary.boundary"))))
    if boundary.is_empty():
        raise PinError(f"{cell_name}: {gds} has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise PinError(f"{cell_name}: the prBoundary of {gds} starts at ({box.left / 1000}, "
                       f"{box.bottom / 1000}), not at the origin")
    if box.width() % template.SITE_WIDTH:
        raise PinError(f"{cell_name}: {gds} is {box.width() / 1000} um wide, not a whole number "
                       f"of {template.SITE_WIDTH / 1000} um sites")
    if box.height() % template.ROW_HEIGHT:
        raise PinError(f"{cell_name}: {gds} is {box.height() / 1000} um high, not a whole number "
                       f"of {template.ROW_HEIGHT / 1000} um rows")
    return box.width()


def check_pins(gds, netlist, cell_name):
    gds, netlist = Path(gds), Path(netlist)
    ports = read_netlist(netlist, cell_name).ports
    layout, cell = read_cell(gds, cell_name, PinError)
    width = cell_width(layout, cell, cell_name, gds)
    regions = pin_regions(layout, cell)
    report = {}
    for port in ports:
        region = regions.get(port)
        if region is None or region.is_empty():
            raise PinError(f"{cell_name}: port {port} has no labelled Metal1 pin in {gds}")
        if port in SUPPLIES:
            continue
        sites = via_sites(region, width)
        if len(sites) < LEAST:
            raise PinError(f"{cell_name}: pin {port} in {gds} holds {len(sites)} Via1 position(s) "
                           f"on the Metal2 tracks; {LEAST} are needed")
        report[port] = sites
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every signal pin holds two Via1 positions")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlist", default="build/netlist")
    arguments = parser.parse_args(argv)
    try:
        for cell in arguments.cells:
            report = check_pins(Path(arguments.gds) / f"{cell}.gds",
                                Path(arguments.netlist) / f"{cell}.spice", cell)
            counts = ", ".join(f"{port} {len(sites)}" for port, sites in report.items())
            print(f"pins {cell}: Via1 positions {counts}")
    except (PinError, NetlistError, kit.KitError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
