"""Drawing step tests"""

from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from sluice import kit
from sluice.layout.__main__ import draw_cell
from sluice.layout.draw import CellBuilder
from sluice.layout.place import LayoutError, place
from sluice.layout.route import Net, Router, box_distance
from sluice.netlist import read_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
FLOORPLAN = ROOT / "cells" / "C2X1" / "floorplan.py"


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def c2x1(c2x1_netlist):
    return read_netlist(c2x1_netlist, "C2X1")


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result


# Floorplan against netlist

def test_unknown_device_stops_drawing(c2x1_netlist, tmp_path):
    floorplan = CASES / "C2X1" / "extra_device.py"
    out = tmp_path / "C2X1.gds"
    with pytest.raises(LayoutError) as error:
        draw_cell("C2X1", c2x1_netlist, floorplan, out)
    message = str(error.value)
    print(f"floorplan naming MN7: {message}")
    assert "C2X1" in message and "MN7" in message and str(floorplan) in message
    assert not out.exists()


@pytest.mark.parametrize("name, problem", [
    ("missing_device.py", "netlist devices MN5 are not in the floorplan"),
    ("placed_twice.py", "floorplan device MN4 is placed twice"),
    ("nmos_in_pmos_row.py", "MN5 is nmos but stands in the pmos row"),
    ("uneven_rows.py", "has 6 PMOS and 5 NMOS columns"),
    ("absent.py", "not found"),
    ("garbled.py", "cannot be read"),
    ("spare_after.py", "spare_after = 6"),
])
def test_bad_floorplan_fails(c2x1, name, problem):
    floorplan = CASES / "C2X1" / name
    with pytest.raises(LayoutError) as error:
        place("C2X1", c2x1, floorplan)
    message = str(error.value)
    print(f"floorplan {name}: {message}")
    assert message.startswith("C2X1: ")
    assert str(floorplan) in message and problem in message


# Placement

# Area targets of doc/spec.rst, in sites
AREA_TARGETS = {"C2X1": 8, "C2P1X1": 7, "RSLATRX1": 8}


@pytest.mark.parametrize("cell", sorted(AREA_TARGETS))
def test_width_meets_area_target(cell, netlists):
    netlist = read_netlist(netlists(cell), cell)
    placement = place(cell, netlist, ROOT / "cells" / cell / "floorplan.py")
    print(f"{cell} placement is {placement.width} nm wide, target {AREA_TARGETS[cell]} sites")
    assert placement.width % 480 == 0
    assert placement.width <= AREA_TARGETS[cell] * 480


def test_c2x1_columns_share_x(c2x1):
    placement = place("C2X1", c2x1, FLOORPLAN)
    columns = defaultdict(set)
    for gate in placement.gates:
        columns[gate.column].add((gate.x0, gate.x1))
    print(f"C2X1 gate columns: {dict(columns)}")
    assert len(columns) == 6
    assert all(len(places) == 1 for places in columns.values())


def test_c2x1_diffusion_steps_clear_of_narrow_gates(c2x1):
    placement = place("C2X1", c2x1, FLOORPLAN)
    spacing = kit.rule("Gat.d")
    extension = kit.rule("Gat.c")
    activ = region(*placement.activ).merged()
    steps = 0
    for item in placement.regions:
        if len(item.neighbours) != 2:
            continue
        first, second = item.neighbours
        if first.device.w_nm == second.device.w_nm:
            continue
        narrow = min(first, second, key=lambda gate: gate.device.w_nm)
        wide = max(first, second, key=lambda gate: gate.device.w_nm)

        # Keep the diffusion beyond the narrow gate's width
        outside = activ - region((-10000, narrow.y0, 20000, narrow.y1))
        poly = region((narrow.x0, narrow.y0 - extension, narrow.x1, narrow.y1 + extension))
        assert (poly & outside).is_empty()
        assert poly.separation_check(outside, spacing).is_empty(), \
            f"diffusion comes within {spacing} nm of {narrow.device.name}"

        # Find the step edge on the side facing the narrow gate
        band = outside & region((min(wide.x0, narrow.x0), wide.y0, max(wide.x1, narrow.x1), wide.y1))
        toward = band.bbox().right if narrow.x0 > wide.x0 else band.bbox().left
        gap = narrow.x0 - toward if narrow.x0 > wide.x0 else toward - narrow.x1
        print(f"{wide.device.name} to {narrow.device.name}: step {gap} nm from the narrow gate")
        assert gap >= spacing
        assert (toward > wide.x1) if narrow.x0 > wide.x0 else (toward < wide.x0)
        steps += 1
    assert steps == 2


# Small cells that route

@pytest.mark.parametrize("cell", ["INV", "NAND2"])
def test_small_cell_routes(cell, tmp_path):
    out = tmp_path / f"{cell}.gds"
    builder = draw_cell(cell, CASES / cell / f"{cell}.spice", CASES / cell / "floorplan.py", out)
    print(f"{cell}: {builder.placement.width} nm wide, {builder.passes} routing passes")
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell(cell)
    pins = db.Region(top.shapes(layout.layer(*kit.layer("Metal1.pin"))))
    labels = {}
    for shape in top.shapes(layout.layer(*kit.layer("Metal1.text"))).each():
        if shape.is_text():
            labels[shape.text_string] = shape.text_pos
    assert sorted(labels) == sorted(builder.netlist.ports)
    for port, position in labels.items():
        probe = region((position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert not pins.interacting(probe).is_empty(), f"label {port} is not on a Metal1 pin"


def test_c2p1x1_routes_at_its_setting(netlists, tmp_path):
    # A PMOS series pair with an uncontacted junction beside an NMOS pair sharing a contacted one
    out = tmp_path / "C2P1X1.gds"
    builder = draw_cell("C2P1X1", netlists("C2P1X1"), ROOT / "cells" / "C2P1X1" / "floorplan.py", out)
    stacks = {(item.net, item.contacted) for item in builder.placement.regions
              if item.net.startswith("stack_")}
    print(f"C2P1X1: {builder.placement.width} nm wide, stack regions (net, contacted) {stacks}")
    assert stacks == {("stack_p", False), ("stack_n", True)}
    assert out.is_file()


# Router

def lattice(router, columns, rows, owners=None):
    """Metal1 nodes on a 400 nm grid, 160 nm wide, joined by wires."""
    owners = owners or {}
    pitch, half = 400, 80
    nodes = {}
    for column in range(columns):
        for row in range(rows):
            x, y = column * pitch, row * pitch
            nodes[(column, row)] = router.add("m1", [("M1", (x - half, y - half, x + half, y + half))],
                                              cost=10, owner=owners.get((column, row)))
    for (column, row), index in nodes.items():
        x, y = column * pitch, row * pitch
        if (column + 1, row) in nodes:
            router.join(index, nodes[(column + 1, row)], "m1-wire",
                        [("M1", (x - half, y - half, x + pitch + half, y + half))], cost=40, axis=1)
        if (column, row + 1) in nodes:
            router.join(index, nodes[(column, row + 1)], "m1-wire",
                        [("M1", (x - half, y - half, x + half, y + pitch + half))], cost=40, axis=2)
    return nodes


def connected(router, path, start, goal):
    seen, stack = {start}, [start]
    while stack:
        node = stack.pop()
        for neighbour, edge in router.adjacent[node]:
            if edge in path and neighbour in path and neighbour not in seen:
                seen.add(neighbour)
                stack.append(neighbour)
    return goal in seen


def test_router_keeps_nets_apart():
    router = Router({"M1": 180})
    nodes = lattice(router, 5, 3)
    first = Net("A", [[nodes[(0, 1)]], [nodes[(4, 1)]]])
    second = Net("B", [[nodes[(2, 0)]], [nodes[(2, 1)]]])
    passes = router.route([first, second])
    print(f"two crossing nets settle after {passes} passes")
    assert connected(router, first.path, nodes[(0, 1)], nodes[(4, 1)])
    assert connected(router, second.path, nodes[(2, 0)], nodes[(2, 1)])
    for one in first.path:
        for other in second.path:
            for _, box in router.elements[one].shapes:
                for _, far in router.elements[other].shapes:
                    assert box_distance(box, far) >= 180


def test_router_without_a_solution_fails():
    router = Router({"M1": 180})
    ends = {}
    for name, x, y in (("left A", 0, 0), ("left B", 0, 800), ("right A", 800, 0), ("right B", 800, 800)):
        ends[name] = router.add("m1", [("M1", (x - 80, y - 80, x + 80, y + 80))], cost=10)
    middle = router.add("m1", [("M1", (320, 320, 480, 480))], cost=10)
    for index in ends.values():
        router.join(index, middle, "link")
    nets = [Net("A", [[ends["left A"]], [ends["right A"]]]),
            Net("B", [[ends["left B"]], [ends["right B"]]])]
    with pytest.raises(LayoutError) as error:
        router.route(nets, iterations=8)
    print(f"two nets through one node: {error.value}")
    assert "did not converge after 8 passes" in str(error.value)


def test_router_blocked_terminal_names_net():
    router = Router({"M1": 180})
    nodes = lattice(router, 3, 1)
    router.add("fixed", [("M1", (720, 180, 880, 340))], owner="nz")
    net = Net("Z", [[nodes[(0, 0)]], [nodes[(2, 0)]]])
    with pytest.raises(LayoutError) as error:
        router.route([net])
    print(f"terminal next to a fixed shape of nz: {error.value}")
    assert "net Z cannot reach" in str(error.value)


# Mending one net

def test_mend_fills_neck():
    width, gap = kit.rule("M1.a"), kit.rule("M1.b")
    shapes = region((0, 0, 500, 160), (400, 100, 900, 260))
    assert not shapes.merged().width_check(width).is_empty()
    mended = CellBuilder.mend(shapes, width, gap)
    print(f"neck mended into {mended.count()} polygon(s)")
    assert mended.width_check(width).is_empty()
    assert mended.space_check(gap).is_empty()
    assert (shapes - mended).is_empty()


def test_mend_keeps_the_drawing_grid():
    # Two GatPoly pieces meeting at a corner leave a neck of no width, which the fill must cover
    # on the 5 nm grid, as the kit's DRC deck asks
    width, gap = kit.rule("Gat.a"), kit.rule("Gat.b")
    shapes = region((0, 0, 130, 300), (130, 300, 260, 600))
    mended = CellBuilder.mend(shapes, width, gap)
    corners = [(point.x, point.y) for polygon in mended.each() for point in polygon.each_point_hull()]
    print(f"corner neck mended with {len(corners)} corners")
    assert mended.width_check(width).is_empty()
    assert all(x % 5 == 0 and y % 5 == 0 for x, y in corners), corners


def test_mend_fills_notch():
    width, gap = kit.rule("M1.a"), kit.rule("M1.b")
    notch = (200, 200, 200 + gap - 80, 600)
    shapes = region((0, 0, 200, 600), (notch[2], 0, notch[2] + 200, 600), (0, 0, notch[2] + 200, 200))
    mended = CellBuilder.mend(shapes, width, gap)
    print(f"notch of {gap - 80} nm mended")
    assert mended.space_check(gap).is_empty()
    assert (region(notch) - mended).is_empty()


@pytest.mark.parametrize("shortfall, count", [(0, 2), (5, 1)])
def test_mend_gap_at_spacing(shortfall, count):
    width, gap = kit.rule("M1.a"), kit.rule("M1.b")
    distance = gap - shortfall
    shapes = region((0, 0, 400, 200), (400 + distance, 0, 800 + distance, 200))
    mended = CellBuilder.mend(shapes, width, gap)
    print(f"gap of {distance} nm gives {mended.count()} polygon(s)")
    assert mended.count() == count
    if count == 2:
        assert (mended ^ shapes).is_empty()
    else:
        assert (region((400, 0, 400 + distance, 200)) - mended).is_empty()


# Determinism

def test_c2x1_redraw_is_identical(c2x1_netlist, request, tmp_path):
    out = tmp_path / "C2X1.gds"
    draw_cell("C2X1", c2x1_netlist, FLOORPLAN, out)

    # Take the shared drawing only now, so that another test worker can draw it meanwhile
    views = request.getfixturevalue("c2x1_views")
    print(f"C2X1 drawn twice, {out.stat().st_size} bytes")
    assert out.read_bytes() == views.gds.read_bytes()


# Contact end caps

@pytest.mark.parametrize("shortfall, held", [(0, True), (5, False)])
def test_end_cap_limit(c2x1_netlist, shortfall, held):
    builder = CellBuilder("C2X1", c2x1_netlist, FLOORPLAN)
    reach = kit.rule("Cnt.a") // 2 + kit.rule("M1.c1")
    half = kit.rule("Cnt.a") // 2
    horizontal = region((1000 - reach + shortfall, 1000 - half, 1000 + reach, 1000 + half))
    vertical = region((1000 - half, 1000 - reach, 1000 + half, 1000 + reach - shortfall))
    for metal in (horizontal, vertical):
        print(f"end cap {shortfall} nm short: {builder.has_end_cap(metal, 1000, 1000)}")
        assert builder.has_end_cap(metal, 1000, 1000) is held
