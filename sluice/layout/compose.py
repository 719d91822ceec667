"""Composed cell drawing"""

import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit, pinrule
from ..netlist import read_netlist
from ..pins import via_sites
from . import template_values as template
from .draw import PASSES, CellBuilder, centred, check_spacing, route_cell, write_nets
from .keepout import check_metal2, rail_centres, via_footprint, wide_keepout
from .place import GRID, LayoutError, read_floorplan
from .route import Net, Router

M2_PITCH = 420
LATTICE_STEP = 420
ROW_STEP = 205
SUPPLIES = ("VDD", "VSS")


@dataclass
class Placed:
    """One drawn block in the composed cell."""
    name: str
    cell: str
    x: int
    upper: bool
    width: int
    nets: dict
    builder: object
    flipped: bool = False
    bars: dict = field(default_factory=dict)

    def point(self, x, y):
        return (self.x + (self.width - x if self.flipped else x),
                template.DOUBLE_HEIGHT - y if self.upper else y)

    def box(self, box):
        x0, y0 = self.point(box[0], box[1])
        x1, y1 = self.point(box[2], box[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def net(self, name):
        if name in SUPPLIES:
            return name
        return self.nets.get(name, f"{self.name}/{name}")


@dataclass
class Floorplan:
    rows: int
    blocks: dict
    halves: list
    crossings: list
    pins: dict
    width: int
    source: str
    flipped: list = field(default_factory=list)


def load_composed(path, cell, netlist):
    """The floorplan of a composed cell, checked against the double-height template."""
    values = read_floorplan(path, cell)
    rows = values.get("rows")
    if rows != 2:
        raise LayoutError(f"{cell}: floorplan {path} sets rows = {rows!r}; a composed cell is drawn "
                          "on the double-height template (rows = 2)")
    halves = []
    for name in ("lower", "upper"):
        items = values.get(name)
        if not isinstance(items, (list, tuple)) or not items:
            raise LayoutError(f"{cell}: floorplan {path} has no list '{name}' of blocks")
        halves.append(list(items))

    # Every block instance once
    instances = {block.name: block for block in netlist.blocks}
    placed = [name for half in halves for name in half]
    for name in placed:
        if name not in instances:
            raise LayoutError(f"{cell}: floorplan block {name} is not in the netlist ({path})")
    if len(set(placed)) != len(placed):
        raise LayoutError(f"{cell}: floorplan {path} places a block twice")
    missing = sorted(set(instances) - set(placed))
    if missing:
        raise LayoutError(f"{cell}: netlist blocks {', '.join(missing)} are not in the floorplan ({path})")
    if netlist.devices:
        raise LayoutError(f"{cell}: a composed cell holds only blocks, but the netlist has "
                          f"{', '.join(device.name for device in netlist.devices)} at its top level")

    # Block floorplans by cell
    blocks = {}
    for name in sorted({instances[item].cell for item in placed}):
        entry = values.get("blocks", {}).get(name)
        if isinstance(entry, str):
            entry = Path(path).parent / entry
            loaded = read_floorplan(entry, cell)
            entry = {key: loaded[key] for key in ("pmos", "nmos", "spare_after") if key in loaded}
            entry["source"] = str(Path(path).parent / values["blocks"][name])
        elif isinstance(entry, dict):
            entry = dict(entry, source=f"{path} (block {name})")
        else:
            raise LayoutError(f"{cell}: floorplan {path} gives no floorplan for block {name}")
        blocks[name] = entry

    crossings = values.get("crossings", [])
    if not all(isinstance(site, int) and site >= 0 for site in crossings):
        raise LayoutError(f"{cell}: floorplan {path} gives crossings {crossings!r}; give site numbers")
    width = values.get("width")
    if not isinstance(width, int) or width < 1:
        raise LayoutError(f"{cell}: floorplan {path} gives no width in sites")
    if any(site >= width for site in crossings):
        raise LayoutError(f"{cell}: floorplan {path} puts a crossing outside its {width} sites")
    pins = dict(values.get("pins", {}))
    for port in netlist.ports:
        if port not in SUPPLIES and port not in pins:
            raise LayoutError(f"{cell}: schematic pin {port} has no pin in the layout; "
                              f"{path} names no block for it in 'pins'")
    for port, name in pins.items():
        if name not in instances or port not in instances[name].nets.values():
            raise LayoutError(f"{cell}: floorplan {path} puts pin {port} on block {name}, "
                              "which does not carry it")
    flipped = list(values.get("flipped", []))
    for name in flipped:
        if name not in placed:
            raise LayoutError(f"{cell}: floorplan {path} flips {name}, which it does not place")
    return Floorplan(rows, blocks, halves, sorted(crossings), pins,
                     width * template.SITE_WIDTH, str(path), flipped)


def boxes(region):
    """Rectangles that tile a Manhattan region."""
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


class ComposedBuilder:
    def __init__(self, cell, netlist_path, floorplan_path):
        self.cell = cell
        self.netlist_path = Path(netlist_path)
        self.floorplan_path = Path(floorplan_path)
        self.netlist = read_netlist(self.netlist_path, cell)
        if not self.netlist.blocks:
            raise LayoutError(f"{cell}: {netlist_path} has no blocks to compose")
        self.plan = load_composed(self.floorplan_path, cell, self.netlist)
        self.height = template.DOUBLE_HEIGHT
        self.width = self.plan.width

    # Blocks

    def draw_blocks(self):
        instances = {block.name: block for block in self.netlist.blocks}
        drawn = {}
        self.placed = []
        slots = [(site * template.SITE_WIDTH, (site + 1) * template.SITE_WIDTH)
                 for site in self.plan.crossings]
        for upper, half in enumerate(self.plan.halves):
            cursor = 0
            for name in half:
                block = instances[name]
                ties = {port: net for port, net in block.nets.items()
                        if net in SUPPLIES and port not in SUPPLIES}
                twins = tuple(port for port, net in block.nets.items() if self.plan.pins.get(net) == name
                              and sum(net in other.nets.values() for other in instances.values()) > 1)
                key = (block.cell, tuple(sorted(ties.items())), twins)
                if key not in drawn:
                    start = time.time()
                    drawn[key] = route_cell(block.cell, self.netlist_path, self.plan.blocks[block.cell],
                                            ties=ties, twins=twins, sides=False)
                    print(f"layout {self.cell}: block {block.cell}"
                          f"{' tied ' + ' '.join(sorted(ties)) if ties else ''}"
                          f"{' twin ' + ' '.join(twins) if twins else ''}, "
                          f"{drawn[key].placement.width / 1000:.2f} um, {time.time() - start:.1f} s",
                          flush=True)
                builder = drawn[key]
                width = builder.placement.width

                # Put a block that carries a pin on the router's Metal2 tracks, clear of the crossings
                step = M2_PITCH if name in self.plan.pins.values() else GRID
                flipped = name in self.plan.flipped
                x = -(-(cursor + width * flipped) // step) * step - width * flipped
                while any(x < high and low < x + width for low, high in slots):
                    x += step
                if x + width > self.width:
                    raise LayoutError(f"{self.cell}: block {name} ends at {(x + width) / 1000:.2f} um, "
                                      f"past the {self.width / 1000:.2f} um that "
                                      f"{self.plan.source} gives")
                placed = Placed(name, block.cell, x, bool(upper), width,
                                {port: net for port, net in block.nets.items()}, builder,
                                name in self.plan.flipped)
                self.placed.append(placed)
                cursor = x + width

        # Pin bars that each block's routing used, by cell net
        for placed in self.placed:
            builder = placed.builder
            bars = {bar: (box, ends) for bar, box, ends in builder.pin_bars}
            for net in builder.routed:
                used = [bars[index] for index in sorted(net.path) if index in bars]
                if used:
                    placed.bars[placed.net(net.name)] = used

    # Graph

    def build_graph(self):
        spacing = {"M1": kit.rule("M1.b"), "PO": kit.rule("Gat.b"), "CO": kit.rule("Cnt.b"),
                   "M2": kit.rule("Mn.b"), "V1": kit.rule("V1.b")}
        router = Router(spacing, global_layers=("CO", "V1"))
        self.router = router
        width, height = self.width, self.height
        metal_half = kit.rule("Mn.a") // 2
        via_half = kit.rule("V1.a") // 2
        cap = via_half + kit.rule("Mn.c1")

        # Rails, grown so one spacing serves the wide-line rule
        wide = kit.rule("M1.e") - kit.rule("M1.b")
        rails = [("VSS", template.DOUBLE_VSS_RAILS[0]), ("VDD", template.DOUBLE_VDD_RAIL),
                 ("VSS", template.DOUBLE_VSS_RAILS[1])]
        self.rail_boxes = [(net, (0, low, width, high)) for net, (low, high) in rails]
        for net, (low, high) in rails:
            router.add("rail", [("M1", (-wide, low - wide, width + wide, high + wide))], owner=net)

        # Power grid Metal2 on every rail, grown to the wide-line spacing
        grid = wide_keepout() - kit.rule("Mn.b")
        for centre in rail_centres(self.plan.rows):
            router.add("power-grid", [("M2", (-width, centre - grid, 2 * width, centre + grid))],
                       owner="power grid")

        # Block shapes, one fixed element per block net
        self.block_nodes = {}
        for placed in self.placed:
            for layer in ("M1", "PO", "CO"):
                for net, region in placed.builder.final[layer].items():
                    top = placed.net(net)
                    shapes = [(layer, placed.box((box.left, box.bottom, box.right, box.top)))
                              for box in boxes(region)]
                    key = (placed.name, top)
                    if key not in self.block_nodes:
                        self.block_nodes[key] = router.add("block", [], owner=top)
                    router.elements[self.block_nodes[key]].shapes.extend(shapes)

        # Reserve each pin's two Via1 positions
        self.pin_sites = {}
        for port, name in sorted(self.plan.pins.items()):
            placed = next(item for item in self.placed if item.name == name)
            bars = placed.bars.get(port)
            if not bars:
                raise LayoutError(f"{self.cell}: block {name} has no pin bar for {port}")
            box, ends = bars[0]
            sites = [placed.point(*end) for end in ends]
            self.pin_sites[port] = (placed.box(box), sites)
            for x, y in sites:
                footprint = via_footprint(x, y)
                router.add("pin-access", [("M2", (footprint.left, footprint.bottom,
                                                  footprint.right, footprint.top))], owner="pin access")

        # Crossings through the middle rail in GatPoly
        self.crossing_nodes = []
        contact_half = kit.rule("Cnt.a") // 2
        pad_half = contact_half + kit.rule("Cnt.d")
        metal_pad = via_half + kit.rule("V1.c1")

        # The pad stands alone on Metal1, so it is made tall enough for the minimum area
        least = kit.rule("M1.d") * 1000
        pad_height = max(metal_pad, -(-least // (4 * metal_pad) // GRID) * GRID + GRID)
        gate_half = kit.rule("Gat.a") // 2
        low_y = template.ROW_HEIGHT - wide_keepout() - cap
        for site in self.plan.crossings:
            x = site * template.SITE_WIDTH + template.SITE_WIDTH // 2
            ends = [(x, low_y), (x, height - low_y)]

            # Each end is a Metal1 pad of its own, so a net that only passes through one pad
            # draws no GatPoly
            pads = [router.add("crossing-pad", [("M1", centred(*end, metal_pad, pad_height))])
                    for end in ends]
            shapes = [("PO", (x - gate_half, low_y, x + gate_half, height - low_y))]
            for end in ends:
                shapes += [("CO", centred(*end, contact_half)), ("PO", centred(*end, pad_half))]
            router.join(pads[0], pads[1], "crossing", shapes, cost=400)
            self.crossing_nodes += list(zip(pads, ends))

        # Metal2 lattice inside each half's band
        targets = []
        for placed in self.placed:
            for net, bars in placed.bars.items():
                for box, ends in bars:
                    for end in ends:
                        targets.append((self.block_nodes[(placed.name, net)], placed.point(*end)))
        targets += self.crossing_nodes
        slot_columns = [site * template.SITE_WIDTH + template.SITE_WIDTH // 2
                        for site in self.plan.crossings]
        columns = set(range(0, width + 1, LATTICE_STEP)) | {x for _, (x, _) in targets}
        columns |= set(slot_columns)
        columns = sorted(x for x in columns if metal_half <= x <= width - metal_half)
        rows = []
        for centre in rail_centres(self.plan.rows)[:-1]:
            low = centre + wide_keepout() + metal_half
            high = centre + template.ROW_HEIGHT - wide_keepout() - metal_half
            rows += list(range(low, high + 1, ROW_STEP))
        self.metal2 = {}
        for x in columns:
            for y in rows:
                self.metal2[(x, y)] = router.add("m2", [("M2", centred(x, y, metal_half))], cost=10)
        for (x, y), index in self.metal2.items():
            position = columns.index(x)
            if position + 1 < len(columns):
                right = columns[position + 1]
                router.join(index, self.metal2[(right, y)], "m2-wire",
                            [("M2", (x - metal_half, y - metal_half, right + metal_half, y + metal_half))],
                            cost=(right - x) // 10, axis=1)
            position = rows.index(y)
            if position + 1 < len(rows):
                upper = rows[position + 1]
                if any(y < centre < upper for centre in rail_centres(self.plan.rows)):
                    continue
                router.join(index, self.metal2[(x, upper)], "m2-wire",
                            [("M2", (x - metal_half, y - metal_half, x + metal_half, upper + metal_half))],
                            cost=(upper - y) // 10, axis=2)

        # Metal1 columns in the crossing sites, where nets can change rows under the Metal2
        m1_half = kit.rule("M1.a") // 2
        m1_pad = (via_half + kit.rule("V1.c"), via_half + kit.rule("V1.c1"))
        metal1 = {}
        for x in slot_columns:
            for y in rows:
                metal1[(x, y)] = router.add("m1", [("M1", centred(x, y, m1_half))], cost=10)
                pad = (x - m1_pad[0], y - m1_pad[1], x + m1_pad[0], y + m1_pad[1])
                router.join(metal1[(x, y)], self.metal2[(x, y)], "via1",
                            [("M1", pad), ("V1", centred(x, y, via_half)),
                             ("M2", (x - metal_half, y - cap, x + metal_half, y + cap))], cost=80)
            for low, high in zip(rows, rows[1:]):
                if any(low < centre < high for centre in rail_centres(self.plan.rows)):
                    continue
                router.join(metal1[(x, low)], metal1[(x, high)], "m1-wire",
                            [("M1", (x - m1_half, low - m1_half, x + m1_half, high + m1_half))],
                            cost=(high - low) // 10, axis=2)
        for node, (x, y) in self.crossing_nodes:
            nearest = min(rows, key=lambda row: abs(row - y))
            low, high = sorted((nearest, y))
            router.join(metal1[(x, nearest)], node, "m1-wire",
                        [("M1", (x - m1_half, low - m1_half, x + m1_half, high + m1_half))], cost=10)

        # Via1 landings on pin bars and crossing pads, each with a Metal2 stub to the rows either side
        reserved = {site for _, sites in self.pin_sites.values() for site in sites}
        for node, (x, y) in targets:
            if (x, y) in reserved:
                continue
            via = centred(x, y, via_half)
            below = [row for row in rows if row <= y and y - row < ROW_STEP]
            above = [row for row in rows if row > y and row - y < ROW_STEP]
            for row in below[-1:] + above[:1]:
                stub = (x - metal_half, min(y - cap, row - metal_half),
                        x + metal_half, max(y + cap, row + metal_half))
                router.join(self.metal2[(x, row)], node, "via1", [("V1", via), ("M2", stub)], cost=80)

    # Route

    def nets(self):
        groups = {}
        for (name, net), node in sorted(self.block_nodes.items()):
            if net in SUPPLIES:
                continue
            groups.setdefault(net, []).append([node])
        return [Net(name, groups[name]) for name in sorted(groups) if len(groups[name]) > 1]

    def build(self):
        start = time.time()
        self.draw_blocks()
        self.build_graph()
        nets = self.nets()
        self.passes = self.router.route(nets, PASSES)
        self.routed = nets
        print(f"layout {self.cell}: {len(nets)} nets joined in {self.passes} passes, "
              f"{time.time() - start:.1f} s", flush=True)
        return self.finish()

    # Finish

    def finish(self):
        """Each net's shapes, mended, with spacing, area and keep-out checked."""
        regions = {layer: {} for layer in ("M1", "PO", "CO", "M2", "V1")}

        def add(layer, net, box):
            regions[layer].setdefault(net, db.Region()).insert(db.Box(*box))

        for placed in self.placed:
            for layer in ("M1", "PO", "CO"):
                for net, region in placed.builder.final[layer].items():
                    for box in boxes(region):
                        add(layer, placed.net(net), placed.box((box.left, box.bottom, box.right, box.top)))
        for net, box in self.rail_boxes:
            add("M1", net, box)
        for net in self.routed:
            for index in sorted(net.path):
                element = self.router.elements[index]
                if element.owner is not None:
                    continue
                for layer, box in element.shapes:
                    add(layer, net.name, box)

        # Mend each net, then check spacing between nets
        rules = {"M1": ("M1.a", "M1.b"), "PO": ("Gat.a", "Gat.b"), "M2": ("Mn.a", "Mn.b")}
        for layer, (width, gap) in rules.items():
            for net, region in regions[layer].items():
                regions[layer][net] = CellBuilder.mend(region, kit.rule(width), kit.rule(gap))
        self.grow_pin_bars(regions)
        check_spacing(self.cell, regions, (("M1", "M1.b"), ("PO", "Gat.b"), ("M2", "Mn.b"),
                                           ("V1", "V1.b"), ("CO", "Cnt.b")))

        # Metal1 and Metal2 area, keep-out and pin access
        for layer, rule, name in (("M1", "M1.d", "Metal1"), ("M2", "Mn.d", "Metal2")):
            least = kit.rule(rule) * 1000
            for net, region in regions[layer].items():
                for polygon in region.each():
                    if polygon.area() < least:
                        raise LayoutError(f"{self.cell}: {name} of net {net} at "
                                          f"{polygon.bbox().center()} is under the minimum area")
        metal2 = db.Region()
        for region in regions["M2"].values():
            metal2 += region
        pins = {}
        for port in self.netlist.ports:
            if port in SUPPLIES:
                continue
            pins[port] = via_sites(regions["M1"].get(port, db.Region()), self.width)
        check_metal2(self.cell, self.plan.source, metal2, self.width, self.plan.rows, pins)
        self.final = regions
        return regions

    def grow_pin_bars(self, regions):
        """Widen the pin bar of each port that gives a Via1 pad too little play, where Metal1 has room.

        Blocks are drawn with pad-sized bars, because grown bars change how the blocks and the cell
        route, so the bar is widened to the single cells' width only once the cell is routed.
        """
        growth = pinrule.PLAY_LEAST // 2
        spacing = kit.rule("M1.b")
        self.grown = []
        for port, (box, _) in sorted(self.pin_sites.items()):
            pin = regions["M1"].get(port, db.Region()).merged()
            if pinrule.play(pin) >= pinrule.PLAY_LEAST:
                continue
            # Grow both sides alike, else the whole growth on one side
            left, bottom, right, top = box
            if right - left < top - bottom:
                options = [(growth, growth), (2 * growth, 0), (0, 2 * growth)]
                shapes = [db.Box(left - low, bottom, right + high, top) for low, high in options]
            else:
                options = [(growth, growth), (0, 2 * growth), (2 * growth, 0)]
                shapes = [db.Box(left, bottom - low, right, top + high) for low, high in options]
            others = db.Region()
            for net, region in regions["M1"].items():
                if net != port:
                    others += region
            for wider in shapes:
                added = db.Region(wider) - pin
                if added.separation_check(others, spacing).is_empty() and (added & others).is_empty():
                    regions["M1"][port] = (pin + db.Region(wider)).merged()
                    self.grown.append(port)
                    break
            else:
                print(f"layout {self.cell}: pin bar of {port} has no room to grow", flush=True)
        if self.grown:
            print(f"layout {self.cell}: pin bars of {', '.join(self.grown)} grown by {2 * growth} nm",
                  flush=True)

    # Layout

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        width, height = self.width, self.height
        final = self.final

        def put(name, box):
            top.shapes(layout.layer(*kit.layer(name))).insert(db.Box(*box))

        # Double-height frame
        put("prBoundary.boundary", (0, 0, width, height))
        left, right = template.NWELL_OVERHANG
        put("NWell", (-left, template.DOUBLE_NWELL_Y[0], width + right, template.DOUBLE_NWELL_Y[1]))
        left, right = template.PSD_OVERHANG
        for low, high in template.DOUBLE_PSD_PMOS_Y + template.DOUBLE_PSD_TAP_Y:
            put("pSD", (-left, low, width + right, high))
        gaps = [(site * template.SITE_WIDTH, (site + 1) * template.SITE_WIDTH)
                for site in self.plan.crossings]
        strips = [(strip, contacts, []) for strip, contacts in
                  zip(template.DOUBLE_SUBSTRATE_TAP_Y, template.DOUBLE_SUBSTRATE_TAP_CONT_Y)]
        strips.append((template.DOUBLE_WELL_TAP_Y, template.DOUBLE_WELL_TAP_CONT_Y, gaps))
        for strip, contacts, cuts in strips:
            pieces = db.Region(db.Box(0, strip[0], width, strip[1]))
            for low, high in cuts:
                pieces -= db.Region(db.Box(low, strip[0], high, strip[1]))
            top.shapes(layout.layer(*kit.layer("Activ"))).insert(pieces)
            for x in range(template.TAP_CONT_X0, width, template.TAP_CONT_PITCH):
                if any(low <= x < high for low, high in cuts):
                    continue
                put("Cont", (x, contacts[0], x + template.TAP_CONT_SIZE, contacts[1]))

        # Block devices
        activ = db.Region()
        for placed in self.placed:
            for box in placed.builder.placement.activ:
                activ.insert(db.Box(*placed.box(box)))
        top.shapes(layout.layer(*kit.layer("Activ"))).insert(activ.merged())

        # Nets
        write_nets(layout, top, final, set(self.netlist.ports))

        # Labels
        text = layout.layer(*kit.layer("Metal1.text"))
        for net, rail in self.rail_boxes:
            top.shapes(text).insert(db.Text(net, db.Trans((rail[0] + rail[2]) // 2, (rail[1] + rail[3]) // 2)))
        for port in self.netlist.ports:
            if port in SUPPLIES:
                continue
            if port not in self.pin_sites:
                raise LayoutError(f"{self.cell}: port {port} has no pin in {self.plan.source}")
            box, _ = self.pin_sites[port]
            top.shapes(text).insert(db.Text(port, db.Trans((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)))
        return layout
