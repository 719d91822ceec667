"""Cell drawing"""

from pathlib import Path

import klayout.db as db

from .. import kit, pinrule
from ..netlist import read_netlist
from . import template_values as template
from .place import LayoutError, place, snap
from .route import Net, Router, box_distance, touches

M2_PITCH = 420
PASSES = 80


def centred(x, y, half_width, half_height=None):
    half_height = half_width if half_height is None else half_height
    return (x - half_width, y - half_height, x + half_width, y + half_height)


def fill_steps(keys, step):
    """Sorted positions holding every key, with no gap wider than step."""
    keys = sorted(set(keys))
    points = []
    for first, second in zip(keys, keys[1:]):
        points.append(first)
        parts = -(-(second - first) // step)
        for part in range(1, parts):
            points.append(snap(first + (second - first) * part // parts))
    points.append(keys[-1])
    return sorted(set(points))


def spread(keys, least):
    """Grid positions at least `least` apart: keys first, in order, then even fill."""
    chosen = []
    for key in keys:
        if all(abs(key - other) >= least for other in chosen):
            chosen.append(key)
    chosen.sort()
    points = []
    for first, second in zip(chosen, chosen[1:]):
        points.append(first)
        parts = max((second - first) // least, 1)
        for part in range(1, parts):
            points.append(snap(first + (second - first) * part // parts))
    points.append(chosen[-1])
    return points


def route_cell(cell, netlist_path, floorplan, slack=None, ties=None, twins=(), sides=True):
    """Route on the coarse grid, then on the fine one, and return the first builder that finishes.

    sides is False for a block of a composed cell, whose sides are not the cell's.
    """
    failures = []
    for fine in (False, True):
        builder = CellBuilder(cell, netlist_path, floorplan, slack=slack, fine=fine, ties=ties,
                              twins=twins, sides=sides)
        try:
            builder.build(PASSES)
            builder.finish()
            return builder
        except LayoutError as error:
            failures.append(f"{'fine' if fine else 'coarse'} grid: {error}")
    source = floorplan.get("source", "floorplan") if isinstance(floorplan, dict) else floorplan
    raise LayoutError(f"{cell}: the floorplan {source} does not route\n  " + "\n  ".join(failures))


def check_spacing(cell, regions, rules):
    """Different nets must keep each layer's spacing after their shapes are mended."""
    for layer, rule in rules:
        nets = sorted(regions[layer])
        for position, first in enumerate(nets):
            for second in nets[position + 1:]:
                gap = kit.rule(rule)
                close = regions[layer][first].separation_check(regions[layer][second], gap)
                touching = regions[layer][first] & regions[layer][second]
                if not close.is_empty() or not touching.is_empty():
                    box = close.bbox() if not close.is_empty() else touching.bbox()
                    raise LayoutError(f"{cell}: {layer} of nets {first} and {second} "
                                      f"come closer than {gap} nm near {box.center()}")


def write_nets(layout, top, final, ports):
    """Each net's shapes on their kit layers, with the Metal1 of ports also as pin shapes."""
    names = {"M1": "Metal1", "PO": "GatPoly", "CO": "Cont", "M2": "Metal2", "V1": "Via1"}
    for layer in ("PO", "CO", "M1", "V1", "M2"):
        for net in sorted(final.get(layer, {})):
            region = final[layer][net]
            top.shapes(layout.layer(*kit.layer(names[layer]))).insert(region)
            if layer == "M1" and net in ports:
                top.shapes(layout.layer(*kit.layer("Metal1.pin"))).insert(region)


class CellBuilder:
    def __init__(self, cell, netlist_path, floorplan_path, slack=None, fine=False, ties=None,
                 twins=(), sides=True):
        self.fine = fine
        self.sides = sides
        self.cell = cell
        self.netlist_path = Path(netlist_path)
        self.floorplan_path = floorplan_path
        self.netlist = read_netlist(self.netlist_path, cell)
        self.twins = tuple(twins)
        self.final = None

        # Tie ports of a block to a supply, as the cell that holds it does
        ties = ties or {}
        for device in self.netlist.devices:
            for terminal in ("drain", "gate", "source"):
                net = getattr(device, terminal)
                setattr(device, terminal, ties.get(net, net))
        self.netlist.ports = [port for port in self.netlist.ports if port not in ties]
        self.placement = place(cell, self.netlist, self.floorplan_path, slack)
        self.metal_width = kit.rule("M1.a")
        self.contact = kit.rule("Cnt.a")
        self.poly_pad = self.contact + 2 * kit.rule("Cnt.d")
        self.endcap = kit.rule("M1.c1")

    # Grid

    def grid(self):
        placement = self.placement
        width = placement.width
        half = self.contact // 2
        edge = kit.rule("M1.b") // 2 + self.metal_width // 2

        nmos = [region for region in placement.regions if region.row == "nmos"]
        pmos = [region for region in placement.regions if region.row == "pmos"]
        nmos_top = max(region.y1 for region in nmos) if nmos else placement.rows["nmos"][0]
        pmos_bottom = min(region.y0 for region in pmos) if pmos else placement.rows["pmos"][1]
        inset = kit.rule("Cnt.c") + half
        pad_gap = kit.rule("Cnt.e") + half
        bottom = template.VSS_RAIL[1] + self.metal_width // 2
        top = template.VDD_RAIL[0] - self.metal_width // 2
        rows = [bottom, top]
        for region in placement.regions:
            rows += [region.y0 + inset, region.y1 - inset]
        rows += [nmos_top + pad_gap, pmos_bottom - pad_gap]
        rows = [row for row in rows if bottom <= row <= top]
        rows = fill_steps(rows, 85) if self.fine else spread(rows, self.metal_width)

        keys = [gate.centre for gate in placement.gates]
        keys += [region.contact_x for region in placement.regions if region.contacted]
        keys += [edge, width - edge]
        tracks = [track for track in range(0, width, M2_PITCH) if edge <= track <= width - edge]
        if self.fine:
            keys += [track for track in tracks if all(abs(track - key) >= 60 for key in keys)]
            columns = fill_steps(keys, 130)
        else:
            columns = spread(keys + tracks, self.metal_width)
        self.edge = edge

        # A port's contact column near a side is drawn wide enough to hold a whole Via1 pad, so the
        # router's pad on it stays inside the Metal1 and clear of the side
        self.wide = {}
        if self.sides:
            half_long, half_short = pinrule.metal1_pads()[0]
            least = pinrule.side_limit() + half_long + half
            for region in placement.regions:
                near = region.contact_x < least or region.contact_x > width - least
                if region.contacted and near and region.net in self.signal_ports():
                    self.wide[region.contact_x] = half_short + pinrule.PLAY_LEAST // 2
        return columns, rows, nmos_top, pmos_bottom

    def signal_ports(self):
        return [port for port in self.placement.ports if port not in ("VDD", "VSS")]

    # Graph

    def build_graph(self):
        placement = self.placement
        spacing = {"M1": kit.rule("M1.b"), "PO": kit.rule("Gat.b"), "CO": kit.rule("Cnt.b")}
        router = Router(spacing)
        self.router = router
        columns, rows, nmos_top, pmos_bottom = self.grid()
        self.columns, self.rows = columns, rows
        edge = self.edge
        metal_half = self.metal_width // 2
        activ = placement.activ
        poly_to_activ = kit.rule("Gat.d")
        contact_to_activ = kit.rule("Cnt.e")
        edge_poly = kit.rule("Gat.b") // 2

        # Rails and their nets
        # The rails are wider than 0.3 um, so other Metal1 keeps the wide-line spacing M1.e from
        # them. Growing the rail by the difference lets one spacing serve every Metal1 conflict.
        wide = kit.rule("M1.e") - kit.rule("M1.b")
        self.rails = {}
        self.rail_boxes = {}
        for net, (low, high) in (("VSS", template.VSS_RAIL), ("VDD", template.VDD_RAIL)):
            rail = (0, low, placement.width, high)
            grown = (rail[0] - wide, rail[1] - wide, rail[2] + wide, rail[3] + wide)
            self.rails[net] = router.add("rail", [("M1", grown)], owner=net)
            self.rail_boxes[net] = rail

        # Metal1 grid
        self.wires = {}
        metal = {}
        for x in columns:
            for y in rows:
                box = centred(x, y, self.wide.get(x, metal_half), metal_half)
                metal[(x, y)] = router.add("m1", [("M1", box)], cost=10)
        for (x, y), index in metal.items():
            for net, rail in self.rail_boxes.items():
                if touches(router.elements[index].shapes[0][1], rail):
                    router.join(index, self.rails[net], "rail-tap")
        self._lattice(router, metal, columns, rows, "M1", metal_half, 1, self.wide)

        # Poly grid outside the diffusion rows
        poly = {}
        poly_half = kit.rule("Gat.a") // 2
        for x in columns:
            if x - poly_half < edge_poly or x + poly_half > placement.width - edge_poly:
                continue
            for y in rows:
                box = centred(x, y, poly_half)
                if any(box_distance(box, area) < poly_to_activ for area in activ):
                    continue
                poly[(x, y)] = router.add("poly", [("PO", box)], cost=30)
        self._lattice(router, poly, columns, rows, "PO", poly_half, 3)

        # Poly contacts
        pad_half = self.poly_pad // 2
        contact_half = self.contact // 2
        for (x, y), node in poly.items():
            contact = centred(x, y, contact_half)
            pad = centred(x, y, pad_half)
            if any(box_distance(contact, area) < contact_to_activ for area in activ):
                continue
            if any(box_distance(pad, area) < poly_to_activ for area in activ):
                continue
            if pad[0] < edge_poly or pad[2] > placement.width - edge_poly:
                continue
            for cap in self.end_caps(x, y):
                router.join(node, metal[(x, y)], "poly-contact",
                            [("CO", contact), ("PO", pad), ("M1", cap)], cost=120)

        # Gates
        self.gate_nodes = {}
        extension = kit.rule("Gat.c")
        for gate in placement.gates:
            stub = (gate.x0, gate.y0 - extension, gate.x1, gate.y1 + extension)
            node = router.add("gate", [("PO", stub)], owner=gate.net, cost=0)
            self.gate_nodes[gate.device.name] = node
            own = (gate.x0, gate.y0, gate.x1, gate.y1)
            others = [area for area in activ if area != own]
            column = [(y, index) for (x, y), index in poly.items() if x == gate.centre]
            for y, index in column:
                if touches(router.elements[index].shapes[0][1], stub):
                    router.join(node, index, "gate-tap", cost=0)

            # Stretch the gate along its column to the nearest poly node on each side
            above = [(y, index) for y, index in column if y - poly_half > stub[3]]
            below = [(y, index) for y, index in column if y + poly_half < stub[1]]
            for candidates, nearest in ((above, min), (below, max)):
                if not candidates:
                    continue
                y, index = nearest(candidates)
                if candidates is above:
                    piece = (gate.x0, stub[3], gate.x1, y)
                else:
                    piece = (gate.x0, y, gate.x1, stub[1])
                if any(box_distance(piece, area) < poly_to_activ for area in others):
                    continue
                router.join(node, index, "gate-stretch", [("PO", piece)], cost=10)

        # Diffusion regions and their contacts
        self.region_nodes = {}
        self.region_contacts = {}
        for number, region in enumerate(placement.regions):
            if not region.contacted:
                continue
            node = router.add("region", [], owner=region.net, passable=False)
            self.region_nodes[number] = node
            low = region.y0 + kit.rule("Cnt.c") + contact_half
            high = region.y1 - kit.rule("Cnt.c") - contact_half
            for y in rows:
                if low <= y <= high and (region.contact_x, y) in metal:
                    contact = centred(region.contact_x, y, contact_half)
                    caps = self.end_caps(region.contact_x, y)
                    if region.contact_x in self.wide:
                        across, along = self.wide[region.contact_x], caps[1][3] - y
                        caps = [(region.contact_x - across, y - along, region.contact_x + across, y + along)]
                    for cap in caps:
                        joint = router.join(node, metal[(region.contact_x, y)], "diffusion-contact",
                                            [("CO", contact), ("M1", cap)], cost=60)
                        self.region_contacts.setdefault(number, []).append((y, joint))

        # Pin bars on two Metal2 tracks
        # A cell's bar gives a whole Via1 pad the play that the pin rule asks for
        self.pin_bars = []
        via_half = kit.rule("V1.a") // 2
        bar_half = via_half + kit.rule("V1.c") + (pinrule.PLAY_LEAST // 2 if self.sides else 0)
        bar_end = via_half + kit.rule("V1.c1")
        tracks = [track for track in range(0, placement.width, M2_PITCH)]
        for first, second in zip(tracks, tracks[1:]):
            for y in rows:
                box = (first - bar_end, y - bar_half, second + bar_end, y + bar_half)
                if box[0] < edge - metal_half or box[2] > placement.width - edge + metal_half:
                    continue
                inside = [metal[(x, y)] for x in columns if box[0] <= x - metal_half and x + metal_half <= box[2]]
                if not inside:
                    continue
                bar = router.add("pin-bar", [("M1", box)], cost=20, passable=False)
                self.pin_bars.append((bar, box, ((first, y), (second, y))))
                for index in inside:
                    router.join(bar, index, "pin-tap")
        pitch = kit.rule("V1.a") + kit.rule("V1.b")
        for track in tracks:
            if track - bar_half < edge - metal_half or track + bar_half > placement.width - edge + metal_half:
                continue
            # A fine grid drops a track that lies near a device column, so use that column
            nearest = min(columns, key=lambda column: abs(column - track))
            if abs(nearest - track) > 60:
                continue
            for y in rows:
                ends = [other for other in rows if other - y >= pitch]
                if not ends:
                    continue
                y2 = ends[0]
                box = (track - bar_half, y - bar_end, track + bar_half, y2 + bar_end)
                inside = [metal[(nearest, row)] for row in rows if y <= row <= y2]
                bar = router.add("pin-bar", [("M1", box)], cost=20, passable=False)
                self.pin_bars.append((bar, box, ((track, y), (track, y2))))
                for index in inside:
                    router.join(bar, index, "pin-tap")

        self.metal = metal
        self.poly = poly
        if self.sides:
            self.keep_ports_from_sides()

    def keep_ports_from_sides(self):
        """Keep every port off Metal1 where a router's Via1 pad would come too near a side.

        A whole pad must keep the pin rule's side limit, and a part narrower than the pad lets
        the router's pad stick out by half its length, so such a part keeps that much more. A
        narrow piece that starts inside a wide column sticks out only past the column.
        """
        width = self.placement.width
        limit = pinrule.side_limit()
        half_long, half_short = pinrule.metal1_pads()[0]
        ports = self.signal_ports()
        spans = [(x - half, x + half) for x, half in self.wide.items()]
        for element in self.router.elements:
            for layer, box in element.shapes:
                if layer != "M1":
                    continue
                left, right = box[0], box[2]
                if any(low <= left and right <= high for low, high in spans):
                    reach = limit
                else:
                    for low, high in spans:
                        if low <= left <= high:
                            left = high
                        if low <= right <= high:
                            right = low
                    narrow = min(box[2] - box[0], box[3] - box[1]) < 2 * half_short
                    reach = limit + (half_long if narrow else 0)
                if left < reach or right > width - reach:
                    self.router.forbid(element.index, ports)
                    break

    def end_caps(self, x, y):
        """Metal1 over a contact with the end cap on either axis."""
        half = self.contact // 2
        reach = half + self.endcap
        return [(x - reach, y - half, x + reach, y + half), (x - half, y - reach, x + half, y + reach)]

    def _lattice(self, router, nodes, columns, rows, layer, half, weight, wide=None):
        for (x, y), index in nodes.items():
            position = columns.index(x)
            if position + 1 < len(columns) and (columns[position + 1], y) in nodes:
                right = columns[position + 1]
                box = (x - half, y - half, right + half, y + half)
                router.join(index, nodes[(right, y)], layer.lower() + "-wire", [(layer, box)],
                            cost=weight * (right - x) // 10, axis=1)
            position = rows.index(y)
            if position + 1 < len(rows) and (x, rows[position + 1]) in nodes:
                upper = rows[position + 1]
                across = (wide or {}).get(x, half)
                box = (x - across, y - half, x + across, upper + half)
                self.wires[(layer, x, y)] = router.join(
                    index, nodes[(x, upper)], layer.lower() + "-wire", [(layer, box)],
                    cost=weight * (upper - y) // 10, axis=2)

    # Nets

    def nets(self):
        placement = self.placement
        groups = {}
        for gate in placement.gates:
            groups.setdefault(gate.net, []).append([self.gate_nodes[gate.device.name]])
        for number, node in self.region_nodes.items():
            groups.setdefault(placement.regions[number].net, []).append([node])
        for net in ("VSS", "VDD"):
            if net in groups:
                groups[net].insert(0, [self.rails[net]])
        pins = [bar for bar, _, _ in self.pin_bars]
        middle = placement.width // 2
        for port in placement.ports:
            if port in ("VDD", "VSS"):
                continue
            if port not in groups:
                raise LayoutError(f"{self.cell}: port {port} connects to no device "
                                  f"({self.netlist_path})")
            if port not in self.twins:
                groups[port].append(pins)
                continue

            # A twin port reaches one bar in each half of the block, so a cell above can use one
            # bar and leave the other free
            left = [bar for bar, box, _ in self.pin_bars if box[0] + box[2] < 2 * middle]
            right = [bar for bar, box, _ in self.pin_bars if box[0] + box[2] >= 2 * middle]
            groups[port] += [left, right]
        return [Net(name, groups[name]) for name in sorted(groups) if len(groups[name]) > 1]

    # Draw

    def build(self, iterations=40):
        self.build_graph()
        nets = self.nets()
        self.passes = self.router.route(nets, iterations)
        self.routed = nets
        self.add_contacts()
        return self.shapes()

    def add_contacts(self):
        """Add diffusion contacts along each routed region's column where nothing else needs the room."""
        router = self.router
        owner = {}
        for net in self.routed:
            for index in net.path:
                owner[index] = net.name
        for index, element in enumerate(router.elements):
            if element.owner is not None:
                owner[index] = element.owner

        def free(index, net):
            if owner.get(index, net.name) != net.name or net.name in router.forbidden[index]:
                return False
            if any(owner.get(other, net.name) != net.name for other in router.conflicts[index]):
                return False
            return not any(other in net.path for other in router.contact_conflicts[index])

        for net in self.routed:
            for number in sorted(self.region_contacts):
                if self.region_nodes[number] not in net.path:
                    continue
                x = self.placement.regions[number].contact_x
                candidates = self.region_contacts[number]
                taken = sorted(y for y, edge in candidates if edge in net.path)
                for y, edge in sorted(candidates, key=lambda item: (min(abs(item[0] - row) for row in taken), item[0])):
                    if edge in net.path or y in taken:
                        continue

                    # Walk the column to the nearest row that the net already holds
                    target = min(taken, key=lambda row: abs(row - y))
                    low, high = sorted((y, target))
                    rows = [row for row in self.rows if low <= row <= high]
                    pieces = [edge] + [self.metal[(x, row)] for row in rows]
                    pieces += [self.wires[("M1", x, row)] for row in rows[:-1]]
                    if not all(free(piece, net) for piece in pieces):
                        continue
                    net.path.update(pieces)
                    for piece in pieces:
                        owner[piece] = net.name
                    taken = sorted(taken + [y])

    def shapes(self):
        """Shapes per layer and net from the routed elements."""
        layers = {}
        for net in self.routed:
            for index in sorted(net.path):
                element = self.router.elements[index]
                if element.owner is not None:
                    continue
                for layer, box in element.shapes:
                    layers.setdefault((layer, net.name), []).append(box)
        return layers

    # Finish

    def finish(self):
        """Merge each net's shapes, close notches and necks, and check end caps, areas and spacing."""
        placement = self.placement
        regions = {"M1": {}, "PO": {}, "CO": {}}
        for (layer, net), boxes in sorted(self.shapes().items()):
            region = regions[layer].setdefault(net, db.Region())
            for box in boxes:
                region.insert(db.Box(*box))
        for net, rail in self.rail_boxes.items():
            regions["M1"].setdefault(net, db.Region()).insert(db.Box(*rail))
        for gate in placement.gates:
            extension = kit.rule("Gat.c")
            stub = db.Box(gate.x0, gate.y0 - extension, gate.x1, gate.y1 + extension)
            regions["PO"].setdefault(gate.net, db.Region()).insert(stub)

        # Close notches and necks within each net
        for layer, width, gap in (("M1", "M1.a", "M1.b"), ("PO", "Gat.a", "Gat.b")):
            for net, region in regions[layer].items():
                regions[layer][net] = self.mend(region, kit.rule(width), kit.rule(gap))

        # Check each contact's end cap, which its routing element already carries
        for net in sorted(regions["CO"]):
            metal = regions["M1"].get(net, db.Region())
            for contact in regions["CO"][net].each():
                centre = contact.bbox().center()
                if not self.has_end_cap(metal, centre.x, centre.y):
                    raise LayoutError(f"{self.cell}: the contact at ({centre.x / 1000:.3f}, "
                                      f"{centre.y / 1000:.3f}) on net {net} has no Metal1 end cap")

        # Check the area of every piece
        for net, region in regions["M1"].items():
            for polygon in regions["M1"][net].each():
                if polygon.area() < kit.rule("M1.d") * 1000:
                    raise LayoutError(f"{self.cell}: Metal1 of net {net} at "
                                      f"{polygon.bbox().center()} is under the minimum area")
        check_spacing(self.cell, regions, (("M1", "M1.b"), ("PO", "Gat.b")))
        self.final = regions
        return regions

    def has_end_cap(self, metal, x, y):
        """Metal1 covers the contact at (x, y) with the end cap M1.c1 on both ends of one axis."""
        return any((db.Region(db.Box(*cap)) - metal).is_empty() for cap in self.end_caps(x, y))

    @staticmethod
    def mend(region, width, gap):
        """Fill narrow gaps and pinched necks inside one net with their bounding boxes."""
        # Close by 1 nm less than half the gap, so that a gap of exactly the spacing stays open
        half = (gap - 1) // 2
        region = region.sized(half).sized(-half).merged()
        for _ in range(4):
            faults = list(region.width_check(width).each()) + list(region.space_check(gap).each())
            if not faults:
                break
            for pair in faults:
                box = pair.bbox()
                grow_x = max(width - box.width(), 0) // 2 + 1
                grow_y = max(width - box.height(), 0) // 2 + 1
                box = box.enlarged(grow_x, grow_y)

                # Round the fill outward to the drawing grid, so that no mend leaves an off-grid corner
                region.insert(db.Box(snap(box.left), snap(box.bottom), -snap(-box.right), -snap(-box.top)))
            region = region.merged()
        return region

    # Layout

    def layout(self):
        placement = self.placement
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.cell)
        width = placement.width
        final = self.final if self.final is not None else self.finish()

        def put(name, box):
            top.shapes(layout.layer(*kit.layer(name))).insert(db.Box(*box))

        # Template
        put("prBoundary.boundary", (0, 0, width, template.ROW_HEIGHT))
        left, right = template.NWELL_OVERHANG
        put("NWell", (-left, template.NWELL_Y[0], width + right, template.NWELL_Y[1]))
        left, right = template.PSD_OVERHANG
        put("pSD", (-left, template.PSD_PMOS_Y[0], width + right, template.PSD_PMOS_Y[1]))
        put("pSD", (-left, template.PSD_TAP_Y[0], width + right, template.PSD_TAP_Y[1]))
        for strip, contacts in ((template.SUBSTRATE_TAP_Y, template.SUBSTRATE_TAP_CONT_Y),
                                (template.WELL_TAP_Y, template.WELL_TAP_CONT_Y)):
            put("Activ", (0, strip[0], width, strip[1]))
            for x in range(template.TAP_CONT_X0, width, template.TAP_CONT_PITCH):
                put("Cont", (x, contacts[0], x + template.TAP_CONT_SIZE, contacts[1]))

        # Devices
        activ = db.Region()
        for box in placement.activ:
            activ.insert(db.Box(*box))
        top.shapes(layout.layer(*kit.layer("Activ"))).insert(activ.merged())

        # Nets
        ports = set(placement.ports)
        write_nets(layout, top, final, ports)

        # Labels
        text = layout.layer(*kit.layer("Metal1.text"))
        for net in ("VSS", "VDD"):
            rail = self.rail_boxes[net]
            top.shapes(text).insert(db.Text(net, db.Trans((rail[0] + rail[2]) // 2,
                                                          (rail[1] + rail[3]) // 2)))
        bars = {bar: box for bar, box, _ in self.pin_bars}
        for net in self.routed:
            if net.name not in ports or net.name in ("VDD", "VSS"):
                continue
            used = sorted(index for index in net.path if index in bars)
            if not used:
                raise LayoutError(f"{self.cell}: port {net.name} has no pin shape")
            box = bars[used[0]]
            top.shapes(text).insert(db.Text(net.name, db.Trans((box[0] + box[2]) // 2,
                                                                (box[1] + box[3]) // 2)))
        return layout
