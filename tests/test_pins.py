"""Pin access tests"""

import klayout.db as db
import pytest

from sluice import kit
from sluice.pins import PinError, check_pins, pin_regions, via_sites

WIDTH = 3840


@pytest.fixture(autouse=True)
def kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


def via_sizes():
    """Via centre to the Metal1 side and to the Metal1 end, and the via pitch."""
    via = kit.rule("V1.a")
    return via // 2 + kit.rule("V1.c"), via // 2 + kit.rule("V1.c1"), via + kit.rule("V1.b")


def bar(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


def edit_pins(source, target, change):
    """Copy a GDS, changing its top cell on the way."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


# Counting positions

@pytest.mark.parametrize("shortfall, count", [(0, 2), (5, 1)])
def test_horizontal_bar(shortfall, count):
    side, end, _ = via_sizes()
    sites = via_sites(bar(420 - end + shortfall, 0, 840 + end, 2 * side), WIDTH)
    print(f"horizontal bar {shortfall} nm short holds {len(sites)}: {sites}")
    assert len(sites) == count


@pytest.mark.parametrize("shortfall, count", [(0, 2), (5, 1)])
def test_vertical_bar(shortfall, count):
    side, end, pitch = via_sizes()
    sites = via_sites(bar(420 - side, 0, 420 + side, pitch + 2 * end - shortfall), WIDTH)
    print(f"vertical bar {shortfall} nm short holds {len(sites)}: {sites}")
    assert len(sites) == count
    assert all(x == 420 for x, _ in sites)


def test_hand_calculation():
    via, end_cap, enclosure = kit.rule("V1.a"), kit.rule("V1.c1"), kit.rule("V1.c")
    assert (via, end_cap, enclosure) == (190, 50, 10)
    assert (420 - via // 2 - end_cap, 840 + via // 2 + end_cap, via + 2 * enclosure) == (275, 985, 210)
    sites = via_sites(bar(275, 0, 985, 210), WIDTH)
    print(f"bar 0.275 .. 0.985 um: {sites}")
    assert sites == [(420, 105), (840, 105)]


def test_kit_inverter_input():
    layout = db.Layout()
    layout.read(str(kit.stdcell_gds()))
    cell = layout.cell("sg13g2_inv_1")
    boundary = db.Region(cell.shapes(layout.layer(*kit.layer("prBoundary.boundary")))).bbox()
    sites = via_sites(pin_regions(layout, cell)["A"], boundary.width())
    print(f"sg13g2_inv_1 pin A holds {len(sites)}: {sites}")
    assert len(sites) == 1


# Checking a drawn cell

def test_c2x1_pins_pass(c2x1_views):
    report = check_pins(c2x1_views.gds, c2x1_views.netlist, "C2X1")
    print("C2X1 Via1 positions: " + ", ".join(f"{port} {len(sites)}" for port, sites in report.items()))
    assert sorted(report) == ["A", "B", "Z"]
    assert all(len(sites) >= 2 for sites in report.values())


def test_shrunk_pin_fails(c2x1_views, tmp_path):
    def shrink(layout, cell):
        # Cut pin A down to a 0.2 um square around its label
        pin = layout.layer(*kit.layer("Metal1.pin"))
        label = next(shape.text_pos for shape in cell.shapes(layout.layer(*kit.layer("Metal1.text"))).each()
                     if shape.is_text() and shape.text_string == "A")
        probe = bar(label.x - 1, label.y - 1, label.x + 1, label.y + 1)
        pins = db.Region(cell.shapes(pin))
        target = pins.interacting(probe)
        kept = (pins - target) + (target & bar(label.x - 100, label.y - 100, label.x + 100, label.y + 100))
        cell.shapes(pin).clear()
        cell.shapes(pin).insert(kept)

    gds = edit_pins(c2x1_views.gds, tmp_path / "C2X1.gds", shrink)
    with pytest.raises(PinError) as error:
        check_pins(gds, c2x1_views.netlist, "C2X1")
    print(f"shrunk pin A: {error.value}")
    assert "pin A" in str(error.value) and str(gds) in str(error.value)


def test_missing_label_fails(c2x1_views, tmp_path):
    def drop_label(layout, cell):
        texts = cell.shapes(layout.layer(*kit.layer("Metal1.text")))
        for shape in list(texts.each()):
            if shape.is_text() and shape.text_string == "B":
                texts.erase(shape)

    gds = edit_pins(c2x1_views.gds, tmp_path / "C2X1.gds", drop_label)
    with pytest.raises(PinError) as error:
        check_pins(gds, c2x1_views.netlist, "C2X1")
    print(f"no label B: {error.value}")
    assert "port B" in str(error.value) and str(gds) in str(error.value)


def reshape_boundary(right, top, left=0):
    def change(layout, cell):
        boundary = cell.shapes(layout.layer(*kit.layer("prBoundary.boundary")))
        boundary.clear()
        if right is not None:
            boundary.insert(db.Box(left, 0, right, top))
    return change


@pytest.mark.parametrize("right, top, left, problem", [
    (WIDTH + 5, 3780, 0, "3.845 um wide, not a whole number of 0.48 um sites"),
    (WIDTH - 5, 3780, 0, "3.835 um wide, not a whole number of 0.48 um sites"),
    (WIDTH, 3785, 0, "3.785 um high, not a whole number of 3.78 um rows"),
    (WIDTH + 480, 3780, 480, "starts at (0.48, 0.0), not at the origin"),
    (None, None, 0, "has no prBoundary"),
])
def test_boundary_off_the_sites_fails(c2x1_views, tmp_path, right, top, left, problem):
    gds = edit_pins(c2x1_views.gds, tmp_path / "C2X1.gds", reshape_boundary(right, top, left))
    with pytest.raises(PinError) as error:
        check_pins(gds, c2x1_views.netlist, "C2X1")
    message = str(error.value)
    print(f"boundary {right} by {top}: {message}")
    assert message.startswith("C2X1: ") and str(gds) in message and problem in message


def test_boundary_of_whole_sites_passes(c2x1_views, tmp_path):
    gds = edit_pins(c2x1_views.gds, tmp_path / "C2X1.gds", reshape_boundary(WIDTH, 3780))
    report = check_pins(gds, c2x1_views.netlist, "C2X1")
    print(f"boundary {WIDTH} by 3780: pins {sorted(report)}")
    assert sorted(report) == ["A", "B", "Z"]


def test_missing_gds_fails(c2x1_netlist, tmp_path):
    gds = tmp_path / "C2X1.gds"
    with pytest.raises(PinError) as error:
        check_pins(gds, c2x1_netlist, "C2X1")
    print(f"missing GDS: {error.value}")
    assert "C2X1" in str(error.value) and str(gds) in str(error.value)


def test_garbled_gds_fails(c2x1_netlist, tmp_path):
    gds = tmp_path / "C2X1.gds"
    gds.write_text("this is no GDS stream\n")
    with pytest.raises(PinError) as error:
        check_pins(gds, c2x1_netlist, "C2X1")
    print(f"garbled GDS: {error.value}")
    assert "C2X1" in str(error.value) and str(gds) in str(error.value)
