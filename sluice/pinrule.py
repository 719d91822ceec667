"""Pin access rule"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import kit
from .lefcheck import LefError, net_metal, read_lef
from .pending import PENDING, read_rows, unlisted
from .pins import PinError, cell_width

SUPPLIES = ("VDD", "VSS")
PLAY_LEAST = 20
ROW_PREFIX = "pinrule"

# Parts of a pin thinner than this that no whole pad covers are left over from the 1 nm margin of
# the pad fit below, not real Metal1, which is never under M1.a wide
SLIVER = 10


class PinRuleError(Exception):
    """A pin breaks the pin access rule, or a view cannot be read."""


@dataclass
class PinReport:
    """What the rule measured on one pin, in nm."""
    name: str
    left: int
    right: int
    play: int
    conflicts: list = field(default_factory=list)
    reach: object = None


def metal1_pads():
    """Half sizes of the Via1 Metal1 pad, both ways round."""
    half = kit.rule("V1.a") // 2
    long, short = half + kit.rule("V1.c1"), half + kit.rule("V1.c")
    return [(long, short), (short, long)]


def metal2_pad():
    """Half size of the Via1 Metal2 pad, long in y along the platform's Metal2 tracks."""
    half = kit.rule("V1.a") // 2
    return half + kit.rule("Mn.c"), half + kit.rule("Mn.c1")


def patch_reach():
    """How far a minimum-area patch that covers the Metal2 pad reaches from the via centre in y."""
    half_width, half_length = metal2_pad()

    # The rule table gives Mn.d in um2, which kit.rule returns times 1000
    length = math.ceil(kit.rule("Mn.d") * 1000 / (2 * half_width) / 5) * 5
    return length - half_length


def side_limit():
    return kit.rule("M1.b") // 2


def whole_pads(pin):
    """Centres where a whole pad fits, and the Metal1 that such pads cover."""
    centres, covered = db.Region(), db.Region()
    for half_x, half_y in metal1_pads():
        # Shrink 1 nm short of the pad, so that an exact fit leaves a thin strip and not nothing;
        # the drawing and the kit's LEF keep a 5 nm grid, so no real shortfall hides in it
        fit = pin.sized(-(half_x - 1), -(half_y - 1), 2)
        centres += fit
        covered += fit.sized(half_x - 1, half_y - 1, 2)
    return centres.merged(), covered.merged()


def places(pin):
    """Points where the router can centre a Via1, and the parts of the pin where no whole pad fits."""
    centres, covered = whole_pads(pin)
    narrow = (pin - covered).sized(-SLIVER // 2, -SLIVER // 2, 2).sized(SLIVER // 2, SLIVER // 2, 2)
    narrow = (narrow & pin).merged()
    return (centres + narrow).merged(), covered, narrow


def pad_reach(pin, found=None):
    """Metal1 that the router's pads can cover: whole pads, and pads that stick out of narrow parts.

    found is what places() gives for the pin, when the caller has it already.
    """
    _, covered, narrow = found or places(pin)
    reach = covered.dup()
    for half_x, half_y in metal1_pads():
        reach += narrow.sized(half_x, half_y, 2)
    return reach.merged()


def play(pin):
    """The largest growth in nm of a pad, in x and in y, that still fits wholly inside the pin."""
    doubled = pin.dup()
    doubled.transform(db.ICplxTrans(2.0))

    # In doubled units a growth of p nm takes p from each side, so whole nanometres stay exact
    def fits(growth, half_x, half_y):
        return not doubled.sized(-(2 * half_x + growth - 1), -(2 * half_y + growth - 1), 2).is_empty()

    best = -1
    for half_x, half_y in metal1_pads():
        if not fits(0, half_x, half_y):
            continue
        low, high = 0, max(pin.bbox().width(), pin.bbox().height())
        while low < high:
            middle = (low + high + 1) // 2
            if fits(middle, half_x, half_y):
                low = middle
            else:
                high = middle - 1
        best = max(best, low)
    return best


def patch_conflicts(pin, metal2, found=None):
    """Markers where a patch on an open place comes within Mn.b of the cell's Metal2."""
    if metal2.is_empty():
        return []
    spacing = kit.rule("Mn.b")
    half_x, half_y = metal2_pad()
    centres, _, _ = found or places(pin)

    # A place is open when its pad keeps Mn.b; the octagon sizing reaches past the true
    # distance at corners, so no place is counted open whose pad is too close
    zone = metal2.sized(half_x, half_y, 2).sized(spacing, spacing, 1)
    open_places = centres - zone
    if open_places.is_empty():
        return []
    patches = open_places.minkowski_sum(db.Box(-half_x, -patch_reach(), half_x, patch_reach())).merged()

    # Each marker is the edge of cell Metal2 that a patch comes too close to, or the overlap
    markers = {pair.second.bbox() for pair in patches.separation_check(metal2, spacing).each()}
    markers |= {edge.bbox() for edge in metal2.edges().inside_part(patches).each()}
    return sorted(markers, key=lambda box: (box.left, box.bottom, box.right, box.top))


def measure(name, pin, width, metal2):
    found = places(pin)
    reach = pad_reach(pin, found)
    box = reach.bbox()
    return PinReport(name, box.left, width - box.right, play(pin), patch_conflicts(pin, metal2, found), reach)


def um(value):
    return f"{value / 1000:.3f}"


@dataclass
class Miss:
    """One part of the rule that one pin misses."""
    pin: str
    part: str
    figure: str
    text: str

    def key(self, cell):
        return f"{ROW_PREFIX}:{cell}:{self.pin}:{self.part}"


def misses(width, pins, metal2):
    """Reports of every signal pin and what each misses; pins maps each port to its Metal1 region."""
    reports, found = [], []
    limit = side_limit()
    for name in sorted(pins):
        if name in SUPPLIES:
            continue
        pin = pins[name].merged()
        if pin.is_empty():
            raise PinRuleError(f"pin {name} holds no Metal1")
        report = measure(name, pin, width, metal2)
        reports.append(report)

        # Side clearance
        if report.left < limit or report.right < limit:
            sides = db.Region(db.Box(-width, -width, limit, 2 * width))
            sides += db.Region(db.Box(width - limit, -width, 2 * width, 2 * width))
            where = (report.reach & sides).bbox()
            figure = f"{um(min(report.left, report.right))} um"
            found.append(Miss(name, "side", figure,
                              f"pin {name} takes a Via1 pad at ({um(where.left)}, {um(where.bottom)}) to "
                              f"({um(where.right)}, {um(where.top)}), {figure} from the cell's side, under "
                              f"{um(limit)} um"))

        # Play
        if report.play < PLAY_LEAST:
            figure = "no whole Via1 pad" if report.play < 0 else f"{um(report.play)} um of play"
            box = pin.bbox()
            found.append(Miss(name, "play", figure,
                              f"pin {name} at ({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) "
                              f"gives {figure}, under {um(PLAY_LEAST)} um"))

        # Metal2 patches
        if report.conflicts:
            box = report.conflicts[0]
            figure = f"{len(report.conflicts)} Metal2 edge(s)"
            found.append(Miss(name, "metal2", figure,
                              f"pin {name} takes a Metal2 patch within {um(kit.rule('Mn.b'))} um of the cell's "
                              f"Metal2 edge at ({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, "
                              f"{um(box.top)}), {figure} in all"))
    return reports, found


def check_cell(cell, width, pins, metal2, source, rows=None):
    """The rule on one cell; a miss passes only while rows (from signoff/pending) list it.

    With rows None every miss fails. Otherwise a miss without its row, a row that quotes another
    figure, and a row of this cell without a miss all fail.
    """
    try:
        reports, found = misses(width, pins, metal2)
    except PinRuleError as error:
        raise PinRuleError(f"{cell}: {error} ({source})") from None
    if rows is None:
        problems = [miss.text for miss in found]
    else:
        listed = {miss.key(cell): (miss.figure, miss.text) for miss in found}
        problems = unlisted(f"{ROW_PREFIX}:{cell}:", listed, rows, "the pin meets that part of the rule")
        for miss in found:
            if miss.key(cell) in rows and miss.figure in rows[miss.key(cell)]:
                print(f"pinrule {cell}: listed in {PENDING}: {miss.text}", flush=True)
    if problems:
        raise PinRuleError(f"{cell}: the pin rule fails ({source}):\n  " + "\n  ".join(problems))
    return reports


def read_pending(path=None):
    """{key: reason} of every row of signoff/pending."""
    return read_rows(path, PinRuleError)


def check_drawn(cell, width, ports, regions, source, rows=None):
    """The rule on a drawn cell, from each port's Metal1 and all of its Metal2 (regions by layer and net)."""
    metal2 = db.Region()
    for region in regions.get("M2", {}).values():
        metal2 += region
    pins = {}
    for port in ports:
        if port in SUPPLIES:
            continue
        pins[port] = regions["M1"].get(port, db.Region())
    return check_cell(cell, width, pins, metal2.merged(), source, rows)


def lef_macro(path, cell):
    """Width, signal pins and Metal2 obstructions of one MACRO of a LEF file that may hold many."""
    try:
        macro = read_lef(path, cell, among=True)
    except LefError as error:
        raise PinRuleError(str(error)) from None
    pins = {}
    for name, pin in macro.pins.items():
        region = db.Region()
        for box in pin.layers.get("Metal1", []):
            region.insert(box)
        pins[name] = region.merged()
    metal2 = db.Region()
    for box in macro.obstructions.get("Metal2", []):
        metal2.insert(box)
    for pin in macro.pins.values():
        for box in pin.layers.get("Metal2", []):
            metal2.insert(box)
    return macro.width, pins, metal2.merged()


def check_lef(path, cell, rows=None):
    width, pins, metal2 = lef_macro(path, cell)
    return check_cell(cell, width, pins, metal2, path, rows)


def check_gds(path, cell, rows=None):
    """The rule on a drawn GDS, with each pin taken as all Metal1 of its labelled net."""
    try:
        _, nets, _, metal2 = net_metal(path, cell)
        layout = db.Layout()
        layout.read(str(path))
        width = cell_width(layout, layout.cell(cell), cell, path)
    except (LefError, PinError) as error:
        raise PinRuleError(str(error)) from None
    return check_cell(cell, width, nets, metal2, path, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the pin access rule on LEF macros or drawn cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", help="one LEF file that holds every cell (default lef/CELL.lef)")
    parser.add_argument("--gds", help="folder of drawn cells (CELL.gds) to check in place of LEF")
    parser.add_argument("--pending", help="let the misses that this file lists pass (signoff/pending)")
    arguments = parser.parse_args(argv)
    failed = 0
    for cell in arguments.cells:
        try:
            rows = read_pending(arguments.pending) if arguments.pending else None
            if arguments.gds:
                reports = check_gds(Path(arguments.gds) / f"{cell}.gds", cell, rows)
            else:
                reports = check_lef(Path(arguments.lef) if arguments.lef else Path("lef") / f"{cell}.lef", cell,
                                    rows)
        except (PinRuleError, kit.KitError) as error:
            print(f"pinrule: {error}", file=sys.stderr)
            failed += 1
            continue
        pins = ", ".join(f"{report.name} play {um(report.play)} side {um(min(report.left, report.right))}"
                         for report in reports)
        print(f"pinrule {cell}: {pins}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
