"""LEF pin check"""

import argparse
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

from . import kit
from .gds import read_cell

RAILS = ("VDD", "VSS")
PIN_LAYER = "Metal1"

# Both files hold whole 1 nm coordinates and the drawing keeps a 5 nm grid, so merging is
# exact and any area left over is a real difference.
TOLERANCE_UM2 = 0.0

HEADER_WORDS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "NAMESCASESENSITIVE"}
MACRO_WORDS = {"CLASS", "FOREIGN", "ORIGIN", "SYMMETRY", "SITE", "PROPERTY"}
PIN_WORDS = {"DIRECTION", "USE", "NETEXPR", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
             "ANTENNAMODEL", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA"}


class LefError(Exception):
    """A LEF view is missing, unreadable or does not match its layout."""


@dataclass
class Pin:
    name: str
    shape: str = ""
    layers: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


def to_dbu(text, dbu, where):
    """A LEF coordinate in um as whole database units."""
    try:
        value = Decimal(text) / Decimal(str(dbu))
    except InvalidOperation:
        raise LefError(f"{where}: {text} is no number") from None
    if value != value.to_integral_value():
        raise LefError(f"{where}: {text} um is off the {dbu} um database grid")
    return int(value)


def read_lef(path, cell, dbu=0.001, among=False):
    """One MACRO of a LEF file, with every PIN and OBS rectangle in database units.

    With among set, the file may hold other macros and definitions, which are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{cell}: {path} not found")
    macro = None
    pin = None
    target = None
    layer = None
    ended = False
    skipping = None

    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{cell}: {path} line {number}"
        words = line.rstrip(";").split()
        if not words:
            raise LefError(f"{where}: '{line}' is not understood")
        word = words[0]

        # Another macro or definition of a library file
        if skipping is not None:
            if word == "END" and words[1:] == [skipping]:
                skipping = None
            continue
        if among and (macro is None or ended) and word in ("MACRO", "SITE", "PROPERTYDEFINITIONS", "UNITS") \
                and words[1:] != [cell]:
            skipping = words[1] if word in ("MACRO", "SITE") and len(words) > 1 else word
            continue
        if among and (macro is None or ended) and word != "MACRO":
            continue

        # Outside the macro
        if macro is None or ended:
            if word == "MACRO" and words[1:] == [cell] and macro is None:
                macro = Macro(cell)
            elif word == "MACRO":
                raise LefError(f"{where}: '{line}', where only MACRO {cell} was expected")
            elif word == "END" and words[1:] == ["LIBRARY"]:
                break
            elif word not in HEADER_WORDS:
                raise LefError(f"{where}: '{line}' is not understood")
            continue

        # Geometry of a PORT or OBS
        if target is not None:
            if word == "LAYER" and len(words) == 2:
                layer = target.setdefault(words[1], [])
            elif word == "RECT" and len(words) == 5 and line.endswith(";") and layer is not None:
                left, bottom, right, top = (to_dbu(value, dbu, where) for value in words[1:])
                if left >= right or bottom >= top:
                    raise LefError(f"{where}: RECT {' '.join(words[1:])} is empty")
                layer.append(db.Box(left, bottom, right, top))
            elif word == "END" and len(words) == 1:
                target = layer = None
            else:
                raise LefError(f"{where}: '{line}' is not understood")
            continue

        # Inside a PIN
        if pin is not None:
            if word == "PORT" and len(words) == 1:
                target = pin.layers
            elif word == "SHAPE" and len(words) == 2:
                pin.shape = words[1]
            elif word in PIN_WORDS:
                pass
            elif word == "END" and words[1:] == [pin.name]:
                pin = None
            else:
                raise LefError(f"{where}: '{line}' is not understood")
            continue

        # Inside the macro
        if word == "SIZE" and len(words) == 4 and words[2] == "BY":
            macro.width = to_dbu(words[1], dbu, where)
            macro.height = to_dbu(words[3], dbu, where)
        elif word == "PIN" and len(words) == 2:
            if words[1] in macro.pins:
                raise LefError(f"{where}: PIN {words[1]} appears twice")
            pin = macro.pins[words[1]] = Pin(words[1])
        elif word == "OBS" and len(words) == 1:
            target = macro.obstructions
        elif word == "END" and words[1:] == [cell]:
            ended = True
        elif word in MACRO_WORDS:
            pass
        else:
            raise LefError(f"{where}: '{line}' is not understood")

    if macro is None:
        raise LefError(f"{cell}: {path} holds no MACRO {cell}")
    if not ended or pin is not None or target is not None:
        raise LefError(f"{cell}: {path} ends inside MACRO {cell}")
    if macro.width <= 0 or macro.height <= 0:
        raise LefError(f"{cell}: {path} gives MACRO {cell} no SIZE")
    return macro


def net_metal(gds, cell):
    """Metal1 of each labelled net and of all unlabelled nets, and all Metal2, from the layout."""
    layout, top = read_cell(gds, cell, LefError)

    # Connectivity through contacts, gates and source or drain
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal = l2n.make_polygon_layer(layout.layer(*kit.layer("Metal1")), "metal")
    text = l2n.make_text_layer(layout.layer(*kit.layer("Metal1.text")), "text")
    poly = l2n.make_polygon_layer(layout.layer(*kit.layer("GatPoly")), "poly")
    contact = l2n.make_polygon_layer(layout.layer(*kit.layer("Cont")), "contact")
    active = l2n.make_polygon_layer(layout.layer(*kit.layer("Activ")), "active")
    via = l2n.make_polygon_layer(layout.layer(*kit.layer("Via1")), "via")
    metal2 = l2n.make_polygon_layer(layout.layer(*kit.layer("Metal2")), "metal2")
    diffusion = active - poly
    l2n.register(diffusion, "diffusion")
    for layer in (metal, poly, contact, diffusion, via, metal2):
        l2n.connect(layer)
    l2n.connect(metal, via)
    l2n.connect(via, metal2)
    l2n.connect(metal, contact)
    l2n.connect(contact, poly)
    l2n.connect(contact, diffusion)
    l2n.connect(metal, text)
    l2n.extract_netlist()

    # Metal1 of each net by its label
    circuit = l2n.netlist().circuit_by_name(cell)
    labelled, unlabelled = {}, db.Region()
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, metal, True)
        if net.name:
            labelled.setdefault(net.name, db.Region())
            labelled[net.name] += region
        else:
            unlabelled += region
    every_metal2 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal2")))).merged()
    return layout.dbu, {name: region.merged() for name, region in labelled.items()}, \
        unlabelled.merged(), every_metal2


def full_width_strip(region, width):
    """Height of the tallest band of the region that runs from x = 0 to the cell's width."""
    heights = sorted({y for edge in region.edges().each() for y in (edge.p1.y, edge.p2.y)})
    best = run = 0
    for low, high in zip(heights, heights[1:]):
        band = db.Region(db.Box(0, low, width, high))
        if (band - region).is_empty():
            run += high - low
            best = max(best, run)
        else:
            run = 0
    return best


def area(region, dbu):
    return f"{region.area() * dbu * dbu:.6f} um2"


def check_lef(cell, gds, lef):
    """Each PIN holds exactly its net's Metal1, rails whole; OBS holds the rest of Metal1 and all Metal2."""
    dbu, nets, rest, metal2 = net_metal(gds, cell)
    macro = read_lef(lef, cell, dbu)
    problems = []
    report = {}
    minimum = round(kit.rule("M1.a") * 0.001 / dbu)

    for name, pin in macro.pins.items():
        others = sorted(set(pin.layers) - {PIN_LAYER})
        if others:
            problems.append(f"pin {name} holds {', '.join(others)}; a pin holds {PIN_LAYER} only")
        drawn = db.Region()
        for box in pin.layers.get(PIN_LAYER, []):
            drawn.insert(box)
        drawn.merge()

        # Pin against its net
        net = nets.get(name)
        if net is None:
            problems.append(f"pin {name} has no labelled net in {gds}")
        else:
            difference = (drawn ^ net).area() * dbu * dbu
            report[name] = (drawn.area() * dbu * dbu, net.area() * dbu * dbu)
            if difference > TOLERANCE_UM2:
                problems.append(f"pin {name} holds {area(drawn, dbu)} of {PIN_LAYER}, its net in "
                                f"the layout {area(net, dbu)}, and they differ by "
                                f"{difference:.6f} um2")

        # Rails run the whole width
        if name in RAILS:
            if drawn.is_empty():
                problems.append(f"rail pin {name} holds no {PIN_LAYER}")
            elif full_width_strip(drawn, macro.width) < minimum:
                box = drawn.bbox()
                problems.append(f"rail pin {name} spans x {box.left * dbu:.3f} to "
                                f"{box.right * dbu:.3f} um, not the cell's 0 to "
                                f"{macro.width * dbu:.3f} um")
            if pin.shape != "ABUTMENT":
                problems.append(f"rail pin {name} lacks SHAPE ABUTMENT")

    # Labelled nets without a pin
    for name in sorted(set(nets) - set(macro.pins)):
        problems.append(f"net {name} is labelled in the layout but has no PIN")

    # The rest of Metal1 as OBS
    blocked = db.Region()
    for box in macro.obstructions.get(PIN_LAYER, []):
        blocked.insert(box)
    blocked.merge()
    difference = (blocked ^ rest).area() * dbu * dbu
    if difference > TOLERANCE_UM2:
        problems.append(f"OBS holds {area(blocked, dbu)} of {PIN_LAYER}, the unlabelled nets "
                        f"{area(rest, dbu)}, and they differ by {difference:.6f} um2")

    # Every Metal2 shape as OBS
    covered = db.Region()
    for box in macro.obstructions.get("Metal2", []):
        covered.insert(box)
    difference = (covered.merged() ^ metal2).area() * dbu * dbu
    if difference > TOLERANCE_UM2:
        problems.append(f"OBS holds {area(covered.merged(), dbu)} of Metal2, the layout "
                        f"{area(metal2, dbu)}, and they differ by {difference:.6f} um2")

    if problems:
        raise LefError(f"{cell}: {lef} against {gds}:\n  " + "\n  ".join(problems))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that each LEF pin holds its net's Metal1")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="lef")
    arguments = parser.parse_args(argv)
    try:
        for cell in arguments.cells:
            report = check_lef(cell, Path(arguments.gds) / f"{cell}.gds",
                               Path(arguments.lef) / f"{cell}.lef")
            pins = ", ".join(f"{name} {pin:.4f}" for name, (pin, _) in report.items())
            print(f"lefcheck {cell}: pin Metal1 in um2 {pins}, each equal to its net")
    except (LefError, kit.KitError) as error:
        print(f"lefcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
